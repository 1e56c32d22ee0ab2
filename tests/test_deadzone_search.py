import re
import shutil
import subprocess
from pathlib import Path

import pytest

from verso import measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "deadzone.sp"
STUB = ROOT / "tests" / "cases" / "deadzone_search_stub.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# The bracket is 1/32 mV wide and the 10 Mohm leaks scale the trim by 0.1%.
TOLERANCE_MV = 0.02


def run_search(tmp_path, offset_mv=0.0, stuck=False):
    """Run the deck's own search on the stand-in comparator and return its figures and files."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    text = DECK.read_text()
    search = ".include benches/deadzone_search.inc\n"
    assert search in text, "benches/deadzone.sp no longer includes the shared search"
    title, body = text.split("\n", 1)
    # the stand-in bias needs no array load, and the load's MIM devices need the kit
    load = ".include benches/bias_load.inc\n"
    assert load in body
    body = (f".include {STUB}\n.param vdd=1.8\n.param stub_offset={offset_mv * 1e-3} stub_stuck={int(stuck)}\n"
            + body.replace(search, f".include {ROOT / 'benches' / 'deadzone_search.inc'}\n").replace(load, ""))
    (tmp_path / "run.sp").write_text(f"{title}\n{body}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env={"PATH": "/usr/bin:/bin:/usr/local/bin", "HOME": str(tmp_path)})
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    written = tmp_path / "deadzone.txt"
    return result.stdout + result.stderr, figures, written.read_text() if written.exists() else None


@pytest.mark.parametrize("offset_mv", [0.7, -2.3])
def test_search_finds_known_offset(tmp_path, offset_mv):
    log, figures, written = run_search(tmp_path, offset_mv)
    assert "Error" not in log
    assert figures["first_flip_mv"] == pytest.approx(offset_mv, abs=TOLERANCE_MV)
    assert figures["swapped_flip_mv"] == pytest.approx(-offset_mv, abs=TOLERANCE_MV)
    assert figures["decisions"] == 20
    lines = dict(FIGURE.findall(written))
    assert set(lines) == {"first_flip_mv", "swapped_flip_mv"}
    assert float(lines["first_flip_mv"]) == figures["first_flip_mv"]
    assert float(lines["swapped_flip_mv"]) == figures["swapped_flip_mv"]
    assert measure.deadzone_halfwidth(tmp_path / "deadzone.txt") == pytest.approx(-offset_mv, abs=TOLERANCE_MV)


def test_search_flip_outside_range_fails(tmp_path):
    log, figures, written = run_search(tmp_path, 20.0)
    assert "Error: a flip point lies outside the trim range" in log
    assert written is None


def test_search_stuck_comparator_fails(tmp_path):
    log, figures, written = run_search(tmp_path, stuck=True)
    assert "Error: a flip point lies outside the trim range" in log
    assert written is None
