import shutil
from pathlib import Path

import numpy as np
import pytest

import records
from records import PERIOD, UP

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def sine_run(tmp_path):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    records.write_sine(run_dir / "sine.txt", tones=[(3, 50)])
    (run_dir / "logic_ports.vcd").write_text("$enddefinitions $end\n")
    return run_dir


def install_stub(project):
    logic = project / "scripts" / "logic"
    logic.mkdir(parents=True)
    shutil.copy(CASES / "logic_power_stub.py", logic / "logic_power.py")
    shutil.copy(CASES / "logic_output_good.txt", logic / "logic_output_good.txt")


# SINE
def test_post_sine(tmp_path, sine_run):
    install_stub(tmp_path)
    result, figures = records.run_post("post_sine.py", sine_run, "--launch", 3, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["sfdr_dbc"] == pytest.approx(50.0, abs=0.1)
    assert figures["carrier_mv"] == pytest.approx(99.6, rel=1e-3)
    assert figures["spur_mhz"] == pytest.approx(32.8125, rel=1e-5)
    assert figures["power_vdda_mw"] == pytest.approx(4.5, rel=1e-5)
    assert figures["power_analog_mw"] == pytest.approx(5.27625, rel=1e-5)
    assert figures["power_logic_mw"] == 1.5
    assert figures["power_mw"] == pytest.approx(6.77625, rel=1e-5)
    assert figures["residual_bin"] == 21 and 49 < figures["residual_dbc"] < 51
    arguments = (tmp_path / "logic_power_arguments.txt").read_text().split()
    assert arguments[2:] == ["--from-ns", "35.000000", "--to-ns", "675.000000"]


def test_post_sine_fails_without_logic_power(tmp_path, sine_run):
    result, figures = records.run_post("post_sine.py", sine_run, "--launch", 3, cwd=tmp_path)
    assert result.returncode == 1
    assert "logic_power.py" in result.stderr
    assert figures["power_analog_mw"] == pytest.approx(5.27625, rel=1e-5)
    assert "power_logic_mw" not in figures and "power_mw" not in figures


def test_post_sine_missing_supply(tmp_path, sine_run):
    install_stub(tmp_path)
    result, _ = records.run_post("post_sine.py", sine_run, "--launch", 3, "--supplies", "vdda,vbias",
                     cwd=tmp_path)
    assert result.returncode == 1
    assert "no column 'i(vbias)'" in result.stderr


def test_post_sine_needs_run_folder(sine_run):
    result, _ = records.run_post("post_sine.py", sine_run, "--launch", 3, environment={"SIGNOFF_DIR": None})
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.parametrize("flip", [False, True])
def test_post_sine_residual(tmp_path, flip):
    install_stub(tmp_path)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    records.write_held_sine(run_dir / "sine.txt", tones=[(21, 65, 1)], flip=flip)
    (run_dir / "logic_ports.vcd").write_text("$enddefinitions $end\n")
    result, figures = records.run_post("post_sine.py", run_dir, "--launch", 3, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["residual_dbc"] == pytest.approx(65.0, abs=0.1)
    assert figures["residual_bin"] == 21
    harmonic = records.held_carrier() * 10 ** (-65 / 20)
    assert figures["residual_rms_lsb"] == pytest.approx(harmonic / np.sqrt(2) / 0.78125e-3, rel=1e-3)
    assert figures["sfdr_dbc"] == pytest.approx(55.83, abs=0.01)
    sign = "-" if flip else ""
    assert f"matched with {sign}0.78125 mV a code and a delay of 0.405 ns" in result.stdout


@pytest.mark.parametrize("drop, stop, message", [
    (["v(clk)"], records.SINE_STOP, "no column 'v(clk)'"),
    (["v(outn)"], records.SINE_STOP, "no column 'v(outn)'"),
    ([], records.SINE_STOP - 30e-9, "falling edges 3 to 67 are needed"),
])
def test_post_sine_residual_missing_input(tmp_path, drop, stop, message):
    install_stub(tmp_path)
    records.write_held_sine(tmp_path / "sine.txt", drop=drop, stop=stop)
    result, figures = records.run_post("post_sine.py", tmp_path, "--launch", 3, cwd=tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert "residual_dbc" not in figures


# STEP
@pytest.mark.parametrize("tau_up, tau_down, worse", [
    (0.3e-9, 0.2e-9, "settle_up_ns"),
    (0.2e-9, 0.3e-9, "settle_down_ns"),
])
def test_post_step_worse_of_two(tmp_path, tau_up, tau_down, worse):
    records.write_step(tmp_path / "step.txt", tau_up, tau_down,
                       blips=[(records.launch(UP) + 2.5 * PERIOD, 0.3e-9, 1.5e-3)])
    result, figures = records.run_post("post_step.py", tmp_path, "--up", UP, "--down", records.DOWN)
    assert result.returncode == 0, result.stderr
    expected = 0.3 * np.log(records.STEP / records.BAND)
    assert figures[worse] == pytest.approx(expected, abs=2e-3)
    assert figures["settle_ns"] == figures[worse]
    assert figures["excursion_mv"] == pytest.approx(1.5, rel=1e-4)
    assert figures["step_mv"] == pytest.approx(200.0, rel=1e-5)


def test_post_step_not_settled(tmp_path):
    records.write_step(tmp_path / "step.txt", 2e-9, 0.2e-9)
    result, figures = records.run_post("post_step.py", tmp_path, "--up", UP, "--down", records.DOWN)
    assert result.returncode == 0, result.stderr
    assert figures["settle_up_ns"] == pytest.approx(10.0, rel=1e-4)
    assert figures["settle_ns"] == figures["settle_up_ns"]
    assert "settle_up_ns is the period or more" in result.stdout
    assert "settle_ns is the period or more" in result.stdout


@pytest.mark.parametrize("unary, binary, name", [
    (1.2, 1.3, "v(xdut.d5)"),
    (1.3, 1.2, "v(xdut.d63)"),
])
def test_post_step_lower_drain(tmp_path, unary, binary, name):
    start_up = (40e-9, 1e-9, 1.5)               # before the drain window, ignored
    drains = {"v(xdut.d5)": (1.6, [(80e-9, 0.2e-9, 1.6 - unary), start_up]),
              "v(xdut.d63)": (1.65, [(100e-9, 0.2e-9, 1.65 - binary)])}
    records.write_step(tmp_path / "step.txt", 0.2e-9, 0.2e-9, drains=drains)
    result, figures = records.run_post("post_step.py", tmp_path, "--up", UP, "--down", records.DOWN)
    assert result.returncode == 0, result.stderr
    assert figures["drain_min_v"] == pytest.approx(1.2, abs=1e-6)
    assert f"the lowest drain is {name}" in result.stdout


def test_post_step_drain_to_end_of_record(tmp_path):
    drains = {"v(xdut.d5)": (1.6, [(records.STEP_STOP, 0.5e-9, 0.9)]), "v(xdut.d63)": (1.65, [])}
    records.write_step(tmp_path / "step.txt", 0.2e-9, 0.2e-9, drains=drains)
    result, figures = records.run_post("post_step.py", tmp_path, "--up", UP, "--down", records.DOWN)
    assert result.returncode == 0, result.stderr
    assert figures["drain_min_v"] == pytest.approx(0.7, abs=1e-6)


def test_post_step_missing_drain(tmp_path):
    records.write_step(tmp_path / "step.txt", 0.2e-9, 0.2e-9, drains={"v(xdut.d5)": (1.6, [])})
    result, figures = records.run_post("post_step.py", tmp_path, "--up", UP, "--down", records.DOWN)
    assert result.returncode == 1
    assert "no column 'v(xdut.d63)'" in result.stderr
    assert "settle_ns" in figures and "drain_min_v" not in figures


def test_post_step_missing_file(tmp_path):
    result, figures = records.run_post("post_step.py", tmp_path, "--up", UP, "--down", records.DOWN)
    assert result.returncode == 1
    assert "no such waveform file" in result.stderr and not figures


# DEAD ZONE
# A 0.5% pair of 31.25 uA cells on 10 kohm loads is 1.5625 mV apart. The good and negative cases
# (2 mV either sign) lie above it and the wide and narrow ones (1.55 mV, -1.5 mV) just below it,
# so a pair twice or half as large, or a signed comparison, fails.
@pytest.mark.parametrize("name, halfwidth, ties", [
    ("deadzone_good.txt", 2.0, 1),
    ("deadzone_negative.txt", -2.0, 1),
    ("deadzone_wide.txt", 1.55, 0),
    ("deadzone_narrow.txt", -1.5, 0),
])
def test_post_deadzone(tmp_path, name, halfwidth, ties):
    shutil.copy(CASES / name, tmp_path / "deadzone.txt")
    result, figures = records.run_post("post_deadzone.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"halfwidth_mv": pytest.approx(halfwidth), "ties_half_percent": ties}


@pytest.mark.parametrize("first, swapped, ties", [(-0.8, 0.8, 1), (0.8, -0.8, 1), (-0.7, 0.7, 0)])
def test_post_deadzone_other_pair(tmp_path, first, swapped, ties):
    (tmp_path / "deadzone.txt").write_text(f"first_flip_mv = {first}\nswapped_flip_mv = {swapped}\n")
    result, figures = records.run_post("post_deadzone.py", tmp_path, "--pair-pct", "0.25")
    assert result.returncode == 0, result.stderr
    assert figures["ties_half_percent"] == ties


def test_post_deadzone_bad_pair(tmp_path):
    shutil.copy(CASES / "deadzone_good.txt", tmp_path / "deadzone.txt")
    result, figures = records.run_post("post_deadzone.py", tmp_path, "--cal-load-kohm", "0")
    assert result.returncode == 1
    assert "the cal load is 0.0, not a positive number" in result.stderr
    assert "ties_half_percent" not in figures


def test_post_deadzone_garbled(tmp_path):
    shutil.copy(CASES / "deadzone_garbled.txt", tmp_path / "deadzone.txt")
    result, figures = records.run_post("post_deadzone.py", tmp_path)
    assert result.returncode == 1
    assert "not a 'name = number' line" in result.stderr and not figures
