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
     - ``supply_order_shift`` at every corner: the first zero row after
       it against a column powered in order, with the Vr current before vdd
       printed.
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

Review of the drawn core, the model and the flow
------------------------------------------------

The column at the landing of the drawn core, the model, the flow and the
datasheet was run again on its extracted core with decks of its own (a Vr
sweep at zero current, overloaded rows, temperature and process points) and
its netlists, benches and pending list were read. The six cases come from
those runs and that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The zero level is 349 mV and full scale 847 mV at tt, so the settle
       row's step is 0.55 V at tt and 0.48 V at ss_hot. Cint/Ca is right
       (-1.001 V/V against Vr); the 49 mV is about 25 fC that the select
       draws from vg at each row, and it follows the select's threshold
       (327 mV at -40 C, 370 mV at 85 C).
     - high
     - One column-level lvt pfet on vg (``wascol_comp``) gives its channel
       back as the select closes, on its own driver from the registered
       sequencer output ``comp``, held off through the test mode.
     - Rows ``zero_level`` and ``full_scale`` at tt, ``zero_level_range``
       and ``full_scale_range`` at every corner, ``zero_level_drift``
       (printed), ``settle_full_step`` at every corner on a step of at least
       0.6 V; the sequencer testbench checks ``comp`` in every slot.
   * - 23
     - The model bench took Cint as the zero-current charge over Vr - Vref,
       so the select's charge went into Cint and the model missed the
       transistors by 16.4 mV at Vr = 1.30 V.
     - high
     - Cint from the slope of the column's zero-current charge against Vr,
       the select's charge from the intercept.
     - Row ``model_vr`` at every corner (1.30 and 1.40 V, apart from the
       parameters' 1.45 to 1.55 V); the records compare the Vr sweep with
       the transistor rows.
   * - 24
     - After overloaded rows det falls to 0.18 V and climbs back through
       Minj's subthreshold current, so the next zero row reads 1.66 mV low
       at ff_hot.
     - medium
     - The S&H, not det, kept the overload: the held 1.85 V met the next
       row's transfer near the bottom of the range. The sample now closes
       with the amplifier reset, and out is valid from clock 15 to 19. det
       set at each reset was tried and dropped, because it cost every lit
       row a fixed charge (design notes).
     - Row ``overload_recovery`` at every corner.
   * - 25
     - pm_reset is 60.5 deg at ss_hot on the extracted core against 60; the
       reset loop crosses at 70 to 91 MHz.
     - high
     - Less reset-loop bandwidth, the conservative lumped loop bench
       unchanged.
     - Row ``pm_reset_margin`` (66 deg) at every corner.
   * - 26
     - SIGNOFF OPEN on the amplifier's offset sigma, 2.008 mV against 2 mV.
     - medium
     - The larger input pair, redrawn common-centroid with dummies.
     - Row ``ota_offset_sigma`` over 30 samples on the extracted core.
   * - 27
     - The pending list's 'tool:' row read a documented behaviour of
       ``signoff sim --corner`` as a fault, and three finds in shared files
       had been mended there.
     - low
     - The four rows are gone.
     - ``signoff/pending``.

Review of the plan for the release-grade column
-----------------------------------------------

The plan for the repairs of cases 22 to 27 and for drawing the pixel, the
buffer and the bias was read against the netlists, with no simulation. The
cases that the release-grade column meets are below; case 29 and the drawn
pixel's side of case 31 come with the drawn pixel.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A later sample edge returns only about 2 fC of the select's 25 fC and
       moves Tint off its definition; a cancelling device in every pixel
       loads the bus 127 times; one hung on sel_t loads that stage six times
       over and breaks the skew row.
     - high
     - One column-level device on its own driver and registered output, as
       case 22; the sequencer gives every switch control with its
       complement, and the drivers are mirror-image paths.
     - ``zero_level`` and ``full_scale`` at tt; ``driver_skew`` at the four
       corners and ``driver_skew_crossings`` at the crossings;
       ``test_residual`` in the test mode.
   * - 30
     - model_vr at Vr = 1.6 V at ff_hot would read about 0.11 V once the
       select's charge is cancelled, below the chain's floor.
     - high
     - The model's Vr points are 1.30 and 1.40 V, inside the chain's range
       at every corner.
     - ``model_vr`` at every corner.
   * - 31
     - The dark droop at ff, 85 C, 1.62 V is 0.887 mV against 1 mV, and a
       row line past pix adds about 2.2 mV for each fF.
     - medium
     - Both droop rows are kept on the schematic pixel, with the reset
       device at 0.42/0.17 um; the coupling budget comes with the drawn
       pixel.
     - ``pixel_dark_droop`` and ``pixel_dark_droop_fs`` in
       ``signoff/wascol_crossings.toml``.
   * - 32
     - A clamp on pix leaves det collapsed under overload; a det clamp that
       passes under 0.4 nA at full scale cannot sit above 0.15 V.
     - withdrawn
     - The fix is withdrawn. det set to vr while the pixel reset is on was built and measured: it
       cost every lit row C_det (Vr - Vdet) of charge and put the model 9.5
       to 12.3 mV off. During a reset pix sits at vr and Minj recharges det
       from vr, and the S&H that kept the overload now closes with the
       amplifier reset, so no det device is kept.
     - ``overload_recovery`` at every corner; full scale, the shortest Tint
       and both droop rows kept.

Review of the release-grade column and of the plan for CI's budget
-------------------------------------------------------------------

The release-grade column was run again on a clean clone, with other
mismatch draws and in the sequencer's own 13-row frame, and the plan for
CI's budget and the margins was then read against the netlists and the
last sign-off logs. Cases 37 and 40 belong to the drawn column strip and
come with it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - CI spent 223 CPU-minutes (29.8 minutes on 8 cores, 95 minutes pinned
       to 2 cores against CI's 120), most of it in the linearity sweep's 30
       mismatch samples, the test mode and the model bench.
     - high
     - The sweep benches replay the sequencer's outputs as PWL edges from
       its own Icarus run at build time; no row, corner, sample or sweep
       point is dropped.
     - Each configuration's wall and CPU time, printed by CI.
   * - 34
     - The amplifier's and the buffer's offset rows held on CI's draw only
       (pooled 1.88 and 1.82 mV over four draws of 30 against 2 mV).
     - high
     - Both designed to 1.7 mV pooled over four draws; see the design notes
       for the devices that carry each offset.
     - ``ota_offset_sigma`` and ``buffer_offset_sigma`` over 120 samples;
       four draws of 30 recorded in the design notes.
   * - 35
     - The model read 2.60 mV at ff_hot against 3 mV, so a drawn block
       could push it over.
     - medium
     - See case 41.
     - ``model_margin`` at 1.5 mV, every corner.
   * - 36
     - At zero current det's level at the release depends on the last
       frame, so a dark row after a lit frame reads 0.6 to 0.9 mV above one
       after a dark frame. One-row frames do not show it.
     - low
     - None in the circuit: any current settles det within the row, and a
       det reset costs every lit row. The datasheet states the lag.
     - ``make lag`` at the four corners, written into the datasheet's lag
       line.
   * - 38
     - A 30-sample sigma scatters by 13%, so a true 1.70 mV reads over 2 mV
       on 8% of draws.
     - medium
     - Offset rows judged over 120 samples.
     - ``ota_offset_sigma`` and ``buffer_offset_sigma``, 120 samples.
   * - 39
     - Tolerances and idle time cannot bring the sweeps inside the budget:
       about 20 time points a clock period come from the clock source's
       corners.
     - high
     - As case 33; the readout keeps the live sequencer through d_cosim.
     - CI's printed CPU time; each bench's figures against the column at
       commit b108a31 in the design notes.
   * - 41
     - The model's charge gain is constant while the transistors' falls
       toward the output floor, so the model's error grows as the ff_hot
       zero level falls.
     - high
     - The model carries the amplifier's finite gain, from the amplifier's
       input read at eight known-MIM steps from 0.17 to 0.85 V at the same
       corner.
     - ``model_margin`` at 1.5 mV, every corner; unit tests of the
       gain-corrected fit and of the model against a table of known gain.
   * - 42
     - The ``supply_order`` bench was named as case 15's cover, but no row
       used it, so signoff never ran it.
     - low
     - A row on its zero-row shift, with the current from Vr before vdd
       printed beside it.
     - ``supply_order_shift`` at every corner.
