import os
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
    values = dict(parameters(), CINT=500e-15, OFFSET=0.0, TAU=1e-12)
    assert model_records.row_level(values, 1.5, 12.5e-6) == pytest.approx(0.8, abs=1e-12)
    assert model_records.row_level(values, 1.6, 12.5e-6) == pytest.approx(0.7, abs=1e-12)


def test_row_level_keeps_the_settling_left():
    values = dict(parameters(), TAU=300e-9)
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
