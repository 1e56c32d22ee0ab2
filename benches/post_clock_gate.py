#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import post, pulses
from verso.waves import read_wrdata


def main():
    parser = argparse.ArgumentParser(description="ck pulses of the clock gate bench")
    parser.add_argument("--waves", default="clock_gate.txt", help="wrdata file in the run folder")
    args = parser.parse_args()

    volts = post.supply_volts()
    waves = read_wrdata(post.run_file(args.waves))
    result = pulses.gated_clock(waves.time, waves.column("v(clk)"), waves.column("v(clk_en)"),
                                waves.column("v(ck)"), volts)
    post.figure("ck_min_pulse_ns", result.min_pulse * 1e9)
    post.figure("ck_pulses", result.pulses)
    post.figure("ck_gated_periods", result.gated)
    if not result.delays:
        raise post.PostError("no ck pulse rises between the first and last rising clk edge")
    post.figure("ck_delay_ns", 1e9 * sum(result.delays) / len(result.delays))
    post.figure("ck_delay_spread_ns", 1e9 * (max(result.delays) - min(result.delays)))
    for fault in result.faults:
        post.note(fault)
    post.figure("ck_faults", len(result.faults))


if __name__ == "__main__":
    post.run(main)
