#!/usr/bin/env python3
"""The kit's standard cells around a netlist that Yosys's write_spice wrote.

verilog: blackbox modules of the kit's cells with the pin order of their SPICE subcircuits, so
that write_spice lists every instance's nodes in that order.
spice: the netlist's one subcircuit with its ports in the order given, preceded by the kit
subcircuits that it instantiates.
"""
import argparse
import re
import sys

# write_spice's prefix for a pin left open
OPEN_PREFIX = "_NC"

UNSIMULATED = {"sky130_fd_sc_hd__conb_1": "its res_generic_po resistors have no ngspice model"}


class CellError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their + continuations joined, and the first physical line's number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_library(text, source="library"):
    """Subcircuits of a SPICE file: name -> (pins, text)."""
    cells = {}
    raw = text.splitlines()
    index = 0
    while index < len(raw):
        words = raw[index].split()
        if words and words[0].lower() == ".subckt":
            start = index
            header = words[1:]
            while index + 1 < len(raw) and raw[index + 1].startswith("+"):
                index += 1
                header += raw[index][1:].split()
            index += 1
            while index < len(raw) and not raw[index].lower().startswith((".ends", ".subckt")):
                index += 1
            if index == len(raw) or raw[index].lower().startswith(".subckt"):
                raise CellError(f"{source}: subcircuit {header[0]} has no .ends")
            pins = [word for word in header[1:] if "=" not in word]
            cells.setdefault(header[0], (pins, "\n".join(raw[start:index + 1])))
        index += 1
    if not cells:
        raise CellError(f"{source}: no subcircuits")
    return cells


def blackboxes(library):
    out = []
    for name, (pins, _) in library.items():
        if not all(re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", pin) for pin in pins):
            raise CellError(f"cell {name} has a pin that is no Verilog name")
        body = "".join(f"    inout {pin};\n" for pin in pins)
        out.append(f"(* blackbox *)\nmodule {name} ({', '.join(pins)});\n{body}endmodule\n")
    return "\n".join(out)


def ordered_header(words, ports, number):
    """The .subckt line with the ports in the given order, which must name the same ports."""
    name, present = words[1], words[2:]
    if len(set(present)) != len(present):
        raise CellError(f"line {number}: a port of {name} is listed twice")
    if sorted(present) != sorted(ports) or len(set(ports)) != len(ports):
        missing = sorted(set(ports) - set(present))
        extra = sorted(set(present) - set(ports))
        raise CellError(f"line {number}: ports of {name} differ from the order given "
                        f"(missing {' '.join(missing) or 'none'}, extra {' '.join(extra) or 'none'})")
    return f".subckt {name} {' '.join(ports)}"


def assemble(netlist, library, ports, extras=()):
    subckts, body, used = [], None, []
    for number, line in logical_lines(netlist):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if body is not None:
                raise CellError(f"line {number}: nested or second subcircuit")
            if len(words) < 2:
                raise CellError(f"line {number}: .subckt without a name")
            body = [ordered_header(words, ports, number)]
            subckts.append(words[1])
            continue
        if keyword == ".ends":
            if body is None:
                raise CellError(f"line {number}: .ends without .subckt")
            body.append(line)
            continue
        if body is None or body[-1].lower().startswith(".ends"):
            raise CellError(f"line {number}: '{words[0]}' outside the subcircuit")
        if keyword[0] != "x":
            # write_spice joins two nets with a 0 V source, an ideal element in the macro
            raise CellError(f"line {number}: element {words[0]} is no cell instance")
        cell, nodes = words[-1], words[1:-1]
        if cell not in library:
            raise CellError(f"line {number}: unknown cell {cell} ({words[0]})")
        if cell in UNSIMULATED:
            raise CellError(f"line {number}: {cell} cannot be simulated, because {UNSIMULATED[cell]}")
        pins = library[cell][0]
        if len(nodes) != len(pins):
            raise CellError(f"line {number}: {words[0]} has {len(nodes)} nodes, {cell} has {len(pins)} pins")
        open_pins = [pin for pin, node in zip(pins, nodes) if node.startswith(OPEN_PREFIX)]
        if open_pins:
            raise CellError(f"line {number}: pin {', '.join(open_pins)} of {words[0]} is not connected")
        if cell not in used:
            used.append(cell)
        body.append(" ".join(words))
    if body is None:
        raise CellError("no subcircuit")
    if not body[-1].lower().startswith(".ends"):
        raise CellError(f"subcircuit {subckts[0]} has no .ends")
    if len(body) == 2:
        raise CellError(f"subcircuit {subckts[0]} is empty")
    for cell in extras:
        if cell not in library:
            raise CellError(f"unknown extra cell {cell}")

    out = [f"* {subckts[0]} on the kit's standard cells", ""]
    for cell in sorted(used) + [cell for cell in extras if cell not in used]:
        out += [library[cell][1], ""]
    out += body
    return "\n".join(out) + "\n"


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise CellError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    verilog = commands.add_parser("verilog")
    verilog.add_argument("kit_spice")
    spice = commands.add_parser("spice")
    spice.add_argument("kit_spice")
    spice.add_argument("netlist")
    spice.add_argument("--ports", required=True, help="the subcircuit's ports in order, in one argument")
    spice.add_argument("--extra", action="append", default=[], metavar="CELL")
    args = parser.parse_args(argv)
    try:
        library = read_library(read(args.kit_spice), args.kit_spice)
        if args.command == "verilog":
            result = blackboxes(library)
        else:
            result = assemble(read(args.netlist), library, args.ports.split(), args.extra)
    except CellError as error:
        sys.exit(f"kit_cells: {error}")
    sys.stdout.write(result)


if __name__ == "__main__":
    main()
