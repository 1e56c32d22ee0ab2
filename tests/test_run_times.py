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


# CPU TIMES
sampler_spec = importlib.util.spec_from_file_location("cpu_sampler", ROOT / "scripts" / "cpu_sampler.py")
cpu_sampler = importlib.util.module_from_spec(sampler_spec)
sampler_spec.loader.exec_module(cpu_sampler)


def test_stat_line_with_spaces_in_the_name():
    fields = ["S"] + ["0"] * 10 + ["250", "50"] + ["7", "3"] + ["0"] * 4 + ["12345"] + ["0"] * 20
    text = "4242 (odd name) x) " + " ".join(fields)
    assert cpu_sampler.parse_stat(text) == (12345, 300)
    with pytest.raises(cpu_sampler.SamplerError):
        cpu_sampler.parse_stat("4242 no parenthesis")
    with pytest.raises(cpu_sampler.SamplerError):
        cpu_sampler.parse_stat("4242 (short) S 1 2")


def test_run_keys(tmp_path):
    root = tmp_path / "clone"
    assert cpu_sampler.run_key(root / "build/signoff/verso_steer/spec/sine/tt", root) == "verso_steer/sine/tt"
    assert cpu_sampler.run_key(root / "build/signoff/verso_steer/spec/model/tt/core_kick", root) == "verso_steer/model/tt"
    assert cpu_sampler.run_key(root / "build/signoff/array_core/lvs/x", root) == "array_core/lvs"
    assert cpu_sampler.run_key(root / "tests", root) == "setup"
    assert cpu_sampler.run_key(tmp_path / "elsewhere", root) is None


def test_sample_keeps_the_largest_reading(tmp_path):
    proc, root = tmp_path / "proc", tmp_path / "clone"
    run = root / "build/signoff/verso_steer/spec/step/tt"
    run.mkdir(parents=True)
    fields = ["S"] + ["0"] * 10 + ["100", "20"] + ["0"] * 6 + ["77"] + ["0"] * 20
    entry = proc / "900"
    entry.mkdir(parents=True)
    (entry / "stat").write_text("900 (ngspice) " + " ".join(fields))
    (entry / "environ").write_bytes(b"HOME=/x\0SIGNOFF_DIR=" + str(run).encode() + b"\0")
    os.symlink(root, entry / "cwd")
    (proc / "self").mkdir()
    seen = {}
    cpu_sampler.sample(proc, root, seen)
    assert seen == {(900, 77): ["verso_steer/step/tt", "ngspice", 120]}
    seen[(900, 77)][2] = 500
    cpu_sampler.sample(proc, root, seen)
    assert seen[(900, 77)][2] == 500


def write_cpu_table(path, rows):
    path.write_text("key\tpid\tcommand\tcpu_s\n" + "".join(f"{k}\t{p}\t{c}\t{s}\n" for k, p, c, s in rows))


def test_cpu_table_sums_processes_of_a_run(tmp_path):
    table = tmp_path / "cpu.tsv"
    write_cpu_table(table, [("verso_steer/sine/tt", 1, "ngspice", "1200.5"),
                            ("verso_steer/sine/tt", 2, "python3", "3.5"),
                            ("verso_steer/sine/ff_hot", 3, "ngspice", "900"),
                            ("array_core/lvs", 4, "netgen", "12"),
                            ("setup", 5, "make", "40")])
    runs, rest = run_times.cpu_times(table)
    assert runs == {"verso_steer/sine": {"tt": pytest.approx(1204.0), "ff_hot": pytest.approx(900.0)}}
    assert rest == {"array_core/lvs": 12.0, "setup": 40.0}


@pytest.mark.parametrize("text, message", [
    ("", "not a table"),
    ("key\tpid\tcommand\tcpu_s\nverso_steer/sine/tt\t1\tngspice\n", "four fields"),
    ("key\tpid\tcommand\tcpu_s\nverso_steer/sine/tt\t1\tngspice\tlots\n", "not a number"),
    ("key\tpid\tcommand\tcpu_s\nsetup\t1\tmake\t4\n", "no bench runs"),
])
def test_bad_cpu_table_fails(tmp_path, text, message):
    table = tmp_path / "cpu.tsv"
    table.write_text(text)
    with pytest.raises(run_times.RunTimeError, match=message):
        run_times.cpu_times(table)
