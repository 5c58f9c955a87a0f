Lattice datasheet
=================

Lattice is an in-pixel analog 3x3 convolution front end on SKY130, built from
1.8 V devices only. Every pixel computes a signed 3x3 kernel of its own and
its eight neighbours' photocurrents, so the accelerator behind it reads edge
and corner maps in place of raw frames.

Each pixel holds its photodiode node fixed with a direct-injection (DI)
common-gate NMOS. The DI drain is steered, one 1 us slot at a time, onto the
positive or negative 320 fF capacitor of the pixel itself or of one of its
neighbours, or onto the dump line. A weight is a count of slots, from -8 to 8,
and all pixels follow the same slot list, so each capacitor pair collects the
weighted sum of its neighbourhood. The steering devices are NMOS with their
gates at VDD when on, so the conducting one is a saturated cascode and node D
does not move with the destination.

One shared readout reads the difference of each pair by delta-reset sampling
through the pixel's own source followers, with a gain-2 switched-capacitor
difference amplifier on a fully differential folded-cascode OTA. At each wake
a SAR controller trims the OTA offset with a 5-bit current DAC, reading its
sign on a StrongARM comparator. A beta-multiplier bias feeds every static
current, and between frames the whole front end is powered down.

The tested range is a 3x3 tile. Only its centre pixel has all eight
neighbours, so the convolution figures are read there. Every net that the
array shares carries the load of a 64x64 array in the benches.

Block diagram
-------------

::

              STEER_P/N[8:0], STEER_DUMP          RSTR/RSTC, SEL          COLSEL
                         |                             |                    |
    PD0..PD8 --> +----------------------+  COLP/N  +----------+  BUSP/N  +-------+
                 | 3x3 pixel tile       |--------->| colsrc   |--------->| scamp |--> VOUTP
                 | DI, 19 steering NMOS |          | 2 x 2 uA |          |  +    |--> VOUTN
                 | 2 x 320 fF, followers|          +----------+          |  ota  |
                 +----------------------+                                +-------+
                    ^ VDI      ^ VDUMP                                TRIM | ^  |
                    |          |                                           |  |  v
                 +--------------+    IB    +------+   BIAS_OK   +----------+ +-----------+
            EN ->| levels       |<---------| bias |------------>| trim_sar |<| strongarm |
                 | VDI VCMI VCMO|          | beta |             | (RTL)    | +-----------+
                 | VDUMP        |          | mult.|             +----------+   trimdac
                 +--------------+          +------+

The cells, their ports and the steering index table are in the block notes
(``doc/blocks.rst``).

Signal scale
------------

=================================  ==============================================
Quantity                           Value
=================================  ==============================================
Photocurrent                       0 to 10 nA a pixel
Photodiode (bench model)           kit junction diode of 5 fF, PWL current source
Integration capacitors             two of 320 fF a pixel (CP, CN), at tt
Slot                               1 us, one period of the 1 MHz clock
Weights                            integers from -8 to 8; the positive weights
                                   sum to at most 8, and so do the negative
Full-scale charge                  80 fC (8 slots at 10 nA)
Full scale at the pixel            0.25 V differential
Full scale at the output           0.5 V differential
Output common mode                 0.9 V
Output load                        1 pF on each of VOUTP and VOUTN
=================================  ==============================================

The output is the correlation of the neighbourhood with the printed kernel,
rows from north to south. A positive result gives ``VOUTP > VOUTN``.

Ports
-----

Ports of the tested range, ``lattice_top`` in ``spice/top.spice``. The 3x3
tile has three of each row and column line.

.. list-table::
   :header-rows: 1
   :widths: 32 10 58

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - EN
     - in
     - Wake, active high. Low powers everything down.
   * - BIAS_OK
     - out
     - Reference current within 10% of its final value and VDD above the
       supply detector's trip point, to ``trim_sar``
   * - STEER_P[8:0], STEER_N[8:0], STEER_DUMP
     - in
     - Steering lines, active high (on at VDD), shared by all pixels. Line k
       names the destination by its offset from the source pixel: NW 0, N 1,
       NE 2, W 3, centre 4, E 5, SW 6, S 7, SE 8.
   * - RSTR[2:0], RSTC[2:0]
     - in
     - Row and column reset, active high. A pixel resets while both are
       high, through a NAND of the two in the pixel.
   * - SEL[2:0], COLSEL[2:0]
     - in
     - Row select and column select, active high
   * - PH_SAMPLE, PH_AMP
     - in
     - Readout phases, active high
   * - CAL, SHORT, TRIM[4:0], STROBE
     - in
     - Calibration controls, from ``trim_sar``
   * - CMP
     - out
     - Comparator decision, high when ``VOUTP > VOUTN`` at the strobe, to
       ``trim_sar``
   * - VOUTP, VOUTN
     - out
     - Differential output, 1 pF load each
   * - PD[8:0]
     - analog
     - Photodiode nodes, for the bench models

``trim_sar`` has inputs ``clk``, ``rst_n``, ``en``, ``bias_ok`` and ``cmp``,
and outputs ``trim[4:0]``, ``cal``, ``short``, ``strobe`` and ``ready``. In
the benches its outputs reach the analog blocks through
``sky130_fd_sc_hd__inv_1`` cells, and the row and column lines are driven by
``sky130_fd_sc_hd__inv_2``, the row driver, at the near end of a 64-pixel
line.

Frame sequence
--------------

After the wake, each frame is a reset, up to 16 integration slots and the
read. The three kernels of the benches each take 16 slots, so a frame lasts
21 us. Between frames the front end can be powered down (the table's last
row), and the next frame then starts with a wake. The benches keep EN high
through their ten frames.

=============  =================  ===============================================
Phase          Length at 1 MHz    What happens
=============  =================  ===============================================
Wake           20 us at most      Bias start-up until BIAS_OK, SAR trim,
                                  settling of every level (below)
Reset          2 us               Every pixel in reset (RSTR and RSTC high),
                                  node D on the dump. The reset lines fall
                                  1.5 us in.
Integrate      1 us a slot        Steering lines follow the slot list, positive
                                  slots first. Every list starts and ends on the
                                  dump.
Read           3 us a pixel       Delta-reset sampling, below
Power-down     until the next     EN low, with RSTR and RSTC low, so that no
               frame              pixel's reset NAND conducts.
=============  =================  ===============================================

The benches leave a 20 us gap before each frame, with node D on the dump and
every pixel in reset, in which the light changes. It stands for the read of
the rest of the array. A 64x64 array reads in 12.3 ms, so a capacitor pair
must hold for that long.

The array is read in raster order, and each read pulses the reset lines of
its row and its column. A pixel resets only while both of its lines are
high, through the NAND of the two in the pixel, so the other pixels of that
row and column see one line move and keep their charge. The last pixel of
the read has seen 63 pulses of each of its lines. From the end of the slots
to the start of its own read its pair moves by 0.05% of full scale at tt and
loses at most 0.86% (ss_hot), and each pulse of its row line moves it by less
than 0.002% (``hold_drift``: the ``hold`` bench, with the pixel's lines
driven through the row driver and the array's line loads as the raster read
drives them, in the ``.ci/run`` of commit 9d9652c, extracted pixel).

A change of destination breaks before it makes at the row drivers: the old
line falls 2 ns before the new one rises, so that a rising line never couples
onto a neighbour that still conducts. At the tile the new line rises in 12 to
20 ns (10 to 90%) and the old one falls in 5 to 6 ns, and node D dips by 83
to 96 mV at every change, alike at both ends of each slot (conv benches over
the corners, the ``.ci/run`` of commit 9d9652c, extracted pixel).

Read cycles, from the start of the read:

=========  ==================  =================================================
Cycle      Time (us)           Action
=========  ==================  =================================================
1          0 to 1              SEL and COLSEL high. PH_SAMPLE from 0.02 to
                               0.98: Cf is precharged to VCMO - VCMI, and Cs
                               samples both buses with its top plates at VCMI.
2          1 to 2              PH_AMP from 1.0 to 1.98. The selected pixel
                               alone is reset (RSTR and RSTC high from 1.1 to
                               1.5), so Cs follows the buses to the reset
                               levels of the same followers.
3          2 to 3              SEL and COLSEL low. The output holds, and the
                               benches sample it at 2.9.
=========  ==================  =================================================

The output is Cs/Cf times the follower gain times the difference of the two
discharges. After READY the readout idles in its sampling state between
reads, with its outputs at VCMO (``PH_SAMPLE = (READY and IDLE) or SAMPLE``,
one ``sky130_fd_sc_hd__a21o_1`` in the benches).

Wake
----

Wake time runs from EN to the latest of READY and the settling of every level
that a read depends on: VCMI, VCMO, VDI, VDUMP, VBNCOL and the OTA's CMFB
node, each within 0.5 mV (0.1% of full scale) of its final value, and the
three bias currents, each within 0.1%.

=============================  ==================  ===============================
Step                           Length at 1 MHz     Note
=============================  ==================  ===============================
Bias start-up to BIAS_OK       3 us target         reference within 10% and VDD
                                                   above the trip point, held for
                                                   one timer period
Synchroniser                   2 us                two stages on ``bias_ok``
SAR trim                       10 us               5 bits, 2 cycles each
Final code                     1 us                CAL low, READY high
Closed-loop settling           2 us at most
=============================  ==================  ===============================

Calibration runs with CAL high. The OTA inputs are shorted to VCMI and Cf is
disconnected, so the OTA is open loop and integrates its residual offset onto
the comparator inputs.

===================  ===========================================================
Edge                 Action
===================  ===========================================================
rising, cycle 1      register the previous decision, apply the next trial code,
                     SHORT high (VOUTP shorted to VOUTN)
falling, cycle 1     SHORT low; the OTA integrates the residual for 1 us
falling, cycle 2     strobe the comparator
rising, next bit     register the decision
===================  ===========================================================

While CAL is high a sink of one bit-0 unit shifts every trial by -0.5 LSB,
and the final code is applied without it, so the residual is within half an
LSB. The trim spans about +/-16 mV at the OTA input in steps of about 1 mV.

Over the corners the wake takes 14.4 to 15.5 us, the longest at ss_cold
(``wake_time``, the ``.ci/run`` of commit 9d9652c, extracted pixel). At tt,
READY rises 14.0 us after EN and the last level settles 14.5 us after EN
(``wake`` at tt in the same run):

=========  ====================
Level      Settled after EN (us)
=========  ====================
VBNCOL     1.8
VDI        3.6
VDUMP      4.4
IB_LEV     5.1
IB_DAC     12.5
CMFB node  14.0
READY      14.0
VCMI       14.3
VCMO       14.3
IB_OTA     14.5
=========  ====================

.. figure:: wake.png

   The wake at tt: the levels, and each level's distance from its final
   value in units of its tolerance. The kick at 21 us is the first read.

The supply detector in ``bias`` trips between 1.35 and 1.55 V at every
corner and at the crossed corners, with 34 to 46 mV of hysteresis, so it
always trips at the lowest supply and a small dip does not restart the trim. With EN held high through a
slow supply ramp, the trim code ends within one code of that of a wake at the
final supply.

Operating conditions
--------------------

=================  ===========================================================
Condition          Range
=================  ===========================================================
Supply             1.62 to 1.98 V
Temperature        0 to 70 C
Devices            1.8 V only
Clock              1 MHz
=================  ===========================================================

Rows are simulated at the four corners below, except where the table of
results names fewer. Fixed-seed mismatch runs are added where matching
matters, each row with its own seeds and corners as that table gives them.

=========  =======  ======  ===========  ====================
Corner     Process  VDD     Temperature  Resistors, capacitors
=========  =======  ======  ===========  ====================
tt         tt       1.8 V   27 C         typical
ss_cold    ss       1.62 V  0 C          high
ss_hot     ss       1.62 V  70 C         high
ff_hot     ff       1.98 V  70 C         low
=========  =======  ======  ===========  ====================

Results
-------

Errors are taken against the ideal charge sum after a one-point gain
normalisation on the positive full-scale frame of the same run, in percent of
full scale at the output. The gain is set there, so a fixed offset reads twice
on the negative full-scale frame. Each convolution bench wakes the chain and
runs ten frames: the positive and negative full-scale patterns, uniform 0, 5
and 10 nA, a diagonal line, a half-plane edge and three seeded random images.
The kernels are the Laplacian [[-1,-1,-1],[-1,8,-1],[-1,-1,-1]], the vertical
edge [[-2,0,2],[-4,0,4],[-2,0,2]] and the lower-left corner
[[-1,2,2],[-2,2,2],[-2,-2,-1]].

The table holds every row of the sign-off with its limit, its worst value
(or the range over the samples, for rows with two bounds or none), where that
was found, and the netlist it comes from:

- *extracted pixel* is the whole chain or a part of it with the pixel's
  extracted netlist (Magic, capacitance only, with coupling) and every other
  block as a schematic with the kit's junction areas;
- *extracted layout* is the drawn pixel alone;
- *schematic* is blocks without a pixel, from their xschem schematics;
- *model* is the SystemVerilog real-number model, with its parameters from
  block simulations at the same corner.

``doc/figures.py`` writes the table from the output of a whole run of
``signoff run signoff/lattice.toml`` and ``signoff run signoff/pixel.toml``,
and its title names that run. Where a row has two bounds or none, the
table gives the range over every run of it. Stretch rows are printed and gate
nothing.

.. include:: figures.rst

The drawn pixel also passes DRC (the kit's KLayout deck and Magic) and LVS in
the same run. Its planted fault, a CN drop drawn on down through the
steering channel so that CN carries more wire than CP, moves ``pixel_pair``
to 0.44 to 0.52% of full scale and is caught at every corner.

Characteristics by corner
~~~~~~~~~~~~~~~~~~~~~~~~~

Gain is the absolute gain of the chain, output over the ideal 0.5 V at full
scale. The errors are the worst frame of each kernel. Conv benches of the
``.ci/run`` of commit 0fd2331, extracted pixel.

=========  =====  =========  ============  =============  ==============
Corner     Gain   Laplacian  Vertical      Lower-left     Active current
                  (%FS)      edge (%FS)    corner (%FS)   (uA)
=========  =====  =========  ============  =============  ==============
tt         0.834  0.56       0.86          0.56           52.3
ss_cold    0.754  1.02       0.83          1.03           43.4
ss_hot     0.751  1.19       0.99          1.19           52.6
ff_hot     0.934  1.03       0.80          1.03           67.4
=========  =====  =========  ============  =============  ==============

At tt the trim search's last comparison is close to a tie, so the chain can
end at code 15, as in this run, or at 16. The negative full-scale frame reads
the remaining offset twice, so the tt figures depend on the final code.

``pixel_pair`` by corner, extracted layout: 0.069 (tt), 0.060 (ss_cold),
0.059 (ss_hot) and 0.080% of full scale (ff_hot).

.. figure:: conv_frames.png

   Centre output of the ten frames against the ideal, after the gain
   normalisation, and the error of each frame. The dotted lines are the
   typical limit, the dashed ones the limit at every corner.

.. figure:: ota_loop.png

   Loop gain of the OTA in its amplifying-phase network at the highest input
   common mode, 0.55 V, with 1 pF loads: the differential loop and the
   common-mode feedback loop.

Model
~~~~~

The real-number model (``model/pixel_array.sv``, ``model/readout.sv``) runs
a 64x64 generated image through the three kernels against a 16-bit
reference, at each corner, with the parameters that its block benches measure
at that corner with the extracted pixel (``lattice/model.py``). The README's
Model section lists each parameter and its bench. The figures below are the
worst over the four corners of the ``.ci/run`` of commit 0fd2331.

==========================================  ==================
Figure                                      Value
==========================================  ==================
Laplacian RMS error on the image            0.56 %FS (ss_hot)
Vertical edge RMS error on the image        0.56 %FS (ss_hot)
Lower-left corner RMS error on the image    0.54 %FS (ss_hot)
Model against transistors, Laplacian        0.20 %FS (ss_hot)
Readout gain, tt                            2.005
Hold drift of the last pixel, worst         0.86 % (ss_hot)
==========================================  ==================

The image is a still scene, so the lag does not enter it. Its reads run in
raster order over 12.3 ms, and each carries the drift of its place in the
read: the share of its hold, which the ``hold`` bench measures with the
column line's pulses, and a share for each earlier read of its row.
The model adds its noise estimate to every read. Against the chain the model
runs the ten Laplacian frames in their order, with the lag and without the
noise, since the transients are silent, and with the output offset that a
block bench reads at the trim code where the chain's controller ended.

.. figure:: model_errors_lap.png

   The model's error on the 64x64 image with the Laplacian at its worst
   corner, and the histogram of the errors.

Image lag and noise
-------------------

A pixel whose light steps between frames leaves part of the step in the next
frame, through the photodiode's settling tail. The 20 us gap before each
frame keeps most of it out of the slots.

=====================================================  ==================
Figure                                                 Value
=====================================================  ==================
Image lag, light falling from full scale to dark       0.13 to 0.16 %FS
Image lag, the dark frame after that                   0.10 %FS at tt
Image lag, light rising from dark to full scale        0.000 %FS
Output noise, rms, estimate from ``.noise``            0.78 to 0.88 mV
=====================================================  ==================

The figures are from the ``.ci/run`` of commit 9d9652c at the four corners:
the lag from ``benches/model/lag.sp`` in ``model_agree``, the noise from
``benches/model/noise.sp`` in ``model_image``, both with the extracted pixel.
The lag is taken against a second dark frame, and its tail is slow, so that
frame itself still holds 0.10% of full scale, which the model does not carry.
On the chip the gap is at least the 12.3 ms read of the array, in which the
tail has far longer to settle than in the benches' 20 us.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the output noise is an estimate from ``.noise`` analyses of
each network in its phase. At tt it is made of 0.18 mV from the reset noise
of the pair, read twice by delta-reset sampling, 0.30 mV from the followers
and column sinks (mostly flicker noise that the two samples 1 us apart do
not cancel), and 0.09 mV from the sampling capacitors, all at the bus and
doubled by the readout's gain, and 0.39 mV from the OTA at the output. The
total of 0.82 mV rms is 0.2% of the 0.42 V full scale at the output. The
model adds it to every read as a seeded Gaussian (``model/readout.sv``).
Photon shot noise is not included.

Capacitor matching
------------------

With the kit's sign-off models the MIM mismatch gives a sigma of 0.035% for
CP against CN (``cap_pair_mismatch``, 30 seeds). The kit's other ngspice
model set gives 0.32% for the same pair (the design review, item E4). The
error budget carries the larger figure, and closes at every corner with the
trimmed offset at its expected 0.75 mV rather than its 1.5 mV limit.

Not simulated
-------------

- Junction-leakage mismatch. The kit models none, so the differential part
  of the steering drains' leakage during the hold is not simulated. The
  common part is in ``hold_drift``.
- Coupling across pixel boundaries. The pixel is extracted alone, so coupling
  between the capacitor nodes of neighbouring pixels is not in any run. The
  largest coupling between two different capacitor nodes within one pixel is
  0.29 fF.
- Transient noise. Every transient is noiseless, and the noise figure above
  is an estimate from ``.noise``.
- The photodiode is a bench model, a kit junction diode with a PWL current
  source, not a drawn device.
- The other pixels of the array are loads only: gates, junctions and wire on
  the shared lines. Only the 3x3 tile is simulated as pixels.

Plots
-----

``make datasheet`` redraws ``conv_frames.png``, ``wake.png``, ``ota_loop.png``
and ``model_errors_lap.png`` from the output of a whole ``signoff run
signoff/lattice.toml`` in ``build/signoff/lattice``, and fails if any figure
or file that a plot needs is missing. Each plot names its run in its title.
The pixel's layout picture is ``pixel_layout.png`` (``make picture``).

.. figure:: pixel_layout.png

   The pixel on its 40 um pitch.
