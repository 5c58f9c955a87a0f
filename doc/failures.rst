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

The simulator's gmin looked like hold leakage
---------------------------------------------

The first ``hold`` run lost 7.3% of full scale over 12.3 ms at tt.

- Cause: ngspice puts its gmin of 1 pS across every junction, so the pair
  leaked through about ten junctions at 0.25 to 1.8 V. An operating point of
  the reset stack and a steering drain with gmin at 1e-18 S showed the
  channel leakage of the off PMOS pair at well below 1 fA, and the kit's
  junction leakage at 71 fA at ff_hot.
- Fix: ``.option gmin=1e-15`` in the hold bench and the chain. The drift is
  then 0.04% at tt and 1.44% of full scale at ff_hot (``hold`` bench,
  schematic).

Bias start-up held the core at a low current
--------------------------------------------

A start-up device that clamped the PMOS gate to the NMOS gate, with a weak
1/0.5 sense device, held the beta multiplier at 0.34 uA at ss_cold.

- Cause: the sense device could not turn the start-up off, and the clamp made
  a second stable point.
- Fix: the start-up feeds a pull-up current into the NMOS diode, an 8 um wide
  sense device turns it off, and a separate long device pulls the PMOS gate
  down.

BIAS_OK rose too early
----------------------

A strong start-up pull-down overshot the reference current five to six
times, and ``BIAS_OK`` rose at about 150% of the final current. With an
L = 2 um core during a slow supply ramp it rose at 81% at ff_hot.

- Cause: the comparison had no notion of time, and the short core made the
  current depend on the supply.
- Fix: an L = 4 um core, a replica comparison with 1.12 times the resistor,
  and a timer (0.8 pF charged by one unit current) of about 1 us that restarts
  while the current is low or the start-up is active.

A current probe kept decaying in the trapezoidal solution
---------------------------------------------------------

In the start-up benches the current in a 0 V probe kept decaying for more
than 10 us while every node voltage was constant, which gave a false 10 us
settling time.

- Cause: an artefact of trapezoidal integration on the probe's branch.
- Fix: ``.option method=gear`` in the bias and levels benches.

Power-down leakage of the bias logic
------------------------------------

Minimum-length NMOS in the power-down logic of ``bias`` leaked 21 nA at
ff_hot.

- Cause: short-channel subthreshold leakage at 70 C.
- Fix: L = 0.5 um, which brought it to 0.08 nA.

Levels: common-mode references off their targets
------------------------------------------------

- VCMI made of a low-Vt Vgs plus an IR drop spread by +30/-36 mV over the
  corners. Dividing VCMO instead brought it to about +/-10 mV.
- VCMO sat at 1.0 V instead of 0.9 V, because unequal source and sink
  currents in the push-pull follower's bias string pushed 0.1 to 0.2 uA into
  the reference node. Both now copy one PMOS unit.
- The VDUMP drop spread from 97 to 151 mV with an IR reference and a narrow
  replica. It is now set as a ratio of VCMO with identical units.
- VCMI took 320 to 500 ns to recover from a readout kick. More bias current
  and a 200 kohm damping resistor brought it to 80 to 113 ns.
- VDUMP rang by 80 to 90% on a small step. An RC on the pass gate cured it,
  but a 41 uA step with 10 ns edges now dips the line to 0.76 to 1.45 V for
  0.3 to 0.5 us. The 3x3 tile dumps at most 90 nA, and the array-size step
  stays open.
