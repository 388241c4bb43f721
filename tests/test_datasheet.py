import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run_folder(tmp_path, case):
    spec = tmp_path / "spec"
    spec.mkdir()
    shutil.copy(os.path.join(CASES, case), spec / "values.csv")
    return str(tmp_path)


def test_spread_over_corners_in_both_orders():
    values = {"tt": 90.0, "ss_hot": 128.0, "ss_cold": 100.0, "ff_hot": 80.0}
    assert datasheet.spread(values) == (80.0, 90.0, 128.0)
    reversed_values = {"tt": 90.0, "ss_hot": 80.0, "ss_cold": 100.0, "ff_hot": 128.0}
    assert datasheet.spread(reversed_values) == (80.0, 90.0, 128.0)


def test_spread_of_one_corner_is_its_typical():
    assert datasheet.spread({"ff_hot": 1.19}) == (None, 1.19, None)
    assert datasheet.spread({}) == (None, None, None)


def test_sample_sigma_known_answer():
    measured = [("tt", 90.0), ("tt sample 1", 88.0), ("tt sample 2", 92.0)]
    assert datasheet.sample_sigma(measured) == pytest.approx(2.8284271, rel=1e-6)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sample_sigma([("tt", 90.0), ("tt sample 1", 88.0)])


def test_values_table_read(tmp_path):
    table = datasheet.read_values(run_folder(tmp_path, "datasheet_values.csv"))
    assert dict(table["settle"])["ss_hot"] == 128.0
    assert table["zero_sigma"] == [("tt, sigma of 30 samples", 4.5)]


def test_garbled_and_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(run_folder(tmp_path, "datasheet_values_garbled.csv"))
    with pytest.raises(OSError):
        datasheet.read_values(str(tmp_path / "absent"))


def test_generator_fails_without_runs(tmp_path):
    output = tmp_path / "characteristics.rst"
    assert datasheet.main(["datasheet.py", str(output), "empty", str(tmp_path)]) == 1
    assert not output.exists()


def model_log(tmp_path, text):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return str(tmp_path)


def test_log_figure_known_answer(tmp_path):
    run = model_log(tmp_path, "cint_ff = 503.0123\nvr_err_mv = 1.7000\nerr_mv = 1.0698\n")
    assert datasheet.log_figure(run, "model", "tt", "err_mv", "command.log") == pytest.approx(1.0698)
    assert datasheet.log_figure(run, "model", "tt", "vr_err_mv", "command.log") == pytest.approx(1.7)


@pytest.mark.parametrize("text", ["cint_ff = 503.0\n", "err_mv = 1.0x\n", "err_mv = nan\n", ""])
def test_log_figure_missing_or_garbled_fails(tmp_path, text):
    run = model_log(tmp_path, text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.log_figure(run, "model", "tt", "err_mv", "command.log")
    with pytest.raises(OSError):
        datasheet.log_figure(run, "model", "ss_hot", "err_mv", "command.log")


def test_source_follows_the_deck_and_its_includes():
    assert datasheet.source_of({"name": "settle_full", "deck": "bench/settle_full.sp"}) == "extracted core"
    assert datasheet.source_of({"name": "testmode", "deck": "bench/testmode.sp"}) == "extracted core"
    assert datasheet.source_of({"name": "drivers_edges", "deck": "bench/drivers_edges.sp"}) == "schematic"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_of(None)
