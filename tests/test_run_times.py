import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("run_times", ROOT / "scripts" / "run_times.py")
run_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_times)


def make_run(folder, start, end, post=None, launch="run.sp", log="run.log"):
    folder.mkdir(parents=True)
    for name, moment in ((launch, start), (log, end), ("post.log", post)):
        if moment is not None:
            path = folder / name
            path.write_text(name)
            os.utime(path, (moment, moment))


def test_seconds_from_setup_to_last_file(tmp_path):
    make_run(tmp_path / "spec/sine/tt", 1000.0, 2800.0, 2805.0)
    make_run(tmp_path / "spec/sine/ff_hot", 1000.0, 2500.0)
    make_run(tmp_path / "spec/driver/tt", 50.0, 61.0, 62.0)
    table = run_times.bench_times(tmp_path / "spec")
    assert table == {"driver": [pytest.approx(12.0)],
                     "sine": [pytest.approx(1500.0), pytest.approx(1805.0)]}


def test_unfinished_run_fails(tmp_path):
    make_run(tmp_path / "spec/rank/tt", 1000.0, None)
    with pytest.raises(run_times.RunTimeError, match="no run.log"):
        run_times.bench_times(tmp_path / "spec")


def test_run_without_deck_fails(tmp_path):
    make_run(tmp_path / "spec/rank/tt", None, 2000.0)
    with pytest.raises(run_times.RunTimeError, match="no run.sp or command.log.cmd"):
        run_times.bench_times(tmp_path / "spec")


def test_command_run(tmp_path):
    make_run(tmp_path / "spec/logic/tt", 300.0, 306.0, launch="command.log.cmd", log="command.log")
    assert run_times.bench_times(tmp_path / "spec") == {"logic": [pytest.approx(6.0)]}


def test_unfinished_command_fails(tmp_path):
    make_run(tmp_path / "spec/logic/tt", 300.0, None, launch="command.log.cmd", log="command.log")
    with pytest.raises(run_times.RunTimeError, match="no command.log,"):
        run_times.bench_times(tmp_path / "spec")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(run_times.RunTimeError, match="no such folder"):
        run_times.bench_times(tmp_path / "spec")


def test_checks_other_than_spec(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {"seconds": 900}, "drc": {"seconds": 12.5},
                                             "lock": {"seconds": 0}, "faults": {"seconds": 70}}}))
    assert run_times.check_seconds(report) == {"drc": 12.5, "faults": 70.0}
