#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import blocks, measure, post
from verso.waves import read_wrdata


def main():
    parser = argparse.ArgumentParser(description="Delay, gate crossing and drain of the driver bench")
    parser.add_argument("--edge", type=int, default=1,
                        help="index of the falling clkin edge that launches the code, from 0")
    parser.add_argument("--window-ns", type=post.nanoseconds, nargs=2, default=(14e-9, 40e-9),
                        metavar=("START", "STOP"),
                        help="window of the gate crossings and the drain, after start-up")
    parser.add_argument("--crossings", type=int, default=2, help="gate crossings in the window")
    parser.add_argument("--waves", default="driver.txt", help="wrdata file in the run folder")
    parser.add_argument("--cal-load-kohm", type=float, default=10, help="the deck's load on cala")
    args = parser.parse_args()

    volts = post.supply_volts()
    waves = read_wrdata(post.run_file(args.waves))
    time = waves.time
    gate_p, gate_n = waves.column("v(gp0)"), waves.column("v(gn0)")

    # DELAY
    # The search starts at the rising clkin edge before the launch, so a gate that moves half a
    # period early gives a negative delay.
    clock = waves.column("v(clkin)")
    falls = measure.falling_edges(time, clock, volts)
    if args.edge >= len(falls):
        raise post.PostError(f"clkin has {len(falls)} falling edges, edge {args.edge} is needed")
    launch = float(falls[args.edge])
    rises = measure.rising_edges(time, clock, volts)
    earlier = rises[rises < launch]
    search = float(earlier[-1]) if earlier.size else float(time[0])
    delay = blocks.edge_delay(time, gate_p, volts / 2, -1, launch, search, name="gp0")
    post.figure("driver_delay_ns", delay * 1e9)

    # GATE CROSSING AND DRAIN
    start, stop = args.window_ns
    levels = blocks.gate_crossings(time, gate_p, gate_n, start, args.crossings)
    post.figure("crossing_v", max(levels))
    post.figure("drain_min_v", measure.window_min(time, waves.column("v(d0)"), start, stop))

    # CAL SWITCH LEAKAGE
    # The cell's cal switches stay off, so the mean drop across the load on cala is the leakage
    # of one off cal switch.
    drop = waves.column("v(vdda)") - waves.column("v(cala)")
    leakage = measure.window_mean(time, drop, start, stop) / (args.cal_load_kohm * 1e3)
    post.figure("cal_leak_na", leakage * 1e9)


if __name__ == "__main__":
    post.run(main)
