import math
from dataclasses import dataclass

import numpy as np

UNARY_CELLS = 63
UNARY_WEIGHT = 4
BINARY_WEIGHTS = (1, 2)
FULL_SCALE_CODE = 255
STACK_DEPTH = 6

LESS, TIE, GREATER = -1, 0, 1


class ModelError(ValueError):
    pass


def _number(name, value, low=None, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    if positive and number <= 0:
        raise ModelError(f"{name} must be positive, got {number}")
    if low is not None and number < low:
        raise ModelError(f"{name} must be at least {low}, got {number}")
    return number


# UNIT CURRENTS

def draw_currents(unit_a, sigma, rng, cells=UNARY_CELLS):
    """I_c = I_u (1 + sigma z_c), z from a seeded normal draw."""
    unit_a = _number("unit current", unit_a, positive=True)
    sigma = _number("unit sigma", sigma, low=0.0)
    return unit_a * (1.0 + sigma * rng.standard_normal(cells))


# COMPARATOR

@dataclass(frozen=True)
class Comparator:
    """q = [dI R_cal + v_os + v_n > 0], with v_n drawn afresh for every decision."""
    r_cal: float
    offset_v: float = 0.0
    noise_v: float = 0.0

    def __post_init__(self):
        _number("cal load", self.r_cal, positive=True)
        _number("comparator offset", self.offset_v)
        _number("comparator noise", self.noise_v, low=0.0)

    def decide(self, current_a, current_b, rng=None):
        noise = 0.0
        if self.noise_v > 0.0:
            if rng is None:
                raise ModelError("a noisy comparator needs a random generator")
            noise = self.noise_v * rng.standard_normal()
        return (current_a - current_b) * self.r_cal + self.offset_v + noise > 0.0


def compare_pair(currents, a, b, comparator, rng=None):
    """Two decisions, a on calA and then swapped: (1, 0) greater, (0, 1) less, else a tie."""
    first = comparator.decide(currents[a], currents[b], rng)
    second = comparator.decide(currents[b], currents[a], rng)
    if first and not second:
        return GREATER
    if second and not first:
        return LESS
    return TIE


# SORT

@dataclass
class SortResult:
    order: list
    comparisons: int
    deepest_stack: int


def quick_sort(count, compare):
    """Stable three-way quick-sort on an explicit range stack.

    compare(x, pivot) gives LESS, TIE or GREATER for cell x against the pivot cell. The pivot is
    the middle element of the range. A partition keeps list order inside each class, so ties stay
    in index order. The smaller part is sorted first and the larger one waits on the stack; equal
    parts take the lower one first.
    """
    order = list(range(count))
    stack = []
    comparisons = 0
    deepest = 0
    low, high = 0, count - 1
    while True:
        if high > low:
            # PARTITION
            middle = (low + high) // 2
            pivot = order[middle]
            less, tied, greater = [], [], []
            for position in range(low, high + 1):
                cell = order[position]
                if position == middle:
                    tied.append(cell)
                    continue
                verdict = compare(cell, pivot)
                comparisons += 1
                if verdict == LESS:
                    less.append(cell)
                elif verdict == GREATER:
                    greater.append(cell)
                elif verdict == TIE:
                    tied.append(cell)
                else:
                    raise ModelError(f"comparison gave {verdict!r}")
            order[low:high + 1] = less + tied + greater

            # NEXT RANGE
            lower = (low, low + len(less) - 1)
            upper = (high - len(greater) + 1, high)
            parts = [part for part in (lower, upper) if part[1] > part[0]]
            if len(parts) == 2:
                small, large = sorted(parts, key=lambda part: (part[1] - part[0], part[0]))
                stack.append(large)
                deepest = max(deepest, len(stack))
                low, high = small
                continue
            if len(parts) == 1:
                low, high = parts[0]
                continue
        if not stack:
            break
        low, high = stack.pop()
    if deepest > STACK_DEPTH:
        raise ModelError(f"the sort needed {deepest} stack entries, the logic holds {STACK_DEPTH}")
    return SortResult(order, comparisons, deepest)


def one_first_one_down(order):
    """pos[c] of each cell: smallest, largest, second smallest, second largest and so on."""
    count = len(order)
    if sorted(order) != list(range(count)):
        raise ModelError("the order is not a permutation of the cells")
    pos = [0] * count
    for position in range(count):
        taken = position // 2 if position % 2 == 0 else count - 1 - position // 2
        pos[order[taken]] = position
    return pos


def calibrate(currents, comparator, rng=None):
    """Sort the unary cells with the comparator and map them by 1F1D: returns pos[] and the sort."""
    currents = np.asarray(currents, dtype=float)
    result = quick_sort(len(currents), lambda cell, pivot: compare_pair(currents, cell, pivot, comparator, rng))
    return one_first_one_down(result.order), result


# STATIC LINEARITY

def code_levels(unary, binary, pos=None):
    """Output current of every code 0 to 255: unary cell c is on when pos[c] < code // 4."""
    unary = np.asarray(unary, dtype=float)
    binary = np.asarray(binary, dtype=float)
    if unary.shape != (UNARY_CELLS,) or binary.shape != (len(BINARY_WEIGHTS),):
        raise ModelError(f"expected {UNARY_CELLS} unary and {len(BINARY_WEIGHTS)} binary currents")
    pos = np.arange(UNARY_CELLS) if pos is None else np.asarray(pos)
    if sorted(pos.tolist()) != list(range(UNARY_CELLS)):
        raise ModelError("pos is not a permutation of the cells")
    by_position = np.zeros(UNARY_CELLS)
    by_position[pos] = unary
    thermometer = np.concatenate([[0.0], np.cumsum(by_position)])
    codes = np.arange(FULL_SCALE_CODE + 1)
    return thermometer[codes // UNARY_WEIGHT] + (codes & 1) * binary[0] + ((codes >> 1) & 1) * binary[1]


def inl_dnl(levels):
    """INL against the endpoint line and DNL of each step, in LSB of the mean step."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3 or not np.all(np.isfinite(levels)):
        raise ModelError("levels must be a finite list of at least three codes")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0:
        raise ModelError("the levels do not rise from the first code to the last")
    codes = np.arange(len(levels))
    inl = (levels - levels[0] - codes * step) / step
    dnl = np.diff(levels) / step - 1.0
    return inl, dnl


def max_inl(levels):
    return float(np.max(np.abs(inl_dnl(levels)[0])))


# CALIBRATION OVER MANY ARRAYS

@dataclass
class CalibrationResult:
    inl_raw_lsb: float
    inl_cal_lsb: float
    comparisons: float
    arrays: int


def calibration_statistics(sigma, comparator, binary_units=(0.25, 0.5), binary_sigma=(0.0, 0.0),
                           arrays=100, seed=1, unit_a=31.25e-6):
    """Mean over arrays of the maximum |INL| before and after calibration.

    Each array draws 63 unit currents at sigma and its binary cells at their own sigma, then sorts
    its unary cells with the comparator and maps them by 1F1D.
    """
    arrays = int(arrays)
    if arrays < 1:
        raise ModelError("at least one array is needed")
    if len(binary_units) != len(BINARY_WEIGHTS) or len(binary_sigma) != len(BINARY_WEIGHTS):
        raise ModelError("one size and one sigma for each binary cell")
    # The arrays and the comparator noise draw from streams of their own, so every comparator
    # sorts the same arrays.
    array_stream, noise_stream = (np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(2))
    raw, calibrated, comparisons = [], [], []
    for _ in range(arrays):
        unary = draw_currents(unit_a, sigma, array_stream)
        binary = np.array([unit_a * _number("binary size", size, positive=True)
                           * (1.0 + spread * array_stream.standard_normal())
                           for size, spread in zip(binary_units, binary_sigma)])
        raw.append(max_inl(code_levels(unary, binary)))
        pos, result = calibrate(unary, comparator, noise_stream)
        calibrated.append(max_inl(code_levels(unary, binary, pos)))
        comparisons.append(result.comparisons)
    return CalibrationResult(float(np.mean(raw)), float(np.mean(calibrated)), float(np.mean(comparisons)), arrays)


# DYNAMIC OUTPUT

@dataclass(frozen=True)
class Output:
    """Board load and cells: 50 ohm to vdda on each side, cells that lose g_rel of their current a volt."""
    r_load: float
    vdda: float
    v_ref: float                # drain level at which the cell currents were measured
    g_rel: float                # output conductance over current, 1/V
    tau: float                  # first-order settling time constant, s

    def __post_init__(self):
        _number("load", self.r_load, positive=True)
        _number("vdda", self.vdda, positive=True)
        _number("reference level", self.v_ref, positive=True)
        _number("output conductance", self.g_rel, low=0.0)
        _number("settling time constant", self.tau, positive=True)


def side_current(at_reference, output):
    """Current of the cells on one side, each I_c (1 + g_rel (V - V_ref)), with V = vdda - R I."""
    at_reference = np.asarray(at_reference, dtype=float)
    return (at_reference * (1.0 + output.g_rel * (output.vdda - output.v_ref))
            / (1.0 + output.g_rel * output.r_load * at_reference))


def differential_levels(codes, unary, binary, output, pos=None):
    """Settled v(outp) - v(outn) of each code; the cells that are off sit on outn."""
    levels = code_levels(unary, binary, pos)
    total = levels[-1]
    on_outp = levels[np.asarray(codes, dtype=int)]
    return output.r_load * (side_current(total - on_outp, output) - side_current(on_outp, output))


def held_waveform(levels, launches, output, points=400):
    """Zero-order hold of levels[n] from launches[n], reached through a first-order settling.

    The output starts settled at the first level. Each period is sampled at points instants, dense
    enough for the exponential at tau of a tenth of a period. The last level holds for one more
    period.
    """
    levels = np.asarray(levels, dtype=float)
    launches = np.asarray(launches, dtype=float)
    if len(levels) != len(launches) or len(levels) < 2 or np.any(np.diff(launches) <= 0):
        raise ModelError("one rising launch time is needed for every level")
    bounds = np.append(launches, launches[-1] + (launches[-1] - launches[-2]))
    times, values = [], []
    value = levels[0]
    for level, start, stop in zip(levels, bounds[:-1], bounds[1:]):
        instants = start + (stop - start) * np.arange(points) / points
        segment = level + (value - level) * np.exp(-(instants - start) / output.tau)
        times.append(instants)
        values.append(segment)
        value = level + (value - level) * np.exp(-(stop - start) / output.tau)
    times.append([bounds[-1]])
    values.append([value])
    return np.concatenate(times), np.concatenate(values)


# BIAS KICK
# A cell's cascode drain follows the output it is steered to, and its gate-drain and wiring
# capacitance pass every drain move onto the shared bias lines. The lines pull every cell's current
# by delta(t) = sum over launches m of q_m h(t - t_m), where q_m is the summed drain move of launch
# m in unit cells times volts, and h(t) = k_slow exp(-t / tau_slow) - k_fast exp(-t / tau_fast).

@dataclass(frozen=True)
class Kick:
    k_slow: float               # 1/V, per unit cell
    tau_slow: float
    k_fast: float
    tau_fast: float

    def __post_init__(self):
        _number("slow kick", self.k_slow)
        _number("fast kick", self.k_fast)
        _number("slow kick time constant", self.tau_slow, positive=True)
        _number("fast kick time constant", self.tau_fast, positive=True)

    def response(self, elapsed):
        elapsed = np.asarray(elapsed, dtype=float)
        value = self.k_slow * np.exp(-elapsed / self.tau_slow) - self.k_fast * np.exp(-elapsed / self.tau_fast)
        return np.where(elapsed >= 0, value, 0.0)


NO_KICK = Kick(0.0, 1.0, 0.0, 1.0)


# DRAIN CHARGE
# A cell that is steered across carries its drain from the old output's level to the new one's.
# The drain capacitance takes its charge from the output it joins (near) and, through the switch
# that turns off, a smaller share from the one it leaves (far). Each share is charge per unit cell
# and per volt of the drain's jump, and reaches the output as a pulse of that area through the
# settling time constant.

@dataclass(frozen=True)
class DrainCharge:
    near: float                 # F per unit cell
    far: float = 0.0

    def __post_init__(self):
        _number("near drain charge", self.near)
        _number("far drain charge", self.far)


NO_CHARGE = DrainCharge(0.0, 0.0)


def cell_states(codes, pos=None):
    """on[m, c] of every launch m and cell c, the unary cells first and then the two binary ones."""
    codes = np.asarray(codes, dtype=int)
    if np.any(codes < 0) or np.any(codes > FULL_SCALE_CODE):
        raise ModelError("codes must lie from 0 to 255")
    pos = np.arange(UNARY_CELLS) if pos is None else np.asarray(pos)
    unary = pos[None, :] < (codes // UNARY_WEIGHT)[:, None]
    binary = np.stack([(codes >> bit) & 1 for bit in range(len(BINARY_WEIGHTS))], axis=1).astype(bool)
    return np.concatenate([unary, binary], axis=1)


def side_levels(codes, unary, binary, output, pos=None):
    """Settled v(outp) and v(outn) of each code, the current on outp and the whole current."""
    levels = code_levels(unary, binary, pos)
    total = levels[-1]
    on_outp = levels[np.asarray(codes, dtype=int)]
    current_p = side_current(on_outp, output)
    current_n = side_current(total - on_outp, output)
    return output.vdda - output.r_load * current_p, output.vdda - output.r_load * current_n, on_outp, total


def drain_moves(codes, unary, binary, output, pos=None):
    """q_m: the drain move of every cell at launch m, weighted by its current in units, summed."""
    outp, outn, on_outp, total = side_levels(codes, unary, binary, output, pos)
    unit = np.mean(unary)
    weighted = (on_outp * outp + (total - on_outp) * outn) / unit
    return np.concatenate([[0.0], np.diff(weighted)])


def charge_areas(codes, unary, binary, output, charge, pos=None):
    """Area (V s) of the differential pulse that the drain charge of launch m leaves on the output."""
    outp, outn, _, _ = side_levels(codes, unary, binary, output, pos)
    weights = np.concatenate([unary, binary]) / np.mean(unary)
    states = cell_states(codes, pos)
    areas = np.zeros(len(states))
    for m in range(1, len(states)):
        joined_p = weights[states[m] & ~states[m - 1]].sum()
        joined_n = weights[~states[m] & states[m - 1]].sum()
        jump_p = outp[m] - outn[m - 1]
        jump_n = outn[m] - outp[m - 1]
        released_p = -(charge.near * joined_p * jump_p + charge.far * joined_n * jump_n)
        released_n = -(charge.near * joined_n * jump_n + charge.far * joined_p * jump_p)
        areas[m] = output.r_load * (released_p - released_n)
    return areas


def held_output(codes, launches, unary, binary, output, kick=NO_KICK, charge=NO_CHARGE, pos=None, points=400):
    """v(outp) - v(outn): the settled levels through first-order settling, scaled by 1 + delta(t),
    plus the drain-charge pulses."""
    outp, outn, _, _ = side_levels(codes, unary, binary, output, pos)
    levels = outp - outn
    time, signal = held_waveform(levels, launches, output, points)
    moves = drain_moves(codes, unary, binary, output, pos)
    areas = charge_areas(codes, unary, binary, output, charge, pos)
    launches = np.asarray(launches, dtype=float)
    delta = np.zeros_like(time)
    pulses = np.zeros_like(time)
    for move, area, launch in zip(moves, areas, launches):
        elapsed = time - launch
        if move != 0.0:
            delta += move * kick.response(elapsed)
        if area != 0.0:
            after = np.maximum(elapsed, 0.0)
            pulses += area * after / output.tau ** 2 * np.exp(-after / output.tau)
    held = levels[np.clip(np.searchsorted(launches, time, side="right") - 1, 0, len(levels) - 1)]
    return time, signal + held * delta + pulses


# PARAMETERS FROM BLOCK RUNS

def fit_settling(time, signal, launch, initial, final, upper=0.5, lower=0.02):
    """tau of the part of a step that lies between upper and lower of the step left to go.

    The slope of log(remaining) over that part is a straight line for a first-order step.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    step = final - initial
    if not np.isfinite(step) or step == 0:
        raise ModelError("the step has no height")
    after = time > launch
    remaining = (signal[after] - final) / -step
    inside = (remaining < upper) & (remaining > lower)
    first = np.argmax(inside)
    span = np.flatnonzero(inside[first:] == 0)
    last = first + (span[0] if len(span) else len(inside) - first)
    if not inside.any() or last - first < 4:
        raise ModelError(f"fewer than four points lie between {upper:g} and {lower:g} of the step")
    slope = np.polyfit(time[after][first:last], np.log(remaining[first:last]), 1)[0]
    if slope >= 0:
        raise ModelError("the step does not decay towards its final value")
    return -1.0 / slope


def fit_kick(time, signal, launch, final, move, start=1.5e-9, stop=None):
    """Kick of a step whose drains moved by move (unit cells times volts), from start after launch
    to stop (the record's end by default).

    The output left to go, over the final level and the move, is fitted with
    k_slow exp(-t / tau_slow) - k_fast exp(-t / tau_fast).
    """
    from scipy.optimize import curve_fit

    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if move == 0 or final == 0:
        raise ModelError("a kick needs a step that moves the drains and a level to scale")
    picked = (time >= launch + start) & (time <= (time[-1] if stop is None else stop))
    elapsed = time[picked] - launch
    if len(elapsed) < 20 or elapsed[-1] < 20 * start:
        raise ModelError("the record after the step is too short to fit its kick")
    response = (signal[picked] - final) / (final * move)

    def shape(t, k_slow, tau_slow, k_fast, tau_fast):
        return k_slow * np.exp(-t / tau_slow) - k_fast * np.exp(-t / tau_fast)

    span = elapsed[-1]
    guess = (response[-1] * np.e, span / 2, response[-1] * np.e - response[0], span / 20)
    try:
        values, _ = curve_fit(shape, elapsed, response, p0=guess, maxfev=20000)
    except RuntimeError as error:
        raise ModelError(f"the kick does not fit two exponentials: {error}") from None
    k_slow, tau_slow, k_fast, tau_fast = values
    if tau_fast > tau_slow:
        k_slow, tau_slow, k_fast, tau_fast = -k_fast, tau_fast, -k_slow, tau_slow
    return Kick(float(k_slow), float(tau_slow), float(k_fast), float(tau_fast))


def step_charge(time, current, launch, before=2e-9, after=8e-9, span=1e-9):
    """Charge that a source delivers during a step beyond its currents before and after the launch."""
    from verso.measure import MeasurementError, window_mean

    start, stop = launch - before, launch + after
    try:
        initial = window_mean(time, current, start - span, start)
        final = window_mean(time, current, stop, stop + span)
        whole = window_mean(time, current, start, stop) * (stop - start)
    except MeasurementError as error:
        raise ModelError(f"the record does not hold the windows around the step: {error}") from None
    return whole - initial * before - final * after


def fit_drain_charge(high, low, swing, units):
    """Near or far share from the extra charges of two runs whose drains jump by -swing and +swing.

    Both runs carry the same switch charge and the same timing of the current step, which cancel in
    the difference, so what is left grows with the jump alone.
    """
    swing = _number("swing", swing, positive=True)
    units = _number("units", units, positive=True)
    return (_number("charge", high) - _number("charge", low)) / (2 * swing * units)
