#!/usr/bin/env python3
"""Long records of the column model: every Tint code, Vr against the transistors and the test mode over Cx."""

import math
import os
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/wascol_seq.sv", "model/wascol_model.sv", "tb/wascol_model_records.sv"]
PARAMETERS = ["CINT", "CA", "CX", "OFFSET", "Q_SELECT", "TAU", "I_PIX"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]

VREF = 0.9
CLOCK = 50e-9
SAMPLE_TIME = 6 * CLOCK
SIGNAL_LOW = 0.3
SIGNAL_HIGH = 0.8
VR_STEPS = [1.30, 1.40, 1.45, 1.50, 1.55, 1.60]
VR_CODES = [7, 128, 250]

# Zero-current rows of the transistors that the model bench wrote; those at
# 1.45 and 1.50 V set Cint and the select's charge.
PARAMETER_VR = [1.45, 1.50]
VR_LIMIT_MV = 3.0
CX_STEPS_PF = [1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4, 2.6]
RATIO_LIMIT_PCT = 5.0


class RecordError(RuntimeError):
    pass


def read_parameters(path):
    """NAME value lines in SI units, as the model bench writes them."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise RecordError(f"{path}:{number}: expected 'NAME value', got {line.strip()!r}")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise RecordError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise RecordError(f"{path}: no value for {', '.join(missing)}")
    return {name: values[name] for name in PARAMETERS}


def input_table(folder):
    """The amplifier's input table that the model bench wrote beside its parameters."""
    path = os.path.abspath(os.path.join(folder, "model_input.txt"))
    if not os.path.isfile(path):
        raise RecordError(f"no amplifier input table {path}")
    return path


def simulate(parameters, work, arguments):
    """Compile the records testbench with these parameters and run it."""
    image = os.path.join(work, "records.vvp")
    command = ["iverilog", "-g2012", "-o", image]
    for name, value in parameters.items():
        text = f'"{value}"' if isinstance(value, str) else repr(value)
        command += ["-P", f"wascol_model_records.{name}={text}"]
    command += [os.path.join(ROOT, source) for source in SOURCES]
    subprocess.run(command, check=True)
    result = subprocess.run(["vvp", "-n", image] + arguments, check=True,
                            capture_output=True, text=True)
    lines = result.stdout.splitlines()
    if "done" not in lines or any(line.startswith("error") for line in lines):
        raise RecordError(f"records testbench did not finish: {result.stdout[-400:]}")
    return lines


def row_level(parameters, vr, tint):
    """Charge conservation, with the settling left at the sample edge."""
    ratio = parameters["CINT"] / parameters["CA"]
    settled = ((1 + ratio) * VREF - ratio * vr + parameters["I_PIX"] * tint / parameters["CA"]
               + parameters["OFFSET"] - parameters["Q_SELECT"] / parameters["CA"])
    start = VREF + parameters["OFFSET"]
    return settled + (start - settled) * math.exp(-SAMPLE_TIME / parameters["TAU"])


def parse_rows(lines):
    rows = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "row":
            rows.append((int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])))
    return rows


def parse_points(lines):
    return [(float(f[2]), float(f[3])) for f in (line.split() for line in lines) if f and f[0] == "point"]


def tint_record(parameters, work):
    rows = parse_rows(simulate(parameters, work, ["+record=tint"]))
    if [row[0] for row in rows] != list(range(7, 251)):
        raise RecordError("the Tint record does not hold every code from 7 to 250")
    tint = [row[1] for row in rows]
    vout = [row[3] for row in rows]
    equation_error = max(abs(row[3] - row_level(parameters, row[2], row[1])) for row in rows)
    outside = [row[0] for row in rows if not SIGNAL_LOW <= row[3] <= SIGNAL_HIGH]
    linear = fit.nonlinearity(tint, vout)
    return {
        "zero": vout[0], "full": vout[-1], "equation_error": equation_error,
        "inl": linear["inl"], "slope": linear["slope"], "outside": outside,
    }


def read_transistor_points(path):
    """(Vr, output) of the transistors' zero-current rows, from the model bench's model_vr.txt."""
    rows = fit.read_table(path, ["vr_v", "v_transistors_v", "v_model_v"])
    return [(row["vr_v"], row["v_transistors_v"]) for row in rows]


def transistor_misses(points, model, limit_mv=VR_LIMIT_MV):
    """Rows of (Vr, transistors, model, difference in mV, result) and the largest difference."""
    if len(points) != len(model) or not points:
        raise RecordError(f"{len(points)} transistor points against {len(model)} model rows")
    table, worst = [], -1.0
    for (vr, transistors), (vr_model, level) in zip(points, model):
        if abs(vr - vr_model) > 1e-6:
            raise RecordError(f"model row at {vr_model} V against a transistor point at {vr} V")
        difference = 1e3 * (level - transistors)
        worst = max(worst, abs(difference))
        result = "pass" if abs(difference) <= limit_mv else f"FAIL: over {limit_mv:g} mV"
        table.append((vr, transistors, level, difference, result))
    return table, worst


def vr_record(parameters, work, transistor_path):
    codes = ",".join(str(code) for code in VR_CODES)
    table = []
    for vr in VR_STEPS:
        rows = parse_rows(simulate(parameters, work, ["+record=tint", f"+vr={vr}", f"+codes={codes}"]))
        if [row[0] for row in rows] != VR_CODES:
            raise RecordError(f"the Vr record at {vr} V lacks codes")
        table.append((vr, [row[3] for row in rows]))

    points = read_transistor_points(transistor_path)
    model = []
    for vr, _ in points:
        rows = parse_rows(simulate(parameters, work, ["+record=tint", f"+vr={vr!r}", "+current=0",
                                                      "+codes=7"]))
        if [row[0] for row in rows] != [7]:
            raise RecordError(f"the zero-current row at {vr} V is missing")
        model.append((rows[0][2], rows[0][3]))
    compared, worst = transistor_misses(points, model)
    _, transistor_slope = fit.line_fit([vr for vr, _ in points], [level for _, level in points])
    _, model_slope = fit.line_fit([vr for vr, _ in model], [level for _, level in model])
    return {"table": table, "compared": compared, "worst_mv": worst,
            "transistor_slope": transistor_slope, "model_slope": model_slope}


def test_record(parameters, work):
    table = []
    for cx_pf in CX_STEPS_PF:
        changed = dict(parameters, CX=cx_pf * 1e-12)
        points = parse_points(simulate(changed, work, ["+record=test"]))
        if len(points) != 5:
            raise RecordError(f"the test record at {cx_pf} pF has {len(points)} points")
        ratio = changed["CX"] / changed["CA"]
        try:
            result = fit.cbus_ratio([p[0] for p in points], [p[1] for p in points])
            error = 100 * abs(result["ratio"] - ratio) / ratio
            table.append((cx_pf, ratio, result["ratio"], error, len(result["excluded"]),
                          "" if error <= RATIO_LIMIT_PCT else "ratio error over 5%"))
        except fit.FitError as failure:
            table.append((cx_pf, ratio, None, None, None, f"no fit: {failure}"))
    return table


def corner_section(corner, parameters, work, transistor_path):
    tint = tint_record(parameters, work)
    vr = vr_record(parameters, work, transistor_path)
    test = test_record(parameters, work)
    lines = [corner, "-" * len(corner), ""]
    lines += ["Parameters from the model bench at this corner:", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Cint (fF)", "     - Ca (fF)", "     - Cx (fF)", "     - Offset (mV)",
              "     - Qsel (fC)", "     - tau (ns)", "     - I (nA)",
              f"   * - {1e15 * parameters['CINT']:.2f}", f"     - {1e15 * parameters['CA']:.2f}",
              f"     - {1e15 * parameters['CX']:.1f}", f"     - {1e3 * parameters['OFFSET']:.3f}",
              f"     - {1e15 * parameters['Q_SELECT']:.2f}",
              f"     - {1e9 * parameters['TAU']:.2f}", f"     - {1e9 * parameters['I_PIX']:.3f}", ""]
    codes = tint["outside"]
    if codes and codes == list(range(codes[0], codes[-1] + 1)):
        outside = (f"FAIL: {len(codes)} codes read outside the 0.3 to 0.8 V signal span "
                   f"(codes {codes[0]} to {codes[-1]}).")
    elif codes:
        outside = (f"FAIL: {len(codes)} codes read outside the 0.3 to 0.8 V signal span "
                   f"(codes {', '.join(str(c) for c in codes)}).")
    else:
        outside = "Every code reads inside the 0.3 to 0.8 V signal span."
    lines += [f"Every Tint code from 7 to 250 at Vr 1.5 V: output {1e3 * tint['zero']:.2f} mV at code 7, "
              f"{1e3 * tint['full']:.2f} mV at code 250, slope {1e-3 * tint['slope']:.3f} mV/us, "
              f"nonlinearity {1e3 * tint['inl']:.4f} mV, largest difference from the equation with infinite gain "
              f"{1e3 * tint['equation_error']:.4f} mV. {outside}", ""]
    misses = [row for row in vr["compared"] if row[4] != "pass"]
    verdict = (f"FAIL: {len(misses)} of {len(vr['compared'])} points miss by more than {VR_LIMIT_MV:g} mV."
               if misses else f"Every point is within {VR_LIMIT_MV:g} mV.")
    lines += [f"Zero-current rows (Tint code 7) against the transistors' rows from the model bench. "
              f"The points at {', '.join(f'{v:.2f}' for v in PARAMETER_VR)} V are the parameters' own "
              f"Vr, the others are not. Largest difference {vr['worst_mv']:.2f} mV; the output moves "
              f"{vr['model_slope']:.4f} V/V in the model and {vr['transistor_slope']:.4f} V/V in the "
              f"transistors. {verdict}", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Vr (V)", "     - Transistors (mV)", "     - Model (mV)",
              "     - Model less transistors (mV)", "     - Points", "     - Result"]
    for level, transistors, model, difference, result in vr["compared"]:
        own = any(abs(level - v) < 1e-3 for v in PARAMETER_VR)
        lines += [f"   * - {level:.2f}", f"     - {1e3 * transistors:.2f}", f"     - {1e3 * model:.2f}",
                  f"     - {difference:+.2f}", f"     - {'parameters' if own else 'check'}",
                  f"     - {result}"]
    lines += ["", f"Vr sweep of the model alone (output in mV at Tint codes "
              f"{', '.join(str(c) for c in VR_CODES)}, with the test current):", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Vr (V)"]
    lines += [f"     - code {code}" for code in VR_CODES]
    for level, outputs in vr["table"]:
        lines.append(f"   * - {level:.2f}")
        for value in outputs:
            flag = "" if SIGNAL_LOW <= value <= SIGNAL_HIGH else " (outside span)"
            lines.append(f"     - {1e3 * value:.2f}{flag}")
    lines += ["", "Test mode over the bus capacitance (Cx stepped, the rest as above):", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Cx (pF)", "     - Cx/Ca", "     - Fitted", "     - Error (%)",
              "     - Points below 0.2 V", "     - Result"]
    for cx_pf, ratio, fitted, error, excluded, failure in test:
        lines += [f"   * - {cx_pf:.1f}", f"     - {ratio:.4f}",
                  f"     - {fitted:.4f}" if fitted is not None else "     - none",
                  f"     - {error:.3f}" if error is not None else "     - none",
                  f"     - {excluded}" if excluded is not None else "     - none",
                  f"     - FAIL: {failure}" if failure else "     - pass"]
    lines.append("")
    return lines


def main(argv):
    if len(argv) != 4:
        print("usage: model_records.py MODEL_RUN_FOLDER OUTPUT.rst RUN_LABEL", file=sys.stderr)
        return 2
    runs, output, label = argv[1], argv[2], argv[3]
    text = [".. Generated by scripts/model_records.py (make model-records); do not edit.", "",
            "Model records", "=============", "",
            "These records run the column model behind the sequencer in Icarus, with the",
            "parameters that the model bench took at each corner. They are too long for CI",
            "and come from `make model-records`. Figures here are from the model, except the",
            "zero-current rows over Vr, which the model bench ran on the transistors (extracted",
            "core) at the same corner. A line marked FAIL is a record that misses, kept as it",
            "came out.", "",
            f"Parameters from {label}.", ""]
    try:
        with tempfile.TemporaryDirectory() as work:
            for corner in CORNERS:
                folder = os.path.join(runs, "spec", "model", corner)
                parameters = read_parameters(os.path.join(folder, "model_params.txt"))
                parameters["INPUT_TABLE"] = input_table(folder)
                text += corner_section(corner, parameters, work, os.path.join(folder, "model_vr.txt"))
    except (OSError, RecordError, fit.FitError, subprocess.CalledProcessError) as error:
        print(f"model_records.py: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
