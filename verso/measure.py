import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from verso.waves import vector_key


class MeasurementError(ValueError):
    pass


# CLOCK EDGES
def falling_edges(time, clock, vdd):
    """Times where the clock falls through vdd/2, by linear interpolation.

    A falling edge counts only once the clock has gone from above 70% to below 30% of vdd,
    so that ringing near the midpoint cannot add edges.
    """
    edges = _falls(time, clock, vdd)
    if not edges.size:
        raise MeasurementError(
            f"the clock never falls from above {0.7 * vdd:.3g} V to below {0.3 * vdd:.3g} V"
        )
    return edges


def rising_edges(time, clock, vdd):
    """Times where the clock rises through vdd/2, with the same 30% and 70% marks."""
    edges = _falls(time, vdd - np.asarray(clock, dtype=float), vdd)
    if not edges.size:
        raise MeasurementError(
            f"the clock never rises from below {0.3 * vdd:.3g} V to above {0.7 * vdd:.3g} V"
        )
    return edges


def _falls(time, clock, vdd):
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    middle = 0.5 * vdd
    level = np.where(clock > 0.7 * vdd, 1, np.where(clock < 0.3 * vdd, -1, 0))
    marked = np.flatnonzero(level)
    change = np.flatnonzero(np.diff(level[marked]) < 0)
    edges = []
    for high, low in zip(marked[change], marked[change + 1]):
        segment = clock[high:low + 1]
        crossing = np.flatnonzero((segment[:-1] >= middle) & (segment[1:] < middle))[-1] + high
        v0, v1 = clock[crossing], clock[crossing + 1]
        t0, t1 = time[crossing], time[crossing + 1]
        edges.append(t0 + (v0 - middle) / (v0 - v1) * (t1 - t0))
    return np.array(edges)


def clock_period(edges, first, count, tolerance=0.01):
    """Mean spacing of edges[first] .. edges[first + count]; fails on spacing beyond the tolerance."""
    if first < 0 or first + count >= len(edges):
        raise MeasurementError(
            f"falling edges {first} to {first + count} are needed, the record has "
            f"{len(edges)} (0 to {len(edges) - 1})"
        )
    spacing = np.diff(edges[first:first + count + 1])
    period = float(np.mean(spacing))
    worst = float(np.max(np.abs(spacing - period)))
    if worst > tolerance * period:
        raise MeasurementError(
            f"clock edge spacing varies by {100 * worst / period:.2f}% of the "
            f"{period * 1e9:.4f} ns period (limit {100 * tolerance:g}%)"
        )
    return period


def record_window(edges, launch, offset, periods):
    """Start and clock period of a record of whole periods from a launching edge plus an offset.

    The period is the mean spacing of the periods + 1 edges that bound the record, counted
    from the last edge at or before its start.
    """
    if not 0 <= launch < len(edges) - 1:
        raise MeasurementError(
            f"launching edge {launch} is not followed by another edge "
            f"(the record has {len(edges)} falling edges)"
        )
    skip = math.floor(offset / (edges[launch + 1] - edges[launch]) + 1e-9)
    period = clock_period(edges, launch + skip, periods)
    return float(edges[launch] + offset), period


# WINDOWS
def _segment(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start * 1e9:.4f} ns to {stop * 1e9:.4f} ns is not inside the record "
            f"({time[0] * 1e9:.4f} ns to {time[-1] * 1e9:.4f} ns)"
        )
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, values)


def window_mean(time, values, start, stop):
    """Time average of the piecewise-linear waveform from start to stop."""
    times, samples = _segment(np.asarray(time), np.asarray(values), start, stop)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))
    return float(area / (stop - start))


def window_peak(time, values, start, stop):
    _, samples = _segment(np.asarray(time), np.asarray(values), start, stop)
    return float(np.max(np.abs(samples)))


def window_min(time, values, start, stop):
    _, samples = _segment(np.asarray(time), np.asarray(values), start, stop)
    return float(np.min(samples))


def window_max(time, values, start, stop):
    _, samples = _segment(np.asarray(time), np.asarray(values), start, stop)
    return float(np.max(samples))


def lowest(time, columns, start, stop):
    """Name and value of the lowest of several waveforms over a window."""
    if not columns:
        raise MeasurementError("no waveforms to compare")
    values = {name: window_min(time, column, start, stop) for name, column in columns.items()}
    name = min(values, key=values.get)
    return name, values[name]


# CROSSINGS
def crossings(time, values, level, direction=0, start=None):
    """Times where values cross level, by linear interpolation, from start on.

    direction is 1 for rising crossings only, -1 for falling ones and 0 for both. A sample
    exactly on the level ends the crossing that reaches it.
    """
    time = np.asarray(time, dtype=float)
    deviation = np.asarray(values, dtype=float) - level
    before, after = deviation[:-1], deviation[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before > 0) & (after <= 0)
    chosen = rising if direction > 0 else falling if direction < 0 else rising | falling
    index = np.flatnonzero(chosen)
    fraction = before[index] / (before[index] - after[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    if start is not None:
        times = times[times >= start]
    return times


# SFDR
@dataclass(frozen=True)
class Spectrum:
    sfdr_db: float
    carrier_amplitude: float
    spur_bin: int
    spur_frequency: float


def sfdr(time, signal, start, period, periods=64, points=16, cycles=7):
    """Carrier over the largest other bin from bin 1 to the DAC's Nyquist bin, no window."""
    count = periods * points
    times = start + np.arange(count) * (period / points)
    if times[0] < time[0] or times[-1] > time[-1]:
        raise MeasurementError(
            f"the {periods}-period record from {start * 1e9:.4f} ns runs past the waveform "
            f"({time[0] * 1e9:.4f} ns to {time[-1] * 1e9:.4f} ns)"
        )
    samples = np.interp(times, time, signal)
    magnitude = np.abs(np.fft.rfft(samples)) * 2 / count

    nyquist = periods // 2
    band = magnitude[1:nyquist + 1]
    largest = int(np.argmax(band)) + 1
    if largest != cycles:
        raise MeasurementError(
            f"the largest bin up to fs/2 is bin {largest}, not the carrier bin {cycles}, "
            f"so the record does not hold {cycles} cycles in {periods} periods"
        )
    others = band.copy()
    others[cycles - 1] = 0.0
    spur = int(np.argmax(others)) + 1
    if magnitude[spur] <= 0:
        raise MeasurementError("every bin but the carrier is zero, so the SFDR is undefined")
    return Spectrum(
        sfdr_db=float(20 * np.log10(magnitude[cycles] / magnitude[spur])),
        carrier_amplitude=float(magnitude[cycles]),
        spur_bin=spur,
        spur_frequency=spur / (periods * period),
    )


# RESIDUAL
@dataclass(frozen=True)
class Residual:
    largest_db: float           # carrier over the largest residual bin, dBc
    largest_bin: int
    rms: float                  # over bins 1 to band, same unit as the signal
    gain: float                 # signed, signal unit a code
    delay: float
    carrier_amplitude: float


def fourier_bins(time, signal, start, span, bins):
    """Complex Fourier coefficients of the piecewise-linear waveform over start to start + span.

    The integrals are exact, so the points that ngspice chose fold nothing back into the band.
    """
    times, samples = _segment(np.asarray(time, dtype=float), np.asarray(signal, dtype=float),
                              start, start + span)
    slope = np.diff(samples) / np.diff(times)
    result = []
    for omega in 2 * np.pi * np.asarray(bins, dtype=float) / span:
        turns = np.exp(-1j * omega * (times - start))
        parts = ((samples[:-1] * turns[:-1] - samples[1:] * turns[1:]) / (1j * omega)
                 - slope * (turns[:-1] - turns[1:]) / omega ** 2)
        result.append(parts.sum() / span)
    return np.array(result)


def hold_bins(edges, codes, start, span, bins):
    """Complex Fourier coefficients of a zero-order hold of codes[n] from edges[n] to edges[n + 1].

    The last code holds to the end of the window.
    """
    stop = start + span
    if start < edges[0]:
        raise MeasurementError(
            f"the window starts at {start * 1e9:.4f} ns, before the first code's edge at "
            f"{edges[0] * 1e9:.4f} ns"
        )
    bounds = np.append(np.asarray(edges, dtype=float), np.inf)
    first = int(np.searchsorted(bounds, start, side="right")) - 1
    last = int(np.searchsorted(bounds, stop, side="left")) - 1
    if last >= len(codes):
        raise MeasurementError(
            f"the window needs codes 0 to {last}, and {len(codes)} are given"
        )
    low = np.clip(bounds[first:last + 1], start, stop)
    high = np.clip(bounds[first + 1:last + 2], start, stop)
    omega = 2 * np.pi * np.asarray(bins, dtype=float)[:, None] / span
    turns = (np.exp(-1j * omega * (low - start)) - np.exp(-1j * omega * (high - start))) / (1j * omega)
    return (turns * np.asarray(codes[first:last + 1], dtype=float)).sum(axis=1) / span


def residual(time, signal, edges, codes, start, period, periods=64, cycles=7, band=31):
    """Output less the ideal zero-order hold of its codes, matched in gain and delay at the carrier.

    codes[n] is launched at edges[n]. The complex ratio of output to hold at the carrier bin gives
    a gain and a delay, and the delay that a bin k of the periodic record sees is exp(-j w_k tau).
    Of the delays that fit, the one of smallest magnitude is taken, which lies within a quarter of
    the carrier period because the gain may be negative.
    """
    span = periods * period
    bins = np.arange(1, band + 1)
    if not 1 <= cycles <= band:
        raise MeasurementError(f"the carrier bin {cycles} is not within bins 1 to {band}")
    output = fourier_bins(time, signal, start, span, bins)
    hold = hold_bins(edges, codes, start, span, bins)
    carrier = cycles - 1
    if abs(hold[carrier]) == 0 or abs(output[carrier]) == 0:
        raise MeasurementError(f"the output or the hold of its codes has no carrier at bin {cycles}")

    ratio = output[carrier] / hold[carrier]
    phase = float(np.angle(ratio))
    gain = abs(ratio)
    if phase > np.pi / 2:
        phase, gain = phase - np.pi, -gain
    elif phase <= -np.pi / 2:
        phase, gain = phase + np.pi, -gain
    omega = 2 * np.pi * bins / span
    delay = -phase / omega[carrier]

    left = output - gain * np.exp(-1j * omega * delay) * hold
    left[carrier] = 0.0
    largest = int(np.argmax(np.abs(left)))
    if abs(left[largest]) == 0:
        raise MeasurementError("the residual is zero in every bin, so its largest bin is undefined")
    return Residual(
        largest_db=float(20 * np.log10(abs(output[carrier]) / abs(left[largest]))),
        largest_bin=largest + 1,
        rms=float(np.sqrt(2 * np.sum(np.abs(left) ** 2))),
        gain=float(gain),
        delay=float(delay),
        carrier_amplitude=float(2 * abs(output[carrier])),
    )


# POWER
def supply_power(time, currents, volts, start, stop):
    """Mean power that each source delivers, -V * I, with ngspice's branch current sign."""
    return {name: -volts * window_mean(time, current, start, stop)
            for name, current in currents.items()}


LOGIC_POWER_COMMAND = (sys.executable, "scripts/logic/logic_power.py")

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def logic_power_mw(vcd, start, stop, command=LOGIC_POWER_COMMAND):
    """Logic power estimate for the window, from the run's activity in the VCD."""
    vcd = Path(vcd)
    if not vcd.is_file():
        raise MeasurementError(f"{vcd}: no such VCD file for the logic power estimate")
    arguments = [*command, "--vcd", str(vcd),
                 "--from-ns", f"{start * 1e9:.6f}", "--to-ns", f"{stop * 1e9:.6f}"]
    try:
        result = subprocess.run(arguments, capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"{' '.join(arguments)} could not start: {error}") from None
    if result.returncode != 0:
        raise MeasurementError(
            f"{' '.join(arguments)} exited with {result.returncode}: {result.stderr.strip()[-500:]}"
        )
    return parse_logic_power(result.stdout, source=" ".join(command))


def parse_logic_power(text, source="logic power output"):
    values = []
    for line in text.splitlines():
        if line.split("=")[0].strip() != "power_logic_mw":
            continue
        match = _FIGURE.match(line)
        if not match:
            raise MeasurementError(f"{source}: not a 'name = number' line: {line.strip()!r}")
        values.append(_number(match.group(2), f"{source}: power_logic_mw"))
    if len(values) != 1:
        raise MeasurementError(
            f"{source}: expected one 'power_logic_mw = X' line, found {len(values)}"
        )
    if values[0] <= 0:
        raise MeasurementError(f"{source}: power_logic_mw = {values[0]} is not a power")
    return values[0]


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {text} is not finite")
    return value


# SETTLING
@dataclass(frozen=True)
class Settling:
    time: float
    settled: bool
    note: str = ""


def settling(time, signal, launch, period, band, final):
    """Time from the launch to the last exit from final +/- band within one period."""
    times, samples = _segment(np.asarray(time), np.asarray(signal), launch, launch + period)
    deviation = samples - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        return Settling(0.0, True, "inside the band from the launch on")
    last = outside[-1]
    if last == len(samples) - 1:
        return Settling(period, False, "still outside the band one period after the launch")
    edge = math.copysign(band, deviation[last])
    fraction = (edge - deviation[last]) / (deviation[last + 1] - deviation[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return Settling(float(crossing - launch), True)


@dataclass(frozen=True)
class Step:
    launch: float
    period: float
    initial: float
    final: float
    settling: Settling
    excursion: float


FINAL_SPAN = 1e-9
FINAL_LAUNCHES = 4


def step_response(time, signal, edges, index, band):
    """Settling, final value and later excursion of the step launched at falling edge index."""
    period = clock_period(edges, index, FINAL_LAUNCHES)
    launch = float(edges[index])
    final_stop = launch + FINAL_LAUNCHES * period
    initial = window_mean(time, signal, launch - FINAL_SPAN, launch)
    final = window_mean(time, signal, final_stop - FINAL_SPAN, final_stop)
    return Step(
        launch=launch,
        period=period,
        initial=initial,
        final=final,
        settling=settling(time, signal, launch, period, band, final),
        excursion=window_peak(time, np.asarray(signal) - final, launch + period, final_stop),
    )


LEAST_EDGE_STEP = 10e-3


def output_edge(time, signal, step):
    """Time from the launching edge to the output's first crossing of the midpoint of its step.

    The level before the step is taken just before the rising edge that precedes the launch, and
    the search starts at that rising edge, so an output that moves half a period early gives a
    negative time instead of going unseen.
    """
    half = step.period / 2
    before = window_mean(time, signal, step.launch - half - FINAL_SPAN, step.launch - half)
    if abs(step.final - before) < LEAST_EDGE_STEP:
        raise MeasurementError(
            f"no step to time: the output moves {1e3 * (step.final - before):.4f} mV "
            f"across the launch at {step.launch * 1e9:.4f} ns"
        )
    middle = 0.5 * (before + step.final)
    times, samples = _segment(np.asarray(time), np.asarray(signal),
                              step.launch - half, step.launch + step.period)
    deviation = samples - middle
    crossed = np.flatnonzero(np.sign(deviation[1:]) != np.sign(deviation[:-1]))
    if crossed.size == 0:
        raise MeasurementError(
            f"the output never crosses its midpoint within half a period before and one period "
            f"after the launch at {step.launch * 1e9:.4f} ns"
        )
    first = crossed[0]
    fraction = deviation[first] / (deviation[first] - deviation[first + 1])
    crossing = times[first] + fraction * (times[first + 1] - times[first])
    return float(crossing - step.launch)


def worst_settling(*results):
    """The slowest result; on equal times an unsettled one wins."""
    if not results:
        raise MeasurementError("no settling results to compare")
    return max(results, key=lambda result: (result.time, not result.settled))


def level_differences(first, second, launches, after, span=1e-9):
    """first less second, each a (time, signal) pair, as the mean over span centred after each launch."""
    differences = []
    for launch in launches:
        middle = launch + after
        means = [window_mean(time, signal, middle - span / 2, middle + span / 2) for time, signal in (first, second)]
        differences.append(means[0] - means[1])
    if not differences:
        raise MeasurementError("no launches to compare the two records at")
    return differences


# VALUE FILES
_VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_values(path, keys, what, only=False):
    """The values of keys in a file of 'name = number' lines, as ngspice's print writes them.

    Every key must be there exactly once. Other names fail when only is set and are skipped
    otherwise. Names match in any case, and vdda#branch stands for i(vdda).
    """
    wanted = {vector_key(key): key for key in keys}
    values = {}
    for name, text, where in _value_lines(path, what):
        key = vector_key(name)
        if key not in wanted:
            if only:
                raise MeasurementError(f"{where}: unknown key {name!r}")
            continue
        values[wanted[key]] = _number(text, where)

    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasurementError(f"{path}: missing {' '.join(missing)}")
    return values


def read_all_values(path, what):
    """Every value of a file of 'name = number' lines, by its name as written."""
    return {name: _number(text, where) for name, text, where in _value_lines(path, what)}


def _value_lines(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such {what} file")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise MeasurementError(f"{path}: empty {what} file")
    seen = set()
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = _VALUE.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
        name = match.group(1)
        key = vector_key(name)
        if key in seen:
            raise MeasurementError(f"{path}:{number}: {name} is given twice")
        seen.add(key)
        yield name, match.group(2), f"{path}:{number}"


# DEAD ZONE
DEADZONE_KEYS = ("first_flip_mv", "swapped_flip_mv")


def read_deadzone(path):
    return read_values(path, DEADZONE_KEYS, "dead-zone", only=True)


def deadzone_halfwidth(path):
    """Half the distance from the first to the swapped decision's flip point, signed, in mV."""
    values = read_deadzone(path)
    return 0.5 * (values["swapped_flip_mv"] - values["first_flip_mv"])


def pair_signal_mv(difference_pct, unit_ua, load_kohm):
    """Difference of the cal-line levels, in mV, for two cells difference_pct apart on the loads."""
    for name, value in (("difference", difference_pct), ("unit current", unit_ua), ("cal load", load_kohm)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"the {name} is {value}, not a positive number")
    return difference_pct / 100 * unit_ua * load_kohm


def ties_pair(halfwidth_mv, pair_mv):
    """1 when a dead zone of this half-width ties a pair of pair_mv on the cal lines, else 0.

    The comparator's offset leaves both decisions alike for any input within |half-width|,
    whichever sign it has.
    """
    if not math.isfinite(halfwidth_mv):
        raise MeasurementError(f"the half-width is {halfwidth_mv}, not a number")
    if not (math.isfinite(pair_mv) and pair_mv > 0):
        raise MeasurementError(f"the pair's signal is {pair_mv} mV, not a positive number")
    return int(abs(halfwidth_mv) > pair_mv)


# PAIR TEST
def logic_level(time, values, at, vdd, name="the level"):
    """1 above vdd/2 and 0 below it at the given time; from 30% to 70% of vdd it is undecided."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(
            f"{name} is sampled at {at * 1e9:.4f} ns, outside the record "
            f"({time[0] * 1e9:.4f} ns to {time[-1] * 1e9:.4f} ns)"
        )
    level = float(np.interp(at, time, values))
    if 0.3 * vdd <= level <= 0.7 * vdd:
        raise MeasurementError(
            f"{name} is {level:.4g} V at {at * 1e9:.4f} ns, between 30% and 70% of "
            f"{vdd:.4g} V, so it is undecided"
        )
    return int(level > 0.5 * vdd)


@dataclass(frozen=True)
class PairCurrents:
    difference_pct: float
    drops: tuple                # V - calA, V - calB straight, then V - calA, V - calB swapped


LEAST_CAL_DROP = 10e-3


def pair_difference(time, supply, cala, calb, straight, swapped, least_drop=LEAST_CAL_DROP):
    """Current of cell a over cell b, less one, in percent, from the cal-line drops.

    Cell a is on calA in the straight window and on calB in the swapped one, so both load
    resistances cancel from the ratio of the two products.
    """
    time = np.asarray(time, dtype=float)
    supply = np.broadcast_to(np.asarray(supply, dtype=float), time.shape)
    lines = (("calA", cala, straight, "straight"), ("calB", calb, straight, "straight"),
             ("calA", cala, swapped, "swapped"), ("calB", calb, swapped, "swapped"))
    drops = []
    for line, values, window, label in lines:
        drop = window_mean(time, supply - np.asarray(values, dtype=float), *window)
        if drop < least_drop:
            raise MeasurementError(
                f"{line} is {drop * 1e3:.3g} mV below the supply in the {label} window "
                f"({window[0] * 1e9:g} ns to {window[1] * 1e9:g} ns), so no cell is on it "
                f"(at least {least_drop * 1e3:g} mV expected)"
            )
        drops.append(drop)
    ratio = math.sqrt(drops[0] * drops[3] / (drops[1] * drops[2]))
    return PairCurrents(100 * (ratio - 1), tuple(drops))


def output_drop_units(time, supply, outp, outn, idle, selected, units=63.75):
    """Units that leave the outputs on a select, scaled from the idle total of both outputs."""
    time = np.asarray(time, dtype=float)
    supply = np.broadcast_to(np.asarray(supply, dtype=float), time.shape)
    total = 2 * supply - np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    total_idle = window_mean(time, total, *idle)
    total_selected = window_mean(time, total, *selected)
    if total_idle <= 0:
        raise MeasurementError(
            f"the outputs carry no current from {idle[0] * 1e9:g} ns to {idle[1] * 1e9:g} ns "
            f"(total drop {total_idle * 1e3:.3g} mV)"
        )
    return units * (total_idle - total_selected) / total_idle


def pair_verdicts(first, second, done, difference_pct, low=0.45, high=0.55):
    """Tied when both decisions agree; ranked when done, a over b, at the sink's difference."""
    for name, bit in (("first", first), ("second", second), ("done", done)):
        if bit not in (0, 1):
            raise MeasurementError(f"{name} = {bit!r} is not a logic level")
    tied = int(first == second)
    ranked = int(done == 1 and first == 1 and second == 0 and low <= difference_pct <= high)
    return tied, ranked


# STEP OVERSHOOT
@dataclass(frozen=True)
class Overshoot:
    before: float
    after: float
    peak: float                 # farthest value past the final one in the step's direction
    overshoot_pct: float


def step_overshoot(time, values, step, before, final_span, least_step=1e-3):
    """Overshoot past the final value in the direction of the step, in percent of the step."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    final = (float(time[-1]) - final_span, float(time[-1]))
    if before[1] > step:
        raise MeasurementError(
            f"the window before the step ends at {before[1] * 1e9:g} ns, after the step at "
            f"{step * 1e9:g} ns"
        )
    if final[0] <= step:
        raise MeasurementError(
            f"the final {final_span * 1e9:g} ns of the record start at {final[0] * 1e9:g} ns, "
            f"not after the step at {step * 1e9:g} ns"
        )
    level_before = window_mean(time, values, *before)
    level_after = window_mean(time, values, *final)
    change = level_after - level_before
    if abs(change) < least_step:
        raise MeasurementError(
            f"no step seen: the settled value moves by {change * 1e3:.3g} mV, less than "
            f"{least_step * 1e3:g} mV"
        )

    # The final span lies inside the search, so the overshoot is never negative but for rounding
    # of the mean, which is clipped to avoid a figure of -1e-12 on a flat record.
    direction = math.copysign(1.0, change)
    _, samples = _segment(time, values, step, final[1])
    beyond = direction * (samples - level_after)
    peak = int(np.argmax(beyond))
    return Overshoot(level_before, level_after, float(samples[peak]),
                     max(0.0, float(100 * beyond[peak] / abs(change))))
