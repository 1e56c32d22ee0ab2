#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import measure, post
from verso.waves import read_wrdata


def main():
    parser = argparse.ArgumentParser(description="Overshoot of the bias bench's reference step")
    parser.add_argument("--step-ns", type=post.nanoseconds, default=200e-9,
                        help="time of the reference step")
    parser.add_argument("--before-ns", type=post.nanoseconds, nargs=2, default=(150e-9, 199e-9),
                        metavar=("START", "STOP"), help="window of the settled value before it")
    parser.add_argument("--final-ns", type=post.nanoseconds, default=100e-9,
                        help="span at the end of the run that gives the final value")
    parser.add_argument("--least-step-mv", type=float, default=1.0,
                        help="smallest change of the settled value that counts as a step")
    parser.add_argument("--waves", default="bias.txt", help="wrdata file in the run folder")
    args = parser.parse_args()

    waves = read_wrdata(post.run_file(args.waves))
    result = measure.step_overshoot(waves.time, waves.column("v(vbn)"), args.step_ns,
                                    args.before_ns, args.final_ns, args.least_step_mv * 1e-3)
    post.figure("overshoot_pct", result.overshoot_pct)
    post.figure("vbn_before_v", result.before)
    post.figure("vbn_after_v", result.after)


if __name__ == "__main__":
    post.run(main)
