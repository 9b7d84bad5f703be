"""Tests of the board's L-section"""

import math

import pytest

from wharfrect.board import FREQ, conjugate_l_section, input_impedance
from wharfrect.measure import MeasureError

OMEGA = 2 * math.pi * FREQ


def test_lossless_section_is_the_textbook_one():
    section = conjugate_l_section(2000.0, 0.0, inductor_q=0)
    q = math.sqrt(2000 / 50 - 1)
    assert section.shunt_q == pytest.approx(q, rel=1e-9)
    assert section.series_h == pytest.approx(q * 50 / OMEGA, rel=1e-9)
    assert section.shunt_f == pytest.approx(q / (OMEGA * 2000), rel=1e-9)


@pytest.mark.parametrize("r_p, c_p", [(3530.0, -155e-15), (13e3, 29e-15), (80e3, 20e-15)])
def test_lossy_section_shows_the_source_50_ohm(r_p, c_p):
    section = conjugate_l_section(r_p, c_p)
    impedance = input_impedance(section, r_p, c_p)
    assert impedance.real == pytest.approx(50.0, rel=1e-9)
    assert abs(impedance.imag) < 1e-6


def test_port_capacitance_moves_only_the_board_capacitor():
    bare = conjugate_l_section(4000.0, 0.0)
    loaded = conjugate_l_section(4000.0, 100e-15)
    assert loaded.series_h == pytest.approx(bare.series_h, rel=1e-12)
    assert bare.shunt_f - loaded.shunt_f == pytest.approx(100e-15, rel=1e-9)


def test_inductor_loss_lowers_the_section_q():
    lossless = conjugate_l_section(80e3, 0.0, inductor_q=0)
    lossy = conjugate_l_section(80e3, 0.0)
    assert lossy.shunt_q > lossless.shunt_q
    assert lossy.series_h < lossless.series_h


@pytest.mark.parametrize("r_p, c_p", [(50.0, 0.0), (20.0, 0.0), (2000.0, 1e-12)])
def test_unmatchable_port_fails(r_p, c_p):
    with pytest.raises(MeasureError):
        conjugate_l_section(r_p, c_p)
