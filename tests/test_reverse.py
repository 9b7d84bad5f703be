"""Reverse current of a rectifier from its anode's series source"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wharfrect import kit
from wharfrect.measure import MeasureError, read_raw, reverse_peak

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import make_benches  # noqa: E402


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reverse")
    shutil.copy(Path(__file__).parent / "cases" / "reverse.cir", folder)
    (folder / "kit_tt.spice").write_text(kit.corner_header("tt") + "\n")
    print("test_reverse: running reverse.cir", flush=True)
    result = subprocess.run(["ngspice", "-b", "reverse.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return read_raw(folder / "reverse.raw")


def test_anode_current_is_negative_in_reverse(sweep):
    cathode = sweep["v(cathode)"]
    anode = sweep["i(vanode)"]
    assert (anode[cathode < 0.45] > 1e-6).all()
    assert (anode[cathode > 0.55] < -1e-6).all()


def test_anode_current_balances_the_cathode(sweep):
    anode = sweep["i(vanode)"]
    assert np.allclose(anode, sweep["i(vcath)"], rtol=1e-3, atol=1e-9)


def test_reverse_peak_is_the_largest_outflow(sweep):
    anode = sweep["i(vanode)"]
    peak = reverse_peak(sweep.time, anode)
    assert peak == pytest.approx(-anode.min())
    assert 20e-6 < peak < 60e-6
    assert reverse_peak(sweep.time, anode, t_stop=0.3e-3) == 0.0
    assert reverse_peak(sweep.time, -anode) == pytest.approx(anode.max())


def test_reverse_peak_refuses_a_span_outside_the_record(sweep):
    with pytest.raises(MeasureError):
        reverse_peak(sweep.time, sweep["i(vanode)"], t_start=2e-3)


def test_replicas_sense_each_anode_pin():
    lines = make_benches.rectifier_replicas("a")
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("xrx")}
    assert set(devices) == {f"xrxa_xm{k}" for k in range(1, 7)}

    # nfets: drain and body on the sensed anode, source driven by the cathode
    assert devices["xrxa_xm3"][1] == devices["xrxa_xm3"][4] == "rxa_xm3_ai"
    assert "vrxa_xm3 rxa_xm3_a rxa_xm3_ai dc 0" in lines
    assert "brxa_xm3_a rxa_xm3_a 0 v=v(xduta.s1)" in lines
    assert "brxa_xm3_s rxa_xm3_s 0 v=v(xduta.mid)" in lines

    # pfet: source on the sensed anode n5, drain and body on VOUT
    assert devices["xrxa_xm6"][3] == "rxa_xm6_ai"
    assert "brxa_xm6_a rxa_xm6_a 0 v=v(xduta.xcore.n5)" in lines
    assert "brxa_xm6_d rxa_xm6_d 0 v=v(vouta)" in lines

    # bottom nfet: anode on ground, sensed from ground
    assert "vrxa_xm1 0 rxa_xm1_ai dc 0" in lines


def test_level_drift_of_a_known_ramp():
    from wharfrect.measure import NotSettled, level_drift

    freq = 915e6
    t = np.linspace(0, 400 / freq, 400 * 50 + 1)
    slope = 2e3
    v = 0.6 + slope * t + 0.05 * np.sin(2 * np.pi * freq * t)
    drift = level_drift(t, v, freq, 1.8)
    assert drift == pytest.approx(slope * 200 / freq / 1.8, rel=1e-3)
    assert level_drift(t, 1.2 - slope * t, freq, 1.8) == pytest.approx(-drift, rel=1e-3)
    with pytest.raises(MeasureError):
        level_drift(t, v, freq, 0.0)
    with pytest.raises(NotSettled):
        level_drift(t[:1000], v[:1000], freq, 1.8)
