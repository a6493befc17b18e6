#!/usr/bin/env python3
"""Convert the synthesised scan_logic netlist into a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys

LIBRARY = "sky130_fd_sc_hd"
TIE_CELL = "sky130_fd_sc_hd__conb_1"
POWER_PINS = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vssd", "VNB": "vssd"}
WIRE_CAP_FF = 1.0
FANOUT_CAP_FF = 0.5

PORT_ORDER = (
    ["vccd", "vssd", "clk", "rst_n", "start", "awake", "dim", "up", "dn"]
    + [f"sel{i}" for i in range(32)]
    + [f"selb{i}" for i in range(32)]
    + ["read_even", "read_odd"]
    + ["strobe", "pwr_en", "flag_p", "flag_n"]
    + [f"pix{i}" for i in range(5)]
    + ["valid", "busy", "mode0", "mode1"]
)


class NetlistError(Exception):
    pass


def fail(message):
    print(f"netlist_spice: {message}", file=sys.stderr)
    sys.exit(1)


# Kit cell views

def read_spice_ports(path):
    ports = {}
    lines = open(path).read().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()
            index += 1
            while index < len(lines) and lines[index].startswith("+"):
                words += lines[index][1:].split()
                index += 1
            pins = [word for word in words[2:] if "=" not in word]
            ports[words[1]] = pins
            continue
        index += 1
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


def read_directions(path):
    directions = {}
    module = None
    for number, line in enumerate(open(path), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "module":
            module = words[1].rstrip("(")
            directions[module] = {}
        elif words[0] == "endmodule":
            module = None
        elif module and words[0] in ("input", "output", "inout"):
            names = "".join(words[1:]).rstrip(";")
            if "[" in names:
                raise NetlistError(f"{path}:{number}: bus pin on kit cell {module}")
            for name in names.split(","):
                directions[module][name] = words[0]
    if not directions:
        raise NetlistError(f"no module found in {path}")
    return directions


# Verilog tokens

TOKEN = re.compile(
    r"""(?P<space>\s+)
      | (?P<comment>//[^\n]*|/\*.*?\*/)
      | (?P<escaped>\\\S+)
      | (?P<constant>\d+'[bB][01xXzZ_]+|\d+'[hH][0-9a-fA-FxXzZ_]+|\d+'[dD][0-9_]+)
      | (?P<number>\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<symbol>[()\[\]{};,.:=])
    """,
    re.VERBOSE | re.DOTALL,
)


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot parse {text[position:position + 30]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind not in ("space", "comment"):
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append((kind, value, line))
        line += value.count("\n") if kind in ("space", "comment") else 0
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            return ("end", "", self.tokens[-1][2] if self.tokens else 0)
        return self.tokens[self.position]

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("unexpected end of file")
        if (kind and token[0] != kind) or (value is not None and token[1] != value):
            wanted = value if value is not None else kind
            raise NetlistError(f"line {token[2]}: expected {wanted}, found {token[1]!r}")
        self.position += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.position += 1
            return True
        return False

    def range(self):
        self.take("symbol", "[")
        msb = int(self.take("number")[1])
        self.take("symbol", ":")
        lsb = int(self.take("number")[1])
        self.take("symbol", "]")
        return msb, lsb

    def reference(self):
        token = self.peek()
        if token[0] == "constant":
            self.position += 1
            width, value = token[1].split("'")
            if width != "1" or value.lower() not in ("b0", "b1", "h0", "h1", "d0", "d1"):
                raise NetlistError(f"line {token[2]}: unsupported constant {token[1]}")
            return ("constant", value[-1])
        if token[0] == "symbol" and token[1] == "{":
            raise NetlistError(f"line {token[2]}: concatenation on a single-bit pin")
        name = self.take("name")[1]
        if self.accept("["):
            bit = int(self.take("number")[1])
            if self.accept(":"):
                raise NetlistError(f"line {token[2]}: part select {name} on a single-bit pin")
            self.take("symbol", "]")
            return ("bit", name, bit)
        return ("net", name)


def parse_verilog(text):
    parser = Parser(tokenize(text))
    module = {"name": None, "ports": [], "signals": {}, "assigns": [], "cells": []}

    parser.take("name", "module")
    module["name"] = parser.take("name")[1]
    parser.take("symbol", "(")
    while not parser.accept(")"):
        module["ports"].append(parser.take("name")[1])
        parser.accept(",")
    parser.take("symbol", ";")

    while True:
        kind, word, line = parser.peek()
        if kind == "end":
            raise NetlistError("missing endmodule")
        if kind != "name":
            raise NetlistError(f"line {line}: unexpected {word!r}")
        parser.position += 1

        if word == "endmodule":
            break

        if word in ("input", "output", "inout", "wire"):
            width = parser.range() if parser.peek()[1] == "[" else None
            while True:
                name = parser.take("name")[1]
                signal = module["signals"].setdefault(name, {"direction": None, "range": width})
                if word != "wire":
                    signal["direction"] = word
                if width is not None:
                    signal["range"] = width
                if not parser.accept(","):
                    break
            parser.take("symbol", ";")
            continue

        if word == "assign":
            left = parser.reference()
            parser.take("symbol", "=")
            right = parser.reference()
            parser.take("symbol", ";")
            module["assigns"].append((left, right, line))
            continue

        if not word.startswith(LIBRARY + "__"):
            raise NetlistError(f"line {line}: {word!r} is neither a statement nor a {LIBRARY} cell")
        instance = parser.take("name")[1]
        pins = {}
        parser.take("symbol", "(")
        while not parser.accept(")"):
            parser.take("symbol", ".")
            pin = parser.take("name")[1]
            parser.take("symbol", "(")
            pins[pin] = None if parser.peek()[1] == ")" else parser.reference()
            parser.take("symbol", ")")
            parser.accept(",")
        parser.take("symbol", ";")
        module["cells"].append({"type": word, "name": instance, "pins": pins, "line": line})

    if parser.peek()[0] != "end":
        raise NetlistError(f"line {parser.peek()[2]}: text after endmodule")
    return module


# Nets

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(second)] = self.find(first)


def bit_key(module, reference, line):
    if reference[0] == "constant":
        return ("constant", reference[1])
    name = reference[1]
    signal = module["signals"].get(name)
    if signal is None:
        raise NetlistError(f"line {line}: undeclared net {name}")
    if reference[0] == "net":
        if signal["range"] is not None and signal["range"][0] != signal["range"][1]:
            raise NetlistError(f"line {line}: bus {name} on a single-bit pin")
        bit = signal["range"][0] if signal["range"] else None
    else:
        bit = reference[2]
        if signal["range"] is None:
            raise NetlistError(f"line {line}: bit select on scalar {name}")
        low, high = sorted(signal["range"])
        if not low <= bit <= high:
            raise NetlistError(f"line {line}: {name}[{bit}] out of range")
    return (name, bit)


def spice_name(key):
    name, bit = key
    text = name if bit is None else f"{name}{bit}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def convert(module, cell_ports, directions, source):
    if module["name"] != "scan_logic":
        raise NetlistError(f"top module is {module['name']}, not scan_logic")

    nets = Nets()
    port_keys = {}
    for port in module["ports"]:
        signal = module["signals"].get(port)
        if signal is None or signal["direction"] is None:
            raise NetlistError(f"port {port} has no direction")
        if signal["range"] is None:
            bits = [None]
        else:
            low, high = sorted(signal["range"])
            bits = range(low, high + 1)
        for bit in bits:
            key = (port, bit)
            port_keys[spice_name(key)] = key
            nets.find(key)

    expected = [name for name in PORT_ORDER if name not in POWER_PINS.values()]
    if sorted(port_keys) != sorted(expected):
        missing = sorted(set(expected) - set(port_keys))
        extra = sorted(set(port_keys) - set(expected))
        raise NetlistError(f"ports differ from the interface: missing {missing}, extra {extra}")

    constant_assigns = []
    for left, right, line in module["assigns"]:
        left_key = bit_key(module, left, line)
        right_key = bit_key(module, right, line)
        if left_key[0] == "constant":
            raise NetlistError(f"line {line}: assignment to a constant")
        if right_key[0] == "constant":
            constant_assigns.append((left_key, right_key[1], line))
            continue
        first, second = nets.find(left_key), nets.find(right_key)
        if first in port_keys.values() and second in port_keys.values() and first != second:
            raise NetlistError(f"line {line}: ports {spice_name(first)} and {spice_name(second)} are one net")
        if second in port_keys.values():
            nets.join(right_key, left_key)
        else:
            nets.join(left_key, right_key)

    # Instances
    instances = []
    loads = {}
    drivers = {}
    tie_needed = set()
    for cell in module["cells"]:
        type_name, line = cell["type"], cell["line"]
        if type_name not in cell_ports:
            raise NetlistError(f"line {line}: {type_name} is not in the kit's SPICE library")
        if type_name not in directions:
            raise NetlistError(f"line {line}: {type_name} has no pin directions")
        unknown = set(cell["pins"]) - set(cell_ports[type_name])
        if unknown:
            raise NetlistError(f"line {line}: {type_name} has no pin {sorted(unknown)}")
        nodes = []
        for pin in cell_ports[type_name]:
            if pin in POWER_PINS:
                if pin in cell["pins"]:
                    raise NetlistError(f"line {line}: power pin {pin} connected in the netlist")
                nodes.append(("supply", POWER_PINS[pin]))
                continue
            direction = directions[type_name].get(pin)
            if direction is None:
                raise NetlistError(f"line {line}: {type_name}.{pin} has no direction")
            reference = cell["pins"].get(pin)
            if reference is None:
                if direction != "output":
                    raise NetlistError(f"line {line}: input {pin} of {cell['name']} is unconnected")
                key = (f"{cell['name']}_{pin}", None)
            else:
                key = nets.find(bit_key(module, reference, line))
                if key[0] == "constant":
                    if direction != "input":
                        raise NetlistError(f"line {line}: output {pin} of {cell['name']} drives a constant")
                    tie_needed.add(key[1])
            if direction == "input":
                loads[key] = loads.get(key, 0) + 1
            else:
                drivers.setdefault(key, []).append(f"{cell['name']}.{pin}")
            nodes.append(("net", key))
        instances.append((cell["name"], type_name, nodes))

    # Tie cells
    # Cell pins on a constant share one tie cell. A net assigned a constant gets a tie cell of its
    # own, so that two ports tied to the same value stay two nodes.
    ties = []
    if tie_needed:
        ties.append(("tie", {"HI": ("constant", "1"), "LO": ("constant", "0")}))
    for index, (key, value, line) in enumerate(constant_assigns):
        pin = "HI" if value == "1" else "LO"
        other = "LO" if pin == "HI" else "HI"
        ties.append((f"tie{index}", {pin: nets.find(key), other: (f"tie{index}_{other}", None)}))
    if ties and TIE_CELL not in cell_ports:
        raise NetlistError(f"{TIE_CELL} is not in the kit's SPICE library")
    for name, outputs in ties:
        nodes = []
        for pin in cell_ports[TIE_CELL]:
            if pin in POWER_PINS:
                nodes.append(("supply", POWER_PINS[pin]))
            else:
                drivers.setdefault(outputs[pin], []).append(f"{name}.{pin}")
                nodes.append(("net", outputs[pin]))
        instances.append((name, TIE_CELL, nodes))

    # Check drivers
    for port_name, key in port_keys.items():
        if module["signals"][key[0]]["direction"] == "output" and nets.find(key) not in drivers:
            raise NetlistError(f"output {port_name} has no driver")
    for key, names in drivers.items():
        if len(names) > 1:
            raise NetlistError(f"net {spice_name(key)} has several drivers: {', '.join(names)}")
        if key in port_keys.values() and module["signals"][key[0]]["direction"] == "input":
            raise NetlistError(f"input {spice_name(key)} is driven by {names[0]}")
    for key in loads:
        if key not in drivers and key not in port_keys.values():
            raise NetlistError(f"net {spice_name(key)} has loads but no driver")

    # Node names
    node_names = {}
    used = {name.lower(): name for name in PORT_ORDER}
    for key in list(drivers) + list(loads) + [nets.find(key) for key in port_keys.values()]:
        if key in node_names:
            continue
        if key[0] == "constant":
            name = "tie_hi" if key[1] == "1" else "tie_lo"
        else:
            name = spice_name(key)
        if key in port_keys.values():
            node_names[key] = name
            continue
        if name.lower() in used:
            raise NetlistError(f"net name {name} collides with {used[name.lower()]}")
        used[name.lower()] = name
        node_names[key] = name

    def node(entry):
        return entry[1] if entry[0] == "supply" else node_names[entry[1]]

    instance_names = set()
    for name, _, _ in instances:
        element = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if element.lower() in instance_names:
            raise NetlistError(f"instance name {element} is not unique")
        instance_names.add(element.lower())

    # Text
    cell_count = len(instances)
    lines = [
        f"* scan_logic on {LIBRARY} cells, {cell_count} instances",
        f"* Generated by rtl/netlist_spice.py from {source}. Do not edit.",
        f"* The kit cells are not copied here, so the deck must include {LIBRARY}.spice.",
        f"* Every net has a wire load to vssd of {WIRE_CAP_FF:g} fF plus {FANOUT_CAP_FF:g} fF per fanout.",
        "* The kit's cell netlists carry no junction areas, so this estimate also stands in",
        "* for the drain and source capacitance of the cells.",
        "",
        ".subckt scan_logic",
    ]
    text_ports = list(PORT_ORDER)
    while text_ports:
        lines.append("+ " + " ".join(text_ports[:12]))
        text_ports = text_ports[12:]

    lines.append("")
    lines.append("* cells")
    for name, type_name, nodes in instances:
        element = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        lines.append(f"{element} {' '.join(node(entry) for entry in nodes)} {type_name}")

    lines.append("")
    lines.append("* wire loads")
    for index, (key, name) in enumerate(sorted(node_names.items(), key=lambda item: item[1])):
        fanout = loads.get(key, 0)
        capacitance = WIRE_CAP_FF + FANOUT_CAP_FF * fanout
        lines.append(f"Cw{index} {name} vssd {capacitance:g}f")

    lines.append(".ends scan_logic")
    return "\n".join(lines) + "\n", cell_count


def main():
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", LIBRARY)
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("verilog", help="netlist written by yosys")
    arguments.add_argument("spice", help="subcircuit to write")
    arguments.add_argument("--cells", default=os.path.join(kit, "spice", f"{LIBRARY}.spice"),
                           help="kit cell SPICE library, for the port order")
    arguments.add_argument("--pins", default=os.path.join(kit, "verilog", f"{LIBRARY}__blackbox.v"),
                           help="kit blackbox Verilog, for the pin directions")
    options = arguments.parse_args()

    for path in (options.verilog, options.cells, options.pins):
        if not os.path.isfile(path):
            fail(f"{path} not found")

    try:
        cell_ports = read_spice_ports(options.cells)
        directions = read_directions(options.pins)
        module = parse_verilog(open(options.verilog).read())
        text, cell_count = convert(module, cell_ports, directions, options.verilog)
    except NetlistError as error:
        fail(f"{options.verilog}: {error}")

    # Write through a temporary file so that a failed run leaves no netlist behind
    temporary = options.spice + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, options.spice)
    print(f"netlist_spice: {options.spice}, {cell_count} cells")


if __name__ == "__main__":
    main()
