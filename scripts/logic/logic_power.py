#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "rtl" / "verso_steer_ctrl.syn.v"
TOP = "verso_steer_ctrl"
REPLAY = "logic_power_replay"

# Controller inputs replayed into the netlist, with their widths.
INPUTS = {"clk": 1, "rst_n": 1, "code": 8, "cal_start": 1, "test_go": 1, "test_a": 6, "test_b": 6, "q": 1}
OUTPUTS = {"on": 65, "sel_a": 63, "sel_b": 63, "clk_en": 1, "comp_clk": 1, "cal_busy": 1,
           "test_done": 1, "test_first": 1, "test_second": 1}

TIME_UNITS = {"s": 10**12, "ms": 10**9, "us": 10**6, "ns": 10**3, "ps": 1}


class PowerError(Exception):
    pass


# PORT VCD
def read_port_vcd(path):
    """Return {input name: [(time_ps, value string)]} from the co-simulation's port dump."""
    try:
        tokens = Path(path).read_text().split()
    except OSError as error:
        raise PowerError(f"cannot read the VCD {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise PowerError(f"{path}: not a text VCD") from None

    scale = None
    depth = 0
    variables = {}
    position = 0

    def block(start):
        try:
            end = tokens.index("$end", start)
        except ValueError:
            raise PowerError(f"{path}: unterminated {tokens[start - 1]} section") from None
        return tokens[start:end], end + 1

    while True:
        if position >= len(tokens):
            raise PowerError(f"{path}: no $enddefinitions, the header is incomplete")
        keyword = tokens[position]
        position += 1
        if keyword == "$enddefinitions":
            _, position = block(position)
            break
        if keyword == "$timescale":
            words, position = block(position)
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps)", "".join(words))
            if not match:
                raise PowerError(f"{path}: unsupported timescale {' '.join(words)!r}")
            scale = int(match.group(1)) * TIME_UNITS[match.group(2)]
        elif keyword == "$scope":
            _, position = block(position)
            depth += 1
        elif keyword == "$upscope":
            _, position = block(position)
            depth -= 1
        elif keyword == "$var":
            words, position = block(position)
            if len(words) < 4 or not words[1].isdigit():
                raise PowerError(f"{path}: malformed $var {' '.join(words)!r}")
            if depth == 1 and words[3] in INPUTS:
                variables[words[2]] = (words[3], int(words[1]))
        elif keyword in ("$date", "$version", "$comment"):
            _, position = block(position)
        else:
            raise PowerError(f"{path}: unexpected {keyword!r} in the header")

    if scale is None:
        raise PowerError(f"{path}: no $timescale")
    found = {name: width for name, width in variables.values()}
    for name, width in INPUTS.items():
        if name not in found:
            raise PowerError(f"{path}: input {name} is not in the dump")
        if found[name] != width:
            raise PowerError(f"{path}: input {name} is {found[name]} bits wide, expected {width}")

    changes = {name: [] for name in INPUTS}
    time = None
    while position < len(tokens):
        token = tokens[position]
        position += 1
        if token in ("$dumpvars", "$dumpall", "$end"):
            continue
        if token == "$comment":
            _, position = block(position)
            continue
        if token in ("$dumpoff", "$dumpon"):
            raise PowerError(f"{path}: {token} leaves the activity undefined")
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise PowerError(f"{path}: bad time {token!r}")
            now = int(token[1:]) * scale
            if time is not None and now < time:
                raise PowerError(f"{path}: time goes back at {token}")
            time = now
            continue
        if time is None:
            raise PowerError(f"{path}: value change before the first time stamp")
        if token[0] in "bB":
            if position >= len(tokens):
                raise PowerError(f"{path}: vector value {token!r} has no identifier")
            value, identifier = token[1:].lower(), tokens[position]
            position += 1
            if not value or set(value) - set("01xz"):
                raise PowerError(f"{path}: bad vector value {token!r}")
        elif token[0] in "01xzXZ" and len(token) > 1:
            value, identifier = token[0].lower(), token[1:]
        else:
            raise PowerError(f"{path}: cannot read {token!r}")
        if identifier in variables:
            name, width = variables[identifier]
            if len(value) > width:
                raise PowerError(f"{path}: value {value} is wider than {name}")
            changes[name].append((time, extend(value, width)))
    if time is None:
        raise PowerError(f"{path}: no value changes")
    return changes, time


def extend(value, width):
    fill = value[0] if value[0] in "xz" else "0"
    return value.rjust(width, fill)


# GATE-LEVEL REPLAY
def replay_source(changes, start_ps, stop_ps):
    events = {}
    for name, values in changes.items():
        for time, value in values:
            if time <= stop_ps:
                events.setdefault(time, []).append((name, value))

    lines = ["`timescale 1ps / 1ps", f"module {REPLAY};"]
    for name, width in INPUTS.items():
        lines.append(f"  reg {'' if width == 1 else f'[{width - 1}:0] '}{name};")
    for name, width in OUTPUTS.items():
        lines.append(f"  wire {'' if width == 1 else f'[{width - 1}:0] '}{name};")
    lines.append("  reg window_end = 1'b0;")
    connections = ", ".join(f".{name}({name})" for name in list(INPUTS) + list(OUTPUTS))
    lines.append(f"  {TOP} dut ({connections});")
    lines.append("  initial begin")
    lines.append('    $dumpfile("gate.vcd");')
    lines.append(f"    #{start_ps} $dumpvars(0, {REPLAY});")
    # A change at the window's end marks the last time stamp of the dump.
    lines.append(f"    #{stop_ps - start_ps} window_end = 1'b1;")
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("  initial begin")
    now = 0
    for time in sorted(events):
        if time > now:
            lines.append(f"    #{time - now};")
            now = time
        for name, value in events[time]:
            lines.append(f"    {name} = {INPUTS[name]}'b{value};")
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def kit_paths():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PowerError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    models = [library / "verilog" / "primitives.v", library / "verilog" / "sky130_fd_sc_hd.v"]
    liberty = library / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    for path in models + [liberty]:
        if not path.is_file():
            raise PowerError(f"missing kit file {path}")
    return models, liberty


def run(command, work, what):
    if shutil.which(command[0]) is None:
        raise PowerError(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{what}.log").write_text(log)
    if result.returncode != 0:
        raise PowerError(f"{what} failed with exit {result.returncode}: {log.strip()[-800:]}")
    return log


def simulate(netlist, changes, start_ps, stop_ps, work, models):
    (work / "replay.v").write_text(replay_source(changes, start_ps, stop_ps))
    # Flops switch 1 ps after their clock, so the gated flops sample the old data.
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.001", "-s", REPLAY,
               "-o", "replay.vvp", "replay.v", str(netlist)]
    for model in models:
        command += ["-l", str(model)]
    run(command, work, "compile")
    run(["vvp", "-n", "replay.vvp"], work, "replay")
    if not (work / "gate.vcd").is_file():
        raise PowerError("the gate-level replay wrote no VCD")


# OPENSTA
def power_watts(netlist, liberty, period_ns, work):
    # The clock is virtual, so the flops' clock pins take their activity from
    # the VCD too. A clock on the clk port would impose its period even where
    # the run held the clock still.
    script = "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        f"create_clock -name clk -period {period_ns}",
        f"read_vcd -scope {REPLAY}/dut gate.vcd",
        "report_power -digits 8",
        "",
    ])
    (work / "power.tcl").write_text(script)
    log = run(["sta", "-no_init", "-exit", "power.tcl"], work, "sta")

    errors = [line for line in log.splitlines() if line.startswith("Error")]
    if errors:
        raise PowerError(f"OpenSTA: {errors[0]}")
    annotated = re.search(r"Annotated (\d+) pin activities", log)
    if not annotated or int(annotated.group(1)) == 0:
        raise PowerError("OpenSTA annotated no pin activity from the gate-level VCD")
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log, re.MULTILINE)
    if not total:
        raise PowerError("OpenSTA printed no power total")
    try:
        watts = float(total.group(4))
    except ValueError:
        raise PowerError(f"OpenSTA total {total.group(4)!r} is not a number") from None
    if not watts > 0.0:
        raise PowerError(f"OpenSTA total power {watts} W is not positive")
    return watts


def main():
    parser = argparse.ArgumentParser(
        description="Estimate the controller's power from a co-simulation port VCD (OpenSTA, tt, 1.8 V).")
    parser.add_argument("--vcd", type=Path, required=True, help="port VCD written by the co-simulation")
    parser.add_argument("--from-ns", type=float, required=True, help="window start")
    parser.add_argument("--to-ns", type=float, required=True, help="window end")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--clock-period-ns", type=float, default=10.0)
    parser.add_argument("--work", type=Path, help="folder for the replay and OpenSTA files")
    args = parser.parse_args()

    try:
        if not args.vcd.is_file():
            raise PowerError(f"no VCD at {args.vcd}")
        if not args.netlist.is_file():
            raise PowerError(f"no synthesised netlist at {args.netlist} (make synth)")
        start_ps = round(args.from_ns * 1000)
        stop_ps = round(args.to_ns * 1000)
        if start_ps < 0 or stop_ps <= start_ps:
            raise PowerError(f"window {args.from_ns} ns to {args.to_ns} ns is empty or negative")
        changes, last_ps = read_port_vcd(args.vcd)
        if start_ps > last_ps:
            raise PowerError(f"window starts at {args.from_ns} ns, after the last change at {last_ps / 1000} ns")

        models, liberty = kit_paths()
        work = args.work or args.vcd.resolve().parent / "logic_power"
        work.mkdir(parents=True, exist_ok=True)
        simulate(args.netlist.resolve(), changes, start_ps, stop_ps, work, models)
        watts = power_watts(args.netlist.resolve(), liberty, args.clock_period_ns, work)
    except PowerError as error:
        sys.exit(f"logic_power: {error}")

    print(f"power_logic_mw = {watts * 1e3:.6g}")


if __name__ == "__main__":
    main()
