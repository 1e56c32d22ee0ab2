#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import blocks, measure, post
from verso.waves import read_wrdata

TOTAL = "onoise_total"


def phasor(waves, node):
    return waves.column(f"real({node})") + 1j * waves.column(f"imag({node})")


def main():
    parser = argparse.ArgumentParser(description="Input-referred noise of the comparator front end")
    parser.add_argument("--least-cal-load-pct", type=float, default=1.0,
                        help="smallest share of the cal loads in the comparator's output noise power")
    parser.add_argument("--ac", default="noise_ac.txt", help="ac sweep in the run folder")
    parser.add_argument("--totals", default="noise_totals.txt",
                        help="print of the noise2 plot in the run folder")
    parser.add_argument("--netlist", default="cells.spice",
                        help="netlist of the simulated cells, which names the cal loads and the pair")
    parser.add_argument("--comparator", default="xcomp", help="instance of the comparator in the deck")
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
    # low-frequency gain. input_uv is the comparator's own devices, and input_total_uv adds the two
    # cells, bias_gen and the deck's resistors, which a pair test sees.
    netlist = post.run_file(args.netlist)
    if not netlist.is_file():
        raise post.PostError(f"{netlist}: no netlist to name the noise sources")
    cal_load, pair = blocks.comparator_noise_sources(netlist.read_text())
    totals = measure.read_values(post.run_file(args.totals), (TOTAL, *cal_load, *pair), "noise total")
    powers = blocks.noise_by_block(measure.read_all_values(post.run_file(args.totals), "noise total"))
    if args.comparator not in powers:
        raise post.PostError(f"the noise totals hold no device of {args.comparator}")
    alone = blocks.noise_shares(powers[args.comparator] ** 0.5, gain, [totals[name] for name in cal_load],
                                [totals[name] for name in pair])
    post.figure("output_uv", totals[TOTAL] * 1e6)
    post.figure("cal_load_pct", alone.cal_load_pct)
    post.figure("pair_pct", alone.pair_pct)

    # The poly loads must show up as noise sources, or the figure is meaningless.
    if alone.cal_load_pct < args.least_cal_load_pct:
        raise post.PostError(
            f"the cal_load resistors make {alone.cal_load_pct:.3g}% of the comparator's output noise, less "
            f"than {args.least_cal_load_pct:g}%, so they are silent in .noise and input_uv is not printed"
        )
    post.note("input_uv and input_total_uv are .noise estimates from 1 kHz to 1 GHz: ngspice devices are "
              "silent in transient and it has no periodic noise analysis")
    post.figure("input_uv", alone.input * 1e6)
    post.figure("input_cells_uv", (totals[TOTAL] ** 2 - powers[args.comparator]) ** 0.5 / gain * 1e6)
    post.figure("input_total_uv", totals[TOTAL] / gain * 1e6)

if __name__ == "__main__":
    post.run(main)
