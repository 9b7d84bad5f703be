"""Bench board: the off-chip L-section"""

import math
from typing import NamedTuple

from wharfrect.measure import MeasureError

FREQ = 915e6
SOURCE_OHMS = 50.0
INDUCTOR_Q = 40.0


class LSection(NamedTuple):
    series_h: float
    shunt_f: float
    shunt_q: float


def conjugate_l_section(r_p, c_p, freq=FREQ, inductor_q=INDUCTOR_Q, source_ohms=SOURCE_OHMS):
    """Series inductor and board capacitor that show the source its own resistance.

    The port is r_p in parallel with c_p, and the series inductor carries
    omega L / inductor_q in series. With q = omega (c_p + C) r_p, the shunt
    branch is r_p / (1 + q^2) - j r_p q / (1 + q^2), so a match needs

        omega L = r_p q / (1 + q^2)
        r_p (1 + q / inductor_q) = source_ohms (1 + q^2)
    """
    if not r_p > source_ohms:
        raise MeasureError(f"port resistance {r_p:.4g} ohm is not above the source's {source_ohms:g} ohm")
    omega = 2 * math.pi * freq

    # Larger root of source_ohms q^2 - (r_p / inductor_q) q + (source_ohms - r_p) = 0
    b = r_p / inductor_q if inductor_q else 0.0
    q = (b + math.sqrt(b * b + 4 * source_ohms * (r_p - source_ohms))) / (2 * source_ohms)

    series_h = r_p * q / ((1 + q * q) * omega)
    shunt_f = q / (omega * r_p) - c_p
    if shunt_f < 0:
        raise MeasureError(f"port capacitance {c_p * 1e15:.4g} fF exceeds the "
                           f"{q / (omega * r_p) * 1e15:.4g} fF that the match can absorb")
    return LSection(series_h, shunt_f, q)


def input_impedance(section, r_p, c_p, freq=FREQ, inductor_q=INDUCTOR_Q):
    """Impedance that the source sees through the L-section into the port."""
    omega = 2 * math.pi * freq
    series = complex(omega * section.series_h / inductor_q if inductor_q else 0.0, omega * section.series_h)
    shunt = 1 / complex(1 / r_p, omega * (c_p + section.shunt_f))
    return series + shunt
