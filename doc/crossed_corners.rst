Crossed corners
===============

The locked corners move transistors, supply, temperature and passives
together: slow transistors with high passives at 1.62 V, and fast transistors
with low passives at 1.98 V. The specification's ranges also allow the
crossings, so we ran each block's shortest bench once at thirteen of them.
These runs are outside CI and are made by ``make crossed``, which reads the
configurations in ``corners/``. They include ``signoff/lattice.toml`` and
``signoff/pixel.toml`` unchanged and add only the corners below, so every
cell, bench and row is the one that CI signs off.

Corners
-------

Passives are the kit's resistor and capacitor corners, moved together. In
this kit's corner files ``sf`` lowers the NMOS threshold by 27 mV and raises
the PMOS threshold magnitude by 37 mV, and ``fs`` does the reverse, while
``ss`` and ``ff`` move the NMOS threshold by only 15 mV.

==================  =======  ==========  ==========  ========
Corner              Process  Supply (V)  Temp. (C)   Passives
==================  =======  ==========  ==========  ========
ss_0c_1v98          ss       1.98        0           high
ss_70c_1v98         ss       1.98        70          high
ff_70c_1v62         ff       1.62        70          low
ff_0c_1v62          ff       1.62        0           low
ff_0c_1v98          ff       1.98        0           low
ss_0c_1v62_rclow    ss       1.62        0           low
ss_70c_1v62_rclow   ss       1.62        70          low
ff_0c_1v98_rchigh   ff       1.98        0           high
ff_70c_1v98_rchigh  ff       1.98        70          high
sf_70c_1v62         sf       1.62        70          typical
fs_70c_1v62         fs       1.62        70          typical
sf_0c_1v62          sf       1.62        0           typical
fs_0c_1v62          fs       1.62        0           typical
==================  =======  ==========  ==========  ========

The passives are crossed with the transistors at the supply of the locked
corner of the same process and at both ends of the temperature range, rather
than at one temperature picked for each block.

Benches
-------

Each block gets its shortest bench from ``signoff/lattice.toml`` or
``signoff/pixel.toml``, or a few where the block has more than one row.

=================================  =============================================  ==========================
Block                              Benches                                        Pixel
=================================  =============================================  ==========================
``pixel``                          ``pixel_pair``, ``hold``                       extracted
``colsrc``                         ``hold``                                       extracted
``scamp``                          ``readout_settle``                             none
``ota``                            ``ota_loop``                                   none
``trimdac``                        ``readout_trim``                               none
``strongarm``                      ``readout_cmp``                                none
``bias``                           ``bias_start``, ``bias_supply``                none
``levels``                         ``levels_dc``, ``levels_vcmi``,                none
                                   ``levels_vdi``, ``levels_dump``
trim controller in the chain       ``wake``, ``bias_ramp``                        extracted (``wake``)
=================================  =============================================  ==========================

Every block other than the pixel is its schematic. ``hold`` also holds
``bias`` and ``levels``. ``wake`` runs the trim controller's logic in
``d_cosim`` against the column, readout, trim DAC, comparator, bias and
levels, and ``bias_ramp`` does the same through a slow supply ramp with EN
held high.

Each figure is judged against its locked row where one exists, and otherwise
against its project row. A row held at typical alone is left out. Every other
row is judged at every crossing, whatever corners it names in CI, so the
supply detector rows and ``ramp_trim_code`` are judged here too. The runs use
no mismatch (``--samples 0``), so the rows that CI holds on fixed mismatch
seeds (``offset_trimmed``, ``ramp_trim_code`` and the three supply detector
rows) are judged on the nominal run alone. Figures with no row are printed
without a limit.

Results
-------

Every bench ran at every crossing, and every figure but one met its row. The
supply detector's falling trip point at ``sf_0c_1v62`` was 1.336 V, below the
1.35 V of ``supply_trip_fall`` (see the failure notes). The detector has
since been resized (R3 at 693 um, R5 at 45 um), and its figures for the
resized cell are under ``Supply detector`` below. These figures come close to
their rows:

- ``pixel_pair`` is 0.089% of full scale at ``ff_0c_1v98`` (limit 0.1%),
  against 0.067% at the worst locked corner.
- ``vcmi_recovery`` is 88 ns at ``ff_70c_1v98_rchigh`` and 82 ns at
  ``sf_70c_1v62`` (limit 100 ns), against 65 ns at the worst locked corner.
- ``ramp_trim_code`` is 1 LSB, its limit, at ``ff_0c_1v98`` with the resized
  detector, as it is at tt on the nominal run.
- ``trim_residual`` is 0.496 to 0.498 LSB at every crossing, as at the locked
  corners, because the search with its -0.5 LSB shift leaves half a step by
  design.

The tables below were written by ``python3 -m lattice.crossed`` from the runs
of one ``make crossed``. The cells, benches and SPICE simulated are those of
commit 063df97. A bold value misses its row. The
``Netlist`` column says whether the pixel in the bench is the extracted
layout. Every other block is always its schematic.

.. csv-table:: Worst over the crossed corners
   :header: Figure,Row,Limit,Unit,Worst,At,Result,Netlist

   ``pixel_pair.balance_pct``,pixel_pair (project),at most 0.1,%FS,0.08899,ff_0c_1v98,met at 13 of 13,extracted pixel
   ``hold.drift_pct``,hold_drift (project),at most 1.5,%FS,1.246,ff_70c_1v98_rchigh,met at 13 of 13,extracted pixel
   ``readout_settle.settle_err_mv``,readout_settling (project),at most 0.5,mV,0.0702,ss_70c_1v98,met at 13 of 13,schematic
   ``readout_settle.memory_mv``,readout_memory (project),at most 0.5,mV,0.0163,sf_70c_1v62,met at 13 of 13,schematic
   ``ota_loop.pm_deg``,ota_phase_margin (locked),at least 55,deg,95.69,ff_0c_1v98,met at 13 of 13,schematic
   ``ota_loop.cmfb_pm_deg``,cmfb_phase_margin (locked),at least 55,deg,74.32,ff_0c_1v98,met at 13 of 13,schematic
   ``readout_trim.trim_residual_lsb``,trim_residual (project),at most 0.5,LSB,0.498,ff_0c_1v98,met at 13 of 13,schematic
   ``readout_trim.trim_step_mv``,printed,no limit,mV,0.9246 to 1.121,,no limit,schematic
   ``readout_trim.trim_range_mv``,printed,no limit,mV,14.33 to 17.37,,no limit,schematic
   ``readout_cmp.cmp_delay_ns``,comparator_delay (project),at most 100,ns,1.331,ss_0c_1v62_rclow,met at 13 of 13,schematic
   ``bias_start.settle_us``,bias_startup_enable (locked),at most 5,us,1.651,sf_0c_1v62,met at 13 of 13,schematic
   ``bias_start.iref_at_ok_pct``,bias_ok_level (project),at least 90,%,100.1,fs_0c_1v62,met at 13 of 13,schematic
   ``bias_supply.trip_rise_v``,supply_trip_rise (project),1.35 to 1.55,V,1.531,ss_0c_1v62_rclow,met at 13 of 13,schematic
   ``bias_supply.trip_fall_v``,supply_trip_fall (project),1.35 to 1.55,V,**1.336**,sf_0c_1v62,met at 12 of 13,schematic
   ``bias_supply.hysteresis_mv``,supply_hysteresis (project),20 to 100,mV,76.48,sf_0c_1v62,met at 13 of 13,schematic
   ``levels_dc.vdi_v``,printed,no limit,V,0.8839 to 1.172,,no limit,schematic
   ``levels_dc.vcmi_v``,printed,no limit,V,0.3598 to 0.4318,,no limit,schematic
   ``levels_dc.vcmo_v``,printed,no limit,V,0.8637 to 0.931,,no limit,schematic
   ``levels_dc.vdump_drop_mv``,printed,no limit,mV,111.5 to 133.1,,no limit,schematic
   ``levels_dc.pd_10na_v``,printed,no limit,V,0.4259 to 0.5467,,no limit,schematic
   ``levels_vcmi.vcmi_recover_ns``,vcmi_recovery (project),at most 100,ns,87.94,ff_70c_1v98_rchigh,met at 13 of 13,schematic
   ``levels_vdi.vdi_settle_12p_us``,printed,no limit,us,3.41 to 5.715,,no limit,schematic
   ``levels_vdi.vdi_settle_40p_us``,printed,no limit,us,6.689 to 9.376,,no limit,schematic
   ``levels_dump.headroom_mv``,dump_headroom (project),at least 150,mV,237.3,sf_70c_1v62,met at 13 of 13,schematic
   ``wake.offset_mv``,offset_trimmed (locked),at most 1.5,mV,0.9644,fs_70c_1v62,met at 13 of 13,extracted pixel
   ``wake.offset_raw_mv``,offset_untrimmed (locked),no limit,mV,0.7039 to 0.9534,,no limit,extracted pixel
   ``wake.wake_us``,wake_time (locked),at most 20,us,15.5,fs_0c_1v62,met at 13 of 13,extracted pixel
   ``wake.read_agree_mv``,wake_read_agreement (project),at most 0.5,mV,0.1247,ff_0c_1v98,met at 13 of 13,extracted pixel
   ``bias_ramp.settle_us``,bias_startup_ramp (locked),at most 5,us,0,ss_0c_1v98,met at 13 of 13,schematic
   ``bias_ramp.code_diff_lsb``,ramp_trim_code (project),at most 1,LSB,1,ff_0c_1v98,met at 13 of 13,schematic
   ``bias_ramp.ramp_code``,printed,no limit,,15 to 16,,no limit,schematic
   ``bias_ramp.wake_code``,printed,no limit,,15 to 16,,no limit,schematic

.. csv-table:: Values at ss_0c_1v98, ss_70c_1v98, ff_70c_1v62, ff_0c_1v62, ff_0c_1v98
   :header: Figure,ss_0c_1v98,ss_70c_1v98,ff_70c_1v62,ff_0c_1v62,ff_0c_1v98

   ``pixel_pair.balance_pct``,0.06451,0.06095,0.04622,0.0547,0.08899
   ``hold.drift_pct``,0.01785,1.227,1.169,0.009796,0.007416
   ``readout_settle.settle_err_mv``,0.0502,0.0702,0.0321,0.0218,0.0176
   ``readout_settle.memory_mv``,0.0002,0.0001,0.0007,0.0021,0.0003
   ``ota_loop.pm_deg``,97.91,98.1,97.12,97.1,95.69
   ``ota_loop.cmfb_pm_deg``,76.77,77.37,75.77,76.02,74.32
   ``readout_trim.trim_residual_lsb``,0.4975,0.497,0.4978,0.4971,0.498
   ``readout_trim.trim_step_mv``,0.9246,1.048,1.101,0.9717,0.9417
   ``readout_trim.trim_range_mv``,14.33,16.25,17.06,15.06,14.6
   ``readout_cmp.cmp_delay_ns``,1.014,1.036,0.886,0.882,0.723
   ``bias_start.settle_us``,1.553,1.554,1.417,1.46,1.285
   ``bias_start.iref_at_ok_pct``,100.8,100.8,104.4,104.6,105.9
   ``bias_supply.trip_rise_v``,1.494,1.484,1.451,1.456,1.456
   ``bias_supply.trip_fall_v``,1.435,1.43,1.401,1.401,1.401
   ``bias_supply.hysteresis_mv``,58.8,54.42,50.45,55.25,55.24
   ``levels_dc.vdi_v``,1.138,0.9901,0.9263,1.069,1.072
   ``levels_dc.vcmi_v``,0.4257,0.4139,0.3802,0.3862,0.3945
   ``levels_dc.vcmo_v``,0.931,0.9282,0.8763,0.8681,0.894
   ``levels_dc.vdump_drop_mv``,120.2,121.4,130.4,128.1,132.4
   ``levels_dc.pd_10na_v``,0.5319,0.4668,0.4489,0.5102,0.5146
   ``levels_vcmi.vcmi_recover_ns``,55.76,56.01,64.29,46.33,60.48
   ``levels_vdi.vdi_settle_12p_us``,3.736,5.506,3.413,3.602,3.689
   ``levels_vdi.vdi_settle_40p_us``,9.316,9.166,7.473,7.862,6.689
   ``levels_dump.headroom_mv``,368.6,337.9,247.1,270.8,303
   ``wake.offset_mv``,0.6959,0.8118,0.9405,0.751,0.702
   ``wake.offset_raw_mv``,0.7165,0.8365,0.9494,0.7815,0.7593
   ``wake.wake_us``,14.42,14.5,14.44,14.26,14.5
   ``wake.read_agree_mv``,0.04777,0.05675,0.02601,0.06985,0.1247
   ``bias_ramp.settle_us``,0,0,0,0,0
   ``bias_ramp.code_diff_lsb``,0,0,0,0,1
   ``bias_ramp.ramp_code``,16,16,16,16,16
   ``bias_ramp.wake_code``,16,16,16,16,15

.. csv-table:: Values at ss_0c_1v62_rclow, ss_70c_1v62_rclow, ff_0c_1v98_rchigh, ff_70c_1v98_rchigh
   :header: Figure,ss_0c_1v62_rclow,ss_70c_1v62_rclow,ff_0c_1v98_rchigh,ff_70c_1v98_rchigh

   ``pixel_pair.balance_pct``,0.05763,0.05178,0.08783,0.06615
   ``hold.drift_pct``,0.006811,1.155,0.004877,1.246
   ``readout_settle.settle_err_mv``,0.0216,0.0321,0.046,0.0665
   ``readout_settle.memory_mv``,0,0,0.0002,0.0011
   ``ota_loop.pm_deg``,97.75,97.86,97.17,97.52
   ``ota_loop.cmfb_pm_deg``,77.15,77.2,75.48,76.02
   ``readout_trim.trim_residual_lsb``,0.4959,0.4969,0.498,0.4968
   ``readout_trim.trim_step_mv``,0.9558,1.077,0.9417,1.073
   ``readout_trim.trim_range_mv``,14.81,16.69,14.6,16.63
   ``readout_cmp.cmp_delay_ns``,1.331,1.295,0.723,0.763
   ``bias_start.settle_us``,1.574,1.52,1.494,1.478
   ``bias_start.iref_at_ok_pct``,103.6,103.1,100.8,100.9
   ``bias_supply.trip_rise_v``,1.531,1.529,1.42,1.408
   ``bias_supply.trip_fall_v``,1.473,1.476,1.364,1.357
   ``bias_supply.hysteresis_mv``,58.04,53.6,56.04,51.3
   ``levels_dc.vdi_v``,1.159,1.017,1.049,0.9005
   ``levels_dc.vcmi_v``,0.412,0.4039,0.3956,0.3875
   ``levels_dc.vcmo_v``,0.9031,0.9135,0.8736,0.8754
   ``levels_dc.vdump_drop_mv``,115.3,117.8,131.7,133.1
   ``levels_dc.pd_10na_v``,0.5467,0.4863,0.4958,0.4299
   ``levels_vcmi.vcmi_recover_ns``,46.92,45.04,80.17,87.94
   ``levels_vdi.vdi_settle_12p_us``,3.713,3.586,3.41,5.715
   ``levels_vdi.vdi_settle_40p_us``,8.293,7.946,8.81,8.615
   ``levels_dump.headroom_mv``,295.4,275.6,335.8,313.2
   ``wake.offset_mv``,0.8013,0.9333,0.6585,0.8683
   ``wake.offset_raw_mv``,0.8249,0.9534,0.7039,0.841
   ``wake.wake_us``,14.3,14.38,14.5,14.58
   ``wake.read_agree_mv``,0.05508,0.0481,0.0983,0.03296
   ``bias_ramp.settle_us``,0,0,0,0
   ``bias_ramp.code_diff_lsb``,0,0,0,1
   ``bias_ramp.ramp_code``,16,16,16,15
   ``bias_ramp.wake_code``,16,16,16,16

.. csv-table:: Values at sf_70c_1v62, fs_70c_1v62, sf_0c_1v62, fs_0c_1v62
   :header: Figure,sf_70c_1v62,fs_70c_1v62,sf_0c_1v62,fs_0c_1v62

   ``pixel_pair.balance_pct``,0.05849,0.05925,0.05674,0.08664
   ``hold.drift_pct``,1.143,1.178,9.755e-05,0.02587
   ``readout_settle.settle_err_mv``,0.051,0.0557,0.0368,0.0368
   ``readout_settle.memory_mv``,0.0163,0.0006,0.0001,0.0001
   ``ota_loop.pm_deg``,98.91,98.07,99.42,97.8
   ``ota_loop.cmfb_pm_deg``,78.04,76.96,80.94,76.55
   ``readout_trim.trim_residual_lsb``,0.4967,0.4962,0.4975,0.4966
   ``readout_trim.trim_step_mv``,1.069,1.121,0.9527,0.9846
   ``readout_trim.trim_range_mv``,16.57,17.37,14.77,15.26
   ``readout_cmp.cmp_delay_ns``,1.035,1.121,1.08,1.126
   ``bias_start.settle_us``,1.59,1.58,1.651,1.627
   ``bias_start.iref_at_ok_pct``,102.5,102,102.5,100.1
   ``bias_supply.trip_rise_v``,1.407,1.522,1.413,1.53
   ``bias_supply.trip_fall_v``,1.353,1.467,**1.336**,1.471
   ``bias_supply.hysteresis_mv``,53.28,54.77,76.48,58.77
   ``levels_dc.vdi_v``,0.8839,1.027,1.03,1.172
   ``levels_dc.vcmi_v``,0.3598,0.4247,0.3739,0.4318
   ``levels_dc.vcmo_v``,0.8637,0.9079,0.8819,0.8967
   ``levels_dc.vdump_drop_mv``,132.7,114.1,133.1,111.5
   ``levels_dc.pd_10na_v``,0.4259,0.4823,0.4898,0.5457
   ``levels_vcmi.vcmi_recover_ns``,82.32,51.55,56.55,53.18
   ``levels_vdi.vdi_settle_12p_us``,4.392,4.152,4.696,5.425
   ``levels_vdi.vdi_settle_40p_us``,8.932,8.972,9.376,9.305
   ``levels_dump.headroom_mv``,237.3,319.4,265.4,330.7
   ``wake.offset_mv``,0.8676,0.9644,0.7466,0.6843
   ``wake.offset_raw_mv``,0.879,0.934,0.7689,0.717
   ``wake.wake_us``,14.48,14.5,14.5,15.5
   ``wake.read_agree_mv``,0.03008,0.04659,0.05175,0.07354
   ``bias_ramp.settle_us``,0,0,0,0
   ``bias_ramp.code_diff_lsb``,0,0,0,0
   ``bias_ramp.ramp_code``,16,15,16,16
   ``bias_ramp.wake_code``,16,15,16,16


Supply detector
---------------

Because the supply detector rows are held on ten mismatch seeds in CI, we
ran ``bias_supply`` on those seeds at every crossing, outside ``make
crossed`` (``signoff sim corners/crossed.toml bias_supply --corner CORNERS
--samples 10 -j 2``, schematic, resized detector). Every seed met all three
rows. The nominal run (``--samples 0``) and the range over the ten seeds:

==================  ======================  ======================  ===================
Corner              Rising (V)              Falling (V)             Hysteresis (mV)
==================  ======================  ======================  ===================
ss_0c_1v98          1.498 (1.484 to 1.508)  1.457 (1.443 to 1.467)  40.8 (40.5 to 41.3)
ss_70c_1v98         1.488 (1.474 to 1.498)  1.450 (1.437 to 1.461)  37.7 (36.9 to 38.1)
ff_70c_1v62         1.456 (1.442 to 1.466)  1.421 (1.407 to 1.431)  34.9 (34.1 to 34.9)
ff_0c_1v62          1.460 (1.446 to 1.469)  1.422 (1.408 to 1.432)  37.6 (37.3 to 38.2)
ff_0c_1v98          1.460 (1.446 to 1.470)  1.422 (1.409 to 1.433)  37.6 (37.2 to 38.1)
ss_0c_1v62_rclow    1.535 (1.523 to 1.545)  1.496 (1.483 to 1.506)  39.6 (39.0 to 40.3)
ss_70c_1v62_rclow   1.534 (1.521 to 1.543)  1.497 (1.484 to 1.507)  36.4 (35.8 to 36.9)
ff_0c_1v98_rchigh   1.423 (1.409 to 1.434)  1.385 (1.370 to 1.395)  38.9 (38.5 to 39.5)
ff_70c_1v98_rchigh  1.412 (1.397 to 1.423)  1.376 (1.361 to 1.387)  35.7 (34.9 to 36.2)
sf_70c_1v62         1.411 (1.397 to 1.421)  1.375 (1.361 to 1.386)  36.0 (35.2 to 36.1)
fs_70c_1v62         1.527 (1.513 to 1.537)  1.488 (1.475 to 1.499)  38.0 (37.3 to 38.1)
sf_0c_1v62          1.417 (1.402 to 1.427)  1.373 (1.357 to 1.386)  43.2 (41.3 to 45.7)
fs_0c_1v62          1.534 (1.520 to 1.544)  1.493 (1.479 to 1.503)  40.8 (40.5 to 41.1)
==================  ======================  ======================  ===================

The highest rising trip point is 1.545 V, at ``ss_0c_1v62_rclow``, and the
lowest falling trip point 1.357 V, at ``sf_0c_1v62``. Before the resize the
same runs put the falling trip point below 1.35 V on 17 of the 130 seeds,
down to 1.279 V, and on two seeds at ``sf_0c_1v62`` ``BIAS_OK`` rose at 1.29
and 1.30 V. We also ran ``bias_start`` and ``bias_ramp`` on the resized
detector at every crossing (``signoff sim corners/crossed.toml bias_start
bias_ramp --corner CORNERS --samples 0 -j 2``, schematic). Every figure met
its row: ``bias_start`` settled in 1.29 to 1.65 us with 100.1 to 105.8% of
the final current at ``BIAS_OK``, and ``ramp_trim_code`` was 0 LSB at every
crossing but ``ff_0c_1v98``, where it was 1 LSB. In the tables of ``make
crossed`` above, the rows of ``bias_supply``, ``bias_start`` and
``bias_ramp`` are those of the detector before the resize. The seeded runs
took 398 s of CPU, the nominal ``bias_supply`` runs (with the locked
corners) 52 s, and ``bias_start`` with ``bias_ramp`` 405 s, on two cores.

Run time
--------

``make crossed`` made 182 runs (13 benches at 13 crossings, and
``pixel_pair`` at 13) in 24 min 41 s of wall time on two cores, with 2894 s
of CPU, while other jobs shared the machine. ``readout_cmp`` took most of it
(61 to 81 s a run, 894 s in all), then ``wake`` (455 s), ``levels_dump`` and
``bias_ramp`` (384 and 383 s). Times a run are from each run's deck to its
log.

Not run
-------

- The conv benches, ``conv_lap``, ``conv_vedge`` and ``conv_corner``. Each run
  takes 6 to 7 CPU minutes, so the three at thirteen crossings would take
  about 4.5 hours of CPU. The conv rows are therefore not judged at any
  crossing.
- ``powerdown``, a whole-chain bench whose stretch row is held at ``ff_hot``
  alone, ``cap_pair``, whose row is a mismatch sigma, and ``readout_cal``, a
  design bench with no row. ``sar_tb`` is a logic simulation with no corner.
- Mismatch, except the ``bias_supply`` seeds above. Every run of
  ``make crossed`` is nominal.
- The passives crossed at the other supply (``ss`` with low passives at
  1.98 V, ``ff`` with high passives at 1.62 V), the skewed processes at
  1.98 V, and the skewed processes with high or low passives.
