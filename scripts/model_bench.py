#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from verso import measure, model, post
from verso.spice_run import SpiceError, run_deck
from verso.waves import WaveformError, read_wrdata

LSB_V = 0.78125e-3
LOAD_OHMS = 50.0
CHARGE_UNITS = 31.75            # cells 32 to 64 of the charge and kick steps, in units
HELD_UNITS = 32.0               # cells 0 to 31, on outp throughout the kick step
FULL_UNITS = 63.75


def read_print(path, names):
    """Values of an ngspice print of 'name = value' lines."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise post.PostError(f"cannot read {path}: {error}") from None
    for line in lines:
        if "=" not in line:
            continue
        name, _, text = line.partition("=")
        try:
            values[name.strip()] = float(text)
        except ValueError:
            raise post.PostError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise post.PostError(f"{path} has no {missing[0]}")
    return values


# SETTLING AND KICK
def kick_parameters(folder, vdd):
    waves = read_wrdata(folder / "core_kick.txt")
    time = waves.time
    outp, outn = waves.column("v(outp)"), waves.column("v(outn)")
    signal = outp - outn
    final = read_print(folder / "core_kick_final.txt", ("v(outp)", "v(outn)"))
    # The kick is fitted up to 2 ns before the gates step back.
    launch = measure.falling_edges(time, waves.column("v(gp32)"), vdd)[0]
    release = measure.rising_edges(time, waves.column("v(gp32)"), vdd)[0] - 2e-9
    before = (time > launch - 2e-9) & (time < launch - 0.1e-9)
    initial_p, initial_n = np.mean(outp[before]), np.mean(outn[before])
    final_p, final_n = final["v(outp)"], final["v(outn)"]

    tau = model.fit_settling(time, signal, launch, initial_p - initial_n, final_p - final_n)
    move = FULL_UNITS * final_p - (HELD_UNITS * initial_p + CHARGE_UNITS * initial_n)
    kick = model.fit_kick(time, signal, launch, final_p - final_n, move, stop=release)
    return tau, kick


# DRAIN CHARGE
def charge_parameters(folder, vdd, swing):
    charges = {}
    for name, run in (("plus", "tran1"), ("minus", "tran2")):
        waves = read_wrdata(folder / f"core_charge_{name}.txt")
        launch = measure.falling_edges(waves.time, waves.column(f"{run}.v(gp32)"), vdd)[0]
        for side in ("vop", "von"):
            charges[name, side] = model.step_charge(waves.time, waves.column(f"{run}.i({side})"), launch)
    near = model.fit_drain_charge(charges["plus", "vop"], charges["minus", "vop"], swing, CHARGE_UNITS)
    far = model.fit_drain_charge(charges["plus", "von"], charges["minus", "von"], swing, CHARGE_UNITS)
    return model.DrainCharge(near, far)


def main():
    parser = argparse.ArgumentParser(description="The model against the transistors on the cut-down sine")
    parser.add_argument("--swing", type=float, default=0.1, help="drain jump of the charge runs, V")
    args = parser.parse_args()

    folder = post.run_dir()
    vdd = post.supply_volts()

    # BLOCK RUNS
    run_deck(ROOT / "benches/core_kick.sp", folder / "core_kick", outputs=["core_kick.txt", "core_kick_final.txt"])
    run_deck(ROOT / "benches/core_charge.sp", folder / "core_charge",
             outputs=["core_charge_plus.txt", "core_charge_minus.txt"])
    tau, kick = kick_parameters(folder / "core_kick", vdd)
    charge = charge_parameters(folder / "core_charge", vdd, args.swing)
    post.figure("tau_ns", tau * 1e9)
    post.figure("kick_slow_ppm", kick.k_slow * 1e6)
    post.figure("kick_slow_ns", kick.tau_slow * 1e9)
    post.figure("kick_fast_ppm", kick.k_fast * 1e6)
    post.figure("kick_fast_ns", kick.tau_fast * 1e9)
    post.figure("charge_near_ff", charge.near * 1e15)
    post.figure("charge_far_ff", charge.far * 1e15)


if __name__ == "__main__":
    try:
        post.run(main)
    except (SpiceError, model.ModelError, WaveformError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
