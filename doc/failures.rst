Design failures
===============

Each entry is a failure met while building the chain, with its cause and the
fix. Figures are from schematic simulations at tt unless a corner is named.
Where an entry cites a tile-only run, that was a development deck of the 3x3
tile with ideal VDI and dump supplies, reading the centre pair directly. Such
decks are not kept in the project.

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
- Fix: one ``inv_1`` for each line (the schedule writes the inverted
  input), into the estimated line loads, and the KLU solver in the chain
  benches (about a tenth faster on the same deck). The drivers stay, because
  every control line must have a real edge.

Every clock edge cost about 25 steps
------------------------------------

A profile of the whole chain over its wake and first frame showed about 50
time steps a microsecond in the gaps, where nothing but the clock moves.

- Cause: each clock edge through its drivers and the trim controller's
  bridges took about 25 steps.
- Fix: the bench clock runs through the wake only. After it the trim
  controller holds its code and nothing else is clocked. The gaps then take
  two steps a microsecond, and a conv run fell to about 300 CPU seconds.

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

Wide mirrors short of their ratio
---------------------------------

OTA mirrors scaled by width (W = 1 um against W = 24 um) gave a 6.9 uA tail
instead of 12 uA. The CMFB saturated and the outputs sat at 0.15 V.

- Cause: narrow-width effects in the kit's models make current no longer
  proportional to W.
- Fix: every mirror is built from identical unit devices.

Finger count changed the current
--------------------------------

Trim DAC sinks drawn with ``nf`` fingers gave 36, 27.5 or 45 nA a finger at
the same W/L, so bits 2 and 3 were mis-weighted (DNL 2.3 LSB).

- Cause: the kit's binned models depend on the finger width.
- Fix: units repeated with ``m``. The DNL is now 0.007 LSB
  (``readout_trim``, schematic, tt).

CMFB phase margin of 46 degrees
-------------------------------

- Cause: top current sources at L = 2 um put 0.6 pF on the CMFB diode node,
  a pole near 2.3 MHz.
- Fix: L = 1 um unit devices. The margin is now 75 to 79 degrees over the
  corners (``ota_loop``, schematic).

No place to break the common-mode loop
--------------------------------------

The CMFB senses inside the output node, so ``ota_loop`` could not break it at
a port.

- Fix: a 0.06 ohm metal link (``RCM``) between the CMFB diode and the
  top-source gates, where ``ota_loop`` injects.

Loop bench at the wrong input common mode
-----------------------------------------

A 1 Tohm DC path in ``ota_loop`` lost to the junction leakage of the off
``VCMI`` switch, and left the summing node at 0.28 V.

- Fix: 10 Gohm paths with a level shift that the control block iterates
  until the gates sit at 0.55 V.

Comparator kept its old decision at 1 mV
----------------------------------------

- Cause: an SR NAND latch directly on the latch nodes loaded them unequally,
  depending on the held state.
- Fix: equal inverters after the latch nodes, then a NOR latch.

Comparator inverted its decisions at ff_hot
-------------------------------------------

With a W = 8/0.5 input pair and a 0.2 ns time step, all three decisions at
+/-1 mV were inverted at ff_hot, with kickback reversing the input sign.

- Fix: a 4/1 pair and a 0.01 ns step in ``readout_cmp``. Both were changed
  at once, so which of them cured it is not known. At 0.2 ns the tt result
  also depended on the step, so the bench keeps 0.01 ns.

Open-loop trim sweep too slow
-----------------------------

An open-loop sweep of the 32 trim codes gave 5 codes in about 6 minutes under
``signoff sim``.

- Fix: a closed DC loop finds the balancing input offset of each code with
  CAL low and high. The bench now runs in 23 s.

OTA DC gain of 59 dB
--------------------

- Cause: the low-Vt PMOS cascode at L = 0.5 um had an intrinsic gain of 21,
  and the input pair at L = 0.5 um a high output conductance.
- Fix: both at L = 1 um, about 66 dB.

False supply current from a balanced latch
------------------------------------------

The comparator's SR latch sat balanced at the DC operating point and drew
26 uA, so ``ota_loop`` reported 83 uA at ff_hot.

- Fix: ``.nodeset`` on the latch, and supply current taken from a transient.

A reduced gmin stalled the chain at ff_hot
------------------------------------------

With ``.option gmin=1e-15`` in the chain, ``conv_lap`` at ff_hot took more
than 20 CPU minutes, and a wake-only run stalled at 2.589 us with node D of
every pixel and the lit photodiode node ringing by 0.1 mV at each time step.

- Cause: node D of a dark pixel and its photodiode node are nearly floating,
  and without gmin the trapezoidal solution rings on them.
- Fix: the chain keeps ngspice's default gmin. Its frames last microseconds,
  so 1 pS across the junctions moves a pair by well under 0.1% of full scale.
  Only the 12.3 ms ``hold`` bench lowers gmin.

Lit photodiodes in forward bias during the wake stalled ss_hot
--------------------------------------------------------------

``conv_lap`` at ss_hot and ``conv_vedge`` at ss_cold and ss_hot had not
finished after 15 CPU minutes. A copy of the ss_hot deck stalled at 4.12 us,
inside the wake, with the lit photodiode node at -0.1 V and VDI still at
0.30 V.

- Cause: the first frame's light was on from time zero. Until the levels
  block has brought VDI up, the DI device is off, so the photocurrent pulls
  its node into forward bias, and the solver stalled on that junction as the
  DI turned on.
- Fix: the light stays off through the wake and changes, like every later
  change, at the start of the gap before each frame.

BIAS_OK never rose on one mismatch seed at ss_cold
--------------------------------------------------

On the second mismatch seed of the ``wake`` bench at ss_cold the bias ran,
but ``BIAS_OK`` stayed low, so the trim controller never started and the
trim stayed at its reset code.

- Cause: the sense branch compared the core current against a replica with
  1.12 times the core resistor, a margin of about 10% that the mismatch of
  the sense mirror and the resistors can take up.
- Fix: 1.3 times the core resistor. The same seed then wakes in 14 us with
  0.69 mV of input-referred offset. The timer still holds ``BIAS_OK`` for
  about 1 us after the sense trips, so the current at its rise is 100.8 to
  103.8% of final over the corners (``bias_start``). During a 100 us supply
  ramp it then rose at 81 to 89% of the final current, at VDD of 1.24 to
  1.31 V (``bias_ramp``). The next entry closes that.

BIAS_OK rose before the supply was up
-------------------------------------

With EN held high through a 100 us supply ramp, ``BIAS_OK`` rose at VDD of
1.24 to 1.31 V, so the trim could run on a supply still far from its final
value.

- Cause: ``BIAS_OK`` looked at the reference current only, which passes its
  sense level near 1.3 V.
- Fix: a supply detector in ``bias`` that holds the timer until VDD has
  passed a trip point between 1.35 and 1.55 V, with about 50 mV of
  hysteresis (described with the ``bias`` cell in the block interfaces).
  ``BIAS_OK`` then rises at 1.47 to 1.53 V with 96 to 99% of the final
  current, and the trim after the ramp matches a wake at the final supply
  within one code (``bias_ramp``, schematic, three seeds a corner).

The supply trip moved with the core's mismatch
----------------------------------------------

The first cut of the detector (core pair M3 and M4 as single units, M2 one
device with ``m=4``, the tap pulled down by a plain copy of M1) tripped at
1.43 V at tt with a sigma of 30 mV. That figure came from a development deck
with 20 copies of the bias block and detector, each with its own mismatch
draw, swept in DC (not kept).

- Cause: the detector's I R term is the core's own PTAT current, which moves
  with the offsets of the core devices. Gate offsets applied one at a time
  moved the trip by -15 mV/mV for M1, 8 for M2, -6 for M3 and 7 for M4. M1
  counted twice, through the core current and through the copy on the tap,
  and ``m=4`` gives M2 a single mismatch draw, as if it were one device.
- Fix: the tap is pulled down by a replica of the whole M2 branch (four
  devices and a copy of R1), M2 and the sense replica M21 are four separate
  devices, and M3 and M4 are each two stacks of two units. The same deck
  then gave a sigma of 8 mV, and ``bias_supply`` gives 7.5 mV over its ten
  seeds at each corner.

A larger mirror unit slowed the start-up
----------------------------------------

Before the stacks, every PMOS unit of the block was made W = 2 um,
L = 8 um, which halves the mismatch at the same current. ``bias_start`` then
settled in 5.19 us at ss_cold, over the 5 us limit, and ``BIAS_OK`` rose at
179% of the final current at tt.

- Cause: four times the gate capacitance on VP, whose settling is set by
  the gm of M4 at 0.5 uA, so the start-up overshoot decayed more slowly.
- Fix: the unit stays W = 1 um, L = 4 um, and only M3 and M4 are stacked.
  The stacks raised every output by 4%, which R1 takes back (102.5 to
  106.5 um, R2 and R6 with it). The overshoot still lifted the current at
  ``BIAS_OK`` to 112% at tt and 118% at ff_hot, above the 10% window, so the
  timer capacitor grew from 20 x 20 to 24 x 24 um. ``bias_start`` now
  settles in 1.28 to 1.81 us, with 100.9 to 104.6% of the final current at
  ``BIAS_OK`` (schematic, every corner). The later ``BIAS_OK`` moves READY
  by one clock, and ``wake`` ends at 14.06 to 15.06 us, against 13.06 to
  14.06 us before.

The trim kicks the OTA's bias line
----------------------------------

With the readout and trim controller in ``bias_ramp``, the current into the
OTA's bias input left its 2% band for a few nanoseconds at each trim step,
so its settling read 5.0 to 7.0 us at ss_cold and ss_hot, where the trim
runs after the ramp ends. The core current stayed within 0.1% of its final
value from the end of the ramp.

- Cause: the OTA's switching couples into its bias input.
- Fix: the row reads the reference current as the drop across R1 in the
  core. The line's settling is printed as ``ib_ota_settle_us``.

Whole-chain Laplacian over 1.5% on one mismatch seed
----------------------------------------------------

The project row ``conv_laplacian_mismatch`` read 0.90, 1.04 and 1.69% of full
scale on its three seeds at tt (``.ci/run`` of commit 45ed00b, schematic). On
the third seed the dark frame read -0.48%, the uniform 5 nA frame -1.14% and
the uniform 10 nA frame -1.31%.

- Cause: the dark frame carries the trim residual under mismatch, and a
  further term grew with the photocurrent. At the tile alone (capacitor pair
  read directly) the current-dependent part has a sigma of about 0.1% of full
  scale, so most of it lay in the readout path. The row-select switch in
  series with each follower (W = 1 um) dropped a voltage that moves with the
  signal and with its own threshold mismatch, so the P and N followers had
  different gains over the 0.22 V common discharge of a uniform frame.
- Attempts:

  1. Steering devices from L = 0.5 to 4 um (tile sigma on the uniform 10 nA
     frame from 1.17 to 0.47 mV). Kept.
  2. Steering devices at L = 8 um, on the tile only: 0.41 mV, too little to
     adopt.
  3. Row-select switches from W = 1 to 4 um (and the 61 unselected rows'
     switches in the column load with them). The same three seeds then read
     0.17, 0.14 and 1.11%, and the third seed's uniform 10 nA frame -0.75%
     against -0.45% dark (``signoff sim signoff/lattice.toml conv_lap
     --corner tt``, schematic). Kept, and the row is met.

Trim controller in ngspice: d_cosim traps
-----------------------------------------

- A reset held low from time zero was lost: Icarus misses an asynchronous
  reset that is already low at the start, so the outputs stayed unknown until
  the synchroniser cleared them at 2.5 us. The harness raises the controller's
  reset input from 1 to 2 ns, so a low ``RST_N`` gives a falling edge at 2 ns.
- With a d_cosim ``delay`` of 100 ps, Icarus reported "time reversal" seven
  times in 144 us. The results were right, but the message voids a run under
  signoff. A delay of 1 ns removed it.
- Only one d_cosim Icarus instance runs in an ngspice process, and it runs
  once, so every deck with the controller has one instance and one transient.
- ``bias_ramp`` with a largest step of 100 ns gave "time reversal" on one
  of twelve seeds (tt, seed 3). A largest step of 50 ns removed it on all
  sixteen runs.
- The vectors take the module's ports in declaration order, MSB first, so the
  output vector begins with ``trim[4]``. A test ties the harness to the RTL
  port list.
- ``$isunknown`` on a concatenation returned 1 in Icarus 13 with every bit
  known. The testbench uses an XOR reduction.
- ``d_inverter`` takes scalar connections only. The harness has one instance
  for each output.
