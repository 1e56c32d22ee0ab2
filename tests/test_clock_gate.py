import numpy as np
import pytest

import records
from records import VDD
from verso import pulses
from verso.measure import MeasurementError

NS = 1e-9
PERIOD = 10 * NS
FIRST_RISE = 5.05 * NS          # 50% point of rising clk edge 0
CLOCK_EDGE = 0.1 * NS
ENABLE_RAMP = 0.2 * NS
STOP = 125 * NS                 # rising edges 0 to 11, so periods 0 to 10 are judged


def rise(index):
    return FIRST_RISE + index * PERIOD


def clock_points():
    times, levels = [0.0], [0.0]
    for index in range(int((STOP - FIRST_RISE) / PERIOD) + 1):
        for middle, low_first in ((rise(index), True), (rise(index) + PERIOD / 2, False)):
            times += [middle - CLOCK_EDGE / 2, middle + CLOCK_EDGE / 2]
            levels += [0.0, VDD] if low_first else [VDD, 0.0]
    return np.array(times), np.array(levels)


def enable_points(changes):
    """clk_en from high, with a 0.2 ns ramp starting at each of changes, alternately down and up."""
    times, levels = [0.0], [VDD]
    level = VDD
    for start in changes:
        times += [start, start + ENABLE_RAMP]
        levels += [level, VDD - level]
        level = VDD - level
    return np.array(times), np.array(levels)


def ck_wave(time, shapes):
    """ck as trapezoids crossing vdd/2 exactly at each (rise, fall) with 0.1 ns full-swing slopes,
    clipped at the given peak."""
    slope = VDD / (0.1 * NS)
    wave = np.zeros_like(time)
    corners = []
    for start, stop, peak in shapes:
        shape = np.minimum(VDD / 2 + slope * (time - start), VDD / 2 + slope * (stop - time))
        wave = np.maximum(wave, np.clip(shape, 0, peak))
        corners += [start - VDD / 2 / slope, start + (peak - VDD / 2) / slope,
                    stop - (peak - VDD / 2) / slope, stop + VDD / 2 / slope]
    return wave, corners


def ck_pulses(periods, rise_delay=0.3 * NS, fall_delay=0.3 * NS, special=None):
    """One full pulse in each listed period, with shapes in special replacing a period's pulse."""
    special = special or {}
    shapes = []
    for index in periods:
        if index in special:
            shapes += special[index]
        else:
            shapes.append((rise(index) + rise_delay, rise(index) + PERIOD / 2 + fall_delay, VDD))
    return shapes


def gate_record(path, shapes, changes=()):
    clock_times, clock_levels = clock_points()
    enable_times, enable_levels = enable_points(changes)
    shape_times = ck_wave(np.zeros(1), shapes)[1]
    # Corners that coincide by different arithmetic are merged, as wrdata's 9 digits would.
    breakpoints = np.unique(np.round(np.concatenate((clock_times, enable_times, shape_times)), 15))
    time = records.grid(STOP, 2e-12, 20e-12, breakpoints)
    columns = {"time": time, "v(clk)": np.interp(time, clock_times, clock_levels),
               "v(clk_en)": np.interp(time, enable_times, enable_levels),
               "v(ck)": ck_wave(time, shapes)[0]}
    return records.write_wrdata(path, columns)


def run(tmp_path, shapes, changes=(), name="clock_gate.txt"):
    gate_record(tmp_path / name, shapes, changes)
    return records.run_post("post_clock_gate.py", tmp_path)


ALL = range(11)
GATED = [4, 5, 6]
ENABLED = [index for index in ALL if index not in GATED]
LOGIC_CHANGES = (rise(3) + 0.3 * NS, rise(6) + 0.3 * NS)     # as the logic drives clk_en


# CLEAN CLOCKS
def test_ungated_clock_pulse_shorter_than_gap(tmp_path):
    result, figures = run(tmp_path, ck_pulses(ALL, 0.3 * NS, 0.1 * NS))
    assert result.returncode == 0, result.stderr
    assert figures["ck_min_pulse_ns"] == pytest.approx(4.8, abs=1e-3)
    assert figures["ck_pulses"] == 11
    assert figures["ck_gated_periods"] == 0
    assert figures["ck_faults"] == 0
    assert figures["ck_delay_ns"] == pytest.approx(0.3, abs=1e-3)
    assert figures["ck_delay_spread_ns"] == pytest.approx(0, abs=1e-3)


def test_gated_clock_gap_shorter_than_pulse(tmp_path):
    result, figures = run(tmp_path, ck_pulses(ENABLED, 0.1 * NS, 0.3 * NS), LOGIC_CHANGES)
    assert result.returncode == 0, result.stderr
    assert figures["ck_min_pulse_ns"] == pytest.approx(4.8, abs=1e-3)
    assert figures["ck_pulses"] == 8
    assert figures["ck_gated_periods"] == 3
    assert figures["ck_faults"] == 0
    assert figures["ck_delay_ns"] == pytest.approx(0.1, abs=1e-3)


# RUNT AND LATE PULSE
def test_runt_at_select_edge(tmp_path):
    # The select edge of an ungated AND: ck starts its pulse, then clk_en cuts it 0.39 ns later.
    runt = [(rise(3) + 0.3 * NS, rise(3) + 0.69 * NS, 1.56)]
    result, figures = run(tmp_path, ck_pulses(ENABLED, special={3: runt}), LOGIC_CHANGES)
    assert result.returncode == 0, result.stderr
    assert figures["ck_min_pulse_ns"] == pytest.approx(0.39, abs=1e-3)
    assert figures["ck_pulses"] == 8


def test_late_pulse_at_release_edge(tmp_path):
    # The release edge of an ungated AND: ck starts 0.46 ns late in a period whose clk_en was low.
    late = [(rise(6) + 0.76 * NS, rise(6) + 5.3 * NS, VDD)]
    result, figures = run(tmp_path, ck_pulses([*ENABLED, 6], special={6: late}), LOGIC_CHANGES)
    assert result.returncode == 0, result.stderr
    assert figures["ck_min_pulse_ns"] == pytest.approx(4.54, abs=1e-3)
    assert figures["ck_delay_spread_ns"] == pytest.approx(0.46, abs=1e-3)
    assert figures["ck_faults"] == 1
    assert "period 6 " in result.stdout and "with clk_en low, none expected" in result.stdout


def test_late_pulse_in_enabled_period(tmp_path):
    late = [(rise(8) + 0.76 * NS, rise(8) + 5.3 * NS, VDD)]
    result, figures = run(tmp_path, ck_pulses(ENABLED, special={8: late}), LOGIC_CHANGES)
    assert result.returncode == 0, result.stderr
    assert figures["ck_min_pulse_ns"] == pytest.approx(4.54, abs=1e-3)
    assert figures["ck_delay_spread_ns"] == pytest.approx(0.46, abs=1e-3)
    assert figures["ck_delay_ns"] == pytest.approx(0.3 + 0.46 / 8, abs=1e-3)


# WORST PULSE IN BOTH ORDERS
@pytest.mark.parametrize("first, second", [(4.5, 4.2), (4.2, 4.5)])
def test_shortest_pulse_either_order(tmp_path, first, second):
    special = {1: [(rise(1) + 0.3 * NS, rise(1) + (0.3 + first) * NS, VDD)],
               8: [(rise(8) + 0.3 * NS, rise(8) + (0.3 + second) * NS, VDD)]}
    result, figures = run(tmp_path, ck_pulses(ALL, special=special))
    assert result.returncode == 0, result.stderr
    assert figures["ck_min_pulse_ns"] == pytest.approx(4.2, abs=1e-3)


@pytest.mark.parametrize("period", [2, 9])
def test_split_pulse_gives_short_gap(tmp_path, period):
    start = rise(period) + 0.3 * NS
    split = [(start, start + 2.4 * NS, VDD), (start + 2.65 * NS, start + 5 * NS, VDD)]
    result, figures = run(tmp_path, ck_pulses(ALL, special={period: split}))
    assert result.returncode == 0, result.stderr
    assert figures["ck_min_pulse_ns"] == pytest.approx(0.25, abs=1e-3)
    assert figures["ck_faults"] == 1
    assert f"period {period} " in result.stdout and "holds 2 ck pulses" in result.stdout


# FAULTS THAT THE WIDTH DOES NOT SHOW
def test_missing_pulse_in_enabled_period(tmp_path):
    result, figures = run(tmp_path, ck_pulses([index for index in ENABLED if index != 8]),
                          LOGIC_CHANGES)
    assert result.returncode == 0, result.stderr
    assert figures["ck_pulses"] == 7 and figures["ck_faults"] == 1
    assert "period 8 " in result.stdout and "holds 0 ck pulses with clk_en high" in result.stdout


def test_runt_below_middle_in_gated_period(tmp_path):
    glitch = [(rise(5) + 0.3 * NS, rise(5) + 0.5 * NS, 0.7)]
    result, figures = run(tmp_path, ck_pulses(ENABLED) + glitch, LOGIC_CHANGES)
    assert result.returncode == 0, result.stderr
    assert figures["ck_min_pulse_ns"] == pytest.approx(5.0, abs=1e-3)
    assert figures["ck_faults"] == 1
    assert "period 5 " in result.stdout and "ck reaches 0.7 V" in result.stdout


def test_pulse_short_of_full_swing(tmp_path):
    weak = [(rise(7) + 0.3 * NS, rise(7) + 5.3 * NS, 1.1)]
    result, figures = run(tmp_path, ck_pulses(ENABLED, special={7: weak}), LOGIC_CHANGES)
    assert result.returncode == 0, result.stderr
    assert figures["ck_faults"] == 1
    assert "reaches only 1.1 V" in result.stdout


def test_ck_not_low_between_pulses(tmp_path):
    shapes = ck_pulses(ALL) + [(rise(2) + 5.0 * NS, rise(2) + 10.4 * NS, 0.8)]
    result, figures = run(tmp_path, shapes)
    assert result.returncode == 0, result.stderr
    assert figures["ck_faults"] >= 1
    assert "ck falls only to 0.8 V" in result.stdout


# BROKEN INPUTS
def test_undecided_enable_at_clock_edge(tmp_path):
    result, _ = run(tmp_path, ck_pulses(ALL), changes=(rise(4) - 0.1 * NS,))
    assert result.returncode == 1
    assert "clk_en at rising clk edge 4" in result.stderr and "undecided" in result.stderr


def test_no_ck_pulse(tmp_path):
    result, figures = run(tmp_path, [])
    assert result.returncode == 1
    assert "ck never rises" in result.stderr
    assert not figures


def test_missing_record(tmp_path):
    result, figures = records.run_post("post_clock_gate.py", tmp_path)
    assert result.returncode == 1
    assert "no such waveform file" in result.stderr
    assert not figures


def test_garbled_record(tmp_path):
    path = gate_record(tmp_path / "clock_gate.txt", ck_pulses(ALL))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = records.run_post("post_clock_gate.py", tmp_path)
    assert result.returncode == 1
    assert "clock_gate.txt:41: not a number" in result.stderr
    assert not figures


def test_record_without_ck(tmp_path):
    time = np.linspace(0, STOP, 2001)
    records.write_wrdata(tmp_path / "clock_gate.txt",
                         {"time": time, "v(clk)": np.interp(time, *clock_points()),
                          "v(clk_en)": np.full_like(time, VDD)})
    result, _ = records.run_post("post_clock_gate.py", tmp_path)
    assert result.returncode == 1
    assert "no column 'v(ck)'" in result.stderr


def test_supply_not_set(tmp_path):
    gate_record(tmp_path / "clock_gate.txt", ck_pulses(ALL))
    result, _ = records.run_post("post_clock_gate.py", tmp_path, environment={"SIGNOFF_VDD": None})
    assert result.returncode == 1
    assert "SIGNOFF_VDD is not set" in result.stderr


# FUNCTIONS
def test_pulses_cut_by_record_ends():
    time = np.linspace(0, 20 * NS, 2001)
    index = np.arange(time.size)
    wave = np.where((index < 300) | ((index > 800) & (index < 1200)) | (index > 1800), VDD, 0.0)
    found = pulses.high_pulses(time, wave, VDD)
    assert len(found) == 1
    assert found[0].rise == pytest.approx(8.005 * NS, abs=1e-15)
    assert found[0].width == pytest.approx(3.99 * NS, abs=1e-15)


def test_rising_edges_interpolated():
    times, levels = clock_points()
    edges = pulses.rising_edges(times, levels, VDD)
    assert edges[:3] == pytest.approx([rise(0), rise(1), rise(2)], abs=1e-15)


def test_one_rising_edge_is_not_enough():
    time = np.linspace(0, 10 * NS, 101)
    clock = np.where(time > 5 * NS, VDD, 0.0)
    with pytest.raises(MeasurementError, match="at least two rising edges"):
        pulses.gated_clock(time, clock, np.full_like(time, VDD), clock, VDD)
