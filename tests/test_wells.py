"""Tests of the well stress measurement"""

import math
from pathlib import Path

import numpy as np
import pytest

from wharfrect.measure import MeasureError, Waveforms, core_wells, well_stress

FREQ = 915e6
TIME = np.linspace(0, 10 / FREQ, 2001)


def record(**nodes):
    """A record of the given node voltages on one time grid."""
    return Waveforms("record", TIME, {name.lower(): np.asarray(value, dtype=float) for name, value in nodes.items()})


def sine(mean, amplitude):
    return mean + amplitude * np.sin(2 * math.pi * FREQ * TIME)


# well on 1.2 V with 0.55 V of swing peaks at 1.75 V over the substrate

def test_known_peak_against_substrate():
    print("wells: one well with a known peak", flush=True)
    result = well_stress(record(w=sine(1.2, 0.55)), {"nwell6": "w"})
    assert result.volts == pytest.approx(1.75, abs=1e-3)
    assert (result.well, result.against) == ("nwell6", "substrate")


def test_well_below_substrate_counts():
    print("wells: a well that dips under the substrate", flush=True)
    result = well_stress(record(w=sine(-0.1, 0.3)), {"dnw1": "w"})
    assert result.volts == pytest.approx(0.4, abs=1e-3)


def test_junction_between_wells():
    print("wells: a p-well in its deep n-well", flush=True)
    pwell = sine(0.3, 0.4)
    dnw = sine(0.5, -0.4)
    result = well_stress(record(p=pwell, n=dnw), {"pwell": ("p", "dnw"), "dnw": "n"})

    # Antiphase swings of 0.4 V add across the junction, 1.0 V at most,
    # above the deep n-well's 0.9 V over the substrate
    assert result.volts == pytest.approx(1.0, abs=1e-3)
    assert {result.well, result.against} == {"pwell", "dnw"}
    assert result.table["pwell"] == (pytest.approx(1.0, abs=1e-3), "dnw")
    assert result.table["dnw"] == (pytest.approx(1.0, abs=1e-3), "pwell")


def test_forward_bias_by_side():
    print("wells: forward bias of a deep n-well under the substrate and of a p-well over its well", flush=True)
    dnw = sine(0.1, 0.4)
    pwell = sine(1.0, 0.3)
    n_well = sine(1.0, -0.2)
    result = well_stress(record(d=dnw, p=pwell, n=n_well), {"dnw": "d", "pwell": ("p", "nwell"), "nwell": "n"})

    # The p-well passes its well by 0.5 V, the deep n-well dips 0.3 V under the substrate
    assert result.forward_well == "pwell"
    assert result.forward_volts == pytest.approx(0.5, abs=1e-3)
    alone = well_stress(record(d=dnw), {"dnw": "d"})
    assert (alone.forward_well, alone.forward_volts) == ("dnw", pytest.approx(0.3, abs=1e-3))


def test_reverse_bias_gives_negative_forward_figure():
    print("wells: wells that never forward bias", flush=True)
    result = well_stress(record(n=sine(1.5, 0.2), p=sine(0.5, 0.2)), {"nwell": "n", "pwell": ("p", "nwell")})
    assert result.forward_volts < 0


def test_inner_well_is_not_judged_against_the_substrate():
    print("wells: a p-well far above the substrate inside a deep n-well that follows it", flush=True)
    result = well_stress(record(p=sine(2.5, 0.1), n=sine(2.6, 0.1)), {"pwell": ("p", "dnw"), "dnw": "n"})
    assert result.well == "dnw"
    assert result.volts == pytest.approx(2.7, abs=1e-3)
    assert result.table["pwell"][0] == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("order", ["first", "last"])
def test_worst_well_in_both_orders(order):
    print(f"wells: worst well given {order}", flush=True)
    nodes = {"low": "a", "high": "b"} if order == "last" else {"high": "b", "low": "a"}
    result = well_stress(record(a=sine(1.0, 0.2), b=sine(1.3, 0.6)), nodes)
    assert result.well == "high"
    assert result.volts == pytest.approx(1.9, abs=1e-3)
    assert result.table["low"][0] == pytest.approx(1.2, abs=1e-3)


def test_missing_well_node_fails():
    print("wells: a node the run did not save", flush=True)
    with pytest.raises(MeasureError, match="xdut.xcore.well6"):
        well_stress(record(w=sine(1.0, 0.1)), {"nwell6": "xdut.xcore.well6"})


def test_unknown_outer_well_and_no_wells_fail():
    print("wells: a well inside one that is not given, and no wells", flush=True)
    with pytest.raises(MeasureError, match="not given"):
        well_stress(record(w=sine(1.0, 0.1)), {"a": ("w", "b")})
    with pytest.raises(MeasureError, match="no wells"):
        well_stress(record(w=sine(1.0, 0.1)), {})


def test_core_wells_as_a_bench_names_them():
    print("wells: igr_core's wells under a bench", flush=True)
    nodes = core_wells("xdut.xcore", "vout")
    assert nodes["nwell6"] == "xdut.xcore.well6"
    assert nodes["dnw5"] == "vout"
    assert nodes["dnw2"] == "xdut.s1"
    assert nodes["pwell1"] == ("0", "dnw1")
    assert nodes["pwell5"] == ("xdut.s2", "dnw5")
    assert nodes["pair5"] == "xdut.xcore.xb5_well"


def test_sensitivity_deck_saves_every_well():
    print("wells: the sensitivity deck saves the node of every well", flush=True)
    deck = (Path(__file__).resolve().parent.parent / "bench" / "sensitivity.sp").read_text().lower()
    saved = set()
    for line in deck.splitlines():
        if line.startswith("write field.raw"):
            saved.update(line.split()[2:])
    assert saved, "the sensitivity deck writes no field.raw"
    for well, entry in core_wells("xduta.xcore", "vouta").items():
        node = entry[0] if isinstance(entry, tuple) else entry
        if node != "0":
            assert f"v({node})" in saved, f"{well} on {node} is not written"
