import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import records
from verso import measure
from verso.measure import MeasurementError

CASES = Path(__file__).parent / "cases"

VDD = 1.8
UNIT = 31.25e-6
OUT_LOAD = 50.0
SELECT = 65e-9
SWAP = 1400e-9                  # cell a moves from calA to calB between the two cal windows
DONE = 2705e-9
STOP = 2720e-9
STRAIGHT = (1300e-9, 1330e-9)
SWAPPED = (2620e-9, 2650e-9)
IDLE = (40e-9, 50e-9)
KICK = (1345e-9, 1350e-9, 1355e-9)       # comparator kickback on the cal lines, outside the windows


# RANK RECORDS
def rank_columns(cell_a=1.005 * UNIT, cell_b=UNIT, load_a=9.6e3, load_b=11.3e3, first=1,
                 second=0, done=1, reversed_phase=False, second_level=None, shift=0.0):
    """One pair test: cells a and b leave the outputs at the select, a on calA then on calB.
    shift moves the whole pair test later, as a later go_at in the deck would."""
    edges = [SELECT, SWAP, DONE - 40e-9, DONE]
    breakpoints = sorted([*edges, *[edge + 2e-9 for edge in edges], *KICK])
    time = records.grid(STOP + shift, 0.1e-9, 2e-9, [point + shift for point in breakpoints])
    local = time - shift
    selected = np.interp(local, [SELECT, SELECT + 2e-9], [0.0, 1.0])
    swapped = np.interp(local, [SWAP, SWAP + 2e-9], [0.0, 1.0])
    if reversed_phase:
        swapped = 1 - swapped
    kick = np.interp(local, KICK, [0.0, 0.05, 0.0])

    on_a = selected * (cell_a * (1 - swapped) + cell_b * swapped)
    on_b = selected * (cell_b * (1 - swapped) + cell_a * swapped)
    outp = VDD - OUT_LOAD * 20 * UNIT * np.ones_like(time)
    outn = VDD - OUT_LOAD * (43.75 * UNIT - selected * (cell_a + cell_b))

    def decision(bit, rise, level=None):
        high = VDD if level is None else level
        return np.interp(local, [rise, rise + 0.2e-9], [0.0, high * bit])

    return {
        "time": time,
        "v(xdut.cala)": VDD - load_a * on_a - kick,
        "v(xdut.calb)": VDD - load_b * on_b + kick,
        "v(outp)": outp,
        "v(outn)": outn,
        "v(vdda)": np.full_like(time, VDD),
        "v(test_first)": decision(first, DONE - 40e-9),
        "v(test_second)": decision(second if second_level is None else 1, DONE - 40e-9,
                                   second_level),
        "v(test_done)": decision(done, DONE),
    }


def write_rank(folder, drop=(), **settings):
    columns = rank_columns(**settings)
    for name in drop:
        del columns[name]
    return records.write_wrdata(folder / "rank.txt", columns)


def pair_of(columns, straight=STRAIGHT, swapped=SWAPPED):
    return measure.pair_difference(columns["time"], columns["v(vdda)"], columns["v(xdut.cala)"],
                                   columns["v(xdut.calb)"], straight, swapped)


# SINK DIFFERENCE
@pytest.mark.parametrize("cell_a, cell_b", [
    (1.005 * UNIT, UNIT),
    (UNIT, 1.005 * UNIT),
    (1.01 * UNIT, UNIT),
])
@pytest.mark.parametrize("load_a, load_b", [(9.6e3, 11.3e3), (11.3e3, 9.6e3)])
def test_sink_difference_unequal_loads(cell_a, cell_b, load_a, load_b):
    columns = rank_columns(cell_a=cell_a, cell_b=cell_b, load_a=load_a, load_b=load_b)
    pair = pair_of(columns)
    assert pair.difference_pct == pytest.approx(100 * (cell_a / cell_b - 1), abs=1e-6)
    assert pair.drops[1] == pytest.approx(load_b * cell_b, rel=1e-9)


def test_sink_difference_reversed_phase():
    forward = pair_of(rank_columns())
    backward = pair_of(rank_columns(reversed_phase=True))
    assert forward.difference_pct == pytest.approx(0.5, abs=1e-6)
    assert backward.difference_pct == pytest.approx(100 * (1 / 1.005 - 1), abs=1e-6)


def test_sink_difference_windows_exchanged():
    pair = pair_of(rank_columns(), straight=SWAPPED, swapped=STRAIGHT)
    assert pair.difference_pct == pytest.approx(100 * (1 / 1.005 - 1), abs=1e-6)


def test_sink_difference_before_select_fails():
    with pytest.raises(MeasurementError, match="calA is 0 mV below the supply in the straight"):
        pair_of(rank_columns(), straight=IDLE)


def test_sink_difference_window_outside_record():
    with pytest.raises(MeasurementError, match="not inside the record"):
        pair_of(rank_columns(), swapped=(2900e-9, 2950e-9))


def test_sink_difference_window_on_kickback():
    pair = pair_of(rank_columns(), straight=(1540e-9, 1560e-9))
    assert abs(pair.difference_pct - 0.5) > 0.05


# OUTPUT DROP
@pytest.mark.parametrize("cell_a, cell_b, units", [
    (UNIT, UNIT, 2.0),
    (1.005 * UNIT, UNIT, 2.005),
    (0.5 * UNIT, 0.5 * UNIT, 1.0),
])
def test_output_drop_units(cell_a, cell_b, units):
    columns = rank_columns(cell_a=cell_a, cell_b=cell_b)
    drop = measure.output_drop_units(columns["time"], VDD, columns["v(outp)"], columns["v(outn)"],
                                     IDLE, STRAIGHT)
    assert drop == pytest.approx(units, rel=1e-9)


def test_output_drop_without_current():
    time = np.linspace(0, 300e-9, 31)
    with pytest.raises(MeasurementError, match="carry no current"):
        measure.output_drop_units(time, VDD, np.full_like(time, VDD), np.full_like(time, VDD),
                                  IDLE, (260e-9, 280e-9))


# LOGIC LEVELS
@pytest.mark.parametrize("level, bit", [(1.8, 1), (1.27, 1), (0.53, 0), (0.0, 0)])
def test_logic_level(level, bit):
    time = np.array([0.0, 1e-9, 2e-9])
    assert measure.logic_level(time, [0.0, level, level], 1.5e-9, VDD) == bit


@pytest.mark.parametrize("level", [0.55, 0.9, 1.25])
def test_logic_level_undecided(level):
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasurementError, match="test_done is .* so it is undecided"):
        measure.logic_level(time, [0.0, level, level], 1.5e-9, VDD, name="test_done")


def test_logic_level_outside_record():
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.logic_level([0.0, 1e-9], [0.0, 1.8], 2e-9, VDD)


@pytest.mark.parametrize("first, second, done, difference, tied, ranked", [
    (1, 0, 1, 0.5, 0, 1),
    (0, 1, 1, 0.5, 0, 0),
    (1, 1, 1, 0.5, 1, 0),
    (0, 0, 1, 0.5, 1, 0),
    (1, 0, 0, 0.5, 0, 0),
    (1, 0, 1, 0.45, 0, 1),
    (1, 0, 1, 0.55, 0, 1),
    (1, 0, 1, 0.449, 0, 0),
    (1, 0, 1, 0.551, 0, 0),
    (1, 0, 1, -0.5, 0, 0),
])
def test_pair_verdicts(first, second, done, difference, tied, ranked):
    assert measure.pair_verdicts(first, second, done, difference) == (tied, ranked)


def test_pair_verdicts_need_bits():
    with pytest.raises(MeasurementError, match="second = 0.5 is not a logic level"):
        measure.pair_verdicts(1, 0.5, 1, 0.5)


# RANK POST SCRIPT
@pytest.mark.parametrize("first, second, tied, ranked", [
    (1, 0, 0, 1),
    (0, 1, 0, 0),
    (1, 1, 1, 0),
    (0, 0, 1, 0),
])
def test_post_rank(tmp_path, first, second, tied, ranked):
    write_rank(tmp_path, first=first, second=second)
    result, figures = records.run_post("post_rank.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({
        "sink_diff_pct": 0.5, "cal_drop_mv": 11.3e3 * UNIT * 1e3, "out_drop_units": 2.005,
        "first": first, "second": second, "done": 1, "tied": tied, "ranked_ok": ranked,
    }, abs=1e-5)


def test_post_rank_sink_outside_band(tmp_path):
    write_rank(tmp_path, cell_a=1.01 * UNIT)
    result, figures = records.run_post("post_rank.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["sink_diff_pct"] == pytest.approx(1.0, abs=1e-5)
    assert figures["first"] == 1 and figures["second"] == 0 and figures["ranked_ok"] == 0


def test_post_rank_windows(tmp_path):
    write_rank(tmp_path)
    result, figures = records.run_post("post_rank.py", tmp_path, "--straight-ns", 2620, 2650,
                               "--swapped-ns", 1300, 1330)
    assert result.returncode == 0, result.stderr
    assert figures["sink_diff_pct"] == pytest.approx(100 * (1 / 1.005 - 1), abs=1e-5)
    assert figures["ranked_ok"] == 0


# A record 1300 ns late puts the deck's own straight window before its select.
@pytest.mark.parametrize("shift_ns", [200, 1300])
def test_post_rank_windows_follow_the_select(tmp_path, shift_ns):
    for name in ("base", "late"):
        (tmp_path / name).mkdir()
    write_rank(tmp_path / "base")
    expected = records.run_post("post_rank.py", tmp_path / "base")[1]
    write_rank(tmp_path / "late", shift=shift_ns * 1e-9)
    result, figures = records.run_post("post_rank.py", tmp_path / "late", "--select-ns",
                                       SELECT * 1e9 + shift_ns)
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx(expected, abs=1e-6)
    assert figures["ranked_ok"] == 1
    # Read at the deck's own select, the late record misses test_done (200 ns) or finds no cell on
    # calA in the straight window (1300 ns); either way it does not pass.
    result, figures = records.run_post("post_rank.py", tmp_path / "late")
    if shift_ns < 1000:
        assert result.returncode == 0, result.stderr
        assert figures["done"] == 0 and figures["ranked_ok"] == 0
    else:
        assert result.returncode == 1
        assert "no cell is on it" in result.stderr


def test_post_rank_not_done(tmp_path):
    write_rank(tmp_path)
    result, figures = records.run_post("post_rank.py", tmp_path, "--decision-ns", 2700)
    assert result.returncode == 0, result.stderr
    assert figures["done"] == 0 and figures["ranked_ok"] == 0


def test_post_rank_undecided(tmp_path):
    write_rank(tmp_path, second_level=0.9)
    result, figures = records.run_post("post_rank.py", tmp_path)
    assert result.returncode == 1
    assert "test_second is 0.9 V" in result.stderr and "undecided" in result.stderr
    assert "ranked_ok" not in figures and "tied" not in figures


def test_post_rank_supply_from_signoff(tmp_path):
    write_rank(tmp_path, drop=["v(vdda)"])
    result, figures = records.run_post("post_rank.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "note: the record has no v(vdda)" in result.stdout
    assert figures["sink_diff_pct"] == pytest.approx(0.5, abs=1e-5)
    assert figures["ranked_ok"] == 1


def test_post_rank_missing_column(tmp_path):
    write_rank(tmp_path, drop=["v(test_done)"])
    result, _ = records.run_post("post_rank.py", tmp_path)
    assert result.returncode == 1
    assert "no column 'v(test_done)'" in result.stderr


def test_post_rank_missing_file(tmp_path):
    result, figures = records.run_post("post_rank.py", tmp_path)
    assert result.returncode == 1
    assert "rank.txt: no such waveform file" in result.stderr and not figures


def test_post_rank_garbled(tmp_path):
    shutil.copy(CASES / "rank_garbled.txt", tmp_path / "rank.txt")
    result, figures = records.run_post("post_rank.py", tmp_path)
    assert result.returncode == 1
    assert "rank.txt:4: not a number: '1.8000000Oe+00'" in result.stderr and not figures


# BIAS RECORDS
STEP = 200e-9
BEFORE = (150e-9, 199e-9)
FINAL_SPAN = 100e-9
BIAS_STOP = 1600e-9
LOW, HIGH = 0.81893, 0.82929


def second_order(time, start, final, zeta, natural=2 * math.pi * 20e6):
    """Unit step response of a second-order system with damping zeta, from start to final."""
    elapsed = np.clip(time - STEP, 0, None)
    if zeta < 1:
        damped = natural * math.sqrt(1 - zeta ** 2)
        shape = 1 - np.exp(-zeta * natural * elapsed) * (
            np.cos(damped * elapsed) + zeta * natural / damped * np.sin(damped * elapsed))
    else:
        root = natural * math.sqrt(zeta ** 2 - 1)
        fast, slow = zeta * natural + root, zeta * natural - root
        shape = 1 - (fast * np.exp(-slow * elapsed) - slow * np.exp(-fast * elapsed)) / (fast - slow)
    return start + (final - start) * shape


def bias_record(zeta, start=LOW, final=HIGH):
    time = records.grid(BIAS_STOP, 0.05e-9, 0.4e-9, [STEP])
    return time, second_order(time, start, final, zeta)


def overshoot(time, values):
    return measure.step_overshoot(time, values, STEP, BEFORE, FINAL_SPAN)


# OVERSHOOT
@pytest.mark.parametrize("zeta", [0.5, 0.25, 0.7])
@pytest.mark.parametrize("start, final", [(LOW, HIGH), (HIGH, LOW)])
def test_overshoot_second_order(zeta, start, final):
    result = overshoot(*bias_record(zeta, start, final))
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert result.overshoot_pct == pytest.approx(expected, abs=0.1)
    assert result.before == pytest.approx(start, abs=1e-9)
    assert result.after == pytest.approx(final, abs=1e-9)
    assert (result.peak - final) * (final - start) > 0


def test_overshoot_known_value():
    assert overshoot(*bias_record(0.5)).overshoot_pct == pytest.approx(16.303, abs=0.1)


@pytest.mark.parametrize("start, final", [(LOW, HIGH), (HIGH, LOW)])
def test_overshoot_overdamped(start, final):
    result = overshoot(*bias_record(1.5, start, final))
    assert result.overshoot_pct == pytest.approx(0.0, abs=1e-6)


def test_overshoot_flat_record_is_zero():
    time = records.grid(BIAS_STOP, 0.05e-9, 0.4e-9, [STEP])
    values = np.where(time < STEP, LOW, HIGH)
    assert overshoot(time, values).overshoot_pct == 0.0


@pytest.mark.parametrize("size", [0.0, 0.9e-3, -0.9e-3])
def test_overshoot_no_step(size):
    with pytest.raises(MeasurementError, match="no step seen"):
        overshoot(*bias_record(0.5, LOW, LOW + size))


def test_overshoot_window_after_step():
    with pytest.raises(MeasurementError, match="ends at 210 ns, after the step"):
        measure.step_overshoot(*bias_record(0.5), STEP, (150e-9, 210e-9), FINAL_SPAN)


def test_overshoot_record_too_short():
    time, values = bias_record(0.5)
    short = time <= 280e-9
    with pytest.raises(MeasurementError, match="not after the step"):
        overshoot(time[short], values[short])


# BIAS POST SCRIPT
def write_bias(folder, zeta, start=LOW, final=HIGH, name="v(vbn)"):
    time, values = bias_record(zeta, start, final)
    return records.write_wrdata(folder / "bias.txt", {"time": time, name: values})


@pytest.mark.parametrize("start, final", [(LOW, HIGH), (HIGH, LOW)])
def test_post_bias(tmp_path, start, final):
    write_bias(tmp_path, 0.5, start, final)
    result, figures = records.run_post("post_bias.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["overshoot_pct"] == pytest.approx(16.303, abs=0.1)
    assert figures["vbn_before_v"] == pytest.approx(start, abs=1e-5)
    assert figures["vbn_after_v"] == pytest.approx(final, abs=1e-5)


def test_post_bias_no_step(tmp_path):
    write_bias(tmp_path, 0.5, LOW, LOW + 0.5e-3)
    result, figures = records.run_post("post_bias.py", tmp_path)
    assert result.returncode == 1
    assert "no step seen" in result.stderr and not figures


def test_post_bias_missing_column(tmp_path):
    write_bias(tmp_path, 0.5, name="v(vbc)")
    result, figures = records.run_post("post_bias.py", tmp_path)
    assert result.returncode == 1
    assert "no column 'v(vbn)'" in result.stderr and not figures


def test_post_bias_missing_file(tmp_path):
    result, figures = records.run_post("post_bias.py", tmp_path)
    assert result.returncode == 1
    assert "bias.txt: no such waveform file" in result.stderr and not figures


def test_post_bias_garbled(tmp_path):
    shutil.copy(CASES / "bias_garbled.txt", tmp_path / "bias.txt")
    result, figures = records.run_post("post_bias.py", tmp_path)
    assert result.returncode == 1
    assert "bias.txt:5: 1 fields where the header names 2" in result.stderr and not figures
