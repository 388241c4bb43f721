# wascol column

PYTHON ?= python3
RTL := rtl/wascol_seq.sv
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all rtl logic pytest signoff test readout crossings clean

all: rtl

rtl: build/rtl/wascol_seq.vvp

# Icarus image of the sequencer that the benches run through d_cosim
build/rtl/wascol_seq.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)
	yosys -q -p "read_slang $(RTL); synth -top wascol_seq; check -assert"

logic:
	sh scripts/logic_bench.sh

pytest:
	$(PYTHON) -m pytest -q tests

# Readout of a zero-current and a full-scale row at the typical corner
readout: rtl
	signoff sim signoff/wascol.toml readout --corner tt

signoff: rtl
	@set -e; for config in $(RUNS); do \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

test: pytest signoff

# Each block's shortest bench at the crossing corners, outside CI; writes doc/crossings.rst
crossings:
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
