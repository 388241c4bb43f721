#!/usr/bin/env python3
"""Cbus/Ca from the five-point test, nonlinearity and the read-noise estimate."""

import math
import os
import sys

ELECTRON_CHARGE = 1.602176634e-19

# Test-mode points read below this are past the amplifier's linear range.
TEST_FLOOR_V = 0.2


class FitError(ValueError):
    pass


def line_fit(x, y):
    """Least-squares line y = offset + slope * x; returns (offset, slope)."""
    n = len(x)
    if n != len(y) or n < 2:
        raise FitError(f"need two or more (x, y) pairs, got {len(x)} and {len(y)}")
    for value in list(x) + list(y):
        if not math.isfinite(value):
            raise FitError(f"value {value} is not finite")
    mean_x = sum(x) / n
    mean_y = sum(y) / n
    sxx = sum((a - mean_x) ** 2 for a in x)
    if sxx == 0:
        raise FitError("all x values are equal")
    sxy = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
    slope = sxy / sxx
    return mean_y - slope * mean_x, slope


def cbus_ratio(vref, vout, floor=TEST_FLOOR_V):
    """Cx/Ca from the test-mode points.

    After the reset at the start level, V0 = Vref' - (Cx/Ca)(Vref0 - Vref'), so
    the output against the stepped Vref' has the slope 1 + Cx/Ca. Points read
    below the floor are left out of the fit and reported.
    """
    if len(vref) != len(vout):
        raise FitError("vref and vout differ in length")
    kept = [i for i, v in enumerate(vout) if v >= floor]
    excluded = [i for i in range(len(vout)) if i not in kept]
    if len(kept) < 3:
        raise FitError(f"only {len(kept)} points at or above {floor} V")
    offset, slope = line_fit([vref[i] for i in kept], [vout[i] for i in kept])
    residuals = [vout[i] - (offset + slope * vref[i]) for i in range(len(vout))]
    return {
        "ratio": slope - 1.0,
        "slope": slope,
        "offset": offset,
        "residuals": residuals,
        "kept": kept,
        "excluded": excluded,
    }


def nonlinearity(x, y):
    """Largest deviation from the least-squares line, and where it is."""
    offset, slope = line_fit(x, y)
    residuals = [b - (offset + slope * a) for a, b in zip(x, y)]
    worst = max(range(len(residuals)), key=lambda i: abs(residuals[i]))
    return {
        "inl": abs(residuals[worst]),
        "worst": worst,
        "slope": slope,
        "offset": offset,
        "residuals": residuals,
    }


def shot_noise_v(current, time, capacitance):
    """rms output step of the shot noise of a current integrated on a capacitor."""
    if current < 0 or time < 0 or capacitance <= 0:
        raise FitError("current and time must be >= 0 and the capacitance > 0")
    return math.sqrt(ELECTRON_CHARGE * current * time) / capacitance


def integrated_charge_noise_v(freq, current_psd, time, capacitance, fstart):
    """rms output step from a current noise integrated for a time on a capacitor.

    Integration over T weights the current's one-sided spectrum by
    (sin(pi f T) / (pi f))^2; the white part alone gives sqrt(q I T) / C back.
    The spectrum is taken as given between its points (log-log interpolation)
    and only from fstart up.
    """
    if len(freq) != len(current_psd) or len(freq) < 2:
        raise FitError("spectrum needs two or more matching frequency and density points")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise FitError("spectrum frequencies must rise")
    if fstart < freq[0] or fstart >= freq[-1]:
        raise FitError(f"fstart {fstart} Hz is outside the spectrum")
    if any(v < 0 or not math.isfinite(v) for v in current_psd) or time <= 0 or capacitance <= 0:
        raise FitError("densities must be >= 0, time and capacitance > 0")
    total = 0.0
    steps = 40
    for (f0, s0), (f1, s1) in zip(zip(freq, current_psd), zip(freq[1:], current_psd[1:])):
        if f1 <= fstart:
            continue
        f0, s0 = (fstart, _log_interp(fstart, f0, s0, f1, s1)) if f0 < fstart else (f0, s0)
        ratio = (f1 / f0) ** (1.0 / steps)
        f = f0
        for _ in range(steps):
            fa, fb = f, f * ratio
            fm = math.sqrt(fa * fb)
            density = _log_interp(fm, f0, s0, f1, s1)
            weight = (math.sin(math.pi * fm * time) / (math.pi * fm)) ** 2
            total += density * weight * (fb - fa)
            f = fb
    return math.sqrt(total) / capacitance


def _log_interp(f, f0, s0, f1, s1):
    if s0 <= 0 or s1 <= 0:
        return s0 + (s1 - s0) * (f - f0) / (f1 - f0)
    return math.exp(math.log(s0) + (math.log(s1) - math.log(s0)) * math.log(f / f0) / math.log(f1 / f0))


def rms_sum(terms):
    """Uncorrelated terms added in power."""
    total = 0.0
    for term in terms:
        if not math.isfinite(term) or term < 0:
            raise FitError(f"noise term {term} is not a finite rms value")
        total += term * term
    return math.sqrt(total)


# Files written by the benches

def read_table(path, columns):
    """Whitespace table whose first line names exactly these columns."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != list(columns):
        raise FitError(f"{path}: header is not '{' '.join(columns)}'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise FitError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise FitError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(v) for v in values):
            raise FitError(f"{path}:{number}: value not finite")
        rows.append(dict(zip(columns, values)))
    if not rows:
        raise FitError(f"{path}: no data rows")
    return rows


def report_testmode(directory):
    points = read_table(os.path.join(directory, "testmode_points.txt"),
                        ["step", "vref_v", "vout_v", "vg_v"])
    caps = read_table(os.path.join(directory, "testmode_ac.txt"), ["cx_pf", "ca_pf"])
    if len(points) != 5:
        raise FitError(f"expected 5 test points, got {len(points)}")
    if [int(p["step"]) for p in points] != [1, 2, 3, 4, 5]:
        raise FitError("test points are not steps 1 to 5 in order")
    if len(caps) != 1 or caps[0]["ca_pf"] <= 0 or caps[0]["cx_pf"] <= 0:
        raise FitError("testmode_ac.txt needs one row of positive capacitances")
    vref = [p["vref_v"] for p in points]
    vout = [p["vout_v"] for p in points]
    fit = cbus_ratio(vref, vout)
    ratio_ac = caps[0]["cx_pf"] / caps[0]["ca_pf"]
    vg_errors = [p["vg_v"] - p["vref_v"] for p in points]
    for index, point in enumerate(points):
        step = int(point["step"])
        print(f"point{step}_vout_mv = {1e3 * point['vout_v']:.3f}")
        print(f"point{step}_vg_err_mv = {1e3 * vg_errors[index]:.3f}")
        print(f"point{step}_residual_mv = {1e3 * fit['residuals'][index]:.3f}")
    print(f"residual_max_mv = {1e3 * max(abs(fit['residuals'][i]) for i in fit['kept']):.3f}")
    print(f"vg_err_max_mv = {1e3 * max(abs(e) for e in vg_errors):.3f}")
    print(f"points_excluded = {len(fit['excluded'])}")
    print(f"ratio_fit = {fit['ratio']:.4f}")
    print(f"ratio_ac = {ratio_ac:.4f}")
    print(f"ratio_err_pct = {100 * abs(fit['ratio'] - ratio_ac) / ratio_ac:.3f}")


def report_linearity(directory):
    points = read_table(os.path.join(directory, "linearity_points.txt"), ["tint_s", "vout_v"])
    if len(points) < 5:
        raise FitError(f"expected the integration-time sweep, got {len(points)} points")
    tint = [p["tint_s"] for p in points]
    vout = [p["vout_v"] for p in points]
    fit = nonlinearity(tint, vout)
    print(f"vout_min_mv = {1e3 * min(vout):.3f}")
    print(f"vout_max_mv = {1e3 * max(vout):.3f}")
    print(f"slope_mv_per_us = {1e-3 * fit['slope']:.4f}")
    print(f"worst_tint_us = {1e6 * tint[fit['worst']]:.3f}")
    print(f"inl_mv = {1e3 * fit['inl']:.4f}")


def report_noise(directory):
    terms = read_table(os.path.join(directory, "noise_terms.txt"),
                       ["fstart_hz", "pix_reset_v", "amp_reset_vg_v", "gain_reset", "transfer_v", "hold_v"])
    params = read_table(os.path.join(directory, "noise_params.txt"), ["itest_a", "tint_s", "ca_f"])
    spectrum = read_table(os.path.join(directory, "noise_test_current.txt"),
                          ["freq_hz", "si_a2_per_hz"])
    if len(params) != 1:
        raise FitError("noise_params.txt needs one data row")
    starts = [term["fstart_hz"] for term in terms]
    if len(set(starts)) != len(starts):
        raise FitError("noise_terms.txt repeats a starting frequency")
    param = params[0]
    shot = shot_noise_v(param["itest_a"], param["tint_s"], param["ca_f"])
    print(f"vn_shot_mv = {1e3 * shot:.4f}")
    read_worst = full_worst = None
    for term in terms:
        label = f"{term['fstart_hz']:.0f}hz"
        amp_reset = term["amp_reset_vg_v"] * term["gain_reset"]
        read_noise = rms_sum([term["pix_reset_v"], amp_reset, term["transfer_v"], term["hold_v"]])
        test_noise = integrated_charge_noise_v([p["freq_hz"] for p in spectrum],
                                               [p["si_a2_per_hz"] for p in spectrum],
                                               param["tint_s"], param["ca_f"], term["fstart_hz"])
        full_noise = rms_sum([read_noise, test_noise])
        print(f"vn_pix_reset_{label}_mv = {1e3 * term['pix_reset_v']:.4f}")
        print(f"vn_amp_reset_{label}_mv = {1e3 * amp_reset:.4f}")
        print(f"vn_transfer_{label}_mv = {1e3 * term['transfer_v']:.4f}")
        print(f"vn_hold_{label}_mv = {1e3 * term['hold_v']:.4f}")
        print(f"vn_test_current_{label}_mv = {1e3 * test_noise:.4f}")
        print(f"vn_{label}_mv = {1e3 * read_noise:.4f}")
        print(f"vn_full_{label}_mv = {1e3 * full_noise:.4f}")
        read_worst = read_noise if read_worst is None else max(read_worst, read_noise)
        full_worst = full_noise if full_worst is None else max(full_worst, full_noise)
    print(f"vn_mv = {1e3 * read_worst:.4f}")
    print(f"vn_full_mv = {1e3 * full_worst:.4f}")


REPORTS = {"testmode": report_testmode, "linearity": report_linearity, "noise": report_noise}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in REPORTS:
        print(f"usage: fit.py {{{'|'.join(REPORTS)}}} [DIR]", file=sys.stderr)
        return 2
    directory = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not directory:
        print("fit.py: no directory given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        REPORTS[argv[1]](directory)
    except FitError as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
