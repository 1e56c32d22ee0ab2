#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import blocks, measure, post
from verso.waves import read_wrdata

TAIL_CURRENT = "i(vssc)"
OPERATING_POINT = ("v(cala)", "v(calb)", "v(xcomp.prep)", "v(xcomp.pren)", "v(xcomp.ptail)",
                   TAIL_CURRENT, "v(q)")
TAIL_BRANCH = {"xmir_a": "nfet_01v8", "xmir_b": "nfet_01v8", "xmirc": "nfet_01v8", "xpd": "pfet_01v8_lvt",
               "xpo": "pfet_01v8_lvt", "xtail": "nfet_01v8"}


def phasor(waves, node):
    return waves.column(f"real({node})") + 1j * waves.column(f"imag({node})")


def main():
    parser = argparse.ArgumentParser(description="Operating point, gain, bandwidth and settling of the preamp")
    parser.add_argument("--step-ns", type=post.nanoseconds, default=20e-9, help="time of the trim step")
    parser.add_argument("--before-ns", type=post.nanoseconds, default=19e-9,
                        help="time of the level before the step")
    parser.add_argument("--final-ns", type=post.nanoseconds, nargs=2, default=(1200e-9, 1300e-9),
                        metavar=("START", "STOP"), help="window of the final level")
    parser.add_argument("--tolerance", type=float, default=1e-4,
                        help="settling band as a fraction of the step")
    parser.add_argument("--op", default="preamp_op.txt", help="operating point in the run folder")
    parser.add_argument("--branch", default="tail_branch_op.txt",
                        help="operating point of the copies of bias_gen's tail branch in the run folder")
    parser.add_argument("--ac", default="preamp_ac.txt", help="ac sweep in the run folder")
    parser.add_argument("--tran", default="preamp_tran.txt", help="trim step in the run folder")
    args = parser.parse_args()

    # OPERATING POINT
    point = measure.read_values(post.run_file(args.op), OPERATING_POINT, "operating point")
    common = (point["v(xcomp.prep)"] + point["v(xcomp.pren)"]) / 2
    post.figure("cal_v", point["v(cala)"])
    post.figure("pre_cm_v", common)
    post.figure("pair_vds_v", common - point["v(xcomp.ptail)"])
    post.figure("tail_vds_v", point["v(xcomp.ptail)"])
    # A latch between its states draws crowbar current through the same ground as the tail.
    vdd = post.supply_volts()
    if 0.1 * vdd < point["v(q)"] < 0.9 * vdd:
        raise post.PostError(f"q sits at {point['v(q)']:.3g} V, between the latch's states, so "
                             f"{TAIL_CURRENT} is not the tail current alone")
    post.figure("tail_ua", point[TAIL_CURRENT] * 1e6)

    # TAIL BRANCH
    # Extraction renames bias_gen's devices, so the deck reads each one on a copy held at its nets.
    copies = {name: f"@m.{name}_copy.msky130_fd_pr__{kind}" for name, kind in TAIL_BRANCH.items()}
    keys = [f"{copy}[{value}]" for copy in copies.values() for value in ("vds", "vdsat")]
    branch = measure.read_values(post.run_file(args.branch), keys, "tail branch operating point")
    margin, device = blocks.saturation_margin(
        {name: (branch[f"{copy}[vds]"], branch[f"{copy}[vdsat]"]) for name, copy in copies.items()})
    post.figure("tail_margin_mv", margin * 1e3)
    post.note(f"the smallest margin of the tail branch is that of {device}")

    # GAIN AND BANDWIDTH
    # The input is the difference of the cal lines, so the bandwidth of the lines themselves
    # is printed apart from the preamp's.
    sweep = read_wrdata(post.run_file(args.ac), scale="frequency")
    frequency = sweep.scale
    line = phasor(sweep, "v(calb)") - phasor(sweep, "v(cala)")
    output = phasor(sweep, "v(xcomp.prep)") - phasor(sweep, "v(xcomp.pren)")
    post.figure("gain", blocks.low_frequency_gain(line, output))
    post.figure("bw_hz", blocks.corner_frequency(frequency, abs(output / line)))
    post.figure("cal_bw_hz", blocks.corner_frequency(frequency, abs(line)))

    # SETTLING
    waves = read_wrdata(post.run_file(args.tran))
    steps = {
        "settle_ns": waves.column("v(xcomp.prep)") - waves.column("v(xcomp.pren)"),
        "cal_settle_ns": waves.column("v(calb)") - waves.column("v(cala)"),
    }
    for name, values in steps.items():
        settled = blocks.relative_settling(waves.time, values, args.step_ns, args.before_ns,
                                           args.final_ns, args.tolerance)
        post.figure(name, settled * 1e9)


if __name__ == "__main__":
    post.run(main)
