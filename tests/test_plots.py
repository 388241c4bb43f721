import os
import shutil
import struct
import subprocess
import sys

import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import plots  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# case file -> name in the run folder, for each bench
RUNS = {
    "model": {"model_sweep.txt": "model_sweep.txt"},
    "settle": {"settle_wave.txt": "settle_wave.txt", "settle_marks.txt": "settle_marks.txt"},
    "testmode": {"testmode_points.txt": "testmode_points.txt", "testmode_ac.txt": "testmode_ac.txt"},
    "noise": {"noise_post.log": "post.log"},
}


def build_case(root):
    for bench, files in RUNS.items():
        folder = plots.run_folder(str(root), bench)
        os.makedirs(folder)
        shutil.copy(os.path.join(CASES, "cells_extracted.spice"), os.path.join(folder, "cells.spice"))
        for case, name in files.items():
            shutil.copy(os.path.join(CASES, case), os.path.join(folder, name))


def run_plots(*arguments):
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "plots.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_known_input_gives_every_plot(tmp_path):
    build_case(tmp_path / "build")
    result = run_plots("--build", tmp_path / "build", "--out", tmp_path / "png")
    assert result.returncode == 0, result.stderr
    for name in plots.FILES.values():
        path = tmp_path / "png" / name
        width, height = png_size(path)
        assert width <= 640 and height <= 420
        assert 5e3 < path.stat().st_size < 100e3


def test_one_run_folder_gives_its_plot(tmp_path):
    build_case(tmp_path / "build")
    folder = plots.run_folder(str(tmp_path / "build"), "testmode")
    result = run_plots("--testmode", folder, "--out", tmp_path / "png")
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(tmp_path / "png")) == ["testmode.png"]


@pytest.mark.parametrize("bench, name", [("model", "model_sweep.txt"), ("settle", "settle_marks.txt"),
                                         ("testmode", "testmode_ac.txt"), ("noise", "post.log"),
                                         ("noise", "cells.spice")])
def test_missing_input_fails(tmp_path, bench, name):
    build_case(tmp_path / "build")
    os.remove(os.path.join(plots.run_folder(str(tmp_path / "build"), bench), name))
    result = run_plots("--build", tmp_path / "build", "--out", tmp_path / "png")
    assert result.returncode != 0
    assert "plots.py:" in result.stderr
    assert not (tmp_path / "png").exists()


@pytest.mark.parametrize("bench, name, text", [
    ("model", "model_sweep.txt", "tint_s v_transistors_v v_model_v\n1e-6 0.3 0.3\n2e-6 0.34\n"),
    ("settle", "settle_wave.txt", " time v(sel) v(amp_out) v(xcol.hold) v(out)\n 0 0 0.9 0.07 0.07\n"),
    ("noise", "post.log", "vn_hold_10hz_mv = 0.1x\n"),
])
def test_garbled_input_fails(tmp_path, bench, name, text):
    build_case(tmp_path / "build")
    with open(os.path.join(plots.run_folder(str(tmp_path / "build"), bench), name), "w") as handle:
        handle.write(text)
    result = run_plots("--build", tmp_path / "build", "--out", tmp_path / "png")
    assert result.returncode != 0
    assert "plots.py:" in result.stderr


def test_garbled_test_points_fail(tmp_path):
    build_case(tmp_path / "build")
    folder = plots.run_folder(str(tmp_path / "build"), "testmode")
    shutil.copy(os.path.join(CASES, "testmode_points_garbled.txt"), os.path.join(folder, "testmode_points.txt"))
    assert run_plots("--testmode", folder, "--out", tmp_path / "png").returncode != 0


def test_run_at_another_corner_fails(tmp_path):
    build_case(tmp_path / "build")
    folder = plots.run_folder(str(tmp_path / "build"), "settle")
    moved = os.path.join(os.path.dirname(folder), "tt")
    os.rename(folder, moved)
    assert run_plots("--settle", moved, "--out", tmp_path / "png").returncode != 0


def test_netlist_kind(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench noise\n.subckt wascol_core vg amp_out\n.ends\n")
    assert plots.netlist_kind(str(tmp_path), "noise") == "schematic"
    shutil.copy(os.path.join(CASES, "cells_extracted.spice"), tmp_path / "cells.spice")
    assert plots.netlist_kind(str(tmp_path), "noise") == "extracted core"
    (tmp_path / "cells.spice").write_text("* The cells of bench noise\n")
    with pytest.raises(plots.PlotError):
        plots.netlist_kind(str(tmp_path), "noise")
