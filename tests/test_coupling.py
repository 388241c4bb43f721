import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import coupling  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "coupling.py")
CASE = os.path.join(HERE, "cases", "coupling_netlist.spice")


def run(netlist, *nets):
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([sys.executable, SCRIPT, *nets], env=env, capture_output=True, text=True)


def test_values_and_scales():
    assert coupling.parse_value("0.12f") == pytest.approx(0.12e-15)
    assert coupling.parse_value("1.2p") == pytest.approx(1.2e-12)
    assert coupling.parse_value("8.0e-17") == pytest.approx(8e-17)
    with pytest.raises(coupling.NetlistError):
        coupling.parse_value("1.2meg")
    with pytest.raises(coupling.NetlistError):
        coupling.parse_value("fast")


@pytest.mark.parametrize("nets", [("amp_out", "hold"), ("hold", "amp_out")])
def test_both_cards_summed_in_either_order(nets):
    result = run(CASE, *nets)
    assert result.returncode == 0, result.stderr
    name = f"{nets[0]}_{nets[1]}_ff"
    assert result.stdout.strip() == f"{name} = 0.2000"


def test_a_net_without_capacitors_fails(tmp_path):
    assert run(CASE, "amp_out", "vdd").returncode != 0


def test_missing_netlist_fails(tmp_path):
    assert run(tmp_path / "none.spice", "amp_out", "hold").returncode != 0


def test_garbled_capacitor_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("C0 amp_out hold\n")
    assert run(bad, "amp_out", "hold").returncode != 0
    bad.write_text("C0 amp_out hold twelve\n")
    assert run(bad, "amp_out", "hold").returncode != 0
