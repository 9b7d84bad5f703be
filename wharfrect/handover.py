"""Figures of the housekeeping handover from a dead start"""

from typing import NamedTuple, Optional

import numpy as np

from wharfrect.measure import MeasureError, as_pair, crossing, value_at

READY_LEVEL = 0.5

# VOUT under which a logic line's level means nothing
VOUT_LOGIC = 0.3


class Handover(NamedTuple):
    vout_peak: float
    ready_time: Optional[float]
    vout_at_ready: Optional[float]


def handover(t, vout, ready, level=READY_LEVEL):
    """VOUT's peak, and the time of READY's first rise and VOUT there.

    A READY that never rose leaves both of its figures out, so that the rows
    reading them fail rather than pass on a stand-in value.
    """
    t, vout = as_pair(t, vout)
    _, ready = as_pair(t, ready)
    if len(ready) != len(t):
        raise MeasureError("READY and VOUT have different lengths")
    peak = float(np.max(vout))

    # a READY already high at the first point has no rise to time
    if ready[0] >= level:
        raise MeasureError(f"READY starts at {ready[0]:.4g} V, above {level} V")
    try:
        rise = crossing(t, ready, level)
    except MeasureError:
        return Handover(peak, None, None)
    return Handover(peak, rise, value_at(t, vout, rise))


def last_rise(t, line, vout, level=READY_LEVEL, vout_logic=VOUT_LOGIC):
    """Start of the high stretch that a logic line ends the run in, or None if it ends low.

    The line is high above level times VOUT, and only while VOUT is over
    vout_logic, under which its level means nothing.
    """
    t, line = as_pair(t, line)
    _, vout = as_pair(t, vout)
    if len(line) != len(vout):
        raise MeasureError("the line and VOUT have different lengths")
    high = (line > level * vout) & (vout > vout_logic)
    if not high[-1]:
        return None
    low = np.flatnonzero(~high)
    return float(t[low[-1] + 1]) if len(low) else float(t[0])


def vref_error(t, vref, handed, vout):
    """VREF's deviation where the handed latch last rose, as a share of its last value.

    A latch that is low at the end gives None, so that a row reading the figure
    fails rather than passes.
    """
    t, vref = as_pair(t, vref)
    if len(vref) != len(handed):
        raise MeasureError("VREF and the latch have different lengths")
    final = vref[-1]
    if final <= 0:
        raise MeasureError(f"VREF ends at {final:.4g} V")
    rise = last_rise(t, handed, vout)
    if rise is None:
        return None
    return value_at(t, vref, rise) / final - 1


def worst(results):
    """Highest peak, latest READY and lowest VOUT at READY over several runs.

    The READY figures are left out if READY failed to rise in any run.
    """
    results = list(results)
    if not results:
        raise MeasureError("no runs to judge")
    peak = max(result.vout_peak for result in results)
    if any(result.ready_time is None for result in results):
        return Handover(peak, None, None)
    return Handover(peak, max(result.ready_time for result in results),
                    min(result.vout_at_ready for result in results))


def figure_lines(name, result):
    """Lines 'figure = value' for one run or the worst, without a missing figure."""
    suffix = f"_{name}" if name else ""
    lines = [f"vout_peak{suffix} = {result.vout_peak:.6g}"]
    if result.ready_time is not None:
        lines.append(f"ready_time_us{suffix} = {result.ready_time * 1e6:.6g}")
        lines.append(f"v_ready{suffix} = {result.vout_at_ready:.6g}")
    return lines
