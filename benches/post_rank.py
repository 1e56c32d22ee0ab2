#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import measure, post
from verso.waves import read_wrdata


def supply(waves):
    if "v(vdda)" in waves:
        return waves.column("v(vdda)")
    post.note("the record has no v(vdda), so the supply is SIGNOFF_VDD")
    return np.full_like(waves.time, post.supply_volts())


def main():
    parser = argparse.ArgumentParser(description="Figures of the rank bench's pair test")
    parser.add_argument("--select-ns", type=post.nanoseconds, default=65e-9,
                        help="select edge S, 13 ns after go_at of rank.sp; every window follows it")
    parser.add_argument("--period-ns", type=post.nanoseconds, default=10e-9, help="clk period")
    parser.add_argument("--straight-ns", type=post.nanoseconds, nargs=2, metavar=("START", "STOP"),
                        help="cal window with cell a on calA, also the selected output window "
                             "(default: the 30 ns ending 15 ns before the decision at "
                             "S + 128 cycles)")
    parser.add_argument("--swapped-ns", type=post.nanoseconds, nargs=2, metavar=("START", "STOP"),
                        help="cal window with cell a on calB (default: the 30 ns ending 15 ns "
                             "before the decision at S + 260 cycles)")
    parser.add_argument("--idle-ns", type=post.nanoseconds, nargs=2, metavar=("START", "STOP"),
                        help="output window before the select (default: S - 25 ns to S - 15 ns)")
    parser.add_argument("--decision-ns", type=post.nanoseconds,
                        help="time at which test_first, test_second and test_done are read "
                             "(default: 10 ns after test_done rises at S + 264 cycles)")
    parser.add_argument("--units", type=float, default=63.75,
                        help="units on the outputs before the select")
    parser.add_argument("--waves", default="rank.txt", help="wrdata file in the run folder")
    args = parser.parse_args()

    # TIMELINE OF THE PAIR TEST
    # The logic keeps the decisions at S + 128 and S + 260 cycles and raises test_done at S + 264.
    select, period = args.select_ns, args.period_ns

    def before_decision(cycles):
        return (select + cycles * period - 45e-9, select + cycles * period - 15e-9)

    def given(value, default):
        return default if value is None else value

    straight = given(args.straight_ns, before_decision(128))
    swapped = given(args.swapped_ns, before_decision(260))
    idle = given(args.idle_ns, (select - 25e-9, select - 15e-9))
    decision = given(args.decision_ns, select + 264 * period + 10e-9)

    waves = read_wrdata(post.run_file(args.waves))
    time = waves.time
    volts = supply(waves)

    # CURRENTS FROM THE CAL LINES
    pair = measure.pair_difference(time, volts, waves.column("v(xdut.cala)"), waves.column("v(xdut.calb)"),
                                   straight, swapped)
    post.figure("sink_diff_pct", pair.difference_pct)
    post.figure("cal_drop_mv", pair.drops[1] * 1e3)

    # OUTPUT CURRENT WHILE SELECTED
    post.figure("out_drop_units", measure.output_drop_units(
        time, volts, waves.column("v(outp)"), waves.column("v(outn)"), idle, straight,
        args.units))

    # DECISIONS
    vdd = float(np.interp(decision, time, volts))
    bits = {name: measure.logic_level(time, waves.column(f"v(test_{name})"), decision,
                                      vdd, name=f"test_{name}")
            for name in ("first", "second", "done")}
    for name, bit in bits.items():
        post.figure(name, bit)

    # VERDICTS
    tied, ranked = measure.pair_verdicts(bits["first"], bits["second"], bits["done"],
                                         pair.difference_pct)
    post.figure("tied", tied)
    post.figure("ranked_ok", ranked)


if __name__ == "__main__":
    post.run(main)
