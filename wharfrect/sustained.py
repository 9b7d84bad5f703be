"""Device stress held for a minimum time"""

# Gate-drain coupling kicks a logic line a few millivolts past its own supply
# for about 0.1 ns at every edge, and an inverter's output overshoots its
# supply by under a millivolt for a few ns where the supply's ramp ends. The
# rating of the kit's 1.8 V devices bounds what a device sees for longer, so
# the test path is judged on the voltage that each terminal pair holds for a
# whole window.

import numpy as np

from .measure import MeasureError, stress


def held_peak(time, values, hold):
    """Highest level that values stay at or above for a whole window of length hold."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("held_peak needs one time axis and one waveform of the same length")
    if not np.all(np.diff(time) >= 0):
        raise MeasureError("held_peak needs a time axis that never runs backwards")
    if hold <= 0 or time[-1] - time[0] < hold:
        raise MeasureError(f"held_peak: the record is shorter than the hold of {hold:g} s")

    # Resample on a grid a twentieth of the window, then take the lowest
    # value inside each window and the highest of those
    step = hold / 20
    grid = np.arange(time[0], time[-1] + step / 2, step)
    level = np.interp(grid, time, values)
    windows = np.lib.stride_tricks.sliding_window_view(level, 21)
    return float(np.max(np.min(windows, axis=1)))


def held_stress(waveforms, netlist_paths, prefix, hold, limit):
    """Worst held |V(a) - V(b)| of the kit's devices under prefix.

    A pair whose instantaneous peak stays under limit cannot hold more, so
    only the others are resampled.
    """
    def figure(across):
        volts = float(np.max(across))
        return held_peak(waveforms.time, across, hold) if volts > limit else volts

    return stress(waveforms, netlist_paths, prefix=prefix, plain=False, figure=figure)
