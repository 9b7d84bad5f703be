#!/usr/bin/env python3
"""Field bench decks of wharfrect, written from one window loop"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wharfrect.measure import core_wells  # noqa: E402


# boost bench: each bare chain on the conjugate match of its own port at its
# own operating point, -12 dBm into 2 uA, from tools/find_match.py at tt
MATCH_IGR_BOOST = {"lser": "76.8n", "cshunt": "0.569p"}
MATCH_DIODE_BOOST = {"lser": "205.5n", "cshunt": "0.137p"}

# slow nodes of each chain and their share of VOUT at the start of the run:
# the chain's nodes, every gate, the secondary's ends and its centre tap
IGR_NODES = {
    "xcore.n1": 0.1, "s1": 0.3, "mid": 0.5, "s2": 0.7, "xcore.n5": 0.9,
    "xcore.g1": 0.1, "xcore.g2": 0.3, "xcore.g3": 0.5, "xcore.g4": 0.7, "xcore.g5": 0.9, "xcore.g6": 0.9,
    "gp": 0.5, "gn": 0.5, "ct": 0.5,
}

# the bare chain of the core bench on the same board, where it ended at each
# corner with the top gate biased to VOUT, floating wells included
# (tools/field_shares.py --wells). At ss_cold the wells took about 40 us to
# settle, and the chain settled far from its shares at tt, so each corner
# starts from its own; ss_cold's come from a 40 us run. The efficiency bench,
# the same chain on the same board and load under the whole macro, ended at
# tt within 0.02 of these shares but at 1.108 V, so it starts from them at its
# own level, and at the other corners at the core's level scaled alike.
CORE_STARTS = {
    "tt": (1.165, {
        "xcore.n1": -0.097, "s1": 0.322, "mid": 0.593, "s2": 1.009, "xcore.n5": 1.312,
        "xcore.g1": -0.067, "xcore.g2": 0.314, "xcore.g3": 0.622, "xcore.g4": 1.002, "xcore.g5": 1.336,
        "xcore.g6": 1.041, "gp": 0.649, "gn": 0.649, "ct": 0.649,
        "xcore.well6": 1.410, "xcore.xb1_well": -0.251, "xcore.xb2_well": 0.143, "xcore.xb3_well": 0.437,
        "xcore.xb4_well": 0.829, "xcore.xb5_well": 1.152, "xcore.xb6_well": 0.913, "xcore.xbp_well": 0.566,
        "xcore.xbn_well": 0.450, "xcore.xbct_well": 0.549}),
    "ss_cold": (1.183, {
        "xcore.n1": -0.094, "s1": 0.315, "mid": 0.517, "s2": 0.922, "xcore.n5": 1.169,
        "xcore.g1": -0.023, "xcore.g2": 0.307, "xcore.g3": 0.570, "xcore.g4": 0.914, "xcore.g5": 1.223,
        "xcore.g6": 0.794, "gp": 0.623, "gn": 0.623, "ct": 0.623,
        "xcore.well6": 1.313, "xcore.xb1_well": -0.200, "xcore.xb2_well": 0.153, "xcore.xb3_well": 0.398,
        "xcore.xb4_well": 0.759, "xcore.xb5_well": 1.050, "xcore.xb6_well": 0.658, "xcore.xbp_well": 0.186,
        "xcore.xbn_well": 0.215, "xcore.xbct_well": 0.262}),
    "ff_hot": (1.184, {
        "xcore.n1": -0.070, "s1": 0.303, "mid": 0.577, "s2": 0.947, "xcore.n5": 1.248,
        "xcore.g1": -0.038, "xcore.g2": 0.301, "xcore.g3": 0.608, "xcore.g4": 0.945, "xcore.g5": 1.274,
        "xcore.g6": 1.052, "gp": 0.579, "gn": 0.579, "ct": 0.579,
        "xcore.well6": 1.299, "xcore.xb1_well": -0.203, "xcore.xb2_well": 0.141, "xcore.xb3_well": 0.442,
        "xcore.xb4_well": 0.785, "xcore.xb5_well": 1.108, "xcore.xb6_well": 0.943, "xcore.xbp_well": 0.559,
        "xcore.xbn_well": 0.456, "xcore.xbct_well": 0.542}),
}

EFFICIENCY_VPRE = {"tt": 1.108, "ss_cold": 1.125, "ff_hot": 1.126}

# At ss_cold the efficiency bench was still drifting after twelve windows from
# the core's shares (gate 6 from 0.794 to 0.763 VOUT), so it starts where that
# run ended (tools/field_shares.py --wells, commit 4178073)
EFFICIENCY_STARTS = {
    "tt": (EFFICIENCY_VPRE["tt"], CORE_STARTS["tt"][1]),
    "ss_cold": (1.1185, {
        "xcore.n1": -0.124, "s1": 0.293, "mid": 0.497, "s2": 0.910, "xcore.n5": 1.151,
        "xcore.g1": -0.068, "xcore.g2": 0.294, "xcore.g3": 0.545, "xcore.g4": 0.910, "xcore.g5": 1.197,
        "xcore.g6": 0.763, "gp": 0.619, "gn": 0.619, "ct": 0.619,
        "xcore.well6": 1.300, "xcore.xb1_well": -0.250, "xcore.xb2_well": 0.127, "xcore.xb3_well": 0.364,
        "xcore.xb4_well": 0.743, "xcore.xb5_well": 1.016, "xcore.xb6_well": 0.661, "xcore.xbp_well": 0.243,
        "xcore.xbn_well": 0.353, "xcore.xbct_well": 0.333}),
    "ff_hot": (EFFICIENCY_VPRE["ff_hot"], CORE_STARTS["ff_hot"][1]),
}

# Floating wells of the drawn core: the top rectifier's and each bias pair's.
# Only femtoamps of junction and channel current move them near their level,
# so at ss_cold they drift for tens of microseconds and carry the gates and
# the common mode with them. A start from a share set must set them too. The
# names are the extraction's, so the schematic's decks do not use them.
WELL_NODES = ["xcore.well6", "xcore.xb1_well", "xcore.xb2_well", "xcore.xb3_well", "xcore.xb4_well",
              "xcore.xb5_well", "xcore.xb6_well", "xcore.xbp_well", "xcore.xbn_well", "xcore.xbct_well"]

# slow nodes started at a level, not a share: the limiter's shunt gate near its
# idle level
IGR_LEVELS = {"xlimit.gate": 0.3}

# the limiter's handover latch, started set (clamp disarmed), as in a tag whose
# precise loop has carried the current: its high side at VOUT, its low side at 0
HANDOVER_LATCH = ("xlimit.handed", "xlimit.handedb")
DIODE_NODES = {"n1": 0.1, "n2": 0.3, "n3": 0.5, "n4": 0.7, "n5": 0.9}

# boost bench: levels and shares of each bare chain where find_match settled
BOOST_VPRE_IGR = 2.93
BOOST_VPRE_DIODE = 5.55
BOOST_SHARES_IGR = {
    "xcore.n1": 0.100, "s1": 0.302, "mid": 0.506, "s2": 0.708, "xcore.n5": 0.911,
    "xcore.g1": 0.100, "xcore.g2": 0.306, "xcore.g3": 0.508, "xcore.g4": 0.712, "xcore.g5": 0.914,
    "xcore.g6": 0.895, "gp": 0.504, "gn": 0.504, "ct": 0.504,
}
BOOST_SHARES_DIODE = {"n1": 0.053, "n2": 0.278, "n3": 0.503, "n4": 0.727, "n5": 0.952}

# A deck knows its corner by the test supply that signoff sets for it (1.62,
# 1.8 and 1.95 V), so a bench with a start for each corner picks it by vdd.
CORNERS = ("tt", "ss_cold", "ff_hot")


def by_corner(values):
    """A deck expression of one value, or of one value for each corner."""
    if not isinstance(values, dict):
        return f"{values}"
    return f"{{vdd < 1.7 ? {values['ss_cold']} : (vdd > 1.9 ? {values['ff_hot']} : {values['tt']})}}"


def corner_start(starts):
    """VOUT and node shares for each corner, from (vpre, shares) pairs, as deck values."""
    missing = [corner for corner in CORNERS if corner not in starts]
    if missing:
        raise SystemExit(f"make_benches: no start for {', '.join(missing)}")
    nodes = {node: {corner: starts[corner][1][node] for corner in CORNERS} for node in starts["tt"][1]}
    return {corner: starts[corner][0] for corner in CORNERS}, nodes


DEAD_LINES = ["sel_s1", "sel_s2", "sel_vout", "sel_vref", "code0", "code1", "code2", "code3", "code4", "dis"]

# nudge of VOUT between windows: the capacitance it charges (storage, and the
# macro's own 55 to 57 pF at 0.9 to 1.8 V from tools/vout_cap.py) and the
# cycles it takes
NUDGE_FARAD_MACRO = "66e-12"
NUDGE_FARAD_BARE = "11e-12"
NUDGE_CYCLES = 20

# share of the estimated step that each nudge applies: a full step overshot,
# because the chain's own settling carries VOUT part of the way in the next window
NUDGE_SHARE = 0.5

# drift under which VOUT is left to settle by itself: a nudge near the end
# disturbs it by more than the drift limit
NUDGE_QUIET = 3e-3

# at -15 dBm VOUT crawls at 0.2 to 0.3% a window for eight windows, inside that
# quiet band, so that bench keeps nudging until the drift limit itself
NUDGE_QUIET_SLOW = 1e-3

# rectifiers of igr_core and the pin of each that is the anode: d for the
# nfets, whose body sits on the anode, and s for the top pfet
RECTIFIERS = {"xm1": "d", "xm2": "d", "xm3": "d", "xm4": "d", "xm5": "d", "xm6": "s"}
CORE_PORTS = ["RFP", "RFN", "GP", "GN", "CT", "MID", "S1", "S2", "VOUT", "VSS"]

# gates whose mean level is judged with VOUT at each window's end
GATES = ["xcore.g1", "xcore.g2", "xcore.g3", "xcore.g4", "xcore.g5", "xcore.g6"]

# drift limit per 200 cycles, of VOUT and of each gate's mean as a share of VOUT
DRIFT_LIMIT = 1e-3

# windows of 400 cycles at most: the gates settle with a time constant near
# 1800 cycles through their bias pairs, and at ss_cold the bare chain's
# bottom gate still moved by 0.1% of VOUT after eight
MAX_WINDOWS = 12

# the loop's own estimate of the drift (two halves of the last 200 cycles)
# differs from the post's line fit by up to a fifth, so the loop stops under
# this share of the limit
LOOP_MARGIN = 0.7

# bias pairs of igr_core and the nodes at their ends; "@" marks a bench node
BIAS_ENDS = {
    "xb1": ("xcore.g1", "xcore.n1"), "xb2": ("xcore.g2", "s1"), "xb3": ("xcore.g3", "mid"),
    "xb4": ("xcore.g4", "s2"), "xb5": ("xcore.g5", "xcore.n5"), "xb6": ("xcore.g6", "@vout"),
    "xbp": ("@rfp", "mid"), "xbn": ("@rfn", "mid"), "xbct": ("ct", "mid"),
}


class Channel:
    """One chain on its own board, with its own VOUT and precharge state"""

    def __init__(self, tag, lines, dut, nodes, port, vpre, levels=None, nudge_farad=NUDGE_FARAD_BARE):
        self.nudge_farad = nudge_farad
        self.levels = levels or {}
        self.tag = tag
        self.lines = lines
        self.dut = dut
        self.nodes = nodes
        self.port = port
        self.vpre = vpre

    def node(self, name):
        return f"{self.dut}.{name}"

    def param(self, name):
        return f"p_{self.tag}_{name.replace('.', '_')}"


def port_saves(tag):
    return [f"@r.xboard{tag}.rserp[i]", f"@r.xboard{tag}.rsern[i]", f"v(xboard{tag}.bp)", f"v(xboard{tag}.bn)"]


def share_saves(tag):
    """Every node that a run starts at a share of VOUT, for tools/field_shares.py."""
    return [f"v(xdut{tag}.{node})" for node in list(IGR_NODES) + WELL_NODES]


def detail_saves(tag, replicas=True):
    dut = f"xdut{tag}"
    saves = port_saves(tag) + [
        f"@r.{dut}.xipvm.rpri[i]", f"@r.{dut}.xipvm.rsecp[i]", f"@r.{dut}.xipvm.rsecn[i]",
        f"v({dut}.xipvm.r1)", f"v({dut}.xipvm.p2)", f"v({dut}.xipvm.r2)", f"v({dut}.xipvm.r3)",
        f"v({dut}.gp)", f"v({dut}.gn)", f"v({dut}.ct)", f"v({dut}.mid)", f"v({dut}.s1)", f"v({dut}.s2)"]
    saves += [f"v({dut}.xcore.{node})" for node in ("n1", "n5", "g1", "g2", "g3", "g4", "g5", "g6")]
    if replicas:
        for stack in BIAS_ENDS:
            saves += [f"i(vrep{tag}_{stack}_a)", f"i(vrep{tag}_{stack}_b)"]
    return saves


def well_saves(tag):
    """Every node that carries a well of the drawn core, for the well stress."""
    saves = []
    for entry in core_wells(f"xdut{tag}.xcore", f"vout{tag}").values():
        node = entry[0] if isinstance(entry, tuple) else entry
        if node != "0":
            saves.append(f"v({node})")
    return saves


def replica_pair():
    """The schematic's pseudo_res, renamed, for the replicas.

    The drawn core reaches the benches as a flat extracted netlist with no
    pseudo_res in it, so each deck that holds replicas carries its own copy.
    """
    text = (ROOT / "spice" / "igr_core.spice").read_text()
    start = text.index(".subckt pseudo_res")
    body = text[start:text.index(".ends pseudo_res", start)]
    body = body.replace(".subckt pseudo_res", ".subckt bias_pair_replica")
    return [line for line in body.splitlines() if line and not line.startswith("*")] + [".ends bias_pair_replica"]


def bias_replicas(tag):
    """A copy of each bias pair, driven by its own ends' voltages through sense sources.

    ngspice gives a MOS channel current without its direction and without the
    junctions, so the pairs' loss is read from copies whose terminal currents
    are known. The copies draw from ideal sources and load nothing in the chain.
    """
    dut = f"xdut{tag}"
    lines = ["* bias-loss replicas: each pair copied and driven by its own ends"] + replica_pair()
    for stack, ends in BIAS_ENDS.items():
        nodes = [f"{end[1:]}{tag}" if end.startswith("@") else f"{dut}.{end}" for end in ends]
        for side, node in zip("ab", nodes):
            lines += [f"brep{tag}_{stack}_{side} rep{tag}_{stack}_{side} 0 v=v({node})",
                      f"vrep{tag}_{stack}_{side} rep{tag}_{stack}_{side} rep{tag}_{stack}_{side}i dc 0"]
        lines.append(f"xrep{tag}_{stack} rep{tag}_{stack}_ai rep{tag}_{stack}_bi 0 bias_pair_replica")
    return lines


def core_lines():
    """The rectifier lines of spice/igr_core.spice, by instance name."""
    lines = {}
    for line in (ROOT / "spice" / "igr_core.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in RECTIFIERS:
            lines[fields[0].lower()] = fields
    missing = sorted(set(RECTIFIERS) - set(lines))
    if missing:
        raise SystemExit(f"make_benches: igr_core.spice has no {', '.join(missing)}")
    return lines


def bench_node(tag, dut, net):
    """The bench's name of a net of igr_core inside the chain instance."""
    if net == "VSS":
        return "0"
    if net in ("RFP", "RFN", "VOUT"):
        return f"{net.lower()}{tag}"
    if net in CORE_PORTS:
        return f"{dut}.{net.lower()}"
    return f"{dut}.xcore.{net.lower()}"


def rectifier_replicas(tag, dut=None):
    """A copy of each rectifier, driven at its four pins by the real device's voltages.

    ngspice signs a MOS channel current by its own source and drain, which
    swap when the device conducts backwards, so the reverse current is read
    from a 0 V source in series with each copy's anode pin (drain and body for
    the nfets, source for the pfet). The copies load nothing in the chain.
    """
    dut = dut or f"xdut{tag}"
    lines = ["* rectifier replicas: each device copied and driven by its own pins"]
    for device, fields in core_lines().items():
        pins = dict(zip("dgsb", fields[1:5]))
        anode_net = pins[RECTIFIERS[device]]
        base = f"rx{tag}_{device}"
        nodes = {}
        for pin, net in pins.items():
            if net == anode_net:
                nodes[pin] = f"{base}_ai"
            elif net == "VSS":
                nodes[pin] = "0"
            else:
                nodes[pin] = f"{base}_{pin}"
                lines.append(f"b{base}_{pin} {base}_{pin} 0 v=v({bench_node(tag, dut, net)})")
        anode_drive = bench_node(tag, dut, anode_net)
        if anode_drive == "0":
            lines.append(f"v{base} 0 {base}_ai dc 0")
        else:
            lines += [f"b{base}_a {base}_a 0 v=v({anode_drive})", f"v{base} {base}_a {base}_ai dc 0"]
        lines.append(" ".join([f"x{base}"] + [nodes[pin] for pin in "dgsb"] + fields[5:]))
    return lines


def replica_saves(tag):
    return [f"i(vrx{tag}_{device})" for device in RECTIFIERS]


def board_line(tag, dbm, match):
    """The source and L-section; with no match given, the product board of spice/board.spice."""
    values = f" lser={match['lser']} cshunt={match['cshunt']}" if match else ""
    return f"xboard{tag} rfp{tag} rfn{tag} board dbm={dbm}{values}"


def igr_channel(tag, dbm, load, vpre, extra_saves=(), bare=False, match=None, shares=IGR_NODES,
                replicas=False):
    dut = f"xdut{tag}"
    if bare:
        instance = f"{dut} rfp{tag} rfn{tag} vout{tag} 0 igr_chain"
    else:
        instance = (f"{dut} rfp{tag} rfn{tag} vout{tag} ready{tag} atest{tag} vddt sel_s1 sel_s2 sel_vout sel_vref"
                    f" code0 code1 code2 code3 code4 dis 0 wharfrect_analog")
    lines = [
        board_line(tag, dbm, match),
        instance,
        f"cstore{tag} vout{tag} 0 10p",
        f"inudge{tag} 0 vout{tag} dc 0",
        load(f"vout{tag}", tag),
    ]
    if not bare:
        lines.insert(3, f"cready{tag} ready{tag} 0 20f")
    if replicas:
        lines += bias_replicas(tag) + rectifier_replicas(tag)
    channel = Channel(tag, lines, dut, shares, (f"rfp{tag}", f"rfn{tag}"), vpre,
                      {} if bare else IGR_LEVELS, NUDGE_FARAD_BARE if bare else NUDGE_FARAD_MACRO)
    channel.gates = GATES
    channel.saves = ([f"v(vout{tag})"] + ([] if bare else [f"v(ready{tag})"])
                     + [f"v(rfp{tag})", f"v(rfn{tag})"] + [f"v({dut}.{gate})" for gate in GATES]
                     + (replica_saves(tag) if replicas else []) + list(extra_saves))
    return channel


def diode_channel(tag, dbm, load, vpre, match=MATCH_DIODE_BOOST, extra_saves=(), shares=DIODE_NODES):
    dut = f"xdiode{tag}"
    lines = [
        board_line(tag, dbm, match),
        f"{dut} rfp{tag} rfn{tag} vout{tag} 0 diode_chain",
        f"cstore{tag} vout{tag} 0 10p",
        f"inudge{tag} 0 vout{tag} dc 0",
        load(f"vout{tag}", tag),
    ]
    channel = Channel(tag, lines, dut, shares, (f"rfp{tag}", f"rfn{tag}"), vpre)
    channel.gates = []
    channel.saves = [f"v(vout{tag})", f"v(rfp{tag})", f"v(rfn{tag})"] + list(extra_saves)
    return channel


def current_load(amps):
    return lambda node, tag: f"iload{tag} {node} 0 {amps}"


def resistor_load(ohms):
    return lambda node, tag: f"rload{tag} {node} 0 {ohms}"


def ic_lines(channel):
    entries = [f"v(vout{channel.tag})={{vpre_{channel.tag}}}"]
    for name in channel.nodes:
        entries.append(f"v({channel.node(name)})={{vpre_{channel.tag}*{channel.param(name)}}}")
    for name in channel.levels:
        entries.append(f"v({channel.node(name)})={{{channel.param(name)}}}")
    if channel.levels:
        high, low = HANDOVER_LATCH
        entries += [f"v({channel.node(high)})={{vpre_{channel.tag}}}", f"v({channel.node(low)})=0"]
    rf_source = "mid" if "mid" in channel.nodes else "n3"
    for port in channel.port:
        entries.append(f"v({port})={{vpre_{channel.tag}*{channel.param(rf_source)}}}")
    return [".ic " + " ".join(entries[i:i + 4]) if i == 0 else "+ " + " ".join(entries[i:i + 4])
            for i in range(0, len(entries), 4)]


def control(channels, first_step_tau, ceiling, nudge_quiet=NUDGE_QUIET, step="20p"):
    """One transient of up to MAX_WINDOWS windows, with VOUT nudged at each window's end."""
    out = [
        "* KLU solves the macro about a third faster than the default sparse solver",
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        "let period = 1/915e6",
        "let window = 0",
        "let settled = 0",
        "let tnext = 400*period",
    ]
    for channel in channels:
        tag = channel.tag
        out += [f"let vprev_{tag} = 0", f"let sprev_{tag} = 0", f"let lo_{tag} = 0.05", f"let hi_{tag} = {ceiling}"]

    saves = []
    for channel in channels:
        saves += channel.saves
    out += [
        "",
        "save " + " ".join(dict.fromkeys(saves)),
        "stop when time > $&tnext",
        f"tran {step} {MAX_WINDOWS * 400 / 915e6 * 1.001 * 1e6:.4f}u 0 {step}",
        "",
        "* at each window's end: judge the drift, then nudge VOUT toward its final level",
        f"while window < {MAX_WINDOWS}",
        "  let t1 = tnext - 200*period",
        "  let t2 = tnext - 100*period",
        "  let t266 = tnext - 133.33*period",
        "  let t333 = tnext - 66.67*period",
        "  let tend = tnext - 10*period",
        "  let settled = 1",
    ]
    for channel in channels:
        tag = channel.tag
        out += [
            f"  meas tran va_{tag} avg v(vout{tag}) from=$&t1 to=$&tnext",
            f"  meas tran vb_{tag} avg v(vout{tag}) from=$&t1 to=$&t2",
            f"  meas tran vc_{tag} avg v(vout{tag}) from=$&t2 to=$&tnext",
            f"  meas tran v1_{tag} avg v(vout{tag}) from=$&t1 to=$&t266",
            f"  meas tran v2_{tag} avg v(vout{tag}) from=$&t266 to=$&t333",
            f"  meas tran v3_{tag} avg v(vout{tag}) from=$&t333 to=$&tnext",
            f"  meas tran ve_{tag} avg v(vout{tag}) from=$&tend to=$&tnext",
            f"  let slope_{tag} = (vc_{tag} - vb_{tag})/(100*period)",
            f"  let drift_{tag} = slope_{tag}*200*period/va_{tag}",
            f"  let gate_drift_{tag} = 0",
        ]
        for index, gate in enumerate(channel.gates):
            node = f"v({channel.node(gate)})"
            out += [
                f"  meas tran gb{index}_{tag} avg {node} from=$&t1 to=$&t2",
                f"  meas tran gc{index}_{tag} avg {node} from=$&t2 to=$&tnext",
                f"  let gd_{tag} = abs(gc{index}_{tag} - gb{index}_{tag})*2/va_{tag}",
                f"  if gd_{tag} > gate_drift_{tag}",
                f"    let gate_drift_{tag} = gd_{tag}",
                "  end",
            ]
        out += [
            f"  echo \"window $&window {tag}: vout $&va_{tag} drift $&drift_{tag} gate drift $&gate_drift_{tag}\"",
            f"  if abs(drift_{tag}) > {LOOP_MARGIN * DRIFT_LIMIT:g}",
            "    let settled = 0",
            "  end",
            f"  if gate_drift_{tag} > {LOOP_MARGIN * DRIFT_LIMIT:g}",
            "    let settled = 0",
            "  end",
        ]
    out += ["  if settled = 1", "    break", "  end", f"  if window = {MAX_WINDOWS - 1}", "    break", "  end"]

    for channel in channels:
        tag = channel.tag
        out += [
            "",
            f"  * target of {tag}: an exponential through the tail's thirds, a secant across",
            f"  * windows when that fails, kept inside the bracket of measured levels. A",
            f"  * level that crosses the bracket's other end clears that end, because a",
            f"  * dip while the limiter engages would otherwise hold VOUT under its level",
            f"  if slope_{tag} > 0",
            f"    if va_{tag} > lo_{tag}",
            f"      let lo_{tag} = va_{tag}",
            "    end",
            f"    if lo_{tag} >= hi_{tag}",
            f"      let hi_{tag} = {ceiling}",
            "    end",
            "  else",
            f"    if va_{tag} < hi_{tag}",
            f"      let hi_{tag} = va_{tag}",
            "    end",
            f"    if hi_{tag} <= lo_{tag}",
            f"      let lo_{tag} = 0.05",
            "    end",
            "  end",
            f"  let curve_{tag} = v1_{tag} + v3_{tag} - 2*v2_{tag}",
            f"  let target_{tag} = va_{tag} + slope_{tag}*{first_step_tau}",
            f"  if abs(curve_{tag}) > 1e-9",
            f"    if (v2_{tag} - v1_{tag})*(v3_{tag} - v2_{tag}) > 0",
            f"      let target_{tag} = (v1_{tag}*v3_{tag} - v2_{tag}*v2_{tag})/curve_{tag}",
            "    end",
            "  end",
            f"  if abs(target_{tag} - va_{tag}) > 0.05",
            "    if window > 0",
            f"      let target_{tag} = va_{tag} - slope_{tag}*(va_{tag} - vprev_{tag})/(slope_{tag} - sprev_{tag} + 1e-30)",
            "    end",
            "  end",
            f"  if target_{tag} > va_{tag} + 0.5",
            f"    let target_{tag} = va_{tag} + 0.5",
            "  end",
            f"  if target_{tag} < va_{tag} - 0.5",
            f"    let target_{tag} = va_{tag} - 0.5",
            "  end",
            f"  if target_{tag} >= hi_{tag}",
            f"    let target_{tag} = 0.5*(lo_{tag} + hi_{tag})",
            "  end",
            f"  if target_{tag} <= lo_{tag}",
            f"    let target_{tag} = 0.5*(lo_{tag} + hi_{tag})",
            "  end",
            f"  let vprev_{tag} = va_{tag}",
            f"  let sprev_{tag} = slope_{tag}",
            f"  let nudge_{tag} = {NUDGE_SHARE}*{channel.nudge_farad}*(target_{tag} - ve_{tag})/({NUDGE_CYCLES}*period)",
            f"  if abs(drift_{tag}) < {nudge_quiet}",
            f"    let nudge_{tag} = 0",
            "  end",
            f"  alter inudge{tag} dc = $&nudge_{tag}",
        ]
    out += [
        "",
        "  * charge VOUT for a short while, then run to the window's end",
        f"  let tnudge = tnext + {NUDGE_CYCLES}*period",
        "  delete all",
        "  stop when time > $&tnudge",
        "  resume",
    ]
    for channel in channels:
        out.append(f"  alter inudge{channel.tag} dc = 0")
    out += [
        "  let tnext = tnext + 400*period",
        "  delete all",
        "  stop when time > $&tnext",
        "  resume",
        "  let window = window + 1",
        "end",
        "",
        "let windows = window + 1",
        "echo \"windows = $&windows\"",
        "echo \"settled = $&settled\"",
        "",
        "* keep the run for the measurement script, which judges its last 200 cycles",
        "write field.raw " + " ".join(dict.fromkeys(saves)),
        ".endc",
    ]
    return out


BARE_CHAIN = """
* the chain alone: IPVM and rectifiers, no reference, detector or limiter
.subckt igr_chain RFP RFN VOUT VSS
xipvm RFP RFN GP GN CT VSS ipvm
xcore RFP RFN GP GN CT MID S1 S2 VOUT VSS igr_core
.ends igr_chain"""


def schematic_core():
    """igr_core and its bias pair from the schematic, renamed.

    The boost row compares schematics, while every bench that names igr_core
    gets the drawn core's extraction, so the boost deck carries its own copy.
    """
    text = (ROOT / "spice" / "igr_core.spice").read_text()
    text = text.replace("igr_core", "igr_core_schematic").replace("pseudo_res", "igr_pair_schematic")
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def deck(title, channels, includes, first_step_tau="2e-6", bare=False, ceiling=1.9, nudge_quiet=NUDGE_QUIET,
         schematic=False, step="20p"):
    lines = [f"* {title}", "* generated by tools/make_benches.py; edit the generator, not this file", ""]
    lines += [f".include $ROOT/spice/{name}" for name in includes]
    if schematic:
        lines += ["", "* the chain's schematic, renamed"] + schematic_core()
    if bare:
        lines.append(BARE_CHAIN.replace("igr_core", "igr_core_schematic") if schematic else BARE_CHAIN)
    lines += ["", ".param " + " ".join(f"vpre_{c.tag}={by_corner(c.vpre)}" for c in channels)]
    for channel in channels:
        values = dict(channel.nodes)
        values.update(channel.levels)
        lines += [f".param {channel.param(n)}={by_corner(value)}" for n, value in values.items()]
    lines += ["", "* field: test supply and sequencer lines dead",
              "vvddt vddt 0 0"]
    lines += [f"rdead{index} {line} 0 10meg" for index, line in enumerate(DEAD_LINES)]
    lines.append("")
    for channel in channels:
        lines += channel.lines
        lines += ic_lines(channel)
        lines.append("")
    lines += control(channels, first_step_tau, ceiling, nudge_quiet, step)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    top = ["board.spice", "wharfrect_analog.spice"]
    core_vpre, core_shares = corner_start(CORE_STARTS)
    efficiency_vpre, efficiency_shares = corner_start(EFFICIENCY_STARTS)
    benches = {
        "sensitivity": deck("sensitivity: -12 dBm into 2 uA",
                            [igr_channel("a", -12, current_load("2u"), 1.6,
                                         detail_saves("a") + well_saves("a"), replicas=True)], top),
        # The -15 dBm row is a stretch figure of VOUT alone, and 40 ps moved the
        # core bench's VOUT by 0.8% against 20 ps, so this bench steps at 40 ps
        # and halves its cost.
        "sensitivity15": deck("sensitivity15: -15 dBm into 2 uA",
                              [igr_channel("a", -15, current_load("2u"), 1.72, share_saves("a"))], top,
                              nudge_quiet=NUDGE_QUIET_SLOW, step="40p"),
        "efficiency": deck("efficiency: -5 dBm into 20 kohm",
                           [igr_channel("a", -5, resistor_load("20k"), efficiency_vpre,
                                        detail_saves("a", replicas=False) + share_saves("a"),
                                        shares=efficiency_shares)],
                           top),
        "boost": deck("boost: gate-boosted and diode-connected chains at -12 dBm into 2 uA",
                      [igr_channel("a", -12, current_load("2u"), BOOST_VPRE_IGR, port_saves("a"), bare=True,
                                   match=MATCH_IGR_BOOST, shares=BOOST_SHARES_IGR),
                       diode_channel("b", -12, current_load("2u"), BOOST_VPRE_DIODE, extra_saves=port_saves("b"),
                                     shares=BOOST_SHARES_DIODE)],
                      ["board.spice", "diode_chain.spice"], bare=True, ceiling=8.0, schematic=True),
        "core": deck("core: the drawn chain with its IPVM model at -5 dBm into 20 kohm",
                     [igr_channel("a", -5, resistor_load("20k"), core_vpre, share_saves("a"), bare=True,
                                  shares=core_shares)],
                     ["board.spice", "ipvm.spice"], bare=True, ceiling=4.0),
    }
    for name, text in benches.items():
        path = ROOT / "bench" / f"{name}.sp"
        path.write_text(text)
        print(f"make_benches: wrote {path.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
