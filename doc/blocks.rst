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
  ``VDI``    ``VDD``      It settles from above at the next wake, through
                          the VDI replica diode, which is faster than its
                          0.1 uA source could charge the array's DI gates.
  ``VCMI``   ``VSS``
  ``VCMO``   ``VSS``
  ``VDUMP``  ``VSS``      Node D of every pixel on the dump, and through
                          its DI device the photodiode, then sit at zero
                          bias, so the array draws no junction leakage.
  =========  ===========  =================================================

  The cell then draws 0.6 to 1.0 nA over the corners, 3 us after ``EN``
  falls (``idd_levels_off_na`` of ``bias_start``, schematic). The dump
  regulator sources up to 41 uA, the dumped photocurrent of a 64x64 array at
  full light, and holds ``VDUMP`` at least 150 mV above node D while the
  whole array switches onto the dump line and off it (``levels_dump``).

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
