Design notes
============

Each entry is a failure met while building the first cut of the column, with
its cause and the fix. Figures are schematic simulations at the corner named.

Charge amplifier
----------------

Gain of 51 to 55 dB at first
   The short input pair (L = 0.2 um, about 30 uS of output conductance)
   loaded the folding node. The pair is now cascoded (M1C, M2C, gates on two
   diodes near 1.4 V), which adds about 15 dB.

pfet cascode bias at 0.25 V
   A plain low-density diode gave 1.55 V of Vsg. A triode-plus-diode replica
   (XMPA, XMPC) now sets it.

nfet cascode sinks drifting over corners
   A fixed diode set the nfet cascode bias. A weak-inversion replica over a
   triode device (XMNC over XMNB) now keeps the sink nodes near 4 UT.

Phase margin in reset only 41.5 degrees at tt
   The folding-node and mirror poles sat too near the 80 MHz reset crossover.
   Shorter pfet cascodes, fingered folding-node devices with drains on inner
   strips, a smaller mirror (10/0.5) and a 0.3 um input cascode brought it to
   67 degrees. A larger reset switch or an output capacitor gave only 1 to 7
   degrees and slowed the transfer, so neither was kept.

More branch current for speed
   19 uA per folded branch dropped the gain at 0.3 V out to 54 dB, so the
   branches stay near 10 uA.

Reset switch charge injection
   -2.7 fC at ss_cold with a 10 um nfet, which outweighed the pfet's charge.
   The nfet is now 7 um; the injection is within 1.6 fC at every corner.

Gain at the bottom of the output range
   The amplifier gives 50 dB at 0.18 V out at tt and 42.5 dB at ff_hot, not the
   planned 60 dB. With 0.18 V across two devices at 85 C even an ideal
   weak-inversion stack at 10 uA reaches only about 56 dB, and smaller branch
   currents break the reset phase margin. The test-mode fit therefore drops
   points read below 0.2 V instead of relying on gain there.

Sample-and-hold
---------------

Pedestal of -6.7 mV with a 1.3 mV nonlinear part
   The first switch (10/10 um devices) carried too much channel charge and
   had no cancellation. The switch is now an nfet of 4 um and an lvt pfet of
   16 um with half-size dummies on the hold side.

Pixel and drivers
-----------------

Pixel leakage at ss_hot
   With the pix-side select device at 5/0.35 um, pix leaked 199 pA at ss_hot
   through short-channel threshold roll-off. At 8/0.5 um it leaks 30 pA, and
   the pair's on-resistance at ss_cold rose from 10.7 to 14.5 kOhm.

Unequal driver edges
   pfet_01v8 pull-ups made the rising edges about 40% slower than the falling
   ones at ss_cold, and complementary outputs crossed 0.6 to 0.8 ns apart. The
   output stages now pull up with lvt pfets, each edge is tuned on its own,
   and the worst true/complement skew is 0.19 ns at ss_hot.

Cint read at 0.07 pF
   The 20 nA test current through the subthreshold reset device pulled pix
   off Vr during the capacitance sweep. The sweep now runs with the test
   current off.

Output buffer and bias
----------------------

Start-up shown without a start-up circuit
   With ``uic`` the pfet gates start at 0 V, so both supply ramps started the
   bias even with the start-up device removed. The start-up bench now also
   holds a copy at full supply in the zero-current state, which stays at
   0.12 nA without the start-up device and starts in 0.41 us with it.

Buffer offset sigma 2.64 mV
   The lvt pfet pair (100/0.5) and its loads were too small for the lvt
   mismatch coefficient. Pair 160/1, sinks 32/2 and mirror 28/2 give 1.42 mV
   over 10 samples at tt.

Buffer phase margin 57.8 degrees at ff_hot after that
   The larger top mirror's gate area (about 1 pF) made a pole near 30 MHz.
   The Miller capacitor went from 3.1 to 4.1 pF, giving 63.8 degrees.

Benches and co-simulation
-------------------------

Sequencer one clock early in ngspice
   The clock bridge had separate low and high thresholds (0.4 and 0.6 vdd),
   so a time step that landed inside the band gave an unknown state, and
   Icarus took 0 to x and x to 1 as two rising edges. With a 10 ns maximum
   step ``amp_rst`` fell at 1.1797 us instead of 1.2291 us. The bridges now
   have one threshold at vdd/2, and the timing is the same at every step
   size tried.

AC reference after the transient
   A second analysis in a deck with d_cosim sets the co-simulator up again
   with no ports, so the test mode's ``.ac`` reference failed after its
   transient. The reference is now a 5 mV, 1 MHz sine on vg in the same
   transient, read from the quadrature part of its current. It gave
   1.579 pF, against 1.580 pF from an ``.ac`` run with the sequencer
   removed.

Test gate switched on just before a row
   Switching vtest on with a 10 ns edge coupled the step onto the small det
   node, which went from 0.6 V to 3.7 V at ss_hot, and the test transistor
   took about 600 ns to pull it back. The full-scale integration started in
   that window and lost about 2% of its charge (1.970 mV/fC at tt). The
   readout bench now reads the full-scale row first, with the gate on from
   the start, and switches it off while the row is back in reset; the gain at
   tt is 1.994 mV/fC.

Test current read from the column's Vr
   The column's Vr also feeds the bus's 127 unselected pixels, whose select
   devices leak about 3 nA at ss_hot, so the charge was overstated and the
   gain read 1.507 mV/fC there. The current is now read from the Vr supply of
   a second pixel held in reset beside the column: 20.08 nA and
   1.761 mV/fC at ss_hot.

Output slope at ss_hot
   The settle bench showed 0.80 mV/us of drift after the select at ss_hot, and
   1.24 us of settling. The DC leakage into vg, with vg and amp_out held at
   their levels, was only 30 pA; the drift was the transient solver's charge
   error at the default reltol of 1e-3 (0.039 mV/us at 1e-5). The solver's
   own junction conductance (gmin, about 0.1 nA on the bus) added to it at
   ff_hot. The settle bench now runs at reltol 1e-5 with gmin at 1e-15, and
   settles in 114 ns at ss_hot.

Transfer-phase noise with no DC point
   A 1e12 Ohm resistor from vg to vref lost to leakage at vg, so vg sat at
   1.53 V, amp_out railed and only the S&H's kT/C was left. A noiseless
   1e9 H choke from amp_out to vg now holds the operating point.

Reset noise read as a voltage at vg
   The bus wire's thermal noise and the amplifier's coupling only move charge
   inside the vg network and do not change its total, which is what the
   transfer puts on Ca. The noise bench now senses the reset switch's current
   and integrates it to the frozen charge.

Replica noise on the test gate
   The bench's replica passed its own noise to vtest and raised the test
   current's noise from 0.45 to 0.62 mV. vtest now has a 1 uF bench
   capacitor, as a tester's bias line has.

Corners, mismatch and the drawn core
------------------------------------

These entries were met while closing the corners and drawing the core. The
corner named with each figure is a locked corner or one of the crossing
corners of ``signoff/wascol_crossings.toml``; the run is named with it.

Dark leakage out of pix at ff, 85 C, 1.62 V
   With the select open, pix lost 32.5 mV over 12.5 us at that corner
   (``pixel_dark``, schematic), 1.3 nA through the pix-side lvt pfet, whose
   gate sits only 0.12 V above pix at Vr = 1.5 V while its other side was
   clamped at vref. Three attempts were made and recorded:

   1. A longer pix-side device (24/1 um in place of 8/0.5 um): 12.8 mV, with
      the select's Ron at ss_cold unchanged (14.6 kOhm).
   2. Two 32/1 um devices in series on the pix side: 7.4 mV, Ron 19.9 kOhm
      at ss_cold, too near the 20 kOhm row for what it bought.
   3. Three devices in series with the node next to pix (hi) held at vr by a
      full-Vt pfet while the row is unselected, and mid held at vref as
      before: 0.55 mV with a 32/1 um pix-side device.

   The third was kept. Its first sizing put 40 um2 of select gate in the
   transfer path, whose channel charge lifted the zero level from 0.32 to
   0.385 V at tt and 0.416 V at ff_hot, with full scale at 0.997 V there
   (``readout``, schematic). The pix-side device went back to a small gate
   (10/0.5 um) and the hi hold is 2/0.35 um, so that the middle device's
   leakage moves hi by under 0.2 mV. A short middle device (8/0.35 um) was
   tried next for its low on-resistance, but at fs and 85 C its leakage from
   vr overran the 0.42 um mid clamp, and the bus took 1.9 uA
   (``make crossings``). The middle device is now 14/0.5 um and the mid clamp
   1 um wide, which gives 0.036 nA into the bus there and 18.2 kOhm of
   select resistance at ss_cold against 20 (hand-run ngspice decks on the
   pixel and bus, schematic). Cint was trimmed (l from 6.4 to 6.16 um) for
   the changed parasitics.

   What remains of the droop is not leakage out of pix. The pixel reset's
   turn-off leaves pix about 1.5 mV above vr at fs and 85 C, and that step
   bleeds back to vr through the pix-side device over the integration
   (pix at 1.5015, 1.5013, 1.5009, 1.5004 and 1.5000 V at 0.2, 1, 3, 6 and
   12.7 us, an earlier sizing). The droop is 0.887 mV at ff, 85 C and
   1.62 V, where the row holds it to 1 mV, and 1.77 mV at fs, 85 C and
   1.62 V, which is listed (``make crossings`` at commit df65b24).
   With signal at ff, 85 C and 1.62 V the pix-side device leaks into pix
   from hi: 20 nA over 12.5 us moved pix by 477 mV against 522 mV at 1.98 V
   (hand-run deck on the pixel, schematic), about 9% of the signal at that
   crossing only.

Supply order
   With Vr and Vref applied 1 us before vdd (``supply_order``), Vr sources
   10 to 14 mA through the pixel and bus pfet junctions into their
   unpowered wells. With the first select sizing, the first zero row read
   after vdd came up was 13.2 mV low at ss_cold, because the pixel's mid node
   was left at 1.71 V and its 0.42 um clamp, with 0.72 V of gate drive to
   vref there, could not pull it back in 2 us. The 1 um clamp that the bus
   leakage at fs needed (below) also mends this. The operating conditions
   state the order all the same: vdd first, or Vr and Vref at most
   vdd + 0.3 V.

Noise below 10 kHz
   The noise estimate started at 10 kHz on the grounds that the row reset
   takes slow noise back. It does so only for the part of the amplifier's
   noise that the transfer gain carries. The bench now integrates from 10 Hz
   as well, with the transfer choke raised from 1e9 to 1e13 H (1e9 H is only
   63 GOhm at 10 Hz against Ca's 32 GOhm), and the row takes the larger.

Charge amplifier layout and the reset phase margin
   The first drawn amplifier routed the folding and mirror nodes through side
   channels (33 fF on each folding node) and gave 55.5 degrees in reset at
   ss_hot on the extracted core. Direct drain drops and short folding tracks
   brought it back to 60.5 degrees. Drawing an lvt pfet with other finger
   widths than the schematic's changed its current by up to 47%, because
   ngspice under signoff runs with ``ngbehavior=hsa``, where the finger count
   of pfet_01v8_lvt enters the model; every lvt pfet is drawn at the
   schematic's W/nf.

Coupling from amp_out to hold
   The single transmission gate of the first drawn S&H gave 1.23 fF from
   amp_out to hold in the extraction, from its own source and drain strips,
   against the 0.3 fF budget. The S&H is now a T-switch with the middle node
   clamped to vref while holding, which reads 0.0032 fF.

Ca and Magic's plate capacitance
   Magic adds about 0.09 fF/um2 between a MIM's plates on top of the device
   (9.5 fF on a 10 um square MIM, 35.8 fF on a 20 um one), plus the straps.
   The feedback capacitance in the extracted core was 4.5% high, enough to
   take the typical conversion gain below its window. Ca's MIM was trimmed
   from 15.66 to 15.28 um, so that the MIM's model value (476.2 fF at tt)
   and the extracted capacitance between vg (with vg_sw) and amp_out
   (24.1 fF) come to 500.3 fF. Where that plate capacitance is an artefact of
   the extraction, silicon will show the gain about 4.5% high; the test mode
   measures Cx against the same Ca either way.

Test-mode reference with a drawn Ca
   The AC reference took Ca off as a lone schematic MIM, which no longer
   matched the extracted core's feedback capacitance, and the fit read 7.8%
   off at tt. The reference now drives amp_out with its own sine and takes
   off the capacitance it measures between vg and amp_out (0.5006 pF at tt),
   which gives 1.58% (``testmode``, extracted core, tt).

Row-select driver skew after the select change
   The three-device select put more gate on sel_b, and the true and
   complement select lines crossed 0.306 ns apart at ss_hot against the
   0.2 ns row (``signoff run signoff/wascol.toml``, commit 0eefca2). A
   shorter sel_b pull-down alone moved the skew the other way at ss_cold
   (0.281 ns at 1.0 um), and after the select's middle device grew to
   14/0.5 um the crossing run read 0.507 ns at ss_hot. The sel_b output
   stage is now a 0.7/1.2 um nfet and a 1.6/1.0 um lvt pfet, scaled for the
   select's 13.75 um2 of gate: the worst skew of any driver is now 0.179 ns,
   at ss_cold (``drivers_edges`` at each corner, eight sizings tried).

Supply-order figures
   ``signoff sim signoff/wascol.toml supply_order`` at each corner on the
   final select sizing (schematic pixel, extracted core): Vr sources 12.6 mA
   at tt, 14.2 mA at ss_hot, 10.7 mA at ss_cold and 14.3 mA at ff_hot before
   vdd is up, and the first zero row after it reads within 0.2 mV of a
   column powered in order at every corner (0.0005 mV at ss_cold). The bench
   has no row, so CI does not run it.

Crossings of the supply and temperature ranges
   ``make crossings`` ran each block's shortest bench at eleven crossings
   (``doc/crossings.rst`` keeps the table, commit and date). Three runs of it
   found failures in what was then the design, and each was mended:

   - At fs, 85 C and 1.62 V the bus took 1.9 uA from the short middle select
     device (see above); the middle device went to L = 0.5 um and the mid
     clamp to 1 um.
   - At fs, -40 C and 1.62 V the output drifted by 0.40 mV/us with the select
     held, and settling read 696 ns against 250. A 2/0.35 um full-Vt hi hold
     leaked from vr into hi and through the closed select into vg. At
     0.5/0.5 um it reads 118 ns and 0.09 mV/us; 1/1 and 2/1 um still failed.
   - The sel_b driver (see above).

   What the last run still misses is listed in ``signoff/pending``: the
   driver skew at seven crossings (up to 0.69 ns at fs, 85 C), the select's
   on-resistance at ss with 1.98 V and -40 C (38.5 kOhm) and at sf, -40 C
   (41.2 kOhm), where the kit moves the lvt pfet's threshold by 149 mV and
   the pixel still settles in the transfer (settle 104.6 and 125.4 ns
   there), the dark droop at fs, 85 C (1.77 mV, the reset step bleeding
   back), and the amplifier's gate capacitance at ss, -40 C (40.5 fF, a row
   held at tt and ss_hot). Settling on the extracted core held at every
   crossing, 92.9 to 128.7 ns.

Sequencer, flow and model
-------------------------

These entries were met while registering the sequencer's outputs, taking it
through the stock OpenROAD flow and building the model.

Switch controls decoded from the slot counter
   amp_rst, sample, sel, vref_step and valid were decoded from the slot
   counter after its flip-flops, so a synthesised decode could glitch when
   several counter bits change at once (7 to 8 flips four), and a glitch on
   amp_rst during a transfer would empty Ca. Each output is now the
   flip-flop of the same decode applied to the next state, so the timing
   is unchanged: the testbench passes with the same checks, and the readout
   at tt reads the same figures as before (gain 1.99913 mV/fC, zero level
   349.05 mV, power 0.72302 mW, ``signoff sim signoff/wascol.toml readout
   --corner tt``, extracted core, commit bdc35d5). ``make`` now fails if
   synthesis finds an output that does not come straight from a flip-flop.

Port buffers from delay cells
   The flow's port buffering picked the delay cell clkdlybuf4s15_1 for all
   41 port buffers. The flow now names buf_2 for them.

Slow Liberty corner
   At 1.60 V the kit's standard cells are slower cold than hot (median 6%
   more delay over 428 cells, 25% for the inverter), so the slow corner is
   ss_n40C_1v60 and not the hot file. At 1.95 V cold is the faster, so the
   fast corner is ff_n40C_1v95, 30 mV short of the column's 1.98 V.

Zero-violation reports are empty
   With no violation the router's DRC report and its antenna report are
   empty files, and the counts appear only in the routing log. The flow
   script needs both files and takes the count from the log, and fails if
   the DRC report and the log disagree.

A testbench gap at the longest tint
   Six single gate swaps in the routed netlist were run under the
   testbench. Five were caught; one in the compare that refuses a tint longer
   than the frame less seven clocks was not, because no case sat at that
   limit. The testbench now runs the longest accepted tint and one clock
   more at three frame lengths, and a swap of that compare in the RTL
   (``<=`` to ``<``) gives 8 failures.

Settling read at hold
   The settle bench measures at hold, the S&H output that follows amp_out
   until the sample edge 300 ns after select. The buffered out reaches the
   same 0.6 mV band of its own final value 168.6 ns after select at ss_hot
   (read from the waveform that ``signoff sim signoff/wascol.toml settle
   --corner ss_hot`` wrote at commit d462f72, extracted core), well before
   the valid window opens at 500 ns.

Lone MIMs read 3% high from a transient
   The model bench first read the lone feedback MIM and the known step MIM
   from the current of a source stepping them directly, and both came out
   3% high (490.9 fF against 476.2 fF from the kit), still 0.25% high with
   1 kOhm in series, from trapezoidal ringing. They are now read by a 1 MHz
   ``.ac``.

Model 2.97 mV off at ss_hot
   The first model bench took the test transistor's drain current as the
   pixel's current, a dark pixel's charge for the offset, and three fixed
   steps of the known MIM (0.1, 0.35 and 0.6 V) for Ca. err_mv was 0.99 mV
   at tt, 2.97 mV at ss_hot and 1.56 mV at ss_cold. At ss_hot about 19 pA
   leaks into the pixel, so the drain current was not the net discharge
   current and the model's slope was 0.15% steep, and the steps reached
   down to 0.34 V where the column's charge gain is 0.38% off its value
   over the sweep's range. The bench now takes the current from the charge
   difference of two pixel reads (7 and 250 clocks) and places five steps
   whose charges match codes 7 to 250, so Ca and the offset are fitted over
   the sweep's own output range. err_mv is now 1.05 to 1.15 mV at the four
   corners (``signoff sim signoff/wascol.toml model``, commit 481f906,
   extracted core). The column's outputs move by up to 0.3 mV between
   reltol 1e-3 and 1e-4, which is the floor of this comparison.

Amplifier offset sigma at the plan's 2 mV
   The amplifier's input offset sigma reads 2.008 mV on the extracted core
   (30 samples at tt) against the plan's 2 mV budget, and 2.456 mV on the
   schematic amplifier, whose devices draw other mismatch samples; with 30
   samples a sigma is only known to about 13%. These runs were made on the
   schematic amplifier (``signoff sim signoff/wascol.toml offset`` and
   ``ota_op --schematic`` at tt, in a copy of commit d531402):

   - Each group of devices drawn four times larger in W and L in turn: the
     input pair alone takes the sigma to 0.795 mV, the others leave it at
     2.45 mV, so the pair sets it.
   - Pair 80/0.2 um: 2.152 mV, but 48.2 fF on inn against the 40 fF row.
   - Pair 60/0.25 um: 2.089 mV, 51.1 fF.
   - Pair 100/0.15 um: 2.366 mV, 31.0 fF.
   - Pair 120/0.15 um: 2.177 mV, 35.8 fF, gm 954 uS.

   The last meets the capacitance row with a lower sigma, but it needs the
   pair redrawn with fingers twice as wide, which moves the whole core's
   layout. It is the mend for the core's next revision; until then the row
   stays open.

CI past 30 minutes with the model and the flow
   With the model bench (about 290 s of CPU at each corner, most of it the
   transistor sweep) and the flow (about 480 s on one core), the column's
   sign-off took 1862 s of its own (``signoff run signoff/wascol.toml`` at
   commit d531402, 14360 s of simulation on 8 cores), so CI would have run
   past its 30 minutes. The sweep benches spent most of their steps
   restarting after the corners of the 2 ns clock ramps, which reach only
   the bridge into the sequencer. With 5 ns ramps that cross mid-supply at
   the same instants, ``signoff sim signoff/wascol.toml linearity --corner
   tt`` took 185 s against 246 s, and its figures moved by 0.04 mV at most
   (inl 0.4473 against 0.4563 mV, full scale 847.44 against 847.40 mV). At
   tt the readout's gain reads 1.99945 against 1.99913 mV/fC and the
   test-mode ratio error 1.634 against 1.580% (``signoff sim`` of each at
   tt, commit 86057ab against a72bd26). The crossing, the order of the edges and the 2 ns
   driver edges are unchanged. Two other ways were tried and dropped: a
   digital clock (from d_osc, or inside Icarus) ran the sweep in 55 s but
   stopped with d_cosim's "time reversal" error when ngspice rejected a step
   after the sequencer had moved on, and 10 ns ramps jittered the edges by
   nanoseconds. CI then passed at commit 5bc68c0 in 1790 s, too close to
   its 30 minutes, because under eight runs at once each sweep ran only
   about 10% faster than before. The linearity sweep now waits 18 clocks
   after each row instead of 30, which still leaves the sequencer idle when
   the next code is set (82.25 us of simulation against 88.85 us), the
   flow runs on two threads, and the unit tests run beside the sign-off.

Flow stopped under the unit tests' job server
   Once ``make check`` ran the unit tests beside the sign-off with
   ``make -j2``, CI at commit 6e87b85 stopped the flow at its floorplan
   ("No rule to make target ... 2_1_floorplan.sdc"): the flow's own make
   inherited the job server through MAKEFLAGS and ran its steps in
   parallel, which they do not allow. ``scripts/flow.sh`` now calls the
   flow's make without the calling make's flags.

Model's Cint held the select's charge
   The model bench took Cint as the pixel's charge at Vr 1.5 V over
   Vr - Vref, so the select's fixed channel charge went into Cint (459.2 fF
   against 502.4 fF from the slope at tt), and the model read 15.9 mV low
   at Vr 1.30 V against a zero-current row of the column (``signoff sim
   signoff/wascol.toml model --corner tt``, parameters at commit 21a8d8a,
   row at commit d885ab7, extracted core). The bench now runs zero-current
   rows of the whole column at Vr 1.30 to 1.55 V, reads each row's charge
   into vg through the charge gain of the known steps, and takes Cint from
   the slope over 1.45 to 1.55 V and the select's charge (a model parameter
   of its own, added to selected rows only) from the intercept at
   Vr = Vref; read through the column, that charge counts whatever the
   column adds or cancels at select, and the lone pixel's charges into a
   held vg gave nearly the same Cint (503.0 fF at tt, commit d885ab7). The
   model_vr row, the model against the rows at 1.30 and 1.40 V, reads 0.73,
   1.09, 0.85 and 0.09 mV at tt, ss_hot, ss_cold and ff_hot, and err_mv
   0.41, 1.33, 0.81 and 1.70 mV (``signoff sim signoff/wascol.toml model
   --samples 0`` at commit e475e9c, extracted core), where the fitted offset
   gave 1.00, 1.08, 1.09 and 1.36 mV, because the zero level is now pinned
   by the rows and the column's own bow over the sweep (largest near
   7.65 us) is no longer split about the line. The five rows run as
   one-row frames, a row every microsecond, and the bench took 253.9 s of
   CPU at tt against 224.5 s before (``signoff sim signoff/wascol.toml
   model --corner tt`` at commits e475e9c and 21a8d8a, run side by side).

Second revision of the charge amplifier
---------------------------------------

This revision raised the reset phase margin to the project's 66 degrees,
brought the offset sigma under 2 mV and kept the gain at the bottom of the
output range. Figures marked "edited netlist" come from a hand-run ngspice
deck holding the loop bench's lumped reset loop (1.5 pF on vg, ideal 10 uA)
on the extracted core of commit 21a8d8a, with device lines or wiring
capacitors edited; "schematic" figures come from the same deck on the
schematic core, or from ``signoff sim signoff/wascol.toml ota_op``.

Reset phase margin 60.5 degrees against the project's 66
   The extracted core read 60.5 degrees at ss_hot and 60.8 at ss_cold
   (``loop``, commit 21a8d8a), where the reset loop crosses at 70 and
   91 MHz. With the cascodes at 0.35 um each fold node carries about 45 fF
   against 137 uS of cascode gm at ss_cold, and 40 fF more on each fold
   node cost 6 degrees there (edited netlist).
   Attempts, as pm_reset at ss_hot and ss_cold:

   - Cascodes XMP3, XMP4 and XMPC from L = 0.7 to 0.5 um: 63.3 and
     62.8 (edited netlist). At 0.35 um: 65.8 and 64.2, with 1.0 dB less gain
     at 0.2 V out and 2.1 dB less at 0.3 V at tt (schematic). Kept.
   - Reset switch three times wider on top of that: 67.9 and 65.1 (edited
     netlist). Not kept: three times the switch charge for 1 degree cold.
   - Mirror XMN5/XMN6 at half width: 1.5 and 1.7 degrees more, but 2.8 dB
     less gain at 0.2 V out at tt (schematic). 7/0.35 um instead gives
     3 degrees for 1 dB, which was kept.
   - Top sources XMP1/XMP2 and their bias sources at a quarter of their
     area with the same W/L: 1.5 and 0.2 degrees (edited netlist), partly
     from a shift of the branch current. Not kept, for the top sources'
     mismatch area.
   - Input cascodes XM1C/XM2C at half width: 1.1 degrees at ss_cold
     (edited netlist), kept and later halved again.
   - Tail at 80 uA (eight units instead of nine), with the top sources
     trimmed so that the gain at the bottom of the range is kept: the loop
     crosses about 10% lower and gm stays at 775 uS at ss_hot, over the
     750 uS row. The trim is the bias sources' length (1.72 um against the
     top sources' 2 um), which leaves 6.5 uA in each folded branch at tt.
     More branch current would raise the fold pole, but every 0.02 um of
     that trim moves the gain at 0.3 V by about 0.5 dB.

   With the larger input pair (next entry) these gave 72.6, 70.0, 71.5 and
   74.7 degrees at tt, ss_hot, ss_cold and ff_hot on the schematic, and
   67.8, 64.8, 66.1 and 70.8 on the first redrawn core (``loop``, extracted,
   uncommitted layout). Its wiring on the fold nodes was 16 fF each, most
   of it from the top row's metal1 strips beside their gates, and 30 fF
   on each pair drain, mostly to the tail strips. Fold tracks in metal3
   read 17.5 fF and 64.6 degrees at ss_hot, and were dropped. Strips in
   local interconnect, with a contact at each tap, took the drains to
   18 fF and the folds to 13 fF: 65.8 and 67.1 degrees at ss_hot and
   ss_cold. The input cascodes at 3 um fingers then gave 69.8, 66.7, 67.9
   and 73.1 degrees at tt, ss_hot, ss_cold and ff_hot (``signoff sim
   signoff/wascol.toml loop`` at each corner, extracted core, commit
   6f8f972), with the transfer at 88.2 degrees or more and the buffer at
   63.8 at ff_hot. A top row at 2.15 um and bias sources at 1.86 um read
   69.9, 67.3, 66.9 and 73.6 (commit 37fba0b), but 2.11, 2.25 and 2.04 mV
   of offset sigma over three draws, so the core went back to 6f8f972.

Offset sigma and the input pair
   The 120/0.15 um pair of the first revision's notes puts 43.5 fF on inn
   at ss, -40 C (``ota_op`` at ss_cold, schematic), where the crossing row
   holds 40 fF, and 112/0.15 um puts 41.1 fF there. Lengths of 0.16 and
   0.17 um give 43.5 and 50.1 fF at widths of 100 and 104 um. The pair is
   now 104/0.15 um in sixteen units of two 6.5 um fingers, ABBA BAAB BAAB
   ABBA with a dummy at each end: 32.7, 35.6 and 39.0 fF at tt, ss_hot and
   ss_cold, and 39.0 fF at the ss_1v62_cold crossing, with gm of 859 uS at
   tt and 775 uS at ss_hot. The sigma reads 1.812 mV (``signoff sim
   signoff/wascol.toml offset --corner tt --samples 30``, extracted core,
   commit 6f8f972), and 1.433 and 1.824 mV with ``--seed 2`` and
   ``--seed 3``. On the schematic an earlier sizing with the same pair
   (top sources at 2.3 um) read 2.316 mV, and the core of commit 37fba0b
   read 2.11 mV, so with 30 samples the row is met with little margin.

Gain at the bottom of the output range
   Shorter cascodes and a smaller mirror take gain at the bottom of the
   range, and more branch current takes it everywhere. The larger pair
   gives about 0.6 dB back. With the trim above, the DC gain at 0.2, 0.25
   and 0.3 V out is 56.7, 64.9 and 67.7 dB at tt and 49.8, 60.1 and
   65.1 dB at ff_hot, against 55.3, 63.9 and 67.6 dB and 47.3, 58.2 and
   64.0 dB before (``ota_op``, schematic, commits 6f8f972 and 21a8d8a). At
   0.6 V out the gain fell from 72.2 to 68.5 dB at tt, and at 0.9 V from
   60.1 to 51.1 dB at ss_hot. Nonlinearity over the sweep is 0.41, 0.48,
   0.20 and 1.01 mV at tt, ss_hot, ss_cold and ff_hot (``linearity
   --samples 0``, extracted core, commits af0ec6b and 6f8f972, the same
   core), over outputs from 363, 428, 393 and 335 mV. The zero level that
   the select's charge cancellation will bring to about 0.23 V at ff_hot
   was not simulated here; there the gain lies between 49.8 and 60.1 dB,
   against 47.3 and 58.2 dB before.

Reset residue with the slower reset loop
   The reset loop now crosses at 61 to 81 MHz, which still leaves about
   twenty of its time constants in the 50 ns reset. The amplifier's output
   before each select sits within 3 mV of vref at every corner, and
   settling after select reads 85.7, 131.2, 117.6 and 95.8 ns at tt,
   ss_hot, ss_cold and ff_hot (``signoff sim signoff/wascol.toml settle
   --samples 0`` at each corner, extracted core, commit af0ec6b, whose
   core is that of 6f8f972), against 128.6 ns at ss_hot before. The readout
   reads a zero level of 349.6, 416.7, 381.8 and 320.0 mV, full scale of
   847.4, 861.3, 814.6 and 892.1 mV and a gain of 1.997 mV/fC at tt
   (``readout`` at the same commit), within 1 mV and 0.1% of the figures
   of the first revision, so no reset residue reaches the output.

Side effects on the other rows
   The lower tail current and the larger pair lowered the read noise
   estimate from 0.543 to 0.502 mV at tt and from 0.522 to 0.480 mV at
   ss_hot (``signoff sim signoff/wascol.toml noise``, extracted core,
   commit af0ec6b), the zero-current sigma reads 4.72 mV against 4.54
   (``zero --corner tt --samples 30``), settling over 30 mismatch samples
   at tt takes at most 104.0 ns against 90.4 (``settle --corner tt
   --samples 30``), and the column's power at tt fell
   from 0.723 to 0.695 mW (``readout``). The test mode's Cbus/Ca error rose
   from 1.63% to 2.62% at tt and reads 2.05% at ff_hot, with a largest
   residual of 0.22 mV at tt (``testmode --samples 0`` at tt and ff_hot,
   same commit): the fit now reads 3.168 against 3.253 from the AC
   reference. Over 30 mismatch samples at tt the error is 2.35 to 2.80%
   (``testmode --corner tt --samples 30``), against 2.04% at most before.
   The rows hold 5% and 0.5 mV. The cause was not isolated in this
   revision.

Core area and wiring
   The redrawn amplifier is 74.6 um wide against 63.8 um, because the
   pair's sixteen units sit in one row beside the tail. The core is
   133.9 by 42.3 um (5664 um2, against 5207 um2) with 503.3 fF of
   extracted wiring capacitance (493.9 fF in the extraction of commit
   21a8d8a), and ``signoff run signoff/wascol_core.toml`` ends SIGNOFF
   PASS with DRC, LVS, settling at the four corners, the hold coupling
   (0.0032 fF) and the missing-via fault caught. The fault's patch needed
   no change, because the core's script did not change.

Overload, dark droop and the cold select
----------------------------------------

These entries were met while adding the overload bench and mending the
pixel's dark droop at fs, 85 C, 1.62 V. Column figures are from the
schematic pixel, bus, drivers, buffer and bias with the extracted core.

Overload memory on det
   After rows driven far past full scale (``overload``: two one-row frames
   of tint 7 with the test gate at 1.0 V, about 15 uA), det fell to 0 V and
   came back only through Minj's subthreshold current, so the next
   integration began from a det level set by the last row (0.565 V after
   the overload against 0.704 V after a zero row at tt, 0.645 against
   0.762 V at ff_hot). XMdet, a full-Vt pfet from det to vr on rst_b, then
   set det at every pixel reset (it was later removed, see "det set to vr
   at each reset cost every lit row its charge"): both rows start within 0.5 mV of each
   other at every corner (1.573 V at tt), and pix just before the select
   reads the same after either row. We tie it to vr and not to vref, so
   that the detector's current in reset (20 nA a pixel, 15 uA under
   overload) stays on vr, as it did through Minj and the reset, and never
   loads the amplifier's reference (``signoff sim signoff/wascol.toml
   overload`` at tt, ss_hot, ss_cold and ff_hot, commit 95872d2).

Overload recovery at ff_hot
   The overload row compares a zero-current row after the overloaded rows
   with one after a zero row, and is still missed at ff_hot. Attempts, each
   ``signoff sim signoff/wascol.toml overload`` at the corners named:

   1. Before any change (commit 896db2c): 0.039, 0.041, 0.071 and
      1.927 mV at tt, ss_hot, ss_cold and ff_hot.
   2. det set to vref at each reset by an lvt pfet (working copy of commit
      896db2c): 2.062 mV at ff_hot and 0.034 mV at ss_cold, with det
      starting at 1.017 V after either row.
   3. det set to vr (commit 95872d2): 0.054, 0.191, 0.044 and 2.040 mV.

   What is left is not in the pixel. The S&H's capacitor still holds the
   overloaded output (1.85 V at ff_hot) when the next row's sample closes
   with its select, the amplifier must pull it down to 0.32 V inside the
   transfer, and amp_out is still 2.3 mV off its final value at the sample
   edge. A copy of the bench in which the overloaded rows are not sampled
   reads 0.024 mV at ff_hot and 0.0009 mV at ss_hot (commit 95872d2). The
   mend belongs to the S&H or its timing; see "Hold capacitor's memory of an
   overloaded row" below.

Full scale and the shortest Tint with det reset
   With XMdet, det started each integration at vr, about 1.1 V above its level at
   20 nA, so the test current first discharges det's 4 fF (about 4.3 fC,
   210 ns at tt) before pix moves. Full scale at tt went from 847.4 to
   838.9 mV (``signoff sim signoff/wascol.toml readout --corner tt``,
   commit 95872d2) and the gain from 1.999 to 1.967 mV/fC (test current
   read through the select, see below). The shortest Tint stays on the
   line: inl is 1.238, 1.270, 0.738 and 1.629 mV at tt, ss_hot, ss_cold
   and ff_hot, against 0.447 mV at tt and 1.12 mV at ff_hot before, with
   the worst point at 0.35 us at each corner (``signoff sim
   signoff/wascol.toml linearity --samples 0``, commit 95872d2). Setting
   det to vref instead would cost half as much (842.9 mV at tt) but puts
   the detector's current on the reference.

Shortest Tint lifted by the test gate
   At tt the 0.35 us point sits 1.8 mV above the line through the other
   ten (``linearity`` at commit 95872d2). det's 1.1 V fall after each
   release couples through the test device's gate-drain capacitance onto
   vtest, whose bias in the column benches is a diode-connected replica at
   20 nA (about 1.7 MOhm against some 0.7 pF of gate), so the test current
   stays a few percent low for about a microsecond. With vtest decoupled
   by 1 uF, as the noise bench does for a tester's bias line, inl at tt is
   0.327 mV (copy of the linearity bench, commit 95872d2). The model's
   two-point pixel line carries the same error: err_mv is 2.123, 1.351,
   1.556 and 1.557 mV at tt, ss_hot, ss_cold and ff_hot against 1.05 to
   1.15 mV before (``signoff sim signoff/wascol.toml model``, commit
   95872d2).

Test current with det reset
   A pixel held in reset no longer carries the integrating test current.
   det sits at vr there, and the test device's drain at 1.5 V instead of
   0.43 V raises its current by 10% (21.95 nA against 19.93 nA at tt).
   ``pixel_cint`` now reads the test current from the bus through the
   closed select with the reset open (19.93 nA at tt), and its Cint now
   includes det, which follows vr through XMdet in the sweep (0.4990 pF
   against 0.4959 pF at tt, commit 95872d2). The readout bench's meter
   pixel is still held in reset, so its gain reads 1.786 mV/fC at tt; a
   copy of that bench with the meter read through the select gives 1.967,
   1.749, 1.740 and 2.242 mV/fC at tt, ss_hot, ss_cold and ff_hot (commit
   95872d2). The meter and pixel_cint keep reading the current through the
   select after XMdet was removed.

Dark droop at fs, 85 C, 1.62 V
   The pixel reset's turn-off left pix about 1.5 mV above vr at that
   corner, and the step bled back to vr through the pix-side select device
   over the integration: 1.77 mV against 1 mV (``make crossings``, commit
   df65b24), and 1.732 mV with the det reset alone (working copy of commit
   896db2c). The reset device went from 0.6/0.35 um to the kit's smallest
   pfet_01v8, 0.42/0.15 um, with a third of the channel charge. The step
   is now 0.7 mV, and the droop 0.916 mV at fs, 85 C, 1.62 V and 0.366 mV
   at ff, 85 C, 1.62 V (``signoff sim signoff/wascol_crossings.toml
   pixel_dark``, commit 95872d2, schematic), each now a row.

Select on-resistance at the cold crossings
   The select reads 38.5 kOhm at ss, 1.98 V, -40 C and 41.2 kOhm at sf,
   1.62 V, -40 C against the 20 kOhm row (``signoff sim
   signoff/wascol_crossings.toml pixel_transfer``, commit 95872d2). Two
   ways were tried:

   1. All three select devices twice as wide (20/0.5, 28/0.5 and
      10/0.35 um, pixel only): 15.9 and 16.7 kOhm, but the zero level at
      tt rose from 348.9 to 370.6 mV with twice the select's gate, and the
      sel_b driver's skew reached 0.344 ns at ss_cold and 0.788 ns at
      ss_hot against 0.2 (copies of ``readout`` and ``drivers_edges`` on
      the wider pixel). Not kept.
   2. The transfer judged where the resistance would matter: pix - vg
      250 ns after select is 0.0002 mV at ss, 1.98 V, -40 C and 0.0001 mV
      at sf, 1.62 V, -40 C, settling in 105.6 and 126.2 ns (``signoff sim
      signoff/wascol_crossings.toml settle``, commit 95872d2). This is now
      the crossing row pixel_transfer_cold, and the select is unchanged.

Release-grade column
--------------------

These entries were met while taking the select's charge out of the zero
level, redrawing the drivers and adding the review's rows. Unless a line
says otherwise, a figure is from ``signoff sim`` of the named bench at the
named corner, on the extracted core with the other blocks as schematics.

Zero level 49 mV high from the select's channel charge
   The three select devices draw about 25 fC from vg as they turn on, which
   put the zero level at 349 mV and full scale at 847 mV at tt. A
   column-level lvt pfet with both ends on vg (``wascol_comp``) now holds a
   channel while no row is selected and gives it back as the select closes.
   Its gate has its own driver stage from a new registered sequencer output,
   ``comp``, high while any row is selected and through a whole test-mode
   run, so that the device stays part of Cx there. At the selects' own gate
   area (27.5/0.5 um) the zero level read 314.1 mV and full scale 811.2 mV
   at tt (readout); at 38/0.5 um it reads 300.1 and 796.8 mV. The zero
   level's temperature drift fell from about 340 uV/K (327 to 370 mV over
   -40 to 85 C) to 8 uV/K (zero_drift, tt).

Driver skew at the crossing corners
   The old drivers made the complement with a pass gate and the true phase
   with an inverter, so the two paths met different devices and crossed up
   to 0.69 ns apart at fs, 85 C. Each switch control now leaves the
   sequencer with its complement from a flip-flop of its own, and each
   phase passes two equal inverters, so on either edge both paths meet one
   nfet and one pfet transition. Three attempts are recorded, each over the
   main corners and the crossings on the drivers bench, whose loads are now
   the switches' own gates instead of fixed capacitors:

   1. Stage 1 a copy of the output stage with a dummy of gate capacitance,
      outputs of 1 to 3 ns: 0.89 ns worst (sel, fs, 85 C, 1.62 V). The
      select's and the S&H's complement phases drive pfets with their
      channels near vref, which load the edge differently from the true
      phase's nfets, and the 2 ns sequencer edges met a switching threshold
      that moves with process in the first stage only.
   2. Dummy gates with their channels on vref, sized so that each phase
      carries a mirror of the other phase's switch gates: 0.37 ns worst
      (sel, ss, 1.98 V, -40 C); slower stages (1.5 to 3.7 ns edges) gave
      0.41 to 0.52 ns.
   3. Faster select and S&H stages (0.5 to 1 ns edges) with the first
      stage's dummy retuned: 0.241 ns worst (sel, fs, 85 C, 1.62 V, the
      falling edge of sel_t), 0.162 ns at most at the four main corners.

   The remainder at fs and hot is the first stage's switching threshold,
   which sits about 0.14 V below mid-supply there and meets the sequencer's
   2 ns edges, against the faster edge between the stages. The crossing row
   stays listed with its figure.

Drivers bench with the whole core
   Loading the drivers with the extracted core itself made each run of the
   drivers bench take about 2 minutes under load. The bench loads them with
   the reset switch and S&H subcircuits, whose gates are the same devices,
   and 20 fF of wire on every line.

Testbench checks that never ran
   The complement checks first asked Icarus for ``$isunknown`` of a
   concatenation of the five controls, which returned 1 for known values
   after the first few microseconds, so the check ran 48 times in 24174
   clocks. Each signal is now tested on its own; a complement driven from
   the wrong next-state bit gives 5187 failures.

A parameter named ln
   ngspice reads ``ln`` in a subcircuit's parameter expressions as the
   natural logarithm, so the driver's first parameter names (``ln`` for the
   nfet's length) failed to parse. The lengths are ``l_n`` and ``l_p``.

Hold capacitor's memory of an overloaded row
   With the select's charge cancelled the zero level at ff_hot fell to 0.20
   V, and the overloaded row's 1.85 V on the S&H capacitor, which the
   amplifier met at the next row's sample edge near the bottom of its range,
   left that row 11.5 mV off (overload, ff_hot, commit 791e842). The sample
   now closes with the amplifier reset at clock 0, while amp_out still sits
   where the hold capacitor does, and both go to the reset level together.
   Closing it later inside the reset left a second step for the reset to
   take up: from clock 3 the row read 2.24 mV off at ff_hot, from clock 2
   0.15 mV at ff_hot but 0.634 mV at ss_hot and 0.548 mV at tt, and from
   clock 1 0.72 mV at ss_hot. From clock 0 it reads 0.041 mV at ss_hot (the
   overload bench with its sample edge moved, commits 791e842 and c51dac0).
   The valid window is now clocks 15 to 19 of the row instead of 15 to 4 of
   the next, and the sample edge that defines Tint stays at clock 11.

Settling near the bottom of the range
   With the zero level at 0.30 V at tt and 0.21 V at ff_hot, the settle
   row's step ends where the amplifier's output devices are near the edge of
   saturation, and the output dips 1.1 mV (tt) and 7 mV (ff_hot) below its
   final value before it recovers. Settling took 152 ns at tt with the
   compensation switching, against 118 and 117 ns with the compensation
   device held on or held off, where the zero level stays at 350 mV (settle
   bench at tt with the device's gate held, commit c51dac0 with the sample
   at clock 0). A slower edge on the device's gate (its driver at L = 2 and
   4 um) gave 153 ns at tt and 176 ns at ff_hot, the same as its own driver,
   so the time goes to the lower level, not to the device's charge. The
   locked 250 ns row holds at every corner; the 150 ns stretch row is
   missed at tt and ff_hot and listed.

Pixel reset device leaking into a selected pixel
   ``make crossings`` at commit a0e1343 found settling of 664 ns and an
   output slope of 0.45 mV/us at fs, 85 C, 1.62 V. Mrst at 0.42/0.15 um,
   off with its gate only 0.12 V above vr, leaked from vr into pix once the
   select had pulled pix to vref. The old 0.6/0.35 um device gave 0.007
   mV/us and 174 ns there, and neither removing the det restore nor the
   compensation device changed the slope. Lengths between were tried against
   the dark droop at the same corner (settle and pixel_dark benches at
   fs_1v62_hot): L 0.25 gave 0.027 mV/us but 1.133 mV of droop, L 0.2 0.037
   mV/us and 1.022 mV, and L 0.18 0.071 mV/us, 169 ns and 0.979 mV. Once det
   was no longer set at each reset (next entry) the droop there rose to
   1.011 mV at L 0.18; L 0.17 gives 0.988 mV, 0.107 mV/us and 166.5 ns, and
   L 0.16 0.964 mV and 0.226 mV/us (same benches and corner, working copies
   of commit cd135ed). L 0.17 is kept; both rows hold there with little to
   spare.

det set to vr at each reset cost every lit row its charge
   The column's sign-off at commit cd135ed read the model 9.5 to 12.3 mV off
   the transistors over the Tint sweep at the four corners, against 3 mV,
   with the zero-current rows still within 1 mV. With det taken to vr at
   each reset, a lit row's detector current first pulls det from vr down to
   where Minj conducts, and that charge never leaves Cint, so every lit row
   reads a fixed amount low that no zero-current row shows (full scale 786
   against 811 mV at tt). A copy of Minj fed from vr in place of the pfet,
   which takes det to its own operating point, still read 3.82 mV at tt
   (model bench at tt, working copy of commit cd135ed). With no det set at
   all the model reads 0.52 mV at tt, and the overload row holds anyway,
   because its miss came from the S&H, which now closes with the amplifier
   reset: 0.14 mV at ff_hot and 0.21 mV at ss_cold (overload bench, same
   copy). During a reset pix sits at vr and Minj recharges det from vr, not
   from Cint, so det comes back from an overload before the next
   integration in these runs. The det device is gone.

Model at ff_hot with the zero level near the floor
   With the compensation device at 38 um the select's charge was
   overcompensated by 14 fC at ff_hot, the zero level there fell to 0.207 V,
   and the model read 3.76 mV off the transistors over the Tint sweep and
   3.70 mV at Vr 1.30 and 1.40 V (the column's CI run at commit f75b4ae,
   stopped during its mismatch samples). The parameters' Vr point at 1.55 V
   put that corner's zero-current row below the chain's floor, so Cint now
   comes from 1.45 and 1.50 V alone: model_vr 1.20 mV, but the sweep still
   3.26 mV (model bench at ff_hot on that change). At 30 um the model reads
   2.33 mV at ff_hot with 1.5 fC left over, and the zero level 309 mV at tt;
   at 34 um 2.60 mV and 303.6 mV, which is kept (model bench at ff_hot and
   readout at tt, working copies of commit f75b4ae with the new Vr points).

CI's budget, the margins and the lag
------------------------------------

These entries were met while bringing CI inside its CPU budget, designing
both offsets to 1.7 mV and holding the model to half its limit.

Model's charge gain near the output floor
   The model read 2.60 mV at ff_hot (the column's CI run at commit
   b108a31): its charge gain is one constant from five known-MIM steps
   between 0.33 and 0.89 V, and its zero level comes from zero-current rows
   at 0.22 V, where the transistors' charge gain is lower. The core bench
   now steps the known MIM eight times, from 0.85 V down to 0.17 V, and
   reads the amplifier's input vg - Vref at each sample edge. At ff_hot it
   moves from -0.12 mV at 0.85 V to 0.42 mV at 0.17 V, and with the load on
   vg (about 5.7 times Ca) that is 2.2 mV of the zero level. With that table
   the eight steps lie on one line of amp_out against charge within 0.16
   mV, against 0.73 mV without it. The model now carries the table and
   adds the finite gain's share to each settled level, and the fits take
   it out of the steps and of the zero-current rows. err_mv went from 2.60
   to 1.43 mV at ff_hot, and reads 0.57 (tt), 1.25 (ss_hot) and 1.19 mV
   (ss_cold), with model_vr at 0.04 to 0.91 mV (``signoff sim
   signoff/wascol.toml model`` at each corner, commit 3360ec2, extracted
   core).

Hold shift taken from the steps
   The held output less amp_out at the sample edge varies by 5 mV over the
   eight steps (-1.5 mV at 0.24 V, +3.5 mV at 0.85 V) and not smoothly, so
   a second column of the table carried it as the S&H's shift. That gave
   err_mv 1.18 mV at ff_hot but put model_vr at 2.31 mV (Vr 1.30 V),
   because the test slots and the pixel rows read other shifts at the same
   level (-1.0 mV at 0.244 V in the test mode against -1.5 mV at 0.242 V in
   a step slot), so the wiggle is not the S&H's alone. The table keeps the
   amplifier's input only, against the held output level, and the fit of
   the steps keeps the S&H's and buffer's gain in Ca as before (the
   model bench's figures replayed from the ff_hot run's files).

What the model still misses
   Over the sweep a lit row at code 7 reads 0.25 to 0.82 mV under the model
   at every corner, while the zero-current rows that set Cint and Qsel are
   matched within 0.04 mV at their own Vr. A dark row's det starts from
   another level than a lit row's (the lag below), so the dark rows carry a
   charge that the lit rows do not; the model has no term for it. It
   stays inside model_margin at every corner with the margins above.

Icarus and a string parameter
   The model's table file name, a ``parameter string``, could not be passed
   on from the records testbench to the model's instance ("Unable to bind
   variable"). An untyped parameter holding the string is passed, with a
   comment at the parameter.

Supply-order shift read as a missing prefix
   The new supply_order_shift row first came out unjudged: signoff took
   0.007 mV against a 0.6 mV limit for a figure without its unit's prefix.
   The bench lists the figure as printed.

Amplifier offset against the 1.7 mV aim
   The amplifier's offset was split by device on the schematic (each
   device's sensitivity times its mismatch, read from the operating point
   of ``signoff sim signoff/wascol.toml offset --schematic`` at tt, commit
   b108a31): the input pair 1.635 mV, the mirror sinks 0.586, the top
   sources 0.470, the input cascodes 0.30 and the rest under 0.02 mV, 1.825
   mV in all. On the extracted core each 6.5 um finger of the pair is a
   device of its own with the kit's small-device term, so the pair alone
   gives 1.786 mV and the whole 1.965 mV expected. Splitting each extracted
   sample by device gives the pair 1.686, 1.592, 1.956 and 2.115 mV for
   seeds 1 to 4 (pooled 1.849), and the measured offsets 1.651, 1.433,
   1.824 and 2.339 mV (pooled 1.843, ``offset --seed N`` for N = 1 to 4,
   30 samples each). Thirteen changes of the other devices were run on the
   schematic with the reset loop at ss_hot and ss_cold (schematic
   baseline: pooled 1.775 mV, 70.96 and 72.35 degrees):

   - Top sources at L 4 um with their bias sources at 3.47 um: pooled
     1.722 mV, 71.07 and 70.70 degrees (the cold branch current falls from
     7.12 to 6.16 uA).
   - That, with the mirror sinks at 7/0.7 um: 1.664 mV, 67.41 and 66.61
     degrees; at 10/0.7 um 1.657 mV, 65.59 and 64.76 degrees. The mirror's
     gate area sits on its own pole.
   - That, with longer input cascodes (6/0.6 um): 1.716 mV, 70.23 and 69.75
     degrees; they lower the pair's drain and raise every other device's
     share.
   - The best mix, mirror 10/0.7 um, cascodes 6/0.45 um and 70 fF on the
     mirror's sink node (which adds about 0.8 degree a 10 fF there): 1.648
     mV at 68.07 and 67.14 degrees on the schematic, about 4 degrees under
     the extracted core's 66-degree row and about 1.85 mV expected on the
     extracted core.

   None reaches 1.7 mV on the extracted core without the reset margin, so
   the amplifier is unchanged and the aim stays in the pending list. The
   pair's finger width is the lever left: 13, 26 and 52 um fingers would
   bring the pair's term to 1.705, 1.665 and 1.645 mV, which the core's
   redraw into the column strip can take. Judged over 120 samples, the
   drawn amplifier reads 1.972 mV at tt (``signoff sim signoff/wascol.toml
   offset --corner tt``, commit 3360ec2).

Buffer offset against the 1.7 mV aim
   The buffer's offset read 2.039, 1.986, 1.469 and 1.940 mV over seeds 1
   to 4 (pooled 1.872, ``signoff sim signoff/wascol.toml offset --corner tt
   --samples 30 --seed N``, commit b108a31). Split by device on the
   schematic (each gate's sensitivity from a 1 mV step in series with it,
   times its threshold mismatch), the pair (160/1 um) gave 1.218 mV, the
   folded sinks (32/2 um, gm/Id 16.4) 1.058 and the top mirror (28/2 um)
   1.058, with everything else under 0.07 mV. The sinks and the mirror were
   moved to low gm/Id and the pair enlarged:

   - Sinks 12/6 um, their gate line at L 6 um, mirror 8/4 um: 1.376 mV on
     seed 1, but the follow error rose to 0.268 mV at ss_cold. At 0.85 V in
     the tail leaves saturation at 1.62 V, the branches carry up to 18 uA,
     and the high-overdrive mirror took an input cascode out of
     saturation.
   - Sinks 18/6 um, mirror 10/4 um, the pair's drains lowered: 1.366 mV, 0.077
     mV follow error, 59.74 degrees at ff_hot.
   - With the pair at 200/1.2 um: pooled 1.143 mV, but 58.21 degrees at
     ff_hot, from the pole on the mirror's gate area.
   - Sinks 24/6 um, mirror 6/3.5 um: pooled 1.174 mV, 61.64 degrees, but
     0.130 mV follow error at ss_cold.
   - Mirror 7/3.5 um (kept): 1.211, 1.285, 0.782 and 1.355 mV, pooled 1.180
     mV; 1.206 mV over 120 samples on seed 1. pm_buffer 61.06 degrees at
     ff_hot, follow error 0.085 mV at ss_cold, 187 to 202 uA.

   The sinks now carry 0.399 mV, the mirror 0.814 and the pair 0.994, 1.346
   mV expected. pm_buffer at ff_hot fell from 63.78 to 61.06 degrees, from
   the pole on the larger mirror's gate area, and stays over the plan's 55.
   The supply-order row's shift at ff_hot reads 0.092 mV against 0.014 mV
   with the old buffer (``signoff sim signoff/wascol.toml supply_order
   --corner ff_hot`` at commit b108a31, and the column's sign-off in the CI
   run at commit cd05620), against its 0.6 mV; the cause was not looked
   into further. The buffer's input capacitance grew from 0.23 to 0.35 pF on
   about 1 pF of hold, its noise fell from 0.179 to 0.137 mV and the
   column's from 0.505 to 0.489 mV at tt, and settling at ff_hot moved from
   172.3 to 174.8 ns (``signoff sim`` of loop, buffer_dc, readout, noise
   and settle on the change, extracted core). A smaller Miller capacitor is
   not bought by this change: 1800 um2 (two MIMs of 30 um) gives 58.5
   degrees at ff_hot, 60.8 with the output device widened from 140 to 180
   um (about 40 uA more), from an AC deck that gives the loop bench's
   buffer figures.

Sweep benches bound by the clock
   The linearity sweep took about 214 s of CPU a run at tt, 37154 time
   points over 82 us, because ngspice restarts its step at each corner of
   the sequencer's clock. The sequencer's outputs are now written as PWL
   edges by its own Icarus run at build time (``make stimulus``), at the
   times that the live bridges gave them: 215 of the linearity deck's 225
   edges agree to 1 ps, and the other 10 (amp_rst and sample) came 0.5 ns
   early in the live run, where ngspice's point after the clock's crossing
   fell 0.5 ns after it. Replayed at ngspice's defaults the sweep took 34.6
   s, but without an XSPICE device ngspice no longer forces trtol to 1, and
   the points drifted by up to 0.67 mV with Tint (INL 0.087 mV against
   0.167). Tighter steps were tried on the replay at tt (CPU s, largest
   move of a point against b108a31's): trtol 1, 50.1 s and 0.245 mV;
   reltol 3e-4, 64.5 s and 0.061 mV; reltol 1e-4 with a 50 ns step, 49 to
   53 s and 0.028 mV; reltol 1e-4 with a 200 ns step, 29.5 s and 0.240 mV;
   reltol 2e-4 with a 50 ns step, 27.3 s and 0.097 mV. The linearity deck
   keeps the last (INL 0.197 mV at tt against 0.167, 0.644 mV at ff_hot
   against 0.599, 0.329 mV worst over 30 samples against 0.306), and the
   model bench's sweep the one before, so the model bench takes 105 to 120
   s a corner against 270 s (``signoff sim`` of each at the corners named,
   extracted core, on the changed decks against b108a31's). With the test
   mode still live (below), CI at commit cd05620 spent 119.0 CPU-minutes in
   ``make test`` against 223 at b108a31: 112.9 in the column's
   configuration, of which the sequencer's flow took 7.7, 2.2 in the drawn
   core's and 3.3 in the crossings', in 914 s of wall time on 8 cores. The
   same CI run again at commit ff384ff, with no change to any bench, spent
   132.8 CPU-minutes (125.9 in the column's configuration, the flow 7.8, in
   1043 s), so the machine's CPU time moves by about 12% from run to run and
   one CPU-minute under the budget was no margin. That led to the test
   mode's replay below.

Model's zero-current rows off by 0.2 mV at ff_hot
   Against the same rows at reltol 1e-5, b108a31's zero-current rows of the
   model bench were up to 0.21 mV off at ff_hot. With the sequencer
   replayed, the rows at reltol 1e-4 and 10 ns steps were still 0.04 mV off,
   so that deck runs at reltol 1e-5 with 2 ns steps (33 s at tt, against
   30.7 s live). Live and replayed rows agree within 0.014 mV when both run
   at reltol 1e-5.

Test-mode replay with a transient reference
   Replayed, the test mode took 40.5 s against 69.4 s at tt with the same
   figures (ratio error 2.563 against 2.579%), but over 30 samples one
   sample read 4.264% against 2.92% worst before. That sample alone, on
   signoff's own deck with its seed, read 2.704% live, 2.714% replayed at
   reltol 1e-5 with 2 ns steps, and 2.394 to 3.343% at settings in between:
   the transient AC reference moves by 0.3 to 1.5% with the time steps, and
   only the live clock's dense steps held it. That reference had been a
   transient only because d_cosim cannot be set up again for a second
   analysis. With the sequencer replayed there is no d_cosim in the deck,
   so the reference is now an ``.ac`` of the reference column at 1 MHz, one
   drive on vg and one on amp_out, and the test mode is replayed with
   reltol 2e-4. Against the live deck (the column's sign-off in the CI run
   at commit cd05620) the fitted ratio reads 3.2194 against 3.2191 at tt and
   3.5921 against 3.5929 at ff_hot; the reference's Ca reads 0.08% (tt) and
   0.18% (ff_hot) under the transient's, so the ratio error moves from
   2.566 to 2.650% at tt, 2.012 to 2.242% at ff_hot and 2.509 to 2.492% with
   150 fF more on the bus, and the worst of 30 samples from 2.974 to 2.898%
   (``signoff sim`` of testmode and testmode_bus150 at tt and ff_hot and of
   the 30 samples at tt, extracted core, on the change). Each run takes
   about 36 s against 66 s.
