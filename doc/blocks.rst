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
  ``VDD VSS PD VDI DUMP SDUMP SP0 .. SP8 SN0 .. SN8 DP0 .. DP8 DN0 .. DN8 CP CN
  RSTR RSTC SEL COLP COLN``

  ``PD`` is the photodiode node, ``VDI`` the DI gate, ``DUMP`` the dump line.
  ``SPk``/``SNk`` are the steering gates, ``DPk``/``DNk`` the destination lines
  that the steering drains drive, and ``CP``/``CN`` the pixel's own capacitor
  nodes. ``RSTR`` and ``RSTC`` are active low. ``COLP``/``COLN`` are the column
  lines that the row-select switches drive.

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
