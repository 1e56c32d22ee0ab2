import shutil
from pathlib import Path

import pytest

import records

CASES = Path(__file__).parent / "cases"
POINT = {"i(vtails)": 31.25e-6, "v(ptail)": 0.73, "v(vtail)": 0.95, "v(cal)": 1.49}


def write_point(folder, point):
    (folder / "bias_tail_op.txt").write_text("".join(f"{name} = {value:.12e}\n" for name, value in point.items()))


def test_post_bias_tail_ngspice_record(tmp_path):
    shutil.copy(CASES / "bias_tail_op.txt", tmp_path)
    result, figures = records.run_post("post_bias_tail.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["tail_ua"] == pytest.approx(31.2586, rel=1e-5)
    assert figures["tail_vds_v"] == pytest.approx(0.731507, rel=1e-5)
    assert figures["pair_vgs_v"] == pytest.approx(0.756486, rel=1e-5)
    assert figures["vtail_v"] == pytest.approx(0.950054, rel=1e-5)


@pytest.mark.parametrize("current", [15.625e-6, 31.25e-6, 62.5e-6])
def test_post_bias_tail_scale(tmp_path, current):
    write_point(tmp_path, {**POINT, "i(vtails)": current})
    result, figures = records.run_post("post_bias_tail.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["tail_ua"] == pytest.approx(current * 1e6, rel=1e-9)


@pytest.mark.parametrize("current", [-31.25e-6, 0.0])
def test_post_bias_tail_wrong_sign(tmp_path, current):
    write_point(tmp_path, {**POINT, "i(vtails)": current})
    result, figures = records.run_post("post_bias_tail.py", tmp_path)
    assert result.returncode == 1
    assert "does not flow out of the tail's source" in result.stderr and not figures


def test_post_bias_tail_missing_value(tmp_path):
    write_point(tmp_path, {name: value for name, value in POINT.items() if name != "v(ptail)"})
    result, figures = records.run_post("post_bias_tail.py", tmp_path)
    assert result.returncode == 1
    assert "missing v(ptail)" in result.stderr and not figures


def test_post_bias_tail_missing_file(tmp_path):
    result, figures = records.run_post("post_bias_tail.py", tmp_path)
    assert result.returncode == 1
    assert "bias_tail_op.txt: no such operating point file" in result.stderr and not figures


def test_post_bias_tail_garbled(tmp_path):
    shutil.copy(CASES / "bias_tail_op_garbled.txt", tmp_path / "bias_tail_op.txt")
    result, figures = records.run_post("post_bias_tail.py", tmp_path)
    assert result.returncode == 1
    assert "bias_tail_op.txt:3: not a 'name = number' line" in result.stderr and not figures
