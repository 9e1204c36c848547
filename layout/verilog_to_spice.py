#!/usr/bin/env python3
"""Gate-level Verilog to a SPICE subcircuit of kit cells."""

import argparse
import os
import pathlib
import re
import sys

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_SPICE = KIT / "spice" / "sg13g2_stdcell.spice"
KIT_LEF = KIT / "lef" / "sg13g2_stdcell.lef"
TIE_OHMS = "1m"


class NetlistError(Exception):
    pass


# read the netlist

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=#])
""", re.VERBOSE)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokenize(text):
    tokens = []
    position = 0
    text = strip_comments(text)
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"cannot read the netlist at line {line}: {text[position:position + 30]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


def constant_bits(text):
    """Bits of a Verilog number, most significant first, as '0', '1', 'x' or 'z'."""
    if "'" not in text:
        value = int(text)
        return list(format(value, "032b"))
    size, rest = text.split("'", 1)
    rest = rest.lstrip("sS")
    base, digits = rest[0].lower(), rest[1:].replace("_", "").lower()
    if base == "d":
        if not digits.isdigit():
            raise NetlistError(f"cannot read the constant {text}")
        bits = list(format(int(digits), "b"))
    else:
        width = {"b": 1, "o": 3, "h": 4}[base]
        bits = []
        for digit in digits:
            if digit in "xz?":
                bits += ["x" if digit == "x" else "z"] * width
            else:
                bits += list(format(int(digit, 16), f"0{width}b"))
    if size:
        size = int(size)
        fill = bits[0] if bits and bits[0] in "xz" else "0"
        bits = ([fill] * size + bits)[-size:]
    return bits


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.instances = []
        self.assigns = []

    def bits(self, name):
        """Bit names of a declared net, from its left index to its right."""
        if name not in self.ranges:
            raise NetlistError(f"{self.name}: net {name} is not declared")
        span = self.ranges[name]
        if span is None:
            return [name]
        left, right = span
        step = -1 if left > right else 1
        return [f"{name}[{index}]" for index in range(left, right + step, step)]


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self, offset=0):
        index = self.position + offset
        return self.tokens[index] if index < len(self.tokens) else (None, None)

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            raise NetlistError("the netlist ends in the middle of a statement")
        kind, value = self.tokens[self.position]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.position += 1
        return kind, value

    def skip_statement(self):
        while self.take()[1] != ";":
            pass

    def modules(self):
        found = {}
        while self.position < len(self.tokens):
            if self.take()[1] == "module":
                module = self.module()
                found[module.name] = module
        return found

    def module(self):
        module = Module(self.take()[1])
        if self.peek()[1] == "#":
            raise NetlistError(f"{module.name}: parameters are not gate level")
        if self.peek()[1] == "(":
            self.take("(")
            while self.peek()[1] != ")":
                kind, value = self.take()
                if value in ("input", "output", "inout"):
                    self.declaration(module, value, header=True)
                    continue
                if kind == "name" and value not in ("wire", "logic"):
                    module.ports.append(value)
            self.take(")")
        self.take(";")
        while True:
            kind, value = self.take()
            if value == "endmodule":
                return module
            if value in ("input", "output", "inout"):
                self.declaration(module, value)
            elif value in ("wire", "tri", "supply0", "supply1"):
                self.declaration(module, value)
            elif value == "assign":
                self.assign(module)
            elif kind == "name":
                self.instance(module, value)
            elif value != ";":
                raise NetlistError(f"{module.name}: unexpected {value!r}")

    def range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        left = int(self.take()[1])
        self.take(":")
        right = int(self.take()[1])
        self.take("]")
        return left, right

    def declaration(self, module, keyword, header=False):
        while self.peek()[1] in ("wire", "logic", "reg", "signed"):
            self.take()
        span = self.range()
        while True:
            name = self.take()[1]
            if name in module.ranges and module.ranges[name] != span:
                raise NetlistError(f"{module.name}: {name} declared with two widths")
            module.ranges[name] = span
            if keyword in ("input", "output", "inout"):
                module.directions[name] = keyword
                if header:
                    module.ports.append(name)
            if keyword in ("supply0", "supply1"):
                module.assigns.append(([name], ["0" if keyword == "supply0" else "1"]))
            ending = self.peek()
            if ending[1] == "," and self.peek(1)[1] not in ("input", "output", "inout"):
                self.take(",")
                continue
            if ending[1] == "," and header:
                self.take(",")
            elif ending[1] == ";":
                self.take(";")
            return

    def expression(self, module):
        """Bits of a net expression, most significant first; constants as '0' or '1'."""
        kind, value = self.peek()
        if value == "{":
            self.take("{")
            bits = []
            while True:
                bits += self.expression(module)
                if self.take()[1] == "}":
                    return bits
        if kind == "number":
            self.take()
            return constant_bits(value)
        if kind != "name":
            raise NetlistError(f"{module.name}: unexpected {value!r} in a connection")
        self.take()
        if self.peek()[1] != "[":
            return module.bits(value)
        self.take("[")
        left = int(self.take()[1])
        right = left
        if self.peek()[1] == ":":
            self.take(":")
            right = int(self.take()[1])
        self.take("]")
        declared = module.bits(value)
        wanted = range(left, right - 1, -1) if left >= right else range(left, right + 1)
        bits = [f"{value}[{index}]" for index in wanted]
        missing = [bit for bit in bits if bit not in declared]
        if missing:
            raise NetlistError(f"{module.name}: {missing[0]} is outside its declaration")
        return bits

    def assign(self, module):
        while True:
            target = self.expression(module)
            self.take("=")
            source = self.expression(module)
            if len(source) < len(target):
                source = ["0"] * (len(target) - len(source)) + source
            module.assigns.append((target, source[-len(target):]))
            if self.take()[1] == ";":
                return

    def instance(self, module, cell):
        if self.peek()[1] == "#":
            raise NetlistError(f"{module.name}: parameters on {cell} are not gate level")
        name = self.take()[1]
        pins = {}
        self.take("(")
        while self.peek()[1] != ")":
            if self.peek()[1] != ".":
                raise NetlistError(f"{module.name}: {name} must connect its pins by name")
            self.take(".")
            pin = self.take()[1]
            self.take("(")
            pins[pin] = [] if self.peek()[1] == ")" else self.expression(module)
            self.take(")")
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append((cell, name, pins))


def read_verilog(text):
    return Parser(tokenize(text)).modules()


def rtl_ports(text, top):
    """Port names of an ANSI module header, in order."""
    match = re.search(rf"\bmodule\s+{re.escape(top)}\s*(#\s*\(.*?\))?\s*\((.*?)\)\s*;", strip_comments(text), re.S)
    if not match:
        raise NetlistError(f"no module {top} in the port-order file")
    names = []
    for part in match.group(2).split(","):
        words = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", re.sub(r"\[[^]]*\]", " ", part))
        if words:
            names.append(words[-1])
    return names


# read the kit's views

def read_kit_spice(text):
    """Kit subcircuits: name -> (ports, device count)."""
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = [words[2:], 0]
        elif keyword == ".ends":
            current = None
        elif current and not keyword.startswith(("*", "+", ".")):
            cells[current][1] += 1
    return {name: (ports, devices) for name, (ports, devices) in cells.items()}


def read_lef(text):
    """Kit macros: name -> {pin: (direction, use)}."""
    macros = {}
    macro = pin = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = words[1]
            macros[macro] = {}
        elif words[0] == "PIN" and macro:
            pin = words[1]
            macros[macro][pin] = ["INPUT", "SIGNAL"]
        elif words[0] == "DIRECTION" and pin:
            macros[macro][pin][0] = words[1]
        elif words[0] == "USE" and pin:
            macros[macro][pin][1] = words[1]
        elif words[0] == "END" and len(words) > 1:
            if words[1] == pin:
                pin = None
            elif words[1] == macro:
                macro = None
    return macros


# write the subcircuit

class Nets:
    """Union of net bits joined by assigns."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spice_name(bit):
    name = re.sub(r"\[(\d+)\]$", r"_\1", bit)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(module, kit_cells, macros, ports=None, supplies=("VDD", "VSS"), report=print):
    power, ground = supplies

    # order the block's ports
    order = ports or module.ports
    if sorted(order) != sorted(module.ports):
        extra = sorted(set(module.ports) ^ set(order))
        raise NetlistError(f"{module.name}: ports differ from the requested order: {' '.join(extra)}")
    port_bits = [bit for name in order for bit in module.bits(name)]
    for supply in supplies:
        if supply in module.ranges and supply not in module.ports:
            raise NetlistError(f"{module.name}: {supply} is an inner net, but names a supply")
    port_bits = [bit for bit in port_bits if bit not in supplies]

    # join assigned nets, constants onto the supplies
    nets = Nets()
    for target, source in module.assigns:
        if len(target) != len(source):
            raise NetlistError(f"{module.name}: assign of {len(source)} bits to {len(target)}")
        for left, right in zip(target, source):
            if right in ("x", "z"):
                raise NetlistError(f"{module.name}: {left} is assigned an unknown level")
            right = {"0": ground, "1": power}.get(right, right)
            nets.join(left, right)

    # pick one name for each group of joined bits: a supply, else a port, else the first
    classes = {}
    for bit in list(nets.parent):
        classes.setdefault(nets.find(bit), []).append(bit)
    names = {}
    ties = []
    for members in classes.values():
        held = [bit for bit in members if bit in supplies]
        if len(held) > 1:
            raise NetlistError(f"{module.name}: {power} and {ground} are joined")
        outer = [bit for bit in port_bits if bit in members]
        chosen = held[0] if held else (outer[0] if outer else sorted(members)[0])
        for bit in members:
            names[bit] = chosen
        ties += [(bit, chosen) for bit in outer if bit != chosen]

    def node(bit):
        bit = names.get(bit, bit)
        return {"0": ground, "1": power}.get(bit, bit)

    # Name the SPICE nodes. ngspice reads names without case, so a bit whose name clashes
    # with an earlier one (KEY[0] after key[0]) gets a numbered suffix.
    renamed = {}
    taken = set()

    def spice(bit):
        if bit not in renamed:
            text = bit if bit in supplies else spice_name(bit)
            base, count = text, 1
            while text.lower() in taken:
                count += 1
                text = f"{base}__{count}"
            taken.add(text.lower())
            renamed[bit] = text
        return renamed[bit]

    lines = [f".subckt {module.name} " + " ".join(spice(bit) for bit in port_bits + list(supplies))]
    skipped = {}
    placed = 0
    instance_names = set()
    for cell, name, pins in module.instances:
        if cell not in kit_cells:
            if cell in macros and all(use in ("POWER", "GROUND") for _, use in macros[cell].values()):
                skipped[cell] = skipped.get(cell, 0) + 1
                continue
            raise NetlistError(f"{module.name}: {name} is a {cell}, which has no kit subcircuit")
        cell_ports, devices = kit_cells[cell]
        if devices == 0:
            skipped[cell] = skipped.get(cell, 0) + 1
            continue
        extra = sorted(set(pins) - set(cell_ports))
        if extra:
            raise NetlistError(f"{module.name}: {name} ({cell}) has no pin {extra[0]}")
        nodes = []
        for pin in cell_ports:
            direction, use = macros.get(cell, {}).get(pin, ("INPUT", "SIGNAL"))
            bits = pins.get(pin)
            if use in ("POWER", "GROUND") and not bits:
                nodes.append(power if use == "POWER" else ground)
                continue
            if not bits:
                if direction == "OUTPUT":
                    nodes.append(spice(f"{name}__{pin}"))
                    continue
                raise NetlistError(f"{module.name}: input {pin} of {name} ({cell}) is not connected")
            if len(bits) != 1:
                raise NetlistError(f"{module.name}: pin {pin} of {name} gets {len(bits)} bits")
            if bits[0] in ("x", "z"):
                raise NetlistError(f"{module.name}: pin {pin} of {name} is tied to an unknown level")
            nodes.append(spice(node(bits[0])))
        instance = "x" + spice_name(name)
        if instance.lower() in instance_names:
            raise NetlistError(f"{module.name}: two instances become {instance}")
        instance_names.add(instance.lower())
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
        placed += 1
    for index, (bit, chosen) in enumerate(ties):
        lines.append(f"rtie{index} {spice(bit)} {spice(chosen)} {TIE_OHMS}")
    lines.append(".ends")

    report(f"{module.name}: {placed} cells, {len(port_bits)} port bits")
    for cell, count in sorted(skipped.items()):
        report(f"{module.name}: skipped {count} {cell} with no devices")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="flat gate-level netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--ports-from", help="RTL whose module header sets the port order")
    parser.add_argument("--supplies", nargs=2, default=["VDD", "VSS"], metavar=("POWER", "GROUND"))
    parser.add_argument("--kit-spice", default=str(KIT_SPICE))
    parser.add_argument("--kit-lef", default=str(KIT_LEF))
    args = parser.parse_args(argv)

    try:
        modules = read_verilog(pathlib.Path(args.verilog).read_text())
        if args.top not in modules:
            raise NetlistError(f"no module {args.top} in {args.verilog}")
        module = modules[args.top]
        inner = [cell for cell, _, _ in module.instances if cell in modules]
        if inner:
            raise NetlistError(f"{args.top} instantiates {inner[0]}: flatten the netlist first")
        ports = rtl_ports(pathlib.Path(args.ports_from).read_text(), args.top) if args.ports_from else None
        kit_cells = read_kit_spice(pathlib.Path(args.kit_spice).read_text())
        macros = read_lef(pathlib.Path(args.kit_lef).read_text())
        text = convert(module, kit_cells, macros, ports, tuple(args.supplies))
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {args.top} from {args.verilog}\n" + text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
