#!/usr/bin/env python3
"""Gate-level Verilog to a SPICE subcircuit of kit cells"""

import argparse
import os
import re
import sys
from pathlib import Path

CELL_SPICE = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
              / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")
SUPPLY_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}


class NetlistError(Exception):
    pass


def read_cell_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                fields = line.split()
                ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"no subcircuits in {path}")
    return ports


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def split_statements(body):
    return [statement.strip() for statement in body.split(";") if statement.strip()]


def clean_name(name):
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return name.strip()


def bit_names(name, width_text):
    if not width_text:
        return [name]
    high, low = (int(value) for value in re.findall(r"-?\d+", width_text))
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def spice_node(net):
    node = re.sub(r"\[(\d+)\]$", r"\1", net)
    node = re.sub(r"[^A-Za-z0-9_]", "_", node)
    return node


def parse_module(text, top):
    text = strip_comments(text)
    match = re.search(rf"\bmodule\s+\\?{re.escape(top)}\b\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise NetlistError(f"module {top} not found")
    header = [clean_name(port) for port in match.group(1).split(",") if port.strip()]
    directions = {}
    instances = []
    for statement in split_statements(match.group(2)):
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout"):
            declared = re.match(r"(input|output|inout)\s*(?:wire\s*)?(\[[^\]]*\])?\s*(.+)$", statement, re.S)
            for name in declared.group(3).split(","):
                directions[clean_name(name)] = (declared.group(1), bit_names(clean_name(name), declared.group(2)))
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            raise NetlistError(f"assign statement has no cell to become: {statement}")
        else:
            instance = re.match(r"(\S+)\s+(\S+)\s*\((.*)\)$", statement, re.S)
            if not instance:
                raise NetlistError(f"unparsed statement: {statement[:80]}")
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", instance.group(3)):
                net = net.strip()
                if not net or net.startswith("{") or "'" in net:
                    raise NetlistError(f"{instance.group(2)}.{pin} is not a single net: '{net}'")
                pins[pin] = clean_name(net)
            instances.append((clean_name(instance.group(1)), clean_name(instance.group(2)), pins))
    missing = [port for port in header if port not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {missing}")
    return header, directions, instances


def convert(verilog_text, top, cell_ports, port_order, power, ground):
    header, directions, instances = parse_module(verilog_text, top)

    # map the Verilog port bits onto the requested subcircuit pins
    bits = {}
    for port in header:
        for bit in directions[port][1]:
            bits[spice_node(bit).upper()] = bit
    signal_pins = [pin for pin in port_order if pin not in (power, ground)]
    if sorted(signal_pins) != sorted(bits):
        raise NetlistError(f"port list {signal_pins} does not match the module's bits {sorted(bits)}")
    node_of = {bits[pin]: pin for pin in signal_pins}

    # write one line per cell, in the kit's pin order
    lines = [f".subckt {top} {' '.join(port_order)}"]
    used = set()
    for cell, name, pins in instances:
        if cell not in cell_ports:
            raise NetlistError(f"cell {cell} is not in the kit's SPICE")
        nodes = []
        for pin in cell_ports[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(power if SUPPLY_PINS[pin] == "power" else ground)
            elif pin in pins:
                net = pins[pin]
                nodes.append(node_of.get(net, spice_node(net)))
            else:
                raise NetlistError(f"{name} ({cell}) leaves pin {pin} unconnected")
        extra = set(pins) - set(cell_ports[cell])
        if extra:
            raise NetlistError(f"{name} ({cell}) has pins the kit's cell lacks: {sorted(extra)}")
        lines.append(f"X{spice_node(name).strip('_')} {' '.join(nodes)} {cell}")
        used.add(cell)
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", instances, used


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="subcircuit pins in order, power and ground included")
    parser.add_argument("--power", default="VDDT")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--cells", default=str(CELL_SPICE), help="the kit's standard-cell SPICE")
    parser.add_argument("--include-cells", action="store_true",
                        help="start the netlist with an .include of the kit's standard-cell SPICE")
    args = parser.parse_args()

    try:
        cell_ports = read_cell_ports(args.cells)
        text, instances, used = convert(Path(args.verilog).read_text(), args.top, cell_ports,
                                        args.ports.split(), args.power, args.ground)
    except (NetlistError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # write the subcircuit
    title = f"* {args.top} from {Path(args.verilog).name}, cells of {Path(args.cells).name}\n"
    if args.include_cells:
        title += f".include {Path(args.cells).resolve()}\n"
    Path(args.spice).write_text(title + text)
    print(f"wrote {args.spice}: {len(instances)} cells of {len(used)} kinds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
