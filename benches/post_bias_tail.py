#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import measure, post

TAIL_CURRENT = "i(vtails)"
OPERATING_POINT = (TAIL_CURRENT, "v(ptail)", "v(vtail)", "v(cal)")


def main():
    parser = argparse.ArgumentParser(description="Current of the preamp tail copy on bias_gen's vtail")
    parser.add_argument("--op", default="bias_tail_op.txt", help="operating point in the run folder")
    args = parser.parse_args()

    point = measure.read_values(post.run_file(args.op), OPERATING_POINT, "operating point")
    # The tail's current leaves its source through vtails, so a current of the other sign or none
    # means a copy wired or probed the wrong way round.
    current = point[TAIL_CURRENT]
    if current <= 0:
        raise post.PostError(f"{TAIL_CURRENT} = {current:.4g} A does not flow out of the tail's source")
    post.figure("tail_ua", current * 1e6)
    post.figure("tail_vds_v", point["v(ptail)"])
    post.figure("pair_vgs_v", point["v(cal)"] - point["v(ptail)"])
    post.figure("vtail_v", point["v(vtail)"])


if __name__ == "__main__":
    post.run(main)
