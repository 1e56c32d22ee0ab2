#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from verso import model, post
from verso.spice_run import SpiceRunError, run_deck, signoff_files

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$", re.MULTILINE)

# BLOCK RUNS
# Each run is a bench deck of its own and the figure that the model takes from its post script.
RUNS = (
    ("unit_mismatch", "benches/unit_mismatch.sp", "unit_cells.txt",
     "benches/post_unit_mismatch.py --file unit_cells.txt"),
    ("deadzone", "benches/deadzone.sp", "deadzone.txt", "benches/post_deadzone.py --file deadzone.txt"),
    ("noise", "benches/noise.sp", "noise_totals.txt",
     "benches/post_noise.py --ac noise_ac.txt --totals noise_totals.txt --netlist {netlist}"),
)

# The trim search steps the cal-line currents by 0.1 uA for each mV, so its half-width in mV is a
# current difference across this resistance. The noise is referred to the same lines.
CAL_OHMS = 10e3


def block_figures(name, deck, output, post_command, folder, header, netlist):
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    run_deck(ROOT / deck, run_folder, header, netlist, outputs=[output], name=name)
    environment = dict(os.environ, SIGNOFF_DIR=str(run_folder))
    post_command = post_command.format(netlist=Path(netlist).resolve())
    command = [sys.executable] + [str(ROOT / part) if part.endswith(".py") else part for part in post_command.split()]
    done = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)
    (run_folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise post.PostError(f"the {name} post script failed: {done.stderr.strip() or done.stdout.strip()}")
    figures = {}
    for key, text in FIGURE.findall(done.stdout):
        try:
            figures[key] = float(text)
        except ValueError:
            raise post.PostError(f"the {name} post script printed {key} = {text}") from None
    return figures


def need(figures, name, key):
    if key not in figures:
        raise post.PostError(f"the {name} run printed no {key}")
    return figures[key]


def main():
    parser = argparse.ArgumentParser(description="Calibrated INL of the model at this sample's unit sigma, "
                                                 "dead zone and comparator noise")
    parser.add_argument("--arrays", type=int, default=100)
    parser.add_argument("--seed", type=int, default=1, help="seed of the model's arrays")
    args = parser.parse_args()

    folder = post.run_dir()
    header, netlist = signoff_files()
    figures = {name: block_figures(name, deck, output, command, folder, header, netlist)
               for name, deck, output, command in RUNS}

    # PARAMETERS
    sigma_pct = need(figures["unit_mismatch"], "unit_mismatch", "sigma_pct")
    binary = (need(figures["unit_mismatch"], "unit_mismatch", "lsb1_units"),
              need(figures["unit_mismatch"], "unit_mismatch", "lsb2_units"))
    offset_mv = need(figures["deadzone"], "deadzone", "halfwidth_mv")
    noise_uv = need(figures["noise"], "noise", "input_total_uv")
    post.figure("sigma_pct", sigma_pct)
    post.figure("offset_mv", offset_mv)
    post.figure("noise_uv", noise_uv)
    post.note("noise_uv is the .noise estimate of the comparator with the two selected cells, since "
              "ngspice devices are silent in transient")

    # MODEL
    # The binary cells take the unit's sigma scaled by their source area: the 1-LSB cell's two
    # series devices hold 1.09 times a unit's area, the 2-LSB cell one half of a unit.
    sigma = sigma_pct / 100
    comparator = model.Comparator(r_cal=CAL_OHMS, offset_v=offset_mv * 1e-3, noise_v=noise_uv * 1e-6)
    result = model.calibration_statistics(sigma, comparator, binary_units=binary,
                                          binary_sigma=(sigma / 1.09 ** 0.5, sigma * 2 ** 0.5),
                                          arrays=args.arrays, seed=args.seed)
    post.figure("arrays", result.arrays)
    post.figure("comparisons", result.comparisons)
    post.figure("inl_raw_lsb", result.inl_raw_lsb)
    post.figure("inl_cal_lsb", result.inl_cal_lsb)
    post.note("inl_raw_lsb and inl_cal_lsb come from the model, fed by this sample's block runs")


if __name__ == "__main__":
    try:
        post.run(main)
    except (SpiceRunError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
