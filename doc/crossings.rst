Corner crossings
================

The column's corners (tt, ss_hot, ss_cold, ff_hot) pair each process with one
supply and temperature. Here we run the shortest bench of every block once at
the other combinations that the supply range (1.62 to 1.98 V) and the
temperature range (-40 to 85 C) allow, and hold its figures to the column's rows.
These runs are not part of CI. A case that fails here is either mended and kept
as a row in ``signoff/wascol_crossings.toml``, which CI runs, or listed in
``signoff/pending``.

The figures are from the schematic. Each run is ``signoff sim`` of one bench at
one corner with no mismatch, on ``build/crossings/wascol_rows.toml``, which
``scripts/crossings.py`` writes from ``signoff/wascol.toml`` and the corners,
benches and rows of ``signoff/wascol_crossings.toml``. The verdicts are
signoff's own. A row that the column holds only at some corners is judged
here too, and the table says where it binds. To run it again::

    make crossings

Corners
-------

The MIM capacitors are the only kit passives in the column, so res and cap move
together and only cap is listed. ss_1v62_cold and ss_1v62_hot are the column's
ss_cold and ss_hot, run again so that the new crossings stand beside them. For
passives against transistors we take 1.62 V and 85 C. Slow devices with the MIM
low settle slowest there, because gm is lowest hot and a low Ca cuts the
feedback factor. Fast devices with the MIM high leak most there, because the off
selects see the least gate drive at the low supply.

Note that the kit's skewed corners move the lvt pfet further than ss and ff do.
In its parameter files the lvt pfet's threshold magnitude grows by 149 mV at sf
and falls by 155 mV at fs, against 90 mV either way at ss and ff, and the nfet is
27 mV faster at sf and 27 mV slower at fs. So sf is the slowest corner for every
lvt pfet switch and fs the leakiest, whatever the corner names suggest.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 14 10

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - MIM
   * - ss_1v62_cold
     - ss
     - 1.62
     - -40
     - high
   * - ss_1v62_hot
     - ss
     - 1.62
     - 85
     - high
   * - ss_1v98_cold
     - ss
     - 1.98
     - -40
     - high
   * - ss_1v98_hot
     - ss
     - 1.98
     - 85
     - high
   * - ff_1v62_hot
     - ff
     - 1.62
     - 85
     - low
   * - fs_1v62_cold
     - fs
     - 1.62
     - -40
     - nominal
   * - fs_1v62_hot
     - fs
     - 1.62
     - 85
     - nominal
   * - sf_1v62_cold
     - sf
     - 1.62
     - -40
     - nominal
   * - sf_1v62_hot
     - sf
     - 1.62
     - 85
     - nominal
   * - ss_passives_low
     - ss
     - 1.62
     - 85
     - low
   * - ff_passives_high
     - ff
     - 1.62
     - 85
     - high

Run
---

Started 2026-12-20 21:10 UTC on commit f7d6581, 110 runs, 16.0 min of CPU and 7.8 min of wall time with at most 2 runs at once.

Results
-------

settle (column)
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 34 46 6

   * - Corner
     - Figures
     - Rows
     - CPU (s)
   * - ss_1v62_cold
     - step_mv=-528.52
       settle_ns=91.49
       pix_vg_err_mv=0.0002
       slope_mv_per_us=0.0332
     - settle met: 91.4895 ns (at most 250) (binds at every corner)
       settle_fast met: 91.4895 ns (at most 150) (stretch)
       pixel_transfer met: 0.0002 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0332 mV/us (at most 0.3) (binds at every corner)
     - 7
   * - ss_1v62_hot
     - step_mv=-507.55
       settle_ns=114.39
       pix_vg_err_mv=0.0001
       slope_mv_per_us=0.0255
     - settle met: 114.393 ns (at most 250) (binds at every corner)
       settle_fast met: 114.393 ns (at most 150) (stretch)
       pixel_transfer met: 0.0001 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0255 mV/us (at most 0.3) (binds at every corner)
     - 7
   * - ss_1v98_cold
     - step_mv=-529.04
       settle_ns=127.26
       pix_vg_err_mv=0.0001
       slope_mv_per_us=0.0004
     - settle met: 127.262 ns (at most 250) (binds at every corner)
       settle_fast met: 127.262 ns (at most 150) (stretch)
       pixel_transfer met: 0.0001 mV (at most 0.6) (binds at every corner)
       bus_leak_slope not measured: slope_mv_per_us is 0.0004 against at most 0.3 mV/us, so it seems not to be printed in mV/us (binds at every corner)
     - 7
   * - ss_1v98_hot
     - step_mv=-510.82
       settle_ns=105.54
       pix_vg_err_mv=0.0001
       slope_mv_per_us=0.0037
     - settle met: 105.544 ns (at most 250) (binds at every corner)
       settle_fast met: 105.544 ns (at most 150) (stretch)
       pixel_transfer met: 0.0001 mV (at most 0.6) (binds at every corner)
       bus_leak_slope not measured: slope_mv_per_us is 0.0037 against at most 0.3 mV/us, so it seems not to be printed in mV/us (binds at every corner)
     - 7
   * - ff_1v62_hot
     - step_mv=-631.32
       settle_ns=80.868
       pix_vg_err_mv=0
       slope_mv_per_us=0.0574
     - settle met: 80.8682 ns (at most 250) (binds at every corner)
       settle_fast met: 80.8682 ns (at most 150) (stretch)
       pixel_transfer met: 0 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0574 mV/us (at most 0.3) (binds at every corner)
     - 7
   * - fs_1v62_cold
     - step_mv=-576.36
       settle_ns=113.95
       pix_vg_err_mv=0.0001
       slope_mv_per_us=0.0178
     - settle met: 113.949 ns (at most 250) (binds at every corner)
       settle_fast met: 113.949 ns (at most 150) (stretch)
       pixel_transfer met: 0.0001 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0178 mV/us (at most 0.3) (binds at every corner)
     - 7
   * - fs_1v62_hot
     - step_mv=-547.72
       settle_ns=102.07
       pix_vg_err_mv=0
       slope_mv_per_us=0.0846
     - settle met: 102.066 ns (at most 250) (binds at every corner)
       settle_fast met: 102.066 ns (at most 150) (stretch)
       pixel_transfer met: 0 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0846 mV/us (at most 0.3) (binds at every corner)
     - 6
   * - sf_1v62_cold
     - step_mv=-599.67
       settle_ns=111.57
       pix_vg_err_mv=0
       slope_mv_per_us=0.0274
     - settle met: 111.573 ns (at most 250) (binds at every corner)
       settle_fast met: 111.573 ns (at most 150) (stretch)
       pixel_transfer met: 0 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0274 mV/us (at most 0.3) (binds at every corner)
     - 7
   * - sf_1v62_hot
     - step_mv=-578.88
       settle_ns=93.057
       pix_vg_err_mv=0.0002
       slope_mv_per_us=0.0501
     - settle met: 93.0574 ns (at most 250) (binds at every corner)
       settle_fast met: 93.0574 ns (at most 150) (stretch)
       pixel_transfer met: 0.0002 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0501 mV/us (at most 0.3) (binds at every corner)
     - 7
   * - ss_passives_low
     - step_mv=-651.05
       settle_ns=90.297
       pix_vg_err_mv=0
       slope_mv_per_us=0.066
     - settle met: 90.2966 ns (at most 250) (binds at every corner)
       settle_fast met: 90.2966 ns (at most 150) (stretch)
       pixel_transfer met: 0 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.066 mV/us (at most 0.3) (binds at every corner)
     - 9
   * - ff_passives_high
     - step_mv=-492.19
       settle_ns=99.438
       pix_vg_err_mv=0
       slope_mv_per_us=0.0456
     - settle met: 99.4379 ns (at most 250) (binds at every corner)
       settle_fast met: 99.4379 ns (at most 150) (stretch)
       pixel_transfer met: 0 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0456 mV/us (at most 0.3) (binds at every corner)
     - 8

pixel_dark (pixel)
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 34 46 6

   * - Corner
     - Figures
     - Rows
     - CPU (s)
   * - ss_1v62_cold
     - dark_droop_mv=-0.002
       dark_leak_na=-8e-05
     - pixel_dark_droop met: -0.002 mV (at most 1) (binds at ff_1v62_hot, fs_1v62_hot)
     - 3
   * - ss_1v62_hot
     - dark_droop_mv=0.706
       dark_leak_na=0.02824
     - pixel_dark_droop met: 0.706 mV (at most 1) (binds at ff_1v62_hot, fs_1v62_hot)
     - 3
   * - ss_1v98_cold
     - dark_droop_mv=0
       dark_leak_na=0
     - pixel_dark_droop met: 0 mV (at most 1) (binds at ff_1v62_hot, fs_1v62_hot)
     - 4
   * - ss_1v98_hot
     - dark_droop_mv=0.096
       dark_leak_na=0.00384
     - pixel_dark_droop met: 0.096 mV (at most 1) (binds at ff_1v62_hot, fs_1v62_hot)
     - 3
   * - ff_1v62_hot
     - dark_droop_mv=32.053
       dark_leak_na=1.2821
     - pixel_dark_droop missed: 32.053 mV (at most 1) (binds at ff_1v62_hot, fs_1v62_hot)
     - 3
   * - fs_1v62_cold
     - dark_droop_mv=0.006
       dark_leak_na=0.00024
     - pixel_dark_droop met: 0.006 mV (at most 1) (binds at ff_1v62_hot, fs_1v62_hot)
     - 3
   * - fs_1v62_hot
     - dark_droop_mv=65.727
       dark_leak_na=2.6291
     - pixel_dark_droop missed: 65.727 mV (at most 1) (binds at ff_1v62_hot, fs_1v62_hot)
     - 3
   * - sf_1v62_cold
     - dark_droop_mv=-0.001
       dark_leak_na=-4e-05
     - pixel_dark_droop met: -0.001 mV (at most 1) (binds at ff_1v62_hot, fs_1v62_hot)
     - 3
   * - sf_1v62_hot
     - dark_droop_mv=0.334
       dark_leak_na=0.01336
     - pixel_dark_droop met: 0.334 mV (at most 1) (binds at ff_1v62_hot, fs_1v62_hot)
     - 3
   * - ss_passives_low
     - dark_droop_mv=0.706
       dark_leak_na=0.02824
     - pixel_dark_droop met: 0.706 mV (at most 1) (binds at ff_1v62_hot, fs_1v62_hot)
     - 3
   * - ff_passives_high
     - dark_droop_mv=32.053
       dark_leak_na=1.2821
     - pixel_dark_droop missed: 32.053 mV (at most 1) (binds at ff_1v62_hot, fs_1v62_hot)
     - 3

drivers_edges (drivers)
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 34 46 6

   * - Corner
     - Figures
     - Rows
     - CPU (s)
   * - ss_1v62_cold
     - amp_rst_t_rise_ns=1.9937
       amp_rst_t_fall_ns=1.5307
       amp_rst_b_rise_ns=1.994
       amp_rst_b_fall_ns=1.5327
       amp_rst_skew_on_ns=0.07807
       amp_rst_skew_off_ns=0.093
       sel_t_rise_ns=1.6098
       sel_t_fall_ns=1.3917
       sel_b_rise_ns=1.5951
       sel_b_fall_ns=1.3884
       sel_skew_on_ns=0.0727
       sel_skew_off_ns=0.0493
       rst_t_rise_ns=1.6098
       rst_t_fall_ns=1.3916
       rst_b_rise_ns=1.6745
       rst_b_fall_ns=1.2884
       rst_skew_on_ns=0.1744
       rst_skew_off_ns=0.1685
       sample_t_rise_ns=1.9607
       sample_t_fall_ns=1.5253
       sample_b_rise_ns=1.9607
       sample_b_fall_ns=1.527
       sample_skew_on_ns=0.1165
       sample_skew_off_ns=0.1787
       skew_ns=0.1787
       drivers_supply_ua=0.9942
     - driver_skew met: 0.1787 ns (at most 0.2) (binds at every corner)
     - 31
   * - ss_1v62_hot
     - amp_rst_t_rise_ns=2.2545
       amp_rst_t_fall_ns=2.2488
       amp_rst_b_rise_ns=2.2569
       amp_rst_b_fall_ns=2.2504
       amp_rst_skew_on_ns=0.1061
       amp_rst_skew_off_ns=0.0772
       sel_t_rise_ns=1.8746
       sel_t_fall_ns=2.3169
       sel_b_rise_ns=1.925
       sel_b_fall_ns=2.3901
       sel_skew_on_ns=0.1893
       sel_skew_off_ns=0.0769
       rst_t_rise_ns=1.8745
       rst_t_fall_ns=2.3167
       rst_b_rise_ns=1.9601
       rst_b_fall_ns=2.139
       rst_skew_on_ns=0.0892
       rst_skew_off_ns=0.1191
       sample_t_rise_ns=2.2634
       sample_t_fall_ns=2.4404
       sample_b_rise_ns=2.2667
       sample_b_fall_ns=2.4413
       sample_skew_on_ns=0.1713
       sample_skew_off_ns=0.0905
       skew_ns=0.1893
       drivers_supply_ua=1.0294
     - driver_skew met: 0.1893 ns (at most 0.2) (binds at every corner)
     - 26
   * - ss_1v98_cold
     - amp_rst_t_rise_ns=1.6318
       amp_rst_t_fall_ns=1.1636
       amp_rst_b_rise_ns=1.6322
       amp_rst_b_fall_ns=1.1661
       amp_rst_skew_on_ns=0.1825
       amp_rst_skew_off_ns=0.1079
       sel_t_rise_ns=1.2191
       sel_t_fall_ns=1.0468
       sel_b_rise_ns=1.216
       sel_b_fall_ns=1.036
       sel_skew_on_ns=0.1349
       sel_skew_off_ns=0.0109
       rst_t_rise_ns=1.2191
       rst_t_fall_ns=1.0466
       rst_b_rise_ns=1.26
       rst_b_fall_ns=0.9676
       rst_skew_on_ns=0.2075
       rst_skew_off_ns=0.106
       sample_t_rise_ns=1.5194
       sample_t_fall_ns=1.1555
       sample_b_rise_ns=1.5198
       sample_b_fall_ns=1.1569
       sample_skew_on_ns=0.1826
       sample_skew_off_ns=0.1232
       skew_ns=0.2075
       drivers_supply_ua=1.2721
     - driver_skew missed: 0.2075 ns (at most 0.2) (binds at every corner)
     - 38
   * - ss_1v98_hot
     - amp_rst_t_rise_ns=1.8226
       amp_rst_t_fall_ns=1.7451
       amp_rst_b_rise_ns=1.8235
       amp_rst_b_fall_ns=1.7469
       amp_rst_skew_on_ns=0.01538
       amp_rst_skew_off_ns=0.0063
       sel_t_rise_ns=1.4771
       sel_t_fall_ns=1.8146
       sel_b_rise_ns=1.4678
       sel_b_fall_ns=1.7875
       sel_skew_on_ns=0.0857
       sel_skew_off_ns=0.1139
       rst_t_rise_ns=1.4772
       rst_t_fall_ns=1.8144
       rst_b_rise_ns=1.532
       rst_b_fall_ns=1.6685
       rst_skew_on_ns=0.0054
       rst_skew_off_ns=0.0827
       sample_t_rise_ns=1.8104
       sample_t_fall_ns=1.9178
       sample_b_rise_ns=1.8122
       sample_b_fall_ns=1.9184
       sample_skew_on_ns=0.064
       sample_skew_off_ns=0.0569
       skew_ns=0.1139
       drivers_supply_ua=1.3357
     - driver_skew met: 0.1139 ns (at most 0.2) (binds at every corner)
     - 40
   * - ff_1v62_hot
     - amp_rst_t_rise_ns=1.6905
       amp_rst_t_fall_ns=1.71
       amp_rst_b_rise_ns=1.6924
       amp_rst_b_fall_ns=1.7116
       amp_rst_skew_on_ns=0.12785
       amp_rst_skew_off_ns=0.1524
       sel_t_rise_ns=1.314
       sel_t_fall_ns=1.6458
       sel_b_rise_ns=1.5412
       sel_b_fall_ns=1.8799
       sel_skew_on_ns=0.1978
       sel_skew_off_ns=0.0463
       rst_t_rise_ns=1.3138
       rst_t_fall_ns=1.6456
       rst_b_rise_ns=1.3741
       rst_b_fall_ns=1.5238
       rst_skew_on_ns=0.1129
       rst_skew_off_ns=0.1763
       sample_t_rise_ns=1.6893
       sample_t_fall_ns=1.7952
       sample_b_rise_ns=1.6926
       sample_b_fall_ns=1.7961
       sample_skew_on_ns=0.1821
       sample_skew_off_ns=0.1714
       skew_ns=0.1978
       drivers_supply_ua=1.2281
     - driver_skew met: 0.1978 ns (at most 0.2) (binds at every corner)
     - 23
   * - fs_1v62_cold
     - amp_rst_t_rise_ns=1.3601
       amp_rst_t_fall_ns=1.4417
       amp_rst_b_rise_ns=1.3632
       amp_rst_b_fall_ns=1.4439
       amp_rst_skew_on_ns=0.17746
       amp_rst_skew_off_ns=0.263
       sel_t_rise_ns=1.0664
       sel_t_fall_ns=1.2766
       sel_b_rise_ns=1.1417
       sel_b_fall_ns=1.3881
       sel_skew_on_ns=0.1927
       sel_skew_off_ns=0.1355
       rst_t_rise_ns=1.0662
       rst_t_fall_ns=1.2766
       rst_b_rise_ns=1.1118
       rst_b_fall_ns=1.1883
       rst_skew_on_ns=0.102
       rst_skew_off_ns=0.2199
       sample_t_rise_ns=1.3289
       sample_t_fall_ns=1.4471
       sample_b_rise_ns=1.3323
       sample_b_fall_ns=1.4487
       sample_skew_on_ns=0.1892
       sample_skew_off_ns=0.2455
       skew_ns=0.263
       drivers_supply_ua=1.0093
     - driver_skew missed: 0.263 ns (at most 0.2) (binds at every corner)
     - 24
   * - fs_1v62_hot
     - amp_rst_t_rise_ns=1.7142
       amp_rst_t_fall_ns=2.1138
       amp_rst_b_rise_ns=1.7181
       amp_rst_b_fall_ns=2.1154
       amp_rst_skew_on_ns=0.32719
       amp_rst_skew_off_ns=0.3655
       sel_t_rise_ns=1.3431
       sel_t_fall_ns=2.0655
       sel_b_rise_ns=1.5841
       sel_b_fall_ns=2.4129
       sel_skew_on_ns=0.4173
       sel_skew_off_ns=0.1722
       rst_t_rise_ns=1.3428
       rst_t_fall_ns=2.0654
       rst_b_rise_ns=1.4075
       rst_b_fall_ns=1.9143
       rst_skew_on_ns=0.3255
       rst_skew_off_ns=0.4269
       sample_t_rise_ns=1.6861
       sample_t_fall_ns=2.2514
       sample_b_rise_ns=1.692
       sample_b_fall_ns=2.2522
       sample_skew_on_ns=0.4337
       sample_skew_off_ns=0.4331
       skew_ns=0.4337
       drivers_supply_ua=1.2862
     - driver_skew missed: 0.4337 ns (at most 0.2) (binds at every corner)
     - 23
   * - sf_1v62_cold
     - amp_rst_t_rise_ns=2.1015
       amp_rst_t_fall_ns=1.2247
       amp_rst_b_rise_ns=2.1011
       amp_rst_b_fall_ns=1.2271
       amp_rst_skew_on_ns=0.27834
       amp_rst_skew_off_ns=0.3249
       sel_t_rise_ns=1.6748
       sel_t_fall_ns=1.1013
       sel_b_rise_ns=1.7
       sel_b_fall_ns=1.112
       sel_skew_on_ns=0.2579
       sel_skew_off_ns=0.273
       rst_t_rise_ns=1.6747
       rst_t_fall_ns=1.1011
       rst_b_rise_ns=1.7397
       rst_b_fall_ns=1.0218
       rst_skew_on_ns=0.3554
       rst_skew_off_ns=0.4028
       sample_t_rise_ns=2.1001
       sample_t_fall_ns=1.2244
       sample_b_rise_ns=2.0994
       sample_b_fall_ns=1.2267
       sample_skew_on_ns=0.3338
       sample_skew_off_ns=0.4307
       skew_ns=0.4307
       drivers_supply_ua=1.0086
     - driver_skew missed: 0.4307 ns (at most 0.2) (binds at every corner)
     - 23
   * - sf_1v62_hot
     - amp_rst_t_rise_ns=2.281
       amp_rst_t_fall_ns=1.816
       amp_rst_b_rise_ns=2.2822
       amp_rst_b_fall_ns=1.8171
       amp_rst_skew_on_ns=0.12032
       amp_rst_skew_off_ns=0.1686
       sel_t_rise_ns=1.8824
       sel_t_fall_ns=1.8064
       sel_b_rise_ns=1.9448
       sel_b_fall_ns=1.8437
       sel_skew_on_ns=0.09
       sel_skew_off_ns=0.2177
       rst_t_rise_ns=1.8823
       rst_t_fall_ns=1.8062
       rst_b_rise_ns=1.9651
       rst_b_fall_ns=1.6666
       rst_skew_on_ns=0.1881
       rst_skew_off_ns=0.2089
       sample_t_rise_ns=2.3347
       sample_t_fall_ns=1.9327
       sample_b_rise_ns=2.3364
       sample_b_fall_ns=1.9336
       sample_skew_on_ns=0.1227
       sample_skew_off_ns=0.2207
       skew_ns=0.2207
       drivers_supply_ua=1.0511
     - driver_skew missed: 0.2207 ns (at most 0.2) (binds at every corner)
     - 24
   * - ss_passives_low
     - amp_rst_t_rise_ns=2.2545
       amp_rst_t_fall_ns=2.2488
       amp_rst_b_rise_ns=2.2569
       amp_rst_b_fall_ns=2.2504
       amp_rst_skew_on_ns=0.1061
       amp_rst_skew_off_ns=0.0772
       sel_t_rise_ns=1.8746
       sel_t_fall_ns=2.3169
       sel_b_rise_ns=1.925
       sel_b_fall_ns=2.3901
       sel_skew_on_ns=0.1893
       sel_skew_off_ns=0.0769
       rst_t_rise_ns=1.8745
       rst_t_fall_ns=2.3167
       rst_b_rise_ns=1.9601
       rst_b_fall_ns=2.139
       rst_skew_on_ns=0.0892
       rst_skew_off_ns=0.1191
       sample_t_rise_ns=2.2634
       sample_t_fall_ns=2.4404
       sample_b_rise_ns=2.2667
       sample_b_fall_ns=2.4413
       sample_skew_on_ns=0.1713
       sample_skew_off_ns=0.0905
       skew_ns=0.1893
       drivers_supply_ua=1.0294
     - driver_skew met: 0.1893 ns (at most 0.2) (binds at every corner)
     - 27
   * - ff_passives_high
     - amp_rst_t_rise_ns=1.6905
       amp_rst_t_fall_ns=1.71
       amp_rst_b_rise_ns=1.6924
       amp_rst_b_fall_ns=1.7116
       amp_rst_skew_on_ns=0.12785
       amp_rst_skew_off_ns=0.1524
       sel_t_rise_ns=1.314
       sel_t_fall_ns=1.6458
       sel_b_rise_ns=1.5412
       sel_b_fall_ns=1.8799
       sel_skew_on_ns=0.1978
       sel_skew_off_ns=0.0463
       rst_t_rise_ns=1.3138
       rst_t_fall_ns=1.6456
       rst_b_rise_ns=1.3741
       rst_b_fall_ns=1.5238
       rst_skew_on_ns=0.1129
       rst_skew_off_ns=0.1763
       sample_t_rise_ns=1.6893
       sample_t_fall_ns=1.7952
       sample_b_rise_ns=1.6926
       sample_b_fall_ns=1.7961
       sample_skew_on_ns=0.1821
       sample_skew_off_ns=0.1714
       skew_ns=0.1978
       drivers_supply_ua=1.2281
     - driver_skew met: 0.1978 ns (at most 0.2) (binds at every corner)
     - 25

pixel_transfer (pixel)
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 34 46 6

   * - Corner
     - Figures
     - Rows
     - CPU (s)
   * - ss_1v62_cold
     - ron_kohm=14.473
       pix_start_mv=1.006
       tau_ns=6.3449
       pix_settle_ns=40.546
       pix_err_mv=4.7243e-05
       charge_fc=298.54
     - select_ron met: 14.4734 kOhm (at most 20) (binds at every corner)
     - 5
   * - ss_1v62_hot
     - ron_kohm=7.2904
       pix_start_mv=1.358
       tau_ns=4.0507
       pix_settle_ns=28.04
       pix_err_mv=4.4865e-05
       charge_fc=286.77
     - select_ron met: 7.29036 kOhm (at most 20) (binds at every corner)
     - 5
   * - ss_1v98_cold
     - ron_kohm=27.969
       pix_start_mv=0.913
       tau_ns=9.7401
       pix_settle_ns=59.722
       pix_err_mv=9.5162e-05
       charge_fc=298.83
     - select_ron missed: 27.9691 kOhm (at most 20) (binds at every corner)
     - 6
   * - ss_1v98_hot
     - ron_kohm=8.5302
       pix_start_mv=1.251
       tau_ns=4.5229
       pix_settle_ns=30.302
       pix_err_mv=5.4734e-05
       charge_fc=288.5
     - select_ron met: 8.53018 kOhm (at most 20) (binds at every corner)
     - 7
   * - ff_1v62_hot
     - ron_kohm=4.6701
       pix_start_mv=1.057
       tau_ns=2.9642
       pix_settle_ns=20.706
       pix_err_mv=1.3291e-05
       charge_fc=278.31
     - select_ron met: 4.67014 kOhm (at most 20) (binds at every corner)
     - 7
   * - fs_1v62_cold
     - ron_kohm=4.3376
       pix_start_mv=1.171
       tau_ns=2.7942
       pix_settle_ns=19.458
       pix_err_mv=5.1656e-05
       charge_fc=288.57
     - select_ron met: 4.33764 kOhm (at most 20) (binds at every corner)
     - 7
   * - fs_1v62_hot
     - ron_kohm=4.496
       pix_start_mv=0.289
       tau_ns=2.8838
       pix_settle_ns=20.729
       pix_err_mv=-2.773e-05
       charge_fc=274.96
     - select_ron met: 4.49603 kOhm (at most 20) (binds at every corner)
     - 7
   * - sf_1v62_cold
     - ron_kohm=29.676
       pix_start_mv=0.912
       tau_ns=10.173
       pix_settle_ns=62.467
       pix_err_mv=3.8405e-05
       charge_fc=300.2
     - select_ron missed: 29.6763 kOhm (at most 20) (binds at every corner)
     - 7
   * - sf_1v62_hot
     - ron_kohm=8.3103
       pix_start_mv=1.262
       tau_ns=4.4687
       pix_settle_ns=29.969
       pix_err_mv=-1.6961e-06
       charge_fc=289.83
     - select_ron met: 8.31027 kOhm (at most 20) (binds at every corner)
     - 7
   * - ss_passives_low
     - ron_kohm=7.2904
       pix_start_mv=1.358
       tau_ns=4.0507
       pix_settle_ns=28.04
       pix_err_mv=4.4865e-05
       charge_fc=286.77
     - select_ron met: 7.29036 kOhm (at most 20) (binds at every corner)
     - 7
   * - ff_passives_high
     - ron_kohm=4.6701
       pix_start_mv=1.057
       tau_ns=2.9642
       pix_settle_ns=20.706
       pix_err_mv=1.3291e-05
       charge_fc=278.31
     - select_ron met: 4.67014 kOhm (at most 20) (binds at every corner)
     - 6

bias_sweep (bias)
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 34 46 6

   * - Corner
     - Figures
     - Rows
     - CPU (s)
   * - ss_1v62_cold
     - crossings=1
       ibias_ua=10.89
       ibuf_ua=10.873
       iloop_ua=5.4416
       swept_from_ua=2.8438e-06
       swept_to_ua=87.935
     - bias_one_crossing met: 1 (at least 1, at most 1) (binds at every corner)
     - 3
   * - ss_1v62_hot
     - crossings=1
       ibias_ua=10.326
       ibuf_ua=10.31
       iloop_ua=5.1109
       swept_from_ua=0.0001017
       swept_to_ua=88.954
     - bias_one_crossing met: 1 (at least 1, at most 1) (binds at every corner)
     - 3
   * - ss_1v98_cold
     - crossings=1
       ibias_ua=12.44
       ibuf_ua=12.423
       iloop_ua=6.131
       swept_from_ua=3.5506e-06
       swept_to_ua=89.237
     - bias_one_crossing met: 1 (at least 1, at most 1) (binds at every corner)
     - 3
   * - ss_1v98_hot
     - crossings=1
       ibias_ua=11.383
       ibuf_ua=11.368
       iloop_ua=5.5737
       swept_from_ua=0.00010815
       swept_to_ua=91.137
     - bias_one_crossing met: 1 (at least 1, at most 1) (binds at every corner)
     - 3
   * - ff_1v62_hot
     - crossings=1
       ibias_ua=10.284
       ibuf_ua=10.269
       iloop_ua=5.0423
       swept_from_ua=0.0041882
       swept_to_ua=121
     - bias_one_crossing met: 1 (at least 1, at most 1) (binds at every corner)
     - 3
   * - fs_1v62_cold
     - crossings=1
       ibias_ua=11.685
       ibuf_ua=11.668
       iloop_ua=5.7973
       swept_from_ua=6.9519e-06
       swept_to_ua=141.62
     - bias_one_crossing met: 1 (at least 1, at most 1) (binds at every corner)
     - 3
   * - fs_1v62_hot
     - crossings=1
       ibias_ua=11.057
       ibuf_ua=11.041
       iloop_ua=5.4138
       swept_from_ua=0.013761
       swept_to_ua=125.96
     - bias_one_crossing met: 1 (at least 1, at most 1) (binds at every corner)
     - 3
   * - sf_1v62_cold
     - crossings=1
       ibias_ua=10.188
       ibuf_ua=10.172
       iloop_ua=5.0888
       swept_from_ua=2.9255e-06
       swept_to_ua=76.606
     - bias_one_crossing met: 1 (at least 1, at most 1) (binds at every corner)
     - 3
   * - sf_1v62_hot
     - crossings=1
       ibias_ua=9.6132
       ibuf_ua=9.5984
       iloop_ua=4.7552
       swept_from_ua=3.1269e-05
       swept_to_ua=81.286
     - bias_one_crossing met: 1 (at least 1, at most 1) (binds at every corner)
     - 3
   * - ss_passives_low
     - crossings=1
       ibias_ua=10.326
       ibuf_ua=10.31
       iloop_ua=5.1109
       swept_from_ua=0.0001017
       swept_to_ua=88.954
     - bias_one_crossing met: 1 (at least 1, at most 1) (binds at every corner)
     - 3
   * - ff_passives_high
     - crossings=1
       ibias_ua=10.284
       ibuf_ua=10.269
       iloop_ua=5.0423
       swept_from_ua=0.0041882
       swept_to_ua=121
     - bias_one_crossing met: 1 (at least 1, at most 1) (binds at every corner)
     - 3

buffer_dc (buffer)
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 34 46 6

   * - Corner
     - Figures
     - Rows
     - CPU (s)
   * - ss_1v62_cold
     - offset_mv=-0.019399
       follow_err_mv=0.018988
       follow_err_10u_mv=0.0046088
       ibuf_ua=201.83
     - buffer_follow met: 0.018988 mV (at most 0.3) (binds at every corner)
     - 30
   * - ss_1v62_hot
     - offset_mv=-0.14647
       follow_err_mv=0.017733
       follow_err_10u_mv=0.013958
       ibuf_ua=189.23
     - buffer_follow met: 0.0177325 mV (at most 0.3) (binds at every corner)
     - 26
   * - ss_1v98_cold
     - offset_mv=-0.15677
       follow_err_mv=0.019161
       follow_err_10u_mv=0.01305
       ibuf_ua=214.48
     - buffer_follow met: 0.0191609 mV (at most 0.3) (binds at every corner)
     - 39
   * - ss_1v98_hot
     - offset_mv=-0.24518
       follow_err_mv=0.01515
       follow_err_10u_mv=0.010682
       ibuf_ua=197.9
     - buffer_follow met: 0.0151499 mV (at most 0.3) (binds at every corner)
     - 36
   * - ff_1v62_hot
     - offset_mv=-0.34118
       follow_err_mv=0.024368
       follow_err_10u_mv=0.020133
       ibuf_ua=196.15
     - buffer_follow met: 0.0243675 mV (at most 0.3) (binds at every corner)
     - 33
   * - fs_1v62_cold
     - offset_mv=-0.10516
       follow_err_mv=0.017392
       follow_err_10u_mv=0.012439
       ibuf_ua=212.68
     - buffer_follow met: 0.0173919 mV (at most 0.3) (binds at every corner)
     - 31
   * - fs_1v62_hot
     - offset_mv=-0.56628
       follow_err_mv=0.028497
       follow_err_10u_mv=0.0267
       ibuf_ua=196.8
     - buffer_follow met: 0.028497 mV (at most 0.3) (binds at every corner)
     - 39
   * - sf_1v62_cold
     - offset_mv=-0.018601
       follow_err_mv=0.052306
       follow_err_10u_mv=0.0043291
       ibuf_ua=200.26
     - buffer_follow met: 0.052306 mV (at most 0.3) (binds at every corner)
     - 29
   * - sf_1v62_hot
     - offset_mv=-0.15511
       follow_err_mv=0.023595
       follow_err_10u_mv=0.019567
       ibuf_ua=188.24
     - buffer_follow met: 0.0235955 mV (at most 0.3) (binds at every corner)
     - 25
   * - ss_passives_low
     - offset_mv=-0.14647
       follow_err_mv=0.017733
       follow_err_10u_mv=0.013958
       ibuf_ua=189.23
     - buffer_follow met: 0.0177325 mV (at most 0.3) (binds at every corner)
     - 26
   * - ff_passives_high
     - offset_mv=-0.34118
       follow_err_mv=0.024368
       follow_err_10u_mv=0.020133
       ibuf_ua=196.15
     - buffer_follow met: 0.0243675 mV (at most 0.3) (binds at every corner)
     - 36

pixel_cint (pixel)
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 34 46 6

   * - Corner
     - Figures
     - Rows
     - CPU (s)
   * - ss_1v62_cold
     - cint_0v9_pf=0.48049
       cint_1v5_pf=0.51148
       cint_pf=0.50275
       pix_leak_pa=2.315
       itest_na=19.559
       vtest_v=0.54878
       det_v=0.3648
     - cint met: 0.502747 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - ss_1v62_hot
     - cint_0v9_pf=0.48088
       cint_1v5_pf=0.50681
       cint_pf=0.49711
       pix_leak_pa=29.99
       itest_na=20.08
       vtest_v=0.43023
       det_v=0.46328
     - cint met: 0.497115 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - ss_1v98_cold
     - cint_0v9_pf=0.4109
       cint_1v5_pf=0.5107
       cint_pf=0.49803
       pix_leak_pa=1.235
       itest_na=19.558
       vtest_v=0.54878
       det_v=0.3648
     - cint met: 0.498034 pF (at least 0.475, at most 0.525) (binds at tt)
     - 3
   * - ss_1v98_hot
     - cint_0v9_pf=0.48026
       cint_1v5_pf=0.50591
       cint_pf=0.4964
       pix_leak_pa=5.0404
       itest_na=20.055
       vtest_v=0.43023
       det_v=0.46328
     - cint met: 0.496404 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - ff_1v62_hot
     - cint_0v9_pf=0.48335
       cint_1v5_pf=0.50622
       cint_pf=0.49794
       pix_leak_pa=2097.7
       itest_na=22.244
       vtest_v=0.39815
       det_v=0.49978
     - cint met: 0.497943 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - fs_1v62_cold
     - cint_0v9_pf=0.48802
       cint_1v5_pf=0.51073
       cint_pf=0.50257
       pix_leak_pa=2.5197
       itest_na=19.5
       vtest_v=0.56059
       det_v=0.35317
     - cint met: 0.502571 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - fs_1v62_hot
     - cint_0v9_pf=0.47959
       cint_1v5_pf=0.51728
       cint_pf=0.49682
       pix_leak_pa=7012.6
       itest_na=26.982
       vtest_v=0.44177
       det_v=0.45141
     - cint met: 0.496818 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - sf_1v62_cold
     - cint_0v9_pf=0.41562
       cint_1v5_pf=0.51231
       cint_pf=0.50017
       pix_leak_pa=2.41
       itest_na=19.778
       vtest_v=0.50527
       det_v=0.41347
     - cint met: 0.500166 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - sf_1v62_hot
     - cint_0v9_pf=0.48446
       cint_1v5_pf=0.50776
       cint_pf=0.49879
       pix_leak_pa=15.645
       itest_na=20.217
       vtest_v=0.38663
       det_v=0.51174
     - cint met: 0.498794 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - ss_passives_low
     - cint_0v9_pf=0.48088
       cint_1v5_pf=0.50681
       cint_pf=0.49711
       pix_leak_pa=29.99
       itest_na=20.08
       vtest_v=0.43023
       det_v=0.46328
     - cint met: 0.497115 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - ff_passives_high
     - cint_0v9_pf=0.48335
       cint_1v5_pf=0.50622
       cint_pf=0.49794
       pix_leak_pa=2097.7
       itest_na=22.244
       vtest_v=0.39815
       det_v=0.49978
     - cint met: 0.497943 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2

ota_op (charge amplifier)
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 34 46 6

   * - Corner
     - Figures
     - Rows
     - CPU (s)
   * - ss_1v62_cold
     - gm_us=1068.8
       gm_id=26.048
       cin_ff=40.507
       itotal_ua=144.75
       dcgain_018_db=59.292
       dcgain_03_db=69.951
       dcgain_06_db=72.705
       dcgain_09_db=71.007
     - ota_gm met: 1068.84 uS (at least 750) (binds at tt, ss_hot)
       ota_cin missed: 40.5068 fF (at most 40) (binds at tt, ss_hot)
     - 2
   * - ss_1v62_hot
     - gm_us=817.9
       gm_id=19.1
       cin_ff=37.288
       itotal_ua=151.68
       dcgain_018_db=45.862
       dcgain_03_db=67.24
       dcgain_06_db=72.267
       dcgain_09_db=60.053
     - ota_gm met: 817.9 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 37.2885 fF (at most 40) (binds at tt, ss_hot)
     - 2
   * - ss_1v98_cold
     - gm_us=1068.8
       gm_id=26.035
       cin_ff=40.423
       itotal_ua=154.49
       dcgain_018_db=55.737
       dcgain_03_db=67.527
       dcgain_06_db=71.539
       dcgain_09_db=72.129
     - ota_gm met: 1068.81 uS (at least 750) (binds at tt, ss_hot)
       ota_cin missed: 40.4232 fF (at most 40) (binds at tt, ss_hot)
     - 2
   * - ss_1v98_hot
     - gm_us=817.73
       gm_id=19.092
       cin_ff=37.242
       itotal_ua=157.99
       dcgain_018_db=43.014
       dcgain_03_db=65.101
       dcgain_06_db=72.04
       dcgain_09_db=72.573
     - ota_gm met: 817.728 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 37.2424 fF (at most 40) (binds at tt, ss_hot)
     - 3
   * - ff_1v62_hot
     - gm_us=818.68
       gm_id=18.958
       cin_ff=35.483
       itotal_ua=154.71
       dcgain_018_db=45.277
       dcgain_03_db=66.134
       dcgain_06_db=70.984
       dcgain_09_db=57.163
     - ota_gm met: 818.678 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 35.4831 fF (at most 40) (binds at tt, ss_hot)
     - 2
   * - fs_1v62_cold
     - gm_us=1060.3
       gm_id=26.021
       cin_ff=39.379
       itotal_ua=146.47
       dcgain_018_db=57.326
       dcgain_03_db=68.254
       dcgain_06_db=71.608
       dcgain_09_db=68.512
     - ota_gm met: 1060.34 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 39.3793 fF (at most 40) (binds at tt, ss_hot)
     - 3
   * - fs_1v62_hot
     - gm_us=809.07
       gm_id=18.98
       cin_ff=36.39
       itotal_ua=153.53
       dcgain_018_db=44.086
       dcgain_03_db=65.484
       dcgain_06_db=70.714
       dcgain_09_db=54.775
     - ota_gm met: 809.072 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 36.3896 fF (at most 40) (binds at tt, ss_hot)
     - 2
   * - sf_1v62_cold
     - gm_us=1091.3
       gm_id=26.088
       cin_ff=39.656
       itotal_ua=146.75
       dcgain_018_db=60.588
       dcgain_03_db=70.58
       dcgain_06_db=72.868
       dcgain_09_db=71.296
     - ota_gm met: 1091.35 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 39.6557 fF (at most 40) (binds at tt, ss_hot)
     - 2
   * - sf_1v62_hot
     - gm_us=828.83
       gm_id=19.11
       cin_ff=36.601
       itotal_ua=152.73
       dcgain_018_db=46.815
       dcgain_03_db=67.635
       dcgain_06_db=72.203
       dcgain_09_db=61.794
     - ota_gm met: 828.829 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 36.6012 fF (at most 40) (binds at tt, ss_hot)
     - 2
   * - ss_passives_low
     - gm_us=817.9
       gm_id=19.1
       cin_ff=37.288
       itotal_ua=151.68
       dcgain_018_db=45.862
       dcgain_03_db=67.24
       dcgain_06_db=72.267
       dcgain_09_db=60.053
     - ota_gm met: 817.9 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 37.2885 fF (at most 40) (binds at tt, ss_hot)
     - 3
   * - ff_passives_high
     - gm_us=818.68
       gm_id=18.958
       cin_ff=35.483
       itotal_ua=154.71
       dcgain_018_db=45.277
       dcgain_03_db=66.134
       dcgain_06_db=70.984
       dcgain_09_db=57.163
     - ota_gm met: 818.678 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 35.4831 fF (at most 40) (binds at tt, ss_hot)
     - 2

rstsw_ron (reset switch)
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 34 46 6

   * - Corner
     - Figures
     - Rows
     - CPU (s)
   * - ss_1v62_cold
     - ron_kohm=2.479
       qinj_fc=-1.5252
     - reset_switch_ron met: 2.47897 kOhm (at most 5) (binds at every corner)
     - 2
   * - ss_1v62_hot
     - ron_kohm=1.5468
       qinj_fc=1.0224
     - reset_switch_ron met: 1.54683 kOhm (at most 5) (binds at every corner)
     - 2
   * - ss_1v98_cold
     - ron_kohm=0.36446
       qinj_fc=-3.4174
     - reset_switch_ron met: 0.364463 kOhm (at most 5) (binds at every corner)
     - 2
   * - ss_1v98_hot
     - ron_kohm=0.36237
       qinj_fc=-1.1644
     - reset_switch_ron met: 0.362372 kOhm (at most 5) (binds at every corner)
     - 2
   * - ff_1v62_hot
     - ron_kohm=0.91885
       qinj_fc=3.6642
     - reset_switch_ron met: 0.918851 kOhm (at most 5) (binds at every corner)
     - 2
   * - fs_1v62_cold
     - ron_kohm=1.0242
       qinj_fc=1.8708
     - reset_switch_ron met: 1.02422 kOhm (at most 5) (binds at every corner)
     - 2
   * - fs_1v62_hot
     - ron_kohm=1.0317
       qinj_fc=4.6292
     - reset_switch_ron met: 1.0317 kOhm (at most 5) (binds at every corner)
     - 2
   * - sf_1v62_cold
     - ron_kohm=3.0913
       qinj_fc=-2.1186
     - reset_switch_ron met: 3.09133 kOhm (at most 5) (binds at every corner)
     - 2
   * - sf_1v62_hot
     - ron_kohm=1.2978
       qinj_fc=0.1702
     - reset_switch_ron met: 1.29779 kOhm (at most 5) (binds at every corner)
     - 2
   * - ss_passives_low
     - ron_kohm=1.5468
       qinj_fc=1.0224
     - reset_switch_ron met: 1.54683 kOhm (at most 5) (binds at every corner)
     - 2
   * - ff_passives_high
     - ron_kohm=0.91885
       qinj_fc=3.6642
     - reset_switch_ron met: 0.918851 kOhm (at most 5) (binds at every corner)
     - 2

bus_leak (bus)
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 34 46 6

   * - Corner
     - Figures
     - Rows
     - CPU (s)
   * - ss_1v62_cold
     - bus_leak_na=0.09144
       bus_leak_device_na=9.1442e-05
       bus_cap_pf=1.5229
     - bus_leak met: 9.14416e-05 nA (at most 0.15) (binds at every corner)
     - 2
   * - ss_1v62_hot
     - bus_leak_na=0.12713
       bus_leak_device_na=0.035783
       bus_cap_pf=1.5359
     - bus_leak met: 0.035783 nA (at most 0.15) (binds at every corner)
     - 2
   * - ss_1v98_cold
     - bus_leak_na=0.13716
       bus_leak_device_na=0.00013716
       bus_cap_pf=1.4972
     - bus_leak met: 0.000137161 nA (at most 0.15) (binds at every corner)
     - 2
   * - ss_1v98_hot
     - bus_leak_na=0.17285
       bus_leak_device_na=0.035829
       bus_cap_pf=1.5078
     - bus_leak met: 0.0358286 nA (at most 0.15) (binds at every corner)
     - 2
   * - ff_1v62_hot
     - bus_leak_na=0.12713
       bus_leak_device_na=0.035783
       bus_cap_pf=1.5005
     - bus_leak met: 0.035783 nA (at most 0.15) (binds at every corner)
     - 2
   * - fs_1v62_cold
     - bus_leak_na=0.09144
       bus_leak_device_na=9.1442e-05
       bus_cap_pf=1.4811
     - bus_leak met: 9.14416e-05 nA (at most 0.15) (binds at every corner)
     - 2
   * - fs_1v62_hot
     - bus_leak_na=0.14098
       bus_leak_device_na=0.049629
       bus_cap_pf=1.4922
     - bus_leak met: 0.0496289 nA (at most 0.15) (binds at every corner)
     - 2
   * - sf_1v62_cold
     - bus_leak_na=0.09144
       bus_leak_device_na=9.1442e-05
       bus_cap_pf=1.5308
     - bus_leak met: 9.14416e-05 nA (at most 0.15) (binds at every corner)
     - 2
   * - sf_1v62_hot
     - bus_leak_na=0.12713
       bus_leak_device_na=0.035783
       bus_cap_pf=1.5441
     - bus_leak met: 0.035783 nA (at most 0.15) (binds at every corner)
     - 2
   * - ss_passives_low
     - bus_leak_na=0.12713
       bus_leak_device_na=0.035783
       bus_cap_pf=1.5359
     - bus_leak met: 0.035783 nA (at most 0.15) (binds at every corner)
     - 2
   * - ff_passives_high
     - bus_leak_na=0.12713
       bus_leak_device_na=0.035783
       bus_cap_pf=1.5005
     - bus_leak met: 0.035783 nA (at most 0.15) (binds at every corner)
     - 2

Misses
------

Every row that was missed or that signoff could not read is listed, with the
corners where the row binds in CI.

.. list-table::
   :header-rows: 1
   :widths: 14 16 18 36 16

   * - Bench
     - Corner
     - Row
     - Verdict
     - Row's corners
   * - settle
     - ss_1v98_cold
     - bus_leak_slope
     - not measured: slope_mv_per_us is 0.0004 against at most 0.3 mV/us, so it seems not to be printed in mV/us
     - binds at every corner
   * - settle
     - ss_1v98_hot
     - bus_leak_slope
     - not measured: slope_mv_per_us is 0.0037 against at most 0.3 mV/us, so it seems not to be printed in mV/us
     - binds at every corner
   * - pixel_dark
     - ff_1v62_hot
     - pixel_dark_droop
     - missed: 32.053 mV (at most 1)
     - binds at ff_1v62_hot, fs_1v62_hot
   * - pixel_dark
     - fs_1v62_hot
     - pixel_dark_droop
     - missed: 65.727 mV (at most 1)
     - binds at ff_1v62_hot, fs_1v62_hot
   * - pixel_dark
     - ff_passives_high
     - pixel_dark_droop
     - missed: 32.053 mV (at most 1)
     - binds at ff_1v62_hot, fs_1v62_hot
   * - drivers_edges
     - ss_1v98_cold
     - driver_skew
     - missed: 0.2075 ns (at most 0.2)
     - binds at every corner
   * - drivers_edges
     - fs_1v62_cold
     - driver_skew
     - missed: 0.263 ns (at most 0.2)
     - binds at every corner
   * - drivers_edges
     - fs_1v62_hot
     - driver_skew
     - missed: 0.4337 ns (at most 0.2)
     - binds at every corner
   * - drivers_edges
     - sf_1v62_cold
     - driver_skew
     - missed: 0.4307 ns (at most 0.2)
     - binds at every corner
   * - drivers_edges
     - sf_1v62_hot
     - driver_skew
     - missed: 0.2207 ns (at most 0.2)
     - binds at every corner
   * - pixel_transfer
     - ss_1v98_cold
     - select_ron
     - missed: 27.9691 kOhm (at most 20)
     - binds at every corner
   * - pixel_transfer
     - sf_1v62_cold
     - select_ron
     - missed: 29.6763 kOhm (at most 20)
     - binds at every corner
   * - ota_op
     - ss_1v62_cold
     - ota_cin
     - missed: 40.5068 fF (at most 40)
     - binds at tt, ss_hot
   * - ota_op
     - ss_1v98_cold
     - ota_cin
     - missed: 40.4232 fF (at most 40)
     - binds at tt, ss_hot
