#!/usr/bin/env python3
"""SPICE netlist of kit standard cells from a routed gate-level Verilog netlist."""

import argparse
import re
import sys
from pathlib import Path

POWER = {"VDD": "VDDD", "VSS": "VSS"}
PORTS = "clk rst_n range_in range_sw range_sw_n range_q"

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-F_xXzZ?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def tokens(text):
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        if match.lastgroup == "escaped":
            found.append(("name", match.group()[1:]))
        elif match.lastgroup != "space":
            found.append((match.lastgroup, match.group()))
    return found


class Parser:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else ("end", "")

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("netlist ends early")
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            raise NetlistError(f"expected {value or kind}, found {token[1]!r}")
        self.index += 1
        return token[1]

    def skip(self, value):
        if self.peek()[1] == value:
            self.index += 1
            return True
        return False

    def width(self):
        if not self.skip("["):
            return None
        high = int(self.take(kind="number"))
        self.take(":")
        low = int(self.take(kind="number"))
        self.take("]")
        return high, low

    def net(self):
        if self.peek()[0] == "constant":
            raise NetlistError(f"constant {self.take()} without a tie cell")
        if self.peek()[1] == "{":
            raise NetlistError("concatenation on a cell pin")
        name = self.take(kind="name")
        if self.skip("["):
            name = f"{name}[{self.take(kind='number')}]"
            self.take("]")
        return name

    def names(self):
        found = [self.take(kind="name")]
        while self.skip(","):
            found.append(self.take(kind="name"))
        self.take(";")
        return found


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.buses = {}
        self.aliases = []
        self.instances = []


def declare(module, names, width, direction=None):
    for name in names:
        if width:
            high, low = width
            module.buses[name] = range(min(high, low), max(high, low) + 1)
        if direction:
            module.directions[name] = direction


def parse(text):
    parser = Parser(text)
    modules = {}
    while parser.peek()[0] != "end":
        parser.take("module")
        module = Module(parser.take(kind="name"))
        if parser.skip("("):
            if not parser.skip(")"):
                module.ports.append(parser.take(kind="name"))
                while parser.skip(","):
                    module.ports.append(parser.take(kind="name"))
                parser.take(")")
        parser.take(";")
        while not parser.skip("endmodule"):
            keyword = parser.take(kind="name")
            if keyword in ("input", "output", "inout", "wire"):
                width = parser.width()
                declare(module, parser.names(), width, None if keyword == "wire" else keyword)
            elif keyword == "assign":
                while True:
                    left = parser.net()
                    parser.take("=")
                    module.aliases.append((left, parser.net()))
                    if not parser.skip(","):
                        break
                parser.take(";")
            else:
                instance = parser.take(kind="name")
                parser.take("(")
                pins = {}
                if parser.peek()[1] == ".":
                    while True:
                        parser.take(".")
                        pin = parser.take(kind="name")
                        parser.take("(")
                        if pin in pins:
                            raise NetlistError(f"{instance}: pin {pin} connected twice")
                        pins[pin] = None if parser.peek()[1] == ")" else parser.net()
                        parser.take(")")
                        if not parser.skip(","):
                            break
                elif parser.peek()[1] != ")":
                    raise NetlistError(f"{instance}: pins must be connected by name")
                parser.take(")")
                parser.take(";")
                module.instances.append((keyword, instance, pins))
        if module.name in modules:
            raise NetlistError(f"module {module.name} defined twice")
        modules[module.name] = module
    return modules


def read_cells(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path} defines no .subckt")
    return cells


def node_name(name, taken):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    candidate, count = base, 1
    while candidate.upper() in taken:
        candidate, count = f"{base}_{count}", count + 1
    taken.add(candidate.upper())
    return candidate


def convert(module, cells, ports):
    if sorted(ports) != sorted(module.ports):
        raise NetlistError(f"module {module.name} has ports {' '.join(module.ports)}, not {' '.join(ports)}")
    for port in ports:
        if port in module.buses:
            raise NetlistError(f"port {port} is a bus")

    def check(net):
        base = net.split("[")[0]
        if net == base and base in module.buses:
            raise NetlistError(f"bus {base} on a single pin")

    # net aliases from assign statements, a port standing for its whole group
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    bridges = []
    for left, right in module.aliases:
        check(left)
        check(right)
        left, right = root(left), root(right)
        if left == right:
            continue
        if left in ports and right in ports:
            bridges.append((left, right))
        elif right in ports:
            parent[left] = right
        else:
            parent[right] = left

    taken = {name.upper() for name in ports} | {"VDDD", "VSS"}
    nodes = {port: port for port in ports}

    def node(net):
        check(net)
        net = root(net)
        if net not in nodes:
            nodes[net] = node_name(net, taken)
        return nodes[net]

    lines = []
    for number, (left, right) in enumerate(bridges):
        lines.append(f"Vassign{number} {left} {right} 0")
    instance_names = set()
    for cell, instance, pins in module.instances:
        if cell not in cells:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit's SPICE")
        order = cells[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {' '.join(sorted(unknown))}")
        label = node_name(instance, instance_names)
        connected = []
        for pin in order:
            if pin in POWER:
                connected.append(POWER[pin])
            elif pins.get(pin) is None:
                # an output left open, such as a dummy clock load's
                connected.append(node_name(f"open_{label}_{pin}", taken))
            else:
                connected.append(node(pins[pin]))
        lines.append(f"X{label} {' '.join(connected)} {cell}")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="flow/spice.py", description=__doc__)
    parser.add_argument("netlist", help="the flow's final Verilog netlist (6_final.v)")
    parser.add_argument("cells", help="the kit's standard-cell SPICE")
    parser.add_argument("output")
    parser.add_argument("--top", default="ctrl")
    parser.add_argument("--ports", default=PORTS, help="signal ports of the subcircuit, in order")
    args = parser.parse_args(argv)

    # Fill, decap and tap cells are kept wherever the netlist has them. ORFS
    # leaves its fill cells out of 6_final.v, so they do not reach the SPICE.
    try:
        modules = parse(Path(args.netlist).read_text())
        cells = read_cells(args.cells)
        if args.top not in modules:
            raise NetlistError(f"no module {args.top}")
        ports = args.ports.split()
        lines = convert(modules[args.top], cells, ports)
    except (OSError, UnicodeDecodeError) as error:
        sys.exit(f"flow/spice.py: {error}")
    except NetlistError as error:
        sys.exit(f"flow/spice.py: {args.netlist}: {error}")

    text = [f"* {args.top}: generated by flow/spice.py from the routed netlist {args.netlist}",
            f".subckt {args.top} VDDD VSS {' '.join(ports)}", *lines, f".ends {args.top}", ""]
    Path(args.output).write_text("\n".join(text))


if __name__ == "__main__":
    main(sys.argv[1:])
