#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import blocks, measure, post
from verso.waves import read_wrdata

TOTAL = "onoise_total"
CAL_LOAD = ("onoise_total_r.xcomp.xra.x0.rbody", "onoise_total_r.xcomp.xrb.x0.rbody")
PAIR = ("onoise_total.m.xcomp.xpm1.msky130_fd_pr__nfet_01v8",
        "onoise_total.m.xcomp.xpm2.msky130_fd_pr__nfet_01v8")


def phasor(waves, node):
    return waves.column(f"real({node})") + 1j * waves.column(f"imag({node})")


def main():
    parser = argparse.ArgumentParser(description="Input-referred noise of the comparator front end")
    parser.add_argument("--least-cal-load-pct", type=float, default=1.0,
                        help="smallest share of the cal loads in the output noise power")
    parser.add_argument("--ac", default="noise_ac.txt", help="ac sweep in the run folder")
    parser.add_argument("--totals", default="noise_totals.txt",
                        help="print of the noise2 plot in the run folder")
    args = parser.parse_args()

    # GAIN
    # Only cala is driven, and the gain is taken on the difference of the two lines.
    sweep = read_wrdata(post.run_file(args.ac), scale="frequency")
    line = phasor(sweep, "v(calb)") - phasor(sweep, "v(cala)")
    output = phasor(sweep, "v(xcomp.prep)") - phasor(sweep, "v(xcomp.pren)")
    gain = blocks.low_frequency_gain(line, output)
    post.figure("bw_hz", blocks.corner_frequency(sweep.scale, abs(output / line)))
    post.figure("gain", gain)

    # NOISE
    # The latch samples the whole output noise, so it is referred to the input by the
    # low-frequency gain.
    totals = measure.read_values(post.run_file(args.totals), (TOTAL, *CAL_LOAD, *PAIR), "noise total")
    noise = blocks.noise_shares(totals[TOTAL], gain, [totals[name] for name in CAL_LOAD],
                                [totals[name] for name in PAIR])
    post.figure("output_uv", noise.output * 1e6)
    post.figure("cal_load_pct", noise.cal_load_pct)
    post.figure("pair_pct", noise.pair_pct)

    # The poly loads must show up as noise sources, or the figure is meaningless.
    if noise.cal_load_pct < args.least_cal_load_pct:
        raise post.PostError(
            f"the cal_load resistors make {noise.cal_load_pct:.3g}% of the output noise, less than "
            f"{args.least_cal_load_pct:g}%, so they are silent in .noise and input_uv is not printed"
        )
    post.note("input_uv is a .noise estimate: ngspice devices are silent in transient and it has "
              "no periodic noise analysis")
    post.figure("input_uv", noise.input * 1e6)


if __name__ == "__main__":
    post.run(main)
