#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model_bench import FULL_UNITS, HALF_PERIOD, LOAD_OHMS, LSB_V, block_parameters, read_print
from verso import measure, model, post
from verso.spice_run import SpiceRunError, run_deck, signoff_files
from verso.waves import read_wrdata

STEP_CODES = (0, 255, 0)
STEP_WAVES = "model_step.txt"


def full_scale_model(final_outp, final_outn, vdd, tau):
    """Cells and output of the model, scaled to the full-scale level of the kick run's operating point.

    At codes 0 and 255 every cell sits on the same output, so every drain is at the same level in
    both states and the output conductance changes only the total, which the operating point holds.
    """
    total = (final_outn - final_outp) / LOAD_OHMS
    if total <= 0:
        raise post.PostError(f"the full-scale operating point draws {total:g} A from outp")
    unit = total / FULL_UNITS
    unary = np.full(model.UNARY_CELLS, unit)
    binary = np.array([unit / 4, unit / 2])
    output = model.Output(r_load=LOAD_OHMS, vdda=vdd, v_ref=final_outp, g_rel=0.0, tau=tau)
    return unary, binary, output


def main():
    parser = argparse.ArgumentParser(description="The model's full-scale step against the transistor step of the core")
    parser.add_argument("--swing", type=float, default=0.1, help="drain jump of the charge runs, V")
    args = parser.parse_args()

    folder = post.run_dir()
    vdd = post.supply_volts()
    header, netlist = signoff_files()

    # BLOCK RUNS
    tau, kick, charge = block_parameters(folder, header, netlist, vdd, args.swing)
    final = read_print(folder / "core_kick" / "core_kick_final_1.txt", ("v(outp)", "v(outn)"))
    unary, binary, output = full_scale_model(final["v(outp)"], final["v(outn)"], vdd, tau)

    # TRANSISTOR STEP
    (folder / "model_step").mkdir(exist_ok=True)
    run_deck(ROOT / "benches" / "model_step.sp", folder / "model_step", header, netlist,
             outputs=(STEP_WAVES,), name="model_step")
    waves = read_wrdata(folder / "model_step" / STEP_WAVES)
    time = waves.time
    signal = waves.column("v(outp)") - waves.column("v(outn)")
    up = measure.falling_edges(time, waves.column("v(gp32)"), vdd)[0]
    down = measure.falling_edges(time, waves.column("v(gn32)"), vdd)[0]

    # MODEL
    launches = [time[0], up, down]
    model_time, model_signal = model.held_output(list(STEP_CODES), launches, unary, binary, output, kick, charge)

    post.figure("tau_ns", tau * 1e9)
    post.figure("full_scale_mv", (final["v(outn)"] - final["v(outp)"]) * 1e3)
    errors = measure.level_differences((model_time, model_signal), (time, signal), (up, down), HALF_PERIOD)
    post.figure("step_up_error_lsb", abs(errors[0]) / LSB_V)
    post.figure("step_down_error_lsb", abs(errors[1]) / LSB_V)
    post.figure("step_error_lsb", max(abs(error) for error in errors) / LSB_V)
    settled = measure.level_differences((model_time, model_signal), (time, signal), (down, time[-1]), -1e-9)
    post.figure("settled_error_lsb", max(abs(error) for error in settled) / LSB_V)


if __name__ == "__main__":
    try:
        post.run(main)
    except (SpiceRunError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
