import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic" / "logic_power.py"

WIDTHS = {"clk": 1, "rst_n": 1, "code": 8, "cal_start": 1, "test_go": 1, "test_a": 6, "test_b": 6, "q": 1}


def write_port_vcd(path, changes, names=WIDTHS):
    """changes: {time_ns: {name: value}}; a port dump shaped like the co-simulation's."""
    identifiers = {name: chr(33 + index) for index, name in enumerate(names)}
    lines = ["$timescale", "  1ps", "$end", "$scope module verso_steer_cosim $end"]
    for name, width in names.items():
        suffix = f" [{width - 1}:0]" if width > 1 else ""
        lines.append(f"$var wire {width} {identifiers[name]} {name}{suffix} $end")
    lines += ["$upscope $end", "$enddefinitions $end"]
    for time in sorted(changes):
        lines.append(f"#{round(time * 1000)}")
        for name, value in changes[time].items():
            if names[name] == 1:
                lines.append(f"{value}{identifiers[name]}")
            else:
                lines.append(f"b{value:b} {identifiers[name]}")
    path.write_text("\n".join(lines) + "\n")
    return path


def quiet(time=0.0):
    return {time: {"clk": 0, "rst_n": 1, "code": 0, "cal_start": 0, "test_go": 0, "test_a": 0, "test_b": 0, "q": 0}}


def running(until_ns, codes=(0, 255)):
    """100 MHz clock and a code that swings full scale at every falling edge."""
    changes = quiet()
    changes[0.0]["rst_n"] = 0
    cycle = 0
    time = 5.0
    while time < until_ns:
        changes.setdefault(time, {})["clk"] = 1
        changes.setdefault(time + 5.0, {}).update(clk=0, code=codes[cycle % len(codes)])
        cycle += 1
        time += 10.0
    changes.setdefault(20.0, {})["rst_n"] = 1
    return changes


def power(vcd, start, stop, work):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--vcd", str(vcd), "--from-ns", str(start), "--to-ns", str(stop),
         "--work", str(work)],
        capture_output=True, text=True,
    )
    return result


def power_mw(vcd, start, stop, work):
    result = power(vcd, start, stop, work)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("power_logic_mw = ")]
    assert len(lines) == 1, result.stdout
    return float(lines[0].split("=")[1])


def test_missing_vcd_fails(tmp_path):
    result = power(tmp_path / "absent.vcd", 0, 100, tmp_path / "work")
    assert result.returncode != 0
    assert "no VCD" in result.stderr
    assert "power_logic_mw" not in result.stdout


@pytest.mark.parametrize("text, message", [
    ("$timescale 1ps $end\n$scope module verso_steer_cosim $end\n$var wire 1 ! clk $end\n", "enddefinitions"),
    ("garbage\n", "unexpected"),
    ("$timescale 3ps $end\n$enddefinitions $end\n#0\n", "timescale"),
])
def test_garbled_header_fails(tmp_path, text, message):
    vcd = tmp_path / "garbled.vcd"
    vcd.write_text(text)
    result = power(vcd, 0, 100, tmp_path / "work")
    assert result.returncode != 0
    assert message in result.stderr


def test_garbled_body_fails(tmp_path):
    vcd = write_port_vcd(tmp_path / "ports.vcd", running(100.0))
    vcd.write_text(vcd.read_text().replace("#15000\n", "#15000\nb10q2 \"\n", 1))
    result = power(vcd, 0, 100, tmp_path / "work")
    assert result.returncode != 0
    assert "bad vector value" in result.stderr


def test_time_going_back_fails(tmp_path):
    vcd = write_port_vcd(tmp_path / "ports.vcd", running(100.0))
    vcd.write_text(vcd.read_text().replace("#25000\n", "#2000\n", 1))
    result = power(vcd, 0, 100, tmp_path / "work")
    assert result.returncode != 0
    assert "time goes back" in result.stderr


def test_missing_input_fails(tmp_path):
    names = {name: width for name, width in WIDTHS.items() if name != "q"}
    changes = {0.0: {name: 0 for name in names}}
    vcd = write_port_vcd(tmp_path / "ports.vcd", changes, names)
    result = power(vcd, 0, 100, tmp_path / "work")
    assert result.returncode != 0
    assert "input q" in result.stderr


def test_empty_window_fails(tmp_path):
    vcd = write_port_vcd(tmp_path / "ports.vcd", running(100.0))
    result = power(vcd, 80, 40, tmp_path / "work")
    assert result.returncode != 0
    assert "empty" in result.stderr


def test_still_inputs_draw_less_than_a_running_clock(tmp_path):
    still = power_mw(write_port_vcd(tmp_path / "still.vcd", quiet()), 0, 1000, tmp_path / "still")
    clocked = power_mw(write_port_vcd(tmp_path / "run.vcd", running(1000.0)), 0, 1000, tmp_path / "run")
    assert still > 0.0
    assert clocked > 20 * still
    # About a hundred flops on a 100 MHz clock: a few tenths of a milliwatt.
    assert 0.1 < clocked < 2.0


def test_doubling_the_window_halves_the_rate(tmp_path):
    # The clock stops at 500 ns, so the second window holds the same toggles.
    vcd = write_port_vcd(tmp_path / "ports.vcd", running(500.0))
    short = power_mw(vcd, 0, 500, tmp_path / "short")
    long = power_mw(vcd, 0, 1000, tmp_path / "long")
    assert long / short == pytest.approx(0.5, abs=0.03)
