import numpy as np
import pytest

import records
from records import VDD
from verso import pulses
from verso.measure import MeasurementError

NS = 1e-9
EDGE = 0.1 * NS
UP_START = 10 * NS              # falling gp0 ramp starts here, so its 50% point is 0.05 ns later
DOWN_START = 50 * NS
UP_LAUNCH = UP_START + EDGE / 2
DOWN_LAUNCH = DOWN_START + EDGE / 2
STOP = 92 * NS
SWING = 0.2                     # differential, code 0 to code 255
BAND = 0.39e-3
COMMON = 1.7


def gate(first_fall, first_rise, start_high):
    """A gate with 0.1 ns ramps, falling from first_fall and rising from first_rise (None: never)."""
    times, levels = [0.0], [VDD if start_high else 0.0]
    for start, falling in sorted((moment, moment == first_fall)
                                 for moment in (first_fall, first_rise) if moment is not None):
        times += [start, start + EDGE]
        levels += [VDD, 0.0] if falling else [0.0, VDD]
    return np.array(times), np.array(levels)


def output(time, tau_up, tau_down, delay=0.0, blips=()):
    """+SWING/2 at code 0, an RC step to -SWING/2 from UP_LAUNCH + delay and back from
    DOWN_LAUNCH + delay, plus triangular blips given as (centre, half width, height)."""
    up = np.clip(time - UP_LAUNCH - delay, 0, None)
    signal = SWING / 2 - SWING * (1 - np.exp(-up / tau_up))
    held = SWING / 2 - SWING * (1 - np.exp(-(DOWN_LAUNCH - UP_LAUNCH) / tau_up))
    down = np.clip(time - DOWN_LAUNCH - delay, 0, None)
    after = held + (SWING / 2 - held) * (1 - np.exp(-down / tau_down))
    signal = np.where(time < DOWN_LAUNCH + delay, signal, after)
    for centre, half_width, height in blips:
        signal += np.interp(time, [centre - half_width, centre, centre + half_width], [0, height, 0])
    return signal


def settle_record(path, tau_up=0.3 * NS, tau_down=0.2 * NS, delay=0.0, blips=(), skew=0.06 * NS,
                  gp=None, gn=None, stop=STOP, columns_out=()):
    gp = gp or gate(UP_START, DOWN_START + skew, True)
    gn = gn or gate(DOWN_START, UP_START + skew, False)
    breakpoints = [*gp[0], *gn[0], UP_LAUNCH + delay, DOWN_LAUNCH + delay]
    for centre, half_width, _ in blips:
        breakpoints += [centre - half_width, centre, centre + half_width]
    breakpoints = np.unique(np.round(breakpoints, 15))
    time = records.grid(stop, 2e-12, 20e-12, breakpoints)
    signal = output(time, tau_up, tau_down, delay, blips)
    columns = {"time": time, "v(outp)": COMMON + signal / 2, "v(outn)": COMMON - signal / 2,
               "v(gp0)": np.interp(time, *gp), "v(gn0)": np.interp(time, *gn)}
    for name in columns_out:
        del columns[name]
    return records.write_wrdata(path, columns)


def run(tmp_path, *arguments, **record):
    settle_record(tmp_path / "core_settle.txt", **record)
    return records.run_post("post_core_settle.py", tmp_path, *arguments)


def rc_settling(tau):
    return tau * np.log(SWING / BAND) / NS


# KNOWN ANSWERS
@pytest.mark.parametrize("tau_up, tau_down, worse", [
    (0.3 * NS, 0.2 * NS, "settle_up_ns"),
    (0.2 * NS, 0.3 * NS, "settle_down_ns"),
])
def test_worse_of_two_steps(tmp_path, tau_up, tau_down, worse):
    result, figures = run(tmp_path, tau_up=tau_up, tau_down=tau_down)
    assert result.returncode == 0, result.stderr
    assert figures["settle_up_ns"] == pytest.approx(rc_settling(tau_up), abs=2e-3)
    assert figures["settle_down_ns"] == pytest.approx(rc_settling(tau_down), abs=2e-3)
    assert figures["settle_ns"] == figures[worse]
    assert figures["step_mv"] == pytest.approx(-200, abs=1e-3)


def test_counted_from_falling_gate_not_rising(tmp_path):
    # The rising gate lags by 0.4 ns, which must not shift the start of the count.
    result, figures = run(tmp_path, skew=0.4 * NS)
    assert result.returncode == 0, result.stderr
    assert figures["settle_up_ns"] == pytest.approx(rc_settling(0.3 * NS), abs=2e-3)
    assert figures["settle_down_ns"] == pytest.approx(rc_settling(0.2 * NS), abs=2e-3)


def test_output_delay_counts(tmp_path):
    result, figures = run(tmp_path, delay=0.25 * NS)
    assert result.returncode == 0, result.stderr
    assert figures["settle_ns"] == pytest.approx(0.25 + rc_settling(0.3 * NS), abs=2e-3)


def test_later_disturbance_restarts_count(tmp_path):
    blip = (UP_LAUNCH + 6 * NS, 0.2 * NS, 1.5e-3)
    result, figures = run(tmp_path, blips=[blip])
    assert result.returncode == 0, result.stderr
    # The blip falls back into the band at its centre + half width * (1 - 0.39 / 1.5).
    expected = 6 + 0.2 * (1 - BAND / 1.5e-3)
    assert figures["settle_up_ns"] == pytest.approx(expected, abs=2e-3)


def test_disturbance_after_window_ignored(tmp_path):
    blip = (UP_LAUNCH + 12 * NS, 0.2 * NS, 1.5e-3)
    result, figures = run(tmp_path, blips=[blip])
    assert result.returncode == 0, result.stderr
    assert figures["settle_up_ns"] == pytest.approx(rc_settling(0.3 * NS), abs=2e-3)


def test_not_settled_in_window(tmp_path):
    result, figures = run(tmp_path, tau_down=2 * NS)
    assert result.returncode == 0, result.stderr
    assert figures["settle_down_ns"] == 10
    assert figures["settle_ns"] == 10
    assert "the down step is still outside" in result.stdout


# BROKEN INPUTS
def test_gate_falls_twice(tmp_path):
    twice = (np.array([0, UP_START, UP_START + EDGE, 30 * NS, 30 * NS + EDGE, 31 * NS, 31 * NS + EDGE]),
             np.array([VDD, VDD, 0, 0, VDD, VDD, 0]))
    result, figures = run(tmp_path, gp=twice)
    assert result.returncode == 1
    assert "the up step's gate falls 2 times" in result.stderr
    assert not figures


def test_steps_in_wrong_order(tmp_path):
    result, _ = run(tmp_path, gp=gate(DOWN_START, None, True), gn=gate(UP_START, None, False))
    assert result.returncode == 1
    assert "not after the up step's" in result.stderr


def test_record_too_short(tmp_path):
    result, _ = run(tmp_path, stop=89 * NS)
    assert result.returncode == 1
    assert "not inside the record" in result.stderr


def test_missing_gate_column(tmp_path):
    result, _ = run(tmp_path, columns_out=("v(gn0)",))
    assert result.returncode == 1
    assert "no column 'v(gn0)'" in result.stderr


def test_missing_record(tmp_path):
    result, figures = records.run_post("post_core_settle.py", tmp_path)
    assert result.returncode == 1
    assert "no such waveform file" in result.stderr
    assert not figures


def test_garbled_record(tmp_path):
    path = settle_record(tmp_path / "core_settle.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    result, figures = records.run_post("post_core_settle.py", tmp_path)
    assert result.returncode == 1
    assert "core_settle.txt:101: 6 fields where the header names 5" in result.stderr
    assert not figures


def test_window_longer_than_hold():
    time = np.linspace(0, 20 * NS, 201)
    with pytest.raises(MeasurementError, match="must lie between"):
        pulses.gate_step(time, np.zeros_like(time), 5 * NS, 4 * NS, 10 * NS, BAND)
