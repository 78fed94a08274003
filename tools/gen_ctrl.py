#!/usr/bin/env python3
"""The flow's routed netlist of the control logic as one SPICE subcircuit of kit cells.

usage: gen_ctrl.py [6_FINAL_V] [OUT_SPICE]     (defaults: the flow's results under build/flow,
                                                cells/ctrl.spice)
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_NETLIST = ROOT / "build/flow/results/ihp-sg13g2/voust_ctrl/base/6_final.v"
DEFAULT_OUT = ROOT / "cells/ctrl.spice"
# the order in which the levels above (tools/gen_levels.py) connect ctrl
PORTS = (["CLK", "PCH_N", "RST_N", "CE", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(16)]
         + ["CEQ", "WEQ"] + [f"AQ{i}" for i in range(4)] + [f"DQ{i}" for i in range(16)] + ["VDD", "VSS"])
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SUPPLIES = ("VDD", "VSS")
TIE_CELLS = {"1": ("sg13g2_tiehi", "L_HI"), "0": ("sg13g2_tielo", "L_LO")}

IDENT = r"(?:\\\S+|[A-Za-z_][\w$]*)"
MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(.+?);", re.M)
INSTANCE = re.compile(rf"^\s*(\w+)\s+({IDENT})\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION = re.compile(rf"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", re.M)
BIT = re.compile(rf"^({IDENT})\s*(?:\[(\d+)\])?$")
CONSTANT = re.compile(r"^1'b([01])$")


class NetlistError(Exception):
    pass


def kit_cells(text):
    """cell -> (pins in .subckt order, whether it holds a device), from the kit's cell netlist."""
    cells, name = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = (words[2:], False)
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name] = (cells[name][0], True)
    if not cells:
        raise NetlistError("no .subckt in the kit's cell netlist")
    return cells


def outputs(lef):
    """cell -> its output pins, from the kit's LEF."""
    out, cell, pin = {}, None, None
    for line in lef.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            cell, pin = words[1], None
            out[cell] = set()
        elif len(words) >= 2 and words[0] == "PIN" and cell:
            pin = words[1]
        elif len(words) >= 2 and words[0] == "DIRECTION" and cell and pin:
            if words[1] == "OUTPUT":
                out[cell].add(pin)
        elif len(words) >= 2 and words[0] == "END" and words[1] == cell:
            cell = None
    if not out:
        raise NetlistError("no MACRO in the kit's LEF")
    return out


def subckt_ports(text, name):
    """The port list of .subckt NAME, continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise NetlistError(f"no .subckt {name}")


def unescape(name):
    return name[1:] if name.startswith("\\") else name


class Nets:
    """Union of the netlist's nets: assigns join two names into one net."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def bit_name(ref, buses):
    """A Verilog net reference as one bit's name: A[0] of a bus -> A0, escaped names unescaped."""
    ref = ref.strip()
    m = BIT.match(ref)
    if not m:
        raise NetlistError(f"net reference {ref!r} is not a single bit")
    base, index = unescape(m.group(1)), m.group(2)
    if index is None:
        if base in buses:
            raise NetlistError(f"bus {base} connected whole")
        return base
    if base not in buses:
        if m.group(1).startswith("\\"):
            return base
        raise NetlistError(f"bit {ref} of {base}, which is no bus")
    low, high = buses[base]
    if not low <= int(index) <= high:
        raise NetlistError(f"bit {ref} outside {base}[{high}:{low}]")
    return f"{base}{index}"


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(verilog, kit_text, lef_text, ports):
    """SPICE text of the netlist's one module as .subckt ctrl with exactly the port list PORTS."""
    modules = MODULE.findall(verilog)
    if len(modules) != 1:
        raise NetlistError(f"{len(modules)} modules in the netlist, one expected")
    _, header, body = modules[0]
    cells, driven = kit_cells(kit_text), outputs(lef_text)

    buses, port_bits, wires = {}, [], set()
    for kind, high, low, names in DECLARATION.findall(body):
        for raw in re.split(r"\s*,\s*", names.strip()):
            name = unescape(raw.strip())
            if high:
                lo, hi = sorted((int(low), int(high)))
                buses[name] = (lo, hi)
                bits = [f"{name}{i}" for i in range(lo, hi + 1)]
            else:
                bits = [name]
            if kind == "wire":
                wires.update(bits)
            elif kind == "inout":
                raise NetlistError(f"inout port {name}")
            else:
                port_bits += bits
    signal_ports = [p for p in ports if p not in SUPPLIES]
    missing = [p for p in signal_ports if p not in port_bits]
    extra = [p for p in port_bits if p not in signal_ports]
    if missing or extra:
        raise NetlistError(f"ports missing: {' '.join(missing) or 'none'}; not in ctrl: {' '.join(extra) or 'none'}")
    if any(p in wires for p in SUPPLIES) or any(p in port_bits for p in SUPPLIES):
        raise NetlistError("a net of the netlist is named VDD or VSS")

    nets = Nets()
    constants = set()
    for left, right in ASSIGN.findall(body):
        a = bit_name(left, buses)
        c = CONSTANT.match(right.strip())
        if c:
            constants.add(c.group(1))
            nets.join(a, f"1'b{c.group(1)}")
        else:
            nets.join(a, bit_name(right, buses))

    instances, empty = [], {}
    for cell, raw_name, pins_text in INSTANCE.findall(body):
        if cell in ("module", "input", "output", "wire", "assign"):
            continue
        if cell not in cells:
            raise NetlistError(f"unknown cell {cell} ({unescape(raw_name)})")
        order, has_devices = cells[cell]
        if not has_devices:
            empty[cell] = empty.get(cell, 0) + 1
            continue
        connections = {}
        for pin, ref in CONNECTION.findall(pins_text):
            if pin in connections:
                raise NetlistError(f"pin {pin} of {unescape(raw_name)} connected twice")
            if not ref:
                raise NetlistError(f"pin {pin} of {unescape(raw_name)} left open")
            c = CONSTANT.match(ref)
            if c:
                constants.add(c.group(1))
                connections[pin] = f"1'b{c.group(1)}"
            else:
                connections[pin] = bit_name(ref, buses)
        for pin in connections:
            if pin not in order or pin in SUPPLIES:
                raise NetlistError(f"pin {pin} of {unescape(raw_name)} is no signal pin of {cell}")
        # an output left open (the tree's dummy loads) gets a net of its own
        for pin in order:
            if pin not in SUPPLIES and pin not in connections:
                if pin not in driven.get(cell, ()):
                    raise NetlistError(f"input {pin} of {unescape(raw_name)} ({cell}) unconnected")
                connections[pin] = f"{unescape(raw_name)}_{pin}_open"
        instances.append((unescape(raw_name), cell, order, connections))

    # every net named once: a port's name wins, then the tie cell's output, then the wire's own
    names = {}
    for port in signal_ports:
        root = nets.find(port)
        if root in names:
            raise NetlistError(f"ports {names[root]} and {port} are one net")
        names[root] = port
    for value in sorted(constants):
        root = nets.find(f"1'b{value}")
        names.setdefault(root, f"tie_{'hi' if value == '1' else 'lo'}")
    used = set(names.values()) | set(SUPPLIES)
    lines = []
    for inst, cell, order, connections in instances:
        fields = []
        for pin in order:
            if pin in SUPPLIES:
                fields.append(pin)
                continue
            root = nets.find(connections[pin])
            if root not in names:
                name = spice_name(root)
                if name in used:
                    raise NetlistError(f"net {root} collides with another net as {name}")
                names[root] = name
                used.add(name)
            fields.append(names[root])
        lines.append(f"X{spice_name(inst)} {' '.join(fields)} {cell}")

    # constants from the kit's tie cells
    if nets.find("1'b0") == nets.find("1'b1"):
        raise NetlistError("one net is tied to both 0 and 1")
    ties = []
    for value in sorted(constants):
        cell, pin = TIE_CELLS[value]
        if cell not in cells or cells[cell][0] != [pin] + list(SUPPLIES):
            raise NetlistError(f"kit tie cell {cell} has not the pins {pin} VDD VSS")
        net = names[nets.find("1'b" + value)]
        ties.append(f"Xtie_{value} {net} VDD VSS {cell}")

    instance_names = [l.split()[0].lower() for l in lines + ties]
    if len(set(instance_names)) != len(instance_names):
        raise NetlistError("two instances share one SPICE name")
    left_out = ", ".join(f"{c} {n}" for c, n in sorted(empty.items())) or "none"
    head = [".subckt ctrl " + " ".join(ports),
            f"* cells without devices left out: {sum(empty.values())} ({left_out})"]
    return "\n".join(head + ties + lines + [".ends ctrl"]) + "\n"


def main(argv):
    if len(argv) > 2:
        print(__doc__.strip())
        return 2
    netlist = Path(argv[0]) if argv else DEFAULT_NETLIST
    out = Path(argv[1]) if len(argv) > 1 else DEFAULT_OUT
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT
    try:
        text = convert(netlist.read_text(), (kit / "spice/sg13g2_stdcell.spice").read_text(),
                       (kit / "lef/sg13g2_stdcell.lef").read_text(), PORTS)
    except (NetlistError, OSError) as error:
        print(f"gen_ctrl: {error}")
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* generated by tools/gen_ctrl.py from the flow's routed netlist "
                   f"({netlist.name})\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
