#!/usr/bin/env python3
"""SPICE of kit cells from a gate-level Verilog netlist"""
import argparse
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    """A problem in the input, reported with its line where known."""


IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
RANGE = r"\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\]"
TOKEN = re.compile(
    r"\s*(?:(?P<id>" + IDENT + r")|(?P<num>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)|(?P<sym>[()\[\]{}.,;:=#]))"
)


def read_cells(path):
    """Pin lists of every .subckt in a SPICE file, continuation lines joined."""
    return read_library(path)[0]


def read_library(path):
    """Pin lists of every .subckt in a SPICE file, and the names of those with no device."""
    cells, empty = {}, set()
    current = None
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            pins = [w for w in words[2:] if "=" not in w]
            cells[words[1]] = pins
            current = words[1]
            empty.add(current)
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            empty.discard(current)
    if not cells:
        raise NetlistError(f"{path}: no .subckt lines")
    return cells, empty


UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


def read_spef(text, source="spef"):
    """Total capacitance of each net in a SPEF file, in farads, by its unescaped name."""
    scale = None
    names = {}
    caps = {}
    section = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//")[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in UNITS:
                raise NetlistError(f"{source} line {number}: cannot read {line!r}")
            scale = float(words[1]) * UNITS[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            section = "map"
        elif words[0] == "*D_NET":
            section = None
            if len(words) != 3:
                raise NetlistError(f"{source} line {number}: cannot read {line!r}")
            name = names.get(words[1], words[1]) if words[1].startswith("*") else words[1]
            if words[1].startswith("*") and words[1] not in names:
                raise NetlistError(f"{source} line {number}: {words[1]} is not in the name map")
            if scale is None:
                raise NetlistError(f"{source} line {number}: *D_NET before *C_UNIT")
            try:
                value = float(words[2])
            except ValueError:
                raise NetlistError(f"{source} line {number}: capacitance {words[2]!r} is not a number")
            caps[name.replace("\\", "")] = value * scale
        elif words[0].startswith("*") and words[0][1:].isdigit() and section == "map":
            if len(words) != 2:
                raise NetlistError(f"{source} line {number}: cannot read {line!r}")
            names[words[0]] = words[1]
        elif words[0].startswith("*") and not words[0][1:].isdigit():
            section = None
    if scale is None:
        raise NetlistError(f"{source}: no *C_UNIT line")
    if not caps:
        raise NetlistError(f"{source}: no *D_NET")
    return caps


def strip_comments(text):
    """Remove // and /* */ comments, keeping line breaks so line numbers hold."""
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def tokenize(text):
    tokens = []
    pos, line = 0, 1
    while pos < len(text):
        if text[pos].isspace():
            line += text[pos] == "\n"
            pos += 1
            continue
        match = TOKEN.match(text, pos)
        if not match or match.end() == pos:
            raise NetlistError(f"line {line}: cannot parse near {text[pos:pos + 30]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "id" and value.startswith("\\"):
            value = value[1:]
        tokens.append((kind, value, line))
        line += match.group(0).count("\n")
        pos = match.end()
    return tokens


class Parser:
    """A recursive-descent reader of the small Verilog subset that Yosys writes."""

    def __init__(self, tokens):
        self.tokens = tokens
        self.pos = 0

    def peek(self, offset=0):
        index = self.pos + offset
        return self.tokens[index] if index < len(self.tokens) else ("eof", "", self.tokens[-1][2] if self.tokens else 0)

    def line(self):
        return self.peek()[2]

    def take(self, kind=None, value=None):
        token = self.peek()
        if (kind and token[0] != kind) or (value and token[1] != value):
            want = value or kind
            raise NetlistError(f"line {token[2]}: expected {want!r}, found {token[1] or 'end of file'!r}")
        self.pos += 1
        return token

    def accept(self, value):
        if self.peek()[0] == "sym" and self.peek()[1] == value:
            self.pos += 1
            return True
        return False

    def expr(self):
        """A net expression: name, name[i], name[a:b], {a, b, ...}, a constant or nothing."""
        kind, value, line = self.peek()
        if kind == "sym" and value == "{":
            self.take()
            parts = [self.expr()]
            while self.accept(","):
                parts.append(self.expr())
            self.take("sym", "}")
            return ("cat", parts, line)
        if kind == "num":
            self.take()
            return ("const", value, line)
        if kind == "id":
            self.take()
            if self.accept("["):
                high = int(self.take("num")[1])
                if self.accept(":"):
                    low = int(self.take("num")[1])
                    self.take("sym", "]")
                    return ("range", (value, high, low), line)
                self.take("sym", "]")
                return ("bit", (value, high), line)
            return ("name", value, line)
        return None

    def module(self):
        self.take("id", "module")
        name = self.take("id")[1]
        header = []
        self.take("sym", "(")
        if not self.accept(")"):
            header.append(self.take("id")[1])
            while self.accept(","):
                header.append(self.take("id")[1])
            self.take("sym", ")")
        self.take("sym", ";")
        decls, instances, assigns = {}, [], []
        while True:
            kind, value, line = self.peek()
            if kind == "eof":
                raise NetlistError(f"line {line}: module {name} has no endmodule")
            if kind == "id" and value == "endmodule":
                self.take()
                break
            if kind == "id" and value in ("input", "output", "inout", "wire"):
                self.declaration(decls)
            elif kind == "id" and value == "assign":
                self.take()
                lhs = self.expr()
                self.take("sym", "=")
                rhs = self.expr()
                if lhs is None or rhs is None:
                    raise NetlistError(f"line {line}: cannot parse assign")
                self.take("sym", ";")
                assigns.append((lhs, rhs, line))
            elif kind == "id":
                instances.append(self.instance())
            else:
                raise NetlistError(f"line {line}: cannot parse near {value!r}")
        return name, header, decls, instances, assigns

    def declaration(self, decls):
        _, keyword, line = self.take("id")
        width = None
        if self.accept("["):
            high = int(self.take("num")[1])
            self.take("sym", ":")
            low = int(self.take("num")[1])
            self.take("sym", "]")
            width = (high, low)
        names = [self.take("id")[1]]
        while self.accept(","):
            names.append(self.take("id")[1])
        self.take("sym", ";")
        for net in names:
            entry = decls.setdefault(net, {"dir": None, "width": width, "line": line})
            if keyword != "wire":
                entry["dir"] = keyword
            if entry["width"] != width:
                raise NetlistError(f"line {line}: {net} declared with two widths")

    def instance(self):
        _, cell, line = self.take("id")
        if self.accept("#"):
            raise NetlistError(f"line {line}: parameters on {cell} are not supported")
        name = self.take("id")[1]
        self.take("sym", "(")
        pins = {}
        if not self.accept(")"):
            while True:
                if self.peek()[1] != ".":
                    raise NetlistError(f"line {self.line()}: instance {name}: only named pin connections (.PIN(net)) are supported")
                self.take("sym", ".")
                pin = self.take("id")[1]
                self.take("sym", "(")
                net = self.expr()
                self.take("sym", ")")
                if pin in pins:
                    raise NetlistError(f"line {line}: instance {name} connects pin {pin} twice")
                pins[pin] = net
                if not self.accept(","):
                    break
            self.take("sym", ")")
        self.take("sym", ";")
        return cell, name, pins, line


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class Nets:
    """Bit-level nets of a module, with assign aliases merged."""

    def __init__(self, decls):
        self.decls = decls
        self.parent = {}

    def bits(self, expr, what):
        kind, value, line = expr
        if kind == "name":
            decl = self.decls.get(value)
            if decl is None:
                raise NetlistError(f"line {line}: {what}: {value} is not declared")
            if decl["width"] is None:
                return [value]
            high, low = decl["width"]
            step = -1 if high >= low else 1
            return [f"{value}[{i}]" for i in range(high, low + step, step)]
        if kind == "bit":
            net, index = value
            self.check_index(net, index, line, what)
            return [f"{net}[{index}]"]
        if kind == "range":
            net, high, low = value
            self.check_index(net, high, line, what)
            self.check_index(net, low, line, what)
            step = -1 if high >= low else 1
            return [f"{net}[{i}]" for i in range(high, low + step, step)]
        if kind == "cat":
            return [bit for part in value for bit in self.bits(part, what)]
        if kind == "const":
            raise NetlistError(f"line {line}: {what}: constant {value}; map constants to tie cells (hilomap) first")
        raise NetlistError(f"line {line}: {what}: cannot read this net")

    def check_index(self, net, index, line, what):
        decl = self.decls.get(net)
        if decl is None:
            raise NetlistError(f"line {line}: {what}: {net} is not declared")
        if decl["width"] is None:
            raise NetlistError(f"line {line}: {what}: {net} is not a bus")
        high, low = decl["width"]
        if not min(high, low) <= index <= max(high, low):
            raise NetlistError(f"line {line}: {what}: {net}[{index}] is outside [{high}:{low}]")

    def find(self, bit):
        root = bit
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        self.parent[bit] = root
        return root

    def union(self, a, b, ports, line):
        ra, rb = self.find(a), self.find(b)
        if ra == rb:
            return
        if ra in ports and rb in ports:
            raise NetlistError(f"line {line}: assign shorts ports {ra} and {rb}; SPICE cannot name one net twice")
        if rb in ports:
            ra, rb = rb, ra
        self.parent[rb] = ra


def port_bits(name, decl):
    if decl["width"] is None:
        return [(name, name)]
    high, low = decl["width"]
    return [(f"{name}[{i}]", f"{name}{i}") for i in range(min(high, low), max(high, low) + 1)]


def convert(verilog_text, cells, top=None, port_order=None, supplies=("VDD", "VSS"), source="netlist",
            wire_caps=None, drop=()):
    parser = Parser(tokenize(strip_comments(verilog_text)))
    modules = []
    while parser.peek()[0] != "eof":
        modules.append(parser.module())
    if not modules:
        raise NetlistError(f"{source}: no module")
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{source}: {len(modules)} modules; name the top with --top")
        module = modules[0]
    else:
        matches = [m for m in modules if m[0] == top]
        if not matches:
            raise NetlistError(f"{source}: no module {top}")
        module = matches[0]
    name, header, decls, instances, assigns = module

    # ports: each header name declared with a direction, expanded to bits
    bit_of_port, spice_of_bit = {}, {}
    for port in header:
        decl = decls.get(port)
        if decl is None or decl["dir"] is None:
            raise NetlistError(f"{source}: port {port} of {name} has no input/output declaration")
        for bit, spice in port_bits(port, decl):
            bit_of_port[spice] = bit
            spice_of_bit[bit] = spice
    for supply in supplies:
        if supply in bit_of_port:
            raise NetlistError(f"{source}: port {supply} has the name of a supply")
    order = list(bit_of_port)
    if port_order is not None:
        if sorted(port_order) != sorted(order) or len(set(port_order)) != len(port_order):
            missing = sorted(set(order) - set(port_order))
            extra = sorted(set(port_order) - set(order))
            raise NetlistError(f"--ports does not match the module's ports (missing {missing}, unknown {extra})")
        order = list(port_order)

    nets = Nets(decls)
    ports = set(spice_of_bit)
    for lhs, rhs, line in assigns:
        left, right = nets.bits(lhs, "assign"), nets.bits(rhs, "assign")
        if len(left) != len(right):
            raise NetlistError(f"line {line}: assign of {len(right)} bits to {len(left)} bits")
        for a, b in zip(left, right):
            nets.union(a, b, ports, line)

    used = {}
    lines = []
    dropped = 0
    for cell, inst, pins, line in instances:
        if cell not in cells:
            raise NetlistError(f"line {line}: instance {inst}: unknown cell {cell}")
        if cell in drop:
            dropped += 1
            continue
        spice_pins = cells[cell]
        for pin in pins:
            if pin not in spice_pins or pin in supplies:
                raise NetlistError(f"line {line}: instance {inst}: cell {cell} has no signal pin {pin}")
        row = []
        for pin in spice_pins:
            if pin in supplies:
                row.append(pin)
                continue
            expr = pins.get(pin)
            if expr is None:
                raise NetlistError(f"line {line}: instance {inst} ({cell}): pin {pin} is not connected")
            bits = nets.bits(expr, f"instance {inst} pin {pin}")
            if len(bits) != 1:
                raise NetlistError(f"line {line}: instance {inst} ({cell}): pin {pin} is given {len(bits)} bits")
            root = nets.find(bits[0])
            row.append(root)
            used[root] = True
        lines.append((inst, row, cell, line))

    # SPICE names of nets: ports keep their bit names, internal bits become NAME_INDEX
    # SPICE node names are case-insensitive: an internal net whose name matches a port or another
    # net in all but case (hdr_n beside HDR_N) gets a suffix, or the two would be one node.
    names = {bit: spice for bit, spice in spice_of_bit.items()}
    taken = {spice.lower(): bit for bit, spice in names.items()}
    if len(taken) != len(names):
        raise NetlistError(f"{source}: two ports differ only in case; SPICE would join them")
    for supply in supplies:
        taken[supply.lower()] = supply
    for root in used:
        if root in names:
            continue
        base = spice_name(re.sub(r"\[(\d+)\]$", r"_\1", root))
        candidate, n = base, 0
        while candidate.lower() in taken:
            n += 1
            candidate = f"{base}_{n}"
        names[root] = candidate
        taken[candidate.lower()] = root

    inst_names = set()
    out = [f"* {name}: generated by tools/verilog2spice.py from {source}; do not edit",
           f"* cell pins in the order of the .subckt lines of the cell library"]
    pin_list = order + list(supplies)
    out.append(wrap(f".subckt {name} " + " ".join(pin_list)))
    for inst, row, cell, line in lines:
        inst_name = "X" + spice_name(inst)
        if inst_name in inst_names:
            raise NetlistError(f"line {line}: instance name {inst_name} appears twice")
        inst_names.add(inst_name)
        nodes = [names[n] if n not in supplies else n for n in row]
        out.append(wrap(f"{inst_name} " + " ".join(nodes) + f" {cell}"))
    # Lump each net's wire capacitance to ground
    if wire_caps is not None:
        ground = supplies[-1]
        by_net = {}
        for net, farads in wire_caps.items():
            if net in supplies:
                continue
            if not declared_bit(nets, net):
                raise NetlistError(f"wire capacitance for {net}, which the netlist does not have")
            root = nets.find(net)
            if root not in names:
                continue
            by_net[names[root]] = by_net.get(names[root], 0.0) + farads
        out.append(f"* wire capacitance of each net, lumped to {ground}")
        for index, (node, farads) in enumerate(by_net.items()):
            if farads > 0:
                out.append(f"Cw{index} {node} {ground} {farads * 1e15:.4g}f")
    if dropped:
        out.insert(2, f"* instances of cells without devices left out: {dropped}")
    out.append(f".ends {name}")

    warnings = []
    for spice, bit in bit_of_port.items():
        if nets.find(bit) not in used:
            warnings.append(f"port {spice} reaches no cell")
    return "\n".join(out) + "\n", warnings


def declared_bit(nets, bit):
    """True if a bit name (NAME, NAME[i], or an escaped scalar such as NAME[i]) is declared."""
    decl = nets.decls.get(bit)
    if decl is not None and decl["width"] is None:
        return True
    match = re.fullmatch(r"(.+)\[(\d+)\]", bit)
    if match:
        decl = nets.decls.get(match.group(1))
        if decl is None or decl["width"] is None:
            return False
        high, low = decl["width"]
        return min(high, low) <= int(match.group(2)) <= max(high, low)
    return False


def wrap(line, width=100):
    """Fold a long SPICE line with + continuations."""
    words = line.split()
    rows, current = [], words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > width:
            rows.append(current)
            current = "+ " + word
        else:
            current += " " + word
    rows.append(current)
    return "\n".join(rows)


def main(argv=None):
    args = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    args.add_argument("netlist", help="gate-level Verilog as Yosys's write_verilog -noattr -noexpr writes it")
    args.add_argument("cells", help="SPICE file with the cells' .subckt lines, whose pin order is kept")
    args.add_argument("-o", "--output", help="output file (default: standard output)")
    args.add_argument("--top", help="module to write, when the file holds several")
    args.add_argument("--ports", help="subcircuit port order, space separated (bus bits as NAME0)")
    args.add_argument("--supply", action="append", help="supply pin name (default VDD and VSS)")
    args.add_argument("--spef", help="SPEF file whose net capacitances are lumped to the last supply")
    args.add_argument("--drop-empty", action="store_true", help="leave out cells without devices")
    opts = args.parse_args(argv)
    try:
        cells, empty = read_library(opts.cells)
        text = Path(opts.netlist).read_text()
        wire_caps = None
        if opts.spef:
            wire_caps = read_spef(Path(opts.spef).read_text(), source=Path(opts.spef).name)
        spice, warnings = convert(
            text, cells, top=opts.top,
            port_order=opts.ports.split() if opts.ports else None,
            supplies=tuple(opts.supply) if opts.supply else ("VDD", "VSS"),
            source=Path(opts.netlist).name,
            wire_caps=wire_caps,
            drop=empty if opts.drop_empty else (),
        )
    except (NetlistError, OSError, ValueError) as error:
        print(f"verilog2spice: error: {opts.netlist}: {error}", file=sys.stderr)
        return 1
    for warning in warnings:
        print(f"verilog2spice: warning: {warning}", file=sys.stderr)
    if opts.output:
        Path(opts.output).parent.mkdir(parents=True, exist_ok=True)
        Path(opts.output).write_text(spice)
    else:
        sys.stdout.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
