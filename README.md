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

All figures are from the schematic (no layout is drawn yet), as printed by
`signoff run signoff/wascol.toml` in `.ci/run` on a clean clone on
2026-12-20; each value is the worst over the corners listed. The corners are tt
(1.80 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_hot
(1.98 V, 85 C).

| Figure | Limit | Value | Where | Bench |
|---|---|---|---|---|
| Conversion gain, typical | 1.92 to 2.08 mV/fC | 1.994 mV/fC | tt | readout |
| Conversion gain, every corner | 1.60 to 2.40 mV/fC | 1.761 to 2.267 mV/fC | ss_hot, ff_hot | readout |
| Settling to 0.6 mV of the 0.6 V step | at most 250 ns | 114 ns | ss_hot | settle |
| Nonlinearity over the Tint sweep | at most 3 mV | 0.58 mV | ss_cold | linearity |
| Output sigma at zero current | at most 12 mV | 4.12 mV | tt, 30 samples | zero |
| Read noise at zero current (estimate from .noise) | at most 0.8 mV | 0.508 mV | tt | noise |
| Cbus/Ca fit against the AC reference | at most 5% | 1.82% | tt | testmode |
| Phase margin, amplifier in reset | at least 60 deg | 65.0 deg | ss_hot | loop |
| Phase margin, amplifier in transfer | at least 60 deg | 86.4 deg | tt | loop |
| Phase margin, buffer with 5 pF | at least 50 deg | 63.8 deg | ff_hot | loop |
| Bias start-up after a 1 us or 1 ms ramp | at most 10 us | 0.60 us | ss_hot | startup |
| Power of column and buffer | at most 2.5 mW | 0.723 mW | tt | readout |
| Sequencer testbench, failed checks | 0 | 0 | Icarus | logic |
| Sequencer outputs unknown after reset | 0 | 0 | Icarus | logic |

The model's agreement and the sequencer's place-and-route rows are not
measured yet; they and every other open item are listed in `signoff/pending`,
which CI prints. The stretch rows give 114 ns of settling (150 ns asked) and
0.508 mV of noise at tt (0.5 mV asked).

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
