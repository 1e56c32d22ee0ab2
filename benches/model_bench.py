#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from verso import codes, measure, model, model_deck, post
from verso.spice_run import SpiceRunError, run_deck, signoff_files
from verso.waves import WaveformError, read_wrdata

LSB_V = 0.78125e-3
LOAD_OHMS = 50.0
REFERENCE_V = 1.75              # cala level of the cell-current operating points
LEVEL_LIMIT_LSB = 0.1
SETTLED_SPAN = 1e-9
HALF_PERIOD = 5e-9               # settling point of the step row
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
def kick_run(folder, held, vdd):
    waves = read_wrdata(folder / f"core_kick_{held}.txt")
    final = read_print(folder / f"core_kick_final_{held}.txt", ("v(outp)", "v(outn)"))
    outp, outn = waves.column("v(outp)"), waves.column("v(outn)")
    launch = measure.falling_edges(waves.time, waves.column("v(gp32)"), vdd)[0]
    initial_p = measure.window_mean(waves.time, outp, launch - 2e-9, launch - 0.1e-9)
    initial_n = measure.window_mean(waves.time, outn, launch - 2e-9, launch - 0.1e-9)
    return waves.time, outp - outn, launch, (initial_p, initial_n), (final["v(outp)"], final["v(outn)"])


def kick_parameters(folder, vdd):
    """tau from the step from code 0 to 128, which ends where a common change of the cell currents
    leaves no trace, and the kick from the step from 128 to 255 less that step's own settling."""
    time, signal, launch, initial, final = kick_run(folder, 0, vdd)
    tau = model.fit_settling(time, signal, launch, initial[0] - initial[1], final[0] - final[1])
    settling = signal - (final[0] - final[1])

    kick_time, kick_signal, kick_launch, (initial_p, initial_n), (final_p, final_n) = kick_run(folder, 1, vdd)
    own = np.interp(kick_time - kick_launch + launch, time, settling, left=settling[0], right=0.0)
    move = FULL_UNITS * final_p - (HELD_UNITS * initial_p + CHARGE_UNITS * initial_n)
    kick = model.fit_kick(kick_time, kick_signal - own, kick_launch, final_p - final_n, move)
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


def block_parameters(folder, header, netlist, vdd, swing):
    """tau, the kick and the drain charge from the core's kick and charge runs in folder."""
    for name, outputs in (("core_kick", ("core_kick_1.txt", "core_kick_final_1.txt", "core_kick_0.txt",
                                         "core_kick_final_0.txt")),
                          ("core_charge", ("core_charge_plus.txt", "core_charge_minus.txt"))):
        (folder / name).mkdir(exist_ok=True)
        run_deck(ROOT / "benches" / f"{name}.sp", folder / name, header, netlist, outputs=outputs, name=name)
    tau, kick = kick_parameters(folder / "core_kick", vdd)
    return tau, kick, charge_parameters(folder / "core_charge", vdd, swing)


# TRANSISTOR RECORD
def settled(time, signal, edges, edge):
    """Mean over the last ns before the edge after the one that launched the level."""
    return measure.window_mean(time, signal, edges[edge + 1] - SETTLED_SPAN, edges[edge + 1])


def half_period(time, signal, edges, edge):
    """Mean over the ns centred half a period after the launching edge."""
    middle = edges[edge] + HALF_PERIOD
    return measure.window_mean(time, signal, middle - SETTLED_SPAN / 2, middle + SETTLED_SPAN / 2)


def record_codes(count):
    """The code that the drivers take at each falling edge of the model's sine run, from edge 0."""
    launched = [0] * count
    for code, edge in model_deck.BINARY_EDGES.items():
        launched[edge] = code
    first = model_deck.SAMPLE_EDGE - model_deck.LEAD_IN
    launched[first:] = codes.sine_codes(-model_deck.LEAD_IN, count - first)
    return launched


def main():
    parser = argparse.ArgumentParser(description="The model against the transistors on the cut-down sine")
    parser.add_argument("--swing", type=float, default=0.1, help="drain jump of the charge runs, V")
    args = parser.parse_args()

    folder = post.run_dir()
    vdd = post.supply_volts()
    header, netlist = signoff_files()

    # BLOCK RUNS
    tau, kick, charge = block_parameters(folder, header, netlist, vdd, args.swing)

    # TRANSISTOR SINE
    model_deck.simulate(folder, header, netlist)
    cells = model_deck.read_cell_currents(folder / model_deck.CURRENTS)
    waves = read_wrdata(folder / model_deck.WAVES)
    time = waves.time
    signal = waves.column("v(outp)") - waves.column("v(outn)")
    edges = measure.falling_edges(time, waves.column("v(clk)"), vdd)
    first = model_deck.SAMPLE_EDGE
    last = first + model_deck.SAMPLES
    if len(edges) < last + 1:
        raise post.PostError(f"the record holds {len(edges)} falling clk edges, {last + 1} are needed")
    launched = record_codes(last + 1)
    start, period = measure.record_window(edges, first, 0.0, model_deck.SAMPLES)

    # PARAMETERS
    unary = np.array(cells.unary)
    level = {code: settled(time, signal, edges, edge) for code, edge in model_deck.BINARY_EDGES.items()}
    binary = np.array([level[0] - level[1], level[0] - level[2]]) / (2 * LOAD_OHMS)
    mean_all = 0.5 * (cells.all_low + cells.all_high)
    g_rel = cells.conductance / mean_all
    output = model.Output(r_load=LOAD_OHMS, vdda=vdd, v_ref=REFERENCE_V, g_rel=g_rel, tau=tau)

    post.figure("unit_ua", np.mean(unary) * 1e6)
    post.figure("unit_sigma_pct", np.std(unary, ddof=1) / np.mean(unary) * 100)
    post.figure("lsb1_units", binary[0] / np.mean(unary))
    post.figure("lsb2_units", binary[1] / np.mean(unary))
    post.figure("g_out_pct_per_v", g_rel * 100)
    post.figure("tau_ns", output.tau * 1e9)
    post.figure("kick_slow_ppm", kick.k_slow * 1e6)
    post.figure("kick_slow_ns", kick.tau_slow * 1e9)
    post.figure("kick_fast_ppm", kick.k_fast * 1e6)
    post.figure("kick_fast_ns", kick.tau_fast * 1e9)
    post.figure("charge_near_ff", charge.near * 1e15)
    post.figure("charge_far_ff", charge.far * 1e15)

    # MODEL
    model_time, model_signal = model.held_output(launched, edges[:last + 1], unary, binary, output, kick, charge)
    pairs = [(settled(model_time, model_signal, edges, edge), settled(time, signal, edges, edge))
             for edge in range(first, last)]
    worst = max(abs(a - b) for a, b in pairs) / LSB_V
    post.figure("level_error_lsb", worst)
    midway = max(abs(half_period(model_time, model_signal, edges, edge) - half_period(time, signal, edges, edge))
                 for edge in range(first, last)) / LSB_V
    post.figure("half_period_error_lsb", midway)

    # SPECTRA
    held = launched[first:]
    figures = {}
    for name, (t, v) in (("transistor", (time, signal)), ("model", (model_time, model_signal))):
        spectrum = measure.sfdr(t, v, start, period)
        left = measure.residual(t, v, edges[first:last + 1], held, start, period)
        figures[name] = spectrum.sfdr_db, left.largest_db
        post.figure(f"sfdr_{name}_dbc", spectrum.sfdr_db)
        post.figure(f"residual_{name}_dbc", left.largest_db)
        post.figure(f"residual_{name}_bin", left.largest_bin)
        post.figure(f"residual_{name}_rms_lsb", left.rms / LSB_V)
    post.figure("sfdr_gap_db", abs(figures["model"][0] - figures["transistor"][0]))
    post.figure("residual_gap_db", abs(figures["model"][1] - figures["transistor"][1]))
    post.note("sfdr_gap_db compares figures that sit on the quantization floor of the 64 codes at tt")

    # The spectra are printed first, so a failed level check still shows both records' figures.
    if worst > LEVEL_LIMIT_LSB:
        raise post.PostError(
            f"the model's settled levels differ from the record's by up to {worst:.3g} LSB, more than "
            f"{LEVEL_LIMIT_LSB:g} LSB, so the two do not hold the same array"
        )


if __name__ == "__main__":
    try:
        post.run(main)
    except (SpiceRunError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
