import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import lag  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]


def lag_run(tmp_path, figures, skip=None):
    """A run folder with each bench's run.log at the four corners."""
    for bench in lag.BENCHES:
        for k, corner in enumerate(CORNERS):
            if (bench, corner) == skip:
                continue
            folder = tmp_path / "spec" / bench / corner
            folder.mkdir(parents=True)
            value, det_a, det_b = figures[bench]
            (folder / "run.log").write_text(
                f"lag_mv = {value + k}\ndet_start_a_v = {det_a}\ndet_start_b_v = {det_b}\n")
    return str(tmp_path)


FIGURES = {"lag_dark": (0.79, 0.55, 0.66), "lag_overload": (0.004, 0.62, 0.62)}


def test_lag_figures_by_bench_and_corner(tmp_path):
    figures = lag.lag_figures(lag_run(tmp_path, FIGURES))
    assert figures["lag_dark", "tt"] == (0.79, 0.55, 0.66)
    assert figures["lag_dark", "ff_hot"][0] == pytest.approx(3.79)
    assert figures["lag_overload", "ss_hot"][0] == pytest.approx(1.004)


def test_lag_text_names_each_corner_and_the_run(tmp_path):
    text = "\n".join(lag.lag_text(lag.lag_figures(lag_run(tmp_path, FIGURES)), "run X"))
    assert "+0.790 mV (tt), +1.790 mV (ss_hot), +2.790 mV (ss_cold), +3.790 mV (ff_hot)" in text
    assert "0.550 V (tt)" in text and "0.660 V (ff_hot)" in text
    assert "+0.004 mV (tt)" in text
    assert text.count("run X") == 2


def test_missing_corner_fails(tmp_path):
    run = lag_run(tmp_path, FIGURES, skip=("lag_overload", "ss_cold"))
    output = tmp_path / "lag.rst"
    assert lag.main(["lag.py", run, str(output), "run X"]) == 1
    assert not output.exists()


def test_garbled_figure_fails(tmp_path):
    run = lag_run(tmp_path, FIGURES)
    (tmp_path / "spec" / "lag_dark" / "tt" / "run.log").write_text("lag_mv = 0.7x\n")
    assert lag.main(["lag.py", run, str(tmp_path / "lag.rst"), "run X"]) == 1
