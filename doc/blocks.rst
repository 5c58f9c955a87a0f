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
  enable of its own.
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
  about 50 mV of hysteresis. M39 opens the divider while EN is low, so the
  detector then draws no current. At tt the detector takes about 1.9 uA and
  the block 8.9 uA (``bias_start``, schematic).

  Trip points on the schematic, from ``signoff sim signoff/lattice.toml
  bias_supply --corner CORNER`` (nominal) and the same with ``--samples 10``
  (ten fixed mismatch seeds). VDD ramps at 2 mV/us and ``BIAS_OK`` follows
  the trip by one timer period, so the rising figure reads about 3 mV above
  the static trip point. Over the seeds the hysteresis stays between 50 and
  59 mV.

  =======  ==========  ===========  ===============  =================  ==================
  Corner   Rising (V)  Falling (V)  Hysteresis (mV)  Rising, seeds (V)  Falling, seeds (V)
  =======  ==========  ===========  ===============  =================  ==================
  tt       1.468       1.413        55               1.455 to 1.478     1.399 to 1.423
  ss_cold  1.493       1.435        58               1.480 to 1.504     1.421 to 1.445
  ss_hot   1.484       1.430        54               1.470 to 1.494     1.416 to 1.440
  ff_hot   1.452       1.401        51               1.438 to 1.462     1.387 to 1.411
  =======  ==========  ===========  ===============  =================  ==================

  With EN held high through the 100 us supply ramp of ``bias_ramp``,
  ``BIAS_OK`` rises at VDD of 1.47 to 1.53 V with 96 to 99% of the final
  current. The trim that follows ends within one code of the trim of a wake at
  the final supply. Over three mismatch seeds at every corner the two codes
  were equal on ten seeds and one code apart on two seeds at ff_hot, where
  the trim after the ramp ends at 1.72 V (``signoff sim signoff/lattice.toml
  bias_ramp --corner CORNER --samples 3``, schematic).

``levels``
  ``VDD VSS IB VDI VCMI VCMO VDUMP``

  ``IB`` takes 1 uA from ``bias``. ``VCMI`` is 0.4 V, ``VCMO`` 0.9 V and
  ``VDUMP`` is ``VDD - 0.125 V``.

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
