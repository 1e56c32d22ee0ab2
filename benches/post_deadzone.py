#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import measure, post


def main():
    parser = argparse.ArgumentParser(description="Dead-zone half-width of the deadzone bench's run")
    parser.add_argument("--file", default="deadzone.txt", help="flip points in the run folder")
    parser.add_argument("--pair-pct", type=float, default=0.5, help="difference of the pair that may tie")
    parser.add_argument("--unit-ua", type=float, default=31.25, help="unit cell current")
    parser.add_argument("--cal-load-kohm", type=float, default=10, help="nominal cal load")
    args = parser.parse_args()

    halfwidth = measure.deadzone_halfwidth(post.run_file(args.file))
    post.figure("halfwidth_mv", halfwidth)

    # TIE OF A PAIR
    pair = measure.pair_signal_mv(args.pair_pct, args.unit_ua, args.cal_load_kohm)
    post.figure("ties_half_percent", measure.ties_pair(halfwidth, pair))


if __name__ == "__main__":
    post.run(main)
