import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

import records
from records import BAND, DOWN, LAUNCH, PERIOD, STEP, UP, VDD
from verso import codes, measure
from verso.measure import MeasurementError, Settling
from verso.waves import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
CARRIER_MHZ = 7 / (64 * PERIOD) * 1e-6


def spectrum_of(path, offset=0.0, cycles=7):
    waves = read_wrdata(path)
    edges = measure.falling_edges(waves.time, waves.column("v(clk)"), VDD)
    start, period = measure.record_window(edges, LAUNCH, offset, 64)
    signal = waves.column("v(outp)") - waves.column("v(outn)")
    return measure.sfdr(waves.time, signal, start, period, cycles=cycles)


# CLOCK EDGES
def test_falling_edges_only():
    fall_times = records.falls(60e-9)
    time = records.grid(60e-9, 2e-12, 20e-12, np.sort(records.clock_corners(fall_times)[0]))
    clock = records.clock(time, fall_times)
    glitch = (time > 40e-9) & (time < 40.2e-9)                  # dips to 40% of vdd, no edge
    clock[glitch] = 0.4 * VDD
    edges = measure.falling_edges(time, clock, VDD)
    assert edges == pytest.approx(fall_times[1:-1], abs=1e-15)


def test_rising_edges_only():
    fall_times = records.falls(60e-9)
    time = records.grid(60e-9, 2e-12, 20e-12, np.sort(records.clock_corners(fall_times)[0]))
    clock = records.clock(time, fall_times)
    glitch = (time > 42e-9) & (time < 42.2e-9)                  # rises to 60% of vdd, no edge
    clock[glitch] = 0.6 * VDD
    edges = measure.rising_edges(time, clock, VDD)
    assert edges == pytest.approx(0.5 * (fall_times[1:-2] + fall_times[2:-1]), abs=1e-15)
    with pytest.raises(MeasurementError, match="never rises"):
        measure.rising_edges(time, np.zeros_like(time), VDD)


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert measure.crossings(time, values, 1.0, 1) == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, values, 1.0, -1) == pytest.approx([1.5, 3.5])
    assert measure.crossings(time, values, 1.0, 0, start=1.0) == pytest.approx([1.5, 2.5, 3.5])


def test_flat_clock_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError, match="never falls"):
        measure.falling_edges(time, np.full_like(time, VDD), VDD)


def test_record_window_with_offset():
    edges = records.FIRST_FALL + PERIOD * np.arange(80)
    edges[70:] += 1e-9                                          # outside every window below
    assert measure.record_window(edges, 3, 0.0, 64) == pytest.approx((35e-9, PERIOD))
    assert measure.record_window(edges, 3, 2.5e-9, 64) == pytest.approx((37.5e-9, PERIOD))
    assert measure.record_window(edges, 3, 12.5e-9, 64) == pytest.approx((47.5e-9, PERIOD))
    with pytest.raises(MeasurementError, match="spacing varies"):
        measure.record_window(edges, 6, 0.0, 64)


# SFDR
@pytest.mark.parametrize("tones, answer, spur_mhz", [
    ([(3, 50)], 50.0, 3 * CARRIER_MHZ),
    ([(3, 50), (2, 40)], 40.0, 2 * CARRIER_MHZ),
    ([(3, 50), (40 / 7, 30)], 50.0, 3 * CARRIER_MHZ),             # bin 40 lies above fs/2
])
def test_sfdr_known_harmonics(tmp_path, tones, answer, spur_mhz):
    spectrum = spectrum_of(records.write_sine(tmp_path / "sine.txt", tones=tones, offset=3e-3))
    assert spectrum.sfdr_db == pytest.approx(answer, abs=0.1)
    assert spectrum.carrier_amplitude == pytest.approx(records.FULL_SCALE, rel=1e-3)
    assert spectrum.spur_frequency * 1e-6 == pytest.approx(spur_mhz, rel=1e-6)


def test_sfdr_record_offset(tmp_path):
    path = records.write_sine(tmp_path / "sine.txt", tones=[(3, 50)])
    assert spectrum_of(path, offset=2.5e-9).sfdr_db == pytest.approx(50.0, abs=0.1)


def test_sfdr_non_uniform_time(tmp_path):
    fall_times = records.falls(records.SINE_STOP)
    corners = np.sort(records.clock_corners(fall_times)[0])
    middle = 300e-9
    dense = records.grid(records.SINE_STOP, 2e-12, 6e-12, corners, seed=2)
    sparse = records.grid(records.SINE_STOP, 40e-12, 60e-12, corners, seed=3)
    time = np.union1d(dense[dense < middle], sparse[sparse >= middle])
    steps = np.diff(time)
    assert steps[time[1:] < middle].mean() * 5 < steps[time[1:] > middle].mean()
    path = records.write_sine(tmp_path / "sine.txt", tones=[(3, 50)], time=time)
    assert spectrum_of(path).sfdr_db == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("cycles", [6, 8])
def test_sfdr_wrong_carrier_bin(tmp_path, cycles):
    path = records.write_sine(tmp_path / "sine.txt", cycles=cycles, tones=[(3, 50)])
    with pytest.raises(MeasurementError, match=f"bin {cycles}, not the carrier bin 7"):
        spectrum_of(path)


def test_sfdr_uneven_clock(tmp_path):
    fall_times = records.falls(records.SINE_STOP)
    fall_times[LAUNCH + 21:] += 0.02 * PERIOD
    path = records.write_sine(tmp_path / "sine.txt", tones=[(3, 50)], fall_times=fall_times)
    with pytest.raises(MeasurementError, match="spacing varies"):
        spectrum_of(path)


def test_sfdr_record_too_short(tmp_path):
    path = records.write_sine(tmp_path / "sine.txt", tones=[(3, 50)])
    with pytest.raises(MeasurementError, match="falling edges 5 to 69 are needed, the record has 69"):
        spectrum_of(path, offset=30e-9)


# POWER
def test_power_constant_currents(tmp_path):
    waves = read_wrdata(records.write_sine(tmp_path / "sine.txt"))
    currents = {name: waves.column(f"i({name})") for name in records.CURRENTS}
    power = measure.supply_power(waves.time, currents, VDD, 35e-9, 675e-9)
    assert power["vdda"] == pytest.approx(4.5e-3, rel=1e-9)
    assert power["vddd"] == pytest.approx(0.72e-3, rel=1e-9)
    assert power["viref"] == pytest.approx(56.25e-6, rel=1e-9)
    spiked = measure.supply_power(waves.time, currents, VDD, 0.0, 640e-9)
    assert spiked["vdda"] == pytest.approx(4.5e-3 + VDD * 1.0 * 9.9e-9 / 640e-9, rel=1e-6)


def test_window_mean_exact():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.window_mean(time, values, 0.5, 3.5) == pytest.approx((0.75 + 4 + 0.75) / 3)
    with pytest.raises(MeasurementError, match="not inside the record"):
        measure.window_mean(time, values, -1.0, 2.0)


# LOGIC POWER
def test_logic_power_from_stub(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    vcd = tmp_path / "logic.vcd"
    vcd.write_text("$enddefinitions $end\n")
    command = (sys.executable, str(CASES / "logic_power_stub.py"))
    assert measure.logic_power_mw(vcd, 35e-9, 675e-9, command) == 1.5
    arguments = (tmp_path / "logic_power_arguments.txt").read_text().split()
    assert arguments == ["--vcd", str(vcd), "--from-ns", "35.000000", "--to-ns", "675.000000"]


@pytest.mark.parametrize("name, message", [
    ("logic_output_empty.txt", "found 0"),
    ("logic_output_missing.txt", "found 0"),
    ("logic_output_twice.txt", "found 2"),
    ("logic_output_garbled.txt", "not a 'name = number' line"),
    ("logic_output_zero.txt", "is not a power"),
])
def test_logic_power_bad_output(tmp_path, monkeypatch, name, message):
    monkeypatch.chdir(tmp_path)
    vcd = tmp_path / "logic.vcd"
    vcd.write_text("$enddefinitions $end\n")
    command = (sys.executable, str(CASES / "logic_power_stub.py"), name)
    with pytest.raises(MeasurementError, match=message):
        measure.logic_power_mw(vcd, 35e-9, 675e-9, command)
    with pytest.raises(MeasurementError, match=message):
        measure.parse_logic_power((CASES / name).read_text())


def test_logic_power_missing_script_or_vcd(tmp_path):
    vcd = tmp_path / "logic.vcd"
    with pytest.raises(MeasurementError, match="no such VCD file"):
        measure.logic_power_mw(vcd, 0.0, 1e-9)
    vcd.write_text("$enddefinitions $end\n")
    command = (sys.executable, str(tmp_path / "logic_power.py"))
    with pytest.raises(MeasurementError, match="exited with 2"):
        measure.logic_power_mw(vcd, 0.0, 1e-9, command)
    command = (sys.executable, "-c", "import sys; sys.exit(3)")
    with pytest.raises(MeasurementError, match="exited with 3"):
        measure.logic_power_mw(vcd, 0.0, 1e-9, command)


# SETTLING
def step_of(path, index):
    waves = read_wrdata(path)
    edges = measure.falling_edges(waves.time, waves.column("v(clk)"), VDD)
    signal = waves.column("v(outp)") - waves.column("v(outn)")
    return measure.step_response(waves.time, signal, edges, index, BAND)


def test_settling_rc_from_falling_edge(tmp_path):
    path = records.write_step(tmp_path / "step.txt", tau_up=0.2e-9, tau_down=0.3e-9)
    up, down = step_of(path, UP), step_of(path, DOWN)
    assert up.settling.settled and down.settling.settled
    assert up.settling.time == pytest.approx(0.2e-9 * np.log(STEP / BAND), abs=2e-12)
    assert down.settling.time == pytest.approx(0.3e-9 * np.log(STEP / BAND), abs=2e-12)
    assert up.launch == pytest.approx(records.launch(UP), abs=1e-15)
    assert up.final - up.initial == pytest.approx(STEP, rel=1e-6)
    assert down.final - down.initial == pytest.approx(-STEP, rel=1e-6)


def test_settling_ngspice_record():
    waves = read_wrdata(CASES / "rc_step.txt")
    edges = measure.falling_edges(waves.time, waves.column("v(clk)"), VDD)
    result = measure.step_response(waves.time, waves.column("v(out)"), edges, 0, BAND)

    # The input ramp of 10 ps adds half its length. ngspice's 50 ps steps leave about 10 ps.
    answer = 0.2e-9 * np.log(0.2 / BAND) + 5e-12
    assert result.launch == pytest.approx(3.525e-9, abs=1e-15)
    assert result.settling.time == pytest.approx(answer, abs=15e-12)


def test_settling_wrong_edge_is_not_accepted(tmp_path):
    right = 0.2e-9 * np.log(STEP / BAND)
    path = records.write_step(tmp_path / "step.txt", tau_up=0.2e-9, tau_down=0.3e-9,
                              delay=PERIOD / 2)
    result = step_of(path, UP).settling
    assert abs(result.time - right) > 1e-9
    assert result.time == pytest.approx(PERIOD / 2 + right, abs=2e-12)


def test_settling_restarts_on_later_disturbance(tmp_path):
    rising_edge = records.launch(UP) + PERIOD / 2
    path = records.write_step(tmp_path / "step.txt", tau_up=0.2e-9, tau_down=0.3e-9,
                              blips=[(rising_edge, 0.2e-9, 1e-3)])
    result = step_of(path, UP).settling
    assert result.time == pytest.approx(PERIOD / 2 + 0.2e-9 * (1 - BAND / 1e-3), abs=2e-12)


def test_final_value_before_fourth_launch(tmp_path):
    shift = (records.launch(UP) + 4 * PERIOD - 1.5e-9, 0.3e-3)
    path = records.write_step(tmp_path / "step.txt", tau_up=0.2e-9, tau_down=0.3e-9,
                              shifts=[shift])
    up = step_of(path, UP)
    assert up.final == pytest.approx(STEP + 0.3e-3, abs=1e-9)
    assert up.settling.time == pytest.approx(0.2e-9 * np.log(STEP / (BAND - 0.3e-3)), abs=2e-12)


def test_excursion_after_settling(tmp_path):
    later = records.launch(UP) + 2.5 * PERIOD
    path = records.write_step(tmp_path / "step.txt", tau_up=0.2e-9, tau_down=0.3e-9,
                              blips=[(later, 0.3e-9, -1.5e-3)])
    assert step_of(path, UP).excursion == pytest.approx(1.5e-3, rel=1e-6)
    assert step_of(path, DOWN).excursion < 1e-9


def test_not_settled_reports_the_period(tmp_path):
    path = records.write_step(tmp_path / "step.txt", tau_up=2e-9, tau_down=0.3e-9)
    result = step_of(path, UP).settling
    assert not result.settled
    assert result.time == pytest.approx(PERIOD, rel=1e-6)


def test_inside_band_from_launch():
    time = np.linspace(0, 20e-9, 2001)
    inside = np.full_like(time, 0.3e-3)
    assert measure.settling(time, inside, 5e-9, PERIOD, BAND, 0.0) == Settling(
        0.0, True, "inside the band from the launch on")
    outside_at_launch = np.where(time <= 5e-9, 0.5e-3, 0.3e-3)
    result = measure.settling(time, outside_at_launch, 5e-9, PERIOD, BAND, 0.0)
    assert result.settled and 0 < result.time <= 10e-12


def test_settling_missing_clock(tmp_path):
    path = records.write_step(tmp_path / "step.txt", tau_up=0.2e-9, tau_down=0.3e-9,
                              clock_column=False)
    with pytest.raises(WaveformError, match=r"no column 'v\(clk\)'"):
        step_of(path, UP)


def test_settling_too_few_edges(tmp_path):
    path = records.write_step(tmp_path / "step.txt", tau_up=0.2e-9, tau_down=0.3e-9)
    with pytest.raises(MeasurementError, match="falling edges 7 to 11 are needed"):
        step_of(path, DOWN + 1)


# WORST CASE
@pytest.mark.parametrize("up, down, worse", [
    (Settling(2.0e-9, True), Settling(1.5e-9, True), "up"),
    (Settling(1.5e-9, True), Settling(2.0e-9, True), "down"),
    (Settling(10e-9, False), Settling(10e-9, True), "up"),
    (Settling(10e-9, True), Settling(10e-9, False), "down"),
])
def test_worst_settling_both_orders(up, down, worse):
    assert measure.worst_settling(up, down) is (up if worse == "up" else down)


# DEAD ZONE
def test_deadzone_halfwidth_signed():
    assert measure.deadzone_halfwidth(CASES / "deadzone_good.txt") == pytest.approx(2.0)
    assert measure.deadzone_halfwidth(CASES / "deadzone_negative.txt") == pytest.approx(-2.0)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such dead-zone file"),
    ("deadzone_empty.txt", "empty dead-zone file"),
    ("deadzone_missing_key.txt", "missing swapped_flip_mv"),
    ("deadzone_repeated_key.txt", ":3: first_flip_mv is given twice"),
    ("deadzone_garbled.txt", ":2: not a 'name = number' line"),
    ("deadzone_not_number.txt", ":2: not a number: '2.7.5'"),
    ("deadzone_nan.txt", ":1: nan is not finite"),
    ("deadzone_unknown_key.txt", ":3: unknown key 'second_flip_mv'"),
])
def test_deadzone_bad_file(name, message):
    with pytest.raises(MeasurementError, match=message):
        measure.deadzone_halfwidth(CASES / name)


def test_pair_signal_known_answer():
    assert measure.pair_signal_mv(0.5, 31.25, 10) == pytest.approx(1.5625)
    assert measure.pair_signal_mv(1.0, 31.25, 10) == pytest.approx(3.125)


@pytest.mark.parametrize("difference, unit, load", [(0, 31.25, 10), (0.5, -31.25, 10), (0.5, 31.25, math.nan)])
def test_pair_signal_bad_input(difference, unit, load):
    with pytest.raises(MeasurementError, match="not a positive number"):
        measure.pair_signal_mv(difference, unit, load)


@pytest.mark.parametrize("halfwidth, ties", [(1.6, 1), (-1.6, 1), (1.5, 0), (-1.5, 0), (0.0, 0)])
def test_ties_pair_both_signs(halfwidth, ties):
    assert measure.ties_pair(halfwidth, 1.5625) == ties


@pytest.mark.parametrize("halfwidth, pair, message", [
    (math.nan, 1.5625, "half-width is nan"),
    (1.0, 0.0, "pair's signal is 0.0 mV"),
    (1.0, math.inf, "pair's signal is inf mV"),
])
def test_ties_pair_bad_input(halfwidth, pair, message):
    with pytest.raises(MeasurementError, match=message):
        measure.ties_pair(halfwidth, pair)


# OUTPUT EDGE
def test_output_edge_after_launch(tmp_path):
    delay, tau = 0.3e-9, 0.2e-9
    path = records.write_step(tmp_path / "step.txt", tau_up=tau, tau_down=tau, delay=delay)
    waves = read_wrdata(path)
    signal = waves.column("v(outp)") - waves.column("v(outn)")
    up = step_of(path, UP)
    assert measure.output_edge(waves.time, signal, up) == pytest.approx(delay + tau * np.log(2), abs=2e-12)


def test_output_edge_early_move_is_negative(tmp_path):
    tau = 0.2e-9
    path = records.write_step(tmp_path / "step.txt", tau_up=tau, tau_down=tau, delay=-PERIOD / 2)
    waves = read_wrdata(path)
    signal = waves.column("v(outp)") - waves.column("v(outn)")
    edge = measure.output_edge(waves.time, signal, step_of(path, UP))
    assert edge == pytest.approx(-PERIOD / 2 + tau * np.log(2), abs=2e-12)


def test_output_edge_needs_a_step(tmp_path):
    path = records.write_step(tmp_path / "step.txt", tau_up=0.2e-9, tau_down=0.2e-9)
    waves = read_wrdata(path)
    signal = waves.column("v(outp)") - waves.column("v(outn)")
    small = dataclasses.replace(step_of(path, UP), final=5e-3)
    with pytest.raises(MeasurementError, match="no step to time"):
        measure.output_edge(waves.time, np.zeros_like(signal), small)


def test_output_edge_missing_crossing(tmp_path):
    path = records.write_step(tmp_path / "step.txt", tau_up=0.2e-9, tau_down=0.2e-9)
    waves = read_wrdata(path)
    up = step_of(path, UP)
    with pytest.raises(MeasurementError, match="never crosses"):
        measure.output_edge(waves.time, np.zeros_like(waves.time), dataclasses.replace(up, final=0.2))


# RESIDUAL
def residual_of(path, count=80):
    waves = read_wrdata(path)
    edges = measure.falling_edges(waves.time, waves.column("v(clk)"), VDD)
    start, period = measure.record_window(edges, LAUNCH, 0.0, 64)
    signal = waves.column("v(outp)") - waves.column("v(outn)")
    return measure.residual(waves.time, signal, edges[LAUNCH:], codes.sine_codes(0, count),
                            start, period)


@pytest.mark.parametrize("tones, answer, bin_number", [
    ([(21, 65, 1)], 65.0, 21),
    ([(21, 70, -1)], 70.0, 21),
    ([(14, 68, 1), (21, 72, 1)], 68.0, 14),
    ([(14, 72, 1), (21, 68, -1)], 68.0, 21),
])
def test_residual_known_harmonics(tmp_path, tones, answer, bin_number):
    result = residual_of(records.write_held_sine(tmp_path / "sine.txt", tones=tones))
    assert result.largest_db == pytest.approx(answer, abs=0.1)
    assert result.largest_bin == bin_number
    amplitudes = [records.held_carrier() * 10 ** (-dbc / 20) for _, dbc, _ in tones]
    assert result.rms == pytest.approx(math.sqrt(sum(a ** 2 for a in amplitudes) / 2), rel=1e-3)
    assert result.carrier_amplitude == pytest.approx(records.held_carrier(), rel=1e-4)


def test_residual_matches_gain_and_delay(tmp_path):
    result = residual_of(records.write_held_sine(tmp_path / "sine.txt", delay=10.4e-9))
    assert result.gain == pytest.approx(records.CODE_STEP, rel=1e-5)
    assert result.delay == pytest.approx(10.405e-9, abs=1e-12)       # the 10 ps ramp adds 5 ps
    assert result.largest_db > 120


def test_residual_first_order_settling(tmp_path):
    result = residual_of(records.write_held_sine(tmp_path / "sine.txt", tau=0.15e-9))
    assert result.largest_db > 100
    assert result.delay == pytest.approx(0.55e-9, abs=2e-12)


def test_residual_sign_flip(tmp_path):
    straight = residual_of(records.write_held_sine(tmp_path / "straight.txt", tones=[(21, 65, 1)]))
    flipped = residual_of(records.write_held_sine(tmp_path / "flipped.txt", tones=[(21, 65, 1)],
                                                  flip=True))
    assert flipped.largest_db == pytest.approx(straight.largest_db, abs=1e-6)
    assert flipped.largest_bin == straight.largest_bin == 21
    assert flipped.gain == pytest.approx(-straight.gain, rel=1e-9)
    assert flipped.delay == pytest.approx(straight.delay, abs=1e-15)


def test_residual_ignores_bins_above_band(tmp_path):
    path = records.write_held_sine(tmp_path / "sine.txt", tones=[(40, 40, 1), (32, 40, 1),
                                                                  (21, 80, 1)])
    result = residual_of(path)
    assert result.largest_bin == 21
    assert result.largest_db == pytest.approx(80.0, abs=0.1)


def test_residual_of_a_plain_sine_is_quantization(tmp_path):
    # A pure sine against the hold of its 64 codes leaves the hold's quantization spurs.
    held = spectrum_of(records.write_held_sine(tmp_path / "held.txt"))
    result = residual_of(records.write_sine(tmp_path / "sine.txt"))
    assert held.sfdr_db == pytest.approx(55.83, abs=0.01)
    assert result.largest_db == pytest.approx(held.sfdr_db, abs=0.05)


def test_residual_needs_codes(tmp_path):
    path = records.write_held_sine(tmp_path / "sine.txt")
    with pytest.raises(MeasurementError, match="needs codes 0 to 63, and 60 are given"):
        residual_of(path, count=60)


def test_residual_window_before_codes():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError, match="before the first code's edge"):
        measure.residual(time, np.sin(time * 1e8), [50e-9 + 10e-9 * n for n in range(70)],
                         list(range(70)), 40e-9, 10e-9)


def test_fourier_bins_exact_on_coarse_points():
    span = 640e-9
    time = np.linspace(0, span, 65)                 # 10 ns points, exact for a triangle
    triangle = np.interp(time, [0, span / 2, span], [0, 1, 0])
    bins = measure.fourier_bins(time, triangle, 0.0, span, [1, 2, 3])
    assert bins == pytest.approx([-2 / np.pi ** 2, 0, -2 / (9 * np.pi ** 2)], abs=1e-12)


# LEVEL DIFFERENCES
def _step_record(tau, launches, levels, stop=90e-9, step=10e-12):
    time = np.arange(0.0, stop + step / 2, step)
    signal = np.full_like(time, levels[0])
    for launch, old, new in zip(launches, levels[:-1], levels[1:]):
        after = time >= launch
        signal[after] = new + (old - new) * np.exp(-(time[after] - launch) / tau)
    return time, signal


def test_level_differences_known_tau():
    launches, levels = (10e-9, 50e-9), (0.1, -0.1, 0.1)
    fast = _step_record(0.2e-9, launches, levels)
    slow = _step_record(2e-9, launches, levels)
    differences = measure.level_differences(slow, fast, launches, 5e-9)
    # the mean of 0.2 exp(-t / 2 ns) over 4.5 ns to 5.5 ns, with the sign of each step
    remaining = 0.2 * 2e-9 * (math.exp(-4.5 / 2) - math.exp(-5.5 / 2)) / 1e-9
    assert differences == pytest.approx([remaining, -remaining], rel=1e-3)
    assert measure.level_differences(fast, slow, launches, 5e-9) == pytest.approx([-remaining, remaining], rel=1e-3)


def test_level_differences_tau_doubled_is_seen():
    launches, levels = (10e-9, 50e-9), (0.1, -0.1, 0.1)
    one = measure.level_differences(_step_record(1e-9, launches, levels), _step_record(0.1e-9, launches, levels),
                                    launches, 5e-9)
    two = measure.level_differences(_step_record(2e-9, launches, levels), _step_record(0.1e-9, launches, levels),
                                    launches, 5e-9)
    assert abs(two[0]) > 5 * abs(one[0])


def test_level_differences_window_outside_record():
    record = _step_record(0.2e-9, (10e-9, 50e-9), (0.1, -0.1, 0.1))
    with pytest.raises(MeasurementError, match="not inside the record"):
        measure.level_differences(record, record, (10e-9, 88e-9), 5e-9)
    with pytest.raises(MeasurementError, match="no launches"):
        measure.level_differences(record, record, (), 5e-9)
