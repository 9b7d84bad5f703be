"""Measurements on ngspice transients"""

import itertools
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

# spicelib reads the raw files. read_raw then refuses a short or garbled one.
from spicelib import RawRead

# grid density, loss sign tolerance, nesting depth
MIN_SAMPLES_PER_CYCLE = 256
LOSS_TOLERANCE = 1e-3
NESTING_LIMIT = 64

# netlist names
KIT_PREFIX = "sky130_fd_pr__"
GROUND = ("0", "gnd")
INLINE_COMMENT = re.compile(r"(;|\s\$|//).*")

# Sources, couplings and controlled sources are not devices, so they are not judged.
NOT_DEVICES = "vikbefgh"


class MeasureError(Exception):
    """A figure that cannot be taken from the given record or netlist."""


class NotSettled(MeasureError):
    """A record that has not reached the drift limit."""

    def __init__(self, message, value=None, drift=None):
        super().__init__(message)
        self.value = value
        self.drift = drift


class LossShare(NamedTuple):
    name: str
    power: float
    share: float


class Stress(NamedTuple):
    volts: float
    device: str
    terminals: tuple
    table: dict


class Device(NamedTuple):
    name: str
    terminals: tuple
    nodes: tuple


# raw files

def vector_key(name):
    """Lookup key of an ngspice vector name: lower case, v(x) as x, i(@x) as @x, x#branch as i(x)."""
    name = name.strip().lower()
    bare = re.fullmatch(r"v\(([^,()]+)\)|i\((@[^()]+)\)", name)
    if bare:
        return bare.group(1) or bare.group(2)
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    return name


class Waveforms:
    """The vectors of one transient, looked up by their ngspice names in any case."""

    def __init__(self, path, time, vectors):
        self.path = path
        self.time = time
        self.vectors = vectors

    def __getitem__(self, name):
        try:
            return self.vectors[vector_key(name)]
        except KeyError:
            raise MeasureError(f"{self.path}: no vector {name}") from None

    def __contains__(self, name):
        return vector_key(name) in self.vectors


def check_extent(path, data, points, variables, flags):
    """Refuse a raw file whose data section is not exactly what its header promises."""
    starts = [data.find(marker) for marker in (b"Binary:\n", b"Values:\n")]
    if max(starts) < 0:
        raise MeasureError(f"{path}: no data section")
    start = min(position for position in starts if position >= 0)
    body = data[start + len(b"Binary:\n"):]

    if data[start:start + 1] == b"B":
        width = 16 if "complex" in flags.lower() else 8
        expected = points * variables * width
        if len(body) != expected:
            raise MeasureError(f"{path}: {len(body)} bytes of data where the header promises {expected}")
        return

    if not body.endswith(b"\n"):
        raise MeasureError(f"{path}: last line is cut")
    values = sum(1 for line in body.split(b"\n") if line.strip())
    if values != points * variables:
        raise MeasureError(f"{path}: {values} values where the header promises {points * variables}")


def read_raw(path):
    """Waveforms of the one transient in an ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")

    # Turn every reader failure into ours, so no partial record escapes
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plots = raw.plots
        if len(plots) != 1:
            raise MeasureError(f"{path}: {len(plots)} plots where one transient is expected")
        plot = plots[0]
        if "transient" not in plot.get_plot_name().lower():
            raise MeasureError(f"{path}: plot '{plot.get_plot_name()}' is not a transient")
        points = int(plot.raw_params["No. Points"])
        variables = int(plot.raw_params["No. Variables"])
        names = plot.get_trace_names()
        check_extent(path, path.read_bytes(), points, variables, plot.raw_params["Flags"])
        columns = {name: np.asarray(plot.get_trace(name).data) for name in names}
    except MeasureError:
        raise
    except Exception as error:
        raise MeasureError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from error

    # Check the header against the data
    if len(names) != variables or names[0].lower() != "time":
        raise MeasureError(f"{path}: {len(names)} vectors listed, {variables} promised, "
                           f"first '{names[0]}'")
    vectors = {}
    for name, values in columns.items():
        if len(values) != points or np.iscomplexobj(values) or not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: vector {name} is short, complex or not finite")
        key = vector_key(name)
        if key in vectors:
            raise MeasureError(f"{path}: vectors {name} and another share the name {key}")
        vectors[key] = values.astype(float)
    time = vectors.pop("time")
    if points < 2 or not np.all(np.diff(time) > 0):
        raise MeasureError(f"{path}: time does not rise at every point")
    return Waveforms(path, time, vectors)


# power

def available_power_w(dbm):
    """Available power in watts of a source of dbm."""
    return 1e-3 * 10 ** (dbm / 10)


def efficiency_pct(p_out_w, dbm):
    """Output power as a percentage of the available power at dbm."""
    available = available_power_w(dbm)
    if not 0 <= p_out_w <= available:
        raise MeasureError(f"output power {p_out_w:.4g} W is outside 0 to the {available:.4g} W "
                           "available (a negative figure means a reversed load current)")
    return 100 * p_out_w / available


# windows of whole cycles

def as_pair(t, v):
    """Time and one vector as float arrays of equal length."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError(f"time has {t.shape} points and the vector {v.shape}")
    return t, v


def window(t, t_start=None, t_stop=None):
    """Start and stop of a span inside the record, None standing for its ends."""
    t = np.asarray(t, dtype=float)
    start = t[0] if t_start is None else float(t_start)
    stop = t[-1] if t_stop is None else float(t_stop)
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack or stop <= start:
        raise MeasureError(f"span {start:.6g} to {stop:.6g} s is not inside the record "
                           f"({t[0]:.6g} to {t[-1]:.6g} s)")
    return max(start, t[0]), min(stop, t[-1])


def whole_cycles(freq, t_start, t_stop):
    """Start, stop and count of the whole cycles that end at t_stop and begin after t_start."""
    count = math.floor((t_stop - t_start) * freq + 1e-6)
    if count < 1:
        raise MeasureError(f"span {t_start:.6g} to {t_stop:.6g} s holds no whole cycle at {freq:.6g} Hz")
    return t_stop - count / freq, t_stop, count


def resample(t, freq, t_start, t_stop, *vectors):
    """Uniform grid over whole cycles and each vector on it, one row a cycle."""
    t = np.asarray(t, dtype=float)
    for v in vectors:
        as_pair(t, v)
    start, stop = window(t, t_start, t_stop)
    start, stop, count = whole_cycles(freq, start, stop)

    # Sample at least four times as densely as the record does on average
    inside = np.count_nonzero((t >= start) & (t <= stop))
    per_cycle = max(MIN_SAMPLES_PER_CYCLE, 4 * math.ceil(inside / count))

    # Take midpoints, so the mean of the samples is the integral over the cycle
    grid = start + (np.arange(count * per_cycle) + 0.5) / (per_cycle * freq)
    samples = [np.interp(grid, t, np.asarray(v, dtype=float)).reshape(count, per_cycle) for v in vectors]
    return grid.reshape(count, per_cycle), samples


def cycle_means(t, v, freq, t_start=None, t_stop=None):
    """Mean of v over each whole cycle of the span."""
    _, (samples,) = resample(t, freq, t_start, t_stop, v)
    return samples.mean(axis=1)


def settled(t, v, freq, drift_cycles=200, drift_limit=1e-3):
    """Mean of v over the last drift_cycles cycles, and its fractional drift per drift_cycles cycles."""
    t, v = as_pair(t, v)
    cycles = (t[-1] - t[0]) * freq
    if cycles + 1e-6 < drift_cycles:
        raise NotSettled(f"record holds {cycles:.1f} cycles, fewer than {drift_cycles}")

    means = cycle_means(t, v, freq, max(t[0], t[-1] - drift_cycles / freq), t[-1])
    value = float(np.mean(means))
    if value == 0:
        raise MeasureError("settled value is zero, so its drift has no scale")

    # Fit a straight line through the cycle means
    slope = np.polyfit(np.arange(len(means)), means, 1)[0]
    drift = float(slope * drift_cycles / value)
    if not abs(drift) <= drift_limit:
        raise NotSettled(f"drift {drift:.3g} per {drift_cycles} cycles exceeds {drift_limit:g} "
                         f"at {value:.6g}", value, drift)
    return value, drift


def level_drift(t, v, freq, scale, drift_cycles=200):
    """Drift of v's cycle mean per drift_cycles cycles over its last drift_cycles cycles, as a share of scale."""
    t, v = as_pair(t, v)
    if not scale > 0:
        raise MeasureError(f"drift scale {scale!r} is not positive")
    cycles = (t[-1] - t[0]) * freq
    if cycles + 1e-6 < drift_cycles:
        raise NotSettled(f"record holds {cycles:.1f} cycles, fewer than {drift_cycles}")
    means = cycle_means(t, v, freq, max(t[0], t[-1] - drift_cycles / freq), t[-1])
    slope = np.polyfit(np.arange(len(means)), means, 1)[0]
    return float(slope * drift_cycles / scale)


def reverse_peak(t, i_anode, t_start=None, t_stop=None):
    """Largest current out of an anode (into it is forward), zero if none flows out."""
    t, i_anode = as_pair(t, i_anode)
    start, stop = window(t, t_start, t_stop)
    keep = (t >= start) & (t <= stop)
    return float(max(0.0, -i_anode[keep].min()))


# fundamental and power

def phasor(t, x, freq, t_start=None, t_stop=None):
    """Peak complex amplitude X of the fundamental over whole cycles, with x = Re(X exp(j w t))."""
    grid, (samples,) = resample(t, freq, t_start, t_stop, x)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * freq * grid)))


def average_power(t, v, i, freq, t_start=None, t_stop=None):
    """Mean of v * i over whole cycles."""
    _, (voltage, current) = resample(t, freq, t_start, t_stop, v, i)
    return float(np.mean(voltage * current))


def port_parallel_rc(t, v_port, i_port, freq, t_start=None, t_stop=None):
    """Parallel R_p and C_p of a port from its fundamental admittance, i_port flowing in."""
    voltage = phasor(t, v_port, freq, t_start, t_stop)
    current = phasor(t, i_port, freq, t_start, t_stop)
    if abs(voltage) <= 1e-9 * np.max(np.abs(v_port)):
        raise MeasureError("port voltage has no fundamental")

    admittance = current / voltage
    if not admittance.real > 0:
        raise MeasureError(f"port conductance {admittance.real:.4g} S is not positive "
                           "(the port delivers power, or i_port flows out)")
    return 1 / admittance.real, admittance.imag / (2 * np.pi * freq)


def loss_shares(t, freq, branches, port_power, t_start=None, t_stop=None):
    """Mean power of each (name, v, i) branch and its share of the port power, largest first."""
    if not port_power > 0:
        raise MeasureError(f"port power {port_power:.4g} W is not positive")
    if not branches:
        raise MeasureError("no loss branches given")

    rows = []
    for name, v, i in branches:
        power = average_power(t, v, i, freq, t_start, t_stop)

        # Refuse a loss that gives power back, which is a current sensed the wrong way
        if power < -LOSS_TOLERANCE * port_power:
            raise MeasureError(f"loss {name} delivers {-power:.4g} W (current sensed the wrong way)")
        rows.append(LossShare(name, power, power / port_power))
    return sorted(rows, key=lambda row: row.power, reverse=True)


# time points

def crossing(t, v, level, rising=True):
    """First time v crosses level on the chosen edge, interpolated."""
    t, v = as_pair(t, v)
    below = v < level
    if rising:
        hits = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        hits = np.flatnonzero(~below[:-1] & below[1:])
    if len(hits) == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:.6g}")

    k = hits[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def value_at(t, v, time):
    """Value of v at a time inside the record, interpolated."""
    t, v = as_pair(t, v)
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"time {time:.6g} s is outside the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    return float(np.interp(time, t, v))


# netlists

def tokens(line):
    """Fields of a netlist line, with parameter assignments and braces kept whole."""
    line = re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match.group(0)), line)
    return re.sub(r"\s*=\s*", "=", line).split()


def logical_lines(path, title):
    """Lines of one netlist file with continuations joined and comments dropped."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read netlist ({error})") from error

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if title and number == 1:
            continue
        if ";" in line or "$" in line or "//" in line:
            line = INLINE_COMMENT.sub("", line)
        line = line.strip()
        if not line or line.startswith("*") or line.startswith("$"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return [(path, number, line) for number, line in lines]


def parameter_start(fields):
    """Index of the first parameter field, or the field count."""
    for index, field in enumerate(fields):
        if "=" in field or field == "params:":
            return index
    return len(fields)


class Netlist:
    """Subcircuits and top-level elements of a deck and its includes."""

    def __init__(self, paths):
        self.subcircuits = {}
        self.globals = set()
        self.top = []
        for index, path in enumerate(paths):
            self.read(Path(path), title=index == 0, depth=0)

    def read(self, path, title, depth):
        """Add one netlist file and the files it includes."""
        if depth > NESTING_LIMIT:
            raise MeasureError(f"{path}: includes nest deeper than {NESTING_LIMIT}")
        if not path.is_file():
            raise MeasureError(f"{path}: no such netlist")

        bodies = [self.top]
        in_control = False
        for source, number, line in logical_lines(path, title):
            if not line.startswith("."):
                if not in_control:
                    bodies[-1].append((source, number, line))
                continue
            fields = tokens(line)
            command = fields[0].lower()

            # Skip control blocks
            if in_control:
                in_control = command != ".endc"
                continue
            if command == ".control":
                in_control = True
                continue

            if command in (".include", ".inc"):
                if len(fields) < 2:
                    raise MeasureError(f"{source}:{number}: .include without a file")
                included = Path(fields[1].strip("\"'"))
                if not included.is_absolute():
                    included = path.parent / included
                self.read(included, False, depth + 1)
            elif command == ".subckt":
                if len(fields) < 2:
                    raise MeasureError(f"{source}:{number}: .subckt without a name")
                header = [field.lower() for field in fields[1:parameter_start(fields)]]
                body = []
                self.subcircuits[header[0]] = (tuple(header[1:]), body, source, number)
                bodies.append(body)
            elif command == ".ends":
                if len(bodies) == 1:
                    raise MeasureError(f"{source}:{number}: .ends without .subckt")
                bodies.pop()
            elif command == ".global":
                self.globals.update(field.lower() for field in fields[1:])
            elif command == ".end":
                break
            # Other dot lines (.lib, .model, .param, analyses) hold no instances.
            # A library section holds models, and the kit's devices are leaves here.

        if len(bodies) != 1 or in_control:
            raise MeasureError(f"{path}: .subckt or .control left open at the end of the file")

    def devices(self, prefix):
        """Leaf devices whose hierarchical name lies under prefix."""
        found = []
        self.flatten(self.top, "", {}, prefix, 0, found)
        names = [device.name for device in found]
        if len(set(names)) != len(names):
            raise MeasureError("device names repeat after flattening")
        return found

    def flatten(self, body, path, ports, prefix, depth, found):
        """Add the leaf devices of one body placed at path with its port map."""
        if depth > NESTING_LIMIT:
            raise MeasureError(f"subcircuits nest deeper than {NESTING_LIMIT} at {path}")

        def node(name):
            name = name.lower()
            if name in GROUND:
                return "0"
            if name in self.globals:
                return name
            if name in ports:
                return ports[name]
            return f"{path}.{name}" if path else name

        for source, number, line in body:
            fields = tokens(line.lower())
            name = f"{path}.{fields[0]}" if path else fields[0]
            under = not prefix or name == prefix or name.startswith(prefix + ".")
            above = prefix.startswith(name + ".")
            kind = fields[0][0]
            if not (under or above) or kind in NOT_DEVICES:
                continue

            # Judge plain elements by their letter
            if kind in "rcldm":
                terminals = {"r": ("p", "n"), "c": ("p", "n"), "l": ("p", "n"),
                             "d": ("a", "c"), "m": ("d", "g", "s", "b")}[kind]
                if len(fields) < len(terminals) + 1:
                    raise MeasureError(f"{source}:{number}: {fields[0]} has too few nodes")
                if under:
                    nodes = tuple(node(field) for field in fields[1:len(terminals) + 1])
                    found.append(Device(name, terminals, nodes))
                continue
            if kind != "x":
                raise MeasureError(f"{source}:{number}: cannot judge element {fields[0]}")

            connection = fields[1:parameter_start(fields)]
            if not connection:
                raise MeasureError(f"{source}:{number}: {fields[0]} names no subcircuit")
            model, nets = connection[-1], connection[:-1]

            # Stop at the kit's own devices
            if model.startswith(KIT_PREFIX):
                terminals = kit_terminals(model, source, number)
                if len(nets) != len(terminals):
                    raise MeasureError(f"{source}:{number}: {fields[0]} gives {len(nets)} nodes to "
                                       f"{model}, which has {len(terminals)}")
                if under:
                    found.append(Device(name, terminals, tuple(node(net) for net in nets)))
                continue

            # Descend into the project's subcircuits
            if model not in self.subcircuits:
                raise MeasureError(f"{source}:{number}: subcircuit {model} is not defined")
            pins, inner, _, _ = self.subcircuits[model]
            if len(nets) != len(pins):
                raise MeasureError(f"{source}:{number}: {fields[0]} gives {len(nets)} nodes to "
                                   f"{model}, which has {len(pins)}")
            mapping = {pin: node(net) for pin, net in zip(pins, nets)}
            self.flatten(inner, name, mapping, prefix, depth + 1, found)


def kit_terminals(model, source, number):
    """Terminal names of one of the kit's devices."""
    kind = model[len(KIT_PREFIX):]
    if "diode" in kind:
        return ("a", "c")
    if re.match(r"(\w*_)?[np]fet_", kind):
        return ("d", "g", "s", "b")
    if kind.startswith("cap_mim_m3_"):
        return ("c0", "c1")
    if kind.startswith("res_high_po"):
        return ("r0", "r1", "b")
    raise MeasureError(f"{source}:{number}: kit device {model} has no terminal list here")


def stress(waveforms, netlist_paths, prefix="", plain=True, figure=None):
    """Worst instantaneous |V(a) - V(b)| of the devices under prefix in a titled deck and further files.

    figure, where given, turns one pair's |V(a) - V(b)| waveform into its figure
    in place of the instantaneous peak.
    """
    if isinstance(netlist_paths, (str, Path)):
        netlist_paths = [netlist_paths]
    prefix = prefix.lower().rstrip(".")
    devices = Netlist(netlist_paths).devices(prefix)

    # Leave out plain R, C, L and D elements where asked: wire estimates and
    # models of parts off the core carry no oxide or junction rating
    if not plain:
        devices = [device for device in devices if device.name.rsplit(".", 1)[-1].startswith("x")]
    if not devices:
        raise MeasureError(f"no device lies under '{prefix}'")

    ground = np.zeros_like(waveforms.time)
    table = {}
    for device in devices:
        voltages = []
        for terminal, node in zip(device.terminals, device.nodes):
            if node != "0" and node not in waveforms:
                raise MeasureError(f"{device.name}: node {node} on its {terminal} terminal "
                                   f"is not in {waveforms.path}")
            voltages.append(ground if node == "0" else waveforms[node])

        # Find the worst terminal pair
        worst = (-1.0, ())
        for a, b in itertools.combinations(range(len(voltages)), 2):
            across = np.abs(voltages[a] - voltages[b])
            volts = figure(across) if figure else float(np.max(across))
            if volts > worst[0]:
                worst = (volts, (device.terminals[a], device.terminals[b]))
        table[device.name] = worst

    name = max(table, key=lambda key: table[key][0])
    return Stress(table[name][0], name, table[name][1], table)


# wells of the drawn core

class WellStress(NamedTuple):
    volts: float
    well: str
    against: str
    table: dict
    forward_volts: float
    forward_well: str


SUBSTRATE = "substrate"

# Wells of igr_core by the core's own net names. Each deep n-well and n-well
# sits in the substrate, and each is tapped to a net, whose name it carries
# in the extraction. A p-well sits inside the deep n-well of its rectifier
# and meets only that well.
CORE_WELLS = {
    "dnw1": "n1", "dnw2": "S1", "dnw3": "MID", "dnw4": "S2", "dnw5": "VOUT",
    "pwell1": ("VSS", "dnw1"), "pwell2": ("n1", "dnw2"), "pwell3": ("S1", "dnw3"),
    "pwell4": ("MID", "dnw4"), "pwell5": ("S2", "dnw5"),
    "nwell6": "well6",
    "pair1": "xb1_well", "pair2": "xb2_well", "pair3": "xb3_well", "pair4": "xb4_well",
    "pair5": "xb5_well", "pair6": "xb6_well", "pairp": "xbp_well", "pairn": "xbn_well",
    "pairct": "xbct_well",
}
CORE_PORTS = ("RFP", "RFN", "GP", "GN", "CT", "MID", "S1", "S2", "VOUT", "VSS")


def core_wells(core, vout, vss="0"):
    """Wells of igr_core as a bench names them, for the core placed at path core.

    A port of the core takes its parent's net of the same name, as in
    wharfrect_analog and the chain benches, except VOUT and VSS, which are given.
    """
    core = core.lower().rstrip(".")
    parent = core.rsplit(".", 1)[0] if "." in core else ""

    def node(net):
        if net == "VOUT":
            return vout
        if net == "VSS":
            return vss
        if net in CORE_PORTS:
            return f"{parent}.{net.lower()}" if parent else net.lower()
        return f"{core}.{net.lower()}"

    wells = {}
    for well, entry in CORE_WELLS.items():
        wells[well] = (node(entry[0]), entry[1]) if isinstance(entry, tuple) else node(entry)
    return wells


def well_stress(waveforms, wells, substrate="0"):
    """Worst instantaneous voltage across the junction of each well, and the worst forward bias.

    wells maps a well's name to its node, for an n-well or deep n-well in the
    p substrate, or to a (node, outer well) pair, for a p-well that sits
    inside a deep n-well and meets only it. The substrate node "0" is ground.
    """
    if not wells:
        raise MeasureError("no wells given")
    ground = np.zeros_like(waveforms.time)

    def trace(name, node):
        node = str(node).lower()
        if node in GROUND:
            return ground
        if node not in waveforms:
            raise MeasureError(f"well {name}: node {node} is not in {waveforms.path}")
        return waveforms[node]

    # Read every well's node, refusing one the run did not save
    voltages = {SUBSTRATE: trace(SUBSTRATE, substrate)}
    outer = {}
    for name, entry in wells.items():
        node, outer[name] = entry if isinstance(entry, tuple) else (entry, SUBSTRATE)
        voltages[name] = trace(name, node)
    for name, around in outer.items():
        if around not in voltages:
            raise MeasureError(f"well {name} sits in {around}, which is not given")

    # Judge each junction once, and keep the worst of each well. A well in
    # the substrate is the n side of its junction, a well inside another the p side.
    table = {}
    forward = {}
    for name, around in outer.items():
        across = voltages[name] - voltages[around]
        volts = float(np.max(np.abs(across)))
        forward[name] = float(np.max(-across if around == SUBSTRATE else across))
        for well, other in ((name, around), (around, name)):
            if well != SUBSTRATE and (well not in table or volts > table[well][0]):
                table[well] = (volts, other)
    worst = max(table, key=lambda name: table[name][0])
    leaky = max(forward, key=forward.get)
    return WellStress(table[worst][0], worst, table[worst][1], table, forward[leaky], leaky)
