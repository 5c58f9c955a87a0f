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
``colsrc``                         ``wake``                                       extracted
``scamp``                          ``readout_settle``                             none
``ota``                            ``ota_loop``                                   none
``trimdac``                        ``readout_trim``                               none
``strongarm``                      ``readout_cmp``                                none
``bias``                           ``bias_start``, ``bias_supply``                none
``levels``                         ``levels_dc``, ``levels_vcmi``,                none
                                   ``levels_vdi``, ``levels_dump``
trim controller in the chain       ``wake``, ``bias_ramp``                        extracted (``wake``)
=================================  =============================================  ==========================

Every block other than the pixel is its schematic. ``hold`` drives the
pixel's reset and select lines through the row driver and the array's line
loads as the raster read of the array drives them. ``wake`` runs the trim
controller's logic in ``d_cosim`` against the column, readout, trim DAC,
comparator, bias and levels, and ``bias_ramp`` does the same through a slow
supply ramp with EN held high.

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

Every bench ran at every crossing, and every figure met its row. These
figures come close to their rows:

- ``pixel_pair`` is 0.079% of full scale at ``ff_70c_1v98_rchigh`` (limit
  0.1%), against 0.080% at the worst locked corner.
- ``hold_drift`` is 0.90% of full scale at ``fs_70c_1v62`` (limit 1.5%),
  against 0.86% at the worst locked corner.
- ``vcmi_recovery`` is 88 ns at ``ff_70c_1v98_rchigh`` and 82 ns at
  ``sf_70c_1v62`` (limit 100 ns), against 65 ns at the worst locked corner.
- ``ramp_trim_code`` is 1 LSB, its limit, at ``ff_0c_1v98``, as it is at tt
  on the nominal run.
- ``trim_residual`` is 0.496 to 0.498 LSB at every crossing, as at the locked
  corners, because the search with its -0.5 LSB shift leaves half a step by
  design.

The tables below were written by ``python3 -m lattice.crossed`` from the runs
of one ``make crossed``. The cells, benches and SPICE simulated are those of
commit af49a7f, with the pixel's reset NAND and the supply detector as
resized below. The ``Netlist`` column says whether the pixel in the bench is
the extracted layout. Every other block is always its schematic.

.. csv-table:: Worst over the crossed corners
   :header: Figure,Row,Limit,Unit,Worst,At,Result,Netlist

   ``pixel_pair.balance_pct``,pixel_pair (project),at most 0.1,%FS,0.07911,ff_70c_1v98_rchigh,met at 13 of 13,extracted pixel
   ``hold.drift_pct``,hold_drift (project),at most 1.5,%FS,0.8987,fs_70c_1v62,met at 13 of 13,extracted pixel
   ``readout_settle.settle_err_mv``,readout_settling (project),at most 0.5,mV,0.0702,ss_70c_1v98,met at 13 of 13,schematic
   ``readout_settle.memory_mv``,readout_memory (project),at most 0.5,mV,0.0163,sf_70c_1v62,met at 13 of 13,schematic
   ``ota_loop.pm_deg``,ota_phase_margin (locked),at least 55,deg,95.69,ff_0c_1v98,met at 13 of 13,schematic
   ``ota_loop.cmfb_pm_deg``,cmfb_phase_margin (locked),at least 55,deg,74.32,ff_0c_1v98,met at 13 of 13,schematic
   ``readout_trim.trim_residual_lsb``,trim_residual (project),at most 0.5,LSB,0.498,ff_0c_1v98,met at 13 of 13,schematic
   ``readout_trim.trim_step_mv``,printed,no limit,mV,0.9246 to 1.121,,no limit,schematic
   ``readout_trim.trim_range_mv``,printed,no limit,mV,14.33 to 17.37,,no limit,schematic
   ``readout_cmp.cmp_delay_ns``,comparator_delay (project),at most 100,ns,1.331,ss_0c_1v62_rclow,met at 13 of 13,schematic
   ``bias_start.settle_us``,bias_startup_enable (locked),at most 5,us,1.652,sf_0c_1v62,met at 13 of 13,schematic
   ``bias_start.iref_at_ok_pct``,bias_ok_level (project),at least 90,%,100.1,fs_0c_1v62,met at 13 of 13,schematic
   ``bias_supply.trip_rise_v``,supply_trip_rise (project),1.35 to 1.55,V,1.535,ss_0c_1v62_rclow,met at 13 of 13,schematic
   ``bias_supply.trip_fall_v``,supply_trip_fall (project),1.35 to 1.55,V,1.373,sf_0c_1v62,met at 13 of 13,schematic
   ``bias_supply.hysteresis_mv``,supply_hysteresis (project),20 to 100,mV,34.89,ff_70c_1v62,met at 13 of 13,schematic
   ``levels_dc.vdi_v``,printed,no limit,V,0.8839 to 1.172,,no limit,schematic
   ``levels_dc.vcmi_v``,printed,no limit,V,0.3598 to 0.4318,,no limit,schematic
   ``levels_dc.vcmo_v``,printed,no limit,V,0.8637 to 0.931,,no limit,schematic
   ``levels_dc.vdump_drop_mv``,printed,no limit,mV,111.5 to 133.1,,no limit,schematic
   ``levels_dc.pd_10na_v``,printed,no limit,V,0.4259 to 0.5467,,no limit,schematic
   ``levels_vcmi.vcmi_recover_ns``,vcmi_recovery (project),at most 100,ns,87.94,ff_70c_1v98_rchigh,met at 13 of 13,schematic
   ``levels_vdi.vdi_settle_12p_us``,printed,no limit,us,3.408 to 5.714,,no limit,schematic
   ``levels_vdi.vdi_settle_40p_us``,printed,no limit,us,6.695 to 9.374,,no limit,schematic
   ``levels_dump.headroom_mv``,dump_headroom (project),at least 150,mV,237.3,sf_70c_1v62,met at 13 of 13,schematic
   ``wake.offset_mv``,offset_trimmed (locked),at most 1.5,mV,0.9674,fs_70c_1v62,met at 13 of 13,extracted pixel
   ``wake.offset_raw_mv``,offset_untrimmed (locked),no limit,mV,0.7075 to 0.9434,,no limit,extracted pixel
   ``wake.wake_us``,wake_time (locked),at most 20,us,15.5,fs_70c_1v62,met at 13 of 13,extracted pixel
   ``wake.read_agree_mv``,wake_read_agreement (project),at most 0.5,mV,0.08767,ff_0c_1v98,met at 13 of 13,extracted pixel
   ``bias_ramp.settle_us``,bias_startup_ramp (locked),at most 5,us,0,ss_0c_1v98,met at 13 of 13,schematic
   ``bias_ramp.code_diff_lsb``,ramp_trim_code (project),at most 1,LSB,1,ff_0c_1v98,met at 13 of 13,schematic
   ``bias_ramp.ramp_code``,printed,no limit,,15 to 16,,no limit,schematic
   ``bias_ramp.wake_code``,printed,no limit,,15 to 16,,no limit,schematic

.. csv-table:: Values at ss_0c_1v98, ss_70c_1v98, ff_70c_1v62, ff_0c_1v62, ff_0c_1v98
   :header: Figure,ss_0c_1v98,ss_70c_1v98,ff_70c_1v62,ff_0c_1v62,ff_0c_1v98

   ``pixel_pair.balance_pct``,0.07627,0.0715,0.06061,0.05766,0.07613
   ``hold.drift_pct``,0.07247,0.8853,0.7736,0.08026,0.1525
   ``readout_settle.settle_err_mv``,0.0502,0.0702,0.0321,0.0218,0.0176
   ``readout_settle.memory_mv``,0.0002,0.0001,0.0007,0.0021,0.0003
   ``ota_loop.pm_deg``,97.91,98.1,97.12,97.1,95.69
   ``ota_loop.cmfb_pm_deg``,76.77,77.37,75.77,76.02,74.32
   ``readout_trim.trim_residual_lsb``,0.4975,0.497,0.4978,0.4971,0.498
   ``readout_trim.trim_step_mv``,0.9246,1.048,1.101,0.9717,0.9417
   ``readout_trim.trim_range_mv``,14.33,16.25,17.06,15.06,14.6
   ``readout_cmp.cmp_delay_ns``,1.014,1.036,0.886,0.882,0.723
   ``bias_start.settle_us``,1.555,1.554,1.414,1.46,1.288
   ``bias_start.iref_at_ok_pct``,100.8,100.8,104.4,104.6,105.8
   ``bias_supply.trip_rise_v``,1.498,1.488,1.456,1.46,1.46
   ``bias_supply.trip_fall_v``,1.457,1.451,1.421,1.422,1.422
   ``bias_supply.hysteresis_mv``,40.85,37.68,34.89,37.65,37.64
   ``levels_dc.vdi_v``,1.138,0.9901,0.9263,1.069,1.072
   ``levels_dc.vcmi_v``,0.4257,0.4139,0.3802,0.3862,0.3945
   ``levels_dc.vcmo_v``,0.931,0.9282,0.8763,0.8681,0.894
   ``levels_dc.vdump_drop_mv``,120.2,121.4,130.4,128.1,132.4
   ``levels_dc.pd_10na_v``,0.5319,0.4668,0.4489,0.5102,0.5146
   ``levels_vcmi.vcmi_recover_ns``,55.76,56.01,64.29,46.33,60.48
   ``levels_vdi.vdi_settle_12p_us``,3.733,5.507,3.412,3.602,3.695
   ``levels_vdi.vdi_settle_40p_us``,9.313,9.167,7.472,7.862,6.695
   ``levels_dump.headroom_mv``,368.6,337.9,247.1,270.8,303
   ``wake.offset_mv``,0.6839,0.81,0.9324,0.7641,0.7259
   ``wake.offset_raw_mv``,0.7093,0.831,0.9377,0.7896,0.7602
   ``wake.wake_us``,14.42,14.5,14.44,14.26,14.5
   ``wake.read_agree_mv``,0.06372,0.0552,0.02947,0.0665,0.08767
   ``bias_ramp.settle_us``,0,0,0,0,0
   ``bias_ramp.code_diff_lsb``,0,0,0,0,1
   ``bias_ramp.ramp_code``,16,16,16,16,16
   ``bias_ramp.wake_code``,16,16,16,16,15

.. csv-table:: Values at ss_0c_1v62_rclow, ss_70c_1v62_rclow, ff_0c_1v98_rchigh, ff_70c_1v98_rchigh
   :header: Figure,ss_0c_1v62_rclow,ss_70c_1v62_rclow,ff_0c_1v98_rchigh,ff_70c_1v98_rchigh

   ``pixel_pair.balance_pct``,0.0617,0.06105,0.07489,0.07911
   ``hold.drift_pct``,0.001105,0.8506,0.1009,0.8624
   ``readout_settle.settle_err_mv``,0.0216,0.0321,0.046,0.0665
   ``readout_settle.memory_mv``,0,0,0.0002,0.0011
   ``ota_loop.pm_deg``,97.75,97.86,97.17,97.52
   ``ota_loop.cmfb_pm_deg``,77.15,77.2,75.48,76.02
   ``readout_trim.trim_residual_lsb``,0.4959,0.4969,0.498,0.4968
   ``readout_trim.trim_step_mv``,0.9558,1.077,0.9417,1.073
   ``readout_trim.trim_range_mv``,14.81,16.69,14.6,16.63
   ``readout_cmp.cmp_delay_ns``,1.331,1.295,0.723,0.763
   ``bias_start.settle_us``,1.589,1.521,1.488,1.477
   ``bias_start.iref_at_ok_pct``,103.6,103.1,100.8,100.9
   ``bias_supply.trip_rise_v``,1.535,1.534,1.423,1.412
   ``bias_supply.trip_fall_v``,1.496,1.497,1.385,1.376
   ``bias_supply.hysteresis_mv``,39.6,36.42,38.9,35.72
   ``levels_dc.vdi_v``,1.159,1.017,1.049,0.9005
   ``levels_dc.vcmi_v``,0.412,0.4039,0.3956,0.3875
   ``levels_dc.vcmo_v``,0.9031,0.9135,0.8736,0.8754
   ``levels_dc.vdump_drop_mv``,115.3,117.8,131.7,133.1
   ``levels_dc.pd_10na_v``,0.5467,0.4863,0.4958,0.4299
   ``levels_vcmi.vcmi_recover_ns``,46.92,45.04,80.17,87.94
   ``levels_vdi.vdi_settle_12p_us``,3.712,3.586,3.408,5.714
   ``levels_vdi.vdi_settle_40p_us``,8.292,7.946,8.808,8.614
   ``levels_dump.headroom_mv``,295.4,275.6,335.8,313.2
   ``wake.offset_mv``,0.7873,0.9254,0.6803,0.8711
   ``wake.offset_raw_mv``,0.811,0.9434,0.7075,0.8347
   ``wake.wake_us``,14.3,14.38,14.5,14.58
   ``wake.read_agree_mv``,0.05999,0.05041,0.06917,0.03013
   ``bias_ramp.settle_us``,0,0,0,0
   ``bias_ramp.code_diff_lsb``,0,0,0,0
   ``bias_ramp.ramp_code``,16,16,16,16
   ``bias_ramp.wake_code``,16,16,16,16

.. csv-table:: Values at sf_70c_1v62, fs_70c_1v62, sf_0c_1v62, fs_0c_1v62
   :header: Figure,sf_70c_1v62,fs_70c_1v62,sf_0c_1v62,fs_0c_1v62

   ``pixel_pair.balance_pct``,0.07326,0.06582,0.06646,0.06541
   ``hold.drift_pct``,0.7767,0.8987,0.03949,0.09004
   ``readout_settle.settle_err_mv``,0.051,0.0557,0.0368,0.0368
   ``readout_settle.memory_mv``,0.0163,0.0006,0.0001,0.0001
   ``ota_loop.pm_deg``,98.91,98.07,99.42,97.8
   ``ota_loop.cmfb_pm_deg``,78.04,76.96,80.94,76.55
   ``readout_trim.trim_residual_lsb``,0.4967,0.4962,0.4975,0.4966
   ``readout_trim.trim_step_mv``,1.069,1.121,0.9527,0.9846
   ``readout_trim.trim_range_mv``,16.57,17.37,14.77,15.26
   ``readout_cmp.cmp_delay_ns``,1.035,1.121,1.08,1.126
   ``bias_start.settle_us``,1.589,1.589,1.652,1.626
   ``bias_start.iref_at_ok_pct``,102.5,100.1,102.5,100.1
   ``bias_supply.trip_rise_v``,1.411,1.527,1.417,1.534
   ``bias_supply.trip_fall_v``,1.375,1.489,1.373,1.493
   ``bias_supply.hysteresis_mv``,36.03,38.04,43.22,40.76
   ``levels_dc.vdi_v``,0.8839,1.027,1.03,1.172
   ``levels_dc.vcmi_v``,0.3598,0.4247,0.3739,0.4318
   ``levels_dc.vcmo_v``,0.8637,0.9079,0.8819,0.8967
   ``levels_dc.vdump_drop_mv``,132.7,114.1,133.1,111.5
   ``levels_dc.pd_10na_v``,0.4259,0.4823,0.4898,0.5457
   ``levels_vcmi.vcmi_recover_ns``,82.32,51.55,56.55,53.18
   ``levels_vdi.vdi_settle_12p_us``,4.389,5.034,4.694,5.442
   ``levels_vdi.vdi_settle_40p_us``,8.949,8.974,9.374,9.282
   ``levels_dump.headroom_mv``,237.3,319.4,265.4,330.7
   ``wake.offset_mv``,0.8627,0.9674,0.7302,0.7617
   ``wake.offset_raw_mv``,0.8684,0.9266,0.7526,0.782
   ``wake.wake_us``,14.48,15.5,14.5,15.5
   ``wake.read_agree_mv``,0.02564,0.04393,0.05831,0.05306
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
and 1.30 V. The seeded runs took 398 s of CPU on two cores.

Run time
--------

``make crossed`` made 182 runs (13 benches at 13 crossings, and
``pixel_pair`` at 13) in 47 min 47 s of wall time on two cores, with 4759 s
of CPU, while a ``.ci/run`` shared the machine. ``readout_cmp`` took most of
it (86 to 132 s a run, 1492 s in all), then ``wake`` (1307 s), ``bias_ramp``
(952 s) and ``levels_dump`` (528 s). Times a run are from each run's deck to
its log.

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
