"""Tests of the held stress"""

import numpy as np
import pytest

from wharfrect.measure import MeasureError
from wharfrect.sustained import held_peak, held_stress

HOLD = 1e-9


class Waves(dict):
    """A raw file's stand-in: a time axis and named node voltages."""

    def __init__(self, time, nodes):
        super().__init__(nodes)
        self.time = time
        self.path = "made up"


def plateau(time, start, stop, level):
    return np.where((time >= start) & (time < stop), level, 0.0)


def test_spike_is_not_held():
    time = np.linspace(0, 20e-9, 4001)
    wave = plateau(time, 2e-9, 12e-9, 1.9) + plateau(time, 5e-9, 5.1e-9, 0.06)
    print("checking a 0.1 ns spike on a 10 ns plateau")
    assert wave.max() == pytest.approx(1.96)
    assert held_peak(time, wave, HOLD) == pytest.approx(1.9, abs=1e-9)


def test_held_level_is_found():
    time = np.linspace(0, 20e-9, 4001)
    wave = plateau(time, 2e-9, 12e-9, 1.0) + plateau(time, 6e-9, 8e-9, 1.0)
    print("checking a 2 ns step to twice the plateau")
    assert held_peak(time, wave, HOLD) == pytest.approx(2.0, abs=1e-9)


def test_short_or_garbled_record_fails():
    time = np.linspace(0, 0.5e-9, 11)
    print("checking a record shorter than the hold, and mismatched lengths")
    with pytest.raises(MeasureError):
        held_peak(time, np.ones_like(time), HOLD)
    with pytest.raises(MeasureError):
        held_peak(np.linspace(0, 5e-9, 11), np.ones(10), HOLD)


def deck(tmp_path):
    path = tmp_path / "pair.sp"
    path.write_text("* two switches\n"
                    "xa a g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                    "xb b g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                    ".end\n")
    return path


@pytest.mark.parametrize("first, second, worst", [(1.5, 1.8, "xb"), (1.8, 1.5, "xa")])
def test_worst_device_in_both_orders(tmp_path, first, second, worst):
    time = np.linspace(0, 20e-9, 4001)
    waves = Waves(time, {"a": plateau(time, 2e-9, 12e-9, first), "b": plateau(time, 2e-9, 12e-9, second),
                         "g": np.zeros_like(time)})
    print(f"checking drains at {first} and {second} V")
    result = held_stress(waves, [deck(tmp_path)], "", HOLD, 1.0)
    assert result.device == worst
    assert result.volts == pytest.approx(max(first, second), abs=1e-9)


def test_missing_node_fails(tmp_path):
    time = np.linspace(0, 20e-9, 4001)
    waves = Waves(time, {"a": np.zeros_like(time), "g": np.zeros_like(time)})
    print("checking a deck node that the record lacks")
    with pytest.raises(MeasureError):
        held_stress(waves, [deck(tmp_path)], "", HOLD, 1.0)
