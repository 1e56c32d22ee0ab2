from dataclasses import dataclass

import numpy as np

from verso.measure import (MeasurementError, Settling, falling_edges, logic_level, settling,
                           window_mean)


# CROSSINGS
def crossings(time, values, level, direction):
    """Times where values cross level upwards (direction 1) or downwards (-1), linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def rising_edges(time, clock, vdd):
    """Rising vdd/2 crossings of a clock, with the same 30% and 70% hysteresis as falling_edges."""
    return falling_edges(time, vdd - np.asarray(clock, dtype=float), vdd)


# PULSES
@dataclass(frozen=True)
class Pulse:
    rise: float
    fall: float
    peak: float

    @property
    def width(self):
        return self.fall - self.rise


def high_pulses(time, values, vdd):
    """Stretches above vdd/2, each from its rising to its falling crossing.

    A stretch cut by either end of the record is no pulse and is left out.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    middle = 0.5 * vdd
    rises = crossings(time, values, middle, 1)
    falls = crossings(time, values, middle, -1)
    falls = falls[falls > rises[0]] if rises.size else falls[:0]
    pulses = []
    for rise, fall in zip(rises, falls):
        inside = (time > rise) & (time < fall)
        peak = float(np.max(values[inside])) if inside.any() else middle
        pulses.append(Pulse(float(rise), float(fall), peak))
    return pulses


def _extreme(time, values, start, stop, pick):
    inside = (time >= start) & (time < stop)
    return float(pick(values[inside])) if inside.any() else float(np.interp(start, time, values))


# GATED CLOCK
@dataclass(frozen=True)
class GatedClock:
    min_pulse: float            # shortest high pulse or low gap between consecutive pulses
    pulses: int
    gated: int                  # judged periods with clk_en low at their rising clk edge
    delays: tuple               # ck rise after the rising clk edge of its period, each pulse
    faults: tuple               # every broken expectation, in time order


def gated_clock(time, clk, clk_en, ck, vdd):
    """Pulses of a gated clock, judged period by period against the enable latched at each rising clk edge.

    A period runs from one rising clk edge to the next, so the stretch after the last rising edge is
    not judged. A ck pulse belongs to the period in which it rises. A period whose enable is high must
    hold exactly one pulse, and one whose enable is low none, with ck below 30% of vdd throughout.
    Every pulse must reach 70% of vdd, and ck must fall below 30% of vdd between two pulses.
    """
    time = np.asarray(time, dtype=float)
    clk_en = np.asarray(clk_en, dtype=float)
    ck = np.asarray(ck, dtype=float)
    edges = rising_edges(time, clk, vdd)
    if edges.size < 2:
        raise MeasurementError(f"the clock rises {edges.size} times, at least two rising edges are needed")
    pulses = [pulse for pulse in high_pulses(time, ck, vdd) if pulse.rise < edges[-1]]
    if not pulses:
        raise MeasurementError(
            f"ck never rises through {0.5 * vdd:.3g} V between the first and last rising clk edge"
        )

    faults = []
    early = [pulse for pulse in pulses if pulse.rise < edges[0]]
    for pulse in early:
        faults.append((pulse.rise, f"a ck pulse rises at {pulse.rise * 1e9:.4f} ns, before the first "
                                   "rising clk edge"))

    # PERIODS
    delays = []
    gated = 0
    for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        enabled = logic_level(time, clk_en, start, vdd, f"clk_en at rising clk edge {index}")
        members = [pulse for pulse in pulses if start <= pulse.rise < stop]
        delays += [pulse.rise - start for pulse in members]
        where = f"period {index} ({start * 1e9:.4f} ns to {stop * 1e9:.4f} ns)"
        if enabled and len(members) != 1:
            faults.append((start, f"{where} holds {len(members)} ck pulses with clk_en high, 1 expected"))
        if not enabled:
            gated += 1
            peak = _extreme(time, ck, start, stop, np.max)
            if members:
                faults.append((start, f"{where} holds {len(members)} ck pulses with clk_en low, "
                                      "none expected"))
            elif peak >= 0.3 * vdd:
                faults.append((start, f"{where} has clk_en low but ck reaches {peak:.4g} V, "
                                      "30% of vdd or more"))

    # SHAPES
    for pulse in pulses:
        if pulse.peak < 0.7 * vdd:
            faults.append((pulse.rise, f"the ck pulse at {pulse.rise * 1e9:.4f} ns reaches only "
                                       f"{pulse.peak:.4g} V, below 70% of vdd"))
    spans = [pulse.width for pulse in pulses]
    for before, after in zip(pulses[:-1], pulses[1:]):
        spans.append(after.rise - before.fall)
        trough = _extreme(time, ck, before.fall, after.rise, np.min)
        if trough > 0.3 * vdd:
            faults.append((before.fall, f"ck falls only to {trough:.4g} V between the pulses at "
                                        f"{before.rise * 1e9:.4f} ns and {after.rise * 1e9:.4f} ns"))
    faults.sort(key=lambda fault: fault[0])
    return GatedClock(min(spans), len(pulses), gated, tuple(delays),
                      tuple(text for _, text in faults))


# GATE STEPS
def gate_launches(time, up_gate, down_gate, vdd):
    """50% points of the one falling edge of up_gate and the one of down_gate, which must come later."""
    launches = []
    for name, gate in (("the up step's gate", up_gate), ("the down step's gate", down_gate)):
        edges = falling_edges(time, gate, vdd)
        if edges.size != 1:
            raise MeasurementError(f"{name} falls {edges.size} times, exactly once expected")
        launches.append(float(edges[0]))
    if launches[1] <= launches[0]:
        raise MeasurementError(
            f"the down step's gate falls at {launches[1] * 1e9:.4f} ns, not after the up step's "
            f"at {launches[0] * 1e9:.4f} ns"
        )
    return tuple(launches)


@dataclass(frozen=True)
class GateStep:
    launch: float
    initial: float              # mean over the span before the launch
    final: float                # mean over the span before launch + hold
    settling: Settling


def gate_step(time, signal, launch, hold, window, band, span=1e-9):
    """Settling of a step launched at a gate edge, to the last exit from final +/- band within window."""
    if not span <= window <= hold:
        raise MeasurementError(
            f"the settling window of {window * 1e9:g} ns must lie between the {span * 1e9:g} ns span "
            f"and the {hold * 1e9:g} ns hold"
        )
    initial = window_mean(time, signal, launch - span, launch)
    final = window_mean(time, signal, launch + hold - span, launch + hold)
    return GateStep(launch, initial, final, settling(time, signal, launch, window, band, final))
