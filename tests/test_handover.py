"""Tests of the handover figures"""

import numpy as np
import pytest

from wharfrect.handover import Handover, figure_lines, handover, worst
from wharfrect.measure import MeasureError

T = np.linspace(0, 50e-6, 5001)


def dead_start(ready_at=None):
    """VOUT rising to 1.8 V with an overshoot, READY following VOUT from ready_at."""
    vout = 1.8 * (1 - np.exp(-T / 3e-6)) + 0.3 * np.exp(-((T - 8e-6) / 2e-6) ** 2)
    ready = np.zeros_like(T)
    if ready_at is not None:
        ready = np.where(T >= ready_at, vout, 0.0)
    return vout, ready


def test_ready_that_rose_gives_its_figures():
    print("handover: READY rising at 12 us")
    vout, ready = dead_start(ready_at=12e-6)
    result = handover(T, vout, ready)
    assert result.vout_peak == pytest.approx(vout.max())
    assert result.ready_time == pytest.approx(12e-6, abs=2e-8)
    assert result.vout_at_ready == pytest.approx(np.interp(12e-6, T, vout), abs=1e-2)
    names = [line.split(" = ")[0] for line in figure_lines("5ma", result)]
    assert names == ["vout_peak_5ma", "ready_time_us_5ma", "v_ready_5ma"]


def test_ready_that_never_rose_gives_no_figure():
    print("handover: READY held low through the run")
    vout, ready = dead_start()
    result = handover(T, vout, ready)
    assert result.ready_time is None and result.vout_at_ready is None
    lines = figure_lines("", result)
    assert not any(line.startswith(("ready_time_us", "v_ready")) for line in lines)


def test_worst_drops_ready_figures_when_one_run_never_rose():
    print("handover: worst of a run that rose and one that did not")
    vout, ready = dead_start(ready_at=12e-6)
    rose = handover(T, vout, ready)
    never = handover(T, *dead_start())
    combined = worst([rose, never])
    assert combined.ready_time is None and combined.vout_at_ready is None
    assert combined.vout_peak == pytest.approx(max(rose.vout_peak, never.vout_peak))
    assert worst([rose, rose]) == rose


def test_ready_high_from_the_start_is_an_error():
    print("handover: READY high at the first point")
    vout, _ = dead_start()
    with pytest.raises(MeasureError):
        handover(T, vout, np.ones_like(T))


def test_no_runs_is_an_error():
    print("handover: nothing to judge")
    with pytest.raises(MeasureError):
        worst([])
    assert Handover(1.0, None, None).ready_time is None
