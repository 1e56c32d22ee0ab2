import math
from pathlib import Path

import pytest

from verso import measure, spice_run
from verso.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HEADER = CASES / "spice_run_header.spice"
NETLIST = CASES / "spice_run_cells.spice"
OUTPUTS = ("spice_run_rc.txt",)


def run(tmp_path, deck, **options):
    return spice_run.run_deck(CASES / deck, tmp_path, HEADER, NETLIST, **options)


def test_rc_step_known_answer(tmp_path):
    run(tmp_path, "spice_run_rc.sp", outputs=(*OUTPUTS, "spice_run_rc_values.txt"))
    values = measure.read_values(tmp_path / "spice_run_rc_values.txt", ("at_tau", "at_three"), "RC value",
                                 only=True)
    # 1.2 V from the header through 1 kohm and 1 nF from the netlist.
    assert values["at_tau"] == pytest.approx(1.2 * (1 - math.exp(-1)), rel=2e-3)
    assert values["at_three"] == pytest.approx(1.2 * (1 - math.exp(-3)), rel=2e-3)
    waves = read_wrdata(tmp_path / "spice_run_rc.txt")
    assert waves.time[-1] == pytest.approx(3e-6)

    text = (tmp_path / "run.sp").read_text()
    assert text.splitlines()[0] == "RC low-pass step through the header's supply and the netlist's cell"
    assert f".include {HEADER}" in text and f".include {NETLIST}" in text
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1\n")


def test_stale_output_is_not_taken(tmp_path):
    (tmp_path / "spice_run_absent.txt").write_text("left by an earlier run\n")
    with pytest.raises(spice_run.SpiceRunError, match="wrote no spice_run_absent.txt"):
        run(tmp_path, "spice_run_rc.sp", outputs=(*OUTPUTS, "spice_run_absent.txt"))


def test_missing_cell_include_fails(tmp_path):
    with pytest.raises(spice_run.SpiceRunError, match="cells/no_such_cell.spice"):
        run(tmp_path, "spice_run_missing.sp", outputs=OUTPUTS)


def test_missing_header_fails(tmp_path):
    with pytest.raises(spice_run.SpiceRunError, match="no such file"):
        spice_run.run_deck(CASES / "spice_run_rc.sp", tmp_path, CASES / "no_such_header.spice", NETLIST)


def test_missing_rooted_file_fails():
    deck = 'RC deck\n.model source d_cosim simulation="$ROOT/build/rtl/no_such_source.so"\n'
    with pytest.raises(spice_run.SpiceRunError, match="no_such_source.so"):
        spice_run.compose(deck, None, None)


def test_rooted_names_and_includes_are_made_absolute():
    deck = ('RC deck\n.include benches/dac_harness.inc\n'
            '.model source d_cosim simulation="$ROOT/benches/stim/code_source.v"\n')
    text = spice_run.compose(deck, None, None, max_points=5000)
    assert f".include {ROOT / 'benches' / 'dac_harness.inc'}" in text
    assert f'simulation="{ROOT}/benches/stim/code_source.v"' in text
    assert "stop after 5000" in text


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(spice_run.SpiceRunError, match="exited with 1.*unknown subckt"):
        run(tmp_path, "spice_run_garbled.sp", outputs=OUTPUTS)


def test_deck_without_title_fails(tmp_path):
    with pytest.raises(spice_run.SpiceRunError, match="title"):
        spice_run.compose(".include cells/bias_gen.spice\n.end\n", None, None)


def test_error_inside_control_fails(tmp_path):
    with pytest.raises(spice_run.SpiceRunError, match="nowhere"):
        run(tmp_path, "spice_run_lost_vector.sp")


def test_timepoint_limit_fails(tmp_path):
    with pytest.raises(spice_run.SpiceRunError, match="limit of 50 timepoints"):
        run(tmp_path, "spice_run_rc.sp", outputs=OUTPUTS, max_points=50)
