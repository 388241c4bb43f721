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
     - ``model`` bench: the model's current (net discharge of Cint from two
       pixel reads) beside Mtest's drain current in the column sweep, within
       0.1% at every corner, and err_mv at every corner.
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

Review of the first landing
---------------------------

The column as first built was run again at more corners and cases, and the
plan for the drawn core, the model and the flow was read against it. The
first four cases come from simulation of that column, the last four from
reading it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - At ff, 85 C and 1.62 V, with the select open and the test gate at
       0 V, pix lost 32 mV over 12.5 us (1.3 nA out of Cint), because the
       select's gate sits only 0.12 V above pix at Vr = 1.5 V.
     - high
     - The select is a T-switch of three lvt pfets. While the row is
       unselected the node next to pix (hi) is held at vr by a full-Vt pfet
       and the node next to the bus (mid) at vref, so neither end device
       has voltage across it in the dark. Cint was trimmed for the wider
       pix-side device.
     - ``pixel_dark`` bench, row ``pixel_dark_droop`` (at most 1 mV) at that
       corner in ``signoff/wascol_crossings.toml``; ``select_ron`` and
       ``settle`` at ss_cold; planted fault ``pixel_hold_rail``.
   * - 15
     - Vr and Vref applied 1 us before vdd drive about 10 mA through the
       pixel and bus pfet junctions into their unpowered wells.
     - medium
     - The operating conditions state the order (vdd first, or Vr and Vref
       at most vdd + 0.3 V).
     - ``supply_order`` bench: Vr current before vdd and the first zero row
       after it, against a column powered in order.
   * - 16
     - The noise estimate started at 10 kHz, but the row reset takes slow
       noise back only from the part of the amplifier's noise that the
       transfer gain carries.
     - medium
     - The noise bench integrates from 10 Hz and from 10 kHz, with the
       transfer choke raised to 1e13 H so that it is open at 10 Hz, and the
       row takes the larger.
     - ``noise`` bench, both figures at tt and ss_hot; unit test that the
       larger is taken in either order.
   * - 17
     - The reset-phase margin came from an ideal bias and lumped bus
       capacitance, with no layout capacitance at the folding nodes.
     - high
     - The loop bench breaks the loop at the core's ``inn`` port on the
       extracted core, and prints the loops with the bias cell, bus and
       pixel beside the locked figures.
     - ``loop`` bench at every corner (``pm_reset_real_deg``,
       ``pm_transfer_real_deg`` beside the rows).
   * - 18
     - The open S&H couples amp_out to hold through its switch straps, and
       the next row's reset lifts amp_out by up to 0.68 V inside the valid
       window.
     - medium
     - The single transmission gate gave 1.23 fF in the first drawn core,
       from its own source and drain strips, so the S&H became a T-switch
       with the middle node clamped to vref while holding.
     - Row ``hold_coupling`` (at most 0.3 fF, read from the extracted
       netlist) in ``signoff/wascol_core.toml``; ``hold_valid_window`` at
       every corner on the extracted core.
   * - 19
     - A model whose Ca is the lone kit MIM misses 3 mV at full scale.
     - high
     - The model takes its effective Ca and offset from a closed-loop run of
       the extracted core: five steps of a known MIM into vg with the reset
       open, fitted over the sweep's own output range. On the drawn core the
       effective Ca is 4.1 to 4.9% above the lone MIM, not below it, because
       Ca was drawn small for its extracted plate and strap capacitance.
     - ``model`` bench: the effective and the lone MIM's Ca side by side, and
       err_mv (row ``model``) at every corner.
   * - 20
     - With the reset switch inside the drawn core, the noise bench's copy
       of the column with a sense source could not be built.
     - medium
     - The core brings the reset switch's side of vg out as ``vg_sw``; the
       noise bench wires the cells with the sense source between ``vg`` and
       ``vg_sw``, and the copy and its row are gone.
     - ``noise`` bench on the extracted core.
   * - 21
     - Switch controls decoded from the slot counter can glitch after
       synthesis.
     - medium
     - Every switch and tester output straight from a flip-flop.
     - Sequencer testbench unchanged in timing; ``make`` fails if synthesis
       finds an output that is not a flip-flop's; ``make flow-sim`` runs the
       routed netlist under the same testbench.
