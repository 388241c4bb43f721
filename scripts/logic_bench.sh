#!/bin/sh
# Sequencer testbench with the column model, reset test and the test-mode fit, in Icarus.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
rm -f "$work/testmode_points.txt" "$work/testmode_ac.txt"

# The sequencer's sources (and any iverilog flags) may be given, for example
# the routed netlist with the kit's cell models; the RTL is the default.
if [ $# -eq 0 ]; then
  set -- "$root/rtl/wascol_seq.sv"
fi
iverilog -g2012 -Wall -o "$work/wascol_seq_tb.vvp" \
  "$@" "$root/model/wascol_model.sv" "$root/tb/wascol_seq_tb.sv"
vvp -n "$work/wascol_seq_tb.vvp" "+folder=$work" > "$work/wascol_seq_tb.log"

grep '^FAIL ' "$work/wascol_seq_tb.log" || true
for figure in checks failures unknown_outputs; do
  line=$(grep -E "^$figure = [0-9]+$" "$work/wascol_seq_tb.log" || true)
  if [ -z "$line" ]; then
    echo "logic_bench: no '$figure' line in the testbench log" >&2
    exit 1
  fi
  eval "${line% = *}=${line#* = }"
done

# The product fit must give back the model's own Cx/Ca within 1%.
python3 "$root/scripts/fit.py" testmode "$work" > "$work/fit.log"
ratio_err=$(sed -n 's/^ratio_err_pct = \([0-9.]*\)$/\1/p' "$work/fit.log")
if [ -z "$ratio_err" ]; then
  echo "logic_bench: no ratio_err_pct from the test-mode fit" >&2
  exit 1
fi
checks=$((checks + 1))
if ! awk -v e="$ratio_err" 'BEGIN { exit !(e <= 1.0) }'; then
  echo "FAIL test mode: fitted Cx/Ca $ratio_err% from the model's own"
  failures=$((failures + 1))
fi

echo "model_ratio_err_pct = $ratio_err"
echo "checks = $checks"
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
