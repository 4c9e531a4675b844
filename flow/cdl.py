#!/usr/bin/env python3
"""The stage's port order and supply name on the routed CDL of the control logic."""

import argparse
import re
import sys
from pathlib import Path

PORTS = "VDDD VSS CLK RST_N GAIN1 GAIN0 SW2 SW2_N SW34 SW34_N GAIN_Q1 GAIN_Q0"

# write_cdl names the platform's supply nets, and the stage calls the digital supply VDDD
SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}


class CdlError(Exception):
    pass


def statements(path):
    """Lines of a SPICE or CDL file with continuations joined, comments left out."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+"):
            if not joined:
                raise CdlError(f"{path} begins with a continuation")
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def subcircuits(path):
    found = {}
    for line in statements(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            found[words[1]] = [word for word in words[2:] if "=" not in word]
    if not found:
        raise CdlError(f"{path} defines no subcircuit")
    return found


def convert(netlist, masters, models, top, ports):
    lines = statements(netlist)
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".SUBCKT", top]]
    ends = [k for k, line in enumerate(lines) if line.split()[:1] in ([".ENDS"], [".ends"])]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        raise CdlError(f"{netlist} holds no single subcircuit {top}")
    start, end = starts[0], ends[-1]

    # same ports, whatever their order and case
    written = lines[start].split()[2:]
    renamed = [SUPPLIES.get(port, port).upper() for port in written]
    if sorted(renamed) != sorted(ports):
        raise CdlError(f"{top} has ports {' '.join(written)}, not {' '.join(ports)}")

    # every cell has the same pin order in the CDL masters and in the SPICE that ngspice reads
    master_pins, model_pins = subcircuits(masters), subcircuits(models)
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise CdlError(f"{netlist}: {words[0]} is not a cell instance")
        cell = words[-1]
        if cell not in master_pins or cell not in model_pins:
            raise CdlError(f"{netlist}: {words[0]} is a {cell}, which the kit's CDL or SPICE lacks")
        if [pin.upper() for pin in master_pins[cell]] != [pin.upper() for pin in model_pins[cell]]:
            raise CdlError(f"{cell} has pins {' '.join(master_pins[cell])} in the CDL "
                           f"and {' '.join(model_pins[cell])} in the SPICE")
        if len(words) != len(model_pins[cell]) + 2:
            raise CdlError(f"{netlist}: {words[0]} connects {len(words) - 2} pins of {cell}")
        body.append(" ".join(SUPPLIES.get(word, word) for word in words))
    if not body:
        raise CdlError(f"{netlist}: {top} holds no cell")
    return [f".subckt {top} {' '.join(ports)}", *body, f".ends {top}"]


def main(argv):
    parser = argparse.ArgumentParser(prog="flow/cdl.py", description=__doc__)
    parser.add_argument("netlist", help="CDL written by OpenROAD's write_cdl")
    parser.add_argument("masters", help="the kit's sg13g2_stdcell.cdl")
    parser.add_argument("models", help="the kit's sg13g2_stdcell.spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="ctrl")
    parser.add_argument("--ports", default=PORTS, help="ports of the subcircuit, in order, supplies first")
    args = parser.parse_args(argv)
    try:
        lines = convert(args.netlist, args.masters, args.models, args.top, args.ports.split())
    except (OSError, UnicodeDecodeError, CdlError) as error:
        sys.exit(f"flow/cdl.py: {error}")
    text = [f"* {args.top}: routed netlist of kit cells from OpenROAD's write_cdl", *lines, ""]
    Path(args.output).write_text("\n".join(text))


if __name__ == "__main__":
    main(sys.argv[1:])
