Design failures
===============

Each entry is a failure met while building the chain, with its cause and the
fix. Figures are from schematic simulations at tt unless a corner is named.

Steering devices too short for the nine-pixel D budget
------------------------------------------------------

With the steering NMOS at W = 0.42 um, L = 0.5 um, four fixed mismatch seeds
of the 3x3 tile (ideal VDI and dump supplies, Laplacian, uniform 10 nA frame,
read at the capacitor pair) gave up to 1.05% of full scale where the ideal
output is zero, with a sigma of 0.53%.

- Cause: at 10 nA the conducting steering device is in weak inversion, so
  node D moves by its threshold mismatch (about 11 mV sigma at this size) at
  every change of destination. The centre pair collects such packets from
  nine pixels.
- Fix: L = 4 um at the same width. C_D is set by the source junctions and
  overlaps, so it does not grow, and the mismatch falls by about 2.8. The same
  four seeds then gave 0.47% at most, with a sigma of 0.21%.

Differential measures in ``.meas`` read nothing
-----------------------------------------------

``.meas tran x find v(a,b)`` and the same ``meas`` in a control block fail in
ngspice 45 with "no such vector", for top-level nodes as well as nodes inside
subcircuits.

- Cause: the two-node form is not a vector in this ngspice.
- Fix: measure ``par('v(a)-v(b)')`` in a ``.meas`` card, or a ``let``
  difference vector in a control block.

Standard-cell drivers triple the simulation time
------------------------------------------------

The tile with its 31 control lines driven by ``sky130_fd_sc_hd__buf_4`` took
50 s for 83 us, against 10.7 s with the same lines driven straight from PWL
sources (for diagnosis only).

- Cause: the drivers add about as many transistors as the tile, and their
  sharp edges add iterations.
- Fix: ``buf_2`` drivers into the estimated line loads, and the KLU solver
  in the chain benches (about a tenth faster on the same deck). The drivers
  stay, because every control line must have a real edge.

A transient step equal to the print step is slow
------------------------------------------------

The first tile run, ``tran 5n 230u``, took 11 minutes.

- Cause: ngspice limits the largest step to the print step when no maximum
  is given.
- Fix: a print step of 50 ns. The edges are breakpoints, so accuracy at the
  slot changes is kept.
