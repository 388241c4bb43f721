Design review
=============

The findings below come from reading the column plan against the
specification before any design work, with concrete cases worked through at
the worst corner. Each is covered by a bench figure, a testbench check or a
unit test, named in the last column; "pending" names the stage that brings
the cover. The figures themselves are in the README's table of results and in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One reset line and one row address can't hold row 0 in reset while
       row 4 is read, so with a single pixel Tint is at most 0.85 us and
       full scale 0.33 V.
     - high
     - Reset pointer in the sequencer: each row is released exactly tint
       clocks before its sample edge. ``sel`` and ``rst`` drive the column's
       own pixel, ``row``, ``rst_row`` and ``rst_release`` an array decoder.
     - Sequencer testbench (release to sample edge equals tint for every row,
       tint 0 to 250, frames of 1, 6, 13, 15 and 128 rows); readout bench
       ``vfull_mv``.
   * - 2
     - The first row after start reads a pixel that was never reset and heads
       for 1.3 V.
     - high
     - Every row held in reset from ``rst_n``; a long tint waits in a
       preamble so the first frame is a whole integration; ``valid`` marks
       read rows.
     - Reset test in the sequencer testbench; readout bench
       ``pix_start_err_mv`` (v(pix) - Vr at the first select).
   * - 3
     - At Tint 0 the pixel reset is still on while the select closes, and
       Vr drives vg through the select.
     - high
     - ``rst`` and ``sel`` never high in the same or adjacent clocks; a tint
       under 7 clocks runs at 7.
     - Sequencer testbench at tint 0, 1 and 7; planted fault
       ``short_tint_clamp``; linearity bench ``pix_drop_first_mv``.
   * - 4
     - A beta multiplier with a triode nfet fixes no current, and one gated
       from the pfet line dies at ss_cold.
     - high
     - Oguey-type MOS-only reference, start-up, lvt mirrors.
     - ``bias_sweep`` bench (crossings, tt, ss_cold, ff_hot); ``startup``
       bench with 1 us and 1 ms ramps.
   * - 5
     - The select lvt pfet at ss_cold has 80 to 100 kOhm, so the transfer
       alone takes 200 ns.
     - high
     - Select sized for at most 20 kOhm at ss_cold.
     - ``settle`` bench ``pix_vg_err_mv`` at 250 ns, every corner.
   * - 6
     - The 127 unselected selects leak 0.25 to 6 nA into vg at ss_hot.
     - high
     - T-switch select with its middle node clamped to vref.
     - ``bus_leak`` bench at every corner; ``settle`` bench
       ``slope_mv_per_us`` from 1 to 2 us.
   * - 7
     - A buffer with a diode-mirror load cannot follow below 0.45 V at
       ff_hot.
     - high
     - lvt input pair into a folded load with its drains near 0.2 V.
     - ``buffer_dc`` bench ``follow_err_mv`` over 0.2 to 0.85 V, every corner;
       linearity at ff_hot.
   * - 8
     - 0.6 mS from a 40 uA tail needs gm/ID above the kit's ceiling.
     - medium
     - Tail 80 uA near an inversion coefficient of 0.3.
     - ``ota_op`` bench: gm, gm/ID, gate capacitance on inn, tt and ss_hot;
       ``loop`` bench prints the unity-gain frequency.
   * - 9
     - Cx/Ca is 3.4 to 3.6, so the fifth test point sits near 0.21 V, where
       the amplifier's gain was not promised.
     - medium
     - Amplifier gain of 60 dB down to 0.18 V; points read below 0.2 V are
       left out of the fit and counted (see case S1).
     - ``testmode`` bench prints vg - Vref' and the fit residual at each
       point; ``ota_op`` prints the gain at 0.18 V.
   * - 10
     - Sample rises with select, so the held value does not survive the
       next transfer.
     - medium
     - ``out`` is valid from clock 15 to the next clock 4, and every bench
       reads it there.
     - Sequencer testbench (valid window); readout bench ``hold_droop_mv``
       between clock 19 and the next clock 3.
   * - 11
     - The model took no test current, and 0.2 mV on vtest moves it 0.6%.
     - medium
     - The model takes the pixel's mean test current from a block run.
     - pending: comes with the model.
   * - 12
     - Driving Vref with vg in the AC reference leaves the input device's
       gate-source capacitance out of it.
     - medium
     - Reference measured as specified, Vref AC-grounded and select open.
     - ``testmode`` bench ``ratio_ac``; ``testmode_bus150`` adds 150 fF at vg
       to both the steps and the reference.
   * - 13
     - Noise left out the test transistor, and a plain .noise of the
       integrator with the test current on gives 8 mV.
     - medium
     - The row is read noise at zero current; the full-scale figure, shot
       noise included, is printed beside it.
     - ``scripts/fit.py`` unit test (20 nA over 12.5 us on 0.5 pF is
       0.40 mV); ``noise`` bench.

Second reading of the plan
--------------------------

This case was found by reading the plan and the specification, with no
simulation; the column was then run at the corner that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - On a part with the MIM 13% low the ratio is about 4.0 and the fifth
       test point falls to 0.15 V. If the chain stops near 0.18 V the
       least-squares slope drops and the fit reads 5% low, a plausible but
       wrong answer, while the typical run passes.
     - medium
     - The fit leaves out and counts points read below 0.2 V.
     - ``scripts/fit.py`` unit test with the clipped fifth point; testmode
       held to 5% at ff_hot (low capacitance) as well as tt. At ff_hot the
       MIM reads 0.440 pF, the ratio 3.54 and the fifth point 0.226 V, so no
       point was dropped there (testmode bench, schematic).
