#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import blocks, measure, post


def main():
    parser = argparse.ArgumentParser(description="Spread of the unit cell currents")
    parser.add_argument("--cells", type=int, default=65, help="cells, unary ones first")
    parser.add_argument("--unary", type=int, default=63, help="unary cells")
    parser.add_argument("--least-sigma-pct", type=float, default=0.01,
                        help="smallest sigma that a sampled run may give")
    parser.add_argument("--file", default="unit_cells.txt", help="print of the currents in the run folder")
    args = parser.parse_args()

    names = [f"i(vd{cell})" for cell in range(args.cells)]
    values = measure.read_values(post.run_file(args.file), ("v(mm_switch)", *names), "cell current",
                                 only=True)
    cells = blocks.cell_statistics([values[name] for name in names], args.unary)
    post.figure("mean_ua", cells.mean * 1e6)
    post.figure("spread_pct", cells.spread_pct)
    for number, units in enumerate(cells.binary, start=1):
        post.figure(f"lsb{number}_units", units)

    # A sampled run whose cells all come out equal has lost its mismatch, so the sigma is
    # withheld there and the row fails on a missing figure rather than passing on zero.
    if values["v(mm_switch)"] > 0.5 and cells.sigma_pct < args.least_sigma_pct:
        raise post.PostError(
            f"mismatch is switched on but the unary cells are equal (sigma {cells.sigma_pct:.3g}%), "
            f"so sigma_pct is not printed"
        )
    post.figure("sigma_pct", cells.sigma_pct)


if __name__ == "__main__":
    post.run(main)
