#!/usr/bin/env python3
"""Column model against the transistors, with its parameters from block runs at the same corner."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TINT_MATCH_S = 1e-9

# Held output levels that the known-MIM steps aim at, from below the lowest
# zero level of the corners to near the reset level
STEP_LEVELS_V = [0.17, 0.20, 0.24, 0.30, 0.40, 0.55, 0.70, 0.85]

# Effective Ca over the lone MIM, for aiming the steps only
CA_AIM_RATIO = 1.05

# Slots of the core bench: eight MIM steps, the dark pixel, the five test points
STEP_SLOTS = range(0, 8)
TEST_SLOTS = range(9, 14)
SLOTS = 14

# Tint codes of the transistor sweep
SWEEP_CODES = [7, 31, 56, 80, 104, 128, 153, 177, 201, 226, 250]

# Vr of the column's zero-current rows: three give Cint and the select's
# charge, and two others check the model
COLUMN_VR = [1.30, 1.40, 1.45, 1.50, 1.55]
CHARGE_VR = [1.45, 1.50]
CHECK_VR = [1.30, 1.40]
VR_MATCH_V = 0.005

# Written to model_params.txt, in SI units
PARAMETERS = ["CINT", "CA", "CX", "OFFSET", "Q_SELECT", "TAU", "I_PIX"]

# Window of the settling fit, as error from the final value
SETTLE_HIGH_V = 0.05
SETTLE_LOW_V = 0.002
SETTLE_SPAN_S = 290e-9

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"""^\s*\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
SIM_ARGS = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")')
NGSPICE_ERROR = re.compile(r"^(Error|ERROR|Fatal|fatal)\b|could not find|no such vector|"
                           r"[Tt]imestep too small|singular matrix|simulation\(s\) aborted")


class BenchError(Exception):
    pass


# Measurements

def read_values(text):
    """The last value of each 'name = number' line; a garbled number reads as nan, which need() refuses."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            found[match[1].lower()] = math.nan
    return found


def need(values, names, source):
    """The named values in order; a missing or non-finite one fails."""
    result = []
    for name in names:
        if name not in values:
            raise BenchError(f"{source} printed no {name}")
        if not math.isfinite(values[name]):
            raise BenchError(f"{source} printed {name} = {values[name]}")
        result.append(values[name])
    return result


def charge_gain(charges, outputs):
    """Effective Ca and the output at zero charge, from out = a - Q/Ca over the steps."""
    if len(charges) != len(outputs) or len(charges) < 2:
        raise BenchError(f"need two or more charge steps, got {len(charges)} and {len(outputs)}")
    intercept, slope = fit.line_fit(charges, outputs)
    if slope >= 0:
        raise BenchError(f"the output does not fall as charge enters vg (slope {slope:.4g} V/C)")
    return -1.0 / slope, intercept


def pixel_line(short, long):
    """Charge at zero integration time and the net discharge current, from two (Tint, charge) rows.

    The charge that reaches vg falls as Q0 - I Tint, whatever the MOS
    capacitor's curve, because the current takes charge off the pixel both
    before and after the select.
    """
    (t_short, q_short), (t_long, q_long) = short, long
    if not t_long > t_short > 0:
        raise BenchError(f"integration times {t_short:.4g} s and {t_long:.4g} s are not rising")
    current = (q_short - q_long) / (t_long - t_short)
    if current <= 0:
        raise BenchError(f"the pixel's charge does not fall with Tint ({q_short:.4g} C, {q_long:.4g} C)")
    return q_short + current * t_short, current


def charge_line(vr_points, charges, vref):
    """Effective Cint and the select's fixed charge, from Q = Cint (Vr - Vref) + Qsel at zero current.

    The slope is taken over Vr, so a charge that does not move with Vr (the
    select's channel charge) lands in the intercept and not in Cint.
    """
    if len(vr_points) != len(charges) or len(vr_points) < 2:
        raise BenchError(f"need two or more Vr points, got {len(vr_points)} and {len(charges)}")
    intercept, slope = fit.line_fit([vr - vref for vr in vr_points], charges)
    if slope <= 0:
        raise BenchError(f"the charge at zero current does not rise with Vr (slope {slope:.4g} F)")
    return slope, intercept


def row_charges(outputs, out_zero, ca_eff, table=None, load=0.0):
    """Charge into vg of each row, from out = out_zero - Q/Ca + (Vin(out) - Vin(out_zero)) load.

    load is the capacitance at vg over Ca, Ca included, and Vin the amplifier's
    input against the held output level from the table; with no table the
    gain is taken as infinite.
    """
    if ca_eff <= 0:
        raise BenchError(f"Ca of {ca_eff:.4g} F")
    if not table:
        return [ca_eff * (out_zero - output) for output in outputs]
    zero = table_input(table, out_zero)
    return [ca_eff * (out_zero - output + (table_input(table, output) - zero) * load)
            for output in outputs]


def input_table(levels, inputs):
    """(level, input) pairs of the amplifier, rising in level; equal levels or a
    value that is not finite fail."""
    if len(levels) != len(inputs) or len(levels) < 2:
        raise BenchError(f"need two or more table points, got {len(levels)} and {len(inputs)}")
    table = sorted(zip(levels, inputs))
    for level, value in table:
        if not (math.isfinite(level) and math.isfinite(value)):
            raise BenchError("table point not finite")
    for (low, _), (high, _) in zip(table, table[1:]):
        if not high > low:
            raise BenchError(f"two table points at {low:.4f} V")
    return table


def table_input(table, level):
    """The amplifier's input at a held output level, by straight lines through
    the table and its end segments beyond it, as the model reads it."""
    k = 0
    while k < len(table) - 2 and level > table[k + 1][0]:
        k += 1
    (low, v_low), (high, v_high) = table[k], table[k + 1]
    return v_low + (v_high - v_low) * (level - low) / (high - low)


def gain_corrected_line(charges, outputs, inputs, load, table, rounds=4):
    """Effective Ca and the output at zero charge from known steps, with the
    amplifier's input taken out: out - Vin load = out_zero - Vin(out_zero) load - Q/Ca."""
    ca_eff, intercept = charge_gain(charges, [v - vin * load for v, vin in zip(outputs, inputs)])
    out_zero = intercept
    for _ in range(rounds):
        out_zero = intercept + table_input(table, out_zero) * load
    return ca_eff, out_zero


def check_points(found, expected, source, match=VR_MATCH_V):
    """The Vr levels that a deck read, in the order that it was given them."""
    if len(found) != len(expected):
        raise BenchError(f"{source}: {len(found)} Vr points against {len(expected)}")
    for level, nominal in zip(found, expected):
        if abs(level - nominal) > match:
            raise BenchError(f"{source}: Vr read {level:.4f} V where {nominal:.2f} V was set")


def step_volts(levels, vref, ca_mim, c_step, ratio=CA_AIM_RATIO):
    """Step of the known MIM's bottom plate that takes the held output from Vref to each level."""
    if c_step <= 0 or ca_mim <= 0:
        raise BenchError(f"capacitors of {ca_mim:.4g} F and {c_step:.4g} F")
    return [(vref - level) * ratio * ca_mim / c_step for level in levels]


def settling_tau(times, volts, start, span=SETTLE_SPAN_S, high=SETTLE_HIGH_V, low=SETTLE_LOW_V):
    """Time constant of the tail of a step response, by a line through log|v - final|.

    The final value is the last sample within the span. The tail runs from the
    last time the error exceeds high to the first time after that it falls
    under low, so slewing and the last millivolts of noise stay out of the fit.
    """
    if len(times) != len(volts):
        raise BenchError("settling samples differ in length")
    window = [(t, v) for t, v in zip(times, volts) if start <= t <= start + span]
    if len(window) < 10:
        raise BenchError(f"only {len(window)} settling samples after {start:.4g} s")
    final = window[-1][1]
    errors = [(t, v - final) for t, v in window]
    first = max((i for i, (_, e) in enumerate(errors) if abs(e) > high), default=None)
    if first is None:
        raise BenchError(f"the step never exceeds {high} V from its final value")
    tail = []
    for t, e in errors[first + 1:]:
        if abs(e) < low:
            break
        tail.append((t, e))
    if len(tail) < 3 or any(e * tail[0][1] <= 0 for _, e in tail):
        raise BenchError("no tail of one sign between the fit limits")
    _, slope = fit.line_fit([t for t, _ in tail], [math.log(abs(e)) for _, e in tail])
    if slope >= 0:
        raise BenchError("the error grows after the step")
    return -1.0 / slope


def read_rows(text, source):
    """(code, tint, vr, vout) of each 'row' line of the records testbench, which must end in 'done'."""
    rows = []
    finished = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] == "params" or "$finish" in line:
            continue
        if fields == ["done"]:
            finished = True
            continue
        if fields[0] != "row" or len(fields) != 5:
            raise BenchError(f"{source}: '{line.strip()}' is not 'row code tint vr vout'")
        try:
            rows.append((int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])))
        except ValueError as error:
            raise BenchError(f"{source}: '{line.strip()}' is not 'row code tint vr vout'") from error
    if not finished:
        raise BenchError(f"{source}: the testbench did not finish")
    if not rows:
        raise BenchError(f"{source}: no rows")
    return rows


def sweep_difference(transistors, model, match=TINT_MATCH_S):
    """Largest |transistors - model| over (x, v) points matched one to one; returns (error, index)."""
    if len(transistors) != len(model):
        raise BenchError(f"{len(transistors)} transistor points against {len(model)} model points")
    worst, index = -1.0, -1
    for k, ((x_t, v_t), (x_m, v_m)) in enumerate(zip(transistors, model)):
        if abs(x_t - x_m) > match:
            raise BenchError(f"point {k}: {x_t:.4g} against {x_m:.4g}")
        if not (math.isfinite(v_t) and math.isfinite(v_m)):
            raise BenchError(f"point {k}: output not finite")
        if abs(v_t - v_m) > worst:
            worst, index = abs(v_t - v_m), k
    return worst, index


def read_columns(path, columns):
    """A table of numbers under one header line, as fit.read_table, with its error as ours."""
    try:
        return fit.read_table(str(path), columns)
    except fit.FitError as error:
        raise BenchError(str(error)) from error


# Decks

def netlist_cells(path):
    return {name.lower() for name in SUBCKT.findall(Path(path).read_text())}


def inline(path, cells, deck=True):
    """A deck's text with its includes read in, less its title and .end.

    A file whose subcircuits the netlist already has is left out, so the
    netlist's cells (the extracted core among them) are the ones simulated.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no file {path}")
    lines = path.read_text().replace("$ROOT", str(ROOT)).splitlines()
    if deck:
        lines = lines[1:]
    kept = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            target = (path.parent / match[1]).resolve()
            if not target.is_file():
                raise BenchError(f"{path}: no file {match[1]}")
            defined = {name.lower() for name in SUBCKT.findall(target.read_text())}
            if defined and defined <= cells:
                continue
            kept.append(inline(target, cells, deck=target.suffix == ".sp"))
        elif line.strip().lower() != ".end":
            kept.append(line)
    return "\n".join(kept)


def compose(path, header, netlist, folder, parameters=None):
    cells = netlist_cells(netlist)
    body = inline(path, cells)

    def local_image(match):
        name = Path(match[2]).name
        if not (folder / name).is_file():
            raise BenchError(f"{path}: no {name} built in {folder}")
        return f"{match[1]}./{name}{match[3]}"

    body = SIM_ARGS.sub(local_image, body)
    lines = [f"* {path.name} at {os.environ.get('SIGNOFF_CORNER', '')}",
             f'.include "{header}"', f'.include "{netlist}"']
    lines += [f".param {name}={value!r}" for name, value in (parameters or {}).items()]
    return "\n".join(lines + [body, ".end"]) + "\n"


def ngspice(deck_path, header, netlist, folder, parameters=None):
    name = Path(deck_path).stem
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(compose(Path(deck_path), header, netlist, folder, parameters))
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {done.returncode}"
        raise BenchError(f"ngspice {deck.name}: {reason}; see {log}")
    return text


def icarus(folder, *arguments):
    done = subprocess.run(["iverilog", "-g2012", "-Wall", *arguments], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog: {(done.stderr or done.stdout).strip()}")


# Bench

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def model_rows(folder, *arguments):
    """One run of the records testbench image in the run folder."""
    done = subprocess.run(["vvp", "-n", "model_records.vvp", "+record=tint", *arguments], cwd=folder,
                          capture_output=True, text=True)
    with open(folder / "model_records.log", "a") as handle:
        handle.write(" ".join(arguments) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"model records testbench: exit {done.returncode}; "
                         f"see {folder / 'model_records.log'}")
    return read_rows(done.stdout, "model records testbench")


def run():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    vr = float(environment("SIGNOFF_VR"))
    vref = float(environment("SIGNOFF_VREF"))
    bench = ROOT / "bench"

    # Lone MIMs
    text = ngspice(bench / "model_mim.sp", header, netlist, folder)
    ca_mim, c_step = need(read_values(text), ["ca_mim_f", "c_step_f"], "model_mim")

    # Pixel: charge at select after the shortest and the longest integration
    text = ngspice(bench / "model_pixel.sp", header, netlist, folder)
    t_short, q_short, t_long, q_long, i_test = need(
        read_values(text),
        ["short_tint_s", "short_charge_c", "long_tint_s", "long_charge_c", "test_current_a"],
        "model_pixel")
    q_zero, i_model = pixel_line((t_short, q_short), (t_long, q_long))

    # Core in the column: known-MIM steps from near the reset level down past
    # the zero level, with the amplifier's input read at each, then settling
    # and the test mode
    steps = {f"step{k + 1}": step
             for k, step in enumerate(step_volts(STEP_LEVELS_V, vref, ca_mim, c_step))}
    text = ngspice(bench / "model_core.sp", header, netlist, folder, steps)
    vg_offset, t_select = need(read_values(text), ["vg_offset_v", "select_time_s"], "model_core")
    points = read_columns(folder / "model_core_points.txt",
                          ["slot", "step_v", "vref_v", "vout_v", "amp_out_v", "vin_v"])
    if [int(p["slot"]) for p in points] != list(range(SLOTS)):
        raise BenchError("model_core_points.txt does not hold every slot")
    test = fit.cbus_ratio([points[k]["vref_v"] for k in TEST_SLOTS],
                          [points[k]["vout_v"] for k in TEST_SLOTS])
    # Everything at vg over Ca in the step slots, the step MIM included
    step_load = 1.0 + test["ratio"]
    steps = [points[k] for k in STEP_SLOTS]
    table = input_table([p["vout_v"] for p in steps], [p["vin_v"] for p in steps])
    ca_eff, out_zero = gain_corrected_line([c_step * p["step_v"] for p in steps],
                                           [p["vout_v"] for p in steps],
                                           [p["vin_v"] for p in steps], step_load, table)
    offset = out_zero - vref
    # The step MIM hangs on vg through the test points, so it is taken off.
    cx = test["ratio"] * ca_eff - c_step
    settle = read_settle(folder / "model_core_settle.txt")
    tau = settling_tau([t for t, _ in settle], [v for _, v in settle], t_select)
    with open(folder / "model_input.txt", "w") as handle:
        for level, value in table:
            handle.write(f"{level:.6f} {value:.6e}\n")

    # Transistor sweep, the linearity bench with the test current probed
    text = ngspice(bench / "model_sweep.sp", header, netlist, folder)
    (i_transistor, tint_last) = need(read_values(text), ["sweep_current_a", "sweep_tint_s"], "model_sweep")
    transistors = [(p["tint_s"], p["vout_v"])
                   for p in read_columns(folder / "linearity_points.txt", ["tint_s", "vout_v"])]

    # Column rows at zero current over Vr. The charge that each row brings to
    # vg is read through the charge gain, so whatever the column adds to a
    # selected row is counted. Cint is the slope over the parameters' own Vr
    # points and the select's charge the intercept at Vr = Vref.
    ngspice(bench / "model_vr.sp", header, netlist, folder)
    column = [(p["vr_v"], p["vout_v"])
              for p in read_columns(folder / "model_vr_points.txt", ["vr_v", "vout_v"])]
    check_points([level for level, _ in column], COLUMN_VR, "model_vr")
    # Cint sits in the row's load at vg, so it is taken again from its own line.
    own = [column[COLUMN_VR.index(level)] for level in CHARGE_VR]
    cint = q_select = 0.0
    for _ in range(3):
        row_load = 1.0 + (cx + cint) / ca_eff
        cint, q_select = charge_line([level for level, _ in own],
                                     row_charges([v for _, v in own], out_zero, ca_eff, table, row_load),
                                     vref)
    row_load = 1.0 + (cx + cint) / ca_eff
    if vr not in COLUMN_VR:
        raise BenchError(f"Vr of {vr} V is not one of the zero-current rows' {COLUMN_VR}")
    zero_row = column[COLUMN_VR.index(vr)][1]
    gain_share = (table_input(table, zero_row) - table_input(table, out_zero)) * row_load

    # Model in Icarus through the records testbench: the sweep, then each Vr
    # row at zero current
    parameters = {"CINT": cint, "CA": ca_eff, "CX": cx, "OFFSET": offset, "Q_SELECT": q_select,
                  "TAU": tau, "I_PIX": i_model, "VREF": vref}
    icarus(folder, "-s", "wascol_model_records", "-o", "model_records.vvp",
           *[f"-Pwascol_model_records.{name}={value!r}" for name, value in parameters.items()],
           '-Pwascol_model_records.INPUT_TABLE="model_input.txt"',
           str(ROOT / "rtl/wascol_seq.sv"), str(ROOT / "model/wascol_model.sv"),
           str(ROOT / "tb/wascol_model_records.sv"))
    (folder / "model_records.log").write_text("")
    rows = model_rows(folder, f"+vr={vr!r}", "+codes=" + ",".join(str(code) for code in SWEEP_CODES))
    if [row[0] for row in rows] != SWEEP_CODES:
        raise BenchError(f"model sweep: codes {[row[0] for row in rows]}")
    model = [(tint, out) for _, tint, _, out in rows]
    err, worst = sweep_difference(transistors, model)

    model_column = []
    for level, _ in column:
        rows = model_rows(folder, f"+vr={level!r}", "+current=0", "+codes=7")
        if len(rows) != 1 or rows[0][0] != 7:
            raise BenchError(f"model row at Vr {level:.4f} V: {rows}")
        model_column.append((rows[0][2], rows[0][3]))
    checked = [k for k, level in enumerate(COLUMN_VR) if level in CHECK_VR]
    vr_err, vr_worst = sweep_difference([column[k] for k in checked], [model_column[k] for k in checked],
                                        match=1e-6)

    with open(folder / "model_sweep.txt", "w") as handle:
        handle.write("tint_s v_transistors_v v_model_v\n")
        for (tint, v_t), (_, v_m) in zip(transistors, model):
            handle.write(f"{tint:.6e} {v_t:.6f} {v_m:.6f}\n")
    with open(folder / "model_vr.txt", "w") as handle:
        handle.write("vr_v v_transistors_v v_model_v\n")
        for (level, v_t), (_, v_m) in zip(column, model_column):
            handle.write(f"{level:.6f} {v_t:.6f} {v_m:.6f}\n")
    with open(folder / "model_params.txt", "w") as handle:
        for name in PARAMETERS:
            handle.write(f"{name} {parameters[name]:.6e}\n")

    figures = [
        ("cint_ff", 1e15 * cint),
        ("q_select_fc", 1e15 * q_select),
        ("charge_over_swing_ff", 1e15 * q_zero / (vr - vref)),
        ("ca_eff_ff", 1e15 * ca_eff),
        ("ca_mim_ff", 1e15 * ca_mim),
        ("ca_eff_over_mim_pct", 100 * (ca_eff / ca_mim - 1)),
        ("c_step_ff", 1e15 * c_step),
        ("offset_mv", 1e3 * offset),
        ("row_offset_mv", 1e3 * (offset - q_select / ca_eff)),
        ("vg_offset_mv", 1e3 * vg_offset),
        ("gain_share_zero_mv", 1e3 * gain_share),
        ("vin_floor_mv", 1e3 * (table[0][1] - table_input(table, out_zero))),
        ("tau_ns", 1e9 * tau),
        ("cx_ff", 1e15 * cx),
        ("i_model_na", 1e9 * i_model),
        ("i_test_na", 1e9 * i_test),
        ("i_transistor_na", 1e9 * i_transistor),
        ("i_diff_pct", 100 * (i_model / i_transistor - 1)),
        ("tint_last_us", 1e6 * tint_last),
        ("worst_tint_us", 1e6 * transistors[worst][0]),
        ("err_mv", 1e3 * err),
        ("worst_vr_v", column[checked[vr_worst]][0]),
        ("vr_err_mv", 1e3 * vr_err),
    ]
    for name, value in figures:
        print(f"{name} = {value:.4f}")


def read_settle(path):
    """wrdata's two columns, time and value."""
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError(f"{len(fields)} fields")
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {error}") from error
    return rows


def main():
    try:
        run()
    except (BenchError, fit.FitError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
