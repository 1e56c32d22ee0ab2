#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import codes, measure, post

PERIODS = 64
POINTS = 16


def main():
    parser = argparse.ArgumentParser(description="SFDR and power of the sine bench's run")
    parser.add_argument("--launch", type=int, required=True,
                        help="index of the falling clk edge that launches the first sample, from 0")
    parser.add_argument("--offset-ns", type=float, default=0.0,
                        help="start of the record after the launching edge")
    parser.add_argument("--cycles", type=int, default=7, help="carrier bin")
    parser.add_argument("--waves", default="sine.txt", help="wrdata file in the run folder")
    parser.add_argument("--supplies", default="vdda,vddd,viref",
                        help="supply sources, comma separated")
    parser.add_argument("--vcd", default="logic_ports.vcd", help="the logic's VCD in the run folder")
    parser.add_argument("--lsb-mv", type=float, default=0.78125,
                        help="differential output step of one code")
    args = parser.parse_args()

    volts = post.supply_volts()
    waves, signal, edges = post.output_record(args.waves, volts)
    time = waves.time
    start, period = measure.record_window(edges, args.launch, args.offset_ns * 1e-9, PERIODS)
    stop = start + PERIODS * period

    # SPECTRUM
    spectrum = measure.sfdr(time, signal, start, period, PERIODS, POINTS, args.cycles)
    post.figure("sfdr_dbc", spectrum.sfdr_db)
    post.figure("carrier_mv", spectrum.carrier_amplitude * 1e3)
    post.figure("spur_mhz", spectrum.spur_frequency * 1e-6)

    # RESIDUAL
    # Code n of the sine is launched at falling edge launch + n.
    launched = edges[args.launch:]
    held = codes.sine_codes(0, len(launched))
    left = measure.residual(time, signal, launched, held, start, period, PERIODS, args.cycles)
    post.figure("residual_dbc", left.largest_db)
    post.figure("residual_bin", left.largest_bin)
    post.figure("residual_rms_lsb", left.rms / (args.lsb_mv * 1e-3))
    post.note(f"the hold is matched with {left.gain * 1e3:.6g} mV a code and a delay of "
              f"{left.delay * 1e9:.6g} ns")

    # SUPPLY POWER
    names = [name.strip() for name in args.supplies.split(",") if name.strip()]
    if not names:
        raise post.PostError("no supply sources named")
    currents = {name: waves.column(f"i({name})") for name in names}
    powers = measure.supply_power(time, currents, volts, start, stop)
    for name, watts in powers.items():
        post.figure(f"power_{name}_mw", watts * 1e3)
    analog = sum(powers.values()) * 1e3
    post.figure("power_analog_mw", analog)

    # LOGIC POWER
    logic = measure.logic_power_mw(post.run_file(args.vcd), start, stop)
    post.figure("power_logic_mw", logic)
    post.note("power_logic_mw is an estimate from the synthesised netlist with this run's activity")
    post.figure("power_mw", analog + logic)


if __name__ == "__main__":
    post.run(main)
