"""Port swing and port shunt current"""

from typing import NamedTuple

import numpy as np

from .measure import MeasureError, as_pair, cycle_means, resample

FREQ = 915e6

# ngspice signs @m[id] by the device's own source and drain, which swap every
# half cycle in the port shunt, so only the magnitude is used.
SHUNT_CURRENT = "@m.xdut.xport.xmport.msky130_fd_pr__nfet_01v8[id]"


class ShuntCurrent(NamedTuple):
    mean: float
    peak: float


class StepResponse(NamedTuple):
    initial: float
    final: float
    overshoot_pct: float
    settle_cycles: float
    residual_pct: float


def differential(waves, positive="rfp", negative="rfn"):
    """Time and v(positive) - v(negative) of a record."""
    return as_pair(waves.time, waves[positive] - waves[negative])


def differential_peak(waves, positive="rfp", negative="rfn", t_start=None, t_stop=None):
    """Largest |v(positive) - v(negative)| over the span."""
    t, v = differential(waves, positive, negative)
    start = t[0] if t_start is None else t_start
    stop = t[-1] if t_stop is None else t_stop
    keep = (t >= start) & (t <= stop)
    if not np.any(keep):
        raise MeasureError(f"span {start:.6g} to {stop:.6g} s holds no point of the record")
    return float(np.max(np.abs(v[keep])))


def shunt_current(waves, freq=FREQ, cycles=100, t_stop=None, vector=SHUNT_CURRENT):
    """Mean of |id| over the whole cycles that end at t_stop (the record's end), and its peak there."""
    t, i = as_pair(waves.time, waves[vector])
    stop = t[-1] if t_stop is None else t_stop
    start = stop - cycles / freq
    if start < t[0] - 1e-9 * (t[-1] - t[0]):
        raise MeasureError(f"record holds {(stop - t[0]) * freq:.1f} cycles before {stop:.6g} s, "
                           f"fewer than {cycles}")
    _, (samples,) = resample(t, freq, start, stop, np.abs(i))
    return ShuntCurrent(float(np.mean(samples)), float(np.max(samples)))


def shunt_cycles(waves, freq=FREQ, t_start=None, t_stop=None, vector=SHUNT_CURRENT):
    """Centre time and mean |id| of each whole cycle of the span."""
    t, i = as_pair(waves.time, waves[vector])
    grid, (samples,) = resample(t, freq, t_start, t_stop, np.abs(i))
    return grid.mean(axis=1), samples.mean(axis=1)


def knee(waves, current, freq=FREQ, t_start=None, t_stop=None, positive="rfp", negative="rfn",
         vector=SHUNT_CURRENT):
    """Port differential peak of the first cycle in which the shunt's mean |id| exceeds current.

    The span must begin below the knee, so a record that starts above it, or
    never reaches it, fails.
    """
    t, v = differential(waves, positive, negative)
    _, peaks = envelope(t, v, freq, t_start, t_stop)
    _, means = shunt_cycles(waves, freq, t_start, t_stop, vector)
    above = np.flatnonzero(means > current)
    if not len(above):
        raise MeasureError(f"shunt never exceeds {current:.3g} A in the span")
    if above[0] == 0:
        raise MeasureError(f"shunt already exceeds {current:.3g} A in the span's first cycle")
    return float(peaks[above[0]])


def draw(t, branches, freq=FREQ, t_start=None, t_stop=None):
    """Mean power dissipated in branches, each a pair of voltage across and current through it.

    Each branch dissipates |v| |i|, which holds for a diode or resistor whose
    current sign follows its own terminals (the kit's @m[id] does not).
    """
    if not branches:
        raise MeasureError("no branch to take the draw of")
    total = 0.0
    for v, i in branches:
        total += float(np.mean(cycle_means(t, np.abs(np.asarray(v)) * np.abs(np.asarray(i)), freq,
                                           t_start, t_stop)))
    return total


def envelope(t, v, freq=FREQ, t_start=None, t_stop=None):
    """Centre time and peak |v| of each whole cycle of the span."""
    grid, (samples,) = resample(t, freq, t_start, t_stop, v)
    return grid.mean(axis=1), np.max(np.abs(samples), axis=1)


def step_response(t, v, t_step, t_stop, freq=FREQ, lead_cycles=20, tail_cycles=50, band=0.05):
    """Overshoot, settling time and residual swing of v's envelope after a step at t_step.

    The initial level is the envelope's mean over the lead_cycles before the
    step, the final level its mean over the last tail_cycles before t_stop.
    Overshoot is the excursion past the final level, in the direction of the
    step, as a share of the final level. The settling time counts the cycles from the
    step to the last cycle outside band times the final level. The residual is
    the envelope's peak-to-peak over the tail as a share of the final level.
    """
    t, v = as_pair(t, v)
    before_times, before = envelope(t, v, freq, t_step - lead_cycles / freq, t_step)
    times, peaks = envelope(t, v, freq, t_step, t_stop)
    if len(peaks) < 2 * tail_cycles:
        raise MeasureError(f"{len(peaks)} cycles after the step, fewer than {2 * tail_cycles}")

    initial = float(np.mean(before))
    tail = peaks[-tail_cycles:]
    final = float(np.mean(tail))
    size = final - initial
    if abs(size) < band * final:
        raise MeasureError(f"step of {size:.4g} V from {initial:.4g} V is inside the settling band")

    # Take the excursion past the final level
    beyond = (peaks - final) if size > 0 else (final - peaks)
    overshoot = max(0.0, float(np.max(beyond))) / final * 100

    # Find the last cycle outside the band, which must lie before the tail
    outside = np.flatnonzero(np.abs(peaks - final) > band * final)
    if len(outside) and outside[-1] >= len(peaks) - tail_cycles:
        raise MeasureError(f"envelope still outside {band:.0%} of {final:.4g} V in the last {tail_cycles} cycles")
    settle = 0.0 if len(outside) == 0 else float((times[outside[-1]] - t_step) * freq + 0.5)

    residual = float(np.ptp(tail)) / final * 100
    return StepResponse(initial, final, overshoot, settle, residual)


def worst(figures):
    """Name and value of the largest of (name, value) pairs."""
    figures = list(figures)
    if not figures:
        raise MeasureError("no figure to choose the worst from")
    for name, value in figures:
        if not np.isfinite(value):
            raise MeasureError(f"figure {name} is {value}")
    return max(figures, key=lambda pair: pair[1])
