# wascol column

PYTHON ?= python3
RTL := rtl/wascol_seq.sv
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all rtl stimulus logic setup pytest signoff test check readout crossings model-records lag plots datasheet flow flow-sim clean

all: rtl

rtl: build/rtl/wascol_seq.vvp

# Icarus image of the sequencer that the benches run through d_cosim, and a
# synthesis that fails if any output is not driven straight from a flip-flop
build/rtl/wascol_seq.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)
	yosys -q -p "read_slang $(RTL); synth -top wascol_seq; check -assert; opt_clean; \
	  select -assert-none o:* %ci1 c:* %i t:\$$_DFF_* %d"

# The sequencer's outputs from its own Icarus run, as PWL sources for the
# sweep benches that replay them in place of the live sequencer
STIMULI := linearity zero model_vr testmode
STIMULUS_TB := tb/wascol_seq_stimulus.sv

stimulus: $(STIMULI:%=build/stimulus/%.inc)

build/stimulus/wascol_seq_stimulus.vvp: $(RTL) $(STIMULUS_TB)
	mkdir -p build/stimulus
	iverilog -g2012 -Wall -o $@ $(RTL) $(STIMULUS_TB)

build/stimulus/%.inc: build/stimulus/wascol_seq_stimulus.vvp
	vvp -n $< +bench=$* +out=$@.tmp > /dev/null
	mv $@.tmp $@

logic:
	sh scripts/logic_bench.sh

# Python packages that the tests and the plots import
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

# Readout of a zero-current and a full-scale row at the typical corner
readout: rtl layout stimulus
	signoff sim signoff/wascol.toml readout --corner tt

# The column's configuration runs in the foreground; the drawn core's and the
# crossings' run beside it on the cores that it leaves idle. signoff starts its
# own jobs, so it gets none of this make's job-server flags. Each log ends with
# the configuration's wall and CPU time.
COLUMN := signoff/wascol.toml
SIGNOFF_RUN = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(PYTHON) scripts/timed.py
signoff: rtl layout stimulus
	@pids=""; for config in $(filter-out $(COLUMN),$(RUNS)); do \
	  $(SIGNOFF_RUN) $$config signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	$(SIGNOFF_RUN) $(COLUMN) signoff run $(COLUMN) 2>&1 | tee build/$$(basename $(COLUMN) .toml).signoff.log; \
	for pid in $$pids; do wait $$pid; done; \
	status=0; for config in $(RUNS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  [ $$config = $(COLUMN) ] || cat $$log; \
	  tail -n 2 $$log | head -n 1 | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

test: pytest signoff

# The unit tests run beside the sign-off, on a core that it leaves idle
check: setup
	$(PYTHON) scripts/timed.py "make test" $(MAKE) -j2 test

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := wascol_ota wascol_ca wascol_rstsw wascol_sh wascol_core

.PHONY: layout layout-png

# Each cell script writes its GDS into build/layout, and the core reads them
layout:
	rm -rf build/layout
	mkdir -p build/layout
	@set -e; cd build/layout; for cell in $(LAYOUT_CELLS); do \
	  echo "magic $$cell"; \
	  $(MAGIC) ../../layout/$$cell.tcl < /dev/null > $$cell.log 2>&1 || true; \
	  test -s $$cell.gds || { tail -n 20 $$cell.log; echo "layout: $$cell.gds was not written"; exit 1; }; \
	done

layout-png: layout
	@if [ -n "$(PYTHON_EXE)" ]; then \
	  $(PYTHON_EXE) scripts/layout_png.py build/layout/wascol_core.gds doc/wascol_core.png; \
	else \
	  klayout -zz -r scripts/layout_png.py -rd gds=build/layout/wascol_core.gds -rd png=doc/wascol_core.png; \
	fi

# Each block's shortest bench at the crossing corners, outside CI; writes doc/crossings.rst
crossings: rtl layout stimulus
	$(PYTHON) scripts/crossings.py

# The model's long records at the four corners, outside CI, with its zero-current
# rows against the transistors' rows over Vr; writes doc/model_records.rst
model-records: rtl layout stimulus
	rm -rf build/records
	signoff sim signoff/wascol.toml model --samples 0 --out build/records
	$(PYTHON) scripts/model_records.py build/records doc/model_records.rst \
	  "signoff sim signoff/wascol.toml model at commit $$(git describe --always --dirty)"

# Zero-current lag at the four corners, outside CI; writes doc/lag.rst, the datasheet's lag line
lag: rtl layout
	rm -rf build/lag
	signoff sim signoff/wascol.toml lag_dark lag_overload --corner tt,ss_hot,ss_cold,ff_hot --samples 0 --out build/lag
	$(PYTHON) scripts/lag.py build/lag doc/lag.rst \
	  "signoff sim signoff/wascol.toml lag_dark lag_overload at commit $$(git describe --always --dirty)"

# Datasheet plots in doc/, from one run of each bench at the corner its plot shows
plots: rtl layout stimulus
	signoff sim signoff/wascol.toml model --corner tt --samples 0 --out build/plots/model
	signoff sim signoff/wascol.toml settle --corner ss_hot --samples 0 --out build/plots/settle
	signoff sim signoff/wascol.toml testmode --corner tt --samples 0 --out build/plots/testmode
	signoff sim signoff/wascol.toml noise --corner tt --samples 0 --out build/plots/noise
	$(PYTHON) scripts/plots.py --build build/plots --out doc

# Stock OpenROAD flow on sky130hd with the slow and fast Liberty corners
FLOW_RESULTS := build/flow/results/sky130hd/wascol_seq/base
HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

flow:
	sh scripts/flow.sh

$(FLOW_RESULTS)/6_final.v: $(RTL) flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/padding.tcl
	sh scripts/flow.sh

# The routed netlist under the sequencer's testbench with the kit's cell models, outside CI
flow-sim: $(FLOW_RESULTS)/6_final.v
	rm -rf build/flow-sim
	SIGNOFF_DIR=build/flow-sim sh scripts/logic_bench.sh -DFUNCTIONAL -DUNIT_DELAY=#1 \
	  $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v $(FLOW_RESULTS)/6_final.v \
	  > build/flow-sim.log
	@cat build/flow-sim.log
	@grep -Eq '^failures = 0$$' build/flow-sim.log && grep -Eq '^unknown_outputs = 0$$' build/flow-sim.log

# The datasheet's tables, plots and the model's records from one finished run of
# the column's configuration: make datasheet RUN=folder LABEL="what made it"
RUN ?= build/signoff/wascol
datasheet:
	@test -n "$(LABEL)" || { echo "datasheet: name the run in LABEL"; exit 1; }
	$(PYTHON) scripts/datasheet.py doc/characteristics.rst "$(LABEL)" $(RUN)
	$(PYTHON) scripts/plots.py --model $(RUN)/spec/model/tt --settle $(RUN)/spec/settle/ss_hot \
	  --testmode $(RUN)/spec/testmode/tt --noise $(RUN)/spec/noise/tt --out doc
	$(PYTHON) scripts/model_records.py $(RUN) doc/model_records.rst "$(LABEL)"

clean:
	rm -rf build
