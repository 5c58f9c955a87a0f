Block interfaces
================

Every leaf cell is an xschem schematic ``cells/NAME.sch`` with its symbol
``cells/NAME.sym``. ``make netlists`` writes ``build/netlist/NAME.spice``, and
the ``.subckt`` port order is exactly the order tabled below. The tile, column,
readout bus and top are hand-written SPICE in ``spice/``.

Conventions
-----------

- Supplies are ``VDD`` and ``VSS`` on every cell. Logic inputs swing from
  ``VSS`` to ``VDD`` and are active high unless the name ends in ``B`` or the
  table says otherwise. Complements are made inside the cell that needs them.
- Bias currents are sourced by PMOS mirrors in ``bias`` and flow into the
  consumer, which sinks them through its own NMOS diode to ``VSS``. With ``EN``
  low every bias current is below 1 nA, so a consumer powers down with no
  enable of its own. ``levels`` is the exception, because its outputs reach
  every pixel of the array and must not float.
- Every MOS device has its junction areas set (``ad as pd ps``, as the kit's
  xschem symbols compute them), and capacitors and resistors are the kit's
  (``cap_mim_m3_1``, ``res_high_po``).
- Polarity of the readout: a positive convolution result discharges the
  positive capacitor more, and gives ``VOUTP > VOUTN``. ``CMP`` is high when
  ``VOUTP > VOUTN`` at the strobe. A larger ``TRIM`` code moves
  ``VOUTP - VOUTN`` positive in open loop.

Cells
-----

``pixel``
  ``VDD VSS PD VDI DUMP SDUMP SP0 .. SP8 SN0 .. SN8 DP0 DP1 DP2 DP3 DP5 DP6 DP7
  DP8 DN0 DN1 DN2 DN3 DN5 DN6 DN7 DN8 CP CN RSTR RSTC SEL COLP COLN``

  ``PD`` is the photodiode node, ``VDI`` the DI gate, ``DUMP`` the dump line.
  ``SPk``/``SNk`` are the steering gates, ``DPk``/``DNk`` the destination lines
  that the steering drains drive, and ``CP``/``CN`` the pixel's own capacitor
  nodes. The centre drains (k = 4) are joined to ``CP`` and ``CN`` inside the
  cell. Each capacitor node is two ``cap_mim_m3_1`` units of 7.43 um square
  (114.9 fF each at tt) and the wiring of one array node, 320 fF in all at tt
  once extracted.
  ``RSTR`` and ``RSTC`` are active high. A NAND of the two drives the gates
  of both reset PMOS, so the pixel resets only while both lines are high, and
  its capacitors see no edge from the reads of the pixels that share its
  lines. ``COLP``/``COLN`` are the column lines that the row-select switches
  drive. The layout is described below.

  Steering index k names the destination by its offset from the source
  pixel, rows from north to south:

  ====  ====  ====
  NW 0  N 1   NE 2
  W 3   C 4   E 5
  SW 6  S 7   SE 8
  ====  ====  ====

  The output of a pixel is the correlation of its neighbourhood with the
  printed kernel, so the weight at offset d is collected from the pixel at d.
  That pixel drives the line towards -d, and weight w at kernel index k holds
  ``|w|`` slots on line 8 - k (see ``lattice/schedule.py``).

``colsrc``
  ``VDD VSS COLP COLN COLSEL VBNCOL BUSP BUSN``

  Two 2 uA sinks on the column lines, on only while ``COLSEL`` is high, and two
  transmission gates from the column lines onto the readout bus.
  ``VBNCOL`` is the gate of a 1 uA NMOS diode (nfet_01v8, W = 2 um,
  L = 2 um) inside ``bias``.

``scamp``
  ``VDD VSS BUSP BUSN INP INN OUTP OUTN VCMI VCMO PH_SAMPLE PH_AMP CAL SHORT``

  Capacitors and switches around the OTA. ``INP``/``INN`` are the OTA inputs
  and ``OUTP``/``OUTN`` its outputs (``VOUTP``/``VOUTN`` at the top).

``ota``
  ``VDD VSS INP INN OUTP OUTN VCMO IB TRIMP TRIMN``

  ``IB`` takes 2 uA from ``bias``. ``TRIMP``/``TRIMN`` are the folding nodes
  into which ``trimdac`` sinks its current. ``TRIMP`` is the folding node
  under ``OUTP``. A 0.06 ohm metal link ``RCM`` between the CMFB diode and
  the top-source gates is where ``ota_loop`` breaks the common-mode loop.

``trimdac``
  ``VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL IB TRIMP TRIMN``

  ``IB`` takes 1 uA from ``bias``. A high ``TRIM`` bit steers its sink to
  ``TRIMN``, and the calibration sink (one bit-0 unit, on only while ``CAL``
  is high) pulls ``TRIMP``.

``strongarm``
  ``VDD VSS INP INN STROBE CMP``

``bias``
  ``VDD VSS EN BIAS_OK IB_OTA IB_DAC IB_LEV VBNCOL``

  ``IB_OTA`` sources 2 uA, ``IB_DAC`` and ``IB_LEV`` 1 uA each.

  ``BIAS_OK`` rises once three conditions have held for one timer period
  (about 1.4 us at the unit current): the reference current is above its
  sense level (about 80% of final), the start-up is off, and the supply
  detector has seen VDD above its rising trip point. It falls as soon as one
  of them is lost or EN falls.

  The supply detector compares the tap of a ``res_high_po`` divider from VDD
  (R3, R4 and R5, ratio k) with VN, through a copy of M1 that carries one
  unit current. A replica of the M2 branch pulls one core current I out of
  the tap, so the detector trips when::

      k VDD - I (R3 || R4) = VN

  VN falls with temperature while I R rises, and the divider is sized so that
  the two cancel. Below the trip point M38 shorts R5, which lowers k and gives
  34 to 46 mV of hysteresis. M39 opens the divider while EN is low, so the
  detector then draws no current. At tt the detector takes about 1.9 uA and
  the block 8.9 uA (``bias_start``, schematic).

  R3 is 693 um long, R4 718 um and R5 45 um. The trip point moves by about
  twice the NMOS threshold, so over the locked and crossed corners and the
  ten seeds the rising trip alone spans 1.397 to 1.545 V. R3 places that span
  so that the highest rising trip and the lowest falling trip (1.357 V, at sf
  and 0 C) lie 5 and 7 mV inside the window. R5 sets the hysteresis, at about
  0.7 mV a micrometre, and leaves the rising trip where it is (see
  ``Crossed corners``).

  Trip points on the schematic, from ``signoff sim signoff/lattice.toml
  bias_supply --corner CORNER`` (nominal) and the same with ``--samples 10``
  (ten fixed mismatch seeds). VDD ramps at 2 mV/us and ``BIAS_OK`` follows
  the trip by one timer period, so the rising figure reads about 3 mV above
  the static trip point. Over the seeds the hysteresis stays between 34 and
  41 mV.

  =======  ==========  ===========  ===============  =================  ==================
  Corner   Rising (V)  Falling (V)  Hysteresis (mV)  Rising, seeds (V)  Falling, seeds (V)
  =======  ==========  ===========  ===============  =================  ==================
  tt       1.472       1.434        38               1.459 to 1.482     1.420 to 1.445
  ss_cold  1.497       1.457        41               1.484 to 1.508     1.443 to 1.467
  ss_hot   1.488       1.450        38               1.474 to 1.498     1.436 to 1.461
  ff_hot   1.456       1.421        35               1.442 to 1.466     1.407 to 1.431
  =======  ==========  ===========  ===============  =================  ==================

  With EN held high through the 100 us supply ramp of ``bias_ramp``,
  ``BIAS_OK`` rises at VDD of 1.48 to 1.54 V with 96 to 99% of the final
  current. The trim that follows ends within one code of the trim of a wake at
  the final supply. Over three mismatch seeds at every corner the two codes
  were equal on all twelve seeds, and on the nominal runs they were one code
  apart at tt and ff_hot, where the trim after the ramp ends at 1.72 to
  1.73 V (``signoff sim signoff/lattice.toml bias_ramp --corner CORNER
  --samples 3``, schematic).

``levels``
  ``VDD VSS EN IB VDI VCMI VCMO VDUMP``

  ``IB`` takes 1 uA from ``bias``. ``VCMI`` is 0.4 V, ``VCMO`` 0.9 V and
  ``VDUMP`` is ``VDD - 0.125 V``. ``EN`` is the chip's enable. While it is
  high the cell works as if it had none. While it is low every mirror is off
  and the outputs are held as below.

  =========  ===========  =================================================
  Output     ``EN`` low   Why
  =========  ===========  =================================================
  ``VDI``    ``VSS``      Every DI device is off, so no photodiode node is
                          charged while the dump line rises at the next
                          wake. ``VDI`` then comes up from below and the
                          photodiode nodes follow it.
  ``VCMI``   ``VSS``
  ``VCMO``   ``VSS``
  ``VDUMP``  ``VSS``      Node D of every pixel on the dump sits at zero
                          bias, so the array draws no junction leakage.
  =========  ===========  =================================================

  The cell then draws 0.4 to 0.7 nA over the corners, 3 us after ``EN``
  falls (``idd_levels_off_na`` of ``bias_start``, schematic). The dump
  regulator sources up to 41 uA, the dumped photocurrent of a 64x64 array at
  full light, and holds ``VDUMP`` at least 150 mV above node D while the
  whole array switches onto the dump line and off it (``levels_dump``).

  ``VDI`` is made by a replica of the pixel: 176 copies of the DI device
  (W = 1 um, L = 1 um) at about 10 nA each, over an NMOS diode that puts
  their sources where a photodiode node sits (near 0.5 V). A 1.1 uA source
  feeds the replica, whose diode sinks any excess on ``VDI`` exponentially.
  The sourcing side is a boost. Another 28 replica copies, on the same gate
  and source, take a sixth of the replica's current, and whatever they leave
  of a 0.35 uA reference is mirrored 21 times into ``VDI`` by a PMOS. Far
  below its level the boost gives about 7 uA, which brings the array's gates
  up in 2 to 4 us. Near its level it tapers to about 0.7 uA and stays on, so
  its loop lowers the output resistance about threefold, to 11 to 15 kohm
  (``levels_vdi``). A 7.2 pF MIM capacitor holds ``VDI`` against steering edges and
  against the gate charge that the array gives back at wake.

  The load on ``VDI`` is the gates of 4096 DI devices, an estimated 12 to
  34 pF with the wire depending on their state. With capacitors alone the generator comes
  up without overshoot and answers a 0.2 uA load step without ringing
  (``levels_vdi``, 12 pF and 40 pF). With the array's DI devices and
  photodiodes lumped into ``wake``, the dark photodiode nodes keep creeping
  up after ``VDI`` arrives, and the charge that their DI gates give back
  lifts ``VDI`` a few millivolts above its level for 1 to 2 us. A lit
  pixel's node follows by the same amount, which is under 0.05% of full
  scale in charge, and it is gone long before the first frame.

  ==========  =======  ==========  ==========  ==========  ==========
  Corner      ``VDI``  Settled,    Lift by     Settled,    Settled,
                       array       the array   12 pF       40 pF
  ==========  =======  ==========  ==========  ==========  ==========
  tt          1.046 V  4.1 us      4.1 mV      3.6 us      8.6 us
  ss_cold     1.135 V  5.0 us      3.3 mV      4.9 us      11.0 us
  ss_hot      0.988 V  5.6 us      2.9 mV      4.6 us      10.5 us
  ff_hot      0.929 V  3.5 us      5.5 mV      2.7 us      6.7 us
  ==========  =======  ==========  ==========  ==========  ==========

  Settled is within 0.5 mV of the final level, from ``EN``. The level is
  ``vdi_v`` of ``levels_dc``, the array columns are ``settle_vdi_us`` of
  ``wake`` and the peak of ``VDI`` above its final level in the same runs,
  and the capacitor columns are ``vdi_settle_12p_us`` and
  ``vdi_settle_40p_us`` of ``levels_vdi`` (``signoff sim
  signoff/lattice.toml BENCH --corner CORNER --samples 0``, schematic). With
  three mismatch samples ``settle_vdi_us`` of ``wake`` reads 5.1 to 5.6 us at
  ss_cold and 3.5 to 3.7 us at ff_hot. The cell draws 11.5 uA at tt and
  14.5 uA at ff_hot (``levels_dc``), of which the ``VDI`` generator takes
  2.5 uA at tt.

``trim_sar``
  SystemVerilog, ports ``clk rst_n en bias_ok cmp`` in and
  ``trim[4:0] cal short strobe ready`` out.

  In ngspice the controller runs inside ``trim_sar_chip`` of
  ``spice/trim_sar.spice`` (ports ``VDRV VSS CLK RST_N EN BIAS_OK CMP TRIM0 ..
  TRIM4 CAL SHORT STROBE READY``), through d_cosim and Icarus, from
  ``build/logic/trim_sar.vvp`` (``make logic``). Its outputs reach the analog
  blocks through ``sky130_fd_sc_hd__inv_1`` cells on ``VDRV``. A deck holds one
  instance and runs one transient, because the Icarus simulation runs once.
  The reset code is 16, mid scale.

  ``sar_tb`` runs the controller in Icarus around ``readout`` of
  ``model/readout.sv`` in its calibration state. A trial sees the offset plus
  (code - 15.5) LSB, which holds the -0.5 LSB calibration shift, and the
  applied code leaves offset + (code - 15) LSB. Besides the fixed cases, the
  bench sweeps the offset from -18 to +17 LSB in steps of 0.05 LSB, 1.5 LSB
  beyond each end of the trim range, and checks every final code against
  floor(15.5 - offset) clamped to 0 .. 31, and the residual against 0.5 LSB
  inside the range. The 31 half-integer offsets put exactly zero on the
  comparator at one trial, where either neighbouring code is accepted. Three
  more cases place that tie at the first, fourth and last trial. In
  ``signoff sim signoff/lattice.toml sar_tb`` on a clean clone of commit
  2558f03 the bench made 44320 checks with no failure and no unknown output,
  no wrong code in the sweep and a worst residual of 0.500 LSB, in 3 s.

  ``flow/sar_flow.sh`` takes ``rtl/trim_sar.sv`` through the stock OpenROAD
  flow on sky130hd at 1 MHz (``flow/config.mk``, ``flow/trim_sar.sdc``). The
  flow repairs the slow (``ss_n40C_1v60``) and fast (``ff_n40C_1v95``) Liberty
  corners together with a hold margin of 0.1 ns, and repairs timing after the
  clock tree with the SDC read again (``flow/post_cts.tcl``). The script then
  times the routed database with its OpenRCX parasitics in one OpenSTA
  session for each corner, with 5% early and late derates on cells and nets.
  The same run on the same clone (``sar_flow``, stock flow layout) gave:

  =====================================  ==============
  Figure                                 Value
  =====================================  ==============
  Worst setup slack (slow corner)        99.19 ns
  Worst hold slack (fast corner)         0.164 ns
  Routing DRC and antenna violations     0
  Cells, fill and taps aside             83
  Run time                               126 s, one core
  =====================================  ==============

  The worst setup path is the 100 ns bound from ``rst_n`` to a reset pin. The
  worst clocked path, from ``cmp`` at 300 ns after the falling edge, has
  198.7 ns. The worst hold path is the shift between the two stages of the
  ``bias_ok`` synchroniser.

Top level
---------

``spice/top.spice`` holds the 3x3 tile, three loaded columns, the readout
bus, the readout, ``bias`` and ``levels``. The tile stands at the far end of
its rows and columns, and every net that the array shares carries the
array's load.

- Each steering and dump line is driven at the near end by the row driver,
  ``sky130_fd_sc_hd__inv_2``, and runs to the tile through
  ``spice/channel.spice`` (written by ``spice/generate.py``): the 19 lines in
  their channel order (SP0 .. SP8, SN0 .. SN8, SDUMP), each with 36 ohm and
  1.4 fF to ground a pixel, 4.4 fF a pixel to each adjacent line (the drawn
  pixel's extraction, below), and one steering gate for each of the 61 other
  pixels of the row, in three sections. The channel is shared by the tile's three rows, so its lines
  carry six pixels more than a row of the chip.
- RSTR, RSTC and SEL run through ``spice/rows.spice``: 36 ohm a pixel, the
  extraction's line capacitance (9.6 fF a pixel on the reset lines, 10.0 fF
  on SEL), and in each of the 61 other pixels of their row or column the two
  select switches' gates, or the two gates of the reset NAND that the line
  drives.
- VDI carries the gates of the 4087 other DI devices, whose photodiode nodes
  are one lumped dark junction, and the dump line carries those pixels' dump
  drains.

A change of destination breaks before it makes: the row driver of the old
line switches 2 ns before that of the new one (``lattice/schedule.py``), so
that a rising line never couples onto a neighbour that still conducts. At the
tile the new line rises in 12 to 20 ns (10 to 90%) and the old one falls in
5 to 6 ns over the corners, and node D dips by 83 to 96 mV, the same at every
change of one pixel, which moves both ends of every slot alike (conv benches
in the ``.ci/run`` of commit 4ae209c, extracted pixel).

After ``READY`` the readout idles in its sampling state between reads. The
array's sequencer gives ``PH_SAMPLE = (READY and IDLE) or SAMPLE``, which the
benches build from one ``sky130_fd_sc_hd__a21o_1``: ``IDLE`` is low only in
the second and third cycles of a read, and ``SAMPLE`` alone serves a read
with the trim controller held in reset.

Pixel layout
------------

The pixel is drawn by ``layout/pixel.tcl`` on a 40 um pitch in both
directions, with Magic's device generators for the kit devices and explicit
coordinates for every wire. ``make layout`` writes ``build/layout/pixel.gds``,
and ``doc/pixel_layout.png`` (``make picture``) shows it.

From south to north the cell holds the photodiode area, the steering channel,
the steering row and the capacitor 2x2, with the destination band under the
lower capacitor row. The corridors at the west and east edges carry the
column lines and the vertical destination tracks past the capacitors, and hold
the read and reset devices.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 56

   * - Region
     - x (um)
     - y (um)
     - Contents
   * - Photodiode
     - 9 to 31
     - 0 to 6
     - Reserved, not drawn; the photodiode is a bench model. ``PD`` pin on
       met3 at its north edge.
   * - Steering channel
     - 0 to 40
     - 6.7 to 15.1
     - met2, 0.36 um pitch, bottom to top: VSS, RSTR, SDUMP, SN8 .. SN0,
       SP8 .. SP0, SEL, VDD, VDI.
   * - Steering row
     - 8.4 to 32.8
     - 15.1 to 20.9
     - P devices at x = 8.9 .. 18.5 in 1.2 um steps (SP6, SP7, SP8, SP3, SP4,
       SP5, SP0, SP1, SP2), DI on the axis, N devices mirrored and 0.88 um
       higher, dump device at the east end. Node D is a li strap under each
       row's sources, with a li guard on VDD between it and the channel.
   * - Destination band
     - 0 to 40
     - 20.9 to 31.6
     - met2, 0.44 um pitch: twelve tracks, each between two VSS shields, and
       met1 drains with a VSS met1 shield between neighbours.
   * - Capacitor 2x2
     - 9.6 to 30.4
     - 20.8 to 39.8
     - Four units, CP at upper west and lower east, CN on the other
       diagonal, each in its own corner of the footprint. A VSS met3 sheet
       joins the bottom plates and fills the rest of the footprint, over the
       band. Each top plate leaves sideways by a met4 strap to a met3 drop
       onto its net's track.
   * - West corridor
     - 0 to 9.6
     - 0 to 40
     - P verticals (met3) between VSS shields; COLP, VDD and RSTC on met4;
       the reset NAND below the channel, the select switch above it, and the
       reset PMOS and follower of CP beside the upper west unit.
   * - East corridor
     - 30.4 to 40
     - 0 to 40
     - The mirror image for CN: N verticals, COLN, VDD, DUMP and the CN
       devices.

We keep the P and N halves images of each other. The N wiring is the P
wiring mirrored about x = 20 and raised by 0.88 um (two band lines), with the
steering index mirrored east to west (k = 0, 3, 6 become 2, 5, 8). No single
mirror maps the 2x2 as well, so the 2x2 is mirrored about x = 20 without the
rise, and each east top-plate strap leaves its plate 0.88 um higher than its
west twin, which keeps every drop the image of its twin. The steering channel
does not follow the image, since its order is fixed. A shield over the P row
gives the P drains the neighbourhood that the band's lowest shield gives the
N drains.

The reset NAND is the one part without an image. Its four devices sit in the
south west corner under the channel, the PMOS pair in one well over an n tap
and the NMOS stack above it, with its source on the channel's VSS line. RSTR
and RSTC reach only these gates. The NAND's output RB runs up the west
corridor on met3 at x = 6.0, west of the select switch and the follower, and
along the north edge on met1 to the gates of both reset PMOS. A VSS met3 strip
at x = 6.65 (from y = 20.9) lies between RB and the CP drop, and its image lies
by the CN drop, so RB couples to CP and CN alike. The south east corner is
empty.

Node D is not one diffusion. The twenty sources are joined by a li strap
along each row, because a diffusion bar of the row's length would add more
junction capacitance than the strap adds wire. Node D must also see every
steering line alike, since each change of destination moves onto the new
capacitor the difference of the two lines' coupling to D. The li guard keeps
the far channel lines from D, and the DI device and the ``PD`` line sit on
the axis for the same reason.

Pins
~~~~

Every port is labelled on metal in the top cell, at the cell edge where the
neighbour's matching pin lies. Coordinates are the pin centres; W and E mean
x = 0 and x = 40, S and N mean y = 0 and y = 40.

.. list-table::
   :header-rows: 1
   :widths: 22 10 18 50

   * - Port
     - Layer
     - Edges
     - Coordinate (um)
   * - VSS
     - met2, met3
     - W, E; S, N
     - y = 6.75 and y = 20.95 .. 31.51 in 0.88 steps; x = 0.35, 1.75, 3.15,
       36.85, 38.25, 39.65
   * - VDD
     - met2, met4
     - W, E; S, N
     - y = 14.67; x = 4.65, 35.35
   * - VDI
     - met2
     - W, E
     - y = 15.03
   * - DUMP
     - met4
     - S, N
     - x = 34.65
   * - PD
     - met3
     - inside
     - (20.1, 6.25), at the north edge of the photodiode area
   * - RSTR, SDUMP
     - met2
     - W, E
     - y = 7.11, 7.47
   * - SN8 .. SN0
     - met2
     - W, E
     - y = 7.83 .. 10.71 in 0.36 steps
   * - SP8 .. SP0
     - met2
     - W, E
     - y = 11.07 .. 13.95 in 0.36 steps
   * - SEL
     - met2
     - W, E
     - y = 14.31
   * - RSTC, COLP, COLN
     - met4
     - S, N
     - x = 5.35, 3.95, 36.05
   * - CP
     - met2, met3
     - W, E; S, N
     - W y = 28.43, E y = 23.15; S x = 1.05, N x = 2.45
   * - DP1
     - met2, met3
     - W, E, N
     - W y = 30.19, E y = 24.91; N x = 1.05
   * - DP7
     - met2, met3
     - W, E, S
     - W y = 26.67, E y = 21.39; S x = 2.45
   * - DP0, DP3, DP6
     - met2
     - W
     - y = 24.91, 23.15, 21.39
   * - DP2, DP5, DP8
     - met2
     - E
     - y = 30.19, 28.43, 26.67
   * - CN
     - met2, met3
     - W, E; S, N
     - W y = 24.03, E y = 29.31; S x = 38.95, N x = 37.55
   * - DN1
     - met2, met3
     - W, E, N
     - W y = 25.79, E y = 31.07; N x = 38.95
   * - DN7
     - met2, met3
     - W, E, S
     - W y = 22.27, E y = 27.55; S x = 37.55
   * - DN0, DN3, DN6
     - met2
     - W
     - y = 31.07, 29.31, 27.55
   * - DN2, DN5, DN8
     - met2
     - E
     - y = 25.79, 24.03, 22.27

At the edge of an array only the outgoing tracks are tied, net by net, to the
dump line: DP0, DP3 and DP6 at the west edge, DP2, DP5 and DP8 at the east,
DP1 at the north and DP7 at the south, and the same for N. CP, CN, DP1, DP7,
DN1 and DN7 on the same edges belong to pixels inside the array and must not
be tied.

A 3x3 abutment of the cell was checked once by hand: Magic's full rules and
the kit's KLayout deck found nothing, and in Magic's extraction every
destination line landed on its neighbour's capacitor node. After the reset
NAND was drawn, a 2x2 abutment was checked for DRC alone in the same two
ways, and nothing was found. These checks are not kept in the project.

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

Wiring capacitance per pixel from Magic's extraction (capacitance only, with
coupling), as ``make parasitics`` printed it at commit de973ee. Device
capacitances are in the models and not included. The CP node is CP with
DP0 .. DP8 of one pixel, which by translation is the wiring of one whole
array node. Its plates add 229.8 fF at tt in the kit's model, and the
``cap_pair`` bench reads 320.4 fF for the whole node, devices included
(``signoff sim signoff/lattice.toml cap_pair --corner tt --samples 0``,
commit bd2eecb, extracted). The node is 289.2 fF at ff_hot and 353.5 fF at
ss_cold and ss_hot, with the kit's low and high capacitor corners.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Net
     - fF
   * - CP node, CN node (to every other net)
     - 88.92, 88.96
   * - CP node less CN node, to every net but each other
     - -0.04
   * - CP net, CN net alone
     - 28.29, 28.23
   * - Node D (wiring; 10.3 fF in all with the devices, against 6.5 fF on the
       schematic, from an AC run by hand at 1.1 V with every device off)
     - 3.78
   * - SP0 .. SP8, each
     - 11.0 to 11.4
   * - SN0 .. SN8, each
     - 11.3 to 11.8
   * - SDUMP, SEL, RSTR
     - 11.7, 10.0, 9.6
   * - RSTC
     - 8.8
   * - Of a channel line, to VSS, VDD, VDI and DUMP
     - 1.1 to 1.7 (SEL 5.0, RSTR 5.3)
   * - RB in all, RB to CP, RB to CN (read from the netlist)
     - 12.2, 0.11, 0.11
   * - Coupling between adjacent channel lines
     - 3.9 to 4.9
   * - Largest coupling between two different capacitor nodes (limit 0.35)
     - 0.29

Coupling across the cell boundary is not extracted. About 4.4 fF of each
node (2.2 fF a unit, from one unit extracted alone) is Magic's coupling from
the top-plate met4 to the bottom plate through the MIM layer and to the
substrate, which the kit's model already holds (see the failure notes).
