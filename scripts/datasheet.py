#!/usr/bin/env python3
"""Generator of doc/characteristics.rst, the datasheet's tables, from signoff runs."""

import csv
import math
import os
import re
import statistics
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "wascol.toml")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]

# Figures that no row holds but an integrator needs, read from each corner's run log
LEVELS = [
    ("readout.vzero_mv", "Output at zero current", "mV"),
    ("readout.vfull_mv", "Output at full scale (20 nA test current, 12.5 us)", "mV"),
]

# Model parameters and the agreement, as the model bench prints them
PARAMETERS = [
    ("cint_ff", "Cint, effective (slope of the pixel's charge over Vr)", "fF"),
    ("ca_eff_ff", "Ca, effective (closed loop, extracted core)", "fF"),
    ("ca_mim_ff", "Ca, lone MIM", "fF"),
    ("cx_ff", "Cx, all capacitance at vg but Ca", "fF"),
    ("q_select_fc", "Select's fixed charge into vg (charge at Vr = Vref)", "fC"),
    ("offset_mv", "Offset of the amplifier and sample-and-hold", "mV"),
    ("row_offset_mv", "Offset of a row, select's charge included", "mV"),
    ("vin_floor_mv", "Amplifier input at the lowest step (near 0.17 V), from the zero level", "mV"),
    ("gain_share_zero_mv", "Finite gain's share of the zero level", "mV"),
    ("tau_ns", "Settling time constant", "ns"),
    ("i_model_na", "Test current, model", "nA"),
    ("i_transistor_na", "Test current, transistors", "nA"),
    ("err_mv", "Largest difference from the transistors over the Tint sweep", "mV"),
    ("vr_err_mv", "Largest difference from the transistors at zero current, Vr 1.3 and 1.4 V", "mV"),
]


class DatasheetError(RuntimeError):
    pass


def load_rows():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    included = config.get("include")
    if included:
        with open(os.path.join(ROOT, included), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    rows += config.get("spec", [])
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    return rows, benches


def source_of(bench):
    """Which netlists a bench's figures come from."""
    if bench is None:
        raise DatasheetError("a row names a bench that is not configured")
    if "deck" in bench:
        with open(os.path.join(ROOT, bench["deck"])) as handle:
            deck = handle.read()
        for included in re.findall(r"^\.include\s+(\w+\.inc)\s*$", deck, re.M):
            with open(os.path.join(ROOT, "bench", included)) as handle:
                deck += handle.read()
        return "extracted core" if re.search(r"wascol_(column|core)\b", deck) else "schematic"
    return {"model": "model, extracted core", "logic": "Icarus", "flow": "routed netlist"}.get(
        bench["name"], "extracted core")


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values table")
        table = {}
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}: {record['value']!r} is not a number") from None
            table.setdefault(record["row"], []).append((record["where"], value))
    return table


def log_figure(run, bench, corner, name, log="run.log"):
    path = os.path.join(run, "spec", bench, corner, log)
    with open(path) as handle:
        values = model_bench.read_values(handle.read())
    try:
        return model_bench.need(values, [name], path)[0]
    except model_bench.BenchError as error:
        raise DatasheetError(str(error)) from None


def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low} to {high}"
    if low is not None:
        return f"at least {low}"
    return f"at most {high}"


def spread(corner_values):
    """Min and max over the corners that were run, and the typical (tt) value.

    A row held at one corner other than tt gives that value as its typical."""
    ordered = [corner_values[c] for c in CORNERS if c in corner_values]
    if not ordered:
        return None, None, None
    typical = corner_values.get("tt", ordered[0] if len(ordered) == 1 else None)
    if len(ordered) == 1:
        return None, typical, None
    return min(ordered), typical, max(ordered)


def sample_sigma(measured):
    """Sample standard deviation over the mismatch samples of one row."""
    samples = [value for where, value in measured if "sample" in where]
    if len(samples) < 2:
        raise DatasheetError(f"need two or more samples, got {len(samples)}")
    return statistics.stdev(samples)


def characteristics(runs):
    rows, benches = load_rows()
    values = [(label, read_values(run)) for label, run in runs]
    shown = set()
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 9 9 9 9 8 14 10 10", "",
             "   * - Parameter", "     - Min", "     - Typ", "     - Max", "     - Sigma",
             "     - Unit", "     - Limit", "     - Source", "     - Run"]
    for row in rows:
        figure = row["figure"]
        if figure in shown or row.get("stretch") or row.get("samples") and not row.get("statistic"):
            continue
        found = [(label, table[row["name"]]) for label, table in values if row["name"] in table]
        if not found:
            raise DatasheetError(f"no run holds row {row['name']}")
        label, measured = found[0]
        corner_values = {where: value for where, value in measured if where in CORNERS}
        sigma = None
        if row.get("statistic") == "sigma":
            sigmas = [value for where, value in measured if "sigma" in where]
            if len(sigmas) != 1:
                raise DatasheetError(f"row {row['name']}: expected one sigma, got {len(sigmas)}")
            sigma, corner_values = sigmas[0], {}
        else:
            for other in rows:
                if other["figure"] == figure and other.get("samples") and not other.get("statistic"):
                    held = [table[other["name"]] for _, table in values if other["name"] in table]
                    if held:
                        sigma = sample_sigma(held[0])
        low, typical, high = spread(corner_values)
        bench = benches.get(figure.split(".")[0])
        about = row.get("about", row["name"])
        if 1 < len(corner_values) < len(CORNERS) or corner_values.keys() - {"tt"}:
            if len(corner_values) < len(CORNERS):
                about += " (" + ", ".join(c for c in CORNERS if c in corner_values) + ")"
        lines += [f"   * - {about}", f"     - {number(low)}", f"     - {number(typical)}",
                  f"     - {number(high)}", f"     - {number(sigma)}", f"     - {row.get('unit', '')}",
                  f"     - {limit_text(row)}", f"     - {source_of(bench)}", f"     - {label}"]
        shown.add(figure)
    return lines


def levels(label, run):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Level"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Unit", "     - Source", "     - Run"]
    for figure, about, unit in LEVELS:
        bench, name = figure.split(".")
        lines.append(f"   * - {about}")
        lines += [f"     - {number(log_figure(run, bench, corner, name))}" for corner in CORNERS]
        lines += [f"     - {unit}", "     - extracted core", f"     - {label}"]
    return lines


def model_parameters(label, run):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Parameter"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Unit"]
    for name, about, unit in PARAMETERS:
        lines.append(f"   * - {about}")
        lines += [f"     - {number(log_figure(run, 'model', corner, name, 'command.log'))}"
                  for corner in CORNERS]
        lines.append(f"     - {unit}")
    return lines + ["", f"Model parameters from {label}."]


def holding(runs, bench):
    """The first run that ran this bench."""
    for label, run in runs:
        if os.path.isdir(os.path.join(run, "spec", bench)):
            return label, run
    raise DatasheetError(f"no run holds the {bench} bench")


def main(argv):
    if len(argv) < 4 or (len(argv) - 2) % 2:
        print("usage: datasheet.py OUT.rst LABEL RUN [LABEL RUN ...]\n"
              "  each row is taken from the first run that holds it", file=sys.stderr)
        return 2
    output = argv[1]
    runs = list(zip(argv[2::2], argv[3::2]))
    try:
        text = [f".. Generated by scripts/datasheet.py from {', '.join(l for l, _ in runs)}; do not edit.",
                "", ".. _characteristics:", ""]
        text += characteristics(runs) + [""]
        text += [".. _levels:", ""] + levels(*holding(runs, "readout")) + [""]
        text += [".. _model-parameters:", ""] + model_parameters(*holding(runs, "model")) + [""]
    except (OSError, DatasheetError, KeyError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
