#!/usr/bin/env python3
"""Turn an xschem top-level netlist into a plain .subckt for the upper levels."""
import re
import sys


def convert(text, cell):
    lines = text.splitlines()
    header = f"**.subckt {cell} "
    if not any(line.startswith(header) or line == header.strip() for line in lines):
        raise ValueError(f"no subcircuit {cell} in the xschem netlist")
    out = []
    for line in lines:
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        elif line.strip().lower() == ".end":
            continue
        out.append(line)
    body = "\n".join(out)
    if not re.search(r"^\.ends\b", body, re.M):
        raise ValueError(f"subcircuit {cell} has no .ends")
    return body + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: subckt_from_xschem.py NETLIST CELL")
    path, cell = sys.argv[1:]
    try:
        with open(path) as handle:
            text = handle.read()
        sys.stdout.write(convert(text, cell))
    except (OSError, ValueError) as error:
        sys.exit(f"subckt_from_xschem: {path}: {error}")


if __name__ == "__main__":
    main()
