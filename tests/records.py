import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from verso import codes

VDD = 1.8
ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9
EDGE = 50e-12                   # clock ramp, 0 to vdd
FIRST_FALL = 5e-9               # 50% point of falling edge 0
COMMON = 1.7                    # output common mode
FULL_SCALE = 99.6e-3            # differential peak at 0 dBFS


def falls(stop, period=PERIOD):
    """50% points of the falling edges, with one before the record so that it starts mid-period."""
    return FIRST_FALL + period * np.arange(-1, int((stop - FIRST_FALL) / period) + 2)


def clock_corners(fall_times):
    """Corners of a clock with linear edges falling through vdd/2 at fall_times, rising halfway."""
    fall_times = np.asarray(fall_times)
    rises = 0.5 * (fall_times[:-1] + fall_times[1:])
    times = np.concatenate((fall_times - EDGE / 2, fall_times + EDGE / 2, rises - EDGE / 2,
                            rises + EDGE / 2))
    levels = np.concatenate((np.full(len(fall_times), VDD), np.zeros(len(fall_times)),
                             np.zeros(len(rises)), np.full(len(rises), VDD)))
    order = np.argsort(times)
    return times[order], levels[order]


def clock(time, fall_times):
    return np.interp(time, *clock_corners(fall_times))


def grid(stop, shortest, longest, breakpoints=(), seed=1):
    """Random time steps between shortest and longest, plus every breakpoint, as ngspice does."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(2 * stop / (shortest + longest)) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    breakpoints = np.asarray([point for point in breakpoints if 0 < point < stop])
    if breakpoints.size:
        nearest = np.searchsorted(breakpoints, time).clip(1, len(breakpoints) - 1)
        distance = np.minimum(np.abs(time - breakpoints[nearest - 1]),
                              np.abs(time - breakpoints[nearest]))
        time = time[distance > 1e-12]
    return np.union1d(np.concatenate((time, breakpoints, [stop])), [0.0])


def write_wrdata(path, columns, digits=8):
    """Write columns (name to array, time first) as ngspice's wrdata does, with numdgt digits."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<15} " for name in names) + "\n")
        np.savetxt(handle, data, fmt=f" %.{digits}e", delimiter=" ")
    return path


def differential(time, signal, fall_times, **extra):
    columns = {"time": time, "v(outp)": COMMON + signal / 2, "v(outn)": COMMON - signal / 2,
               "v(clk)": clock(time, fall_times)}
    columns.update(extra)
    return columns


# SINE BENCH RECORD
LAUNCH = 3                      # falling edge that launches the first sample
SINE_STOP = FIRST_FALL + (LAUNCH + 66) * PERIOD
SPIKE = (10e-9, 10.1e-9, 19.9e-9, 20e-9)                  # before the record
CURRENTS = {"vdda": -2.5e-3, "vddd": -0.4e-3, "viref": -31.25e-6}


def sine(time, cycles=7, tones=(), periods=64):
    """Full-scale carrier of cycles per record plus tones given as (frequency over carrier, dBc)."""
    phase = 2 * np.pi * cycles / (periods * PERIOD) * (time - (FIRST_FALL + LAUNCH * PERIOD))
    signal = FULL_SCALE * np.sin(phase + 0.3)
    for ratio, dbc in tones:
        signal += FULL_SCALE * 10 ** (-dbc / 20) * np.sin(ratio * phase + 0.7 * ratio)
    return signal


def write_sine(path, cycles=7, tones=(), time=None, fall_times=None, offset=0.0):
    """Sine record with constant supply currents and a 1 A spike on vdda before the record."""
    if fall_times is None:
        fall_times = falls(SINE_STOP)
    if time is None:
        breakpoints = np.sort(np.concatenate((clock_corners(fall_times)[0], SPIKE)))
        time = grid(SINE_STOP, 5e-12, 40e-12, breakpoints)
    spike = np.interp(time, SPIKE, [0, -1.0, -1.0, 0])
    currents = {f"i({name})": np.full_like(time, value) for name, value in CURRENTS.items()}
    currents["i(vdda)"] = currents["i(vdda)"] + spike
    columns = differential(time, sine(time, cycles, tones) + offset, fall_times)
    columns.update(currents)
    return write_wrdata(path, columns)


# HELD SINE RECORD
CODE_STEP = 0.78125e-3          # differential output of one code


def held_codes(fall_times, launch=LAUNCH):
    """Code source's sine codes at each falling edge, sample 0 at edge launch (fall_times[launch + 1])."""
    return np.array(codes.sine_codes(-launch - 1, len(fall_times)), dtype=float)


def held_carrier(periods=64, cycles=7):
    """Carrier amplitude of the zero-order hold of the 64 measured codes, from their DFT."""
    values = np.array(codes.sine_codes(0, periods), dtype=float)
    spectrum = np.fft.fft(values)[cycles] / periods
    return CODE_STEP * 2 * abs(spectrum) * np.sinc(cycles / periods)


def held_sine(time, fall_times, delay, tau=0.0, ramp=10e-12, tones=(), launch=LAUNCH):
    """Zero-order hold of the sine codes through a delay and either a linear ramp or, with tau,
    a first-order settling, plus tones given as (bin, dBc below the hold's carrier, sign)."""
    values = CODE_STEP * (held_codes(fall_times, launch) - 127.5)
    signal = np.full_like(time, values[0])
    for moment, size in zip(fall_times[1:] + delay, np.diff(values)):
        since = np.clip(time - moment, 0, None)
        signal += size * (1 - np.exp(-since / tau) if tau else np.clip(since / ramp, 0, 1))
    start = fall_times[launch + 1]
    for number, dbc, sign in tones:
        phase = 2 * np.pi * number / (64 * PERIOD) * (time - start)
        signal += sign * held_carrier() * 10 ** (-dbc / 20) * np.cos(phase + 0.4)
    return signal


def write_held_sine(path, delay=0.4e-9, tau=0.0, tones=(), flip=False, drop=(), stop=SINE_STOP):
    """Sine bench record whose output is the held sine codes, with the supply currents of write_sine."""
    fall_times = falls(stop)
    breakpoints = [*clock_corners(fall_times)[0], *(fall_times + delay)]
    if not tau:
        breakpoints += list(fall_times + delay + 10e-12)
    time = grid(stop, 2e-12, 20e-12, np.sort(breakpoints))
    signal = held_sine(time, fall_times, delay, tau, tones=tones)
    columns = differential(time, -signal if flip else signal, fall_times)
    columns.update({f"i({name})": np.full_like(time, value) for name, value in CURRENTS.items()})
    for name in drop:
        del columns[name]
    return write_wrdata(path, columns)


# STEP BENCH RECORD
UP = 2                          # falling edge that launches code 255
DOWN = 6                        # and the one that launches code 0
STEP = 0.2
BAND = 0.39e-3
STEP_STOP = FIRST_FALL + (DOWN + 4) * PERIOD + 5e-9


def launch(index):
    return FIRST_FALL + index * PERIOD


def step(time, tau_up, tau_down, delay=0.0, blips=(), shifts=()):
    """RC step up from launch(UP) + delay and back down from launch(DOWN), plus triangular blips
    given as (centre, half width, height) and steps given as (time, size)."""
    start, stop = launch(UP) + delay, launch(DOWN)
    rising = STEP * (1 - np.exp(-np.clip(time - start, 0, None) / tau_up))
    held = STEP * (1 - np.exp(-(stop - start) / tau_up))
    signal = np.where(time < stop, rising,
                      held * np.exp(-np.clip(time - stop, 0, None) / tau_down))
    signal += triangles(time, blips)
    for moment, size in shifts:
        signal += np.where(time >= moment, size, 0.0)
    return signal


DRAINS = {"v(xdut.d5)": (1.6, ()), "v(xdut.d63)": (1.65, ())}


def triangles(time, shapes):
    """Sum of triangles given as (centre, half width, height)."""
    total = np.zeros_like(time)
    for centre, half_width, height in shapes:
        total += np.interp(time, [centre - half_width, centre, centre + half_width], [0, height, 0])
    return total


def write_step(path, tau_up, tau_down, delay=0.0, blips=(), shifts=(), fall_times=None,
               clock_column=True, drains=DRAINS):
    """Step bench record; drains maps each drain column to its level and its dips, given as
    (centre, half width, depth)."""
    if fall_times is None:
        fall_times = falls(STEP_STOP)
    breakpoints = [*clock_corners(fall_times)[0], launch(UP) + delay, launch(DOWN)]
    dips = [dip for _, shapes in drains.values() for dip in shapes]
    for centre, half_width, _ in [*blips, *dips]:
        breakpoints += [centre - half_width, centre, centre + half_width]
    breakpoints += [moment for moment, _ in shifts]
    time = grid(STEP_STOP, 2e-12, 20e-12, np.sort(breakpoints))
    columns = differential(time, step(time, tau_up, tau_down, delay, blips, shifts), fall_times)
    for name, (level, shapes) in drains.items():
        columns[name] = level - triangles(time, shapes)
    if not clock_column:
        del columns["v(clk)"]
    return write_wrdata(path, columns)


def run_post(script, run_dir, *arguments, cwd=None, environment=None):
    env = {**os.environ, "SIGNOFF_DIR": str(run_dir), "SIGNOFF_CORNER": "tt",
           "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "27"}
    env.update(environment or {})
    env = {name: value for name, value in env.items() if value is not None}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script), *map(str, arguments)],
                            cwd=cwd or ROOT, env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("note:"):
            name, value = line.split(" = ")
            assert name not in figures
            figures[name] = float(value)
    return result, figures
