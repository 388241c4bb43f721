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
                                              bus: 127 unselected pixels, 8-section RC wire
 wascol_core: amplifier, Ca, reset switch, S&H (drawn, layout/wascol_core.tcl)
 bias: MOS-only beta multiplier with start-up, feeds amplifier and buffer
 wascol_seq (Icarus in ngspice through d_cosim) -> drivers -> switch gates
```

![wascol_core layout](doc/wascol_core.png)

## Results

Two runs are quoted. The extracted column is `signoff run
signoff/wascol.toml` at commit df65b24, with the drawn core extracted
(capacitance only) and the pixel, bus, drivers, buffer and bias as
schematics. The schematic column is `signoff sim signoff/wascol.toml readout
settle linearity zero noise testmode loop startup --schematic` at commit
3e3b5fb, on the same blocks except for the pixel's select sizes, Cint's
length and the sel_b driver, which changed after it. Each value is the worst over the corners
tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_hot
(1.98 V, 85 C), unless a corner is named.

| Figure | Limit | Extracted core | Schematic | Bench |
|---|---|---|---|---|
| Conversion gain, typical | 1.92 to 2.08 mV/fC | 1.999 mV/fC | 2.105 mV/fC (missed) | readout |
| Conversion gain, every corner | 1.60 to 2.40 mV/fC | 1.773 to 2.274 mV/fC | 1.837 to 2.409 mV/fC (missed) | readout |
| Settling to 0.6 mV of the 0.6 V step | at most 250 ns | 128.7 ns, ss_hot | 112.3 ns, ss_hot | settle |
| Nonlinearity over the Tint sweep | at most 3 mV | 1.08 mV, ff_hot | 1.17 mV, ff_hot | linearity |
| Output sigma at zero current | at most 12 mV | 4.53 mV, tt, 30 samples | 3.36 mV | zero |
| Read noise at zero current (estimate from .noise, from 10 Hz) | at most 0.8 mV | 0.543 mV, tt | 0.545 mV, tt | noise |
| Cbus/Ca fit against the AC reference | at most 5% | 1.58%, tt | 1.15%, tt | testmode |
| Phase margin, amplifier in reset | at least 60 deg | 60.5 deg, ss_hot | 65.0 deg, ss_hot | loop |
| Phase margin, amplifier in transfer | at least 60 deg | 86.8 deg, ff_hot | 87.5 deg, ff_hot | loop |
| Phase margin, buffer with 5 pF | at least 50 deg | 63.8 deg, ff_hot | 63.8 deg, ff_hot | loop |
| Bias start-up after a 1 us or 1 ms ramp | at most 10 us | 0.60 us, ss_hot | 0.60 us, ss_hot | startup |
| Power of column and buffer | at most 2.5 mW | 0.723 mW, tt | 0.723 mW, tt | readout |
| Settling, 30 mismatch samples | at most 250 ns | 90.4 ns, tt | 88.7 ns, tt | settle |
| Cbus/Ca error, 30 mismatch samples | at most 5% | 1.96%, tt | 1.43%, tt | testmode |
| Nonlinearity, 30 mismatch samples | at most 3 mV | 0.56 mV, tt | 0.64 mV, tt | linearity |
| Sequencer testbench, failed checks | 0 | 0 (Icarus) | | logic |
| Sequencer outputs unknown after reset | 0 | 0 (Icarus) | | logic |

The schematic misses the conversion gain on purpose. Magic puts about
0.09 fF/um2 between a MIM's plates on top of the device, so Ca's MIM is drawn
4.5% small and comes to 0.500 pF only with its extracted plate and strap
capacitance; the schematic sees the bare MIM. The sign-off figures are the
extracted ones.

With the reset loop's bias cell, bus and pixel in place of the locked
figure's current source and lumped bus, the loop bench prints 74.1 deg in
reset at ss_hot and at least 94.4 deg in transfer (extracted core, same run).
The amplifier's input offset sigma is 2.008 mV against the plan's 2 mV and
the buffer's 1.863 mV (tt, 30 samples, extracted core).

The drawn core (`signoff run signoff/wascol_core.toml`, commit df65b24) has
no DRC error in KLayout or Magic, matches its schematic in LVS, and settles in
128.7 ns at ss_hot. It covers 5207 um2 with 493.9 fF of extracted wiring
capacitance, and its open S&H couples 0.0032 fF from amp_out to hold against
the 0.3 fF budget.

The model's agreement and the sequencer's place-and-route rows are not
measured yet. They, the crossing cases that are not mended and every other
open item are listed in `signoff/pending`, which CI prints. The stretch rows
give 128.7 ns of settling (150 ns asked) and 0.543 mV of noise at tt (0.5 mV
asked).

## Use

Build the core's layout (Magic, into `build/layout/`), then run the readout of
a zero-current and a full-scale row at the typical corner on the extracted
core:

    make layout
    make readout

Run the tests (the measurement code's unit tests, then `signoff run` on each
configuration in `signoff/`, which builds the layout first):

    make test

Run each block's shortest bench at the crossings of the supply and
temperature ranges, outside CI (about 10 minutes on two cores); the table goes
to `doc/crossings.rst`:

    make crossings

`.ci/run` installs what the tests import, checks that the tools below are
present, builds the sequencer and the layout from source and runs
`make test`.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything failing is on the pending list |
| ngspice 45 with XSPICE and its Icarus bridge (ivlng) | every bench |
| Icarus Verilog 13 | the sequencer in the benches and its testbench |
| Yosys with read_slang | a synthesis check of the sequencer in `make` |
| Magic 8.3 with the kit's device generators | the core's layout, from `layout/*.tcl` |
| KLayout (Python module) | the layout picture in `doc/` (`make layout-png`) |
| SKY130 (sky130A) under `$PDK_ROOT` | device models, Magic and KLayout set-up |
| Python 3 with pytest | the measurement code and its tests |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one subcircuit a block, `wascol_core.spice` for the drawn core, and `wascol_column.spice` that connects them |
| `layout/` | one Magic script a drawn cell; `wascol_core.tcl` places the other four |
| `bench/` | ngspice decks, with the sequencer's d_cosim bridges in `sequencer.inc` |
| `rtl/`, `tb/` | the sequencer and its self-checking testbench |
| `scripts/` | `fit.py` (Cbus/Ca fit, nonlinearity, noise estimate), `coupling.py` (capacitance between two nets of the extracted core), `crossings.py`, `layout_png.py` and the logic bench |
| `signoff/` | the configurations (column, drawn core, crossings), the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review, the design notes, the crossing table and the layout picture |
