#!/usr/bin/env python3
"""Convert a Yosys gate netlist on sky130_fd_sc_hd into a SPICE subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
RAILS = ("vdd", "vss")

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<const>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;:.=])
""", re.VERBOSE | re.DOTALL)


class NetlistError(Exception):
    pass


def read_kit(path):
    """Return {cell: [pins]} from the .subckt lines of a kit SPICE file."""
    cells = {}
    current = None
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and current is not None:
                cells[current].extend(line[1:].split())
                continue
            current = None
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                current = fields[1]
                cells[current] = [f for f in fields[2:] if "=" not in f]
    return cells


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot parse {text.splitlines()[line - 1].strip()!r}")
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
    def __init__(self, text):
        self.lines = text.splitlines()
        self.tokens = tokenize(text)
        self.index = 0

    def fail(self, message=None):
        if self.index < len(self.tokens):
            line = self.tokens[self.index][2]
            source = self.lines[line - 1].strip()
            raise NetlistError(f"line {line}: {message or 'cannot parse'} {source!r}")
        raise NetlistError(message or "unexpected end of netlist")

    def peek(self, offset=0):
        position = self.index + offset
        return self.tokens[position] if position < len(self.tokens) else (None, None, None)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] is None or (kind and token[0] != kind) or (value and token[1] != value):
            self.fail()
        self.index += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value:
            self.index += 1
            return True
        return False

    def range_(self):
        if not self.accept("["):
            return None
        msb = int(self.take("number"))
        self.take(value=":")
        lsb = int(self.take("number"))
        self.take(value="]")
        return msb, lsb

    def expression(self):
        """Return a list of bits, most significant first."""
        kind, value, _ = self.peek()
        if value == "{":
            self.index += 1
            bits = self.expression()
            while self.accept(","):
                bits += self.expression()
            self.take(value="}")
            return bits
        if kind == "const":
            self.index += 1
            width = value.split("'")[0]
            return [("const", value)] * int(width or 32)
        name = self.take("name")
        if self.accept("["):
            high = int(self.take("number"))
            low = high
            if self.accept(":"):
                low = int(self.take("number"))
            self.take(value="]")
            step = -1 if high >= low else 1
            return [(name, bit) for bit in range(high, low + step, step)]
        return [("whole", name)]

    def module(self):
        self.take(value="module")
        module = {"name": self.take("name"), "order": [], "wires": {},
                  "ports": {}, "cells": [], "assigns": []}
        self.take(value="(")
        if not self.accept(")"):
            module["order"].append(self.take("name"))
            while self.accept(","):
                module["order"].append(self.take("name"))
            self.take(value=")")
        self.take(value=";")

        while not self.accept("endmodule"):
            kind, value, _ = self.peek()
            if value in ("input", "output", "inout", "wire"):
                self.index += 1
                span = self.range_()
                names = [self.take("name")]
                while self.accept(","):
                    names.append(self.take("name"))
                self.take(value=";")
                for name in names:
                    module["wires"][name] = span
                    if value != "wire":
                        module["ports"][name] = value
            elif value == "assign":
                self.index += 1
                left = self.expression()
                self.take(value="=")
                right = self.expression()
                self.take(value=";")
                module["assigns"].append((left, right, self.tokens[self.index - 1][2]))
            elif kind == "name" and self.peek(1)[0] == "name" and self.peek(2)[1] == "(":
                line = self.tokens[self.index][2]
                cell = self.take("name")
                instance = self.take("name")
                self.take(value="(")
                pins = {}
                while not self.accept(")"):
                    self.take(value=".")
                    pin = self.take("name")
                    self.take(value="(")
                    pins[pin] = [] if self.peek()[1] == ")" else self.expression()
                    self.take(value=")")
                    if self.peek()[1] != ")":
                        self.take(value=",")
                self.take(value=";")
                module["cells"].append((cell, instance, pins, line))
            else:
                self.fail()
        return module

    def parse(self):
        modules = []
        while self.peek()[0] is not None:
            modules.append(self.module())
        return modules


def bits_of(module, name):
    span = module["wires"].get(name)
    if span is None:
        return [(name, None)]
    msb, lsb = span
    step = -1 if msb >= lsb else 1
    return [(name, bit) for bit in range(msb, lsb + step, step)]


def resolve(module, bits, where):
    flat = []
    for bit in bits:
        if bit[0] == "const":
            raise NetlistError(f"{where}: constant {bit[1]!r} in the netlist, map it to a tie cell (hilomap)")
        if bit[0] == "whole":
            flat += bits_of(module, bit[1])
        else:
            flat.append(bit)
    for name, _ in flat:
        if name not in module["wires"]:
            raise NetlistError(f"{where}: undeclared net {name!r}")
    return flat


def spice_name(bit):
    name, index = bit
    match = re.fullmatch(r"(.*)\[(\d+)\]", name)
    if index is None and match:
        name, index = match.group(1), int(match.group(2))
    text = re.sub(r"[^A-Za-z0-9_]", "_", name) + ("" if index is None else str(index))
    return text if re.match(r"[A-Za-z_]", text) else "n" + text


def convert(netlist_text, kit, source="netlist"):
    modules = Parser(netlist_text).parse()
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    module = modules[0]

    port_bits = []
    for name in module["order"]:
        if name not in module["ports"]:
            raise NetlistError(f"port {name!r} has no direction")
        port_bits += reversed(bits_of(module, name))

    # merge nets joined by assign
    parent = {}

    def find(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    def rank(bit):
        return (bit not in port_bits, bit[0].startswith("_"), spice_name(bit))

    for left, right, line in module["assigns"]:
        left = resolve(module, left, f"line {line}")
        right = resolve(module, right, f"line {line}")
        if len(left) != len(right):
            raise NetlistError(f"line {line}: assign widths differ")
        for a, b in zip(left, right):
            a, b = find(a), find(b)
            if a == b:
                continue
            if a in port_bits and b in port_bits:
                raise NetlistError(f"line {line}: ports {spice_name(a)} and {spice_name(b)} are shorted")
            if rank(b) < rank(a):
                a, b = b, a
            parent[b] = a

    # spice folds case, so names are compared in lower case
    names = {}
    used = set(RAILS)
    for bit in port_bits:
        text = spice_name(bit)
        if text.lower() in used:
            raise NetlistError(f"port bit {text!r} clashes with another port or a rail")
        names[bit] = text
        used.add(text.lower())

    def node(bit):
        bit = find(bit)
        if bit not in names:
            text = base = spice_name(bit)
            suffix = 1
            while text.lower() in used:
                text = f"{base}_{suffix}"
                suffix += 1
            names[bit] = text
            used.add(text.lower())
        return names[bit]

    # pins follow the kit SPICE order because the Liberty order differs
    lines = [f"* generated by verilog_to_spice.py from {source}",
             f".subckt {module['name']} {' '.join(names[bit] for bit in port_bits)} {' '.join(RAILS)}"]
    instances = set()
    for cell, instance, pins, line in module["cells"]:
        if cell not in kit:
            raise NetlistError(f"line {line}: cell {cell} not found in the kit SPICE")
        extra = set(pins) - set(kit[cell])
        if extra:
            raise NetlistError(f"line {line}: {cell} has no pin {', '.join(sorted(extra))}")
        nodes = []
        for pin in kit[cell]:
            if pin in POWER:
                if pin in pins:
                    raise NetlistError(f"line {line}: power pin {pin} of {instance} is connected in the netlist")
                nodes.append(POWER[pin])
                continue
            bits = resolve(module, pins.get(pin, []), f"line {line}")
            if len(bits) != 1:
                state = "unconnected" if not bits else f"{len(bits)} bits wide"
                raise NetlistError(f"line {line}: pin {pin} of {instance} ({cell}) is {state}")
            nodes.append(node(bits[0]))
        label = "X" + spice_name((instance, None))
        if label in instances:
            raise NetlistError(f"line {line}: instance name {label} is not unique")
        instances.add(label)
        lines.append(f"{label} {' '.join(nodes)} {cell}")
    lines.append(f".ends {module['name']}")
    return "\n".join(lines) + "\n"


def main():
    kit_default = None
    if os.environ.get("PDK_ROOT"):
        kit_default = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--kit", type=Path, default=kit_default, help="kit cell SPICE (default from PDK_ROOT)")
    args = parser.parse_args()
    if args.kit is None:
        parser.error("no --kit given and PDK_ROOT is not set")

    try:
        text = convert(args.netlist.read_text(), read_kit(args.kit), args.netlist.name)
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: {args.netlist}: {error}", file=sys.stderr)
        return 1

    # write through a temporary file so a failed run leaves no output behind
    partial = args.output.with_name(args.output.name + ".tmp")
    partial.write_text(text)
    partial.replace(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
