#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import measure, post


def main():
    parser = argparse.ArgumentParser(description="Settling of the step bench's run")
    parser.add_argument("--up", type=int, required=True,
                        help="index of the falling clk edge that launches the up step, from 0")
    parser.add_argument("--down", type=int, required=True,
                        help="index of the falling clk edge that launches the down step")
    parser.add_argument("--band-mv", type=float, default=0.39, help="half-width of the band")
    parser.add_argument("--drains", default="v(xdut.d5),v(xdut.d63)",
                        help="drains of switching cells, comma separated")
    parser.add_argument("--drain-from-ns", type=post.nanoseconds, default=60e-9,
                        help="start of the drain window, which runs to the end of the record")
    parser.add_argument("--waves", default="step.txt", help="wrdata file in the run folder")
    args = parser.parse_args()

    volts = post.supply_volts()
    waves, signal, edges = post.output_record(args.waves, volts)
    time = waves.time
    band = args.band_mv * 1e-3

    up = measure.step_response(time, signal, edges, args.up, band)
    down = measure.step_response(time, signal, edges, args.down, band)
    post.settling_figures(up.settling, down.settling,
                          measure.worst_settling(up.settling, down.settling),
                          args.band_mv, "one period", "launch", "the period")
    post.figure("excursion_mv", max(up.excursion, down.excursion) * 1e3)
    post.figure("step_mv", (up.final - up.initial) * 1e3)
    post.figure("edge_ns", measure.output_edge(time, signal, up) * 1e9)

    # DRAIN HEADROOM
    names = [name.strip() for name in args.drains.split(",") if name.strip()]
    drains = {name: waves.column(name) for name in names}
    name, lowest = measure.lowest(time, drains, args.drain_from_ns, float(time[-1]))
    post.figure("drain_min_v", lowest)
    post.note(f"the lowest drain is {name}")


if __name__ == "__main__":
    post.run(main)
