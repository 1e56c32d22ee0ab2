#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import blocks, measure, post
from verso.waves import read_wrdata


def bits(text):
    if not text or set(text) - {"0", "1"}:
        raise argparse.ArgumentTypeError(f"not a string of 0 and 1: {text!r}")
    return tuple(int(bit) for bit in text)


def main():
    parser = argparse.ArgumentParser(description="Decisions, delay and power of the comp_resolve bench")
    parser.add_argument("--expect", type=bits, default=(1, 1, 0, 0, 1, 1),
                        help="q expected after each evaluating clk edge, first edge first")
    parser.add_argument("--read-ns", type=post.nanoseconds, default=30e-9,
                        help="time after the evaluating edge at which the logic reads q")
    parser.add_argument("--dip-ns", type=post.nanoseconds, nargs=2, default=(150e-9, 990e-9),
                        metavar=("START", "STOP"), help="window of the winning latch node's dip")
    parser.add_argument("--power-ns", type=post.nanoseconds, nargs=2, default=(160e-9, 960e-9),
                        metavar=("START", "STOP"), help="window of the supply current")
    parser.add_argument("--cal-ua", type=float, default=62.5,
                        help="sum of the bench's cal-line current sources")
    parser.add_argument("--cal-ohms", type=float, default=10e6,
                        help="bench resistor from each cal line to ground")
    parser.add_argument("--waves", default="resolve.txt", help="wrdata file in the run folder")
    args = parser.parse_args()

    waves = read_wrdata(post.run_file(args.waves))
    time = waves.time
    volts = float(waves.column("v(vdda)")[0])
    q = waves.column("v(q)")
    edges = measure.rising_edges(time, waves.column("v(clk)"), volts)

    # DECISIONS
    decisions = blocks.comparator_decisions(time, q, volts, edges, args.expect, args.read_ns)
    for number in decisions.wrong:
        post.note(f"decision {number} reads {decisions.levels[number - 1]:.4g} V, "
                  f"{args.expect[number - 1]} expected")
    for number in decisions.unheld:
        post.note(f"q leaves its level before decision {number}, which repeats the one before")
    post.figure("decisions_ok", decisions.ok)

    # The winning node dips before it recovers, and must stay above the output buffer threshold.
    winner = np.maximum(waves.column("v(xcomp.xp)"), waves.column("v(xcomp.xn)"))
    post.figure("winner_dip_v", measure.window_min(time, winner, *args.dip_ns))

    # DELAYS
    delays = blocks.decision_delays(time, q, volts, edges, args.expect)
    post.figure("q_fall_ns", delays.fall * 1e9)
    post.figure("q_rise_ns", delays.rise * 1e9)
    post.figure("resolve_ns", delays.worst * 1e9)

    # POWER
    # The cal-line currents flow through cal_load from the same supply and belong to the array.
    power = blocks.comparator_power(time, waves.column("i(vddc)"), volts, waves.column("v(cala)"),
                                    waves.column("v(calb)"), args.power_ns, args.cal_ua * 1e-6,
                                    args.cal_ohms)
    post.figure("power_uw", power * 1e6)


if __name__ == "__main__":
    post.run(main)
