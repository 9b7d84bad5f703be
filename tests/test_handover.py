"""Tests of the handover figures"""

import numpy as np
import pytest

from wharfrect.handover import Handover, figure_lines, handover, last_rise, vref_error, worst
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


def settling_reference(handed_at=None, overshoot=0.2):
    """VREF falling to 0.45 V from 0.45 V plus overshoot, the latch following VOUT from handed_at."""
    vout = np.full_like(T, 1.6)
    vref = 0.45 * (1 + overshoot * np.exp(-T / 5e-6))
    handed = np.zeros_like(T)
    if handed_at is not None:
        handed = np.where(T >= handed_at, vout, 0.0)
    return vref, handed, vout


def test_vref_error_at_the_handover():
    print("handover: latch set at 10 us on a VREF 20% high at the start")
    vref, handed, vout = settling_reference(handed_at=10e-6)
    expected = 0.2 * np.exp(-2) / (1 + 0.2 * np.exp(-10))
    assert vref_error(T, vref, handed, vout) == pytest.approx(expected, rel=1e-2)

    print("handover: the same VREF rising from 20% low gives a negative error")
    low = settling_reference(handed_at=10e-6, overshoot=-0.2)
    assert vref_error(T, *low) == pytest.approx(-0.2 * np.exp(-2) / (1 - 0.2 * np.exp(-10)), rel=1e-2)

    print("handover: a later handover gives a smaller error")
    later = settling_reference(handed_at=30e-6)
    assert abs(vref_error(T, *later)) < abs(vref_error(T, vref, handed, vout)) / 10


def test_vref_error_without_a_handover_gives_no_figure():
    print("handover: latch never set")
    assert vref_error(T, *settling_reference()) is None


def test_vref_error_of_bad_inputs_is_an_error():
    print("handover: vectors of different lengths")
    vref, handed, vout = settling_reference(handed_at=10e-6)
    with pytest.raises(MeasureError):
        vref_error(T, vref[:-5], handed, vout)
    with pytest.raises(MeasureError):
        vref_error(T, vref, handed, vout[:-5])


def test_last_rise_skips_an_early_glitch():
    print("handover: latch glitching high at 1 us, low, then set at 20 us")
    vout = np.minimum(T / 2e-6, 1.0) * 1.6
    line = np.where((T > 1e-6) & (T < 1.5e-6), vout, 0.0) + np.where(T >= 20e-6, vout, 0.0)
    assert last_rise(T, line, vout) == pytest.approx(20e-6, abs=2e-8)

    print("handover: a line that ends low has no rise")
    assert last_rise(T, np.where(T < 30e-6, vout, 0.0), vout) is None

    print("handover: a line high from the start rises where VOUT passes the logic level")
    assert last_rise(T, vout, vout) == pytest.approx(0.3 / 1.6 * 2e-6, abs=2e-8)
