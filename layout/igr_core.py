#!/usr/bin/env python3
"""igr_core layout"""

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "igr_core.gds"

# GDS layers of sky130
DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# floorplan: device pitch; each pump capacitor sits in its node's column, and
# a row's units are two columns apart
PITCH = 14.0
DEVICES = ["xm1", "xm2", "xm3", "xm4", "xm5", "xm6"]

# chain nodes by column: device k sits between columns k-1 and k
COLUMN = {"VSS": 0, "n1": 1, "S1": 2, "MID": 3, "S2": 4, "n5": 5, "VOUT": 6}

# anode and cathode of each rectifier, and the gate it is driven on
RECTIFIER = {
    "xm1": ("VSS", "n1", "g1"), "xm2": ("n1", "S1", "g2"), "xm3": ("S1", "MID", "g3"),
    "xm4": ("MID", "S2", "g4"), "xm5": ("S2", "n5", "g5"), "xm6": ("n5", "VOUT", "g6"),
}

# deep n-well of each nfet rectifier: its cathode, except m5's on VOUT
DEEP_WELL = {"xm1": "n1", "xm2": "S1", "xm3": "MID", "xm4": "S2", "xm5": "VOUT"}

# pump capacitors: node on the top plate, RF net on the bottom plate; C_A in
# the upper row on RFP, C_B in the lower row on RFN
PUMP = {"xca1": "n1", "xcb2": "S1", "xca3": "MID", "xcb4": "S2", "xca5": "n5"}

# gate capacitors C_C: gate on the top plate, IPVM end on the bottom plate
GATE_CAP = {"xcc1": ("g1", "GN"), "xcc2": ("g2", "GP"), "xcc3": ("g3", "GN"),
            "xcc4": ("g4", "GP"), "xcc5": ("g5", "GN"), "xcc6": ("g6", "GN")}

# bias pairs: end A, end B. A gate pair's end B must be its device's anode or
# cathode, and nothing else in the script names it.
BIAS = {
    "xb1": ("g1", "n1"), "xb2": ("g2", "S1"), "xb3": ("g3", "MID"),
    "xb4": ("g4", "S2"), "xb5": ("g5", "n5"), "xb6": ("g6", "VOUT"),
    "xbp": ("RFP", "MID"), "xbn": ("RFN", "MID"), "xbct": ("CT", "MID"),
}

# well sizes
DNW_W, DNW_H = 7.0, 8.0
POCKET_W, POCKET_H = 4.0, 5.0
PFET_WELL_W, PFET_WELL_H = 5.0, 8.0
PAIR_WELL_W, PAIR_WELL_H = 2.0, 3.0

# bands in y, device row at zero
Y_GP = (5.2, 5.6)
Y_CC = 7.0
Y_GN = (11.8, 12.2)
Y_PUMP = 14.0
Y_RF = (34.0, 35.0)
Y_RAIL = (36.5, 37.5)
Y_GATE_PAIR = 10.0
Y_TRACK_GATE = 11.9
Y_PAIR = -10.5
Y_TRACK_MID = -13.6
Y_SWITCH = -6.5
Y_WELL_ROUTE = -5.3
Y_N5_RETURN = -4.6
X_N5_DROP = 72.0
X_VOUT_DROP = 80.5
Y_VOUT_RETURN = -8.6

PUMP_SIDE = 18.5

# RF and centre-tap pairs left of the pump rows, and the RF routes down to them
CLUSTER_X = {"xbn": -34.0, "xbp": -30.0, "xbct": -26.0}
RF_ROUTE_X = {"RFN": CLUSTER_X["xbn"] - 0.69, "RFP": CLUSTER_X["xbp"] - 0.69}
GATE_CAP_SIDE = 3.4

lib = gdstk.Library("igr_core", unit=1e-6, precision=1e-9)
cell = lib.new_cell("igr_core")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    """Draw one rectangle; corners in any order."""
    xa, xb = sorted((snap(x0), snap(x1)))
    ya, yb = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((xa, ya), (xb, yb), layer=layer[0], datatype=layer[1]))


def mirrored(y0, y1, flip):
    return (-y1, -y0) if flip else (y0, y1)


def cuts(layer, x0, y0, x1, y1, size, space):
    """Fill a box with as many square cuts as fit, centred."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    sx = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
    sy = y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def label(layer, text, x, y):
    """Port label with a pin box on a metal."""
    rect(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def label_net(layer, text, x, y):
    """Net name on a metal, with no pin, for a net inside the cell."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def via_stack(x, y, bottom, top, half=0.4):
    """Square pads from metal bottom to metal top (1 is met1) with 2 x 2 cuts."""
    metals = [MET1, MET2, MET3, MET4]
    vias = [(VIA1, 0.15, 0.17, 0.09), (VIA2, 0.2, 0.2, 0.09), (VIA3, 0.2, 0.2, 0.09)]
    for level in range(bottom, top + 1):
        rect(metals[level - 1], x - half, y - half, x + half, y + half)
    for level in range(bottom, top):
        layer, size, space, margin = vias[level - 1]
        cuts(layer, x - half + margin, y - half + margin, x + half - margin, y + half - margin, size, space)


def contact_column(x0, y0, x1, y1, metal=True):
    """Licon, li, mcon and met1 over a strip of diffusion or tap."""
    cuts(LICON, x0, y0 + 0.1, x1, y1 - 0.1, 0.17, 0.17)
    rect(LI, x0, y0, x1, y1)
    if metal:
        cuts(MCON, x0, y0 + 0.1, x1, y1 - 0.1, 0.17, 0.19)
        rect(MET1, x0 - 0.03, y0, x1 + 0.03, y1)


def gate_contact(x, y):
    """Poly pad with licon, li, mcon, met1 and via1 onto met2, centred at x, y."""
    rect(POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(NPC, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(LI, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(MET1, x - 0.175, y - 0.175, x + 0.175, y + 0.175)
    rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def rectifier(x, width, kind, well_on_cathode=True):
    """One rectifier in the device row: anode on the left, cathode on the right.

    Returns the gate contact's position. An nfet gets its own deep n-well with
    an n-well ring and a p-well tap on the anode. The ring is tapped to the
    cathode, or below the row for a well that is routed elsewhere. The pfet's
    n-well reaches down to its well switches, whose butted tap is its only one.
    """
    half = width / 2
    sd = 0.29
    rect(DIFF, x - 0.075 - sd, -half, x + 0.075 + sd, half)
    rect(POLY, x - 0.075, -half - 0.13, x + 0.075, half + 0.3)
    gate_y = half + 0.465
    gate_contact(x, gate_y)
    for side in (-1, 1):
        x0, x1 = sorted((x + side * 0.13, x + side * 0.30))
        contact_column(x0, -half + 0.0, x1, half)

    if kind == "nfet":
        rect(NSDM, x - 0.49, -half - 0.125, x + 0.49, half + 0.125)
        rect(LVTN, x - 0.5, -half - 0.25, x + 0.5, half + 0.25)
        rect(DNWELL, x - DNW_W / 2, -DNW_H / 2, x + DNW_W / 2, DNW_H / 2)
        ring = gdstk.rectangle((x - DNW_W / 2 - 0.4, -DNW_H / 2 - 0.4), (x + DNW_W / 2 + 0.4, DNW_H / 2 + 0.4))
        hole = gdstk.rectangle((x - POCKET_W / 2, -POCKET_H / 2), (x + POCKET_W / 2, POCKET_H / 2))
        for piece in gdstk.boolean(ring, hole, "not", layer=NWELL[0], datatype=NWELL[1]):
            cell.add(piece)

        # p-well tap on the anode
        tap_x = (x - 1.6, x - 1.19)
        ncut_x = (x + 2.6, x + 3.01)
        rect(TAP, tap_x[0], -half, tap_x[1], half)
        rect(PSDM, tap_x[0] - 0.125, -half - 0.125, tap_x[1] + 0.125, half + 0.125)
        contact_column(tap_x[0] + 0.12, -half, tap_x[1] - 0.12, half)
    else:
        rect(PSDM, x - 0.49, -half - 0.125, x + 0.49, half + 0.125)
        rect(NWELL, x - PFET_WELL_W / 2, Y_SWITCH - PAIR_WELL_H / 2, x + PFET_WELL_W / 2, PFET_WELL_H / 2)
        ncut_x = None

    # n-well tap on the cathode, or a stub below the row
    if ncut_x and well_on_cathode:
        ntap = (-min(half, 3.5), min(half, 3.5))
    elif ncut_x:
        ntap = (-min(half, 3.5), -0.6)
    if ncut_x:
        rect(TAP, ncut_x[0], ntap[0], ncut_x[1], ntap[1])
        rect(NSDM, ncut_x[0] - 0.125, ntap[0] - 0.125, ncut_x[1] + 0.125, ntap[1] + 0.125)
        contact_column(ncut_x[0] + 0.12, ntap[0], ncut_x[1] - 0.12, ntap[1])

    # row line: anode to the left column, cathode to the right column
    rect(MET1, x - PITCH / 2, -0.2, x - 0.1, 0.2)
    rect(MET1, x + 0.1, -0.2, x + PITCH / 2, 0.2)

    # well tap stub down to the routing below the row
    if ncut_x and not well_on_cathode:
        tap_x = (ncut_x[0] + ncut_x[1]) / 2
        rect(MET1, tap_x - 0.13, Y_WELL_ROUTE - 0.175, tap_x + 0.13, ntap[1])
        rect(MET1, tap_x - 0.175, Y_WELL_ROUTE - 0.175, tap_x + 0.175, Y_WELL_ROUTE + 0.175)
        rect(VIA1, tap_x - 0.075, Y_WELL_ROUTE - 0.075, tap_x + 0.075, Y_WELL_ROUTE + 0.075)
        rect(MET2, tap_x - 0.2, Y_WELL_ROUTE - 0.15, tap_x + 0.2, Y_WELL_ROUTE + 0.15)
        return gate_y, tap_x
    return gate_y, None


def pair_body(px, py):
    """Two pfet_01v8_lvt on a shared n-well, the shared middle diffusion tied to the well by a butted n-tap."""
    rect(NWELL, px - PAIR_WELL_W / 2, py - PAIR_WELL_H / 2, px + PAIR_WELL_W / 2, py + PAIR_WELL_H / 2)
    rect(DIFF, px - 0.82, py - 0.6, px + 0.82, py - 0.18)
    rect(PSDM, px - 0.945, py - 0.745, px + 0.945, py + 0.55)
    rect(LVTN, px - 0.945, py - 0.8, px + 0.945, py + 0.05)
    rect(TAP, px - 0.3, py - 1.3, px + 0.3, py - 0.89)
    rect(NSDM, px - 0.425, py - 1.425, px + 0.425, py - 0.745)
    rect(LICON, px - 0.085, py - 1.18, px + 0.085, py - 1.01)
    rect(LICON, px - 0.085, py - 0.475, px + 0.085, py - 0.305)
    rect(LI, px - 0.085, py - 1.26, px + 0.085, py - 0.225)
    rect(NPC, px - 0.65, py + 0.1, px + 0.65, py + 0.47)


def pair(px, py):
    """Back-to-back pfet_01v8_lvt pair on a shared n-well; returns pads of ends A and B.

    The shared source is tied to the n-well by a butted n-tap below it, and
    each gate to its own drain.
    """
    pair_body(px, py)
    pads = []
    for side in (-1, 1):
        gate = sorted((px + side * 0.15, px + side * 0.55))
        rect(POLY, gate[0], py - 0.73, gate[1], py + 0.45)
        gate_cut = px + side * 0.35
        rect(LICON, gate_cut - 0.085, py + 0.2, gate_cut + 0.085, py + 0.37)
        drain_cut = px + side * 0.69
        rect(LICON, drain_cut - 0.085, py - 0.475, drain_cut + 0.085, py - 0.305)
        rect(LI, drain_cut - 0.085, py - 0.555, drain_cut + 0.085, py + 0.37)
        rect(LI, min(drain_cut, gate_cut) - 0.165, py + 0.2, max(drain_cut, gate_cut) + 0.165, py + 0.37)
        rect(MCON, drain_cut - 0.085, py + 0.2, drain_cut + 0.085, py + 0.37)
        rect(MET1, drain_cut - 0.175, py + 0.11, drain_cut + 0.175, py + 0.46)
        pads.append((drain_cut, py + 0.285))
    return pads


def well_switch(px, py):
    """Cross-coupled pfet_01v8_lvt pair that holds an n-well at the higher of two nets.

    The shared middle diffusion is the well, tied to it by a butted n-tap below.
    Returns the met1 pads of the well tap, of each gate and of each outer
    diffusion.
    """
    pair_body(px, py)

    # met1 on the tap, where the well's name is placed
    rect(MCON, px - 0.085, py - 1.18, px + 0.085, py - 1.01)
    rect(MET1, px - 0.175, py - 1.27, px + 0.175, py - 0.92)
    pads = {"well": (px, py - 1.095)}
    for side in (-1, 1):
        gate = sorted((px + side * 0.15, px + side * 0.55))
        rect(POLY, gate[0], py - 0.73, gate[1], py + 0.45)

        # gate contact on the poly above the channel
        gate_cut = px + side * 0.35
        rect(LICON, gate_cut - 0.085, py + 0.2, gate_cut + 0.085, py + 0.37)
        rect(LI, gate_cut - 0.085, py + 0.12, gate_cut + 0.085, py + 0.45)
        rect(MCON, gate_cut - 0.085, py + 0.2, gate_cut + 0.085, py + 0.37)
        rect(MET1, gate_cut - 0.175, py + 0.11, gate_cut + 0.175, py + 0.46)

        # outer diffusion contact, mcon stacked on the licon
        outer_cut = px + side * 0.69
        rect(LICON, outer_cut - 0.085, py - 0.475, outer_cut + 0.085, py - 0.305)
        rect(LI, outer_cut - 0.085, py - 0.555, outer_cut + 0.085, py - 0.225)
        rect(MCON, outer_cut - 0.085, py - 0.475, outer_cut + 0.085, py - 0.305)
        rect(MET1, outer_cut - 0.175, py - 0.535, outer_cut + 0.175, py - 0.245)
        key = "left" if side < 0 else "right"
        pads[f"{key}_gate"] = (gate_cut, py + 0.285)
        pads[f"{key}_outer"] = (outer_cut, py - 0.39)
    return pads


def mim(x, y, side, top_net_metal=True):
    """One cap_mim_m3_1 unit centred at x, y: capm on a met3 plate, met4 on top."""
    half = side / 2
    rect(CAPM, x - half, y - half, x + half, y + half)
    rect(MET3, x - half - 0.14, y - half - 0.14, x + half + 0.14, y + half + 0.14)
    rect(MET4, x - half + 0.1, y - half + 0.1, x + half - 0.1, y + half - 0.1)
    cuts(VIA3, x - half + 0.3, y - half + 0.3, x + half - 0.3, y + half - 0.3, 0.2, 0.6)


def main():
    device_x = {name: (index + 0.5) * PITCH for index, name in enumerate(DEVICES)}
    column_x = {net: column * PITCH for net, column in COLUMN.items()}

    # rectifier row
    print("igr_core: rectifier row", flush=True)
    gate_y = {}
    stubs = []
    for name in DEVICES:
        kind = "pfet" if name == "xm6" else "nfet"
        width = 7.5 if kind == "pfet" else 3.0
        on_cathode = DEEP_WELL[name] == RECTIFIER[name][1] if kind == "nfet" else True
        gate_y_value, stub = rectifier(device_x[name], width, kind, on_cathode)
        gate_y[RECTIFIER[name][2]] = gate_y[name] = gate_y_value
        if stub is not None:
            assert DEEP_WELL[name] == "VOUT", f"{name}: a routed deep n-well goes to VOUT only"
            stubs.append(stub)

    # well switches of the top rectifier under it: n5 on the left outer
    # diffusion and the right gate, VOUT on the right outer diffusion and the
    # left gate
    print("igr_core: well switches", flush=True)
    top_x = device_x["xm6"]
    pads = well_switch(top_x, Y_SWITCH)
    label_net(MET1, "well6", *pads["well"])
    n5_x, vout_x = X_N5_DROP, X_VOUT_DROP

    # route n5: left outer pad across, right gate up and across, then up to the row
    (ox, oy), (gx, gy) = pads["left_outer"], pads["right_gate"]
    rect(MET1, n5_x - 0.15, oy - 0.145, ox, oy + 0.145)
    rect(MET1, gx - 0.15, gy, gx + 0.15, Y_N5_RETURN + 0.15)
    rect(MET1, n5_x - 0.15, Y_N5_RETURN - 0.15, gx + 0.15, Y_N5_RETURN + 0.15)
    rect(MET1, n5_x - 0.15, oy - 0.145, n5_x + 0.15, 0.2)

    # route VOUT: right outer pad across, left gate on met2 under the pair
    (ox, oy), (gx, gy) = pads["right_outer"], pads["left_gate"]
    rect(MET1, ox, oy - 0.145, vout_x + 0.15, oy + 0.145)
    rect(VIA1, gx - 0.075, gy - 0.075, gx + 0.075, gy + 0.075)
    rect(MET2, gx - 0.15, Y_VOUT_RETURN - 0.15, gx + 0.15, gy + 0.16)
    rect(MET2, gx - 0.15, Y_VOUT_RETURN - 0.15, vout_x + 0.2, Y_VOUT_RETURN + 0.15)
    rect(MET1, vout_x - 0.175, Y_VOUT_RETURN - 0.175, vout_x + 0.175, Y_VOUT_RETURN + 0.175)
    rect(VIA1, vout_x - 0.075, Y_VOUT_RETURN - 0.075, vout_x + 0.075, Y_VOUT_RETURN + 0.075)
    rect(MET1, vout_x - 0.15, Y_VOUT_RETURN - 0.175, vout_x + 0.15, 0.2)

    # deep n-wells on VOUT: met2 from each stub to the VOUT drop
    for stub in stubs:
        rect(MET2, stub - 0.2, Y_WELL_ROUTE - 0.15, vout_x + 0.2, Y_WELL_ROUTE + 0.15)
    if stubs:
        rect(MET1, vout_x - 0.175, Y_WELL_ROUTE - 0.175, vout_x + 0.175, Y_WELL_ROUTE + 0.175)
        rect(VIA1, vout_x - 0.075, Y_WELL_ROUTE - 0.075, vout_x + 0.075, Y_WELL_ROUTE + 0.075)

    # row line ends: VSS to the guard ring, VOUT to its label
    for net in ("n1", "S1", "MID", "S2", "n5"):
        via_stack(column_x[net], 0.0, 1, 4)
    label(MET1, "VOUT", column_x["VOUT"] - 0.5, 0.0)
    for net in ("S1", "MID", "S2"):
        label(MET4, net, column_x[net], 0.0)

    # pump capacitors: C_A above the row, C_B below, each row closed by a
    # dummy at both ends so that every unit has the same neighbours
    print("igr_core: pump capacitors", flush=True)
    centre = Y_PUMP + PUMP_SIDE / 2
    for flip in (False, True):
        columns = {COLUMN[node]: name for name, node in PUMP.items() if name.startswith("xcb") == flip}
        ends = (min(columns) - 2, max(columns) + 2)
        for column in sorted(columns) + list(ends):
            x = column * PITCH
            y = -centre if flip else centre
            mim(x, y, PUMP_SIDE)
            active = column in columns
            sign = -1 if flip else 1
            edge = sign * (Y_PUMP + PUMP_SIDE)
            if active:
                # bottom plate to its RF bus, top plate down to the node
                rect(MET3, x - 2.0, edge, x + 2.0, sign * Y_RF[0])
                rect(MET4, x - 0.5, 0.0, x + 0.5, sign * (Y_PUMP + 0.2))
            else:
                # dummy: plates shorted and tied to the VSS rail
                rect(MET3, x - 1.0, edge, x + 1.0, edge + sign * 0.86)
                rect(VIA3, x - 0.1, edge + sign * 0.36, x + 0.1, edge + sign * 0.56)
                rect(MET4, x - 1.0, edge - sign * 0.2, x + 1.0, sign * Y_RAIL[0])

    # RF buses and VSS rails
    left = -37.0
    right = 7 * PITCH + PUMP_SIDE / 2 + 1.5
    for flip in (False, True):
        y0, y1 = mirrored(*Y_RF, flip)
        loads = [COLUMN[node] * PITCH for name, node in PUMP.items() if name.startswith("xcb") == flip]
        rect(MET3, RF_ROUTE_X["RFN" if flip else "RFP"] - 0.3, y0, max(loads) + 2.0, y1)
        r0, r1 = mirrored(*Y_RAIL, flip)
        rect(MET4, left - 2.0, r0, right + 2.0, r1)
    label(MET3, "RFP", PITCH, sum(Y_RF) / 2)
    label(MET3, "RFN", PITCH * 2, -sum(Y_RF) / 2)

    # gate capacitors beside their gates, GP below and GN above
    print("igr_core: gate capacitors", flush=True)
    cc_y = Y_CC + GATE_CAP_SIDE / 2
    cc_of_gate = {gate: (name, drive) for name, (gate, drive) in GATE_CAP.items()}
    for index in range(-1, len(DEVICES) + 1):
        x = (index + 0.5) * PITCH
        cap_x = x + 1.8 + GATE_CAP_SIDE / 2
        mim(cap_x, cc_y, GATE_CAP_SIDE)
        via_stack(x, cc_y, 1, 4, half=0.25)
        rect(MET4, x - 0.4, cc_y - 0.5, cap_x, cc_y + 0.5)
        if 0 <= index < len(DEVICES):
            gate = RECTIFIER[DEVICES[index]][2]
            drive = cc_of_gate[gate][1]
            if drive == "GP":
                rect(MET3, cap_x - 1.0, Y_GP[0], cap_x + 1.0, Y_CC - 0.14)
            else:
                rect(MET3, cap_x - 1.0, Y_CC + GATE_CAP_SIDE + 0.14, cap_x + 1.0, Y_GN[1])
            rect(MET2, x - 0.2, gate_y[gate], x + 0.2, cc_y)
        else:
            # dummy: plates shorted through the via stack's met3 pad, tied to VSS
            rect(MET3, x, cc_y - 0.4, cap_x, cc_y + 0.4)
            rect(MET4, cap_x - 0.75, cc_y, cap_x + 0.75, Y_RAIL[0])
    for drive, band in (("GP", Y_GP), ("GN", Y_GN)):
        loads = [device_x[DEVICES[int(gate[1:]) - 1]] + 1.8 + GATE_CAP_SIDE / 2
                 for gate, driven in GATE_CAP.values() if driven == drive]
        rect(MET3, min(loads) - 1.0, band[0], max(loads) + 1.0, band[1])
        label(MET3, drive, min(loads), sum(band) / 2)

    # bias pairs: gate pairs under their devices, RF and centre-tap pairs at the left
    print("igr_core: bias pairs", flush=True)
    pair_x = {f"xb{k + 1}": device_x[name] - 2.5 for k, name in enumerate(DEVICES)}
    pair_x.update(CLUSTER_X)
    mid_columns = set()
    for name, (end_a, end_b) in BIAS.items():
        target = column_x[end_b]
        if name[2:].isdigit():
            # gate pair beside its gate capacitor: end A on the right pad to
            # the gate, end B on met2 over the pair to its node's column
            device = DEVICES[int(name[2:]) - 1]
            anode, cathode, gate = RECTIFIER[device]
            assert end_a == gate and end_b in (anode, cathode), f"{name}: end B must be {anode} or {cathode}"
            (bx, by), (ax, ay) = pair(pair_x[name], Y_GATE_PAIR)
            x = device_x[device]
            rect(MET1, ax - 0.175, ay - 0.15, x + 0.2, ay + 0.15)
            rect(MET1, x - 0.2, cc_y, x + 0.2, ay + 0.15)
            rect(VIA1, bx - 0.075, by - 0.075, bx + 0.075, by + 0.075)
            rect(MET2, bx - 0.2, by - 0.2, bx + 0.2, Y_TRACK_GATE + 0.2)
            rect(MET2, min(bx, target) - 0.2, Y_TRACK_GATE - 0.2, max(bx, target) + 0.2, Y_TRACK_GATE + 0.2)
            rect(MET2, target - 0.2, 0.0, target + 0.2, Y_TRACK_GATE + 0.2)
            if end_b in ("VSS", "VOUT"):
                via_stack(target, 0.0, 1, 2)
            continue

        # RF and centre-tap pairs at the left, end B on a met1 track to MID
        assert end_b == "MID", f"{name}: end B is routed to MID only"
        (ax, ay), (bx, by) = pair(pair_x[name], Y_PAIR)
        if end_a == "CT":
            rect(MET1, ax - 1.2, ay - 0.175, ax + 0.175, ay + 0.175)
            label(MET1, "CT", ax - 1.0, ay)
        else:
            via_stack(ax, ay, 1, 3, half=0.3)
            sign = 1 if end_a == "RFP" else -1
            rect(MET3, ax - 0.3, ay, ax + 0.3, sign * Y_RF[1])
        rect(MET1, bx - 0.13, Y_TRACK_MID - 0.15, bx + 0.13, by)
        rect(MET1, min(bx, target) - 0.15, Y_TRACK_MID - 0.15, max(bx, target) + 0.15, Y_TRACK_MID + 0.15)
        mid_columns.add(target)
    for x in mid_columns:
        rect(MET1, x - 0.2, Y_TRACK_MID - 0.2, x + 0.2, Y_TRACK_MID + 0.2)
        rect(VIA1, x - 0.075, Y_TRACK_MID - 0.075, x + 0.075, Y_TRACK_MID + 0.075)
        rect(MET2, x - 0.2, Y_TRACK_MID - 0.2, x + 0.2, 0.0)

    # guard ring on VSS, tied to both rails
    print("igr_core: guard ring", flush=True)
    bottom, top = -Y_RAIL[1] - 1.0, Y_RAIL[1] + 1.0
    # sides stop short of the ends so that their cuts never overlap
    for x0, y0, x1, y1 in ((left - 2, bottom - 1, right + 2, bottom),
                           (left - 2, top, right + 2, top + 1),
                           (left - 2, bottom, left - 1, top),
                           (right + 1, bottom, right + 2, top)):
        rect(MET1, x0, y0, x1, y1)
        cx0, cy0, cx1, cy1 = x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2
        side = x1 - x0 < 2
        rect(TAP, cx0, cy0 - side, cx1, cy1 + side)
        rect(PSDM, cx0 - 0.125, cy0 - 0.125 - side, cx1 + 0.125, cy1 + 0.125 + side)
        rect(LI, cx0, cy0, cx1, cy1)
        cuts(LICON, cx0 + 0.12, cy0 + 0.12, cx1 - 0.12, cy1 - 0.12, 0.17, 0.4)
        cuts(MCON, cx0 + 0.12, cy0 + 0.12, cx1 - 0.12, cy1 - 0.12, 0.17, 0.4)
    for flip in (False, True):
        y = -sum(Y_RAIL) / 2 if flip else sum(Y_RAIL) / 2
        via_stack(left - 1.5, y, 1, 4)
        via_stack(right + 1.5, y, 1, 4)
    rect(MET1, left - 1.5, -0.2, device_x["xm1"] - PITCH / 2, 0.2)
    label(MET1, "VSS", left - 1.5, 0.0)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(OUT)
    print(f"igr_core: wrote {OUT.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
