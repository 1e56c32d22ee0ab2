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
    parser.add_argument("--straight-ns", type=post.nanoseconds, nargs=2, default=(1300e-9, 1330e-9),
                        metavar=("START", "STOP"),
                        help="cal window with cell a on calA, also the selected output window")
    parser.add_argument("--swapped-ns", type=post.nanoseconds, nargs=2, default=(2620e-9, 2650e-9),
                        metavar=("START", "STOP"), help="cal window with cell a on calB")
    parser.add_argument("--idle-ns", type=post.nanoseconds, nargs=2, default=(40e-9, 50e-9),
                        metavar=("START", "STOP"), help="output window before the select")
    parser.add_argument("--decision-ns", type=post.nanoseconds, default=2715e-9,
                        help="time at which test_first, test_second and test_done are read")
    parser.add_argument("--units", type=float, default=63.75,
                        help="units on the outputs before the select")
    parser.add_argument("--waves", default="rank.txt", help="wrdata file in the run folder")
    args = parser.parse_args()

    waves = read_wrdata(post.run_file(args.waves))
    time = waves.time
    volts = supply(waves)

    # CURRENTS FROM THE CAL LINES
    pair = measure.pair_difference(time, volts, waves.column("v(xdut.cala)"), waves.column("v(xdut.calb)"),
                                   args.straight_ns, args.swapped_ns)
    post.figure("sink_diff_pct", pair.difference_pct)
    post.figure("cal_drop_mv", pair.drops[1] * 1e3)

    # OUTPUT CURRENT WHILE SELECTED
    post.figure("out_drop_units", measure.output_drop_units(
        time, volts, waves.column("v(outp)"), waves.column("v(outn)"), args.idle_ns,
        args.straight_ns, args.units))

    # DECISIONS
    vdd = float(np.interp(args.decision_ns, time, volts))
    bits = {name: measure.logic_level(time, waves.column(f"v(test_{name})"), args.decision_ns,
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
