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
  and a 200 kohm damping resistor brought it to 80 to 113 ns, still over the
  100 ns target at ss_cold and ss_hot.
- VDUMP rang by 80 to 90% on a small step. An RC on the pass gate cured it,
  but a 41 uA step with 10 ns edges dipped the line to 0.76 to 1.45 V for
  0.3 to 0.5 us. The array's step is the next entry.

Dump line under the array's step
--------------------------------

``levels_dump`` now drives the step as the array makes it. The 4096 pixels
are lumped with ``m`` at their own sizes in four segments along the rows,
and 64 ``inv_4`` row drivers switch them onto the dump line and off it
make-before-break through the rows' wire. The earlier regulator, put into
this bench through a wrapper without the enable, left 1 mV of headroom at
tt: the line fell by 795 mV onto node D (development deck, schematic).

- Cause: two things arrive together. The gates of 4096 dump devices couple
  about 2.6 pC onto the line at each edge, upwards as they turn on and
  downwards as they turn off, and 41 uA of photocurrent moves onto the line
  or off it. The upward kick drove the sense device hard, which pulled the
  pass gate to the rail, and its 0.5 uA sink then took hundreds of
  nanoseconds to bring the gate back while the line carried 41 uA.
- Attempts:

  1. A 1 pF capacitor from the line to the pass gate, so that the gate
     follows a fast dip. On an ideal 41 uA step the dip fell from 1.0 V to
     0.25 V, but with the gate kicks the line still fell to 43 mV above
     node D, because the kick charged the pass gate upwards through the
     same capacitor. Dropped.
  2. A 10 pF reservoir on the line, without the RC on the pass gate. The
     headroom rose to 390 mV at tt with a 10 ns largest time step, but with
     2 ns the line rang at 20 MHz for 4 us after the step. The output
     impedance of the regulator peaked at a Q of 34 at 41 uA (``.ac`` of a
     development deck). The 10 ns step had damped the ringing numerically.
  3. The RC on the pass gate back (L = 100 um with 0.5 pF), the sense
     branch at 1 uA (M25 ten units, M26 two) so that the pass gate slews
     twice as fast, and a 22 pF reservoir (twelve 30 x 30 um units). At
     41 uA the output impedance now peaks at 1.8 kohm near 5 MHz, against
     25.6 kohm at 19 MHz in attempt 2 (``.ac`` of a development deck, tt).
     At light load the line still overshoots once: after the tile's step
     it swings 29 mV past its level and settles within about 1.5 us
     (``levels_dump``, tt). Kept.

- Result: the headroom is 313, 328, 293 and 283 mV at tt, ss_cold, ss_hot
  and ff_hot (``signoff sim signoff/lattice.toml levels_dump``, schematic),
  held by the project row ``dump_headroom``. The 1 uA sense branch was paid
  for by halving the current of the dump level reference (R6 at twice its
  length, M22 at half its width, R5 retuned), so the cell draws 9.34 uA at
  tt (``levels_dc``), as before. ``VDUMP`` sits 125, 115, 117 and 134 mV
  below ``VDD`` at tt, ss_cold, ss_hot and ff_hot (``levels_dc``).
- The bench has since taken the chain's row driver (``inv_2``) and its break
  before make. The headroom was then 287 to 333 mV over the corners (the
  ``.ci/run`` of commit a5fc6ad, schematic).

Levels power-down state
-----------------------

- The first enable pulled ``VDUMP`` to ``VSS`` and the pass gate to
  ``VDD``. The low-Vt sense device M25 then leaked 28 nA at ff_hot from the
  pass gate onto the line. M23 and M25 are now standard-Vt devices and the
  pass device is high-Vt, and the cell draws 0.5 nA with ``EN`` low at
  ff_hot (development deck).
- With ``VDI`` pulled to ``VSS``, its 0.1 uA source took about 50 us to
  charge the gates of 4096 DI devices at the next wake (development deck
  with the array's DI devices lumped). ``VDI`` was then held at ``VDD`` and
  the VDI replica opened at its foot (M41), so that it settled from above
  through the replica diode, to within 10 mV in about 9 us at tt. That state
  was a fault of its own, and ``VDI`` rests at ``VSS`` again (next entry).

VDI at wake
-----------

With ``VDI`` held at ``VDD`` in power-down and the array's DI devices and
photodiodes lumped into ``wake`` (4095 of each), the wake failed in three
ways.

- The bench stopped at 1.18 us at tt with "Timestep too small ... trouble
  with node pda". The cause was the circuit, not the lumped model. With
  ``VDI`` at ``VDD`` every DI device is fully on as the dump line rises, and
  the 4095 photodiode nodes (about 20 pF) are dragged up with the line in
  tens of nanoseconds. The lumped node starts at 0 V, where a photodiode
  node sits after a long power-down with the dump line at ``VSS``, so the
  model was kept as it is.
- Every photodiode node was charged to about ``VDD`` - Vth (1.2 V), far
  above its operating point near 0.5 V. Only its own photocurrent brings it
  down, so a dim pixel's first frame loses that charge (5 fF x 0.7 V =
  3.5 fC, 4% of full scale, for about 35 us at 0.1 nA).
- From above, ``VDI`` came within 0.5 mV of its level only 20 to 25 us
  after ``EN``.

We also found that the replica's source, a 0.84/4 um PMOS marked 0.1 uA,
gives 0.28 uA (narrow-width effect), so the 32 replica copies ran at about
9 nA each and not at 3 nA. The new replica keeps that density, so ``VDI``
stays within 4 mV of its former level (1.046 V against 1.042 V at tt,
``levels_dc``).

- Cause: ``VDI`` must start where every DI device is off and still reach
  its level within 0.5 mV in a few microseconds, into a load whose charge
  depends on how far the photodiode nodes have followed.
- Attempts (development decks of ``wake`` with the lumped array, schematic,
  unless named):

  1. ``VDI`` to ``VSS``, the replica scaled to 1 uA, and an NMOS follower
     as boost, its gate precharged to ``VDD`` and pulled down by replica
     copies as ``VDI`` neared its level. ``VDI`` crossed its last 100 mV at
     1.9 V/us, faster than the follower's 0.1 pF gate could be pulled down,
     and overshot by 80 mV at tt. Limited to 4 uA it overshot by 4 mV. The
     follower also cannot bring ``VDI`` near its level at ss_cold, where
     its gate would need 1.67 V on a 1.62 V supply. Dropped.
  2. With the boost off near the level, the replica diode alone (2.2 uA)
     held ``VDI``, and the array kept it 0.5 to 4 mV high for several
     microseconds: the dark photodiode nodes keep creeping up after ``VDI``
     arrives, and their DI gates give charge back. An ideal 2 us ramp of
     ``VDI`` into the lumped array drew back 840 nA 0.1 us after the ramp,
     48 nA after 2 us and 9 nA after 7 us. Through the replica's 32 kohm
     ``VDI`` settled at 10.0 us at ss_hot. Dropped.
  3. A PMOS boost mirrored from what replica copies leave of a reference,
     which stays on in the settled state, so that its loop lowers the
     output resistance. At 8.7 uA of boost ``VDI`` settled in 2.5 to 3.1 us,
     but the array's returned charge lifted it 13 to 15 mV above its level.
     A PMOS limiter in the boost's source slowed the arrival but
     degenerated the boost, and ``VDI`` settled at 12.6 us at ss_hot.
     Dropped.
  4. The boost of attempt 3 at 7 uA (21 times a 0.35 uA reference) with
     0.7 uA left on when settled, and the MIM capacitor on ``VDI`` at
     7.2 pF (from 1.8 pF). Kept.

- Result: ``VDI`` settles within 0.5 mV in 4.1, 5.0, 5.6 and 3.5 us after
  ``EN`` at tt, ss_cold, ss_hot and ff_hot, and the array lifts it 4.1,
  3.3, 2.9 and 5.5 mV above its level for 1 to 2 us on the way
  (``settle_vdi_us`` of ``signoff sim signoff/lattice.toml wake``,
  schematic). Into capacitors alone it comes up without overshoot, and a
  0.2 uA load step passes its new level by 0.6% at most (``levels_vdi``,
  12 pF and 40 pF). The cell draws 11.5 uA at tt, 2.2 uA more than before
  (``levels_dc``).

Power-down current over the stretch limit
-----------------------------------------

The stretch row ``powerdown_current`` read 140 nA at ff_hot against 50 nA
(``powerdown``, schematic).

- Cause: a copy of the chain with each block on its own supply branch
  showed where the current goes at ff_hot: 63 nA in ``scamp``, 63 nA
  in ``strongarm``, 13 nA in ``levels`` and under 1 nA in each other block.
  In both readout cells the current is three static gates with an off
  pfet_01v8 of 0.84/0.15 um, which leaks 21 nA at ff_hot against 0.03 nA for
  pfet_01v8_hvt of the same size and 0.008 nA for the off nfet_01v8 of
  0.42/0.15 um (operating points, development deck).
- Attempts:

  1. The enable of ``levels`` (see Levels power-down state): 128 nA
     (``signoff sim signoff/lattice.toml powerdown --corner ff_hot``,
     schematic).
  2. pfet_01v8_hvt for the six logic PMOS after the latch in ``strongarm``
     (the two buffers and the NOR latch): 66 nA (same run). The decision
     for 1 mV now takes 0.93, 1.33, 1.30 and 0.76 ns at tt, ss_cold, ss_hot
     and ff_hot (``readout_cmp``, schematic). Kept.
  3. The same change in a copy of ``scamp``, on the inverters that drive
     TOP_ON, BUS_ON and SHORT_ON: 2.1 nA for the whole chain, with 0.17 nA
     left in ``scamp`` (development deck, schematic).
  4. pfet_01v8_hvt for every minimum-length logic PMOS of ``scamp``: 4.1 nA
     at ff_hot, with the chain's new readout sequencer gate in place
     (``signoff sim signoff/lattice.toml powerdown --corner ff_hot``,
     schematic). ``readout_settle`` at ss_cold is unchanged at 0.06 mV.
     Kept, and the stretch row is met.

VCMI recovery over 100 ns at the slow corners
---------------------------------------------

``levels_vcmi`` read 109 and 113 ns at ss_cold and ss_hot (schematic).

- Cause: the sink device of the VCMI follower (W = 8 um, L = 1 um) loaded
  the folding node with its gate capacitance, and the damping resistor
  slowed the loop more than the damping needed.
- Fix: the sink at W = 4 um, L = 0.5 um and the damping resistor at
  L = 160 um (from 200 um). The smaller sink raised the folding node, so
  more of the fold current bypassed the follower through the resistor and
  VCMI rose by 9 mV. The follower at W = 8 um (from 10 um) brings the level
  back within 5 mV of its old value at every corner. Recovery is now 51, 65,
  61 and 62 ns at tt, ss_cold, ss_hot and ff_hot (``signoff sim
  signoff/lattice.toml levels_vcmi``, schematic), held
  by the project row ``vcmi_recovery``.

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

Pixel layout: Magic counts the MIM twice
----------------------------------------

With the generator's full contact coverage, Magic extracted 7.4 fF between
the top-plate met4 and the bottom plate of each 160 fF unit, and 0.9 fF from
the top plate to the substrate, besides the MIM device itself (one unit
extracted alone).

- Cause: the extraction takes met4 over met3 as an overlap capacitance and
  does not see the MIM layer between them as a shield, so the area already in
  the kit's model is counted again.
- Fix: units drawn with 20% contact coverage (``ccov 20``), which leaves
  2.8 fF a unit. The series resistance of the top plate does not matter at
  10 nA. The rest stays in the extraction and is stated with the figures.

Pixel layout: a jog beside a drain coupled two nodes by 0.5 fF
--------------------------------------------------------------

The first band changed the track of each through line by a met1 jog between
two steering drains. The extraction gave 0.51 to 0.56 fF between DP1 and
DP2, CP and DP5, DP7 and DP8, all neighbours in a row, which added up to
1.7 fF between two array nodes against the 0.35 fF limit.

- Cause: each jog ran 0.37 um from the next drain over 4 to 7 um, with no
  shield.
- Fix: the through lines change track on their own steering drain (SP1, SP4,
  SP7), which runs on up to the upper track, and a VSS met1 shield stands
  between any two drains. The largest node coupling is now 0.30 fF.

Pixel layout: N drains next to the lowest band shield
-----------------------------------------------------

After the band was mirrored, the N group of nets extracted 0.30 fF more than
the P group, 0.07% of a node.

- Cause: the N row sits 0.72 um higher than the P row (now 0.88 um), so its
  drain pads lay 0.19 um under the band's lowest shield, while the P pads lay
  0.9 um below it.
- Fix: a VSS met2 segment over the P row at the same distance from the P
  pads. The difference fell to 0.01 to 0.03 fF.

Pixel pair: node D saw the P lines more than the N lines
--------------------------------------------------------

``pixel_pair`` read -0.33% of full scale on the alternating frame at tt on
the first extraction (blocks -0.04%), against 0.01% on the schematic.

- Cause: at each change of destination the new capacitor takes the
  difference of the two lines' coupling to node D (about 90 aF each). The SP
  lines lie nearer the straps of node D than the SN lines, and Magic couples
  a li strap to met2 lines several um away with no shielding by the lines in
  between: SP4 read 92.7 aF to D and SN4 88.6 aF. Moving the channel 1 or
  2 um away only halved the difference.
- Fix: a li guard on VDD along each strap, between it and the channel, 0.5 um
  from it, which ends that far coupling in the extraction without adding to
  node D (the guard takes the fringe that went to the substrate). SP4 and SN4
  then read 85.2 and 84.1 aF, and the alternating frame -0.21%.

Pixel pair: the DI device sat by the P devices
----------------------------------------------

With the guard in place the alternating frame still read -0.21%.

- Cause: the photodiode node takes the same kind of charge as node D and
  passes it on through the DI device. DI and its PD line were at the west end
  of the row, beside the P steering gates: PD coupled 31.5 aF to SP4 and
  26.8 aF to SN4. Removing the PD capacitances from the extracted netlist
  alone took the error from -0.43 mV to -0.06 mV (debug run, not kept).
- Fix: DI on the axis between the P and N rows, its PD line straight down the
  axis to the photodiode area, and VDI as a channel line. The row reads
  0.047 to 0.066% over the corners.

Pixel pair: a bench on undrawn cells is not signed off
------------------------------------------------------

The first ``pixel_pair`` deck took VDI and the dump line from ``levels``, the
sink bias from ``bias`` and the column from ``spice/column.spice``. In the
pixel's own configuration the row failed with "has no layout yet; met on the
schematic", since those cells are not drawn.

- Fix: the bench builds the column load of ``spice/column.spice`` from kit
  devices (select switch and 2 uA sink on each line, the junctions of 61 more
  rows, the wire) and feeds VDI (1.0 V) and the dump line (VDD - 0.125 V)
  through 10 kohm, so that only the drawn pixel is a cell.

Pixel layout: DRC and LVS traps
-------------------------------

- Via pads on the 0.34 um channel pitch broke met2 spacing. Via pads on met2
  lines are long along the line only, and the channel and band use 0.36 and
  0.44 um.
- A met2 VDD strap to the row reset source crossed the via stack of RP and
  shorted RP to VDD (LVS: 3 PMOS against 4). The row reset was turned so that
  its source faces the VDD line.
- The met1 shields between drains started 0.12 um above the P gate contacts
  and over the N gate contacts, which sit 0.72 um higher, shorting the SN
  gates to VSS. They start above the rows, each at its own height.
- Cutting the MIM contact coverage moved the top-plate met4 to a strip near
  the unit centre, and the straps no longer reached it (LVS: four capacitors
  against two). The straps run to the strip.
- Met3 within 1.34 um of a MIM (capm.11) ruled the drops out of the margin
  next to the 2x2; they sit 1.4 um out.
- The substrate tap between the rows came 0.185 um from a poly contact
  (licon.14, 0.19 um); it was narrowed to 0.3 um.
- A via3 pad wider than a 0.3 um met4 line leaves a notch that Magic flags as
  spacing. The met4 corridor lines are 0.4 um wide.

Planted layout fault: the first slip was not caught
---------------------------------------------------

The first planted slip ran a CN drop on up the side of the 2x2 to the column
reset. It added 2.2 fF to the N group, but ``pixel_pair`` read 0.04% at tt,
within the 0.1% limit.

- Cause: most of the added wire lay beside the RP line, which floats during
  the frame, so only about 0.5 fF of it loaded CN.
- Outcome: the planted slip is a CN drop run on down through the steering
  channel instead (``tests/cases/pixel_cn_drop_through_channel.patch``), which
  ``signoff run signoff/pixel.toml`` catches at 0.33% (ss_cold). The limit was
  not changed.

Pixel layout: the wiring took each node to 410 fF
-------------------------------------------------

The first drawn pixel had four 160 fF units (8.79 um square), two to a node,
as the schematic had them. The extraction adds about 90 fF of wiring to each
node, so ``cap_pair`` read 411.6 fF at tt. Full scale at the pixel (80 fC)
fell from 0.25 V to 0.195 V, and the chain's absolute gain from 0.837 to
0.650 (``conv_lap`` at tt, commit 5b89d57). The rows still passed, since the
errors are normalised, but the output's full scale was 22% short of 0.5 V and
every fixed offset in volts weighed more against it.

- Cause: the units were sized for 320 fF of plate alone. A node also carries
  the destination lines that reach it from its nine source pixels, its
  straps and drops, and Magic's coupling from the top-plate contacts to the
  bottom plate.
- Fix: units of 7.43 um (114.9 fF each at tt), sized so that plates and
  wiring make 320 fF. Each unit sits in its own corner of the old 2x2
  footprint, so the centroid and the straps stay where they were, and a VSS
  met3 sheet fills the rest of the footprint over the band. The wiring fell
  to 88.8 fF a node and ``cap_pair`` reads 320.4 fF at tt (extracted, commit
  bd2eecb). ``conv_lap`` at tt then gave a gain of 0.834 (see the README for
  the run). The planted fault ``pixel_cn_drop_through_channel`` now reads
  0.41% at ss_cold, since the same stray wire is a larger share of a smaller
  node.

Make-before-break at the far end of a row
-----------------------------------------

With the row lines loaded as in the array, node D of the centre pixel dipped
by 60 mV at the change from the dump to the first destination (``conv_lap``,
tt, schematic pixel, inv_4 row driver, 5 ns of overlap at the drivers). The
new steering device conducts only when its gate is within a few tens of
millivolts of VDD, which the far end of a 2.3 kohm line reaches late in its
rise, while the old device had already turned off. The design review then
showed that a longer overlap is worse: a rising line couples onto its
neighbour in the channel while that one still conducts, and lifts node D with
charge from the old destination (E1).

- Fix: the drivers break before they make, 2 ns apart, and the steering
  channel in the top level couples each line to its neighbours. Node D then
  dips by the same 86 to 126 mV at every change of one pixel, which shifts
  both ends of every slot alike, and the conv rows hold (0.78% at tt and
  1.12% at ss_hot on the schematic pixel). On the extracted pixel the dip is
  83 to 96 mV over the corners (``.ci/run`` of commit 4ae209c).

Row drivers and the simulation time
-----------------------------------

With ``sky130_fd_sc_hd__inv_4`` on the 31 row and column lines, the first
120 us of ``conv_lap`` took 89 s against 62 s with ``inv_1`` (schematic pixel,
tt).

- Cause: the drivers add four transistors each for every line, about a third
  of the chain's devices.
- Fix: the row driver is ``sky130_fd_sc_hd__inv_2``, whose far-end rise of
  14 to 19 ns still keeps every change of destination alike.

The wake bench spent half its time idle
---------------------------------------

The 80 us wake bench took 75 s, and its first 25 us took 38 s, although
nothing switches after the trim.

- Cause: with no largest step given, ngspice keeps the step at the 20 ns print
  step.
- Fix: a largest step of 0.2 us, and the clock stops after the trim. The run
  takes 60 s, and the two reads agree within 0.07 mV at tt.

Synchroniser inputs unconstrained after the stock flow
------------------------------------------------------

The first ``sar_flow`` run timed ``trim_sar`` with ``set_max_delay`` and
``set_false_path -hold`` from ``rst_n``, ``en`` and ``bias_ok``, and nothing
else on those ports. ``check_setup`` then gave three inputs without an input
delay and two unconstrained endpoints, the D pins of ``en_sync[0]`` and
``bias_ok_sync[0]``, while the recovery path from ``rst_n`` was timed.

- Cause: OpenSTA starts no data path at an input port that has no input
  delay, so the bound reached the reset pins but not the synchronisers.
- Fix: a zero input delay on the three ports ahead of the bound. The flow
  script now fails on any ``check_setup`` warning.

Lag: the first figures were the solver's tolerance
--------------------------------------------------

The first run of ``benches/model/lag.sp`` read a rise lag of +0.024% at tt.
With ``reltol=1e-5`` it read -0.013%, and with a 5 ns print step and a 20 ns
largest step as well, -0.013% (``lattice.blocks`` on the deck, extracted
pixel).

- Cause: the lag is a difference of tens of microvolts at the followers, and
  the default ``reltol`` of 1e-3 moves such a difference by about 0.04% of
  full scale.
- Fix: ``reltol=1e-5`` in the deck, which doubles its run time to about 2 s
  of simulation. The rise lag then reads 0.000% at tt, once a dark frame
  separates the first lit frame from the operating point.

Noise: the sampling capacitors weighed through a shared VCMI
------------------------------------------------------------

The first ``benches/model/noise.sp`` weighed Cf at 835 fF against the 490 fF
that the readout's gain of 2.00 implies (tt, schematic readout).

- Cause: both top plates reach VCMI through one 1 kohm stand-in, so the
  current that the negative side took moved the positive top plate as well.
  With its outputs shorted in the sampling phase, the OTA also multiplies Cf
  as seen from the top plate.
- Fix: stiff VCMI and VCMO for the sampling network alone, and the OTA's
  response taken out of the top plate's admittance. Cs, Cf and the rest of
  the top plate then weigh 980, 490 and 55 fF at tt.

Supply detector falls below 1.35 V at sf and 0 C
------------------------------------------------

At the crossed corner ``sf_0c_1v62`` (``make crossed``, nominal, schematic)
``BIAS_OK`` fell at 1.336 V on the slow supply ramp of ``bias_supply``,
below the 1.35 V of ``supply_trip_fall``. It rose at 1.413 V, so the
hysteresis was 76 mV against 53 mV at ``sf_70c_1v62``. On the row's ten
mismatch seeds (``signoff sim corners/crossed.toml bias_supply --corner
CORNER --samples 10``) the falling trip point left the window on 8 seeds at
``sf_0c_1v62``, 5 at ``sf_70c_1v62``, 3 at ``ff_70c_1v98_rchigh`` and 1 at
``ff_0c_1v98_rchigh``, down to 1.279 V. On two seeds at ``sf_0c_1v62``
``BIAS_OK`` rose at 1.289 V and 1.303 V.

- Cause: the detector trips where ``k VDD - I (R3 || R4) = VN``, so its trip
  point moves by about 1/k, twice the NMOS threshold shift, and falls with
  ``I R``, which high passives lower. In this kit the skewed corners move the
  NMOS threshold by 27 mV against 15 mV at ``ss`` and ``ff``, which puts the
  rising trip point at 1.407 to 1.413 V at ``sf`` and 1.522 to 1.530 V at
  ``fs``. At 0 C the slow PMOS of ``sf`` also run the core out of headroom
  near the trip. A copy of the bench with the core nodes saved (not kept)
  showed VP at 86 mV and the reference current at 85% of its value at 1.8 V
  when ``BIAS_OK`` fell, against 154 mV and 97% at 70 C. The lower current
  lowers ``I (R3 || R4)`` and VN, so the tap stays above VN down to a lower
  supply and the fall comes about 17 mV later. Below about 1.27 V the core
  is starved at ``sf`` and 0 C (1.2 V: VP at 33 mV, a third of the final
  current), and the tap then stands above VN (543 against 525 mV), so the
  detector reads the supply as good. At the nine other corners tried
  (nominal) it reads low there. On the two seeds that rose at 1.29 V this false reading ran on
  into the true trip point, so the detector output never fell and only the
  current sense held ``BIAS_OK`` low.
- Fix: R5 from L = 70 um to 45 um, and R3 from 690 um to 693 um. Over the
  locked and crossed corners and the ten seeds the rising trip point spans
  1.392 to 1.541 V, which leaves about 50 mV of the 200 mV window for the
  hysteresis and both margins, so recentring the divider alone could not
  hold both ends. The rising trip point does not depend on R5, so the shorter
  R5 raises the falling trip point alone and cuts the hysteresis to 34 to
  46 mV. It also moves the falling trip point up, away from the supply at
  which the core starves, so the nominal hysteresis at ``sf_0c_1v62`` now
  exceeds that at ``sf_70c_1v62`` by 7 mV instead of 23 mV. The longer R3
  then raises both trip points by about 4 mV. On the rows' ten seeds every trip point and hysteresis now meets its
  row at the four locked corners and the thirteen crossings: rising 1.397 to
  1.545 V, falling 1.357 to 1.507 V, and the lowest falling trip point is at
  ``sf_0c_1v62`` (runs listed in ``Crossed corners``).
- Not fixed: the plan asks for about 50 mV of hysteresis, and the
  row allows 20 to 100 mV. Keeping 50 mV needs a trip point that does not
  follow the NMOS threshold, or a core that keeps its current down to about
  1.3 V with slow PMOS at 0 C, which are changes to the architecture.
- Not fixed: at ``sf_0c_1v62`` the starved core still makes the detector read
  the supply as good at 1.2 V, on seven of the ten seeds. On the rising ramp
  it now reads low from 1.216 to 1.236 V on, at least 53 mV before the
  current sense passes its level at 1.285 to 1.306 V, so ``BIAS_OK`` rose at
  the true trip point on every seed. Before the change it read low from 1.255
  to 1.273 V on, or never. These figures come from a copy of the bench that
  also saved the detector output and the current sense (not kept), on the
  row's ten seeds, schematic.

Model: charge sharing at every arrival of node D
-------------------------------------------------

The first pixel model moved a share of the swing difference between the node
that node D left and the one that it joined, and a dump entry at every
arrival from the dump, both taken from the one-pixel bench (a frame on CP
then CN, and one with a visit to the dump half way). Against the chain's ten
Laplacian frames it stood 0.67 to 1.9% of full scale away at tt and ss_hot
(``lattice.model`` on the block benches and on the conv_lap runs at those
corners, development runs, not kept).

- Cause: the tile does not share charge that way. A run of the chain with the
  centre pixel's CP and CN measured at every slot (development run at tt and
  ss_hot, not kept) showed the same step at the first arrival on CN from a
  lit CP as at the first arrival on CP from the dump, and the dark bench's
  "visit" charge was the injection device's dark current in the slots, not a
  charge at the arrival.
- Fix: the model's node gains a dark charge in every slot in which a node D
  sits on it, and a charge at the first arrival of node D in a frame; a
  later change of line brings the bench's small ``change``.

Model: leakage through the off switches that grows with the swing
-----------------------------------------------------------------

In the one-pixel bench a lit CP moved CN by 0.7% of full scale through the
nine off switches that tie CN to node D. Applied in the array as a leak into
every node that a node D reaches through an off switch, growing with the
difference of their swings, the model stood 1.1 to 1.4% away from the chain
at all four corners. Applied one way only it stood 0.65 to 0.85% away; with
the charge given back by node D's own node, 2.0 to 2.6%; with the size of the
difference in either direction, 1.25 to 1.5% (development runs at tt,
ss_cold, ss_hot and ff_hot against the chain with a dark read, not kept).

- Cause: in the tile, with every pixel lit, the centre's CN gained about
  0.15 mV a slot while the nodes D sat on the CP nodes, and its CP gained
  about the same while they sat on the CN nodes, so the pair sees it alike.
  A single pixel cannot show this, because its own node D is the only one.
- Fix: the bench's figure is printed (``param_cross_lit``) and not applied.
  The model then stands 0.13 to 0.19% from the chain (same runs).

Model: the agreement's offset, from another code and then from the judged run
-----------------------------------------------------------------------------

With the offset after trim from the wake bench, the model stood up to 0.98%
of full scale from the chain at tt and 1.4% once the pixel terms were in.
``model_agree`` then took the offset from a dark frame, steered as the
others, at the end of the chain's own run: the row read 0.14 to 0.16% (the
``.ci/run`` of commit 9d9652c), but the offset that decided it was a figure
of the run that it judged, so it could not fail on it.

- Cause: at tt the trim search's last comparison is close to a tie. The
  wake bench ends at code 16 and the chain at 15, and one code is about
  3 mV at the output, which the negative full-scale frame reads twice. The
  dark frame did not carry 1.3 to 1.8 mV left by the steering, as first
  thought: in the review of the landed chain (its finding X3), four dark
  frames, steered and not, on one trim, moved by 0.12 mV at most.
- Fix: the chain's run gives only its final trim code, a logic state read off
  its trim lines. ``benches/model/offset.sp``, the wake bench's readout with
  its trim lines held at that code, gives the offset: -1.70 mV at code 15
  and 1.54 mV at code 16 at tt (runs of that bench alone, extracted pixel),
  where the wake bench's own read at code 16 is 1.54 mV. The row then reads
  0.19% of full scale at tt (``signoff sim signoff/lattice.toml model_agree
  --corner tt``, extracted pixel, the chain at code 15), and 0.16 to 0.20% over the four corners in the
  ``.ci/run`` of commit 0fd2331, where the chain ends at code 15 at tt and
  16 at the other three. With the offset bench handed code 14 in place of
  the chain's 15 (a copy of ``lattice/model.py`` changed for one
  ``signoff sim`` at tt, not kept), the row missed at 1.63%.
  ``tests/test_model.py`` fails if any model parameter moves with an analog
  figure of the chain's run.

Conv runs over the plan's 6 CPU minutes with the extracted pixel
-----------------------------------------------------------------

With the drawn pixel extracted and the array's lines in place, a conv run
took 361 to 442 CPU seconds in the ``.ci/run`` of commit 4ae209c, against the
plan's 6 minutes (360 s), and the whole ``.ci/run`` of commit e0e5c21, with
the model benches and the stock flow added, took 32.2 minutes against the
specification's aim of 30.

- Cause: the extraction adds about 830 capacitors to each of the nine
  pixels, and the row lines carry their gates and wire (each about 1.5 times
  the run time, development runs of the first 120 us of ``conv_lap``). The
  model's agreement needs a whole chain run of its own at each corner, since
  benches share no results.
- Attempts, each kept where it helped: one driver cell for each line and the
  KLU solver (about a tenth faster); the clock stopped after the wake (the
  gaps fell from about 50 to two steps a microsecond); a print step of 50 ns
  with a largest step of 0.5 us. A fourth, saving only the vectors that the
  measures read, gave 328 s against 345 s for the same deck at tt run beside
  it (development run, not kept), because the measures of the output
  difference still need their own vectors. A fifth, a table of every
  steering switch's node in the model in place of a function call in each
  slot, cut one kernel of ``model_image`` from 25 s to 8 s (idle machine),
  about 70 s of each of its runs and of its planted fault's runs.
- In ``signoff run signoff/lattice.toml --release`` of commit e0e5c21 (the
  same commit, in its CI clone, 8 runs at once) the conv runs took 276 to
  345 s, within the plan's 6 minutes, and the chain's sign-off 31.2 minutes.
  In the ``.ci/run`` of commit 0d76c52 an hour later, with the model's
  switch table, they took 330 to 413 s and the whole run 34.9 minutes: the
  machine's speed moves the figures by about as much as they miss by. Both
  stay open in ``signoff/pending`` with the figures of the last runs.

Reads drained the held pixels through the series reset pair
-----------------------------------------------------------

The ``hold`` bench held its pixel's reset and select lines still, and read
0.015 to 1.28% of full scale. With the lines driven as the raster read of a
64x64 array drives them (``lattice/hold.py``), the last pixel of the read
lost 1.74% of full scale at tt, 1.52% at ss_cold, 12.4% at ss_hot and 11.5%
at ff_hot by the start of its own read, against the 1.5% of ``hold_drift``
(``signoff sim`` of the bench as it is now on commit 67d46d3, which still
had the series pair, extracted pixel).

- Cause: each capacitor was reset from VDD through a PMOS on ``RSTR``, a
  middle node, and a PMOS on ``RSTC``. Every read in the pixel's column
  pulsed ``RSTC`` and joined the middle node, which the row device's leakage
  pulls back towards VDD between pulses (faster when hot), to the held
  capacitor. The capacitor then moved towards VDD by a share of its
  discharge at each of the 63 column pulses. From the start of the last row
  to its own read, over its row line's 63 pulses, it lost only 0.02 to
  0.11% of full scale more.
- Fix: ``RSTR`` and ``RSTC`` are active high, and a NAND of the two in the
  pixel drives one reset PMOS on each capacitor (30 transistors), so a
  capacitor's reset gate moves only when its own pixel resets. The layout
  keeps its pitch, its 2x2 and its channels, with the NAND below the channel
  in the south west corner. The same bench then read 0.05% at tt, 0.01% at
  ss_cold, 0.86% at ss_hot and 0.83% at ff_hot, and the row's reads took
  0.0013% of full scale each at most (the ``.ci/run`` of commit 9d9652c,
  extracted pixel).

The raster-read hold bench cost 200 s a run
-------------------------------------------

The first cut of the raster-read ``hold`` bench held five extracted pixels
(the last pixel, the first of the last row, one with still lines, and one in
each held column standing for the pixels read before them) with ``bias``,
``levels`` and the column sources. It took 200 to 210 s of analysis a run
(``signoff sim`` at the four corners at once, extracted pixel, development
runs not kept), and ``model_image`` and the model's planted fault run the
bench again at every corner.

- Cause: every read of the two held columns and of the last row is a group
  of edges of about 100 time steps, 189 reads in all, and each step
  evaluated about 230 devices, 150 of them in the pixels.
- Fix: one held pixel, taken at the start of the last row, where it has seen
  its column line's 63 pulses and no pulse of its row line, as pixel 4032
  has, and again at its own read. The pixels read before it in its column
  are their followers and select switches, dark at the reset level, and VDI,
  the dump line and the column sinks come from bench sources as in
  ``pixel_pair``. A run took 23 to 24 s from deck to log in the ``.ci/run``
  of commit 9d9652c. On the mended pixel the two benches read the last
  pixel's loss within 0.02% of full scale at tt and ff_hot (development
  runs). On the series pair the first cut read 2.41% at tt, 1.47%
  at ss_cold, 13.2% at ss_hot and 12.6% at ff_hot, against the 1.74, 1.52,
  12.4 and 11.5% above. Both fail the row at three or four corners; what
  makes them differ on the series pair was not traced.
