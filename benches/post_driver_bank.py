#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import blocks, measure, post
from verso.waves import read_wrdata


def launches(time, clock, volts, first):
    """Falling ck edges from index first on, each with the rising edge before it and the next fall."""
    falls = measure.falling_edges(time, clock, volts)
    rises = measure.rising_edges(time, clock, volts)
    if first < 1 or first >= len(falls):
        raise post.PostError(f"ck has {len(falls)} falling edges, launches from edge {first} are needed")
    found = []
    for index in range(first, len(falls)):
        earlier = rises[rises < falls[index]]
        search = float(earlier[-1]) if earlier.size else float(time[0])
        stop = float(falls[index + 1]) if index + 1 < len(falls) else float(time[-1])
        found.append((float(falls[index - 1]), float(falls[index]), search, stop))
    return found


def column_edges(time, code_input, volts, edges):
    """(launch, search start, stop, rising) for every launch edge where the sampled code changes."""
    switches = []
    for before, launch, search, stop in edges:
        old = np.interp(before, time, code_input) > volts / 2
        new = np.interp(launch, time, code_input) > volts / 2
        if old != new:
            switches.append((launch, search, stop, bool(new)))
    return switches


def main():
    parser = argparse.ArgumentParser(description="Gate crossing and ck-to-gate delay over the columns of driver_bank")
    parser.add_argument("--waves", default="driver_bank.txt", help="wrdata file in the run folder")
    parser.add_argument("--columns", type=int, default=65, help="columns of the bank")
    parser.add_argument("--first-edge", type=int, default=1,
                        help="first falling ck edge whose launch is measured; the one before it sets the start code")
    args = parser.parse_args()

    volts = post.supply_volts()
    waves = read_wrdata(post.run_file(args.waves))
    time = waves.time
    edges = launches(time, waves.column("v(ck)"), volts, args.first_edge)
    start = edges[0][2]

    crossing, crossing_at = -np.inf, None
    delay, delay_at = -np.inf, None
    for column in range(args.columns):
        gate_p, gate_n = waves.column(f"v(gp{column})"), waves.column(f"v(gn{column})")
        switches = column_edges(time, waves.column(f"v(on{column})"), volts, edges)
        if {rising for *_, rising in switches} != {True, False}:
            raise post.PostError(f"column {column} does not switch both ways after ck edge {args.first_edge}")

        # GATE CROSSING
        levels = blocks.gate_crossings(time, gate_p, gate_n, start, len(switches))
        if max(levels) > crossing:
            crossing, crossing_at = float(max(levels)), column

        # CK TO GATE DELAY
        # A code that turns on makes gp fall and gn rise. Each gate must cross before the next
        # launch, so a missed edge fails rather than reading the following one.
        for launch, search, stop, rising in switches:
            for name, values, direction in ((f"gp{column}", gate_p, -1 if rising else 1),
                                            (f"gn{column}", gate_n, 1 if rising else -1)):
                moved = blocks.edge_delay(time, values, volts / 2, direction, launch, search, name=name)
                if launch + moved > stop:
                    raise post.PostError(f"{name} does not cross {volts / 2:.4g} V before the ck edge "
                                         f"after {launch * 1e9:.4f} ns")
                if moved > delay:
                    delay, delay_at = moved, f"{name} at the ck edge of {launch * 1e9:.3f} ns"

    post.figure("crossing_v", crossing)
    post.figure("ck_delay_ns", delay * 1e9)
    post.note(f"highest crossing in column {crossing_at}, longest delay on {delay_at}")


if __name__ == "__main__":
    post.run(main)
