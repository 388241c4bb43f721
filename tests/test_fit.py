import math
import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import fit  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEPS_V = [0.025, 0.05625, 0.0875, 0.11875, 0.15]


def ideal_points(ratio, vref0=0.9, offset=0.0):
    vref = [vref0 - step for step in STEPS_V]
    vout = [v - ratio * (vref0 - v) + offset for v in vref]
    return vref, vout


def test_ratio_known_answer():
    vref, vout = ideal_points(3.5, offset=0.004)
    result = fit.cbus_ratio(vref, vout)
    assert result["ratio"] == pytest.approx(3.5, rel=1e-9)
    assert result["excluded"] == []


def test_ratio_catches_factor_and_sign():
    vref, vout = ideal_points(1.75)
    assert fit.cbus_ratio(vref, vout)["ratio"] == pytest.approx(1.75, rel=1e-9)
    # A reversed step direction must not fold into the same ratio.
    flipped = [2 * 0.9 - v for v in vref]
    assert fit.cbus_ratio(flipped, vout, floor=0.0)["ratio"] < 0


def test_ratio_drops_points_below_floor():
    # Low MIM: ratio 4.02, the fifth point at 0.147 V clipped at 0.18 V
    vref, vout = ideal_points(4.02, vref0=0.9)
    vout[4] = 0.18
    result = fit.cbus_ratio(vref, vout)
    assert result["excluded"] == [4]
    assert result["ratio"] == pytest.approx(4.02, rel=1e-6)
    clipped = fit.cbus_ratio(vref, vout, floor=0.0)
    assert clipped["ratio"] < 3.9


def test_ratio_needs_three_points():
    vref, vout = ideal_points(9.0)
    with pytest.raises(fit.FitError):
        fit.cbus_ratio(vref, vout)


def test_nonlinearity_known_answer():
    tint = [i * 1e-6 for i in range(11)]
    vout = [0.3 + 0.04 * i for i in range(11)]
    vout[3] += 0.002
    result = fit.nonlinearity(tint, vout)
    assert result["worst"] == 3
    # A single point off by d shifts the line; its residual is d(1 - 1/n - (x-mean)^2/Sxx).
    n, mean = 11, 5.0
    sxx = sum((i - mean) ** 2 for i in range(11))
    expected = 0.002 * (1 - 1 / n - (3 - mean) ** 2 / sxx)
    assert result["inl"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_nonlinearity_worst_in_both_orders(order):
    tint = [i * 1e-6 for i in range(11)]
    vout = [0.3 + 0.04 * i for i in range(11)]
    vout[2] += 0.001
    vout[8] -= 0.003
    if order == "reversed":
        tint.reverse()
        vout.reverse()
    result = fit.nonlinearity(tint, vout)
    assert tint[result["worst"]] == pytest.approx(8e-6)
    assert result["inl"] > 0.002


def test_shot_noise_review_case():
    # 20 nA over 12.5 us on 0.5 pF
    assert 1e3 * fit.shot_noise_v(20e-9, 12.5e-6, 0.5e-12) == pytest.approx(0.40, abs=0.005)
    assert 1e3 * fit.shot_noise_v(40e-9, 12.5e-6, 0.5e-12) == pytest.approx(0.566, abs=0.005)


def test_rms_sum():
    assert fit.rms_sum([3.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(fit.FitError):
        fit.rms_sum([1.0, math.nan])


def run_report(kind, directory):
    return subprocess.run([sys.executable, os.path.join(os.path.dirname(fit.__file__), "fit.py"),
                           kind, str(directory)], capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_testmode_report(tmp_path):
    shutil.copy(os.path.join(CASES, "testmode_points.txt"), tmp_path)
    shutil.copy(os.path.join(CASES, "testmode_ac.txt"), tmp_path)
    result = run_report("testmode", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ratio_fit"] == pytest.approx(3.5, abs=1e-3)
    assert values["ratio_ac"] == pytest.approx(3.6, abs=1e-3)
    assert values["ratio_err_pct"] == pytest.approx(100 * 0.1 / 3.6, abs=1e-2)
    assert values["residual_max_mv"] == pytest.approx(0.0, abs=1e-3)
    assert values["vg_err_max_mv"] == pytest.approx(0.1, abs=1e-3)
    assert values["points_excluded"] == 0


def test_linearity_report(tmp_path):
    shutil.copy(os.path.join(CASES, "linearity_points.txt"), tmp_path)
    result = run_report("linearity", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["inl_mv"] == pytest.approx(1.8 * 10 / 11, abs=0.01)
    assert values["worst_tint_us"] == pytest.approx(6.4, abs=0.01)


def test_missing_input_fails(tmp_path):
    assert run_report("testmode", tmp_path).returncode != 0
    assert run_report("linearity", tmp_path).returncode != 0


def test_garbled_input_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "testmode_ac.txt"), tmp_path)
    shutil.copy(os.path.join(CASES, "testmode_points_garbled.txt"),
                tmp_path / "testmode_points.txt")
    result = run_report("testmode", tmp_path)
    assert result.returncode != 0
    assert "fit.py:" in result.stderr


def test_wrong_header_fails(tmp_path):
    (tmp_path / "linearity_points.txt").write_text("tint vout\n1e-6 0.3\n")
    assert run_report("linearity", tmp_path).returncode != 0


def test_white_current_noise_matches_shot_estimate():
    # A white 2qI spectrum integrated over T must give sqrt(q I T) / C.
    current, time, cap = 20e-9, 12.5e-6, 0.5e-12
    freq = [10 ** (k / 4) for k in range(4, 41)]
    psd = [2 * fit.ELECTRON_CHARGE * current] * len(freq)
    value = fit.integrated_charge_noise_v(freq, psd, time, cap, fstart=10.0)
    assert value == pytest.approx(fit.shot_noise_v(current, time, cap), rel=0.01)


def test_flicker_current_noise_grows_as_fstart_falls():
    freq = [10 ** (k / 4) for k in range(0, 37)]
    psd = [1e-24 / f for f in freq]
    low = fit.integrated_charge_noise_v(freq, psd, 12.5e-6, 0.5e-12, fstart=1.0)
    high = fit.integrated_charge_noise_v(freq, psd, 12.5e-6, 0.5e-12, fstart=1e3)
    assert low > high > 0


def write_noise_case(path, rows):
    header = "fstart_hz pix_reset_v amp_reset_vg_v gain_reset transfer_v hold_v"
    (path / "noise_terms.txt").write_text("\n".join([header] + rows) + "\n")
    (path / "noise_params.txt").write_text("itest_a tint_s ca_f\n20e-9 12.5e-6 0.5e-12\n")
    freq = [10 ** (k / 4) for k in range(4, 41)]
    lines = ["freq_hz si_a2_per_hz"] + [f"{f:.6e} {2 * fit.ELECTRON_CHARGE * 20e-9:.6e}" for f in freq]
    (path / "noise_test_current.txt").write_text("\n".join(lines) + "\n")


def test_noise_report(tmp_path):
    write_noise_case(tmp_path, ["10 0.0001 0.00006 5.0 0.0002 0.0001"])
    result = run_report("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["vn_amp_reset_10hz_mv"] == pytest.approx(0.3, rel=1e-3)
    assert values["vn_mv"] == pytest.approx(1e3 * math.sqrt(1e-8 + 9e-8 + 4e-8 + 1e-8), rel=1e-3)
    assert values["vn_shot_mv"] == pytest.approx(0.40, abs=0.005)
    assert values["vn_test_current_10hz_mv"] == pytest.approx(0.40, rel=0.02)
    (tmp_path / "noise_params.txt").unlink()
    assert run_report("noise", tmp_path).returncode != 0


@pytest.mark.parametrize("order", [1, -1])
def test_noise_row_takes_the_larger_start(tmp_path, order):
    # 10 Hz keeps more transfer noise than 10 kHz; either order of rows
    rows = ["10 0.0001 0.00006 5.0 0.0004 0.0001", "10000 0.0001 0.00006 5.0 0.0002 0.0001"]
    write_noise_case(tmp_path, rows[::order])
    result = run_report("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    larger = 1e3 * math.sqrt(1e-8 + 9e-8 + 16e-8 + 1e-8)
    assert values["vn_10hz_mv"] == pytest.approx(larger, rel=1e-3)
    assert values["vn_mv"] == pytest.approx(larger, rel=1e-3)
    assert values["vn_full_mv"] > values["vn_full_10000hz_mv"]


def test_noise_report_refuses_a_repeated_start(tmp_path):
    write_noise_case(tmp_path, ["10 0.0001 0.00006 5.0 0.0002 0.0001"] * 2)
    assert run_report("noise", tmp_path).returncode != 0
