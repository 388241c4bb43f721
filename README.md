# wascol

wascol is one column of the readout of an industrial thermal-imaging chip on
SKY130. A direct-injection pixel integrates its detector current on a 0.5 pF
MOS capacitor, a row select puts that charge on the column bus, and a
folded-cascode charge amplifier holds the bus at its virtual ground so the
charge lands on the 0.5 pF MIM feedback capacitor Ca. A sample-and-hold keeps
each row's result while the next row is read, and a two-stage Miller buffer
drives it off the column into 5 pF. A SystemVerilog sequencer runs the row
readout with a reset pointer, and a production test mode measures the bus
capacitance against Ca with no detector bonded, by stepping Vref in five
points.

The select's channel draws about 25 fC from the virtual ground as it closes.
One compensation pfet on vg (`wascol_comp`), switched against every row's
select from its own registered sequencer output, gives that charge back, so
a dark row reads 0.3 V and the row equation holds at any Vr. The sample
closes with the amplifier reset, so an overloaded row leaves nothing on the
hold capacitor for the next one.

The charge amplifier, Ca, its reset switch and the sample-and-hold are drawn
as one cell, `wascol_core`, and every column bench runs on its extracted
netlist. The pixel, bus, drivers, buffer and bias are still schematics with
estimated wire loads.

```
 vtest  vdi      vr       vr (held while unselected)          vref
   |     |        |        |                                    |
 [Mtest]-det-[Minj]-pix-[Mrst]  [Mhold]                        +|\          S&H (T-switch)     buffer
              |     |           |                 vg ----------|  >-amp_out-[TG]-mid-[TG]-hold-[Miller]-- out
            Cint   [Mselp]-hi-[Mselm]-mid-[Mselb]-+           -|/      |          |      Cs             5 pF
                                       |          |---- Ca ------------|        vref
        (pixel, row 0)            [Mclamp]-vref   |---- reset switch --|
                                                  |---- [Mcomp] (comp, off while a row is selected)
                                              bus: 127 unselected pixels, 8 sections of 16 with the wire
 wascol_core: amplifier, Ca, reset switch, S&H (drawn, layout/wascol_core.tcl)
 bias: MOS-only beta multiplier with start-up, feeds amplifier and buffer
 wascol_seq (Icarus in ngspice through d_cosim) -> each control and its complement
   -> drivers (two mirror-image inverter paths per control) -> switch gates
```

The readout, the supply-order bench and the lag benches run the sequencer
inside ngspice through d_cosim. The linearity sweep, the test mode, the
zero-current row and the model bench's sweep replay its outputs instead,
written as PWL edges
by the sequencer's own Icarus run at build time (`make stimulus`, into
`build/stimulus/`), so ngspice takes long steps between the row's edges
rather than four restarts a clock.

![wascol_core layout](doc/wascol_core.png)

## Results

The figures below are from the column's sign-off in the CI run (`.ci/run` on a
clean clone beside `../shared`, empty HOME) at commit 6e2d1e4, that is
`signoff run signoff/wascol.toml` with the drawn core extracted (capacitance
only) and the pixel, bus, drivers, compensation device, buffer and bias as
schematics, except where a row says otherwise. Each value is the worst over
the corners tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C)
and ff_hot (1.98 V, 85 C), unless a corner is named. The datasheet,
`doc/datasheet.rst`, gives minimum, typical and maximum for every row.

| Figure | Limit | Value | Bench |
|---|---|---|---|
| Conversion gain, typical | 1.92 to 2.08 mV/fC | 1.994 mV/fC | readout |
| Conversion gain, every corner | 1.60 to 2.40 mV/fC | 1.770 to 2.258 mV/fC | readout |
| Zero level, typical | 285 to 315 mV | 303.8 mV | readout |
| Full scale, typical | 780 to 820 mV | 800.5 mV | readout |
| Zero level, every corner | at least 180 mV | 218.6 mV, ff_hot | readout |
| Full scale, every corner | at most 850 mV | 811.4 mV, ss_hot | readout |
| Settling to 0.6 mV of the step after select | at most 250 ns | 174.8 ns, ff_hot | settle |
| Settling on a step of at least 0.6 V | at most 250 ns | 174.8 ns, ff_hot | settle_full |
| Nonlinearity over the Tint sweep | at most 3 mV | 0.591 mV, ff_hot | linearity |
| Output sigma at zero current | at most 12 mV | 3.583 mV, tt, 30 samples | zero |
| Read noise at zero current (estimate from .noise, from 10 Hz) | at most 0.8 mV | 0.489 mV, tt | noise |
| Cbus/Ca fit against the AC reference | at most 5% | 2.65%, tt | testmode |
| Zero row after an overloaded row (current stopped at clock 14) | at most 0.6 mV | 0.182 mV, ss_cold | overload |
| Zero row with Vr and Vref up before vdd | at most 0.6 mV | 0.092 mV, ff_hot | supply_order |
| Phase margin, amplifier in reset | at least 60 deg (66 held) | 66.66 deg, ss_hot | loop |
| Phase margin, amplifier in transfer | at least 60 deg | 88.19 deg, ff_hot | loop |
| Phase margin, buffer with 5 pF | at least 50 deg | 61.06 deg, ff_hot | loop |
| Bias start-up after a 1 us or 1 ms ramp | at most 10 us | 0.62 us, ss_hot (schematic bias) | startup |
| Power of column and buffer | at most 2.5 mW | 0.689 mW, tt | readout |
| Model against transistors, settled output over the Tint sweep | at most 3 mV (1.5 held) | 1.425 mV, ss_hot (model against extracted core) | model |
| Model against transistors at zero current, Vr 1.30 and 1.40 V | at most 3 mV | 0.818 mV, ss_hot | model |
| Amplifier input offset sigma | at most 2 mV | 1.972 mV, tt, 120 samples | offset |
| Buffer offset sigma | at most 2 mV | 1.136 mV, tt, 120 samples | offset |
| Settling, 30 mismatch samples | at most 250 ns | 186.3 ns, tt | settle |
| Cbus/Ca error, 30 mismatch samples | at most 5% | 2.90%, tt | testmode |
| Nonlinearity, 30 mismatch samples | at most 3 mV | 0.296 mV, tt | linearity |
| Sequencer testbench with the model, failed checks | 0 | 0 (Icarus) | logic |
| Sequencer outputs unknown after reset | 0 | 0 (Icarus) | logic |
| Sequencer place and route, routing and antenna violations | 0 | 0 (OpenROAD, sky130hd) | flow |
| Sequencer worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 28.04 ns | flow |
| Sequencer worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.28 ns | flow |

The zero level moves with Cint against Ca over the corners, from 219 mV at
ff_hot to 373 mV at ss_cold, and stays inside the chain's linear range; the
full-step row raises Vr where the zero level sits above 0.3 V (to 1.580 V at
ss_hot) so that the step is at least 0.6 V. The compensation device leaves
-5.1 to +2.0 fC of the select's charge at the four corners (model bench). The
zero level drifts by -72 uV/K at tt (-83 uV/K at ff_hot) over -40 to 85 C,
against about 340 uV/K before the compensation, which the stretch row asks to
hold within 120 uV/K.

Magic puts about 0.09 fF/um2 between a MIM's plates on top of the device, so
Ca's MIM is drawn 4.5% small and comes to 0.500 pF only with its extracted
plate and strap capacitance. The model bench reads the effective Ca of the
extracted core in closed loop at each corner, 4.1 to 5.2% above the lone MIM,
and the amplifier's input at eight output levels from 0.85 to 0.17 V, which
the model carries as the amplifier's finite gain.

With the reset loop's bias cell, bus and pixel in place of the locked
figure's current source and lumped bus, the loop bench prints 79.1 deg at
ss_hot in reset and at least 94.4 deg in transfer (same run); that loop
leaves out the compensation device, which adds gate capacitance at vg in
reset.

The drawn core (`signoff run signoff/wascol_core.toml`, same CI run) has no
DRC error in KLayout or Magic, matches its schematic in LVS, and holds the
settle row at every corner. It covers 5664 um2, and its open S&H couples
0.0032 fF from amp_out to hold against the 0.3 fF budget. The crossing
corners (`signoff run signoff/wascol_crossings.toml`, same CI run) hold the
dark droop, the cold transfer and the amplifier's Cin; the drivers' skew at
fs, 85 C, 1.62 V is the one open row there.

The stretch rows give 174.8 ns at ff_hot of settling (150 ns asked), 0.489
mV at tt of noise (0.5 mV asked, met) and -83.1 uV/K at ff_hot of zero-level
drift (120 uV/K asked, met). Every open item is listed in `signoff/pending`,
which CI prints.

CI's run at commit 6e2d1e4 took 825 s of wall time on 8 cores for `make
test`, and 105.3 CPU-minutes in all: the column's configuration 98.9 (the
sequencer's flow 7.3 of them), the drawn core's 2.2 and the crossings' 3.5,
with the unit tests beside them. The same CI has read up to 12% more CPU
time on this machine with no change to a bench (design notes). CI prints
each configuration's wall and CPU time, and the total, as its `time` lines.

## Use

On a fresh machine of this kind, from the repository's root, run the readout
of a zero-current and a full-scale row at the typical corner on the extracted
core (the sequencer and the layout are built first):

    make readout

and install the Python packages that the tests and plots import (pinned in
`requirements.txt`), then run the unit tests and `signoff run` on each
configuration in `signoff/`:

    make check

Other targets run outside CI:

| Target | What it does |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of the supply and temperature ranges (about 10 minutes on two cores), into `doc/crossings.rst` |
| `make model-records` | the model bench at the four corners, then the model's long records (every Tint code, a Vr sweep against the transistors' zero-current rows, the test mode over the bus capacitance), into `doc/model_records.rst` |
| `make plots` | the datasheet's plots in `doc/`, from one run of each bench that they show |
| `make datasheet RUN=... LABEL=...` | the datasheet's tables, its plots and the model's records from the folder of one finished run of the column's configuration, named by LABEL |
| `make flow` | the sequencer through the stock OpenROAD flow, into `build/flow` |
| `make flow-sim` | the routed netlist of the sequencer under its testbench with the model, through the logic bench's script |
| `make layout-png` | the layout picture in `doc/` |
| `make lag` | the zero-current lag at the four corners (a dark row after a lit frame, and a 10 nA row after an overloaded frame), into `doc/lag.rst`, the datasheet's lag line |

`.ci/run` installs the Debian packages it needs, checks that the tools below
are present, and runs `make check`.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything failing is on the pending list |
| ngspice 45 with XSPICE and its Icarus bridge (ivlng) | every bench |
| Icarus Verilog 13 | the sequencer in the benches, the sweep benches' stimulus, its testbench with the model, the model's sweep and records |
| Yosys with read_slang | a synthesis check of the sequencer in `make` |
| OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | the sequencer's place and route on sky130hd |
| Magic 8.3 with the kit's device generators | the core's layout, from `layout/*.tcl` |
| KLayout (Python module) | the layout picture in `doc/` (`make layout-png`) |
| SKY130 (sky130A) under `$PDK_ROOT` | device models, standard cells, Magic and KLayout set-up |
| Python 3 with pytest and matplotlib | the measurement code and its tests, the model bench, the plots |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one subcircuit a block (`wascol_comp.spice` is the select-charge compensation), `wascol_core.spice` for the drawn core, and `wascol_column.spice` that connects them |
| `layout/` | one Magic script a drawn cell; `wascol_core.tcl` places the other four |
| `bench/` | ngspice decks, with the sequencer's d_cosim bridges in `sequencer.inc` (readout, supply order, lag) and the settle decks' row in `settle.inc` |
| `rtl/`, `tb/` | the sequencer, its self-checking testbench with the model, the testbench that the model bench and the model's records share, and the one that writes the sequencer's outputs as PWL stimulus for the sweep benches |
| `model/` | the real-number model of the column |
| `flow/` | the sequencer's OpenROAD configuration and constraints |
| `scripts/` | `fit.py` (Cbus/Ca fit, nonlinearity, noise estimate), `model_bench.py`, `coupling.py` (capacitance between two nets of the extracted core), `flow.sh`, `plots.py`, `datasheet.py`, `model_records.py`, `crossings.py`, `lag.py`, `layout_png.py`, `timed.py` (a command's wall and CPU time) and the logic bench |
| `signoff/` | the configurations (column, drawn core, crossings), the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review, the design notes, the crossing table, the model's records and the plots |
