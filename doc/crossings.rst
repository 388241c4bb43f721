.. Written by scripts/crossings.py (make crossings); change the script, not this file.

Corner crossings
================

The column's corners (tt, ss_hot, ss_cold, ff_hot) pair each process with one
supply and temperature. Here we run the shortest bench of every block once at
the other combinations that the supply range (1.62 to 1.98 V) and the
temperature range (-40 to 85 C) allow, and hold its figures to the column's rows.
These runs are not part of CI. A case that fails here is either mended and kept
as a row in ``signoff/wascol_crossings.toml``, which CI runs, or listed in
``signoff/pending``.

The settle bench runs on the extracted core, as every column bench does, and
the block benches on their block's schematic. Each run is ``signoff sim`` of one bench at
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

Started 2026-12-20 22:17 UTC on commit df65b24, 110 runs, 19.3 min of CPU and 9.5 min of wall time with at most 2 runs at once.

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
     - step_mv=-521.25
       settle_ns=98.505
       pix_vg_err_mv=0.0013
       slope_mv_per_us=0.0263
     - settle met: 98.505 ns (at most 250) (binds at every corner)
       settle_fast met: 98.505 ns (at most 150) (stretch)
       pixel_transfer met: 0.0013 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0263 mV/us (at most 0.3) (binds at every corner)
     - 16
   * - ss_1v62_hot
     - step_mv=-482.72
       settle_ns=128.65
       pix_vg_err_mv=0.0003
       slope_mv_per_us=0.0231
     - settle met: 128.648 ns (at most 250) (binds at every corner)
       settle_fast met: 128.648 ns (at most 150) (stretch)
       pixel_transfer met: 0.0003 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0231 mV/us (at most 0.3) (binds at every corner)
     - 12
   * - ss_1v98_cold
     - step_mv=-521.31
       settle_ns=104.62
       pix_vg_err_mv=0
       slope_mv_per_us=0.0612
     - settle met: 104.621 ns (at most 250) (binds at every corner)
       settle_fast met: 104.621 ns (at most 150) (stretch)
       pixel_transfer met: 0 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0612 mV/us (at most 0.3) (binds at every corner)
     - 12
   * - ss_1v98_hot
     - step_mv=-489.77
       settle_ns=119.86
       pix_vg_err_mv=0.0001
       slope_mv_per_us=0.0153
     - settle met: 119.862 ns (at most 250) (binds at every corner)
       settle_fast met: 119.862 ns (at most 150) (stretch)
       pixel_transfer met: 0.0001 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0153 mV/us (at most 0.3) (binds at every corner)
     - 12
   * - ff_1v62_hot
     - step_mv=-565.3
       settle_ns=92.883
       pix_vg_err_mv=0.0001
       slope_mv_per_us=0.0626
     - settle met: 92.8828 ns (at most 250) (binds at every corner)
       settle_fast met: 92.8828 ns (at most 150) (stretch)
       pixel_transfer met: 0.0001 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0626 mV/us (at most 0.3) (binds at every corner)
     - 12
   * - fs_1v62_cold
     - step_mv=-539.03
       settle_ns=116.83
       pix_vg_err_mv=0.0006
       slope_mv_per_us=0.093
     - settle met: 116.832 ns (at most 250) (binds at every corner)
       settle_fast met: 116.832 ns (at most 150) (stretch)
       pixel_transfer met: 0.0006 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.093 mV/us (at most 0.3) (binds at every corner)
     - 15
   * - fs_1v62_hot
     - step_mv=-484.39
       settle_ns=118.13
       pix_vg_err_mv=0.0004
       slope_mv_per_us=0.0132
     - settle met: 118.126 ns (at most 250) (binds at every corner)
       settle_fast met: 118.126 ns (at most 150) (stretch)
       pixel_transfer met: 0.0004 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0132 mV/us (at most 0.3) (binds at every corner)
     - 13
   * - sf_1v62_cold
     - step_mv=-590.44
       settle_ns=125.4
       pix_vg_err_mv=0.0009
       slope_mv_per_us=0.0077
     - settle met: 125.396 ns (at most 250) (binds at every corner)
       settle_fast met: 125.396 ns (at most 150) (stretch)
       pixel_transfer met: 0.0009 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0077 mV/us (at most 0.3) (binds at every corner)
     - 17
   * - sf_1v62_hot
     - step_mv=-553.99
       settle_ns=103.45
       pix_vg_err_mv=0.0004
       slope_mv_per_us=0.028
     - settle met: 103.446 ns (at most 250) (binds at every corner)
       settle_fast met: 103.446 ns (at most 150) (stretch)
       pixel_transfer met: 0.0004 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.028 mV/us (at most 0.3) (binds at every corner)
     - 16
   * - ss_passives_low
     - step_mv=-612.1
       settle_ns=101.23
       pix_vg_err_mv=0.0003
       slope_mv_per_us=0.03
     - settle met: 101.234 ns (at most 250) (binds at every corner)
       settle_fast met: 101.234 ns (at most 150) (stretch)
       pixel_transfer met: 0.0003 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.03 mV/us (at most 0.3) (binds at every corner)
     - 16
   * - ff_passives_high
     - step_mv=-445.8
       settle_ns=117.98
       pix_vg_err_mv=0.0002
       slope_mv_per_us=0.0492
     - settle met: 117.981 ns (at most 250) (binds at every corner)
       settle_fast met: 117.981 ns (at most 150) (stretch)
       pixel_transfer met: 0.0002 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0492 mV/us (at most 0.3) (binds at every corner)
     - 20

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
     - dark_droop_mv=0.002
       dark_leak_na=8e-05
     - pixel_dark_droop met: 0.002 mV (at most 1) (binds at ff_1v62_hot)
     - 3
   * - ss_1v62_hot
     - dark_droop_mv=0.109
       dark_leak_na=0.00436
     - pixel_dark_droop met: 0.109 mV (at most 1) (binds at ff_1v62_hot)
     - 3
   * - ss_1v98_cold
     - dark_droop_mv=0
       dark_leak_na=0
     - pixel_dark_droop met: 0 mV (at most 1) (binds at ff_1v62_hot)
     - 3
   * - ss_1v98_hot
     - dark_droop_mv=0.096
       dark_leak_na=0.00384
     - pixel_dark_droop met: 0.096 mV (at most 1) (binds at ff_1v62_hot)
     - 3
   * - ff_1v62_hot
     - dark_droop_mv=0.887
       dark_leak_na=0.03548
     - pixel_dark_droop met: 0.887 mV (at most 1) (binds at ff_1v62_hot)
     - 3
   * - fs_1v62_cold
     - dark_droop_mv=0
       dark_leak_na=0
     - pixel_dark_droop met: 0 mV (at most 1) (binds at ff_1v62_hot)
     - 3
   * - fs_1v62_hot
     - dark_droop_mv=1.769
       dark_leak_na=0.07076
     - pixel_dark_droop missed: 1.769 mV (at most 1) (binds at ff_1v62_hot)
     - 3
   * - sf_1v62_cold
     - dark_droop_mv=0.002
       dark_leak_na=8e-05
     - pixel_dark_droop met: 0.002 mV (at most 1) (binds at ff_1v62_hot)
     - 3
   * - sf_1v62_hot
     - dark_droop_mv=0.174
       dark_leak_na=0.00696
     - pixel_dark_droop met: 0.174 mV (at most 1) (binds at ff_1v62_hot)
     - 3
   * - ss_passives_low
     - dark_droop_mv=0.109
       dark_leak_na=0.00436
     - pixel_dark_droop met: 0.109 mV (at most 1) (binds at ff_1v62_hot)
     - 3
   * - ff_passives_high
     - dark_droop_mv=0.887
       dark_leak_na=0.03548
     - pixel_dark_droop met: 0.887 mV (at most 1) (binds at ff_1v62_hot)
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
       sel_t_rise_ns=1.6796
       sel_t_fall_ns=1.4518
       sel_b_rise_ns=1.4056
       sel_b_fall_ns=1.2455
       sel_skew_on_ns=0.0447
       sel_skew_off_ns=0.026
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
       drivers_supply_ua=1.0344
     - driver_skew met: 0.1787 ns (at most 0.2) (binds at every corner)
     - 36
   * - ss_1v62_hot
     - amp_rst_t_rise_ns=2.2545
       amp_rst_t_fall_ns=2.2488
       amp_rst_b_rise_ns=2.2569
       amp_rst_b_fall_ns=2.2504
       amp_rst_skew_on_ns=0.1061
       amp_rst_skew_off_ns=0.0772
       sel_t_rise_ns=1.9629
       sel_t_fall_ns=2.4487
       sel_b_rise_ns=1.7471
       sel_b_fall_ns=2.825
       sel_skew_on_ns=0.1603
       sel_skew_off_ns=0.0938
       rst_t_rise_ns=1.8745
       rst_t_fall_ns=2.3167
       rst_b_rise_ns=1.9601
       rst_b_fall_ns=2.1391
       rst_skew_on_ns=0.0892
       rst_skew_off_ns=0.1191
       sample_t_rise_ns=2.2634
       sample_t_fall_ns=2.4404
       sample_b_rise_ns=2.2667
       sample_b_fall_ns=2.4413
       sample_skew_on_ns=0.1713
       sample_skew_off_ns=0.0905
       skew_ns=0.1713
       drivers_supply_ua=1.084
     - driver_skew met: 0.1713 ns (at most 0.2) (binds at every corner)
     - 33
   * - ss_1v98_cold
     - amp_rst_t_rise_ns=1.6318
       amp_rst_t_fall_ns=1.1636
       amp_rst_b_rise_ns=1.6322
       amp_rst_b_fall_ns=1.1661
       amp_rst_skew_on_ns=0.1825
       amp_rst_skew_off_ns=0.1079
       sel_t_rise_ns=1.2602
       sel_t_fall_ns=1.084
       sel_b_rise_ns=1.0639
       sel_b_fall_ns=0.91018
       sel_skew_on_ns=0.1421
       sel_skew_off_ns=0.0511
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
       drivers_supply_ua=1.3204
     - driver_skew missed: 0.2075 ns (at most 0.2) (binds at every corner)
     - 33
   * - ss_1v98_hot
     - amp_rst_t_rise_ns=1.8226
       amp_rst_t_fall_ns=1.7451
       amp_rst_b_rise_ns=1.8235
       amp_rst_b_fall_ns=1.7469
       amp_rst_skew_on_ns=0.01538
       amp_rst_skew_off_ns=0.0063
       sel_t_rise_ns=1.5325
       sel_t_fall_ns=1.8949
       sel_b_rise_ns=1.3139
       sel_b_fall_ns=1.4449
       sel_skew_on_ns=0.0156
       sel_skew_off_ns=0.1455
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
       skew_ns=0.1455
       drivers_supply_ua=1.39
     - driver_skew met: 0.1455 ns (at most 0.2) (binds at every corner)
     - 37
   * - ff_1v62_hot
     - amp_rst_t_rise_ns=1.6905
       amp_rst_t_fall_ns=1.71
       amp_rst_b_rise_ns=1.6924
       amp_rst_b_fall_ns=1.7116
       amp_rst_skew_on_ns=0.12785
       amp_rst_skew_off_ns=0.1524
       sel_t_rise_ns=1.3771
       sel_t_fall_ns=1.7484
       sel_b_rise_ns=1.4839
       sel_b_fall_ns=2.5322
       sel_skew_on_ns=0.4278
       sel_skew_off_ns=0.0923
       rst_t_rise_ns=1.3138
       rst_t_fall_ns=1.6456
       rst_b_rise_ns=1.3741
       rst_b_fall_ns=1.5239
       rst_skew_on_ns=0.1129
       rst_skew_off_ns=0.1763
       sample_t_rise_ns=1.6893
       sample_t_fall_ns=1.7952
       sample_b_rise_ns=1.6926
       sample_b_fall_ns=1.7961
       sample_skew_on_ns=0.1821
       sample_skew_off_ns=0.1714
       skew_ns=0.4278
       drivers_supply_ua=1.2916
     - driver_skew missed: 0.4278 ns (at most 0.2) (binds at every corner)
     - 32
   * - fs_1v62_cold
     - amp_rst_t_rise_ns=1.3601
       amp_rst_t_fall_ns=1.4417
       amp_rst_b_rise_ns=1.3632
       amp_rst_b_fall_ns=1.4439
       amp_rst_skew_on_ns=0.17746
       amp_rst_skew_off_ns=0.263
       sel_t_rise_ns=1.1147
       sel_t_fall_ns=1.3388
       sel_b_rise_ns=1.0419
       sel_b_fall_ns=1.2498
       sel_skew_on_ns=0.2168
       sel_skew_off_ns=0.1296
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
       drivers_supply_ua=1.0585
     - driver_skew missed: 0.263 ns (at most 0.2) (binds at every corner)
     - 37
   * - fs_1v62_hot
     - amp_rst_t_rise_ns=1.7142
       amp_rst_t_fall_ns=2.1138
       amp_rst_b_rise_ns=1.7181
       amp_rst_b_fall_ns=2.1154
       amp_rst_skew_on_ns=0.32719
       amp_rst_skew_off_ns=0.3655
       sel_t_rise_ns=1.4088
       sel_t_fall_ns=2.2001
       sel_b_rise_ns=1.5249
       sel_b_fall_ns=3.0402
       sel_skew_on_ns=0.688
       sel_skew_off_ns=0.1224
       rst_t_rise_ns=1.3428
       rst_t_fall_ns=2.0654
       rst_b_rise_ns=1.4075
       rst_b_fall_ns=1.9145
       rst_skew_on_ns=0.3255
       rst_skew_off_ns=0.4269
       sample_t_rise_ns=1.6861
       sample_t_fall_ns=2.2514
       sample_b_rise_ns=1.692
       sample_b_fall_ns=2.2522
       sample_skew_on_ns=0.4337
       sample_skew_off_ns=0.4331
       skew_ns=0.688
       drivers_supply_ua=1.3534
     - driver_skew missed: 0.688 ns (at most 0.2) (binds at every corner)
     - 39
   * - sf_1v62_cold
     - amp_rst_t_rise_ns=2.1015
       amp_rst_t_fall_ns=1.2247
       amp_rst_b_rise_ns=2.1011
       amp_rst_b_fall_ns=1.2271
       amp_rst_skew_on_ns=0.27834
       amp_rst_skew_off_ns=0.3249
       sel_t_rise_ns=1.7456
       sel_t_fall_ns=1.1473
       sel_b_rise_ns=1.5236
       sel_b_fall_ns=1.0538
       sel_skew_on_ns=0.1886
       sel_skew_off_ns=0.1913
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
       drivers_supply_ua=1.0479
     - driver_skew missed: 0.4307 ns (at most 0.2) (binds at every corner)
     - 38
   * - sf_1v62_hot
     - amp_rst_t_rise_ns=2.281
       amp_rst_t_fall_ns=1.816
       amp_rst_b_rise_ns=2.2822
       amp_rst_b_fall_ns=1.8171
       amp_rst_skew_on_ns=0.12032
       amp_rst_skew_off_ns=0.1686
       sel_t_rise_ns=1.9698
       sel_t_fall_ns=1.9007
       sel_b_rise_ns=1.7737
       sel_b_fall_ns=1.7708
       sel_skew_on_ns=0.0694
       sel_skew_off_ns=0.1859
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
       drivers_supply_ua=1.1008
     - driver_skew missed: 0.2207 ns (at most 0.2) (binds at every corner)
     - 36
   * - ss_passives_low
     - amp_rst_t_rise_ns=2.2545
       amp_rst_t_fall_ns=2.2488
       amp_rst_b_rise_ns=2.2569
       amp_rst_b_fall_ns=2.2504
       amp_rst_skew_on_ns=0.1061
       amp_rst_skew_off_ns=0.0772
       sel_t_rise_ns=1.9629
       sel_t_fall_ns=2.4487
       sel_b_rise_ns=1.7471
       sel_b_fall_ns=2.825
       sel_skew_on_ns=0.1603
       sel_skew_off_ns=0.0938
       rst_t_rise_ns=1.8745
       rst_t_fall_ns=2.3167
       rst_b_rise_ns=1.9601
       rst_b_fall_ns=2.1391
       rst_skew_on_ns=0.0892
       rst_skew_off_ns=0.1191
       sample_t_rise_ns=2.2634
       sample_t_fall_ns=2.4404
       sample_b_rise_ns=2.2667
       sample_b_fall_ns=2.4413
       sample_skew_on_ns=0.1713
       sample_skew_off_ns=0.0905
       skew_ns=0.1713
       drivers_supply_ua=1.084
     - driver_skew met: 0.1713 ns (at most 0.2) (binds at every corner)
     - 31
   * - ff_passives_high
     - amp_rst_t_rise_ns=1.6905
       amp_rst_t_fall_ns=1.71
       amp_rst_b_rise_ns=1.6924
       amp_rst_b_fall_ns=1.7116
       amp_rst_skew_on_ns=0.12785
       amp_rst_skew_off_ns=0.1524
       sel_t_rise_ns=1.3771
       sel_t_fall_ns=1.7484
       sel_b_rise_ns=1.4839
       sel_b_fall_ns=2.5322
       sel_skew_on_ns=0.4278
       sel_skew_off_ns=0.0923
       rst_t_rise_ns=1.3138
       rst_t_fall_ns=1.6456
       rst_b_rise_ns=1.3741
       rst_b_fall_ns=1.5239
       rst_skew_on_ns=0.1129
       rst_skew_off_ns=0.1763
       sample_t_rise_ns=1.6893
       sample_t_fall_ns=1.7952
       sample_b_rise_ns=1.6926
       sample_b_fall_ns=1.7961
       sample_skew_on_ns=0.1821
       sample_skew_off_ns=0.1714
       skew_ns=0.4278
       drivers_supply_ua=1.2916
     - driver_skew missed: 0.4278 ns (at most 0.2) (binds at every corner)
     - 32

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
     - ron_kohm=18.162
       pix_start_mv=1.043
       tau_ns=7.6124
       pix_settle_ns=48.493
       pix_err_mv=-0.00022172
       charge_fc=293.19
     - select_ron met: 18.1617 kOhm (at most 20) (binds at every corner)
     - 5
   * - ss_1v62_hot
     - ron_kohm=8.6896
       pix_start_mv=1.412
       tau_ns=4.9191
       pix_settle_ns=33.649
       pix_err_mv=3.966e-05
       charge_fc=271.56
     - select_ron met: 8.68957 kOhm (at most 20) (binds at every corner)
     - 7
   * - ss_1v98_cold
     - ron_kohm=38.455
       pix_start_mv=0.947
       tau_ns=11.864
       pix_settle_ns=72.449
       pix_err_mv=-0.0013874
       charge_fc=293.2
     - select_ron missed: 38.4545 kOhm (at most 20) (binds at every corner)
     - 7
   * - ss_1v98_hot
     - ron_kohm=10.231
       pix_start_mv=1.297
       tau_ns=5.4517
       pix_settle_ns=36.245
       pix_err_mv=8.193e-05
       charge_fc=275.4
     - select_ron met: 10.2312 kOhm (at most 20) (binds at every corner)
     - 7
   * - ff_1v62_hot
     - ron_kohm=5.5595
       pix_start_mv=1.475
       tau_ns=3.6001
       pix_settle_ns=24.824
       pix_err_mv=4.6389e-05
       charge_fc=250.93
     - select_ron met: 5.55946 kOhm (at most 20) (binds at every corner)
     - 7
   * - fs_1v62_cold
     - ron_kohm=5.1673
       pix_start_mv=1.214
       tau_ns=3.3505
       pix_settle_ns=23.084
       pix_err_mv=-1.0158e-05
       charge_fc=270.35
     - select_ron met: 5.16735 kOhm (at most 20) (binds at every corner)
     - 7
   * - fs_1v62_hot
     - ron_kohm=5.33
       pix_start_mv=1.548
       tau_ns=3.5102
       pix_settle_ns=24.726
       pix_err_mv=6.4039e-05
       charge_fc=243.21
     - select_ron met: 5.33004 kOhm (at most 20) (binds at every corner)
     - 7
   * - sf_1v62_cold
     - ron_kohm=41.18
       pix_start_mv=0.945
       tau_ns=12.414
       pix_settle_ns=75.917
       pix_err_mv=-0.00047397
       charge_fc=295.83
     - select_ron missed: 41.1798 kOhm (at most 20) (binds at every corner)
     - 7
   * - sf_1v62_hot
     - ron_kohm=9.9777
       pix_start_mv=1.31
       tau_ns=5.4043
       pix_settle_ns=36.092
       pix_err_mv=3.1441e-05
       charge_fc=277.63
     - select_ron met: 9.97771 kOhm (at most 20) (binds at every corner)
     - 7
   * - ss_passives_low
     - ron_kohm=8.6896
       pix_start_mv=1.412
       tau_ns=4.9191
       pix_settle_ns=33.649
       pix_err_mv=3.966e-05
       charge_fc=271.56
     - select_ron met: 8.68957 kOhm (at most 20) (binds at every corner)
     - 7
   * - ff_passives_high
     - ron_kohm=5.5595
       pix_start_mv=1.475
       tau_ns=3.6001
       pix_settle_ns=24.824
       pix_err_mv=4.6389e-05
       charge_fc=250.93
     - select_ron met: 5.55946 kOhm (at most 20) (binds at every corner)
     - 7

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
     - 28
   * - ss_1v98_cold
     - offset_mv=-0.15677
       follow_err_mv=0.019161
       follow_err_10u_mv=0.01305
       ibuf_ua=214.48
     - buffer_follow met: 0.0191609 mV (at most 0.3) (binds at every corner)
     - 37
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
     - 35
   * - fs_1v62_cold
     - offset_mv=-0.10516
       follow_err_mv=0.017392
       follow_err_10u_mv=0.012439
       ibuf_ua=212.68
     - buffer_follow met: 0.0173919 mV (at most 0.3) (binds at every corner)
     - 35
   * - fs_1v62_hot
     - offset_mv=-0.56628
       follow_err_mv=0.028497
       follow_err_10u_mv=0.0267
       ibuf_ua=196.8
     - buffer_follow met: 0.028497 mV (at most 0.3) (binds at every corner)
     - 36
   * - sf_1v62_cold
     - offset_mv=-0.018601
       follow_err_mv=0.052306
       follow_err_10u_mv=0.0043291
       ibuf_ua=200.26
     - buffer_follow met: 0.052306 mV (at most 0.3) (binds at every corner)
     - 30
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
     - 31
   * - ff_passives_high
     - offset_mv=-0.34118
       follow_err_mv=0.024368
       follow_err_10u_mv=0.020133
       ibuf_ua=196.15
     - buffer_follow met: 0.0243675 mV (at most 0.3) (binds at every corner)
     - 35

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
     - cint_0v9_pf=0.47599
       cint_1v5_pf=0.51025
       cint_pf=0.49959
       pix_leak_pa=1.8351
       itest_na=19.558
       vtest_v=0.54878
       det_v=0.3648
     - cint met: 0.499588 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - ss_1v62_hot
     - cint_0v9_pf=0.47724
       cint_1v5_pf=0.50694
       cint_pf=0.4952
       pix_leak_pa=46.458
       itest_na=20.097
       vtest_v=0.43023
       det_v=0.46328
     - cint met: 0.495202 pF (at least 0.475, at most 0.525) (binds at tt)
     - 3
   * - ss_1v98_cold
     - cint_0v9_pf=0.41128
       cint_1v5_pf=0.50743
       cint_pf=0.49358
       pix_leak_pa=-0.68498
       itest_na=19.556
       vtest_v=0.54878
       det_v=0.3648
     - cint met: 0.493585 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - ss_1v98_hot
     - cint_0v9_pf=0.47517
       cint_1v5_pf=0.50353
       cint_pf=0.49269
       pix_leak_pa=1.1653
       itest_na=20.051
       vtest_v=0.43023
       det_v=0.46328
     - cint met: 0.492688 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - ff_1v62_hot
     - cint_0v9_pf=0.47826
       cint_1v5_pf=0.50584
       cint_pf=0.49452
       pix_leak_pa=3614.3
       itest_na=23.779
       vtest_v=0.39815
       det_v=0.49978
     - cint met: 0.494522 pF (at least 0.475, at most 0.525) (binds at tt)
     - 3
   * - fs_1v62_cold
     - cint_0v9_pf=0.48132
       cint_1v5_pf=0.50735
       cint_pf=0.49765
       pix_leak_pa=2.2014
       itest_na=19.499
       vtest_v=0.56059
       det_v=0.35317
     - cint met: 0.497654 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - fs_1v62_hot
     - cint_0v9_pf=0.47447
       cint_1v5_pf=0.50492
       cint_pf=0.49258
       pix_leak_pa=13801
       itest_na=33.812
       vtest_v=0.44177
       det_v=0.45141
     - cint met: 0.492576 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - sf_1v62_cold
     - cint_0v9_pf=0.41728
       cint_1v5_pf=0.51147
       cint_pf=0.49753
       pix_leak_pa=1.93
       itest_na=19.778
       vtest_v=0.50527
       det_v=0.41347
     - cint met: 0.497529 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - sf_1v62_hot
     - cint_0v9_pf=0.48083
       cint_1v5_pf=0.50821
       cint_pf=0.49711
       pix_leak_pa=18.518
       itest_na=20.22
       vtest_v=0.38663
       det_v=0.51174
     - cint met: 0.497114 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - ss_passives_low
     - cint_0v9_pf=0.47724
       cint_1v5_pf=0.50694
       cint_pf=0.4952
       pix_leak_pa=46.458
       itest_na=20.097
       vtest_v=0.43023
       det_v=0.46328
     - cint met: 0.495202 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - ff_passives_high
     - cint_0v9_pf=0.47826
       cint_1v5_pf=0.50584
       cint_pf=0.49452
       pix_leak_pa=3614.3
       itest_na=23.779
       vtest_v=0.39815
       det_v=0.49978
     - cint met: 0.494522 pF (at least 0.475, at most 0.525) (binds at tt)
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
     - 3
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
     - 3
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
     - 2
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
     - 3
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
     - 3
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
     - 3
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
     - 3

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
     - bus_leak met: 0.0357832 nA (at most 0.15) (binds at every corner)
     - 2
   * - fs_1v62_cold
     - bus_leak_na=0.09144
       bus_leak_device_na=9.1442e-05
       bus_cap_pf=1.4811
     - bus_leak met: 9.14416e-05 nA (at most 0.15) (binds at every corner)
     - 2
   * - fs_1v62_hot
     - bus_leak_na=0.12715
       bus_leak_device_na=0.035802
       bus_cap_pf=1.4923
     - bus_leak met: 0.0358017 nA (at most 0.15) (binds at every corner)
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
     - bus_leak met: 0.0357832 nA (at most 0.15) (binds at every corner)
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
   * - pixel_dark
     - fs_1v62_hot
     - pixel_dark_droop
     - missed: 1.769 mV (at most 1)
     - binds at ff_1v62_hot
   * - drivers_edges
     - ss_1v98_cold
     - driver_skew
     - missed: 0.2075 ns (at most 0.2)
     - binds at every corner
   * - drivers_edges
     - ff_1v62_hot
     - driver_skew
     - missed: 0.4278 ns (at most 0.2)
     - binds at every corner
   * - drivers_edges
     - fs_1v62_cold
     - driver_skew
     - missed: 0.263 ns (at most 0.2)
     - binds at every corner
   * - drivers_edges
     - fs_1v62_hot
     - driver_skew
     - missed: 0.688 ns (at most 0.2)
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
   * - drivers_edges
     - ff_passives_high
     - driver_skew
     - missed: 0.4278 ns (at most 0.2)
     - binds at every corner
   * - pixel_transfer
     - ss_1v98_cold
     - select_ron
     - missed: 38.4545 kOhm (at most 20)
     - binds at every corner
   * - pixel_transfer
     - sf_1v62_cold
     - select_ron
     - missed: 41.1798 kOhm (at most 20)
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
