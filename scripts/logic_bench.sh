#!/bin/sh
# Sequencer testbench and reset test in Icarus; prints failures and unknown_outputs.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/wascol_seq_tb.vvp" "$root/rtl/wascol_seq.sv" "$root/tb/wascol_seq_tb.sv"
vvp -n "$work/wascol_seq_tb.vvp" > "$work/wascol_seq_tb.log"

grep '^FAIL ' "$work/wascol_seq_tb.log" || true
for figure in checks failures unknown_outputs; do
  line=$(grep -E "^$figure = [0-9]+$" "$work/wascol_seq_tb.log" || true)
  if [ -z "$line" ]; then
    echo "logic_bench: no '$figure' line in the testbench log" >&2
    exit 1
  fi
  echo "$line"
done
