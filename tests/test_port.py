"""Tests of the port measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from wharfrect.measure import MeasureError, Waveforms
from wharfrect.port import (FREQ, SHUNT_CURRENT, differential_peak, draw, knee, shunt_current,
                            shunt_cycles, step_response, worst)

OMEGA = 2 * math.pi * FREQ
POINTS_PER_CYCLE = 64


def record(cycles, **vectors):
    """Waveforms on a uniform grid, each vector a function of time."""
    time = np.arange(int(cycles * POINTS_PER_CYCLE) + 1) / (POINTS_PER_CYCLE * FREQ)
    return Waveforms(Path("synthetic"), time, {name: function(time) for name, function in vectors.items()})


# port of 1.2 V peak differential about a 0.9 V common mode, shunt at 3 mA peak

def sinusoid_port():
    return record(120,
                  rfp=lambda t: 0.9 + 0.6 * np.sin(OMEGA * t),
                  rfn=lambda t: 0.9 - 0.6 * np.sin(OMEGA * t),
                  **{SHUNT_CURRENT: lambda t: 3e-3 * np.sin(OMEGA * t + 0.4)})


def test_differential_peak_of_a_sinusoid():
    print("port: differential peak of a 1.2 V sinusoid")
    assert differential_peak(sinusoid_port()) == pytest.approx(1.2, rel=2e-3)


def test_shunt_current_of_a_sinusoid():
    print("port: mean and peak |id| of a 3 mA sinusoid")
    current = shunt_current(sinusoid_port())
    assert current.mean == pytest.approx(2 / math.pi * 3e-3, rel=1e-3)
    assert current.peak == pytest.approx(3e-3, rel=2e-3)


def test_shunt_current_reads_the_last_cycles():
    print("port: shunt current from the last 100 cycles only")
    waves = record(150, **{SHUNT_CURRENT: lambda t: np.where(t < 40 / FREQ, 9e-3, 1e-3)
                                               * np.sin(OMEGA * t)})
    current = shunt_current(waves, cycles=100)
    assert current.peak == pytest.approx(1e-3, rel=2e-3)


def test_shunt_current_needs_enough_cycles():
    print("port: a record shorter than 100 cycles must fail")
    with pytest.raises(MeasureError):
        shunt_current(record(50, **{SHUNT_CURRENT: lambda t: np.sin(OMEGA * t)}))


def test_missing_node_fails():
    print("port: a record without rfn must fail")
    waves = record(120, rfp=lambda t: np.sin(OMEGA * t))
    with pytest.raises(MeasureError):
        differential_peak(waves)
    with pytest.raises(MeasureError):
        shunt_current(waves)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    print(f"port: worst of unequal figures, order {order}")
    figures = [("warm", 1.31), ("steady", 1.47), ("cold", 1.22)][::order]
    assert worst(figures) == ("steady", 1.47)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


# envelope stepping from 0.5 to 1.2 V with a known second-order response

def stepped(zeta, natural_cycles, t_step=100 / FREQ, cycles=400):
    omega_n = 2 * math.pi / (natural_cycles / FREQ)

    def amplitude(t):
        tau = np.clip(t - t_step, 0, None)
        omega_d = omega_n * math.sqrt(1 - zeta ** 2)
        decay = np.exp(-zeta * omega_n * tau)
        unit = 1 - decay * (np.cos(omega_d * tau) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(omega_d * tau))
        return 0.5 + 0.7 * unit

    waves = record(cycles, rfp=lambda t: 0.5 * amplitude(t) * np.sin(OMEGA * t),
                   rfn=lambda t: -0.5 * amplitude(t) * np.sin(OMEGA * t))
    t = waves.time
    return t, waves["rfp"] - waves["rfn"], t_step, t[-1]


def test_step_response_overshoot():
    print("port: overshoot of a second-order step with damping 0.5")
    t, v, t_step, t_stop = stepped(0.5, 40)
    response = step_response(t, v, t_step, t_stop)
    expected = 100 * 0.7 / 1.2 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert response.initial == pytest.approx(0.5, rel=1e-2)
    assert response.final == pytest.approx(1.2, rel=1e-2)
    assert response.overshoot_pct == pytest.approx(expected, abs=1.5)
    assert response.residual_pct < 0.5


def test_step_response_settling_scales_with_the_loop():
    print("port: settling time doubles with the natural period")
    t, v, t_step, t_stop = stepped(0.5, 20)
    fast = step_response(t, v, t_step, t_stop).settle_cycles
    t, v, t_step, t_stop = stepped(0.5, 40)
    slow = step_response(t, v, t_step, t_stop).settle_cycles
    assert 0 < fast < slow
    assert slow / fast == pytest.approx(2, rel=0.15)


def test_step_response_fails_on_sustained_ringing():
    print("port: an envelope that rings to the end must fail")
    t, v, t_step, t_stop = stepped(0.01, 40)
    with pytest.raises(MeasureError):
        step_response(t, v, t_step, t_stop)


def test_shunt_current_ends_at_t_stop():
    print("port: shunt current over the 100 cycles before a given time")
    waves = record(250, **{SHUNT_CURRENT: lambda t: np.where(t < 120 / FREQ, 2e-6, 5e-3) * np.sin(OMEGA * t)})
    current = shunt_current(waves, t_stop=110 / FREQ)
    assert current.peak == pytest.approx(2e-6, rel=2e-3)
    with pytest.raises(MeasureError):
        shunt_current(waves, t_stop=60 / FREQ)


# port ramping from 0.4 to 1.4 V over 200 cycles, shunt current rising past 1 V

def ramped_port(cycles=200):
    def amplitude(t):
        return 0.4 + 1.0 * t * FREQ / cycles

    def current(t):
        return 1e-3 * np.clip(amplitude(t) - 1.0, 0, None) * np.sin(OMEGA * t)

    return record(cycles, rfp=lambda t: 0.5 * amplitude(t) * np.sin(OMEGA * t),
                  rfn=lambda t: -0.5 * amplitude(t) * np.sin(OMEGA * t), **{SHUNT_CURRENT: current})


def test_shunt_cycles_of_a_sinusoid():
    print("port: one-cycle means of a 3 mA sinusoid")
    _, means = shunt_cycles(sinusoid_port())
    assert np.allclose(means, 2 / math.pi * 3e-3, rtol=2e-3)


def test_knee_of_a_ramp():
    print("port: knee of a ramp whose shunt opens at 1.0 V")
    # 3 uA mean needs 4.7 mV above 1.0 V, and one cycle adds 5 mV
    assert knee(ramped_port(), 3e-6) == pytest.approx(1.0075, abs=6e-3)
    assert knee(ramped_port(), 100e-6) == pytest.approx(1.157, abs=6e-3)


def test_knee_must_start_below_and_be_reached():
    print("port: a knee never reached, or passed before the span, must fail")
    with pytest.raises(MeasureError):
        knee(ramped_port(), 1.0)
    with pytest.raises(MeasureError):
        knee(ramped_port(), 3e-6, t_start=180 / FREQ)


def test_draw_of_a_resistor_and_a_reversed_diode():
    print("port: draw of 1 V across 1 Mohm plus a branch whose current sign is reversed")
    waves = record(20, v=lambda t: np.sin(OMEGA * t), i=lambda t: 1e-6 * np.sin(OMEGA * t))
    t = waves.time
    resistor = (waves["v"], waves["i"])
    reversed_sign = (waves["v"], -waves["i"])
    assert draw(t, [resistor]) == pytest.approx(0.5e-6, rel=2e-3)
    assert draw(t, [resistor, reversed_sign]) == pytest.approx(1e-6, rel=2e-3)
    with pytest.raises(MeasureError):
        draw(t, [])
