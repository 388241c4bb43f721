#!/bin/sh
# Sequencer through the stock OpenROAD flow on sky130hd; prints violations and the worst slack.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
threads=${FLOW_THREADS:-2}

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow at FLOW_HOME '${FLOW_HOME:-}'"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make yosys openroad python3; do
  command -v $tool > /dev/null || fail "$tool is not on the path"
done
[ -x /usr/bin/time ] || fail "/usr/bin/time is missing"

design=sky130hd/wascol_seq/base
logs=$work/logs/$design
reports=$work/reports/$design
results=$work/results/$design

# A fresh folder, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"

# Stock flow up to the final report; the GDS is not needed here
cd "$work"
status=0
# The flow's make must not join the job server of a make that called us: its
# parallel jobs race on the floorplan's targets and stop the flow.
/usr/bin/time -f "%e %U %S" -o "$work/flow.time" \
  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$threads" \
    "$logs/6_report.log" "$results/6_final.v" > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 30 "$work/flow.log" >&2
  fail "the stock flow stopped (exit $status); see $work/flow.log"
fi

python3 - "$logs" "$reports" "$results" "$work/flow.time" <<'EOF'
import json
import re
import sys
from pathlib import Path

logs, reports, results = (Path(p) for p in sys.argv[1:4])
times = Path(sys.argv[4])


def stop(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        stop(f"{path} is missing")
    return path.read_text()


def figure(key):
    if not isinstance(metrics.get(key), (int, float)):
        stop(f"no {key} in 6_report.json")
    return metrics[key]


# Routing DRC, from the last report of the detailed router
drc_text = read(reports / "5_route_drc.rpt")
drc = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
route_log = read(logs / "5_2_route.log")
counts = re.findall(r"Number of violations = (\d+)", route_log)
if not counts:
    stop("no violation count in 5_2_route.log")
if int(counts[-1]) != drc:
    stop(f"5_route_drc.rpt lists {drc} violations, the router's log {counts[-1]}")

# Antenna check after detailed routing; its report lists violating nets only
read(reports / "drt_antennas.log")
nets = re.findall(r"Found (\d+) net violations", route_log)
if not nets:
    stop("no antenna count in 5_2_route.log")
antenna = int(nets[-1])

# Worst slack over both corners, from the final report
metrics = json.loads(read(logs / "6_report.json"))
setup = figure("finish__timing__setup__ws")
hold = figure("finish__timing__hold__ws")

# Size and run time, for the log
cells = figure("finish__design__instance__count__stdcell")
taps = figure("finish__design__instance__count__class:tap_cell")
def_text = read(results / "6_final.def")
units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.MULTILINE)
die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", def_text, re.MULTILINE)
if not units or not die:
    stop("no UNITS or DIEAREA in 6_final.def")
x0, y0, x1, y1 = (int(v) / int(units.group(1)) for v in die.groups())
wall, user, system = (float(v) for v in read(times).split())
print(f"flow: {cells - taps} cells and {taps} tap cells, die {x1 - x0:.2f} x {y1 - y0:.2f} um, "
      f"wall {wall:.0f} s, cpu {user + system:.0f} s", file=sys.stderr)

print(f"violations = {drc + antenna}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
EOF
