# ==============================================================================
# netlist.py  Standard-cell netlists between SPICE and Verilog
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

from yamgate import sim

SUPPLIES = ("vdda", "vddd", "vddc", "vss")
CELL_SUPPLIES = ("VDD", "VSS")
OUTPUT_PINS = ("X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO", "SH")
TIE_CELLS = {"0": ("sg13g2_tielo", "L_LO"), "1": ("sg13g2_tiehi", "L_HI")}

# wire loads and other passives have no logic view
SKIPPED_SUBCKTS = ("cparasitic",)

PORTS_PER_LINE = 8

IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# SPICE reading
# ------------------------------------------------------------------------------

def spice_lines(text):
    """Logical lines of a SPICE file: continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def pin_orders(path=sim.STDCELLS):
    """Pin order of every subcircuit in the kit's standard-cell netlist."""
    orders = {}
    for line in spice_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            orders[words[1]] = [word for word in words[2:] if "=" not in word]
    if not orders:
        raise NetlistError(f"{path}: no subcircuits")
    return orders


def read_subckt(text, name):
    """Ports and instances of one subcircuit.

    Returns (ports, instances), each instance a tuple (name, cell, nets) with
    its parameters dropped.
    """
    ports, instances, inside = None, [], False
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise NetlistError(f"subcircuit {name} is defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            if keyword.startswith("."):
                raise NetlistError(f"{name}: {words[0]} inside the subcircuit is not read")
            if not keyword.startswith("x"):
                raise NetlistError(f"{name}: {words[0]} is not a cell instance")
            terms = [word for word in words[1:] if "=" not in word]
            if len(terms) < 2:
                raise NetlistError(f"{name}: {words[0]} has no cell name")
            instances.append((words[0], terms[-1], terms[:-1]))
    if ports is None:
        raise NetlistError(f"no subcircuit {name}")
    if inside:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return ports, instances


# ------------------------------------------------------------------------------
# SPICE to structural Verilog
# ------------------------------------------------------------------------------

def verilog_name(net):
    return net if IDENTIFIER.match(net) else f"\\{net} "


def spice_to_verilog(text, name, orders, source="a SPICE netlist"):
    """A structural Verilog module of one standard-cell subcircuit.

    Ports keep the subcircuit's order, supplies are left out, and wire loads
    are dropped. A port is an output when it meets a cell output pin.
    """
    ports, instances = read_subckt(text, name)
    signals = [port for port in ports if port.lower() not in SUPPLIES]
    driven, nets, body = set(), [], []
    for instance, cell, terms in instances:
        if cell in SKIPPED_SUBCKTS:
            continue
        if cell not in orders:
            raise NetlistError(f"{name}: {instance} is a {cell}, not a kit cell")
        pins = orders[cell]
        if len(pins) != len(terms):
            raise NetlistError(f"{name}: {instance} has {len(terms)} nets, "
                               f"{cell} has {len(pins)} pins")
        links = []
        for pin, net in zip(pins, terms):
            if pin in CELL_SUPPLIES:
                if net.lower() not in SUPPLIES:
                    raise NetlistError(f"{name}: {instance} pin {pin} is on {net}, not a supply")
                continue
            if net.lower() in SUPPLIES:
                raise NetlistError(f"{name}: {instance} pin {pin} is tied to supply {net}")
            if pin in OUTPUT_PINS:
                if net in driven:
                    raise NetlistError(f"{name}: net {net} has two drivers")
                driven.add(net)
            if net not in ports and net not in nets:
                nets.append(net)
            links.append(f".{pin}({verilog_name(net)})")
        body.append(f"  {cell} {verilog_name(instance)} (" + ", ".join(links) + ");")

    lines = [
        f"// Generated by yamgate/netlist.py from {source}. Do not edit.",
        "`timescale 1ns/10ps",
        "",
        f"module {name} (",
        ",\n".join(f"  {verilog_name(port)}" for port in signals),
        ");",
        "",
    ]
    lines += [f"  {'output' if port in driven else 'input '} {verilog_name(port)};"
              for port in signals]
    lines.append("")
    lines += [f"  wire {verilog_name(net)};" for net in nets]
    lines.append("")
    lines += body
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Yosys Verilog reading
# ------------------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<space>\s+|//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<word>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}.,;:=])
  | (?P<other>.)
""", re.VERBOSE | re.DOTALL)


def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space":
            continue
        if kind == "other":
            line = text.count("\n", 0, match.start()) + 1
            raise NetlistError(f"line {line}: unexpected {match.group()!r}")
        value = match.group()
        found.append((kind, value[1:] if kind == "escaped" else value))
    return found


def statements(text):
    """Token lists of each statement, split at semicolons and at the
    keywords that end without one."""
    current, found = [], []
    for kind, value in tokens(text):
        if kind == "word" and value == "endmodule":
            if current:
                raise NetlistError(f"statement without ';' before endmodule: {current}")
            found.append([(kind, value)])
            continue
        if kind == "symbol" and value == ";":
            found.append(current)
            current = []
        else:
            current.append((kind, value))
    if current:
        raise NetlistError("the netlist ends inside a statement")
    return found


def constant_bits(literal):
    """Bits of a Verilog number, MSB first."""
    if "'" not in literal:
        value = int(literal)
        return [str((value >> bit) & 1) for bit in reversed(range(32))]
    width, rest = literal.split("'", 1)
    rest = rest.lstrip("sS")
    base, digits = rest[0].lower(), rest[1:].replace("_", "").lower()
    if any(digit in "xz" for digit in digits):
        raise NetlistError(f"undefined constant {literal}")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    width = int(width) if width else 32
    return [str((value >> bit) & 1) for bit in reversed(range(width))]


class Module:
    """One flat module of a Yosys netlist, every bus cut into bits."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.ranges = {}
        self.directions = {}
        self.assigns = []
        self.cells = []

    def bits(self, name, select=None):
        """Bit names of a signal or a select, MSB first."""
        if name not in self.ranges:
            raise NetlistError(f"{self.name}: {name} is not declared")
        span = self.ranges[name]
        if span is None:
            if select is not None:
                raise NetlistError(f"{self.name}: {name} is one bit and has no index")
            return [(name, None)]
        high, low = span
        first, last = select if select is not None else span
        step = -1 if first >= last else 1
        indices = list(range(first, last + step, step))
        for index in indices:
            if not min(high, low) <= index <= max(high, low):
                raise NetlistError(f"{self.name}: {name}[{index}] is out of range")
        return [(name, index) for index in indices]


def expression(module, items):
    """Bits of an expression (a signal, a select, a constant, a
    concatenation), MSB first; each a (name, index) pair or '0' / '1'."""
    position = 0

    def one():
        nonlocal position
        kind, value = items[position]
        if kind == "number":
            position += 1
            return constant_bits(value)
        if kind == "symbol" and value == "{":
            position += 1
            parts = []
            while True:
                parts += one()
                kind, value = items[position]
                position += 1
                if value == "}":
                    return parts
                if value != ",":
                    raise NetlistError(f"{module.name}: {value!r} in a concatenation")
        if kind in ("word", "escaped"):
            position += 1
            if position < len(items) and items[position][1] == "[":
                first = int(items[position + 1][1])
                if items[position + 2][1] == ":":
                    last = int(items[position + 3][1])
                    position += 5
                else:
                    last = first
                    position += 3
                return module.bits(value, (first, last))
            return module.bits(value)
        raise NetlistError(f"{module.name}: {value!r} in an expression")

    if not items:
        return []
    bits = one()
    if position != len(items):
        raise NetlistError(f"{module.name}: {items[position:]} left over in an expression")
    return bits


def split_arguments(items):
    """Items of a parenthesised list split at its top-level commas."""
    parts, current, depth = [], [], 0
    for item in items:
        if item[1] in "({" and item[0] == "symbol":
            depth += 1
        elif item[1] in ")}" and item[0] == "symbol":
            depth -= 1
        if item == ("symbol", ",") and depth == 0:
            parts.append(current)
            current = []
        else:
            current.append(item)
    if current:
        parts.append(current)
    return parts


def read_yosys(text, top):
    """The module top of a flat Yosys netlist (write_verilog -noattr)."""
    module = None
    for statement in statements(text):
        head = statement[0][1]
        if head == "module":
            name = statement[1][1]
            if name != top:
                module = None
                continue
            inner = statement[3:-1] if len(statement) > 3 else []
            module = Module(name, [item[1] for item in inner if item[0] in ("word", "escaped")])
            continue
        if module is None:
            continue
        if head == "endmodule":
            return module
        if head in ("input", "output", "inout", "wire", "reg"):
            rest = statement[1:]
            span = None
            if rest and rest[0][1] == "[":
                span = (int(rest[1][1]), int(rest[3][1]))
                rest = rest[5:]
            for kind, value in rest:
                if kind in ("word", "escaped"):
                    module.ranges[value] = span
                    if head != "wire" and head != "reg":
                        module.directions[value] = head
        elif head == "assign":
            split = statement.index(("symbol", "="))
            module.assigns.append((statement[1:split], statement[split + 1:]))
        elif statement[0][0] in ("word", "escaped"):
            if len(statement) < 4 or statement[2][1] != "(" or statement[-1][1] != ")":
                raise NetlistError(f"{top}: cannot read statement {statement[:6]}")
            connections = {}
            for part in split_arguments(statement[3:-1]):
                if len(part) < 4 or part[0][1] != "." or part[2][1] != "(" or part[-1][1] != ")":
                    raise NetlistError(f"{top}: {statement[1][1]} is not connected by name")
                connections[part[1][1]] = part[3:-1]
            module.cells.append((statement[1][1], head, connections))
        else:
            raise NetlistError(f"{top}: cannot read statement {statement[:6]}")
    raise NetlistError(f"no module {top}" if module is None else f"module {top} has no endmodule")


# ------------------------------------------------------------------------------
# Yosys Verilog to SPICE
# ------------------------------------------------------------------------------

def spice_name(bit):
    """SPICE net name of a bit: bus bits get their index appended."""
    name, index = bit
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return base if index is None else f"{base}{index}"


def yosys_to_spice(text, top, orders, supply="vddc", ground="vss", source="a Yosys netlist"):
    """A SPICE subcircuit of a flat Yosys netlist of kit cells.

    Ports are the module's, each bus in ascending bit order, then the supply
    and ground. Assigned nets are merged; constants are driven by tie cells.
    """
    module = read_yosys(text, top)
    port_bits = []
    for port in module.ports:
        bits = module.bits(port)
        port_bits += sorted(bits, key=lambda bit: -1 if bit[1] is None else bit[1])

    # merge nets joined by assigns
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    ports = set(port_bits)
    tied = []
    for left, right in module.assigns:
        targets, values = expression(module, left), expression(module, right)
        if len(values) < len(targets):
            values = ["0"] * (len(targets) - len(values)) + values
        values = values[len(values) - len(targets):]
        for target, value in zip(targets, values):
            if value in ("0", "1"):
                tied.append((target, value))
                continue
            root_target, root_value = find(target), find(value)
            if root_target == root_value:
                continue
            if root_target in ports and root_value in ports:
                raise NetlistError(f"{top}: ports {spice_name(root_target)} and "
                                   f"{spice_name(root_value)} are the same net; "
                                   f"buffer one of them in synthesis")
            if root_value in ports:
                parent[root_target] = root_value
            else:
                parent[root_value] = root_target

    # unique names, ports first
    names, used = {}, {spice_name((supply, None)), spice_name((ground, None))}

    def net(bit):
        root = find(bit)
        if root not in names:
            name = spice_name(root)
            while name in used:
                name += "_"
            used.add(name)
            names[root] = name
        return names[root]

    port_names = [net(bit) for bit in port_bits]
    if len(set(port_names)) != len(port_names):
        raise NetlistError(f"{top}: two ports share a net")

    lines, constants, count = [], {}, 0
    for target, value in tied:
        if find(target) in constants:
            if constants[find(target)] != value:
                raise NetlistError(f"{top}: {spice_name(target)} is tied both ways")
            continue
        constants[find(target)] = value
        cell, pin = TIE_CELLS[value]
        lines.append(f"Xtie{len(constants)}  {net(target)}  {supply}  {ground}  {cell}")

    shared_ties = {}
    for instance, cell, connections in module.cells:
        if cell not in orders:
            raise NetlistError(f"{top}: {instance} is a {cell}, not a kit cell")
        terms = []
        for pin in orders[cell]:
            if pin == "VDD":
                terms.append(supply)
                continue
            if pin == "VSS":
                terms.append(ground)
                continue
            bits = expression(module, connections.get(pin, []))
            if len(bits) > 1:
                raise NetlistError(f"{top}: {instance} pin {pin} gets {len(bits)} bits")
            if not bits:
                if pin not in OUTPUT_PINS:
                    raise NetlistError(f"{top}: {instance} input {pin} is not connected")
                count += 1
                terms.append(f"open{count}")
                continue
            bit = bits[0]
            if bit in ("0", "1"):
                if bit not in shared_ties:
                    shared_ties[bit] = f"const{bit}"
                    tie_cell, _ = TIE_CELLS[bit]
                    lines.append(f"Xconst{bit}  const{bit}  {supply}  {ground}  {tie_cell}")
                terms.append(shared_ties[bit])
                continue
            terms.append(net(bit))
        unknown = set(connections) - set(orders[cell])
        if unknown:
            raise NetlistError(f"{top}: {instance} has pins {sorted(unknown)} that {cell} lacks")
        name = re.sub(r"[^A-Za-z0-9_]", "_", instance)
        lines.append(f"X{name}  " + "  ".join(terms) + f"  {cell}")

    terminals = port_names + [supply, ground]
    header = [f"* Generated by yamgate/netlist.py from {source}. Do not edit.", "",
              f".subckt {top} " + " ".join(terminals[:PORTS_PER_LINE])]
    header += ["+ " + " ".join(terminals[start:start + PORTS_PER_LINE])
               for start in range(PORTS_PER_LINE, len(terminals), PORTS_PER_LINE)]
    return "\n".join(header + lines + [f".ends {top}", ""])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yamgate.netlist")
    parser.add_argument("direction", choices=("verilog", "spice"),
                        help="verilog: SPICE subcircuit to Verilog; spice: Yosys netlist to SPICE")
    parser.add_argument("source", type=Path)
    parser.add_argument("top")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--cells", type=Path, default=sim.STDCELLS)
    args = parser.parse_args(argv)

    orders = pin_orders(args.cells)
    text = args.source.read_text()
    if args.direction == "verilog":
        result = spice_to_verilog(text, args.top, orders, source=str(args.source))
    else:
        result = yosys_to_spice(text, args.top, orders, source=str(args.source))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(result)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NetlistError, OSError) as exc:
        print(f"netlist: {exc}", file=sys.stderr)
        sys.exit(1)
