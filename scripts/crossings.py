#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossing corners and writes doc/crossings.rst."""

import argparse
import concurrent.futures
import datetime
import json
import os
import re
import subprocess
import sys
import tomllib

CROSSINGS = "signoff/wascol_crossings.toml"
COLUMN = "signoff/wascol.toml"
WORK = "build/crossings"
ROWS_CONFIG = f"{WORK}/wascol_rows.toml"
RESULTS = f"{WORK}/results.json"
DOC = "doc/crossings.rst"

# shortest bench of each block, longest runs first
BENCHES = [
    ("settle", "column"),
    ("pixel_dark", "pixel"),
    ("drivers_edges", "drivers"),
    ("pixel_transfer", "pixel"),
    ("bias_sweep", "bias"),
    ("buffer_dc", "buffer"),
    ("pixel_cint", "pixel"),
    ("ota_op", "charge amplifier"),
    ("rstsw_ron", "reset switch"),
    ("bus_leak", "bus"),
]

MAX_JOBS = 2


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def rows_of(path):
    """Rows of a configuration and of the files it includes."""
    config = load(path)
    rows = list(config.get("spec", []))
    include = config.get("include")
    if include:
        rows += rows_of(include)
    return rows


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def table(kind, entry):
    lines = [f"[[{kind}]]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


def write_rows_config(crossings, column):
    """The column configuration with the crossing corners and the benches it lacks.

    Running the benches through it lets signoff itself say whether each of the
    column's rows (and the crossings' own) holds at a crossing.
    """
    known = {bench["name"] for bench in column.get("bench", [])}
    parts = [f'# Made by scripts/crossings.py from {COLUMN} and {CROSSINGS}\n',
             f'include = "{COLUMN}"\n']
    parts += [table("corner", corner) for corner in crossings["corner"]]
    parts += [table("bench", bench) for bench in crossings["bench"] if bench["name"] not in known]
    parts += [table("spec", row) for row in crossings.get("spec", [])]
    os.makedirs(WORK, exist_ok=True)
    with open(ROWS_CONFIG, "w") as handle:
        handle.write("\n".join(parts))
    result = subprocess.run(["signoff", "validate", ROWS_CONFIG], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"crossings: {ROWS_CONFIG} is not valid:\n{result.stdout}{result.stderr}")


def run_case(bench, corner):
    """One signoff sim of one bench at one corner; returns its output and CPU seconds."""
    out = f"{WORK}/runs/{bench}.{corner}"
    log = f"{WORK}/logs/{bench}.{corner}.log"
    command = ["signoff", "sim", "-j", "1", "--samples", "0", "--out", out,
               ROWS_CONFIG, bench, "--corner", corner]
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log) as handle:
        text = handle.read()
    return text, usage.ru_utime + usage.ru_stime


def parse(text, bench, corner):
    """Row verdicts from signoff sim's printout, and whether it read figures at all."""
    figures_read = any(line.startswith(f"{bench} {corner}: ") for line in text.splitlines())
    verdicts = []
    for line in text.splitlines():
        match = re.match(r"row (\S+), ([^:]+): (.*?)(?: at " + re.escape(corner) + r")?$", line)
        if match:
            state = match.group(2).replace(" on the schematic", "")
            detail = match.group(3).split("; if it is right")[0]
            verdicts.append((match.group(1), state, detail))
    return figures_read, verdicts


def printed_figures(bench, corner):
    """Every "name = number" line that the deck printed, in order; a range where repeated.

    signoff's own summary line shortens long lists, so the table reads the deck's log.
    """
    log = f"{WORK}/runs/{bench}.{corner}/spec/{bench}/{corner}/run.log"
    values = {}
    with open(log) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                try:
                    values.setdefault(match.group(1), []).append(float(match.group(2)))
                except ValueError:
                    values.setdefault(match.group(1), []).append(match.group(2))
    figures = []
    for name, numbers in values.items():
        if len(numbers) == 1 or len(set(map(str, numbers))) == 1:
            figures.append(f"{name}={numbers[0]:.5g}" if isinstance(numbers[0], float) else f"{name}={numbers[0]}")
        else:
            numeric = [number for number in numbers if isinstance(number, float)]
            figures.append(f"{name}={min(numeric):.5g}..{max(numeric):.5g}")
    return figures


def row_scope(rows):
    scope = {}
    for row in rows:
        if row.get("stretch"):
            scope[row["name"]] = "stretch"
        elif "corners" in row:
            scope[row["name"]] = "binds at " + ", ".join(row["corners"])
        else:
            scope[row["name"]] = "binds at every corner"
    return scope


def describe_corner(corner):
    passives = corner.get("cap", "nominal")
    return (corner["name"], corner["process"], f'{corner["vdd"]:.2f}', str(corner["temp"]), passives)


def rst_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""]
    for index, row in enumerate([header] + body):
        for column, cell in enumerate(row):
            lead = "   * - " if column == 0 else "     - "
            cell_lines = cell.split("\n") if cell else [""]
            lines.append(lead + cell_lines[0])
            lines += ["       " + extra for extra in cell_lines[1:]]
    return "\n".join(lines) + "\n"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "circuit", "bench", "signoff"],
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes to circuit/, bench/ or signoff/" if dirty else "")


def write_doc(path, crossings, results, scope, started, cpu_total, wall_total, design):
    corners = [corner["name"] for corner in crossings["corner"]]
    misses = []
    failures = []
    text = []
    text.append(".. Written by scripts/crossings.py (make crossings); change the script, not this file.\n")
    text.append("Corner crossings\n================\n")
    text.append(
        "The column's corners (tt, ss_hot, ss_cold, ff_hot) pair each process with one\n"
        "supply and temperature. Here we run the shortest bench of every block once at\n"
        "the other combinations that the supply range (1.62 to 1.98 V) and the\n"
        "temperature range (-40 to 85 C) allow, and hold its figures to the column's rows.\n"
        "These runs are not part of CI. A case that fails here is either mended and kept\n"
        "as a row in ``signoff/wascol_crossings.toml``, which CI runs, or listed in\n"
        "``signoff/pending``.\n")
    text.append(
        "The settle bench runs on the extracted core, as every column bench does, and\n"
        "the block benches on their block's schematic. Each run is ``signoff sim`` of one bench at\n"
        "one corner with no mismatch, on ``build/crossings/wascol_rows.toml``, which\n"
        "``scripts/crossings.py`` writes from ``signoff/wascol.toml`` and the corners,\n"
        "benches and rows of ``signoff/wascol_crossings.toml``. The verdicts are\n"
        "signoff's own. A row that the column holds only at some corners is judged\n"
        "here too, and the table says where it binds. To run it again::\n\n"
        "    make crossings\n")
    text.append("Corners\n-------\n")
    text.append(
        "The MIM capacitors are the only kit passives in the column, so res and cap move\n"
        "together and only cap is listed. ss_1v62_cold and ss_1v62_hot are the column's\n"
        "ss_cold and ss_hot, run again so that the new crossings stand beside them. For\n"
        "passives against transistors we take 1.62 V and 85 C. Slow devices with the MIM\n"
        "low settle slowest there, because gm is lowest hot and a low Ca cuts the\n"
        "feedback factor. Fast devices with the MIM high leak most there, because the off\n"
        "selects see the least gate drive at the low supply.\n")
    text.append(
        "Note that the kit's skewed corners move the lvt pfet further than ss and ff do.\n"
        "In its parameter files the lvt pfet's threshold magnitude grows by 149 mV at sf\n"
        "and falls by 155 mV at fs, against 90 mV either way at ss and ff, and the nfet is\n"
        "27 mV faster at sf and 27 mV slower at fs. So sf is the slowest corner for every\n"
        "lvt pfet switch and fs the leakiest, whatever the corner names suggest.\n")
    body = [list(describe_corner(corner)) for corner in crossings["corner"]]
    text.append(rst_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "MIM"], body, [22, 10, 12, 14, 10]))

    text.append("Run\n---\n")
    text.append(
        f"Started {started:%Y-%m-%d %H:%M} UTC on commit {design}, {len(results)} runs, "
        f"{cpu_total / 60:.1f} min of CPU and {wall_total / 60:.1f} min of wall time "
        f"with at most {MAX_JOBS} runs at once.\n")

    text.append("Results\n-------\n")
    for bench, block in BENCHES:
        cases = [(corner, results[(bench, corner)]) for corner in corners if (bench, corner) in results]
        if not cases:
            continue
        title = f"{bench} ({block})"
        text.append(title + "\n" + "~" * len(title) + "\n")
        body = []
        for corner, (figures, verdicts, cpu) in cases:
            if figures is None:
                failures.append((bench, corner))
                body.append([corner, "no figures: the run failed, see the log", "", f"{cpu:.0f}"])
                continue
            lines = []
            for name, state, detail in verdicts:
                note = scope.get(name, "")
                lines.append(f"{name} {state}: {detail} ({note})")
                if state != "met" and note != "stretch":
                    misses.append((bench, corner, name, f"{state}: {detail}", note))
            body.append([corner, "\n".join(figures), "\n".join(lines) or "no row", f"{cpu:.0f}"])
        text.append(rst_table(["Corner", "Figures", "Rows", "CPU (s)"], body, [14, 34, 46, 6]))

    text.append("Misses\n------\n")
    if not misses and not failures:
        text.append("Every row held at every crossing and every run gave its figures.\n")
    else:
        body = [[bench, corner, name, detail, note] for bench, corner, name, detail, note in misses]
        body += [[bench, corner, "run failed", f"see {WORK}/logs/{bench}.{corner}.log", ""] for bench, corner in failures]
        text.append("Every row that was missed or that signoff could not read is listed, with the\n"
                    "corners where the row binds in CI.\n")
        text.append(rst_table(["Bench", "Corner", "Row", "Verdict", "Row's corners"], body, [14, 16, 18, 36, 16]))

    with open(path, "w") as handle:
        handle.write("\n".join(text))
    return misses, failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--doc-only", action="store_true", help=f"write {DOC} again from {RESULTS}")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= MAX_JOBS:
        sys.exit(f"crossings: --jobs must be 1 to {MAX_JOBS}")

    crossings = load(CROSSINGS)
    column = load(COLUMN)
    scope = row_scope(rows_of(COLUMN) + crossings.get("spec", []))

    if arguments.doc_only:
        with open(RESULTS) as handle:
            saved = json.load(handle)
        results = {tuple(key.split(" ")): tuple(value) for key, value in saved["results"].items()}
        started = datetime.datetime.fromisoformat(saved["started"])
        misses, failures = write_doc(DOC, crossings, results, scope, started,
                                     saved["cpu"], saved["wall"], saved["design"])
        print(f"crossings: {DOC} written again from {RESULTS}")
        return 1 if failures else 0

    write_rows_config(crossings, column)

    corner_names = [corner["name"] for corner in crossings["corner"]]
    bench_names = [bench for bench, _ in BENCHES]
    for name in arguments.corner or []:
        if name not in corner_names:
            sys.exit(f"crossings: no corner {name} in {CROSSINGS}")
    for name in arguments.bench or []:
        if name not in bench_names:
            sys.exit(f"crossings: no bench {name} in the crossings list")
    cases = [(bench, corner) for bench in bench_names if not arguments.bench or bench in arguments.bench
             for corner in corner_names if not arguments.corner or corner in arguments.corner]

    os.makedirs(f"{WORK}/logs", exist_ok=True)
    design = commit()
    started = datetime.datetime.now(datetime.timezone.utc)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run_case, bench, corner): (bench, corner) for bench, corner in cases}
        for future in concurrent.futures.as_completed(futures):
            bench, corner = futures[future]
            output, cpu = future.result()
            figures_read, verdicts = parse(output, bench, corner)
            figures = printed_figures(bench, corner) if figures_read else None
            results[(bench, corner)] = (figures, verdicts, cpu)
            state = "failed" if figures is None else "held" if all(v[1] == "met" for v in verdicts) else "missed"
            print(f"{bench} {corner}: {state}, {cpu:.0f} s CPU", flush=True)
    wall = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds()
    cpu_total = sum(cpu for _, _, cpu in results.values())

    # a partial run leaves the committed table alone
    path = f"{WORK}/partial.rst" if arguments.bench or arguments.corner else DOC
    if path == DOC:
        with open(RESULTS, "w") as handle:
            json.dump({"started": started.isoformat(), "cpu": cpu_total, "wall": wall, "design": design,
                       "results": {f"{bench} {corner}": value for (bench, corner), value in results.items()}},
                      handle)
    misses, failures = write_doc(path, crossings, results, scope, started, cpu_total, wall, design)
    print(f"crossings: {len(results)} runs, {cpu_total:.0f} s CPU, {wall:.0f} s wall; "
          f"{len(misses)} rows missed, {len(failures)} runs failed; table in {path}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
