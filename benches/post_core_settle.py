#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import measure, post, pulses
from verso.waves import read_wrdata


def main():
    parser = argparse.ArgumentParser(description="Settling of array_core after full-scale gate steps")
    parser.add_argument("--hold-ns", type=float, default=40.0, help="time each code is held")
    parser.add_argument("--window-ns", type=float, default=10.0,
                        help="window after the gate edge in which the last exit is sought")
    parser.add_argument("--band-mv", type=float, default=0.39, help="half-width of the band")
    parser.add_argument("--waves", default="core_settle.txt", help="wrdata file in the run folder")
    args = parser.parse_args()

    volts = post.supply_volts()
    waves = read_wrdata(post.run_file(args.waves))
    time = waves.time
    signal = waves.column("v(outp)") - waves.column("v(outn)")
    up_launch, down_launch = pulses.gate_launches(time, waves.column("v(gp0)"), waves.column("v(gn0)"),
                                                  volts)
    hold, window, band = args.hold_ns * 1e-9, args.window_ns * 1e-9, args.band_mv * 1e-3

    up = pulses.gate_step(time, signal, up_launch, hold, window, band)
    down = pulses.gate_step(time, signal, down_launch, hold, window, band)
    post.settling_figures(up.settling, down.settling,
                          measure.worst_settling(up.settling, down.settling),
                          args.band_mv, f"{args.window_ns:g} ns", "gate edge", "the window")
    post.figure("step_mv", (up.final - up.initial) * 1e3)


if __name__ == "__main__":
    post.run(main)
