import numpy as np
import pytest

import records
from records import ROOT, VDD

NS = 1e-9
FALLS = 5.05 * NS + 10 * NS * np.arange(4)      # ck at the port, as in the deck
RAMP = 0.2 * NS                                 # gate ramps, full swing
STOP = 37 * NS
CODES = {"even": [0, 1, 1, 0], "odd": [0, 1, 0, 1]}   # code at each ck fall


def gate(time, codes, rise, fall, falls_when_on):
    """A gate that ramps RAMP long, its 50% point rise or fall after each ck fall where the code changes."""
    level = VDD if falls_when_on == (codes[0] == 0) else 0.0
    points_t, points_v = [0.0], [level]
    for edge, old, new in zip(FALLS[1:], codes[:-1], codes[1:]):
        if old == new:
            continue
        target = 0.0 if (new == 1) == falls_when_on else VDD
        start = edge + (fall if target == 0.0 else rise) - RAMP / 2
        points_t += [start, start + RAMP]
        points_v += [level, target]
        level = target
    return np.interp(time, points_t + [STOP], points_v + [level])


def code_input(time, codes):
    """on held at codes[k] around ck fall k, changing 1 ns after the ck rise before it."""
    changes = FALLS[:-1] + 6 * NS
    points_t = [0.0, *np.ravel(np.column_stack((changes, changes + 0.1 * NS))), STOP]
    points_v = [codes[0], *np.ravel(np.column_stack((codes[:-1], codes[1:]))), codes[-1]]
    return VDD * np.interp(time, points_t, points_v)


def write_bank(path, columns=3, rise=(0.35 * NS,), fall=(0.30 * NS,), codes=None, drop=(),
               gp_falls_when_on=True):
    """Record of a bank whose rising gates cross vdd/2 rise after the launch and falling ones fall
    after it, one value a column or one for all."""
    time = records.grid(STOP, 2e-12, 20e-12)
    columns_out = {"time": time, "v(ck)": records.clock(time, FALLS)}
    for k in range(columns):
        pattern = (codes or {}).get(k, CODES["even" if k % 2 == 0 else "odd"])
        columns_out[f"v(on{k})"] = code_input(time, pattern)
        up, down = rise[k % len(rise)], fall[k % len(fall)]
        columns_out[f"v(gp{k})"] = gate(time, pattern, up, down, gp_falls_when_on)
        columns_out[f"v(gn{k})"] = gate(time, pattern, up, down, False)
    for name in drop:
        del columns_out[name]
    return records.write_wrdata(path, columns_out)


def run(tmp_path, *arguments, environment=None):
    return records.run_post("post_driver_bank.py", tmp_path, "--waves", "bank.txt", *arguments,
                            environment=environment)


def crossing(rise, fall):
    """Level where a gate falling at fall and one rising at rise, both RAMP long, meet."""
    return VDD * (1 - (rise - fall) / RAMP) / 2


def test_known_answer(tmp_path):
    write_bank(tmp_path / "bank.txt")
    result, figures = run(tmp_path, "--columns", "3")
    assert result.returncode == 0, result.stderr
    assert figures["crossing_v"] == pytest.approx(crossing(0.35 * NS, 0.30 * NS), abs=2e-3)
    assert figures["ck_delay_ns"] == pytest.approx(0.35, abs=2e-3)


@pytest.mark.parametrize("fall, worst", [((0.30 * NS, 0.30 * NS, 0.42 * NS), 0.42),
                                         ((0.42 * NS, 0.30 * NS, 0.30 * NS), 0.42)])
def test_longest_delay_of_any_column(tmp_path, fall, worst):
    write_bank(tmp_path / "bank.txt", rise=(0.38 * NS,), fall=fall)
    result, figures = run(tmp_path, "--columns", "3")
    assert result.returncode == 0, result.stderr
    assert figures["ck_delay_ns"] == pytest.approx(worst, abs=2e-3)


@pytest.mark.parametrize("rise", [(0.32 * NS, 0.45 * NS, 0.38 * NS), (0.45 * NS, 0.38 * NS, 0.32 * NS)])
def test_highest_crossing_of_any_column(tmp_path, rise):
    write_bank(tmp_path / "bank.txt", rise=rise, fall=(0.30 * NS,))
    result, figures = run(tmp_path, "--columns", "3")
    assert result.returncode == 0, result.stderr
    assert figures["crossing_v"] == pytest.approx(crossing(0.32 * NS, 0.30 * NS), abs=2e-3)


def test_rising_gate_ahead_of_falling_one_crosses_high(tmp_path):
    write_bank(tmp_path / "bank.txt", rise=(0.25 * NS,), fall=(0.30 * NS,))
    result, figures = run(tmp_path, "--columns", "3")
    assert result.returncode == 0, result.stderr
    assert figures["crossing_v"] == pytest.approx(1.125, abs=2e-3)


def test_gp_rising_when_the_code_turns_on_fails(tmp_path):
    write_bank(tmp_path / "bank.txt", gp_falls_when_on=False)
    result, _ = run(tmp_path, "--columns", "3")
    assert result.returncode == 1
    assert "error:" in result.stderr


def test_gate_later_than_the_next_launch_fails(tmp_path):
    write_bank(tmp_path / "bank.txt", rise=(0.35 * NS, 10.5 * NS, 0.35 * NS))
    result, _ = run(tmp_path, "--columns", "3")
    assert result.returncode == 1
    assert "error:" in result.stderr


def test_column_that_never_turns_off_fails(tmp_path):
    write_bank(tmp_path / "bank.txt", codes={1: [0, 1, 1, 1]})
    result, _ = run(tmp_path, "--columns", "3")
    assert result.returncode == 1
    assert "column 1" in result.stderr


def test_missing_column_fails(tmp_path):
    write_bank(tmp_path / "bank.txt", drop=("v(gn2)",))
    result, _ = run(tmp_path, "--columns", "3")
    assert result.returncode == 1
    assert "gn2" in result.stderr


def test_fewer_columns_than_the_bank_fails(tmp_path):
    write_bank(tmp_path / "bank.txt")
    result, _ = run(tmp_path, "--columns", "65")
    assert result.returncode == 1


def test_garbled_record_fails(tmp_path):
    (tmp_path / "bank.txt").write_text((ROOT / "tests/cases/driver_bank_garbled.txt").read_text())
    result, _ = run(tmp_path, "--columns", "1")
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_missing_record_fails(tmp_path):
    result, _ = run(tmp_path, "--columns", "3")
    assert result.returncode == 1
    assert "no such waveform file" in result.stderr


def test_missing_supply_fails(tmp_path):
    write_bank(tmp_path / "bank.txt")
    result, _ = run(tmp_path, "--columns", "3", environment={"SIGNOFF_VDD": None})
    assert result.returncode == 1
    assert "SIGNOFF_VDD" in result.stderr
