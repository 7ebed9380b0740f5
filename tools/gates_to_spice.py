#!/usr/bin/env python3
"""Gate-level Verilog from Yosys to one SPICE subcircuit of sg13g2_stdcell instances."""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
TIE_CELLS = {"0": ("sg13g2_tielo", "L_LO"), "1": ("sg13g2_tiehi", "L_HI")}


class NetlistError(Exception):
    pass


def default_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's stdcell SPICE cannot be found")
    return Path(root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def read_library(path):
    """Pin order of every .subckt in a SPICE file, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"cell library {path} not found")
    text = re.sub(r"\n\+", " ", path.read_text())
    cells = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return cells


def statements(text):
    """Verilog statements with the line each starts on. Comments are dropped."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match[0].count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    position = 0
    for match in re.finditer(r";|\bendmodule\b", text):
        body = text[position:match.end()]
        line = text.count("\n", 0, position + len(body) - len(body.lstrip()))
        position = match.end()
        if body.strip():
            yield line + 1, " ".join(body.split())
    if text[position:].strip():
        raise NetlistError(f"line {text.count(chr(10), 0, position) + 1}: text after the last statement")


NAME = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = rf"{NAME}(?:\s*\[\d+\])?"
CONSTANT = r"1'[bh]([01])"
SIGNAL = rf"(?:{NET}|{CONSTANT})"


def identifier(name):
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return re.sub(r"\s+", "", name)


def parse(text):
    """Module name, ports, declared nets, instances and assignments of a flat gate netlist."""
    module = None
    ports, declared, instances, assigns = [], {}, [], []
    ended = False
    for line, statement in statements(text):
        if ended:
            raise NetlistError(f"line {line}: a second module or text after endmodule")
        match = re.fullmatch(rf"module ({NAME})\s*\((.*)\)\s*;", statement)
        if match:
            if module is not None:
                raise NetlistError(f"line {line}: nested module")
            module = identifier(match[1])
            ports = [identifier(port) for port in match[2].split(",") if port.strip()]
            continue
        if module is None:
            raise NetlistError(f"line {line}: statement before the module header: {statement[:60]}")
        if statement == "endmodule":
            ended = True
            continue
        match = re.fullmatch(rf"(input|output|inout|wire)\s*(\[(\d+):(\d+)\])?\s*({NAME})\s*;", statement)
        if match:
            kind, name = match[1], identifier(match[5])
            if kind != "wire" and match[2]:
                raise NetlistError(f"line {line}: bus port {name} is not supported")
            if kind != "wire" and name not in ports:
                raise NetlistError(f"line {line}: {kind} {name} is not in the module header")
            if match[2]:
                high, low = int(match[3]), int(match[4])
                for bit in range(min(high, low), max(high, low) + 1):
                    declared[f"{name}[{bit}]"] = kind
            else:
                declared.setdefault(name, kind)
                if kind != "wire":
                    declared[name] = kind
            continue
        match = re.fullmatch(rf"assign ({NET})\s*=\s*({SIGNAL})\s*;", statement)
        if match:
            assigns.append((line, identifier(match[1]), match[2]))
            continue
        match = re.fullmatch(rf"({NAME}) ({NAME})\s*\((.*)\)\s*;", statement)
        if match:
            pins = {}
            body = match[3].strip()
            for pin in re.split(r",\s*(?=\.)", body) if body else []:
                connection = re.fullmatch(rf"\.({NAME})\s*\(\s*({SIGNAL})?\s*\)", pin.strip())
                if not connection:
                    raise NetlistError(f"line {line}: unparsed pin connection '{pin.strip()[:40]}'")
                if connection[2] is None:
                    raise NetlistError(f"line {line}: pin {connection[1]} of {identifier(match[2])} is left open")
                if connection[1] in pins:
                    raise NetlistError(f"line {line}: pin {connection[1]} connected twice")
                pins[connection[1]] = connection[2]
            instances.append((line, identifier(match[1]), identifier(match[2]), pins))
            continue
        raise NetlistError(f"line {line}: unparsed statement: {statement[:60]}")
    if module is None or not ended:
        raise NetlistError("no complete module found")
    for port in ports:
        if declared.get(port) not in ("input", "output", "inout"):
            raise NetlistError(f"port {port} has no direction")
    return module, ports, declared, instances, assigns


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", ""))


def convert(text, library, subckt_name=None):
    """The SPICE subcircuit text for one gate-level module."""
    module, ports, declared, instances, assigns = parse(text)
    subckt_name = subckt_name or module

    # Nets joined by assign statements
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    constants = {}

    def resolve(signal, line):
        match = re.fullmatch(CONSTANT, signal.strip())
        if match:
            constants.setdefault(match[1], f"tie_{'hi' if match[1] == '1' else 'lo'}")
            return constants[match[1]]
        net = identifier(signal)
        if net not in declared:
            raise NetlistError(f"line {line}: net {net} is not declared")
        return find(net)

    def rank(net):
        return 2 if net in ports else 1 if net in constants.values() else 0

    for line, target, source in assigns:
        if target not in declared:
            raise NetlistError(f"line {line}: net {target} is not declared")
        left, right = find(target), resolve(source, line)
        if left == right:
            continue
        if rank(left) == rank(right) > 0:
            raise NetlistError(f"line {line}: {left} and {right} are joined directly, which needs a buffer")
        if rank(left) > rank(right):
            parent[right] = left
        else:
            parent[left] = right

    # Node names
    nodes = {}

    def node(net):
        net = find(net)
        if net in ports:
            name = net.upper()
        elif net in constants.values():
            name = net
        else:
            name = "n_" + spice_name(net)
        if nodes.setdefault(name, net) != net:
            raise NetlistError(f"nets {nodes[name]} and {net} both map to node {name}")
        return name

    lines = []
    names = set()
    for line, cell, instance, pins in instances:
        if spice_name(instance) in names:
            raise NetlistError(f"line {line}: instance name {instance} is used twice")
        names.add(spice_name(instance))
        if cell not in library:
            raise NetlistError(f"line {line}: cell {cell} is not in the library")
        order = library[cell]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise NetlistError(f"line {line}: {cell} has no pin {', '.join(unknown)}")
        connected = []
        for pin in order:
            if pin in SUPPLIES:
                connected.append(pin)
            elif pin not in pins:
                raise NetlistError(f"line {line}: pin {pin} of {instance} ({cell}) is not connected")
            else:
                connected.append(node(resolve(pins[pin], line)))
        lines.append(f"X{spice_name(instance)} {' '.join(connected)} {cell}")

    for value, net in sorted(constants.items()):
        cell, pin = TIE_CELLS[value]
        if net in names:
            raise NetlistError(f"instance name {net} is taken, so the tie cell cannot be named")
        if cell not in library:
            raise NetlistError(f"tie cell {cell} is not in the library")
        connected = [node(net) if name == pin else name for name in library[cell]]
        lines.append(f"X{net} {' '.join(connected)} {cell}")

    header = " ".join([port.upper() for port in ports] + list(SUPPLIES))
    return "\n".join([
        f"* {subckt_name}: sg13g2_stdcell gates of {module}, written by tools/gates_to_spice.py",
        f".subckt {subckt_name} {header}",
        *lines,
        f".ends {subckt_name}",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", nargs="?", default="build/sequencer/baril_sequencer.v")
    parser.add_argument("output", nargs="?", default="build/sequencer/baril_sequencer_gates.spice")
    parser.add_argument("-o", dest="output_option", metavar="OUTPUT", help="the output, as an option")
    parser.add_argument("--name", default="baril_sequencer_gates", help="subcircuit name")
    parser.add_argument("--library", help="SPICE file giving each cell's pin order (default: the kit's stdcell SPICE)")
    arguments = parser.parse_args(argv)
    try:
        source = Path(arguments.verilog)
        if not source.is_file():
            raise NetlistError(f"{source} not found")
        library = read_library(arguments.library or default_library())
        text = convert(source.read_text(), library, arguments.name)
    except NetlistError as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output_option or arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    count = sum(1 for line in text.split("\n") if line.startswith("X"))
    print(f"gates_to_spice: {count} cells written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
