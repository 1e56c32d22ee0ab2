#!/usr/bin/env python3
"""Run times of a finished signoff run, a table a bench: CPU time from a cpu_sampler.py table, or
elapsed time from the files that each run left."""
import argparse
import json
import sys
from pathlib import Path


class RunTimeError(RuntimeError):
    pass


# A deck run writes run.sp at launch and run.log as it goes; a command run writes command.log.cmd
# at launch and command.log as it goes.
KINDS = (("run.sp", "run.log"), ("command.log.cmd", "command.log"))


def run_seconds(folder):
    """Seconds from the run's launch file to the last file the run wrote."""
    for launch, log in KINDS:
        if (folder / launch).is_file():
            break
    else:
        raise RunTimeError(f"{folder}: no run.sp or command.log.cmd, so the start of the run is unknown")
    if not (folder / log).is_file():
        raise RunTimeError(f"{folder}: no {log}, so the run did not finish")
    start = (folder / launch).stat().st_mtime
    end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return end - start


def bench_times(spec):
    spec = Path(spec)
    if not spec.is_dir():
        raise RunTimeError(f"{spec}: no such folder of runs")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if runs:
            table[bench.name] = runs
    if not table:
        raise RunTimeError(f"{spec}: no runs")
    return table


def check_seconds(report):
    """Seconds of each check other than spec, from report.json."""
    checks = json.loads(Path(report).read_text())["checks"]
    return {name: float(check["seconds"]) for name, check in checks.items()
            if name != "spec" and float(check.get("seconds", 0)) > 0}


def cpu_times(table):
    """CPU seconds of every run, {CONFIG/BENCH: {RUN: seconds}}, and of the rest by its key."""
    lines = Path(table).read_text().splitlines()
    if not lines or lines[0].split("\t") != ["key", "pid", "command", "cpu_s"]:
        raise RunTimeError(f"{table}: not a table of cpu_sampler.py")
    runs, rest = {}, {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        if len(fields) != 4:
            raise RunTimeError(f"{table}:{number}: {line!r} does not have four fields")
        try:
            seconds = float(fields[3])
        except ValueError:
            raise RunTimeError(f"{table}:{number}: {fields[3]!r} is not a number of seconds") from None
        parts = fields[0].split("/")
        if len(parts) == 3:
            bench = runs.setdefault(f"{parts[0]}/{parts[1]}", {})
            bench[parts[2]] = bench.get(parts[2], 0.0) + seconds
        else:
            rest[fields[0]] = rest.get(fields[0], 0.0) + seconds
    if not runs:
        raise RunTimeError(f"{table}: no bench runs")
    return runs, rest


def print_cpu(table):
    runs, rest = cpu_times(table)
    grand, longest = 0.0, 0.0
    print("| Configuration | Bench or check | Runs | Longest run, CPU (s) | All runs, CPU (s) |")
    print("|---|---|---|---|---|")
    for name, bench in sorted(runs.items(), key=lambda item: -sum(item[1].values())):
        config, _, bench_name = name.partition("/")
        print(f"| {config} | {bench_name} | {len(bench)} | {max(bench.values()):.0f} | {sum(bench.values()):.0f} |")
        grand += sum(bench.values())
        longest = max(longest, max(bench.values()))
    for name, seconds in sorted(rest.items(), key=lambda item: -item[1]):
        config, _, check = name.partition("/")
        print(f"| {config if check else ''} | {check or config} | 1 | {seconds:.0f} | {seconds:.0f} |")
        grand += seconds
        longest = max(longest, seconds)
    print(f"\nall runs: {grand / 60:.1f} CPU min, longest run: {longest / 60:.1f} CPU min")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="*", help="signoff output folders, such as build/signoff/verso_steer")
    parser.add_argument("--cpu", help="a table of cpu_sampler.py, in place of the folders")
    args = parser.parse_args()
    if args.cpu:
        print_cpu(args.cpu)
        return
    if not args.folders:
        parser.error("name the signoff output folders, or a CPU table with --cpu")

    grand, longest = 0.0, 0.0
    print("| Configuration | Bench or check | Runs | Longest run (s) | All runs (s) |")
    print("|---|---|---|---|---|")
    for folder in map(Path, args.folders):
        for bench, runs in bench_times(folder / "spec").items():
            print(f"| {folder.name} | {bench} | {len(runs)} | {max(runs):.0f} | {sum(runs):.0f} |")
            grand += sum(runs)
            longest = max(longest, max(runs))
        report = folder / "report.json"
        if report.is_file():
            for name, seconds in check_seconds(report).items():
                print(f"| {folder.name} | {name} | 1 | {seconds:.0f} | {seconds:.0f} |")
                grand += seconds
                longest = max(longest, seconds)
    print(f"\nall runs: {grand / 60:.1f} min, longest run: {longest / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (RunTimeError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
