#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from verso import codes, measure, model
from verso.waves import read_wrdata

sys.path.insert(0, str(ROOT / "benches"))
from model_bench import read_print  # noqa: E402

PERIODS = 64
LSB_V = 0.78125e-3


def spectrum_plot(run, vdd, launch, output):
    waves = read_wrdata(run / "sine.txt")
    time = waves.time
    signal = waves.column("v(outp)") - waves.column("v(outn)")
    edges = measure.falling_edges(time, waves.column("v(clk)"), vdd)
    start, period = measure.record_window(edges, launch, 0.0, PERIODS)
    span = PERIODS * period
    bins = np.arange(1, PERIODS // 2)
    out = measure.fourier_bins(time, signal, start, span, bins)
    held = codes.sine_codes(0, len(edges) - launch)
    left = measure.residual(time, signal, edges[launch:], held, start, period)
    hold = measure.hold_bins(edges[launch:], held, start, span, bins)
    omega = 2 * np.pi * bins / span
    remainder = out - left.gain * np.exp(-1j * omega * left.delay) * hold
    remainder[6] = 0.0
    carrier = abs(out[6])
    frequency = bins / span * 1e-6

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.vlines(frequency, -130, 20 * np.log10(np.abs(out) / carrier), color="tab:blue", label="output")
    axis.plot(frequency, 20 * np.log10(np.maximum(np.abs(remainder), 1e-12) / carrier), "o", color="tab:red",
              markersize=3, label="residual")
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"10.9375 MHz at 100 MS/s, tt: SFDR {measure.sfdr(time, signal, start, period).sfdr_db:.1f} dBc, "
                   f"residual {left.largest_db:.1f} dBc", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def step_plot(run, vdd, output):
    waves = read_wrdata(run / "step.txt")
    time = waves.time
    signal = waves.column("v(outp)") - waves.column("v(outn)")
    edges = measure.falling_edges(time, waves.column("v(clk)"), vdd)
    launch = edges[6]
    figure, (axis, zoom) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=100)
    window = (time > edges[4]) & (time < edges[14])
    axis.plot((time[window] - launch) * 1e9, signal[window] * 1e3, color="tab:blue")
    for edge in edges[5:14]:
        axis.axvline((edge - launch) * 1e9, color="0.8", linewidth=0.5)
    axis.set_xlabel("time from the launching clk edge (ns)")
    axis.set_ylabel("v(outp) - v(outn) (mV)")
    axis.set_title("code 0 to 255 and back", fontsize=9)
    axis.grid(alpha=0.3)

    # Settled level from the last 10 ns before the step back
    settled = measure.window_mean(time, signal, edges[9], edges[10])
    near = (time > launch - 1e-9) & (time < launch + 8e-9)
    zoom.plot((time[near] - launch) * 1e9, (signal[near] - settled) * 1e3, color="tab:blue")
    for band in (-0.5, 0.5):
        zoom.axhline(band * LSB_V * 1e3, color="tab:red", linewidth=0.8)
    zoom.set_ylim(-2, 2)
    zoom.set_xlabel("time from the launching clk edge (ns)")
    zoom.set_ylabel("error from the settled level (mV)")
    zoom.set_title("code 0 to 255, 0.5 LSB band", fontsize=9)
    zoom.grid(alpha=0.3)
    figure.suptitle("full-scale step, tt, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def inl_plot(sigma, offset_v, noise_v, seed, output):
    rng = np.random.default_rng(seed)
    unary = model.draw_currents(31.25e-6, sigma, rng)
    binary = np.array([7.8125e-6, 15.625e-6])
    comparator = model.Comparator(r_cal=10e3, offset_v=offset_v, noise_v=noise_v)
    pos, _ = model.calibrate(unary, comparator, rng)
    before = model.inl_dnl(model.code_levels(unary, binary))[0]
    after = model.inl_dnl(model.code_levels(unary, binary, pos))[0]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(before, color="tab:red", label=f"before, max {np.max(np.abs(before)):.2f} LSB")
    axis.plot(after, color="tab:blue", label=f"after, max {np.max(np.abs(after)):.2f} LSB")
    axis.set_xlabel("code")
    axis.set_ylabel("INL (LSB)")
    axis.set_title(f"one array of the model: unit sigma {sigma * 100:.2f}%, offset {offset_v * 1e3:.2f} mV, "
                   f"noise {noise_v * 1e6:.0f} uV", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="The datasheet's plots from a signoff run's own outputs")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff/verso_steer/spec")
    parser.add_argument("--output", type=Path, default=ROOT / "doc")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--launch", type=int, default=10, help="falling clk edge of the sine's sample 0")
    parser.add_argument("--sample", type=int, default=1, help="calibration sample whose figures the INL plot takes")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    spectrum_plot(args.runs / "sine" / "tt", args.vdd, args.launch, args.output / "sine_spectrum.png")
    step_plot(args.runs / "step" / "tt", args.vdd, args.output / "full_scale_step.png")
    die = read_print(args.runs / "calibration" / f"tt_sample_{args.sample}" / "command.log",
                     ("sigma_pct", "offset_mv", "noise_uv"))
    inl_plot(die["sigma_pct"] / 100, die["offset_mv"] * 1e-3, die["noise_uv"] * 1e-6, args.seed,
             args.output / "inl_calibration.png")


if __name__ == "__main__":
    main()
