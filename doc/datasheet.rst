wascol column readout
=====================

wascol is one column of the readout of a thermal-imaging array on SKY130. A
direct-injection pixel integrates the detector current on a 0.5 pF MOS
capacitor Cint that starts from Vr. At the row's select the pixel is put on
the column bus, whose virtual ground a folded-cascode charge amplifier holds
at Vref, so Cint's charge moves onto the 0.5 pF MIM feedback capacitor Ca. A
sample-and-hold keeps the row's result while the next row is read, and a
two-stage Miller buffer drives it into 5 pF. A sequencer in SystemVerilog
runs the rows with a reset pointer, so every row integrates for exactly the
programmed number of clocks, and a production test mode measures the bus
capacitance against Ca with no detector bonded.

The settled output of a row is

    V0 = (1 + Cint/Ca) Vref - (Cint/Ca) Vr + I Tint / Ca

where I is the current that discharges Cint over the integration time Tint.
With Vr = 1.5 V, Vref = 0.9 V and Cint equal to Ca, a dark pixel reads near
0.3 V and the output rises by 2 mV for each fC of integrated charge. The three
select devices draw a fixed charge from the virtual ground as they close,
about 25 fC, which would lift the zero level by 50 mV and follow their
threshold with temperature. One compensation device on the virtual ground,
switched against the selects, gives the same charge back, so the equation
holds at any Vr.

Block diagram
-------------

::

   vtest  vdi      vr
     |     |        |
   [Mtest]-det-[Minj]-pix-[Mrst]               vref ------+|\
                |     |                                    |  >--+-- amp_out --[T-switch]-- hold --[Miller]-- out
              Cint  [select T-switch]-- vg --+------------ -|/   |                S&H                buffer   5 pF
                                             |                   |
          pixel (row 0)                      +------- Ca --------+
                                             +--- reset switch --+
                                             |
                                bus: 127 unselected pixels and the column wire, 1.5 pF

   compensation pfet on vg, off while a row is selected (comp)
   wascol_seq --> drivers --> amp_rst, sel, rst, sample, comp, each with its complement
   bias: MOS-only beta multiplier with start-up, feeds the amplifier and the buffer

The charge amplifier, Ca, its reset switch and the sample-and-hold form one
drawn cell, ``wascol_core``. The pixel, bus, drivers, buffer and bias are
netlists on the kit's devices.

Pins
----

Column (``wascol_column``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - out
     - output
     - Buffered held output, valid from clock 15 to clock 19 of a row
   * - amp_rst, sel, rst, sample, comp
     - input
     - Logic levels from the sequencer (amplifier reset, row 0 select, row 0
       pixel reset, sample, compensation device off)
   * - amp_rst_b, sel_b, rst_b, sample_b, comp_b
     - input
     - Their complements, from the sequencer's own flip-flops
   * - vr
     - supply input
     - Pixel reset level
   * - vref
     - supply input
     - Virtual-ground level of the charge amplifier, stepped by the tester
       in the test mode
   * - vdi
     - bias input
     - Gate of the direct-injection device
   * - vtest
     - bias input
     - Gate of the pixel's test transistor (off at 0 V)
   * - vg, amp_out
     - analog
     - Virtual ground and amplifier output, for probing only
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

Sequencer (``wascol_seq``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - 20 MHz clock
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - start
     - input
     - Run while high; the frame in progress ends when it falls
   * - mode
     - input
     - 0 for row readout, 1 for the test mode
   * - tint[7:0]
     - input
     - Integration time in clocks, 7 to 250 and at most the frame less 7
   * - rows[6:0]
     - input
     - Rows in a frame less one
   * - amp_rst, sample, sel, rst
     - output
     - Switch controls of the column, each from a flip-flop
   * - comp
     - output
     - High while any row is selected and through a test-mode run: the
       compensation device is off
   * - amp_rst_b, sample_b, sel_b, rst_b, comp_b
     - output
     - Complements of the five controls, each from a flip-flop of its own, so
       that the drivers start both phases on the same clock edge
   * - vref_step[2:0]
     - output
     - Test point that the tester must set on Vref (0 for none)
   * - valid
     - output
     - The held output may be read
   * - row[6:0], rst_row[6:0], rst_release
     - output
     - Row under read, and the row whose reset the pointer releases, for an
       array's row decoder

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Vr
     -
     - 1.5
     -
     - V
   * - Vref (reset level)
     -
     - 0.9
     -
     - V
   * - vdi
     -
     - 1.0
     -
     - V
   * - Clock
     -
     - 20
     -
     - MHz
   * - Output load
     -
     - 5
     -
     - pF

Vr, Vref and vdi are driven through 50 Ohm in every bench. vdd must come up
first, or Vr and Vref must stay below vdd + 0.3 V while it ramps. With Vr and
Vref applied 1 us before vdd, Vr sources about 10 mA through the pixel and bus
pfet junctions into their unpowered wells (supply-order bench, design notes).
The rows read correctly once vdd is up, but the current is outside any
rating.

Row timing
----------

A row takes 20 clocks (1 us). Clock n begins at the n-th rising edge of the
row's slot.

.. list-table::
   :header-rows: 1

   * - Clocks
     - Event
   * - 0 to 3
     - amp_rst high: the amplifier output is reset to Vref. sample rises with
       it, so the reset takes the hold capacitor to Vref too, whatever the
       last row left there (an overloaded one included)
   * - 5
     - sel rises for row 0 and comp rises for every row: transfer starts
   * - 11
     - sample falls: the output is held. The row has integrated for exactly
       tint clocks
   * - 12
     - sel and comp fall
   * - 13
     - rst rises: the row's pixel is reset to Vr
   * - 15 to 19
     - valid high: out may be read

Each row's reset is released exactly tint clocks before its sample edge by a
pointer that runs ahead of the read pointer, and rst and sel of a row are
never high in the same or adjacent clocks. Every row is held in reset from
rst_n, so the first row after start has a whole integration too. A tint
below 7 runs at 7 clocks, and a tint above the frame less 7 clocks is
refused (nothing starts).

Test mode
---------

The test mode measures Cbus/Ca, the ratio of all capacitance at the virtual
ground except Ca to Ca, with no detector bonded:

#. Set mode to 1 and start. The pixel stays in reset, no row is selected,
   and comp holds the compensation device off, so that it is part of Cx.
#. In each slot the amplifier is reset at Vref = 0.9 V. From clock 5 the
   sequencer asks for point n on vref_step, and the tester sets
   Vref' = 0.9 V - (25 + 31.25 (n - 1)) mV, so the points step down by
   25 to 150 mV.
#. Read out in the valid window of each of the five points.
#. Fit a line to out against Vref'. After the reset, the bus charge moved
   by the step gives out = Vref' - (Cx/Ca)(Vref0 - Vref') plus the offset, so
   Cx/Ca is the slope less one. Points read below 0.2 V are left out of the
   fit, which needs three points at least.
#. With mode at 0 and the test transistor biased for its current, sweep tint
   up to 250 clocks (12.5 us) to check the conversion gain and linearity.

The fit is ``scripts/fit.py``. On the extracted core at tt it lands within
the figure of the characteristics table (row "Cbus/Ca from the five-point
fit") of an AC measurement of the same capacitance.

Electrical characteristics
--------------------------

Min and max are over the four corners tt (1.80 V, 27 C), ss_hot (1.62 V,
85 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C) unless the parameter
names fewer, typ is tt, and sigma is over 30 fixed-seed mismatch samples at
tt. "Extracted core" means that the drawn core is simulated from its
extracted netlist with the other blocks as netlists. Each line names the run
that made it.

.. include:: characteristics.rst
   :end-before: .. _levels:

Output levels at each corner:

.. include:: characteristics.rst
   :start-after: .. _levels:
   :end-before: .. _model-parameters:

With the select's charge given back by the compensation device, the zero
level is 303.8 mV and full scale 800.5 mV at tt. Over the corners the zero
level moves with Cint against Ca, a MOS capacitor against a MIM, from 218.6 mV
at ff_hot to 372.8 mV at ss_cold, and stays inside the chain's linear range
from 0.18 to 0.85 V. It drifts by -72 uV/K over -40 to 85 C at tt. Two
overloaded rows (the test gate at 1.0 V, about 15 uA) whose current stops at
clock 14 of the second, one clock into its pixel reset and about 480 ns
before the next release, leave the next zero row within 0.182 mV of one after
a dark row at every corner (the column's sign-off in the CI run at commit
6e2d1e4, extracted core, other blocks schematic). It was measured for that
stop alone: a current that stops later in the reset leaves more, because det
then has less time to recover and starts the next integration lower (the
zero-current lag below).

.. include:: lag.rst

Model
-----

``model/wascol_model.sv`` is a real-number model of the column for the
integrator's simulations. It uses the row equation above with effective
values of Cint and Ca, an offset, and a fixed charge Qsel that a selected row
brings into vg (what is left of the select's charge after the compensation),
and approaches the settled level as V0 + (Vstart - V0) exp(-t/tau) from the
reset's opening, the select and each Vref step. In the test mode it gives
V0 = Vref' - (Cx/Ca)(Vref0 - Vref'). Its ports follow the column's, with real
voltages for vr, vref and out and the pixel's current as a real input.

The amplifier's gain is finite, so vg settles a little off Vref, by the
amplifier's input at its output level, and every capacitor on vg carries
that offset too. The model adds

    V0' = V0 + (Vin(V0') - Vin(Vzero)) (Ca + Cx + Cint) / Ca

which is V0 - (V0 - Vzero)/(A beta) with A the amplifier's gain from its
zero-charge level Vzero. Vin is a table of the amplifier's input against the
held output, which the model reads from a file (parameter ``INPUT_TABLE``);
without one the gain is infinite. The model parameters table gives the
input's move from the reset level down to 0.17 V and the share of the zero
level that the finite gain takes.

The model bench takes each parameter from block runs at the same corner. It
steps a known MIM into vg of the extracted core with its reset open, in
eight steps that take the held output from 0.85 V down to 0.17 V, below the
lowest zero level, and reads the amplifier's input vg - Vref at each sample
edge. Those points are the table, and the steps with their input taken out
give the effective Ca and the offset, which read every row's charge into
vg. Cint is the slope of the column's zero-current charge over Vr from 1.45
to 1.50 V and Qsel its intercept at Vr = Vref, so a charge that does not
scale with Vr never lands in Cint. tau comes from a fit of the settling, Cx
from the test mode and the current from the lit pixel. The bench then runs the
sequencer and the model in Icarus over the same Tint sweep as the
transistors and prints the largest difference of settled output (the model
row), and compares the model with zero-current rows at Vr of 1.30 and 1.40 V,
points apart from its parameters' own (the model_vr row).

.. include:: characteristics.rst
   :start-after: .. _model-parameters:

The effective Ca is 4 to 5% above the lone MIM, because Ca is drawn small so
that its extracted plate and strap capacitance bring it to 0.5 pF. A model
built on the lone MIM would put about 5% too much gain on the signal, some
24 mV at full scale (estimate from the two values at tt).

Long records on the model (every tint code, a Vr sweep against the
transistors' zero-current rows, and the test mode over the bus capacitance)
are kept in the model records, made by ``make model-records`` outside CI.

Sequencer implementation
------------------------

``rtl/wascol_seq.sv`` is synthesisable SystemVerilog, and every output comes
straight from a flip-flop so that no decode glitch reaches a switch. The
stock OpenROAD flow places and routes it on the sky130hd library at 20 MHz,
with the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty
corners and a 5% derate: 541 cells and 133 tap cells on a 108.5 um square die, with the violations and
slack given in the characteristics table (flow in the CI run at commit
6e2d1e4, 439 s of CPU). The routed netlist of commit 2ec4eb3 passed the sequencer's
testbench with the model, 143067 checks with no failure and no unknown output
(``make flow-sim``); it was not run again after the sample moved to clock 0.

Plots
-----

.. figure:: model_sweep.png
   :width: 480

   Output against integration time at tt for the transistors (extracted
   core) and the model, with their difference.

.. figure:: settle.png
   :width: 480

   Settling after select at ss_hot, the slowest corner, on the extracted
   core. The hold node enters the 0.6 mV band at the settle row's time, and
   the buffered out follows it well before the valid window.

.. figure:: testmode.png
   :width: 480

   The five test-mode points at tt with their fit line and residuals.

.. figure:: noise.png
   :width: 480

   Read-noise terms at tt (estimate from ``.noise``), integrated from 10 Hz
   and from 10 kHz.

The plots, the tables above and the model records come from the run folders
of the column's sign-off in the CI run at commit 6e2d1e4, by ``make
datasheet``. ``make plots`` draws the same plots from separate runs of the
four benches.

Layout
------

.. image:: wascol_core.png
   :width: 480

The core covers 5664 um2, with 0.0032 fF from amp_out to hold (sign-off
of the drawn core in the CI run at commit 6e2d1e4).
It has no DRC error in KLayout or Magic and matches its netlist in LVS.
