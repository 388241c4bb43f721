import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_records  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def parameters():
    return model_records.read_parameters(os.path.join(CASES, "model_params.txt"))


def test_parameters_read_in_si_units():
    values = parameters()
    assert values["CA"] == pytest.approx(500e-15)
    assert values["I_PIX"] == pytest.approx(20e-9)


def test_garbled_and_missing_parameters_fail(tmp_path):
    with pytest.raises(model_records.RecordError):
        model_records.read_parameters(os.path.join(CASES, "model_params_garbled.txt"))
    short = tmp_path / "short.txt"
    short.write_text("CINT 5e-13\nCA 5e-13\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_parameters(str(short))
    with pytest.raises(OSError):
        model_records.read_parameters(str(tmp_path / "absent.txt"))


def test_row_level_known_answer():
    # Cint = Ca and 20 nA over 12.5 us on 0.5 pF: 2 Vref - Vr + 0.5 V
    values = dict(parameters(), CINT=500e-15, OFFSET=0.0, Q_SELECT=0.0, TAU=1e-12)
    assert model_records.row_level(values, 1.5, 12.5e-6) == pytest.approx(0.8, abs=1e-12)
    assert model_records.row_level(values, 1.6, 12.5e-6) == pytest.approx(0.7, abs=1e-12)
    # 25 fC more from the select takes 50 mV off on 0.5 pF
    values = dict(values, Q_SELECT=25e-15)
    assert model_records.row_level(values, 1.5, 12.5e-6) == pytest.approx(0.75, abs=1e-12)


def test_row_level_keeps_the_settling_left():
    values = dict(parameters(), TAU=300e-9, Q_SELECT=0.0)
    settled = dict(values, TAU=1e-12)
    gap = model_records.row_level(settled, 1.5, 0.0) - (0.9 + values["OFFSET"])
    left = model_records.row_level(values, 1.5, 0.0) - model_records.row_level(settled, 1.5, 0.0)
    assert left == pytest.approx(-gap * 0.36787944, rel=1e-6)


def test_model_follows_the_equation(tmp_path):
    rows = model_records.parse_rows(
        model_records.simulate(parameters(), str(tmp_path), ["+record=tint", "+codes=7,250"]))
    assert [row[0] for row in rows] == [7, 250]
    for code, tint, vr, out in rows:
        assert out == pytest.approx(model_records.row_level(parameters(), vr, tint), abs=1e-6)


def test_model_follows_the_equation_with_the_select_charge(tmp_path):
    values = dict(parameters(), Q_SELECT=-25e-15)
    rows = model_records.parse_rows(
        model_records.simulate(values, str(tmp_path), ["+record=tint", "+vr=1.3", "+current=0", "+codes=7"]))
    assert len(rows) == 1
    expected = dict(values, I_PIX=0.0)
    assert rows[0][3] == pytest.approx(model_records.row_level(expected, 1.3, rows[0][1]), abs=1e-6)
    # no current, 510 fF against 500 fF from 1.3 V, and 50 mV up from the select
    assert rows[0][3] == pytest.approx(0.9 - 1.02 * 0.4 + 0.004 + 0.05, abs=1e-6)


def gain_table(path, gain):
    """The input of an amplifier of constant gain from 0.9 V, as the model bench writes it."""
    path.write_text("".join(f"{level:.6f} {(0.9 - level) / gain:.9e}\n" for level in (0.1, 0.5, 1.0)))
    return str(path)


@pytest.mark.parametrize("gain", [100.0, 1000.0])
def test_model_carries_the_amplifier_gain(tmp_path, gain):
    values = dict(parameters(), OFFSET=0.0, Q_SELECT=0.0, TAU=1e-12)
    with_gain = dict(values, INPUT_TABLE=gain_table(tmp_path / "input.txt", gain))
    rows = model_records.parse_rows(
        model_records.simulate(with_gain, str(tmp_path), ["+record=tint", "+codes=7,250"]))
    load = (values["CA"] + values["CX"] + values["CINT"]) / values["CA"]
    for code, tint, vr, out in rows:
        # V0' = V0 - (V0' - Vref)/(A beta) with 1/beta the load
        ideal = model_records.row_level(values, vr, tint)
        assert out == pytest.approx((ideal + 0.9 * load / gain) / (1 + load / gain), abs=1e-6)
        assert out - ideal > 0.5 * (0.9 - ideal) * load / gain


@pytest.mark.parametrize("text", ["0.1 1e-3\n0.1 2e-3\n", "0.1 1e-3\n0.5 x\n", "0.1 1e-3\n"])
def test_garbled_gain_table_fails(tmp_path, text):
    path = tmp_path / "input.txt"
    path.write_text(text)
    values = dict(parameters(), INPUT_TABLE=str(path))
    with pytest.raises(subprocess.CalledProcessError):
        model_records.simulate(values, str(tmp_path), ["+record=tint", "+codes=7"])
    with pytest.raises(subprocess.CalledProcessError):
        model_records.simulate(dict(values, INPUT_TABLE=str(tmp_path / "absent.txt")), str(tmp_path),
                               ["+record=tint", "+codes=7"])


def test_input_table_must_be_there(tmp_path):
    with pytest.raises(model_records.RecordError):
        model_records.input_table(str(tmp_path))


def test_garbled_codes_fail(tmp_path):
    with pytest.raises(model_records.RecordError):
        model_records.simulate(parameters(), str(tmp_path), ["+record=tint", "+codes=7,x"])
    with pytest.raises(model_records.RecordError):
        model_records.simulate(parameters(), str(tmp_path), ["+record=tint", "+codes=7,,31"])


# Transistor points

def test_transistor_points_read(tmp_path):
    path = tmp_path / "model_vr.txt"
    path.write_text("vr_v v_transistors_v v_model_v\n1.3 0.5485 0.5502\n1.4 0.4485 0.4495\n")
    assert model_records.read_transistor_points(str(path)) == [(1.3, 0.5485), (1.4, 0.4485)]


@pytest.mark.parametrize("text", [
    "vr_v v_model_v\n1.3 0.55\n",
    "vr_v v_transistors_v v_model_v\n1.3 0.5x 0.55\n",
    "vr_v v_transistors_v v_model_v\n",
])
def test_transistor_points_garbled_fail(tmp_path, text):
    path = tmp_path / "model_vr.txt"
    path.write_text(text)
    with pytest.raises(model_records.fit.FitError):
        model_records.read_transistor_points(str(path))
    with pytest.raises(model_records.fit.FitError):
        model_records.read_transistor_points(str(tmp_path / "absent.txt"))


def test_transistor_misses_known_answer():
    points = [(1.30, 0.5485), (1.40, 0.4485), (1.45, 0.3984)]
    model = [(1.30, 0.5540), (1.40, 0.4495), (1.45, 0.3980)]
    table, worst = model_records.transistor_misses(points, model)
    assert worst == pytest.approx(5.5, abs=1e-9)
    assert [row[4] for row in table] == ["FAIL: over 3 mV", "pass", "pass"]
    assert table[2][3] == pytest.approx(-0.4, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_transistor_misses_either_order(order):
    points = [(1.30, 0.5485), (1.40, 0.4485)]
    model = [(1.30, 0.5500), (1.40, 0.4520)]
    table, worst = model_records.transistor_misses(points[::order], model[::order])
    assert worst == pytest.approx(3.5, abs=1e-9)
    assert [row[0] for row in table if row[4] != "pass"] == [1.40]


def test_transistor_misses_refuse_unmatched_points():
    with pytest.raises(model_records.RecordError):
        model_records.transistor_misses([(1.3, 0.55)], [(1.4, 0.45)])
    with pytest.raises(model_records.RecordError):
        model_records.transistor_misses([(1.3, 0.55), (1.4, 0.45)], [(1.3, 0.55)])
    with pytest.raises(model_records.RecordError):
        model_records.transistor_misses([], [])
