import math
import re
from dataclasses import dataclass

import numpy as np

from verso.measure import MeasurementError, crossings, window_max, window_mean, window_min


# DRIVER
def edge_delay(time, values, level, direction, edge, search_from, name="the signal"):
    """Time from a clock edge to the first crossing of level in the given direction after search_from."""
    found = crossings(time, values, level, direction, start=search_from)
    if not found.size:
        way = "rises" if direction > 0 else "falls"
        raise MeasurementError(
            f"{name} never {way} through {level:.4g} V after {search_from * 1e9:.4f} ns"
        )
    return float(found[0] - edge)


def gate_crossings(time, first, second, start, count=2):
    """Level of first where first and second cross, at each of count crossings from start on."""
    first = np.asarray(first, dtype=float)
    found = crossings(time, first - np.asarray(second, dtype=float), 0.0, start=start)
    if found.size < count:
        raise MeasurementError(
            f"the gates cross {found.size} times after {start * 1e9:.4f} ns, {count} expected"
        )
    return np.interp(found[:count], time, first)


# AC RESPONSE
def low_frequency_gain(inp, out):
    """Magnitude of out over inp at the first frequency of the sweep."""
    inp, out = np.asarray(inp), np.asarray(out)
    if abs(inp[0]) == 0:
        raise MeasurementError("the input is zero at the first frequency, so the gain is undefined")
    return float(abs(out[0] / inp[0]))


def corner_frequency(frequency, magnitude):
    """First frequency where magnitude falls through its first value over sqrt(2).

    The crossing is interpolated linearly in frequency, as ngspice's meas does on an ac sweep.
    """
    magnitude = np.asarray(magnitude, dtype=float)
    found = crossings(frequency, magnitude, magnitude[0] / math.sqrt(2), direction=-1)
    if not found.size:
        raise MeasurementError(
            f"the response never falls 3 dB below its value at {frequency[0]:.4g} Hz "
            f"up to {frequency[-1]:.4g} Hz"
        )
    return float(found[0])


# OPERATING POINT
def saturation_margin(points):
    """Smallest Vds less Vdsat over the devices of points (name: (vds, vdsat)), and its device.

    Both are taken by magnitude, since the kit reports a pfet's either way. A device whose
    Vds and Vdsat differ in sign conducts backwards and fails.
    """
    if not points:
        raise MeasurementError("no devices to judge")
    margins = {}
    for name, (vds, vdsat) in points.items():
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise MeasurementError(f"{name}: Vds {vds} and Vdsat {vdsat} are not both numbers")
        if vds * vdsat < 0:
            raise MeasurementError(f"{name}: Vds {vds:.4g} V against Vdsat {vdsat:.4g} V, so it conducts backwards")
        margins[name] = abs(vds) - abs(vdsat)
    worst = min(margins, key=margins.get)
    return margins[worst], worst


# RELATIVE SETTLING
def relative_settling(time, values, step, before, final, tolerance=1e-4, least_step=1e-4):
    """Time from step to the last entry of values into final +/- tolerance of the step size.

    The level before the step is values at the time before, and the final level is the mean
    over the window final.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= before <= step:
        raise MeasurementError(
            f"the level before the step is read at {before * 1e9:g} ns, which is not inside the "
            f"record before the step at {step * 1e9:g} ns"
        )
    initial = float(np.interp(before, time, values))
    settled = window_mean(time, values, *final)
    size = abs(settled - initial)
    if size < least_step:
        raise MeasurementError(
            f"no step seen: the level moves by {size * 1e3:.4g} mV, less than "
            f"{least_step * 1e3:g} mV"
        )
    error = np.abs(values - settled) / size
    if error[-1] > tolerance:
        raise MeasurementError(
            f"still {error[-1]:.3g} of the step away from the final level at the end of the record"
        )
    entries = crossings(time, error, tolerance, direction=-1, start=step)
    if not entries.size:
        return 0.0
    return float(entries[-1] - step)


# COMPARATOR
@dataclass(frozen=True)
class Decisions:
    levels: tuple               # q at each read
    wrong: tuple                # decision numbers, from 1, read on the wrong side of vdd/2
    unheld: tuple               # repeated decisions whose q left 80% of its level before the read

    @property
    def ok(self):
        return int(not self.wrong and not self.unheld)


def comparator_decisions(time, q, vdd, edges, expected, read_after=30e-9, hold_before=5e-9):
    """q read read_after each evaluating edge against the expected bits.

    A decision that repeats the one before must also hold q above 80% (or below 20%) of vdd
    from hold_before the edge to its read, so a glitch at the repeating edge counts as wrong.
    """
    time = np.asarray(time, dtype=float)
    _enough_edges(edges, expected)
    levels, wrong, unheld = [], [], []
    for number, (edge, bit) in enumerate(zip(edges, expected), start=1):
        read = edge + read_after
        if read > time[-1]:
            raise MeasurementError(
                f"decision {number} is read at {read * 1e9:.4f} ns, after the record ends at "
                f"{time[-1] * 1e9:.4f} ns"
            )
        level = float(np.interp(read, time, q))
        levels.append(level)
        if (level > vdd / 2) != bool(bit):
            wrong.append(number)
        if number > 1 and bit == expected[number - 2]:
            if bit:
                held = window_min(time, q, edge - hold_before, read) > 0.8 * vdd
            else:
                held = window_max(time, q, edge - hold_before, read) < 0.2 * vdd
            if not held:
                unheld.append(number)
    return Decisions(tuple(levels), tuple(wrong), tuple(unheld))


def _enough_edges(edges, expected):
    if len(edges) < len(expected):
        raise MeasurementError(
            f"{len(expected)} evaluating clock edges are needed, the record has {len(edges)}"
        )


@dataclass(frozen=True)
class Delays:
    fall: float                 # slowest decision from 1 to 0
    rise: float                 # slowest decision from 0 to 1

    @property
    def worst(self):
        return max(self.fall, self.rise)


def decision_delays(time, q, vdd, edges, expected, search_before=10e-9):
    """Time from each evaluating edge to q's midpoint crossing, for decisions that change q.

    The search starts search_before the edge, so a q that moves early gives a negative delay.
    """
    _enough_edges(edges, expected)
    falls, rises = [], []
    for number in range(1, len(expected)):
        if expected[number] == expected[number - 1]:
            continue
        direction = 1 if expected[number] else -1
        edge = edges[number]
        delay = edge_delay(time, q, vdd / 2, direction, edge, edge - search_before,
                           name=f"q at decision {number + 1}")
        (rises if direction > 0 else falls).append(delay)
    if not falls or not rises:
        raise MeasurementError(
            "the expected decisions must change q both ways to time a fall and a rise"
        )
    return Delays(max(falls), max(rises))


def comparator_power(time, supply_current, vdd, cala, calb, window, cal_current, cal_resistance):
    """Power from the comparator's own supply less the cal-line currents, which belong to the array.

    The cal lines carry the bench's sources (cal_current in all) and resistors of
    cal_resistance to ground, and both flow through the comparator's cal_load.
    """
    drawn = -window_mean(time, supply_current, *window)
    lines = (window_mean(time, cala, *window) + window_mean(time, calb, *window)) / cal_resistance
    return vdd * (drawn - cal_current - lines)


# NOISE
@dataclass(frozen=True)
class Noise:
    output: float               # V rms
    input: float                # V rms, output over the low-frequency gain
    cal_load_pct: float
    pair_pct: float


def noise_shares(total, gain, cal_load, pair):
    """Input-referred noise and the shares of the cal loads and the input pair in the output power."""
    if total <= 0:
        raise MeasurementError(f"the output noise is {total:.4g} V rms, not a noise")
    if gain <= 0:
        raise MeasurementError(f"the gain is {gain:.4g}, so the noise cannot be referred to the input")
    cal_load_pct = 100 * sum(part ** 2 for part in cal_load) / total ** 2
    pair_pct = 100 * sum(part ** 2 for part in pair) / total ** 2
    return Noise(total, total / gain, cal_load_pct, pair_pct)


# Device totals of a noise2 plot: a mosfet's own total (its sources add further suffixes), a kit
# resistor's body and head, and a resistor of the deck itself.
_MOSFET_TOTAL = re.compile(r"^onoise_total\.m\.((?:x[^.\s]+\.)+)msky130_fd_pr__\w+$", re.IGNORECASE)
_KIT_RESISTOR_TOTAL = re.compile(r"^onoise_total_r\.((?:x[^.\s]+\.)+)r(?:body|head)$", re.IGNORECASE)
_DECK_RESISTOR_TOTAL = re.compile(r"^onoise_total_(r[a-z0-9_]*)$", re.IGNORECASE)
_PART_SUFFIX = re.compile(r"_(1overf|thermal)$", re.IGNORECASE)


def noise_by_block(totals, tolerance=0.02):
    """Output noise power (V^2) of each top-level instance of the deck, 'deck' for its own devices.

    The device totals must add up to onoise_total squared within tolerance, so a source that is
    not read fails rather than drops out.
    """
    if "onoise_total" not in totals:
        raise MeasurementError("the noise totals hold no onoise_total")
    powers = {}
    for name, value in totals.items():
        match = _MOSFET_TOTAL.match(name) or _KIT_RESISTOR_TOTAL.match(name)
        if match:
            block = match.group(1).split(".")[0]
        elif _DECK_RESISTOR_TOTAL.match(name) and not _PART_SUFFIX.search(name):
            block = "deck"
        else:
            continue
        powers[block] = powers.get(block, 0.0) + value ** 2
    whole = totals["onoise_total"] ** 2
    if whole <= 0:
        raise MeasurementError(f"the output noise is {totals['onoise_total']:.4g} V rms, not a noise")
    found = sum(powers.values())
    if abs(found - whole) > tolerance * whole:
        raise MeasurementError(
            f"the device totals add up to {100 * found / whole:.3g}% of the output noise power, so some "
            f"sources are not read"
        )
    return powers


def comparator_noise_sources(netlist, instance="xcomp"):
    """Noise-total names of the comparator's cal loads and of its preamp pair, found by their nets.

    The cal loads are the res_high_po devices on cala or calb and the pair the nfets that cala or
    calb gates, so the names hold on the schematic and on an extraction that renumbers devices.
    """
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", "comparator"]:
            body = []
        elif body is not None and words[:1] == [".ends"]:
            break
        elif body is not None and words and words[0].startswith("x"):
            body.append(words)
    if body is None:
        raise MeasurementError("the netlist holds no comparator subcircuit")

    cal_load, pair = {}, {}
    for words in body:
        models = [k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not models:
            continue
        name, nets, model = words[0], words[1:models[0]], words[models[0]]
        if model.startswith("sky130_fd_pr__res_high_po") and len(nets) == 3:
            for line_name in {"cala", "calb"} & set(nets[:2]):
                cal_load.setdefault(line_name, []).append(f"onoise_total_r.{instance}.{name}.x0.rbody")
        elif model == "sky130_fd_pr__nfet_01v8" and len(nets) == 4 and nets[1] in ("cala", "calb"):
            pair.setdefault(nets[1], []).append(f"onoise_total.m.{instance}.{name}.msky130_fd_pr__nfet_01v8")
    for kind, found in (("cal load", cal_load), ("preamp pair device", pair)):
        for line_name in ("cala", "calb"):
            if line_name not in found:
                raise MeasurementError(f"the comparator has no {kind} on {line_name}")
    return cal_load["cala"] + cal_load["calb"], pair["cala"] + pair["calb"]


# UNIT CELLS
@dataclass(frozen=True)
class Cells:
    mean: float                 # A, unary cells
    sigma_pct: float            # sample standard deviation over the mean
    spread_pct: float           # largest less smallest over the mean
    binary: tuple               # binary cells in units of the unary mean


def cell_statistics(currents, unary=63):
    """Spread of the unary cell currents, and the binary cells that follow them in units."""
    currents = np.asarray(currents, dtype=float)
    if currents.size <= unary or unary < 2:
        raise MeasurementError(f"{currents.size} cell currents, more than {unary} unary ones expected")
    units = currents[:unary]
    mean = float(np.mean(units))
    if np.min(units) <= 0:
        raise MeasurementError(
            f"cell {int(np.argmin(units))} carries {np.min(units) * 1e6:.4g} uA, not a source current"
        )
    return Cells(
        mean=mean,
        sigma_pct=float(100 * np.std(units, ddof=1) / mean),
        spread_pct=float(100 * (np.max(units) - np.min(units)) / mean),
        binary=tuple(float(value / mean) for value in currents[unary:]),
    )
