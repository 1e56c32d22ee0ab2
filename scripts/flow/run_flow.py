#!/usr/bin/env python3
import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("slow", "fast")
CHECKS = ("setup_slack", "hold_slack")
OPEN_COUNTS = ("unrouted_nets", "floating_inputs")
STAGE_FOLDER = Path("sky130hd") / "verso_steer_ctrl" / "base"

# A slack this large means the corner had no constrained path.
SLACK_LIMIT_NS = 1000.0


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_closure(path):
    """Slack by check and corner, and the open-net counts, from the finish hook's report."""
    slack = {}
    opens = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 3 and fields[0] in CHECKS and fields[1] in CORNERS:
            key = (fields[0], fields[1])
            table, value = slack, parse_slack(fields[2], f"{path}:{number}")
        elif len(fields) == 2 and fields[0] in OPEN_COUNTS:
            key = fields[0]
            table, value = opens, parse_count(fields[1], f"{path}:{number}")
        else:
            raise FlowError(f"{path}:{number}: unexpected line '{line}'")
        if key in table:
            raise FlowError(f"{path}:{number}: {' '.join(fields[:-1])} given twice")
        table[key] = value

    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slack]
    missing += [name for name in OPEN_COUNTS if name not in opens]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return slack, opens


def parse_slack(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: slack '{text}' is not a number") from None
    if not abs(value) < SLACK_LIMIT_NS:
        raise FlowError(f"{where}: slack '{text}' has no constrained path behind it")
    return value


def parse_count(value, where):
    if isinstance(value, str):
        if not value.isdigit():
            raise FlowError(f"{where}: count '{value}' is not a whole number")
        return int(value)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{where}: count {value!r} is not a whole number")
    return value


def worst(slack, check):
    return min(slack[(check, corner)] for corner in CORNERS)


def read_metrics(path, keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg})") from None
    values = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path}: {key} = {value!r} is not a number")
        values[key] = value
    return values


def figures(reports, logs):
    """Sign-off figures of a finished run from its report and log folders."""
    slack, opens = read_closure(Path(reports) / "6_finish_closure.rpt")

    route = read_metrics(Path(logs) / "5_2_route.json", (
        "detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"))
    violations = sum(parse_count(value, f"5_2_route.json {key}") for key, value in route.items())
    violations += sum(opens.values())

    finish = read_metrics(Path(logs) / "6_report.json", (
        "finish__design__instance__count__stdcell", "finish__design__instance__count__class:tap_cell",
        "finish__design__core__area", "finish__design__instance__area__stdcell"))
    cells = (parse_count(finish["finish__design__instance__count__stdcell"], "6_report.json")
             - parse_count(finish["finish__design__instance__count__class:tap_cell"], "6_report.json"))

    return {
        "setup_slack_ns": worst(slack, "setup_slack"),
        "hold_slack_ns": worst(slack, "hold_slack"),
        "violations": violations,
        "cell_count": cells,
        "core_area_um2": finish["finish__design__core__area"],
        "design_area_um2": finish["finish__design__instance__area__stdcell"],
    }, slack


def run_flow(config, work, cores):
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # yosys-abc hangs with a long TMPDIR.
    environment = dict(os.environ, NUM_CORES=str(cores), TMPDIR="/tmp")
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={config}"]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start

    if result.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-30:]
        raise FlowError("the flow failed (exit {}); the end of {}:\n{}".format(
            result.returncode, work / "flow.log", "\n".join(tail)))
    return seconds


def main():
    parser = argparse.ArgumentParser(description="Run the stock ORFS flow on the logic and print its figures.")
    parser.add_argument("--config", type=Path, default=ROOT / "flow" / "config.mk")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    arguments = parser.parse_args()

    cores = int(os.environ.get("NUM_CORES") or len(os.sched_getaffinity(0)))
    work = arguments.work.resolve()
    try:
        seconds = run_flow(arguments.config.resolve(), work, cores)
        values, slack = figures(work / "reports" / STAGE_FOLDER, work / "logs" / STAGE_FOLDER)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slack[('setup_slack', corner)]:.4f} ns, "
              f"hold slack {slack[('hold_slack', corner)]:.4f} ns", file=sys.stderr)
    print(f"flow run on {cores} cores", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:g}")
    print(f"flow_seconds = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
