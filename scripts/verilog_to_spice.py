#!/usr/bin/env python3
"""Turn a flat structural netlist on sky130_fd_sc_hd cells into a SPICE subcircuit."""
import argparse
import re
import sys

POWER = "vccd"
GROUND = "vssd"
SUPPLY_PINS = {"VPWR": POWER, "VPB": POWER, "VGND": GROUND, "VNB": GROUND}

# conb_1 is two res_generic_po resistors, which the ngspice models lack, so its
# outputs are taken straight to the rails
TIE_CELLS = {"sky130_fd_sc_hd__conb_1": {"HI": POWER, "LO": GROUND}}

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[().,;\[\]:=])
""", re.X)


class ConversionError(Exception):
    pass


class Token:
    def __init__(self, kind, text, line):
        self.kind, self.text, self.line = kind, text, line

    def __repr__(self):
        return f"{self.kind}:{self.text}"


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def tokenize(text):
    tokens, line, pos = [], 1, 0
    text = strip_comments(text)
    while pos < len(text):
        match = TOKEN.match(text, pos)
        if not match:
            bad = text[pos:].split(None, 1)[0]
            raise ConversionError(f"line {line}: cannot parse '{bad}'")
        kind = match.lastgroup
        if kind != "space":
            tokens.append(Token(kind, match.group(0), line))
        line += match.group(0).count("\n")
        pos = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.pos = 0

    def peek(self):
        if self.pos >= len(self.tokens):
            return Token("end", "end of file", self.tokens[-1].line if self.tokens else 1)
        return self.tokens[self.pos]

    def take(self, text=None, kind=None):
        token = self.peek()
        if token.kind == "end":
            raise ConversionError(f"line {token.line}: unexpected end of file")
        if text is not None and token.text != text:
            raise ConversionError(f"line {token.line}: expected '{text}', found '{token.text}'")
        if kind is not None and token.kind not in kind:
            raise ConversionError(f"line {token.line}: unexpected '{token.text}'")
        self.pos += 1
        return token

    def identifier(self):
        token = self.take(kind=("name", "escaped"))
        if token.text in KEYWORDS:
            raise ConversionError(f"line {token.line}: unexpected keyword '{token.text}'")
        return token

    def net(self):
        """A scalar net, a bit of a vector, or a one-bit constant."""
        token = self.peek()
        if token.kind == "constant":
            self.take()
            return ("constant", constant_value(token), token.line)
        name = self.identifier()
        if self.peek().text == "[":
            self.take("[")
            index = self.take(kind=("number",)).text
            if self.peek().text == ":":
                raise ConversionError(f"line {name.line}: part select of '{name.text}' on a one-bit pin")
            self.take("]")
            return ("bit", (name.text, int(index)), name.line)
        return ("net", name.text, name.line)

    def module(self):
        self.take("module")
        name = self.identifier().text
        ports = []
        self.take("(")
        while self.peek().text != ")":
            ports.append(self.identifier())
            if self.peek().text == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        module = {"name": name, "ports": ports, "decls": {}, "directions": {},
                  "instances": [], "assigns": []}
        while self.peek().text != "endmodule":
            token = self.peek()
            if token.kind == "end":
                raise ConversionError(f"line {token.line}: module {name} has no endmodule")
            if token.text in ("input", "output", "inout", "wire", "reg"):
                self.declaration(module)
            elif token.text == "assign":
                self.assign(module)
            elif token.kind in ("name", "escaped") and token.text not in KEYWORDS:
                self.instance(module)
            else:
                raise ConversionError(f"line {token.line}: unexpected '{token.text}'")
        self.take("endmodule")
        return module

    def declaration(self, module):
        kind = self.take().text
        width = None
        if self.peek().text == "[":
            self.take("[")
            high = int(self.take(kind=("number",)).text)
            self.take(":")
            low = int(self.take(kind=("number",)).text)
            self.take("]")
            width = (high, low)
        while True:
            name = self.identifier()
            if width is not None:
                module["decls"][name.text] = width
            if kind in ("input", "output", "inout"):
                if width is not None:
                    raise ConversionError(f"line {name.line}: vector port '{name.text}', split the ports first")
                module["directions"][name.text] = kind
            if self.peek().text != ",":
                break
            self.take(",")
        self.take(";")

    def assign(self, module):
        line = self.take("assign").line
        left = self.net()
        self.take("=")
        right = self.net()
        if self.peek().text != ";":
            raise ConversionError(f"line {line}: assign with an expression cannot be expressed in SPICE")
        self.take(";")
        module["assigns"].append((left, right, line))

    def instance(self, module):
        cell = self.identifier()
        name = self.identifier()
        self.take("(")
        pins = {}
        while self.peek().text != ")":
            if self.peek().text != ".":
                raise ConversionError(f"line {self.peek().line}: positional connection on '{name.text}'")
            self.take(".")
            pin = self.take(kind=("name",))
            self.take("(")
            net = None
            if self.peek().text != ")":
                net = self.net()
            self.take(")")
            if pin.text in pins:
                raise ConversionError(f"line {pin.line}: pin {pin.text} of '{name.text}' connected twice")
            pins[pin.text] = net
            if self.peek().text == ",":
                self.take(",")
            elif self.peek().text != ")":
                raise ConversionError(f"line {self.peek().line}: unexpected '{self.peek().text}'")
        self.take(")")
        self.take(";")
        module["instances"].append((cell.text, name.text, pins, cell.line))


def constant_value(token):
    match = re.fullmatch(r"(\d*)'([bBhHdD])([0-9a-fA-FxXzZ_]+)", token.text)
    width, digits = match.group(1), match.group(3).replace("_", "")
    if width not in ("", "1") or digits not in ("0", "1"):
        raise ConversionError(f"line {token.line}: constant {token.text} is not a one-bit 0 or 1")
    return int(digits)


def spice_name(verilog_name, line):
    """Map a Verilog net or instance name to a SPICE node name."""
    name = verilog_name[1:] if verilog_name.startswith("\\") else verilog_name
    if not re.fullmatch(r"[A-Za-z0-9_$\[\].]+", name):
        raise ConversionError(f"line {line}: cannot map the name '{verilog_name}' to SPICE")
    name = re.sub(r"[\[\].$]", "_", name)
    if not re.match(r"[A-Za-z_]", name):
        name = "n" + name
    return name


def read_library(path):
    """Subcircuits of a SPICE file: name -> (pins, text)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ConversionError(f"cannot read {path}: {error.strerror}")
    cells = {}
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            start = index
            header = words[1:]
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                header += lines[index][1:].split()
            while index < len(lines) and not lines[index].lower().startswith(".ends"):
                index += 1
            if index == len(lines):
                raise ConversionError(f"{path}: subcircuit {header[0]} has no .ends")
            pins = [word for word in header[1:] if "=" not in word]
            cells.setdefault(header[0], (pins, "\n".join(lines[start:index + 1])))
        index += 1
    if not cells:
        raise ConversionError(f"{path}: no subcircuits")
    return cells


class Nets:
    """Union of nets joined by assigns and tie cells."""

    def __init__(self, ports):
        self.parent = {}
        self.fixed = {POWER: "rail", GROUND: "rail"}
        for port in ports:
            self.fixed[port] = "port"

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second, line):
        a, b = self.find(first), self.find(second)
        if a == b:
            return
        if a in self.fixed and b in self.fixed:
            raise ConversionError(
                f"line {line}: joining {self.fixed[a]} {a} and {self.fixed[b]} {b} cannot be expressed in SPICE")
        if b in self.fixed:
            a, b = b, a
        self.parent[b] = a


def convert(netlist_text, library, extras=()):
    tokens = tokenize(netlist_text)
    if not tokens:
        raise ConversionError("empty netlist")
    parser = Parser(tokens)
    modules = []
    while parser.peek().kind != "end":
        modules.append(parser.module())
    if len(modules) != 1:
        raise ConversionError(f"expected one flat module, found {len(modules)}")
    module = modules[0]

    # node names
    names = {}

    def node(net):
        kind, value, line = net
        if kind == "constant":
            return POWER if value else GROUND
        if kind == "bit":
            base, index = value
            if base not in module["decls"]:
                raise ConversionError(f"line {line}: bit select of scalar '{base}'")
            key, verilog = value, f"{base}[{index}]"
        else:
            if value in module["decls"]:
                raise ConversionError(f"line {line}: vector '{value}' on a one-bit pin")
            key, verilog = value, value
        mapped = spice_name(verilog, line)
        folded = mapped.lower()
        if folded in (POWER, GROUND):
            raise ConversionError(f"line {line}: net '{verilog}' clashes with the supply {folded}")
        if names.setdefault(folded, key) != key:
            raise ConversionError(f"line {line}: nets '{verilog}' and '{names[folded]}' both map to {mapped}")
        return mapped

    ports = []
    for token in module["ports"]:
        if token.text not in module["directions"]:
            raise ConversionError(f"line {token.line}: port '{token.text}' has no direction")
        ports.append(node(("net", token.text, token.line)))
    nets = Nets(ports)

    for left, right, line in module["assigns"]:
        nets.join(node(left), node(right), line)

    instances, used, instance_names = [], [], {}
    for cell, name, pins, line in module["instances"]:
        if cell in TIE_CELLS:
            for pin, net in pins.items():
                if pin not in TIE_CELLS[cell]:
                    raise ConversionError(f"line {line}: tie cell '{name}' has no pin {pin}")
                if net is not None:
                    nets.join(TIE_CELLS[cell][pin], node(net), line)
            continue
        if cell not in library:
            raise ConversionError(f"line {line}: unknown cell {cell} (instance '{name}')")
        cell_pins, _ = library[cell]
        for pin in pins:
            if pin not in cell_pins:
                raise ConversionError(f"line {line}: cell {cell} has no pin {pin} (instance '{name}')")
            if pin in SUPPLY_PINS:
                raise ConversionError(f"line {line}: supply pin {pin} connected on '{name}'")
        connections = []
        for pin in cell_pins:
            if pin in SUPPLY_PINS:
                connections.append(SUPPLY_PINS[pin])
            elif pins.get(pin) is None:
                raise ConversionError(f"line {line}: pin {pin} of '{name}' ({cell}) is not connected")
            else:
                connections.append(node(pins[pin]))
        mapped = "X" + spice_name(name, line)
        if instance_names.setdefault(mapped.lower(), name) != name:
            raise ConversionError(f"line {line}: instances '{name}' and '{instance_names[mapped.lower()]}' both map to {mapped}")
        instances.append((mapped, connections, cell))
        if cell not in used:
            used.append(cell)

    for cell in extras:
        if cell not in library:
            raise ConversionError(f"unknown extra cell {cell}")

    out = [f"* {module['name']} on sky130_fd_sc_hd cells", ""]
    for cell in sorted(used) + [cell for cell in extras if cell not in used]:
        out += [library[cell][1], ""]
    out.append(f".subckt {module['name']} {POWER} {GROUND} {' '.join(ports)}")
    for mapped, connections, cell in instances:
        out.append(f"{mapped} {' '.join(nets.find(net) for net in connections)} {cell}")
    out.append(f".ends {module['name']}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("kit_spice")
    parser.add_argument("--extra", action="append", default=[], metavar="CELL")
    args = parser.parse_args(argv)
    try:
        try:
            with open(args.netlist) as handle:
                text = handle.read()
        except OSError as error:
            raise ConversionError(f"cannot read {args.netlist}: {error.strerror}")
        library = read_library(args.kit_spice)
        result = convert(text, library, args.extra)
    except ConversionError as error:
        sys.exit(f"verilog_to_spice: {args.netlist}: {error}")
    sys.stdout.write(result)


if __name__ == "__main__":
    main()
