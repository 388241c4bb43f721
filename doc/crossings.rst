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

Started 2026-12-21 10:05 UTC on commit c9dc279, 110 runs, 17.8 min of CPU and 12.1 min of wall time with at most 2 runs at once.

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
     - step_mv=-531.28
       settle_ns=127.27
       pix_vg_err_mv=0.0003
       slope_mv_per_us=0.0509
     - settle met: 127.274 ns (at most 250) (binds at every corner)
       settle_fast met: 127.274 ns (at most 150) (stretch)
       pixel_transfer met: 0.0003 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0509 mV/us (at most 0.3) (binds at every corner)
       pixel_transfer_cold met: 0.0003 mV (at most 0.6) (binds at ss_1v98_cold, sf_1v62_cold)
     - 20
   * - ss_1v62_hot
     - step_mv=-537.03
       settle_ns=150.85
       pix_vg_err_mv=0.0008
       slope_mv_per_us=0.0054
     - settle met: 150.846 ns (at most 250) (binds at every corner)
       settle_fast missed: 150.846 ns (at most 150) (stretch)
       pixel_transfer met: 0.0008 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0054 mV/us (at most 0.3) (binds at every corner)
       pixel_transfer_cold met: 0.0008 mV (at most 0.6) (binds at ss_1v98_cold, sf_1v62_cold)
     - 23
   * - ss_1v98_cold
     - step_mv=-528.77
       settle_ns=107.74
       pix_vg_err_mv=0
       slope_mv_per_us=0.0519
     - settle met: 107.739 ns (at most 250) (binds at every corner)
       settle_fast met: 107.739 ns (at most 150) (stretch)
       pixel_transfer met: 0 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0519 mV/us (at most 0.3) (binds at every corner)
       pixel_transfer_cold met: 0 mV (at most 0.6) (binds at ss_1v98_cold, sf_1v62_cold)
     - 31
   * - ss_1v98_hot
     - step_mv=-531.84
       settle_ns=118.65
       pix_vg_err_mv=0.0002
       slope_mv_per_us=0.0624
     - settle met: 118.653 ns (at most 250) (binds at every corner)
       settle_fast met: 118.653 ns (at most 150) (stretch)
       pixel_transfer met: 0.0002 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0624 mV/us (at most 0.3) (binds at every corner)
       pixel_transfer_cold met: 0.0002 mV (at most 0.6) (binds at ss_1v98_cold, sf_1v62_cold)
     - 32
   * - ff_1v62_hot
     - step_mv=-693.08
       settle_ns=193.65
       pix_vg_err_mv=0.001
       slope_mv_per_us=0.0709
     - settle met: 193.654 ns (at most 250) (binds at every corner)
       settle_fast missed: 193.654 ns (at most 150) (stretch)
       pixel_transfer met: 0.001 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0709 mV/us (at most 0.3) (binds at every corner)
       pixel_transfer_cold met: 0.001 mV (at most 0.6) (binds at ss_1v98_cold, sf_1v62_cold)
     - 21
   * - fs_1v62_cold
     - step_mv=-606.55
       settle_ns=140.34
       pix_vg_err_mv=0
       slope_mv_per_us=0.019
     - settle met: 140.345 ns (at most 250) (binds at every corner)
       settle_fast met: 140.345 ns (at most 150) (stretch)
       pixel_transfer met: 0 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.019 mV/us (at most 0.3) (binds at every corner)
       pixel_transfer_cold met: 0 mV (at most 0.6) (binds at ss_1v98_cold, sf_1v62_cold)
     - 22
   * - fs_1v62_hot
     - step_mv=-617.75
       settle_ns=166.5
       pix_vg_err_mv=0
       slope_mv_per_us=0.1072
     - settle met: 166.499 ns (at most 250) (binds at every corner)
       settle_fast missed: 166.499 ns (at most 150) (stretch)
       pixel_transfer met: 0 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.1072 mV/us (at most 0.3) (binds at every corner)
       pixel_transfer_cold met: 0 mV (at most 0.6) (binds at ss_1v98_cold, sf_1v62_cold)
     - 26
   * - sf_1v62_cold
     - step_mv=-597.23
       settle_ns=161.28
       pix_vg_err_mv=0.002
       slope_mv_per_us=0.0644
     - settle met: 161.28 ns (at most 250) (binds at every corner)
       settle_fast missed: 161.28 ns (at most 150) (stretch)
       pixel_transfer met: 0.002 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0644 mV/us (at most 0.3) (binds at every corner)
       pixel_transfer_cold met: 0.002 mV (at most 0.6) (binds at ss_1v98_cold, sf_1v62_cold)
     - 26
   * - sf_1v62_hot
     - step_mv=-600.7
       settle_ns=181.49
       pix_vg_err_mv=0.0018
       slope_mv_per_us=0.0128
     - settle met: 181.494 ns (at most 250) (binds at every corner)
       settle_fast missed: 181.494 ns (at most 150) (stretch)
       pixel_transfer met: 0.0018 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0128 mV/us (at most 0.3) (binds at every corner)
       pixel_transfer_cold met: 0.0018 mV (at most 0.6) (binds at ss_1v98_cold, sf_1v62_cold)
     - 24
   * - ss_passives_low
     - step_mv=-680.24
       settle_ns=156.64
       pix_vg_err_mv=0.0001
       slope_mv_per_us=0.0077
     - settle met: 156.643 ns (at most 250) (binds at every corner)
       settle_fast missed: 156.643 ns (at most 150) (stretch)
       pixel_transfer met: 0.0001 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0077 mV/us (at most 0.3) (binds at every corner)
       pixel_transfer_cold met: 0.0001 mV (at most 0.6) (binds at ss_1v98_cold, sf_1v62_cold)
     - 23
   * - ff_passives_high
     - step_mv=-547.45
       settle_ns=134.62
       pix_vg_err_mv=0.001
       slope_mv_per_us=0.0285
     - settle met: 134.622 ns (at most 250) (binds at every corner)
       settle_fast met: 134.622 ns (at most 150) (stretch)
       pixel_transfer met: 0.001 mV (at most 0.6) (binds at every corner)
       bus_leak_slope met: 0.0285 mV/us (at most 0.3) (binds at every corner)
       pixel_transfer_cold met: 0.001 mV (at most 0.6) (binds at ss_1v98_cold, sf_1v62_cold)
     - 21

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
     - dark_droop_mv=0
       dark_leak_na=0
     - pixel_dark_droop met: 0 mV (at most 1) (binds at ff_1v62_hot)
       pixel_dark_droop_fs met: 0 mV (at most 1) (binds at fs_1v62_hot)
     - 3
   * - ss_1v62_hot
     - dark_droop_mv=0.103
       dark_leak_na=0.00412
     - pixel_dark_droop met: 0.103 mV (at most 1) (binds at ff_1v62_hot)
       pixel_dark_droop_fs met: 0.103 mV (at most 1) (binds at fs_1v62_hot)
     - 4
   * - ss_1v98_cold
     - dark_droop_mv=0
       dark_leak_na=0
     - pixel_dark_droop met: 0 mV (at most 1) (binds at ff_1v62_hot)
       pixel_dark_droop_fs met: 0 mV (at most 1) (binds at fs_1v62_hot)
     - 4
   * - ss_1v98_hot
     - dark_droop_mv=0.097
       dark_leak_na=0.00388
     - pixel_dark_droop met: 0.097 mV (at most 1) (binds at ff_1v62_hot)
       pixel_dark_droop_fs met: 0.097 mV (at most 1) (binds at fs_1v62_hot)
     - 4
   * - ff_1v62_hot
     - dark_droop_mv=0.485
       dark_leak_na=0.0194
     - pixel_dark_droop met: 0.485 mV (at most 1) (binds at ff_1v62_hot)
       pixel_dark_droop_fs met: 0.485 mV (at most 1) (binds at fs_1v62_hot)
     - 4
   * - fs_1v62_cold
     - dark_droop_mv=0
       dark_leak_na=0
     - pixel_dark_droop met: 0 mV (at most 1) (binds at ff_1v62_hot)
       pixel_dark_droop_fs met: 0 mV (at most 1) (binds at fs_1v62_hot)
     - 4
   * - fs_1v62_hot
     - dark_droop_mv=0.988
       dark_leak_na=0.03952
     - pixel_dark_droop met: 0.988 mV (at most 1) (binds at ff_1v62_hot)
       pixel_dark_droop_fs met: 0.988 mV (at most 1) (binds at fs_1v62_hot)
     - 4
   * - sf_1v62_cold
     - dark_droop_mv=0.001
       dark_leak_na=4e-05
     - pixel_dark_droop met: 0.001 mV (at most 1) (binds at ff_1v62_hot)
       pixel_dark_droop_fs met: 0.001 mV (at most 1) (binds at fs_1v62_hot)
     - 4
   * - sf_1v62_hot
     - dark_droop_mv=0.174
       dark_leak_na=0.00696
     - pixel_dark_droop met: 0.174 mV (at most 1) (binds at ff_1v62_hot)
       pixel_dark_droop_fs met: 0.174 mV (at most 1) (binds at fs_1v62_hot)
     - 4
   * - ss_passives_low
     - dark_droop_mv=0.103
       dark_leak_na=0.00412
     - pixel_dark_droop met: 0.103 mV (at most 1) (binds at ff_1v62_hot)
       pixel_dark_droop_fs met: 0.103 mV (at most 1) (binds at fs_1v62_hot)
     - 3
   * - ff_passives_high
     - dark_droop_mv=0.485
       dark_leak_na=0.0194
     - pixel_dark_droop met: 0.485 mV (at most 1) (binds at ff_1v62_hot)
       pixel_dark_droop_fs met: 0.485 mV (at most 1) (binds at fs_1v62_hot)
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
     - amp_rst_t_rise_ns=1.4832
       amp_rst_t_fall_ns=1.0686
       amp_rst_b_rise_ns=1.3877
       amp_rst_b_fall_ns=0.99647
       amp_rst_skew_on_ns=0.04333
       amp_rst_skew_off_ns=0.1183
       sel_t_rise_ns=0.51077
       sel_t_fall_ns=0.48922
       sel_b_rise_ns=0.53628
       sel_b_fall_ns=0.50036
       sel_skew_on_ns=0.0276
       sel_skew_off_ns=0.0196
       rst_t_rise_ns=1.7796
       rst_t_fall_ns=1.427
       rst_b_rise_ns=1.7464
       rst_b_fall_ns=1.4022
       rst_skew_on_ns=0.0501
       rst_skew_off_ns=0.0169
       sample_t_rise_ns=0.61665
       sample_t_fall_ns=0.55826
       sample_b_rise_ns=0.60194
       sample_b_fall_ns=0.54734
       sample_skew_on_ns=0.0227
       sample_skew_off_ns=0.0245
       skew_ns=0.1183
       drivers_supply_ua=1.5024
     - driver_skew met: 0.1183 ns (at most 0.2) (binds at every corner)
       driver_skew_crossings met: 0.1183 ns (at most 0.2) (binds at every corner)
     - 16
   * - ss_1v62_hot
     - amp_rst_t_rise_ns=1.8478
       amp_rst_t_fall_ns=1.6345
       amp_rst_b_rise_ns=1.7443
       amp_rst_b_fall_ns=1.6655
       amp_rst_skew_on_ns=0.05837
       amp_rst_skew_off_ns=0.0643
       sel_t_rise_ns=0.70482
       sel_t_fall_ns=0.73196
       sel_b_rise_ns=0.70178
       sel_b_fall_ns=1.0697
       sel_skew_on_ns=0.0078
       sel_skew_off_ns=0.0898
       rst_t_rise_ns=2.1956
       rst_t_fall_ns=2.3314
       rst_b_rise_ns=2.155
       rst_b_fall_ns=2.2941
       rst_skew_on_ns=0.0084
       rst_skew_off_ns=0.0396
       sample_t_rise_ns=0.81947
       sample_t_fall_ns=0.85939
       sample_b_rise_ns=0.77786
       sample_b_fall_ns=0.85158
       sample_skew_on_ns=0.0058
       sample_skew_off_ns=0.0746
       skew_ns=0.0898
       drivers_supply_ua=1.7293
     - driver_skew met: 0.0898 ns (at most 0.2) (binds at every corner)
       driver_skew_crossings met: 0.0898 ns (at most 0.2) (binds at every corner)
     - 15
   * - ss_1v98_cold
     - amp_rst_t_rise_ns=1.2256
       amp_rst_t_fall_ns=0.83643
       amp_rst_b_rise_ns=1.0721
       amp_rst_b_fall_ns=0.76073
       amp_rst_skew_on_ns=0.037
       amp_rst_skew_off_ns=0.167
       sel_t_rise_ns=0.49925
       sel_t_fall_ns=0.43542
       sel_b_rise_ns=0.43305
       sel_b_fall_ns=0.42291
       sel_skew_on_ns=0.0579
       sel_skew_off_ns=0.0385
       rst_t_rise_ns=1.372
       rst_t_fall_ns=1.1074
       rst_b_rise_ns=1.3285
       rst_b_fall_ns=1.089
       rst_skew_on_ns=0.0322
       rst_skew_off_ns=0.0069
       sample_t_rise_ns=0.58124
       sample_t_fall_ns=0.47856
       sample_b_rise_ns=0.51089
       sample_b_fall_ns=0.45798
       sample_skew_on_ns=0.0354
       sample_skew_off_ns=0.0466
       skew_ns=0.167
       drivers_supply_ua=2.0333
     - driver_skew met: 0.167 ns (at most 0.2) (binds at every corner)
       driver_skew_crossings met: 0.167 ns (at most 0.2) (binds at every corner)
     - 16
   * - ss_1v98_hot
     - amp_rst_t_rise_ns=1.5684
       amp_rst_t_fall_ns=1.327
       amp_rst_b_rise_ns=1.3438
       amp_rst_b_fall_ns=1.2456
       amp_rst_skew_on_ns=0.03431
       amp_rst_skew_off_ns=0.1625
       sel_t_rise_ns=0.66283
       sel_t_fall_ns=0.6657
       sel_b_rise_ns=0.51657
       sel_b_fall_ns=0.62017
       sel_skew_on_ns=0.1304
       sel_skew_off_ns=0.0145
       rst_t_rise_ns=1.7496
       rst_t_fall_ns=1.8659
       rst_b_rise_ns=1.6896
       rst_b_fall_ns=1.8254
       rst_skew_on_ns=0.0102
       rst_skew_off_ns=0.05
       sample_t_rise_ns=0.74643
       sample_t_fall_ns=0.73393
       sample_b_rise_ns=0.60593
       sample_b_fall_ns=0.67331
       sample_skew_on_ns=0.0748
       sample_skew_off_ns=0.0042
       skew_ns=0.1625
       drivers_supply_ua=2.2472
     - driver_skew met: 0.1625 ns (at most 0.2) (binds at every corner)
       driver_skew_crossings met: 0.1625 ns (at most 0.2) (binds at every corner)
     - 14
   * - ff_1v62_hot
     - amp_rst_t_rise_ns=1.4612
       amp_rst_t_fall_ns=1.3129
       amp_rst_b_rise_ns=1.4266
       amp_rst_b_fall_ns=1.475
       amp_rst_skew_on_ns=0.04544
       amp_rst_skew_off_ns=0.0181
       sel_t_rise_ns=0.63085
       sel_t_fall_ns=0.64496
       sel_b_rise_ns=0.66567
       sel_b_fall_ns=1.0566
       sel_skew_on_ns=0.0178
       sel_skew_off_ns=0.1678
       rst_t_rise_ns=1.5995
       rst_t_fall_ns=1.6967
       rst_b_rise_ns=1.5662
       rst_b_fall_ns=1.6663
       rst_skew_on_ns=0.0001
       rst_skew_off_ns=0.0369
       sample_t_rise_ns=0.70762
       sample_t_fall_ns=0.77476
       sample_b_rise_ns=0.71333
       sample_b_fall_ns=0.82185
       sample_skew_on_ns=0.0541
       sample_skew_off_ns=0.1688
       skew_ns=0.1688
       drivers_supply_ua=2.4359
     - driver_skew met: 0.1688 ns (at most 0.2) (binds at every corner)
       driver_skew_crossings met: 0.1688 ns (at most 0.2) (binds at every corner)
     - 16
   * - fs_1v62_cold
     - amp_rst_t_rise_ns=1.0782
       amp_rst_t_fall_ns=0.99335
       amp_rst_b_rise_ns=1.036
       amp_rst_b_fall_ns=1.027
       amp_rst_skew_on_ns=0.0445
       amp_rst_skew_off_ns=0.0225
       sel_t_rise_ns=0.42122
       sel_t_fall_ns=0.47494
       sel_b_rise_ns=0.43598
       sel_b_fall_ns=0.50803
       sel_skew_on_ns=0.0715
       sel_skew_off_ns=0.1446
       rst_t_rise_ns=1.2455
       rst_t_fall_ns=1.2979
       rst_b_rise_ns=1.2236
       rst_b_fall_ns=1.2769
       rst_skew_on_ns=0.0059
       rst_skew_off_ns=0.0313
       sample_t_rise_ns=0.49001
       sample_t_fall_ns=0.57195
       sample_b_rise_ns=0.4859
       sample_b_fall_ns=0.59956
       sample_skew_on_ns=0.0906
       sample_skew_off_ns=0.1461
       skew_ns=0.1461
       drivers_supply_ua=1.6923
     - driver_skew met: 0.1461 ns (at most 0.2) (binds at every corner)
       driver_skew_crossings met: 0.1461 ns (at most 0.2) (binds at every corner)
     - 16
   * - fs_1v62_hot
     - amp_rst_t_rise_ns=1.4929
       amp_rst_t_fall_ns=1.5392
       amp_rst_b_rise_ns=1.4888
       amp_rst_b_fall_ns=1.7813
       amp_rst_skew_on_ns=0.045
       amp_rst_skew_off_ns=0.0453
       sel_t_rise_ns=0.65174
       sel_t_fall_ns=0.71139
       sel_b_rise_ns=0.72383
       sel_b_fall_ns=1.219
       sel_skew_on_ns=0.0252
       sel_skew_off_ns=0.2408
       rst_t_rise_ns=1.6936
       rst_t_fall_ns=2.0959
       rst_b_rise_ns=1.6651
       rst_b_fall_ns=2.0611
       rst_skew_on_ns=0.0264
       rst_skew_off_ns=0.0657
       sample_t_rise_ns=0.71597
       sample_t_fall_ns=0.8869
       sample_b_rise_ns=0.75964
       sample_b_fall_ns=0.9811
       sample_skew_on_ns=0.0896
       sample_skew_off_ns=0.2332
       skew_ns=0.2408
       drivers_supply_ua=3.2298
     - driver_skew missed: 0.2408 ns (at most 0.2) (binds at every corner)
       driver_skew_crossings missed: 0.2408 ns (at most 0.2) (binds at every corner)
     - 16
   * - sf_1v62_cold
     - amp_rst_t_rise_ns=1.5794
       amp_rst_t_fall_ns=0.91762
       amp_rst_b_rise_ns=1.4671
       amp_rst_b_fall_ns=0.85472
       amp_rst_skew_on_ns=0.03246
       amp_rst_skew_off_ns=0.1336
       sel_t_rise_ns=0.5476
       sel_t_fall_ns=0.4528
       sel_b_rise_ns=0.56569
       sel_b_fall_ns=0.46373
       sel_skew_on_ns=0.0857
       sel_skew_off_ns=0.096
       rst_t_rise_ns=1.839
       rst_t_fall_ns=1.1733
       rst_b_rise_ns=1.8009
       rst_b_fall_ns=1.1531
       rst_skew_on_ns=0.0843
       rst_skew_off_ns=0.0496
       sample_t_rise_ns=0.65852
       sample_t_fall_ns=0.4991
       sample_b_rise_ns=0.64578
       sample_b_fall_ns=0.4926
       sample_skew_on_ns=0.0795
       sample_skew_off_ns=0.0991
       skew_ns=0.1336
       drivers_supply_ua=1.5108
     - driver_skew met: 0.1336 ns (at most 0.2) (binds at every corner)
       driver_skew_crossings met: 0.1336 ns (at most 0.2) (binds at every corner)
     - 16
   * - sf_1v62_hot
     - amp_rst_t_rise_ns=1.8841
       amp_rst_t_fall_ns=1.4011
       amp_rst_b_rise_ns=1.7443
       amp_rst_b_fall_ns=1.3897
       amp_rst_skew_on_ns=0.04474
       amp_rst_skew_off_ns=0.0785
       sel_t_rise_ns=0.71962
       sel_t_fall_ns=0.67261
       sel_b_rise_ns=0.68402
       sel_b_fall_ns=0.72097
       sel_skew_on_ns=0.0102
       sel_skew_off_ns=0.0138
       rst_t_rise_ns=2.1557
       rst_t_fall_ns=1.8677
       rst_b_rise_ns=2.1077
       rst_b_fall_ns=1.8358
       rst_skew_on_ns=0.0551
       rst_skew_off_ns=0.0093
       sample_t_rise_ns=0.83625
       sample_t_fall_ns=0.75785
       sample_b_rise_ns=0.76948
       sample_b_fall_ns=0.73216
       sample_skew_on_ns=0.0287
       sample_skew_off_ns=0.0088
       skew_ns=0.0785
       drivers_supply_ua=1.7014
     - driver_skew met: 0.0785 ns (at most 0.2) (binds at every corner)
       driver_skew_crossings met: 0.0785 ns (at most 0.2) (binds at every corner)
     - 16
   * - ss_passives_low
     - amp_rst_t_rise_ns=1.8478
       amp_rst_t_fall_ns=1.6345
       amp_rst_b_rise_ns=1.7443
       amp_rst_b_fall_ns=1.6655
       amp_rst_skew_on_ns=0.05837
       amp_rst_skew_off_ns=0.0643
       sel_t_rise_ns=0.70482
       sel_t_fall_ns=0.73196
       sel_b_rise_ns=0.70178
       sel_b_fall_ns=1.0697
       sel_skew_on_ns=0.0078
       sel_skew_off_ns=0.0898
       rst_t_rise_ns=2.1956
       rst_t_fall_ns=2.3314
       rst_b_rise_ns=2.155
       rst_b_fall_ns=2.2941
       rst_skew_on_ns=0.0084
       rst_skew_off_ns=0.0396
       sample_t_rise_ns=0.81933
       sample_t_fall_ns=0.85946
       sample_b_rise_ns=0.77792
       sample_b_fall_ns=0.85171
       sample_skew_on_ns=0.0058
       sample_skew_off_ns=0.0746
       skew_ns=0.0898
       drivers_supply_ua=1.7293
     - driver_skew met: 0.0898 ns (at most 0.2) (binds at every corner)
       driver_skew_crossings met: 0.0898 ns (at most 0.2) (binds at every corner)
     - 15
   * - ff_passives_high
     - amp_rst_t_rise_ns=1.4612
       amp_rst_t_fall_ns=1.3129
       amp_rst_b_rise_ns=1.4266
       amp_rst_b_fall_ns=1.475
       amp_rst_skew_on_ns=0.04544
       amp_rst_skew_off_ns=0.0181
       sel_t_rise_ns=0.63085
       sel_t_fall_ns=0.64496
       sel_b_rise_ns=0.66567
       sel_b_fall_ns=1.0566
       sel_skew_on_ns=0.0178
       sel_skew_off_ns=0.1678
       rst_t_rise_ns=1.5995
       rst_t_fall_ns=1.6967
       rst_b_rise_ns=1.5662
       rst_b_fall_ns=1.6663
       rst_skew_on_ns=0.0001
       rst_skew_off_ns=0.0369
       sample_t_rise_ns=0.70777
       sample_t_fall_ns=0.77466
       sample_b_rise_ns=0.71324
       sample_b_fall_ns=0.82119
       sample_skew_on_ns=0.0541
       sample_skew_off_ns=0.1688
       skew_ns=0.1688
       drivers_supply_ua=2.4359
     - driver_skew met: 0.1688 ns (at most 0.2) (binds at every corner)
       driver_skew_crossings met: 0.1688 ns (at most 0.2) (binds at every corner)
     - 15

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
       pix_start_mv=0.474
       tau_ns=7.6208
       pix_settle_ns=48.055
       pix_err_mv=-0.0021297
       charge_fc=292.68
     - select_ron met: 18.1617 kOhm (at most 20) (binds at every corner)
     - 10
   * - ss_1v62_hot
     - ron_kohm=8.6896
       pix_start_mv=0.611
       tau_ns=4.8618
       pix_settle_ns=32.51
       pix_err_mv=-2.6406e-05
       charge_fc=271.13
     - select_ron met: 8.68957 kOhm (at most 20) (binds at every corner)
     - 9
   * - ss_1v98_cold
     - ron_kohm=38.455
       pix_start_mv=0.459
       tau_ns=11.874
       pix_settle_ns=72.369
       pix_err_mv=0.00012731
       charge_fc=292.85
     - select_ron missed: 38.4545 kOhm (at most 20) (binds at every corner)
     - 9
   * - ss_1v98_hot
     - ron_kohm=10.231
       pix_start_mv=0.589
       tau_ns=5.4242
       pix_settle_ns=35.572
       pix_err_mv=5.2381e-05
       charge_fc=275.12
     - select_ron met: 10.2312 kOhm (at most 20) (binds at every corner)
     - 9
   * - ff_1v62_hot
     - ron_kohm=5.5594
       pix_start_mv=0.68
       tau_ns=3.527
       pix_settle_ns=23.914
       pix_err_mv=5.7761e-05
       charge_fc=250.9
     - select_ron met: 5.55938 kOhm (at most 20) (binds at every corner)
     - 9
   * - fs_1v62_cold
     - ron_kohm=5.1673
       pix_start_mv=0.593
       tau_ns=3.3069
       pix_settle_ns=22.135
       pix_err_mv=-8.8462e-05
       charge_fc=269.99
     - select_ron met: 5.16735 kOhm (at most 20) (binds at every corner)
     - 9
   * - fs_1v62_hot
     - ron_kohm=5.3297
       pix_start_mv=0.714
       tau_ns=3.421
       pix_settle_ns=23.319
       pix_err_mv=0.00031404
       charge_fc=243.62
     - select_ron met: 5.32975 kOhm (at most 20) (binds at every corner)
     - 6
   * - sf_1v62_cold
     - ron_kohm=41.18
       pix_start_mv=0.416
       tau_ns=12.422
       pix_settle_ns=75.895
       pix_err_mv=-0.004392
       charge_fc=295.43
     - select_ron missed: 41.1798 kOhm (at most 20) (binds at every corner)
     - 9
   * - sf_1v62_hot
     - ron_kohm=9.9777
       pix_start_mv=0.558
       tau_ns=5.3731
       pix_settle_ns=35.536
       pix_err_mv=-0.00013825
       charge_fc=277.17
     - select_ron met: 9.97771 kOhm (at most 20) (binds at every corner)
     - 9
   * - ss_passives_low
     - ron_kohm=8.6896
       pix_start_mv=0.611
       tau_ns=4.8618
       pix_settle_ns=32.51
       pix_err_mv=-2.6406e-05
       charge_fc=271.13
     - select_ron met: 8.68957 kOhm (at most 20) (binds at every corner)
     - 8
   * - ff_passives_high
     - ron_kohm=5.5594
       pix_start_mv=0.68
       tau_ns=3.527
       pix_settle_ns=23.914
       pix_err_mv=5.7761e-05
       charge_fc=250.9
     - select_ron met: 5.55938 kOhm (at most 20) (binds at every corner)
     - 8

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
     - 4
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
     - 31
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
     - 37
   * - ff_1v62_hot
     - offset_mv=-0.34118
       follow_err_mv=0.024368
       follow_err_10u_mv=0.020133
       ibuf_ua=196.15
     - buffer_follow met: 0.0243675 mV (at most 0.3) (binds at every corner)
     - 38
   * - fs_1v62_cold
     - offset_mv=-0.10516
       follow_err_mv=0.017392
       follow_err_10u_mv=0.012439
       ibuf_ua=212.68
     - buffer_follow met: 0.0173919 mV (at most 0.3) (binds at every corner)
     - 38
   * - fs_1v62_hot
     - offset_mv=-0.56628
       follow_err_mv=0.028497
       follow_err_10u_mv=0.0267
       ibuf_ua=196.8
     - buffer_follow met: 0.028497 mV (at most 0.3) (binds at every corner)
     - 37
   * - sf_1v62_cold
     - offset_mv=-0.018601
       follow_err_mv=0.052306
       follow_err_10u_mv=0.0043291
       ibuf_ua=200.26
     - buffer_follow met: 0.052306 mV (at most 0.3) (binds at every corner)
     - 28
   * - sf_1v62_hot
     - offset_mv=-0.15511
       follow_err_mv=0.023595
       follow_err_10u_mv=0.019567
       ibuf_ua=188.24
     - buffer_follow met: 0.0235955 mV (at most 0.3) (binds at every corner)
     - 24
   * - ss_passives_low
     - offset_mv=-0.14647
       follow_err_mv=0.017733
       follow_err_10u_mv=0.013958
       ibuf_ua=189.23
     - buffer_follow met: 0.0177325 mV (at most 0.3) (binds at every corner)
     - 25
   * - ff_passives_high
     - offset_mv=-0.34118
       follow_err_mv=0.024368
       follow_err_10u_mv=0.020133
       ibuf_ua=196.15
     - buffer_follow met: 0.0243675 mV (at most 0.3) (binds at every corner)
     - 33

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
     - cint_0v9_pf=0.48363
       cint_1v5_pf=0.50871
       cint_pf=0.499
       pix_leak_pa=1.8351
       itest_na=19.542
       vtest_v=0.54878
       det_v=0.36006
     - cint met: 0.499 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - ss_1v62_hot
     - cint_0v9_pf=0.4765
       cint_1v5_pf=0.50536
       cint_pf=0.49392
       pix_leak_pa=46.55
       itest_na=20.041
       vtest_v=0.43023
       det_v=0.45866
     - cint met: 0.493916 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - ss_1v98_cold
     - cint_0v9_pf=0.48161
       cint_1v5_pf=0.506
       cint_pf=0.49681
       pix_leak_pa=-0.685
       itest_na=19.539
       vtest_v=0.54878
       det_v=0.36006
     - cint met: 0.496807 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - ss_1v98_hot
     - cint_0v9_pf=0.4746
       cint_1v5_pf=0.50207
       cint_pf=0.49154
       pix_leak_pa=1.263
       itest_na=20.039
       vtest_v=0.43023
       det_v=0.45866
     - cint met: 0.491537 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - ff_1v62_hot
     - cint_0v9_pf=0.47748
       cint_1v5_pf=0.5043
       cint_pf=0.49323
       pix_leak_pa=3614.4
       itest_na=20.143
       vtest_v=0.39815
       det_v=0.49521
     - cint met: 0.493232 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - fs_1v62_cold
     - cint_0v9_pf=0.48116
       cint_1v5_pf=0.50583
       cint_pf=0.4965
       pix_leak_pa=2.2014
       itest_na=19.483
       vtest_v=0.56059
       det_v=0.34857
     - cint met: 0.496503 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - fs_1v62_hot
     - cint_0v9_pf=0.47358
       cint_1v5_pf=0.50339
       cint_pf=0.49124
       pix_leak_pa=13801
       itest_na=19.949
       vtest_v=0.44177
       det_v=0.44689
     - cint met: 0.491244 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - sf_1v62_cold
     - cint_0v9_pf=0.48582
       cint_1v5_pf=0.50994
       cint_pf=0.50052
       pix_leak_pa=1.93
       itest_na=19.762
       vtest_v=0.50527
       det_v=0.40872
     - cint met: 0.500517 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - sf_1v62_hot
     - cint_0v9_pf=0.48016
       cint_1v5_pf=0.50665
       cint_pf=0.49587
       pix_leak_pa=18.61
       itest_na=20.196
       vtest_v=0.38663
       det_v=0.50707
     - cint met: 0.495874 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - ss_passives_low
     - cint_0v9_pf=0.4765
       cint_1v5_pf=0.50536
       cint_pf=0.49392
       pix_leak_pa=46.55
       itest_na=20.041
       vtest_v=0.43023
       det_v=0.45866
     - cint met: 0.493916 pF (at least 0.475, at most 0.525) (binds at tt)
     - 2
   * - ff_passives_high
     - cint_0v9_pf=0.47748
       cint_1v5_pf=0.5043
       cint_pf=0.49323
       pix_leak_pa=3614.4
       itest_na=20.143
       vtest_v=0.39815
       det_v=0.49521
     - cint met: 0.493232 pF (at least 0.475, at most 0.525) (binds at tt)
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
     - gm_us=964.5
       gm_id=26.146
       cin_ff=39.013
       itotal_ua=133.56
       dcgain_018_db=59.137
       dcgain_02_db=62.695
       dcgain_025_db=66.892
       dcgain_03_db=68.35
       dcgain_06_db=68.395
       dcgain_09_db=63.692
     - ota_gm met: 964.504 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 39.0125 fF (at most 40) (binds at tt, ss_hot)
       ota_cin_cold met: 39.0125 fF (at most 40) (binds at ss_1v62_cold)
     - 3
   * - ss_1v62_hot
     - gm_us=774.75
       gm_id=20.19
       cin_ff=35.629
       itotal_ua=136.54
       dcgain_018_db=49.115
       dcgain_02_db=52.705
       dcgain_025_db=62.194
       dcgain_03_db=66.449
       dcgain_06_db=66.35
       dcgain_09_db=51.055
     - ota_gm met: 774.75 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 35.6289 fF (at most 40) (binds at tt, ss_hot)
       ota_cin_cold met: 35.6289 fF (at most 40) (binds at ss_1v62_cold)
     - 3
   * - ss_1v98_cold
     - gm_us=967.94
       gm_id=26.227
       cin_ff=38.667
       itotal_ua=142.64
       dcgain_018_db=56.408
       dcgain_02_db=60.352
       dcgain_025_db=65.574
       dcgain_03_db=67.772
       dcgain_06_db=69.989
       dcgain_09_db=68.77
     - ota_gm met: 967.944 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 38.6673 fF (at most 40) (binds at tt, ss_hot)
       ota_cin_cold met: 38.6673 fF (at most 40) (binds at ss_1v62_cold)
     - 3
   * - ss_1v98_hot
     - gm_us=774.97
       gm_id=20.19
       cin_ff=35.462
       itotal_ua=142.32
       dcgain_018_db=46.814
       dcgain_02_db=50.741
       dcgain_025_db=61.425
       dcgain_03_db=67.186
       dcgain_06_db=70.223
       dcgain_09_db=68.223
     - ota_gm met: 774.97 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 35.4623 fF (at most 40) (binds at tt, ss_hot)
       ota_cin_cold met: 35.4623 fF (at most 40) (binds at ss_1v62_cold)
     - 2
   * - ff_1v62_hot
     - gm_us=762.25
       gm_id=19.628
       cin_ff=28.789
       itotal_ua=139.02
       dcgain_018_db=47.658
       dcgain_02_db=51.116
       dcgain_025_db=59.563
       dcgain_03_db=62.766
       dcgain_06_db=61.512
       dcgain_09_db=46.417
     - ota_gm met: 762.254 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 28.7892 fF (at most 40) (binds at tt, ss_hot)
       ota_cin_cold met: 28.7892 fF (at most 40) (binds at ss_1v62_cold)
     - 2
   * - fs_1v62_cold
     - gm_us=919.48
       gm_id=24.97
       cin_ff=34.418
       itotal_ua=133.97
       dcgain_018_db=58.026
       dcgain_02_db=61.544
       dcgain_025_db=65.716
       dcgain_03_db=67.186
       dcgain_06_db=67.283
       dcgain_09_db=58.988
     - ota_gm met: 919.477 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 34.4182 fF (at most 40) (binds at tt, ss_hot)
       ota_cin_cold met: 34.4182 fF (at most 40) (binds at ss_1v62_cold)
     - 2
   * - fs_1v62_hot
     - gm_us=782.55
       gm_id=20.42
       cin_ff=31.614
       itotal_ua=137.87
       dcgain_018_db=47.688
       dcgain_02_db=51.315
       dcgain_025_db=60.41
       dcgain_03_db=64.226
       dcgain_06_db=63.37
       dcgain_09_db=48.063
     - ota_gm met: 782.555 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 31.6139 fF (at most 40) (binds at tt, ss_hot)
       ota_cin_cold met: 31.6139 fF (at most 40) (binds at ss_1v62_cold)
     - 2
   * - sf_1v62_cold
     - gm_us=922.42
       gm_id=24.508
       cin_ff=36.08
       itotal_ua=135.82
       dcgain_018_db=59.168
       dcgain_02_db=62.534
       dcgain_025_db=66.346
       dcgain_03_db=67.588
       dcgain_06_db=67.126
       dcgain_09_db=62.441
     - ota_gm met: 922.419 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 36.0801 fF (at most 40) (binds at tt, ss_hot)
       ota_cin_cold met: 36.0801 fF (at most 40) (binds at ss_1v62_cold)
     - 2
   * - sf_1v62_hot
     - gm_us=790.45
       gm_id=20.313
       cin_ff=32.705
       itotal_ua=137.58
       dcgain_018_db=49.508
       dcgain_02_db=52.966
       dcgain_025_db=61.923
       dcgain_03_db=65.611
       dcgain_06_db=64.889
       dcgain_09_db=50.312
     - ota_gm met: 790.452 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 32.7054 fF (at most 40) (binds at tt, ss_hot)
       ota_cin_cold met: 32.7054 fF (at most 40) (binds at ss_1v62_cold)
     - 2
   * - ss_passives_low
     - gm_us=774.75
       gm_id=20.19
       cin_ff=35.629
       itotal_ua=136.54
       dcgain_018_db=49.115
       dcgain_02_db=52.705
       dcgain_025_db=62.194
       dcgain_03_db=66.449
       dcgain_06_db=66.35
       dcgain_09_db=51.055
     - ota_gm met: 774.75 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 35.6289 fF (at most 40) (binds at tt, ss_hot)
       ota_cin_cold met: 35.6289 fF (at most 40) (binds at ss_1v62_cold)
     - 3
   * - ff_passives_high
     - gm_us=762.25
       gm_id=19.628
       cin_ff=28.789
       itotal_ua=139.02
       dcgain_018_db=47.658
       dcgain_02_db=51.116
       dcgain_025_db=59.563
       dcgain_03_db=62.766
       dcgain_06_db=61.512
       dcgain_09_db=46.417
     - ota_gm met: 762.254 uS (at least 750) (binds at tt, ss_hot)
       ota_cin met: 28.7892 fF (at most 40) (binds at tt, ss_hot)
       ota_cin_cold met: 28.7892 fF (at most 40) (binds at ss_1v62_cold)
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
     - 3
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
     - 3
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
   * - drivers_edges
     - fs_1v62_hot
     - driver_skew
     - missed: 0.2408 ns (at most 0.2)
     - binds at every corner
   * - drivers_edges
     - fs_1v62_hot
     - driver_skew_crossings
     - missed: 0.2408 ns (at most 0.2)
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
