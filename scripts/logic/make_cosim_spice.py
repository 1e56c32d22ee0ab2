#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WRAPPER = ROOT / "rtl" / "verso_steer_cosim.sv"
DEFAULT_OUTPUT = ROOT / "benches" / "logic_cosim.spice"

LOGIC_VVP = "$ROOT/build/rtl/verso_steer_cosim.vvp"
CODE_LIBRARY = "$ROOT/build/rtl/code_source.so"

# Wrapper port slices and the subcircuit bus they feed, with the bit offset.
SLICES = {
    "on_0": ("on", 0),
    "on_1": ("on", 32),
    "on_2": ("on", 64),
    "sel_a_0": ("sa", 0),
    "sel_a_1": ("sa", 32),
    "sel_b_0": ("sb", 0),
    "sel_b_1": ("sb", 32),
}

PORT = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*[,)]?")

INPUT_CAPACITANCE = "5f"        # one kit cell input and its wire
OUTPUT_RESISTANCE = 200         # drive of a small kit buffer
BRIDGE_EDGE = "0.2n"
BRIDGE_DELAY = "1e-12"
CODE_DELAY = "0.3n"


class PortError(Exception):
    pass


def wrapper_ports(text):
    """(direction, [spice node names, first vector element first]) in port order."""
    ports = []
    for line in text.splitlines():
        match = PORT.match(line)
        if not match:
            continue
        direction, high, low, name = match.groups()
        base, offset = SLICES.get(name, (name, 0))
        if high is None:
            nodes = [f"{base}{offset}" if name in SLICES else name]
        else:
            high, low = int(high), int(low)
            if low != 0 or high > 31:
                raise PortError(f"port {name} [{high}:{low}] cannot pass the d_cosim shim")
            # d_cosim hands a bus over most significant bit first.
            nodes = [f"{base}{offset + bit}" for bit in range(high, -1, -1)]
        ports.append((direction, nodes))
    if not ports:
        raise PortError("no ports found in the wrapper")
    return ports


def wrap(words, first):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > 100:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}"
    lines.append(line)
    return "\n".join(lines)


def vector(tokens):
    return ["[" + tokens[0]] + tokens[1:-1] + [tokens[-1] + "]"] if len(tokens) > 1 else ["[" + tokens[0] + "]"]


def digital(nodes):
    return vector([f"d_{node}" for node in nodes])


def logic_subckt(ports):
    inputs = [node for direction, nodes in ports if direction == "input" for node in nodes]
    outputs = [node for direction, nodes in ports if direction == "output" for node in nodes]

    expected = (["clk", "rst_n"] + [f"code{b}" for b in range(8)] + ["cal_start", "test_go"]
                + [f"test_a{b}" for b in range(6)] + [f"test_b{b}" for b in range(6)] + ["q"])
    if sorted(inputs) != sorted(expected):
        raise PortError("wrapper inputs differ from the controller's")
    outputs_expected = ([f"on{b}" for b in range(65)] + [f"sa{b}" for b in range(63)]
                        + [f"sb{b}" for b in range(63)]
                        + ["clk_en", "comp_clk", "cal_busy", "test_done", "test_first", "test_second"])
    if sorted(outputs) != sorted(outputs_expected):
        raise PortError("wrapper outputs differ from the controller's")

    pins = expected + outputs_expected + ["vddd", "vss"]
    lines = [wrap(pins, ".subckt logic_cosim") + "\n+ tdelay=0.3n", ""]

    lines.append("* INPUT BRIDGES")
    # One bridge a bit: a %vd vector of a hundred or more entries crashes the ngspice parser.
    for node in inputs:
        lines.append(f"ain_{node} [%vd({node} vss)] [d_{node}] logic_in")
    lines.append(f".model logic_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
                 f" rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}")
    for node in expected:
        lines.append(f"cin_{node} {node} vss {INPUT_CAPACITANCE}")
    lines.append("")

    lines.append("* LOGIC")
    lines.append("* tdelay runs from the clk threshold crossing to the start of each output ramp.")
    lines.append(wrap(digital(inputs) + digital(outputs) + ["logic_rtl"], "alogic"))
    lines.append(f'.model logic_rtl d_cosim simulation="ivlng" sim_args=["{LOGIC_VVP}"]'
                 " delay={tdelay} irreversible=1")
    lines.append("")

    lines.append("* OUTPUT BRIDGES")
    for node in outputs_expected:
        lines.append(f"aout_{node} [d_{node}] [%vd(x_{node} vss)] logic_out")
    lines.append(f".model logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
                 f" t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}")
    for node in outputs_expected:
        lines.append(f"rout_{node} x_{node} {node} {OUTPUT_RESISTANCE}")
    lines.append(".ends logic_cosim")
    return "\n".join(lines)


def code_subckt():
    codes = [f"code{b}" for b in range(8)]
    msb_first = codes[::-1]
    lines = [wrap(["clk"] + codes + ["vddd", "vss"], ".subckt code_source") + "\n+ pattern=0", ""]
    lines.append("* PATTERN SELECT")
    lines.append("* vss is read against a threshold that the parameter moves, so pattern 0 gives")
    lines.append("* a digital 0 (sine) and pattern 1 a digital 1 (step).")
    lines.append("apattern [%vd(vss 0)] [d_pattern] code_select")
    lines.append(".model code_select adc_bridge in_low={0.5-pattern} in_high={0.5-pattern}"
                 f" rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}")
    lines.append("")
    lines.append("* CLOCK")
    lines.append("ain_clk [%vd(clk vss)] [d_clk] code_clk")
    lines.append(f".model code_clk adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
                 f" rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}")
    lines.append("cin_clk clk vss " + INPUT_CAPACITANCE)
    lines.append("")
    lines.append("* SOURCE")
    lines.append("* Verilator runs this model: the Icarus runtime serves one d_cosim instance a process.")
    lines.append(wrap(digital(["clk", "pattern"]) + digital(msb_first) + ["code_rtl"], "acode"))
    lines.append(f'.model code_rtl d_cosim simulation="{CODE_LIBRARY}" delay={CODE_DELAY} irreversible=2')
    lines.append("")
    lines.append("* OUTPUT BRIDGES")
    for node in codes:
        lines.append(f"aout_{node} [d_{node}] [%vd(x_{node} vss)] code_out")
    lines.append(f".model code_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
                 f" t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}")
    for node in codes:
        lines.append(f"rout_{node} x_{node} {node} {OUTPUT_RESISTANCE}")
    lines.append(".ends code_source")
    return "\n".join(lines)


def render(wrapper_text):
    return "\n".join([
        "* Generated by scripts/logic/make_cosim_spice.py, do not edit.",
        "",
        logic_subckt(wrapper_ports(wrapper_text)),
        "",
        code_subckt(),
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description="Write the ngspice subcircuits of the logic and the code source.")
    parser.add_argument("--wrapper", type=Path, default=WRAPPER)
    parser.add_argument("--output", type=Path, default=DEFAULT_OUTPUT)
    args = parser.parse_args()
    try:
        text = render(args.wrapper.read_text())
    except (OSError, PortError) as error:
        sys.exit(f"make_cosim_spice: {error}")
    args.output.write_text(text)


if __name__ == "__main__":
    main()
