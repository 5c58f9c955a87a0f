Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and who worked concrete failing cases through it.
The plan was fixed after that review, and its findings are R1 to R8 below. A
second reading of the plan found S1 to S3, which were checked against the
design as built. The changes made for S1 to S3 were reviewed in the same way,
with only the specification and the changed plan, and those findings are
D1 onwards.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PMOS steering lets node D follow its capacitor, so every change of
       destination moves C_D times the difference of two partly discharged
       capacitors (vertical edge, diagonal image, 1.9% low at tt).
     - high
     - NMOS steering with gates at VDD when on, so the conducting device is a
       saturated cascode. Make-before-break with complementary edges.
     - Diagonal-line and half-plane frames of every conv bench, and
       ``d_spread_mv`` printed by the conv benches.
   * - R2
     - A destination connected during reset takes half of the reset channel
       charge, so the dark frame reads 1.0 to 1.4% low.
     - high
     - Node D sits on the dump during reset, and every slot list starts and
       ends there (``lattice/schedule.py``).
     - Uniform 0 nA frame of every conv bench.
   * - R3
     - The one-point normalisation on the positive full-scale frame doubles a
       fixed offset on the negative full-scale frame.
     - high
     - Fixed terms are counted twice in the error budget.
     - Negative full-scale frame of every conv bench, with each frame's error
       printed (``err_<frame>_pct``).
   * - R4
     - Hold leakage that depends on the signal loses about 10% of full scale
       on the last pixel of a 64x64 read at ff_hot.
     - high
     - NMOS steering drains, reverse biased by more than 1.3 V. One high-Vt
       reset PMOS of L = 1 um with a minimum drain on each capacitor.
     - ``hold`` bench at every corner (project row ``hold_drift``), and the
       model's drift by read position in ``model_image``.
   * - R5
     - In open loop the OTA integrates its residual, and each trial started
       where the last ended, so the last decisions were wrong.
     - high
     - Two clock cycles a bit, with the outputs shorted as the trial code is
       applied.
     - ``wake`` bench on ten mismatch seeds at every corner, and ``sar_tb``
       with a leaky, clipping integrator for the OTA.
   * - R6
     - Strobing and registering on one edge takes the latch's previous answer.
     - medium
     - Strobe on the falling edge, register half a cycle later.
     - ``sar_tb``, whose comparator model has a decision delay and a stale
       starting state.
   * - R7
     - With EN held high through a slow supply ramp, the SAR finishes before
       the supply is up.
     - medium
     - ``BIAS_OK`` from the bias block; the SAR starts when EN and
       ``BIAS_OK`` are both high after a synchroniser, and restarts whenever
       either falls.
     - ``sar_tb`` sequences with late and falling ``BIAS_OK``, and
       ``bias_ramp``, which prints VDD at ``BIAS_OK`` and compares the trim
       code after the ramp with that of a wake (row ``ramp_trim_code``).
   * - R8
     - The input common mode exceeds the headroom of a plain PMOS pair at
       ss_cold.
     - high
     - Low-Vt PMOS pair, input common mode 0.4 V, Cf precharged to the
       difference of the output and input common modes.
     - ``ota_loop`` at 0.55 V input common mode, and the conv benches at
       ss_cold.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Each output collects node D packets from nine pixels, not one, and no
       convolution run had mismatch.
     - high
     - Steering devices lengthened to L = 4 um, which cut the tile's worst
       error on four seeds from 1.05% to 0.47% of full scale, and row-select
       switches widened to 4 um, which took the worst of the three
       whole-chain seeds from 1.69% to 1.11%. The nine packets are counted
       in the budget.
     - Project row ``conv_laplacian_mismatch``: the whole-chain Laplacian
       bench on three fixed mismatch seeds at tt, held to 1.5%.
   * - S2
     - A fixed half-LSB DAC offset leaves the trim residual between 0 and
       1 LSB, up to 1.65 mV input referred.
     - high
     - A one-LSB sink enabled only while CAL is high shifts the trials by
       -0.5 LSB, and is removed with the final code.
     - ``wake`` bench on ten mismatch seeds at every corner. The fine sweep
       of offsets in ``sar_tb`` is not built yet.
   * - S3
     - The slot-list rule as written rotated the kernel by 180 degrees, and
       benches that compute the reference the same way pass with it.
     - high
     - Steering index table in ``doc/blocks.rst``: the weight at offset d is
       collected from the pixel at d, which drives line 8 - k. The reference
       is the correlation with the printed kernel, and a gain that is not
       positive fails the measurement.
     - ``tests/test_schedule.py`` (light at north-east only reads +2/8 of
       full scale on the corner kernel, light at south-west -2/8), and the
       conv_corner frames on transistors.

Review of the changes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A dump NMOS shorter than the steering devices puts node D 35 mV higher
       on the dump than on a destination, so the first destination of each
       run loses 0.8% of full scale at 10 nA, in a way that depends on the
       current.
     - medium
     - The dump NMOS has the steering devices' size (0.42/4 um).
       ``d_spread_mv`` includes node D on the dump.
     - Uniform 5 and 10 nA frames of every conv bench, and ``d_spread_mv``.
   * - D2
     - A pixel whose light falls to zero at the start of the reset keeps
       sending its photodiode's settling tail (about C_PD n UT / t) into the
       slots. The negative full-scale frame follows the positive one, so the
       pixels that go dark are the positive-weight ones in their early slots:
       0.77% of full scale in a tile-only development run (schematic, tt,
       not kept as a bench).
     - medium
     - Each frame follows a 20 us gap with node D on the dump, in which the
       light changes. The gap stands for the read of the rest of the array.
       The same tile-only run then read 0.06%.
     - Negative full-scale and uniform 0 nA frames of every conv bench.
   * - D3
     - The node D budget line covered one packet. Nine packets, doubled by
       the normalisation, take 0.23 to 0.33% at one sigma.
     - low
     - We carry 0.5% at typical and 0.7% at the corners for node D.
     - ``conv_laplacian_mismatch`` on three seeds.
   * - D4
     - With no mismatch the OTA offset is zero, so the first trial level is
       exactly zero and the comparator decides on its stale state.
     - low
     - None needed for the bound, which holds either way (+/-0.5 LSB).
     - Nominal ``wake`` runs. A tie case in ``sar_tb`` is not built yet.
   * - D5
     - A shift sink sized to one code step (two unit currents) moves the
       residual to 0 to 1 LSB.
     - low
     - The shift sink equals the bit-0 sink.
     - ``readout_trim`` bench, which prints the trim step and the residual
       after the shift.
   * - D6
     - The raw offset is read at the reset code 16, whose level is +0.5 LSB,
       so an OTA with no offset prints about 0.75 mV.
     - low
     - ``offset_raw_mv`` is stated as read at the mid-scale code.
     - ``wake`` bench.
   * - D7
     - The array ties destinations outside it to the dump, which is zero
       padding. A model reference with mirrored borders or a convolution
       differs by 5 to 53% RMS.
     - low
     - The model and its 16-bit reference must use correlation with zero
       padding.
     - The model benches, not built yet.

Second review
-------------

The landed chain was run in a fresh clone on cases that no design work used,
and the changed plan was reviewed by one reviewer who had only the
specification and the plan. Findings W1 to W4 come from the runs and V1 to V5
from the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - After READY the readout floated in its feedback loop holding the last
       trial's residual, and the wake figure was the moment that drift
       flattened (13.0 to 18.5 us over 16 seeds at ff_hot).
     - high
     - The readout idles in its sampling state after READY (P3 below). The
       wake time is the latest of READY and the settling of VCMI, VCMO, VDI,
       VDUMP, VBNCOL, the CMFB control node and the three bias currents, and a
       dark read at the wake limit is compared with one 50 us later.
     - ``wake``, which prints every ``settle_*_us``; rows ``wake_time`` and
       ``wake_read_agreement``.
   * - W2
     - The dump line was shown only at the tile's 90 nA. On the array's
       41 uA step VDUMP dipped to 0.76 V, below node D.
     - high
     - A 22 pF reservoir and a faster sense branch in the dump regulator.
     - ``levels_dump`` with 4096 lumped pixels switched by 64 row drivers;
       row ``dump_headroom`` (at least 150 mV at every corner).
   * - W3
     - Array-wide lines carried nine pixels' gates, so the edges and the
       change-over in the benches were faster than the chip's.
     - medium
     - Every steering, reset and select line carries the gates of the rest
       of its row or column through the line's resistance, driven by the row
       driver ``sky130_fd_sc_hd__inv_2`` (P4 below).
     - Every conv bench, which prints the edges at the tile and node D's dip
       at a change.
   * - W4
     - Image lag is measured nowhere.
     - medium
     - A light-step bench for the model's lag parameter
       (``benches/model/lag.sp``): one extracted pixel through a lit frame,
       a second lit frame and two dark ones at the chain's timing. The model
       carries the share of the step left in the next frame into every slot
       of the source pixel. The tail falls slowly, so the second dark frame
       still holds about 0.1% of full scale, which the model does not carry.
     - ``model_agree``, which runs the block bench at every corner and prints
       ``param_lag_fall_pct``; the Laplacian frames follow each other with
       the light changing, and without the lag the model moved up to 0.36% of
       full scale further from the chain (development runs of the four
       corners).
   * - V1
     - The CPU budget was never multiplied out.
     - high
     - CI is budgeted as a total, the clock stops after the wake, and faults
       and seeds rerun only the benches they can move.
     - The CPU table of the README, from the whole CI run.
   * - V2
     - A supply qualifier tracking a PMOS threshold trips at 1.64 V or more
       at ss_cold, so BIAS_OK would never rise at 1.62 V.
     - high
     - A detector in ``bias`` that compares a resistor divider of VDD with
       the beta multiplier's own NMOS gate and current, with about 50 mV of
       hysteresis. The crossed corners (sf at 0 C) then put the falling trip
       point at 1.336 V, so R5 was shortened and the hysteresis is now 34 to
       46 mV, within the row's 20 to 100 mV (failure note "Supply detector
       falls below 1.35 V at sf and 0 C").
     - ``bias_supply`` (rows ``supply_trip_rise``, ``supply_trip_fall``,
       ``supply_hysteresis`` on ten seeds at every corner) and ``bias_ramp``
       (row ``ramp_trim_code`` on three seeds at every corner); outside CI,
       ``bias_supply`` on ten seeds at the thirteen crossed corners
       (``doc/crossed_corners.rst``).
   * - V3
     - A dark-frame pixel row cannot see an unbalanced pair.
     - high
     - The pixel's own row is lit: equal charge on CP and CN in blocks and
       alternating, read at the followers.
     - ``pixel_pair`` in ``signoff/pixel.toml``, and the planted layout
       fault ``pixel_cn_drop_through_channel``, which it catches.
   * - V4
     - The model's ideal trim search can end one code from the chain's.
       Seen at tt: the wake bench trims to code 16 and the chain to 15.
     - high
     - The model takes its offset after trim from a transistor block bench
       at the same corner, never from a search of its own. ``model_image``
       takes the wake bench's dark read. ``model_agree`` takes the offset
       bench's read at the code where the chain's controller ended. The
       ideal search stays in ``sar_tb``.
     - ``model_agree`` (row ``model_agreement`` at every corner), which
       prints the code and the offset it used as ``trim_code`` and
       ``param_offset_out_mv``.
   * - V5
     - Node D entries under mismatch were budgeted once.
     - medium
     - Already met by the 4 um steering devices; nine entries in the budget.
     - ``conv_laplacian_mismatch`` at tt and ``conv_laplacian_mismatch_hot``
       at ss_hot, three seeds each.

Review of the array-scale changes
---------------------------------

Four changes were made for the array-scale loads, the wake and the drawn
pixel, and were reviewed by a reviewer who had only the specification and the
changed plan, with hand calculations and small decks of its own on the kit's
models:

- P1. A diagonal destination line lands on the side neighbour's own north or
  south line, which already carries the far pixel's capacitor node, so the
  pixel needs no feed-through port. DP4 and DN4 are CP and CN inside the
  pixel.
- P2. Each 320 fF capacitor is two 160 fF units in a common-centroid 2x2.
- P3. After READY the readout idles in its sampling state, with PH_SAMPLE
  held high by the array's sequencer between reads.
- P4. Every row and column line carries the rest of its row or column through
  the line's resistance, driven by a named row driver.

Its findings are E1 to E12.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A make-before-break overlap lets a rising steering line couple onto
       the adjacent line that still conducts, lifting its far-end gate by
       140 to 250 mV. Node D follows, and the charge comes from the old
       destination: 0.6 to 1.1% of full scale per frame at 10 nA. A ladder
       whose lines couple only to ground cannot show it.
     - high
     - The change-over is a short break: the drivers drop the old line 2 ns
       before they raise the new one (``OVERLAP`` in
       ``lattice/schedule.py``). Node D then dips by the same amount at every
       change, which shifts both ends of every slot alike. The steering
       channel in the top level couples each line to its neighbours in
       channel order (``spice/channel.spice``).
     - Every conv bench, which prints the edges at the tile
       (``edge_rise_ns``, ``edge_fall_ns``), the overlap at half supply
       (``overlap_ns``, negative for the break) and node D's dip at a change
       (``d_dip_mv``).
   * - E2
     - One transistor for each pixel on every row line would make a conv
       run about 38 CPU minutes.
     - high
     - The other pixels' gates are lumped into three sections a line, with
       ``m``. The row driver is ``sky130_fd_sc_hd__inv_2``.
     - The CPU table of the README.
   * - E3
     - In the sampling state the OTA drives its trimmed residual into the
       VCMO switches, which sets Cf's precharge off by the drop across them:
       4.3 mV at the output through 21.7 kohm at ss_cold.
     - high
     - The VCMO switches are 4 um (NMOS) and 8 um (PMOS) low-Vt devices,
       2.3 kohm at ss_cold against 10.3 kohm before (operating point of the
       pair at 0.9 V, development deck), so the term stays under 0.1% of
       full scale. It is part of every read, so the offset rows measure it.
     - ``wake`` (``offset_trimmed`` on ten seeds at every corner) and every
       conv bench's dark frame.
   * - E4
     - The kit's MIM mismatch is not in the error budget. The
       ``libs.tech/ngspice`` model gives 0.32% for CP against CN, which takes
       the corner budget over 3% at one sigma.
     - high
     - The sign-off models (``libs.tech/combined``) give 0.47%/sqrt(um2) per
       unit, 0.05% for the pair (``cap_pair``), and the other model set 2.8%.
       We carry the larger in the budget, which closes at every corner with
       the offset at its expected 0.75 mV instead of its 1.5 mV limit. The
       datasheet, not written yet, must state both.
     - ``cap_pair`` (30 seeds), ``conv_laplacian_mismatch`` at tt and
       ``conv_laplacian_mismatch_hot`` at ss_hot, three seeds each.
   * - E5
     - A lone pixel holds only about a quarter of one capacitor node's
       wiring, so a one-pixel balance row misses most of it.
     - medium
     - In the one-pixel benches every DPk is tied to CP and every DNk to CN,
       which by translation carries one whole array node per polarity.
     - ``pixel_pair`` and ``cap_pair`` on the extracted pixel.
   * - E6
     - Wires of different pixels' nodes run side by side; 40 um at minimum
       spacing couples 1.3% of a neighbour's differential onto the victim.
     - medium
     - Layout rule: at most 0.35 fF between capacitor nodes of different
       pixels within one pixel, by spacing or VSS shields.
     - The extracted pixel's coupling, tabled in ``doc/blocks.rst``.
   * - E7
     - No bench reads two pixels back to back. With a plain transmission
       gate the previous output would survive the sampling cycle.
     - medium
     - The VCMO switches are low-Vt and, after E3, 2.3 kohm into 1 pF at
       ss_cold, a time constant of about 2.3 ns.
     - ``readout_settle`` reads a full-scale pixel of the other sign at the
       3 us pace before the measured read, and prints the difference
       (``memory_mv``, project row ``readout_memory``).
   * - E8
     - The wake agreement compares reads with different pixel histories.
     - low
     - Both reads follow the same reset, release and read timing.
     - ``wake`` (``read_agree_mv``).
   * - E9
     - A scheduled SAMPLE during CAL clamps the outputs at the strobe, and
       the output common mode says nothing while it is clamped.
     - low
     - The first read of the wake bench starts at the wake limit, after
       READY at every corner, and the CMFB control node replaces the
       output common mode in the wake criteria.
     - ``wake`` (``settle_cmfb_us``).
   * - E10
     - No single mirror maps the P tracks onto the N tracks and the 2x2
       together.
     - low
     - The pixel layout states its symmetry, and CP and CN are compared in
       the extraction.
     - ``cap_pair`` and ``pixel_pair`` on the extracted pixel.
   * - E11
     - At the array's edge, tying every track of an edge to the dump line
       would short in-array nets.
     - low
     - The pin table marks the outgoing tracks, which alone are tied.
     - ``doc/blocks.rst``.
   * - E12
     - The count of other pixels on a column line is 61 for the tile.
     - low
     - The top level uses 61.
     - ``spice/rows.spice``.

Review of the landed chain
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The raster read's 63 pulses of a shared reset line drained held pairs
       through the series reset pair: 1.7 to 12% of full scale.
     - high
     - A NAND of active-high lines drives each reset PMOS.
     - ``hold`` at every corner, ``model_image``.
   * - X3
     - ``model_agree`` took the model's offset from the chain run it judged.
     - high
     - The chain's final trim code goes to a block bench held at that code.
     - ``model_agree``; ``tests/test_model.py``.
