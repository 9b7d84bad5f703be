"""Tests of the measurement module"""

import math
import re
import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wharfrect import kit
from wharfrect.measure import (MeasureError, NotSettled, available_power_w, average_power, crossing,
                               cycle_means, efficiency_pct, loss_shares, phasor, port_parallel_rc,
                               read_raw, settled, stress, value_at)

CASES = Path(__file__).parent / "cases"
FREQ = 915e6
OMEGA = 2 * math.pi * FREQ
TAU = 1.7e-6
WINDOW_START = 2e-9


@pytest.fixture(scope="session")
def folder(tmp_path_factory):
    run = tmp_path_factory.mktemp("cases")
    shutil.copytree(CASES, run, dirs_exist_ok=True)
    (run / "kit_tt.spice").write_text(kit.corner_header("tt") + "\n")
    return run


def simulate(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


@pytest.fixture(scope="session")
def port(folder):
    simulate(folder, "port.cir")
    return read_raw(folder / "port.raw")


@pytest.fixture(scope="session")
def settle(folder):
    simulate(folder, "settle.cir")
    return read_raw(folder / "settle_3us.raw"), read_raw(folder / "settle_20us.raw")


@pytest.fixture(scope="session")
def stress_runs(folder):
    simulate(folder, "stress_first.cir")
    simulate(folder, "stress_last.cir")
    return folder


# sinusoid 0.3 + 0.5 sin(w t + 30 deg), which is 0.3 + 0.5 cos(w t - 60 deg)

def test_sinusoid_amplitude_phase_and_mean(port):
    t, v = port.time, port["v(sig)"]
    expected = 0.5 * np.exp(-1j * math.radians(60))

    x = phasor(t, v, FREQ, WINDOW_START)
    assert abs(x) == pytest.approx(0.5, rel=0.005)
    assert math.degrees(np.angle(x)) == pytest.approx(-60, abs=0.3)
    assert abs(phasor(t, v, FREQ, 5.3e-9, 17.1e-9) - expected) < 0.0025
    assert np.allclose(cycle_means(t, v, FREQ, WINDOW_START), 0.3, atol=2e-4)


def test_cycle_means_weight_by_time(port):
    t, v = port.time, port["v(sig)"]

    # Thin the second half of every cycle, so sample means lean high
    phase = (t * FREQ) % 1
    keep = (phase < 0.5) | (np.arange(len(t)) % 3 == 0)
    assert np.mean(v[keep][t[keep] > WINDOW_START]) > 0.35

    means = cycle_means(t[keep], v[keep], FREQ, WINDOW_START)
    assert np.allclose(means, 0.3, atol=1e-3)


def test_window_must_hold_whole_cycles(port):
    t, v = port.time, port["v(sig)"]
    with pytest.raises(MeasureError):
        phasor(t, v, FREQ, 10e-9, 10e-9 + 0.9 / FREQ)
    with pytest.raises(MeasureError):
        phasor(t, v, FREQ, WINDOW_START, t[-1] + 1e-9)


# power and efficiency

def test_available_power_and_efficiency():
    assert available_power_w(0) == pytest.approx(1e-3, rel=1e-12)
    assert available_power_w(10) == pytest.approx(10e-3, rel=1e-12)
    assert available_power_w(-12) == pytest.approx(63.0957e-6, rel=1e-5)
    assert efficiency_pct(3e-6, -12) == pytest.approx(4.7547, rel=1e-4)
    with pytest.raises(MeasureError):
        efficiency_pct(2e-3, 0)


def test_resistor_power_and_swapped_load(port):
    t, v = port.time, port["v(sig)"]
    expected = (0.3 ** 2 + 0.5 ** 2 / 2) / 1e3

    forward = average_power(t, v, port["i(vfwd)"], FREQ, WINDOW_START)
    assert forward == pytest.approx(expected, rel=0.01)
    assert efficiency_pct(forward, 0) == pytest.approx(21.5, rel=0.01)

    # Reversed current sense: the power flips and efficiency is refused
    reverse = average_power(t, v, port["i(vrev)"], FREQ, WINDOW_START)
    assert reverse == pytest.approx(-forward, rel=1e-9)
    with pytest.raises(MeasureError):
        efficiency_pct(reverse, 0)


# port of 2 kohm parallel 0.5 pF fed from 50 ohm

def test_port_parallel_rc(port):
    t, v, i = port.time, port["v(port)"], port["i(vin)"]
    r_p, c_p = port_parallel_rc(t, v, i, FREQ, WINDOW_START)
    assert r_p == pytest.approx(2000, rel=0.01)
    assert c_p == pytest.approx(0.5e-12, rel=0.01, abs=0)

    amplitude = 1 / abs(1 + 50 * (1 / 2000 + 1j * OMEGA * 0.5e-12))
    power = average_power(t, v, i, FREQ, WINDOW_START)
    assert power == pytest.approx(amplitude ** 2 / (2 * 2000), rel=0.01)


def test_port_refuses_outflow_and_zero_voltage(port):
    t, v, i = port.time, port["v(port)"], port["i(vin)"]
    with pytest.raises(MeasureError):
        port_parallel_rc(t, v, -i, FREQ, WINDOW_START)
    with pytest.raises(MeasureError):
        port_parallel_rc(t, np.zeros_like(v), i, FREQ, WINDOW_START)


def test_loss_shares_in_both_orders(port):
    t = port.time
    load = ("load", port["v(sig)"], port["i(vfwd)"])
    amplitude = 1 / abs(1 + 50 * (1 / 2000 + 1j * OMEGA * 0.5e-12))
    expected = {"load": 215e-6, "rp": amplitude ** 2 / 4000}

    # Take Rp through the port current, since Cp takes no real power
    rp = ("rp", port["v(port)"], port["i(vin)"])

    for branches in ([load, rp], [rp, load]):
        rows = loss_shares(t, FREQ, branches, 1e-3, WINDOW_START)
        assert [row.name for row in rows] == ["rp", "load"]
        for row in rows:
            assert row.power == pytest.approx(expected[row.name], rel=0.01)
            assert row.share == pytest.approx(expected[row.name] / 1e-3, rel=0.01)


def test_loss_shares_refuse_reversed_branch_and_no_port_power(port):
    t = port.time
    reversed_load = ("load", port["v(sig)"], port["i(vrev)"])
    with pytest.raises(MeasureError):
        loss_shares(t, FREQ, [reversed_load], 1e-3, WINDOW_START)
    with pytest.raises(MeasureError):
        loss_shares(t, FREQ, [("load", port["v(sig)"], port["i(vfwd)"])], 0.0, WINDOW_START)


# crossings of 0.3 + 0.5 sin(w t + 30 deg)

@pytest.mark.parametrize("level, rising, angle_deg", [
    (0.3, True, 330.0),
    (0.3, False, 150.0),
    (0.7, True, math.degrees(math.asin(0.8)) - 30),
    (0.7, False, 180 - math.degrees(math.asin(0.8)) - 30),
])
def test_crossing_edges(port, level, rising, angle_deg):
    expected = angle_deg / 360 / FREQ
    assert crossing(port.time, port["v(sig)"], level, rising) == pytest.approx(expected, abs=2e-12)


def test_crossing_none_and_value_at(port):
    t, v = port.time, port["v(sig)"]
    for rising in (True, False):
        with pytest.raises(MeasureError):
            crossing(t, v, 0.85, rising)

    expected = 0.3 + 0.5 * math.sin(OMEGA * 0.5e-9 + math.radians(30))
    assert value_at(t, v, 0.5e-9) == pytest.approx(expected, abs=1e-3)
    with pytest.raises(MeasureError):
        value_at(t, v, t[-1] + 1e-12)


# raw files

def test_binary_and_ascii_agree_and_names(port, folder):
    text = read_raw(folder / "port_ascii.raw")
    assert np.allclose(text.time, port.time, rtol=1e-12, atol=0)
    assert np.allclose(text["v(sig)"], port["v(sig)"], rtol=1e-12, atol=1e-15)

    assert port["V(SIG)"] is port["sig"]
    assert port["vfwd#branch"] is port["I(Vfwd)"]
    assert "v(nothere)" not in port
    with pytest.raises(MeasureError):
        port["v(nothere)"]


def points_of(data):
    return int(re.search(rb"No\. Points: *(\d+)", data).group(1))


def drop_points(data, count):
    """Cut whole points off the end, leaving a file that ends cleanly."""
    points = points_of(data)
    if b"Binary:\n" in data:
        return data[:len(data) - count * 6 * 8]
    return data[:re.search(rb"\n *%d\t" % (points - count), data).start() + 1]


def spoil_value(data):
    """Put a NaN where one value was."""
    if b"Binary:\n" in data:
        offset = data.index(b"Binary:\n") + 8 + 10 * 6 * 8 + 8
        return data[:offset] + struct.pack("<d", math.nan) + data[offset + 8:]
    return re.sub(rb"\n\t[-0-9.e+]+\n", b"\n\tnan\n", data, count=1)


DAMAGE = {
    "cut mid-record": lambda data: data[:-13],
    "three points short": lambda data: drop_points(data, 3),
    "header only": lambda data: data[:re.search(rb"(Binary|Values):\n", data).end()],
    "cut in the header": lambda data: data[:data.index(b"\nVariables:") + 20],
    "point count garbled": lambda data: re.sub(rb"(No\. Points: *)(\d)", rb"\1O\2", data, count=1),
    "point count too low": lambda data: data.replace(b"No. Points: %d" % points_of(data),
                                                       b"No. Points: %d" % (points_of(data) - 1)),
    "variable count wrong": lambda data: data.replace(b"No. Variables: 6", b"No. Variables: 5"),
    "variables line garbled": lambda data: data.replace(b"\nVariables:\n", b"\nVaraibles:\n"),
    "title garbled": lambda data: b"\x00\x01\x02\x03\x04\x05" + data[6:],
    "value not a number": spoil_value,
}


@pytest.mark.parametrize("name", ["port.raw", "port_ascii.raw"])
@pytest.mark.parametrize("damage", list(DAMAGE))
def test_damaged_raw_file_fails(port, folder, tmp_path, name, damage):
    data = (folder / name).read_bytes()
    spoiled = DAMAGE[damage](data)
    assert spoiled != data
    target = tmp_path / name
    target.write_bytes(spoiled)
    with pytest.raises(MeasureError):
        read_raw(target)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw")


# settling of 1.0 + 0.1 exp(-t / 1.7 us) with 20 mV of ripple

def hand_drift(t_end, cycles=200):
    """Drift per cycles from the slope at the centre of the last cycles."""
    centre = t_end - cycles / 2 / FREQ
    excess = 0.1 * math.exp(-centre / TAU)
    return -excess / TAU * (cycles / FREQ) / (1 + excess), 1 + excess


def test_settling_refused_at_3us(settle):
    early, _ = settle
    drift, value = hand_drift(early.time[-1])
    with pytest.raises(NotSettled) as refusal:
        settled(early.time, early["v(out)"], FREQ)
    assert refusal.value.drift == pytest.approx(drift, rel=0.02)
    assert refusal.value.value == pytest.approx(value, abs=1e-4)


def test_settling_accepted_at_20us(settle):
    _, late = settle
    value, drift = settled(late.time, late["v(out)"], FREQ)
    assert value == pytest.approx(1.0, abs=2e-5)
    assert abs(drift) < 1e-5


def test_settling_threshold(settle):
    _, late = settle
    t, v = late.time, late["v(out)"]

    # Solve drift = 1e-3 for the excess x = 0.1 exp(-t_c / tau)
    scale = 200 / (FREQ * TAU)
    excess = 1e-3 / (scale - 1e-3)
    threshold = TAU * math.log(0.1 / excess) + 100 / FREQ
    assert 4.2e-6 < threshold < 4.7e-6

    before = t <= threshold - 0.15e-6
    with pytest.raises(NotSettled):
        settled(t[before], v[before], FREQ)
    after = t <= threshold + 0.15e-6
    assert abs(settled(t[after], v[after], FREQ)[1]) <= 1e-3


def test_settling_needs_enough_cycles(settle):
    _, late = settle
    t, v = late.time, late["v(out)"]
    assert abs(settled(t[t >= t[-1] - 201 / FREQ], v[t >= t[-1] - 201 / FREQ], FREQ)[1]) < 1e-5

    short = t >= t[-1] - 199 / FREQ
    with pytest.raises(NotSettled):
        settled(t[short], v[short], FREQ)


def test_cycle_means_follow_the_exponential(settle):
    early, _ = settle
    t_end = early.time[-1]
    means = cycle_means(early.time, early["v(out)"], FREQ, t_end - 10 / FREQ, t_end)
    centres = t_end - (np.arange(10)[::-1] + 0.5) / FREQ
    assert np.allclose(means, 1 + 0.1 * np.exp(-centres / TAU), atol=5e-5)


# stress: a = 0.9 + 0.5 sin, b = 0.3, c = 0.2 cos, n = -0.6 + 0.3 sin, m = 0.1

HAND_STRESS = {
    "xdut.xc1": (1.7, ("c0", "c1")),
    "xdut.xm1": (0.9 + math.hypot(0.5, 0.2), ("d", "s")),
    "xdut.xcore.xr1": (1.3, ("r0", "b")),
    "xdut.xcore.r1": (1.3, ("p", "n")),
    "xdut.xcore.c1": (0.5, ("p", "n")),
    "xdut.xcore.l1": (0.0, ("p", "n")),
    "xdut.xcore.rq": (0.1, ("p", "n")),
    "xdut.xcore.d3": (0.2, ("a", "c")),
    "xdut.xcore.xd2": (0.5, ("a", "c")),
    "xdut.xcore.xwells.xd4": (0.9, ("a", "c")),
    "xdut.xcore.xwells.xd5": (0.3, ("a", "c")),
}


@pytest.mark.parametrize("order, place", [("first", 0), ("last", -1)])
def test_stress_worst_first_and_last(stress_runs, order, place):
    waveforms = read_raw(stress_runs / f"stress_{order}.raw")
    volts, device, terminals, table = stress(waveforms, stress_runs / f"stress_{order}.cir", "xdut")
    assert (device, terminals) == ("xdut.xc1", ("c0", "c1"))
    assert volts == pytest.approx(1.7, abs=5e-3)
    assert list(table)[place] == "xdut.xc1"

    assert set(table) == set(HAND_STRESS)
    for name, (expected, pair) in HAND_STRESS.items():
        assert table[name][0] == pytest.approx(expected, abs=5e-3), name
        if expected > 0:
            assert table[name][1] == pair, name


def test_device_vector_by_name(stress_runs):
    waveforms = read_raw(stress_runs / "stress_first.raw")
    drain = waveforms["@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]"]
    assert drain is waveforms["I(@M.XDUT.XM1.MSKY130_FD_PR__NFET_01V8[ID])"]

    # Drain above source at every instant (a of at least 0.4 V, c of at most 0.2 V)
    assert np.all(drain > 0)


def test_stress_without_prefix_judges_the_board(stress_runs):
    waveforms = read_raw(stress_runs / "stress_first.raw")
    volts, device, _, _ = stress(waveforms, stress_runs / "stress_first.cir")
    assert (device, volts) == ("rboard", pytest.approx(5.0, abs=1e-9))


def test_stress_of_kit_devices_leaves_out_plain_elements(stress_runs):
    waveforms = read_raw(stress_runs / "stress_first.raw")
    volts, device, _, table = stress(waveforms, stress_runs / "stress_first.cir", plain=False)
    assert "rboard" not in table
    assert (device, volts) == ("xdut.xc1", pytest.approx(1.7, abs=5e-3))


def test_stress_missing_node_fails(stress_runs):
    partial = read_raw(stress_runs / "stress_partial.raw")
    with pytest.raises(MeasureError, match="xdut.n"):
        stress(partial, stress_runs / "stress_first.cir", "xdut")


@pytest.mark.parametrize("netlist, prefix", [
    ("stress_first.cir", "xnone"),
    ("stress/undefined.cir", "xdut"),
    ("stress/bipolar.cir", "xdut"),
    ("stress/kit_bipolar.cir", "xdut"),
])
def test_stress_refuses_what_it_cannot_judge(stress_runs, netlist, prefix):
    waveforms = read_raw(stress_runs / "stress_first.raw")
    with pytest.raises(MeasureError):
        stress(waveforms, stress_runs / netlist, prefix)
