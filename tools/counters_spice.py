#!/usr/bin/env python3
"""Write the counters' gate-level Verilog netlist as a SPICE subcircuit of the kit's cells."""

import argparse
import os
import re
import sys
from pathlib import Path

SUBCKT = "counters"
SUPPLIES = {"VDD": "VDDC", "VSS": "VSS"}
PINS = ["VDDC", "VSS", "CLK", "RESETN", "PD", "HOLD", "REF", "UPDN",
        "CH6", "CH5", "CH4", "CH3", "CH2", "CH1", "CH0", "DIV5", "FB", "ARM", "LOCK"]
PORTS = {"clk": "CLK", "resetn": "RESETN", "pd": "PD", "hold": "HOLD", "refclk": "REF", "updn": "UPDN",
         "div5": "DIV5", "fb": "FB", "arm": "ARM", "lock": "LOCK",
         **{f"ch[{bit}]": f"CH{bit}" for bit in range(7)}}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<mark>[()\[\]{},;.:=\#])
""", re.VERBOSE)
DECLARATIONS = {"input", "output", "inout", "wire"}


class MappingError(Exception):
    pass


def read_cdl(text):
    """Pin order and output pins of each cell in a CDL file, from its .SUBCKT and *.PININFO lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, outputs, current = {}, {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT":
            if len(words) < 3:
                raise MappingError(f"a .SUBCKT line without pins: {line.strip()}")
            current = words[1]
            cells[current] = words[2:]
            outputs[current] = set()
        elif words[0].upper() == "*.PININFO" and current:
            outputs[current] |= {word.split(":")[0] for word in words[1:] if word.endswith(":O")}
        elif words[0].upper() == ".ENDS":
            current = None
    if not cells:
        raise MappingError("the CDL file has no .SUBCKT lines")
    return cells, outputs


def tokens(text):
    """Verilog tokens, with comments and attributes left out."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise MappingError(f"line {line}: unexpected text {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        found.append((kind, value))
    return found


class Parser:
    """The structural subset of Verilog that yosys writes with -noattr -noexpr."""

    def __init__(self, text):
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position][1] if self.position < len(self.items) else None

    def take(self, expected=None, kind=None):
        if self.position >= len(self.items):
            raise MappingError(f"the netlist ends early, expected {expected or kind or 'more'!r}")
        token_kind, value = self.items[self.position]
        if (expected and value != expected) or (kind and token_kind != kind):
            raise MappingError(f"expected {expected or kind!r}, found {value!r}")
        self.position += 1
        return value

    def number(self):
        return int(self.take(kind="number"))

    def bits(self, widths):
        """Bits of one expression, most significant first: ("net", key) or ("constant", text)."""
        if self.peek() == "{":
            self.take("{")
            parts = self.bits(widths)
            while self.peek() == ",":
                self.take(",")
                parts += self.bits(widths)
            self.take("}")
            return parts
        if self.position < len(self.items) and self.items[self.position][0] == "constant":
            text = self.take()
            width = int(text.split("'")[0] or 1)
            return [("constant", text)] * width
        name = self.take(kind="name")
        if name not in widths:
            raise MappingError(f"{name} is not declared")
        if self.peek() == "[":
            self.take("[")
            high = self.number()
            low = high
            if self.peek() == ":":
                self.take(":")
                low = self.number()
            self.take("]")
            step = -1 if high >= low else 1
            return [("net", bit_key(name, bit, widths)) for bit in range(high, low + step, step)]
        msb, lsb = widths[name]
        if msb is None:
            return [("net", name)]
        step = -1 if msb >= lsb else 1
        return [("net", f"{name}[{bit}]") for bit in range(msb, lsb + step, step)]

    def module(self):
        """Ports, wire widths, assigns and cell instances of the first module."""
        self.take("module")
        top = self.take(kind="name")
        ports = []
        if self.peek() == "(":
            self.take("(")
            while self.peek() != ")":
                ports.append(self.take(kind="name"))
                if self.peek() == ",":
                    self.take(",")
            self.take(")")
        self.take(";")
        widths, directions, assigns, instances = {}, {}, [], []
        while self.peek() != "endmodule":
            word = self.take(kind="name")
            if word in DECLARATIONS:
                msb = lsb = None
                if self.peek() == "[":
                    self.take("[")
                    msb = self.number()
                    self.take(":")
                    lsb = self.number()
                    self.take("]")
                while True:
                    name = self.take(kind="name")
                    widths[name] = (msb, lsb)
                    if word != "wire":
                        directions[name] = word
                    if self.peek() != ",":
                        break
                    self.take(",")
                self.take(";")
            elif word == "assign":
                left = self.bits(widths)
                self.take("=")
                right = self.bits(widths)
                self.take(";")
                if len(left) != len(right):
                    raise MappingError(f"an assign of {len(right)} bits to {len(left)}")
                assigns += list(zip(left, right))
            else:
                name = self.take(kind="name")
                self.take("(")
                pins = {}
                while self.peek() != ")":
                    self.take(".")
                    pin = self.take(kind="name")
                    self.take("(")
                    pins[pin] = self.bits(widths) if self.peek() != ")" else []
                    self.take(")")
                    if self.peek() == ",":
                        self.take(",")
                self.take(")")
                self.take(";")
                instances.append((word, name, pins))
        self.take("endmodule")
        missing = [port for port in ports if port not in directions]
        if missing:
            raise MappingError("ports without a direction: " + ", ".join(missing))
        return top, ports, widths, assigns, instances


def bit_key(name, bit, widths):
    msb, lsb = widths[name]
    if msb is None or not min(msb, lsb) <= bit <= max(msb, lsb):
        raise MappingError(f"{name}[{bit}] is outside its declaration")
    return f"{name}[{bit}]"


def spice_name(key):
    """A node or instance name that SPICE reads as one word."""
    name = re.sub(r"\[(\d+)\]", r"_\1", key)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(netlist_text, cdl_text, source="the netlist"):
    """The subcircuit text, and the count of each kit cell in it."""
    cells, outputs = read_cdl(cdl_text)
    top, ports, widths, assigns, instances = Parser(netlist_text).module()

    # Place every port bit on a pin of the subcircuit
    node_of = {}
    for port in ports:
        msb, lsb = widths[port]
        keys = [port] if msb is None else [f"{port}[{bit}]" for bit in range(min(msb, lsb), max(msb, lsb) + 1)]
        for key in keys:
            if key not in PORTS:
                raise MappingError(f"port bit {key} has no pin in the subcircuit")
            node_of[key] = PORTS[key]
    unplaced = sorted(set(PORTS.values()) - set(node_of.values()))
    if unplaced:
        raise MappingError("pins without a port: " + ", ".join(unplaced))

    # Merge the nets that assigns join; two pins can't be joined in a subcircuit
    parent = {}

    def root(key):
        while parent.get(key, key) != key:
            key = parent[key]
        return key

    for (left_kind, left), (right_kind, right) in assigns:
        if left_kind != "net" or right_kind != "net":
            raise MappingError(f"an assign of the constant {right if right_kind == 'constant' else left}, "
                               "which needs a tie cell")
        left, right = root(left), root(right)
        if left == right:
            continue
        if left in node_of and right in node_of:
            raise MappingError(f"an assign joins pins {node_of[left]} and {node_of[right]}")
        if left in node_of:
            left, right = right, left
        parent[left] = right

    def node(key):
        key = root(key)
        return node_of.get(key) or spice_name(key)

    # One X line per cell, pins in the kit's CDL order
    lines, used, names = [], {}, {}
    for cell, name, pins in instances:
        if cell not in cells:
            raise MappingError(f"instance {name} is of {cell}, which the kit's CDL does not have")
        unknown = sorted(set(pins) - set(cells[cell]))
        if unknown:
            raise MappingError(f"instance {name} ({cell}) has no pin " + ", ".join(unknown))
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = pins.get(pin, [])
            if not bits:
                if pin not in outputs[cell]:
                    raise MappingError(f"input {pin} of instance {name} ({cell}) is open")
                nodes.append(spice_name(f"{name}_{pin}_open"))
                continue
            if len(bits) != 1:
                raise MappingError(f"pin {pin} of instance {name} takes {len(bits)} bits")
            kind, key = bits[0]
            if kind != "net":
                raise MappingError(f"pin {pin} of instance {name} is tied to {key}, which needs a tie cell")
            nodes.append(node(key))
        instance = "X" + spice_name(name)
        if instance.lower() in names:
            raise MappingError(f"instances {names[instance.lower()]} and {name} get one SPICE name")
        names[instance.lower()] = name
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
        used[cell] = used.get(cell, 0) + 1
    if not lines:
        raise MappingError("the netlist has no cells")

    # SPICE folds case, so no two nets may differ by case alone
    owners = {pin.lower(): pin for pin in PINS}
    for key in node_keys(widths):
        key = root(key)
        word = node(key).lower()
        owner = node_of.get(key, key)
        if owners.setdefault(word, owner) != owner:
            raise MappingError(f"nets {owners[word]} and {owner} get one SPICE name")

    header = [f"* {top} as kit cells, from {source}",
              f".subckt {SUBCKT} {' '.join(PINS[:15])}",
              f"+ {' '.join(PINS[15:])}"]
    return "\n".join(header + lines + [f".ends {SUBCKT}", ""]), used


def node_keys(widths):
    """Every net bit that the declarations name."""
    for name, (msb, lsb) in widths.items():
        if msb is None:
            yield name
        else:
            yield from (f"{name}[{bit}]" for bit in range(min(msb, lsb), max(msb, lsb) + 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="gate-level Verilog of swallow_counters")
    parser.add_argument("output", type=Path)
    parser.add_argument("--cdl", type=Path, help="the kit's standard-cell CDL (default under $PDK_ROOT)")
    args = parser.parse_args(argv)
    cdl = args.cdl or (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) /
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")

    print(f"counters_spice: reading {args.netlist} against {cdl}", file=sys.stderr)
    text, used = convert(args.netlist.read_text(), cdl.read_text(), source=args.netlist.name)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"counters_spice: {sum(used.values())} cells of {len(used)} kinds written to {args.output}",
          file=sys.stderr)
    for cell in sorted(used):
        print(f"counters_spice:   {used[cell]:4d} {cell}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, MappingError) as error:
        print(f"counters_spice: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
