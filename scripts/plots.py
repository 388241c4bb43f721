"""Generator of the datasheet plots doc/model_sweep.png, doc/settle.png, doc/testmode.png and doc/noise.png."""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402

CORNERS = {"model": "tt", "settle": "ss_hot", "testmode": "tt", "noise": "tt"}
FIGURE_INCHES = (6.4, 4.2)
DPI = 100

# The settling figure counts from where the held output last leaves 0.6 mV
# (0.1% of the 0.6 V step) about its value 2 us after select.
SETTLE_BAND_V = 0.6e-3
SETTLE_WINDOW_NS = (-50.0, 350.0)

NOISE_TERMS = [
    ("pix_reset", "pixel\nreset"),
    ("amp_reset", "amplifier\nreset"),
    ("transfer", "transfer"),
    ("hold", "hold and\nbuffer"),
    ("test_current", "test\ncurrent"),
]
NOISE_STARTS = [("10hz", "from 10 Hz"), ("10000hz", "from 10 kHz")]


class PlotError(ValueError):
    pass


def run_folder(build, bench):
    return os.path.join(build, bench, "spec", bench, CORNERS[bench])


def netlist_kind(folder, bench):
    """Extracted core or schematic, from the cells the run simulated."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"{bench}: cannot read {path}: {error}") from error
    if re.search(r"^\* wascol_core, extracted by Magic$", text, re.M):
        return "extracted core"
    if re.search(r"^\.subckt wascol_core\s", text, re.M | re.I):
        return "schematic"
    raise PlotError(f"{bench}: {path} holds no wascol_core")


def check_corner(folder, bench):
    corner = os.path.basename(os.path.normpath(folder))
    if corner != CORNERS[bench]:
        raise PlotError(f"{bench}: run folder {folder} is not at {CORNERS[bench]}")
    return corner


def printed_figures(path):
    """name = value lines that a bench's post script printed."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    figures = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            raise PlotError(f"{path}:{number}: not a 'name = number' line")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: {match[2]} is not a number") from None
    return figures


# Inputs

def load_model(folder):
    rows = fit.read_table(os.path.join(folder, "model_sweep.txt"),
                          ["tint_s", "v_transistors_v", "v_model_v"])
    if len(rows) < 2:
        raise PlotError("model: model_sweep.txt needs two or more rows")
    tint = [row["tint_s"] for row in rows]
    if any(b <= a for a, b in zip(tint, tint[1:])):
        raise PlotError("model: integration times in model_sweep.txt must rise")
    return {
        "corner": check_corner(folder, "model"),
        "kind": netlist_kind(folder, "model"),
        "tint": tint,
        "transistors": [row["v_transistors_v"] for row in rows],
        "model": [row["v_model_v"] for row in rows],
    }


def load_settle(folder):
    wave = fit.read_table(os.path.join(folder, "settle_wave.txt"),
                          ["time", "v(sel)", "v(amp_out)", "v(xcol.hold)", "v(out)"])
    marks = fit.read_table(os.path.join(folder, "settle_marks.txt"),
                           ["t_sel_s", "v_final_v", "t_last_s"])
    if len(marks) != 1:
        raise PlotError("settle: settle_marks.txt needs one data row")
    mark = marks[0]
    time = [row["time"] for row in wave]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise PlotError("settle: time in settle_wave.txt must rise")
    start = mark["t_sel_s"] + 1e-9 * SETTLE_WINDOW_NS[0]
    stop = mark["t_sel_s"] + 1e-9 * SETTLE_WINDOW_NS[1]
    if not (time[0] <= start and stop <= time[-1]):
        raise PlotError("settle: settle_wave.txt does not cover the select edge's window")
    if not mark["t_sel_s"] < mark["t_last_s"] <= stop:
        raise PlotError("settle: settling point in settle_marks.txt is outside the window")
    window = [row for row in wave if start <= row["time"] <= stop]
    return {
        "corner": check_corner(folder, "settle"),
        "kind": netlist_kind(folder, "settle"),
        "time_ns": [1e9 * (row["time"] - mark["t_sel_s"]) for row in window],
        "amp_out": [row["v(amp_out)"] for row in window],
        "hold": [row["v(xcol.hold)"] for row in window],
        "out": [row["v(out)"] for row in window],
        "final": mark["v_final_v"],
        "settle_ns": 1e9 * (mark["t_last_s"] - mark["t_sel_s"]),
    }


def load_testmode(folder):
    points = fit.read_table(os.path.join(folder, "testmode_points.txt"),
                            ["step", "vref_v", "vout_v", "vg_v"])
    caps = fit.read_table(os.path.join(folder, "testmode_ac.txt"), ["cx_pf", "ca_pf"])
    if [int(p["step"]) for p in points] != [1, 2, 3, 4, 5]:
        raise PlotError("testmode: test points are not steps 1 to 5 in order")
    if len(caps) != 1 or caps[0]["ca_pf"] <= 0 or caps[0]["cx_pf"] <= 0:
        raise PlotError("testmode: testmode_ac.txt needs one row of positive capacitances")
    vref = [p["vref_v"] for p in points]
    vout = [p["vout_v"] for p in points]
    return {
        "corner": check_corner(folder, "testmode"),
        "kind": netlist_kind(folder, "testmode"),
        "vref": vref,
        "vout": vout,
        "fit": fit.cbus_ratio(vref, vout),
        "ratio_ac": caps[0]["cx_pf"] / caps[0]["ca_pf"],
    }


def load_noise(folder):
    figures = printed_figures(os.path.join(folder, "post.log"))
    terms = {}
    for start, _ in NOISE_STARTS:
        names = [f"vn_{term}_{start}_mv" for term, _ in NOISE_TERMS]
        names += [f"vn_{start}_mv", f"vn_full_{start}_mv"]
        missing = [name for name in names if name not in figures]
        if missing:
            raise PlotError(f"noise: post.log lacks {', '.join(missing)}")
        for name in names:
            if not 0 <= figures[name] < float("inf"):
                raise PlotError(f"noise: {name} = {figures[name]} is not a finite rms value")
        terms[start] = [figures[name] for name in names]
    return {
        "corner": check_corner(folder, "noise"),
        "kind": netlist_kind(folder, "noise"),
        "terms": terms,
    }


LOADERS = {"model": load_model, "settle": load_settle, "testmode": load_testmode, "noise": load_noise}


# Plots

def new_figure(rows=1, heights=None):
    return plt.subplots(rows, 1, figsize=FIGURE_INCHES, dpi=DPI, sharex=rows > 1,
                        gridspec_kw={"height_ratios": heights} if heights else None)


def draw_model(data):
    figure, (top, bottom) = new_figure(2, [2, 1])
    tint_us = [1e6 * t for t in data["tint"]]
    top.plot(tint_us, data["transistors"], "o-", markersize=3, label=f"transistors ({data['kind']})")
    top.plot(tint_us, data["model"], "s--", markersize=3, label="model")
    top.set_ylabel("output (V)")
    top.legend(loc="upper left", fontsize=8)
    difference = [1e3 * (m - t) for m, t in zip(data["model"], data["transistors"])]
    bottom.plot(tint_us, difference, "o-", markersize=3, color="tab:red")
    bottom.axhline(0, color="grey", linewidth=0.6)
    bottom.set_ylabel("model - transistors\n(mV)")
    bottom.set_xlabel("integration time (us)")
    figure.suptitle(f"Output against integration time at {data['corner']}: "
                    f"simulation of transistors ({data['kind']}) and model", fontsize=9)
    return figure


def draw_settle(data):
    figure, (top, bottom) = new_figure(2, [3, 2])
    time = data["time_ns"]
    top.plot(time, data["amp_out"], label="amp_out")
    top.plot(time, data["hold"], label="hold")
    top.plot(time, data["out"], "--", label="out")
    top.set_ylabel("voltage (V)")
    top.legend(loc="upper right", fontsize=8)
    band_mv = 1e3 * SETTLE_BAND_V
    error = [1e3 * (v - data["final"]) for v in data["hold"]]
    bottom.plot(time, error, color="tab:orange")
    bottom.axhspan(-band_mv, band_mv, color="tab:green", alpha=0.2, label=f"\u00b1{band_mv:g} mV (0.1% of 0.6 V)")
    bottom.axvline(data["settle_ns"], color="grey", linestyle=":", linewidth=1)
    bottom.annotate(f"{data['settle_ns']:.1f} ns", (data["settle_ns"], 2.2 * band_mv),
                    xytext=(4, 0), textcoords="offset points", fontsize=8, va="center")
    bottom.set_ylim(-4 * band_mv, 4 * band_mv)
    bottom.set_ylabel("hold - final (mV)")
    bottom.set_xlabel("time after select (ns)")
    bottom.set_xlim(*SETTLE_WINDOW_NS)
    bottom.legend(loc="lower right", fontsize=8)
    figure.suptitle(f"Settling after select at {data['corner']}: simulation with the {data['kind']}",
                    fontsize=9)
    return figure


def draw_testmode(data):
    figure, (top, bottom) = new_figure(2, [3, 1])
    result = data["fit"]
    vref = data["vref"]
    vout = data["vout"]
    line = [result["offset"] + result["slope"] * v for v in vref]
    kept = result["kept"]
    top.plot([vref[i] for i in kept], [vout[i] for i in kept], "o", label="test points")
    if result["excluded"]:
        top.plot([vref[i] for i in result["excluded"]], [vout[i] for i in result["excluded"]],
                 "x", color="tab:red", label=f"below {fit.TEST_FLOOR_V:g} V, left out")
    top.plot(vref, line, "-", color="grey", linewidth=1, label="fit")
    error_pct = 100 * abs(result["ratio"] - data["ratio_ac"]) / data["ratio_ac"]
    top.text(0.03, 0.95, f"Cbus/Ca = {result['ratio']:.3f} (fit)\n"
             f"{data['ratio_ac']:.3f} (AC reference), {error_pct:.2f}% apart",
             transform=top.transAxes, va="top", fontsize=8)
    top.set_ylabel("output (V)")
    top.legend(loc="lower right", fontsize=8)
    bottom.plot(vref, [1e3 * r for r in result["residuals"]], "o-", markersize=3)
    bottom.axhline(0, color="grey", linewidth=0.6)
    bottom.set_ylabel("residual (mV)")
    bottom.set_xlabel("Vref (V)")
    figure.suptitle(f"Test mode, five Vref steps at {data['corner']}: simulation with the {data['kind']}",
                    fontsize=9)
    return figure


def draw_noise(data):
    figure, axes = new_figure()
    labels = [label for _, label in NOISE_TERMS] + ["read\nnoise", "read and\ntest current"]
    width = 0.38
    for index, (start, legend) in enumerate(NOISE_STARTS):
        places = [k + (index - 0.5) * width for k in range(len(labels))]
        axes.bar(places, data["terms"][start], width, label=legend)
    axes.axvline(len(NOISE_TERMS) - 0.5, color="grey", linewidth=0.6)
    axes.set_xticks(range(len(labels)), labels, fontsize=8)
    axes.set_ylabel("rms at the output (mV)")
    axes.legend(fontsize=8)
    figure.suptitle(f"Read-noise terms at {data['corner']} (.noise estimate): simulation with the {data['kind']}",
                    fontsize=9)
    return figure


DRAWINGS = {"model": draw_model, "settle": draw_settle, "testmode": draw_testmode, "noise": draw_noise}
FILES = {"model": "model_sweep.png", "settle": "settle.png", "testmode": "testmode.png", "noise": "noise.png"}


def save(figure, path):
    figure.tight_layout()
    partial = path + ".partial"
    figure.savefig(partial, format="png", dpi=DPI)
    plt.close(figure)
    os.replace(partial, path)


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from the benches' run folders.")
    parser.add_argument("--build", help="folder with each bench's signoff sim --out folder under its name")
    for bench, corner in CORNERS.items():
        parser.add_argument(f"--{bench}", metavar="RUN", help=f"run folder of the {bench} bench at {corner}")
    parser.add_argument("--out", default="doc", help="folder for the PNG files (default doc)")
    options = parser.parse_args(argv[1:])

    folders = {}
    for bench in CORNERS:
        folder = getattr(options, bench) or (run_folder(options.build, bench) if options.build else None)
        if folder:
            folders[bench] = folder
    if not folders:
        parser.error("give --build or one or more run folders")

    # Every input is read before the first plot is written.
    try:
        data = {bench: LOADERS[bench](folder) for bench, folder in folders.items()}
    except (fit.FitError, PlotError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    os.makedirs(options.out, exist_ok=True)
    for bench, values in data.items():
        path = os.path.join(options.out, FILES[bench])
        save(DRAWINGS[bench](values), path)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
