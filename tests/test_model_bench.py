import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
import model_bench  # noqa: E402

DECK = HERE / "cases" / "model_deck"


# Printed values

def test_values_known_answer():
    text = "pixel_charge_c = 2.75607e-13\nnoise\nca_mim_f = 4.7617e-13\nCA_MIM_F = 4.9e-13\n"
    values = model_bench.read_values(text)
    assert values["pixel_charge_c"] == pytest.approx(2.75607e-13)
    # the last value of a name wins
    assert values["ca_mim_f"] == pytest.approx(4.9e-13)


def test_values_garbled_fails():
    values = model_bench.read_values("vout = 0.3x1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.need(values, ["vout"], "deck")


def test_missing_or_nan_value_fails():
    values = model_bench.read_values("a = 1\nb = nan\n")
    assert model_bench.need(values, ["a"], "deck") == [1.0]
    with pytest.raises(model_bench.BenchError):
        model_bench.need(values, ["a", "c"], "deck")
    with pytest.raises(model_bench.BenchError):
        model_bench.need(values, ["b"], "deck")


# Charge gain

def steps(ca, intercept=0.9):
    charges = [45e-15, 160e-15, 275e-15]
    return charges, [intercept - q / ca for q in charges]


def test_charge_gain_known_answer():
    ca, zero = model_bench.charge_gain(*steps(500e-15, 0.9004))
    assert ca == pytest.approx(500e-15, rel=1e-9)
    assert zero == pytest.approx(0.9004, abs=1e-9)


def test_charge_gain_catches_factor_two():
    ca, _ = model_bench.charge_gain(*steps(1000e-15))
    assert ca == pytest.approx(1000e-15, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_charge_gain_either_order(order):
    charges, outputs = steps(515e-15)
    ca, _ = model_bench.charge_gain(charges[::order], outputs[::order])
    assert ca == pytest.approx(515e-15, rel=1e-9)


def test_charge_gain_wrong_sign_fails():
    charges, outputs = steps(500e-15)
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_gain(charges, outputs[::-1])
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_gain(charges[:1], outputs[:1])


# Settling

def step_response(tau, start=3.75e-6, begin=0.9, final=0.35, step=0.5e-9):
    times = [start - 10e-9 + k * step for k in range(int(320e-9 / step))]
    volts = [begin if t < start else final + (begin - final) * math.exp(-(t - start) / tau)
             for t in times]
    return times, volts, start


@pytest.mark.parametrize("tau", [13e-9, 26e-9])
def test_settling_known_answer(tau):
    assert model_bench.settling_tau(*step_response(tau)) == pytest.approx(tau, rel=0.01)


def test_settling_rising_step():
    times, volts, start = step_response(20e-9, begin=0.3, final=0.8)
    assert model_bench.settling_tau(times, volts, start) == pytest.approx(20e-9, rel=0.01)


def test_settling_without_a_step_fails():
    times, volts, start = step_response(20e-9, begin=0.35, final=0.35)
    with pytest.raises(model_bench.BenchError):
        model_bench.settling_tau(times, volts, start)
    with pytest.raises(model_bench.BenchError):
        model_bench.settling_tau(times[:5], volts[:5], start)


# Model against transistors

def test_sweep_difference_known_answer():
    transistors = [(1e-6, 0.300), (2e-6, 0.400), (3e-6, 0.500)]
    model = [(1e-6, 0.301), (2e-6, 0.403), (3e-6, 0.498)]
    error, index = model_bench.sweep_difference(transistors, model)
    assert error == pytest.approx(0.003, abs=1e-12)
    assert index == 1


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_difference_either_order(order):
    transistors = [(1e-6, 0.300), (2e-6, 0.400), (3e-6, 0.500), (4e-6, 0.600)]
    model = [(1e-6, 0.302), (2e-6, 0.400), (3e-6, 0.500), (4e-6, 0.5975)]
    error, index = model_bench.sweep_difference(transistors[::order], model[::order])
    assert error == pytest.approx(0.0025, abs=1e-12)
    assert transistors[::order][index][0] == 4e-6


def test_sweep_difference_refuses_unmatched_points():
    transistors = [(1e-6, 0.3), (2e-6, 0.4)]
    with pytest.raises(model_bench.BenchError):
        model_bench.sweep_difference(transistors, [(1e-6, 0.3)])
    with pytest.raises(model_bench.BenchError):
        model_bench.sweep_difference(transistors, [(1e-6, 0.3), (2.1e-6, 0.4)])
    with pytest.raises(model_bench.BenchError):
        model_bench.sweep_difference(transistors, [(1e-6, 0.3), (2e-6, math.nan)])


def test_vr_difference_in_both_orders():
    transistors = [(1.30, 0.5485), (1.40, 0.4485)]
    model = [(1.30, 0.5502), (1.40, 0.4495)]
    for order in (1, -1):
        error, index = model_bench.sweep_difference(transistors[::order], model[::order], match=1e-6)
        assert error == pytest.approx(0.0017, abs=1e-12)
        assert transistors[::order][index][0] == 1.30


RECORDS = """params 5.1e-13 5e-13 1.75e-12 0 0 2e-08 2e-08 0.9
row 7 3.500000000e-07 1.500000000 0.289796105
row 250 1.250000000e-05 1.500000000 0.785714321
done
tb/wascol_model_records.sv:146: $finish called at 15776000 (1ps)
"""


def test_records_output_parsing():
    rows = model_bench.read_rows(RECORDS, "tb")
    assert rows == [(7, 3.5e-07, 1.5, 0.289796105), (250, 1.25e-05, 1.5, 0.785714321)]


@pytest.mark.parametrize("text", [
    RECORDS.replace("done\n", ""),
    RECORDS.replace("0.785714321", "0.78x"),
    RECORDS.replace("row 250", "error: timeout waiting for the row of code 250\nrow 250"),
    "done\n",
    "",
])
def test_records_output_unfinished_or_garbled_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_rows(text, "tb")


def test_settle_file_garbled_fails(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text(" 0.0 0.9\n 1e-9 0.8 0.1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_settle(path)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_settle(tmp_path / "absent.txt")


# Decks

def test_inline_takes_the_netlist_cells(tmp_path):
    cells = model_bench.netlist_cells(DECK / "netlist.spice")
    assert cells == {"cell"}
    text = model_bench.inline(DECK / "deck.sp", cells)
    assert "test deck" not in text
    assert ".subckt level a b" in text
    assert "rschematic" not in text
    assert "v1 a 0 1" in text
    assert str(model_bench.ROOT / "build/rtl/image.vvp") in text
    assert ".end\n" not in text + "\n"


def test_compose_needs_the_built_image(tmp_path):
    netlist = DECK / "netlist.spice"
    with pytest.raises(model_bench.BenchError):
        model_bench.compose(DECK / "deck.sp", tmp_path / "header.spice", netlist, tmp_path)
    (tmp_path / "image.vvp").write_text("")
    text = model_bench.compose(DECK / "deck.sp", tmp_path / "header.spice", netlist, tmp_path)
    assert 'sim_args=["./image.vvp"]' in text
    assert text.rstrip().endswith(".end")


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include absent.spice\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.inline(deck, set())


def test_bench_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(HERE.parent / "scripts" / "model_bench.py")],
                          env=environment, capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert " = " not in done.stdout


# Pixel line

@pytest.mark.parametrize("current", [20e-9, 40e-9])
def test_pixel_line_known_answer(current):
    q_zero = 300e-15
    short = (0.35e-6, q_zero - current * 0.35e-6)
    long = (12.5e-6, q_zero - current * 12.5e-6)
    found_zero, found_current = model_bench.pixel_line(short, long)
    assert found_zero == pytest.approx(q_zero, rel=1e-9)
    assert found_current == pytest.approx(current, rel=1e-9)


def test_pixel_line_refuses_swapped_rows_and_rising_charge():
    short = (0.35e-6, 293e-15)
    long = (12.5e-6, 50e-15)
    with pytest.raises(model_bench.BenchError):
        model_bench.pixel_line(long, short)
    with pytest.raises(model_bench.BenchError):
        model_bench.pixel_line((0.35e-6, 50e-15), (12.5e-6, 293e-15))


def test_step_volts_known_answer():
    # Ca 5% over a 0.5 pF MIM and a 0.4 pF step MIM: 0.6 V down needs 0.7875 V
    steps = model_bench.step_volts([0.3, 0.85], 0.9, 0.5e-12, 0.4e-12)
    assert steps == pytest.approx([0.7875, 0.065625], rel=1e-12)
    assert model_bench.step_volts([0.3], 0.9, 0.5e-12, 0.8e-12) == pytest.approx([0.39375], rel=1e-12)
    with pytest.raises(model_bench.BenchError):
        model_bench.step_volts([0.3], 0.9, 0.5e-12, 0.0)


# Amplifier input against output level

def test_input_table_interpolates_and_extends():
    table = model_bench.input_table([0.2, 0.4, 0.8], [1.0e-3, 0.2e-3, -0.2e-3])
    assert model_bench.table_input(table, 0.3) == pytest.approx(0.6e-3, rel=1e-12)
    assert model_bench.table_input(table, 0.6) == pytest.approx(0.0, abs=1e-15)
    # beyond the ends along the end segments
    assert model_bench.table_input(table, 0.1) == pytest.approx(1.4e-3, rel=1e-12)
    assert model_bench.table_input(table, 0.9) == pytest.approx(-0.3e-3, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_input_table_either_order(order):
    levels, inputs = [0.2, 0.4, 0.8], [1.0e-3, 0.2e-3, -0.2e-3]
    table = model_bench.input_table(levels[::order], inputs[::order])
    assert [level for level, _ in table] == [0.2, 0.4, 0.8]
    assert model_bench.table_input(table, 0.3) == pytest.approx(0.6e-3, rel=1e-12)


def test_input_table_garbled_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.input_table([0.2, 0.2, 0.8], [1e-3, 2e-3, 0.0])
    with pytest.raises(model_bench.BenchError):
        model_bench.input_table([0.2, 0.4], [1e-3, math.nan])
    with pytest.raises(model_bench.BenchError):
        model_bench.input_table([0.2], [1e-3])
    with pytest.raises(model_bench.BenchError):
        model_bench.input_table([0.2, 0.4], [1e-3])


def finite_gain_steps(ca, out_zero, load, gain, charges):
    """Settled outputs of known steps with an amplifier of constant gain from out_zero."""
    outputs, inputs = [], []
    for charge in charges:
        # out = out_zero - Q/Ca + vin load with vin = (out_zero - out)/gain
        output = out_zero - (charge / ca) / (1 + load / gain)
        outputs.append(output)
        inputs.append((out_zero - output) / gain)
    return outputs, inputs


@pytest.mark.parametrize("gain", [300.0, 3000.0])
def test_gain_corrected_line_known_answer(gain):
    charges = [50e-15 * k for k in range(1, 9)]
    outputs, inputs = finite_gain_steps(0.44e-12, 0.899, 5.5, gain, charges)
    table = model_bench.input_table(outputs, inputs)
    ca, out_zero = model_bench.gain_corrected_line(charges, outputs, inputs, 5.5, table)
    assert ca == pytest.approx(0.44e-12, rel=1e-9, abs=0)
    assert out_zero == pytest.approx(0.899, abs=1e-9)
    # without the correction the gain error reads as a larger Ca
    plain, _ = model_bench.charge_gain(charges, outputs)
    assert plain / 0.44e-12 - 1 == pytest.approx(5.5 / gain, rel=1e-6)


def test_row_charges_through_the_table():
    # 0.3 pC on 0.5 pF with gain 300 and load 6 settles 0.6/1.02 V under the zero level
    table = model_bench.input_table([0.2, 0.9], [(0.9 - 0.2) / 300, 0.0])
    output = 0.9 - 0.6 / 1.02
    charges = model_bench.row_charges([output], 0.9, 0.5e-12, table, 6.0)
    assert charges == pytest.approx([0.3e-12], rel=1e-9, abs=0)
    assert model_bench.row_charges([output], 0.9, 0.5e-12) == pytest.approx([0.3e-12 / 1.02],
                                                                             rel=1e-9, abs=0)


# Cint and the select's charge over Vr

def zero_charges(cint, q_select, vref=0.9, levels=(1.45, 1.50, 1.55)):
    return list(levels), [cint * (level - vref) + q_select for level in levels]


@pytest.mark.parametrize("q_select", [25e-15, -25e-15])
def test_charge_line_known_answer(q_select):
    cint, found = model_bench.charge_line(*zero_charges(0.5e-12, q_select), 0.9)
    assert cint == pytest.approx(0.5e-12, rel=1e-9)
    assert found == pytest.approx(q_select, abs=1e-21)


def test_charge_line_two_points_and_factor_two():
    levels, charges = zero_charges(1.0e-12, 25e-15, levels=(1.45, 1.55))
    cint, q_select = model_bench.charge_line(levels, charges, 0.9)
    assert cint == pytest.approx(1.0e-12, rel=1e-9)
    assert q_select == pytest.approx(25e-15, abs=1e-21)


def test_charge_line_keeps_the_fixed_charge_out_of_cint():
    # The old reading, charge over Vr - Vref at 1.5 V, puts 25 fC into Cint.
    levels, charges = zero_charges(0.5e-12, 25e-15)
    assert charges[1] / 0.6 == pytest.approx(0.5417e-12, rel=1e-3)
    assert model_bench.charge_line(levels, charges, 0.9)[0] == pytest.approx(0.5e-12, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_charge_line_either_order(order):
    levels, charges = zero_charges(0.5e-12, 25e-15)
    cint, q_select = model_bench.charge_line(levels[::order], charges[::order], 0.9)
    assert cint == pytest.approx(0.5e-12, rel=1e-9)
    assert q_select == pytest.approx(25e-15, abs=1e-21)


def test_charge_line_swapped_sign_fails():
    levels, charges = zero_charges(0.5e-12, 25e-15)
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_line(levels, charges[::-1], 0.9)
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_line(levels, [-charge for charge in charges], 0.9)
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_line(levels[:1], charges[:1], 0.9)


def test_row_charges_known_answer():
    # 250 mV under the zero-charge output on 0.5 pF is 125 fC into vg
    charges = model_bench.row_charges([0.6504, 0.9504, 0.4004], 0.9004, 0.5e-12)
    assert charges == pytest.approx([125e-15, -25e-15, 250e-15], abs=1e-21)
    assert model_bench.row_charges([0.6504], 0.9004, 1.0e-12) == pytest.approx([250e-15], abs=1e-21)
    with pytest.raises(model_bench.BenchError):
        model_bench.row_charges([0.6504], 0.9004, -0.5e-12)


def test_rows_give_cint_and_the_select_charge():
    # rows of a column with Cint 0.5 pF, 25 fC from the select, Ca 0.5 pF and 1 mV of offset
    levels = [1.45, 1.50, 1.55]
    outputs = [0.901 - (0.5e-12 * (level - 0.9) + 25e-15) / 0.5e-12 for level in levels]
    charges = model_bench.row_charges(outputs, 0.901, 0.5e-12)
    cint, q_select = model_bench.charge_line(levels, charges, 0.9)
    assert cint == pytest.approx(0.5e-12, rel=1e-9)
    assert q_select == pytest.approx(25e-15, abs=1e-21)


def test_points_file_garbled_fails(tmp_path):
    path = tmp_path / "model_vr_points.txt"
    path.write_text("vr_v vout_v\n1.3 0.548537\nmissing row 2\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(path, ["vr_v", "vout_v"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(tmp_path / "absent.txt", ["vr_v", "vout_v"])


def test_vr_points_must_be_the_ones_set():
    model_bench.check_points([1.4501, 1.4999, 1.55], [1.45, 1.50, 1.55], "deck")
    with pytest.raises(model_bench.BenchError):
        model_bench.check_points([-1.0, 1.50, 1.55], [1.45, 1.50, 1.55], "deck")
    with pytest.raises(model_bench.BenchError):
        model_bench.check_points([1.45, 1.50], [1.45, 1.50, 1.55], "deck")
    with pytest.raises(model_bench.BenchError):
        model_bench.check_points([1.55, 1.50, 1.45], [1.45, 1.50, 1.55], "deck")
