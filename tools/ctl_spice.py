#!/usr/bin/env python3
# ==============================================================================
# ctl_spice.py -- routed controller netlist as a SPICE subcircuit
# ==============================================================================

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from mudsense import spice  # noqa: E402  (the project's root first)

SUPPLIES = ("VOUT", "VSS")
PORTS = ("clk", "rstn", "test", "sense_on", "ground_on")
POWER_PINS = {"VPWR": "VOUT", "VPB": "VOUT", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'b1": "VOUT"}

_TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bhdoBHDO][0-9a-fA-FxXzZ_]+|\d+|\S")


_PUNCTUATION = set("()[]{}.,:=;'#")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit subcircuits
# ------------------------------------------------------------------------------

def read_library(text):
    """Return {cell: (ports, input ports, device count)} of a SPICE library.

    A port that drives a transistor gate is an input. Every other port is
    driven by the cell (an output) or is a supply.
    """
    lines = spice.logical_lines(text)

    cells = {}
    current = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2 or current is not None:
                raise NetlistError(f"garbled subcircuit line {line!r}")
            current = fields[1]
            cells[current] = {"ports": fields[2:], "gates": set(), "devices": 0}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f".ends without .subckt: {line!r}")
            current = None
        elif current is not None and not keyword.startswith("."):
            positional = [field for field in fields if "=" not in field]
            if len(positional) < 3:
                raise NetlistError(f"garbled device line {line!r} in {current}")
            cells[current]["devices"] += 1
            if "fet" in positional[-1].lower() and len(positional) >= 6:
                cells[current]["gates"].add(positional[2])
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return {name: (cell["ports"], cell["gates"] & set(cell["ports"]), cell["devices"])
            for name, cell in cells.items()}


# ------------------------------------------------------------------------------
# Structural Verilog
# ------------------------------------------------------------------------------

def _statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"^\s*`[^\n]*", " ", text, flags=re.M)
    tokens = [token[1:] if token.startswith("\\") else token for token in _TOKEN.findall(text)]
    statement = []
    for token in tokens:
        if token == ";":
            yield statement
            statement = []
        elif token == "endmodule":
            if statement:
                raise NetlistError(f"garbled statement before endmodule: {' '.join(statement)!r}")
            yield [token]
        else:
            statement.append(token)
    if statement:
        raise NetlistError(f"statement without ';': {' '.join(statement)!r}")


def _bus(tokens, where):
    """Split an optional [msb:lsb] off the front of tokens."""
    if tokens[:1] != ["["]:
        return None, tokens
    try:
        msb, colon, lsb, close = tokens[1:5]
        if colon != ":" or close != "]":
            raise ValueError
        return (int(msb), int(lsb)), tokens[5:]
    except ValueError:
        raise NetlistError(f"garbled range in {where!r}") from None


def _names(tokens, where):
    names = tokens[0::2]
    if not names or any(separator != "," for separator in tokens[1::2]) or tokens[-1] == "," \
            or any(name in _PUNCTUATION for name in names):
        raise NetlistError(f"garbled declaration {where!r}")
    return names


def _expand(names, bus):
    if bus is None:
        return names
    low, high = sorted(bus)
    return [f"{name}[{index}]" for name in names for index in range(low, high + 1)]


def _connection(tokens, where):
    """The net of a pin's expression: a name, a bit of a bus, a constant or nothing."""
    if not tokens:
        return None
    if len(tokens) == 1:
        return tokens[0]
    if len(tokens) == 4 and tokens[1] == "[" and tokens[3] == "]" and tokens[2].isdigit():
        return f"{tokens[0]}[{tokens[2]}]"
    raise NetlistError(f"unsupported connection {' '.join(tokens)!r} in {where!r}")


def _instance(statement):
    where = " ".join(statement)
    if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
        raise NetlistError(f"garbled statement {where!r}")
    cell, name, body = statement[0], statement[1], statement[3:-1]
    pins = {}
    position = 0
    while position < len(body):
        if body[position] != "." or position + 2 >= len(body) or body[position + 2] != "(":
            raise NetlistError(f"garbled or positional connection in {where!r}")
        pin = body[position + 1]
        depth, end = 1, position + 3
        while end < len(body) and depth:
            depth += {"(": 1, ")": -1}.get(body[end], 0)
            end += 1
        if depth:
            raise NetlistError(f"unbalanced parentheses in {where!r}")
        if pin in pins:
            raise NetlistError(f"pin {pin} given twice in {where!r}")
        pins[pin] = _connection(body[position + 3:end - 1], where)
        position = end
        if position < len(body):
            if body[position] != ",":
                raise NetlistError(f"garbled connection list in {where!r}")
            position += 1
    return cell, name, pins


def read_verilog(text):
    """Return (module, {port: direction}, nets, instances, aliases) of one flat module."""
    module = None
    directions = {}
    nets = set()
    instances = []
    aliases = []
    ended = False
    for statement in _statements(text):
        where = " ".join(statement)
        keyword = statement[0]
        if ended:
            raise NetlistError(f"statement after endmodule: {where!r}")
        if keyword == "module":
            if module is not None or len(statement) < 2:
                raise NetlistError(f"garbled module line {where!r}")
            module = statement[1]
        elif module is None:
            raise NetlistError(f"statement outside a module: {where!r}")
        elif keyword == "endmodule":
            ended = True
        elif keyword in ("input", "output", "inout"):
            bus, rest = _bus(statement[1:], where)
            for name in _expand(_names(rest, where), bus):
                directions[name] = keyword
                nets.add(name)
        elif keyword == "wire":
            bus, rest = _bus(statement[1:], where)
            nets.update(_expand(_names(rest, where), bus))
        elif keyword == "assign":
            if "=" not in statement:
                raise NetlistError(f"garbled assign {where!r}")
            split = statement.index("=")
            aliases.append((_connection(statement[1:split], where),
                            _connection(statement[split + 1:], where)))
        else:
            instances.append(_instance(statement))
    if module is None or not ended:
        raise NetlistError("no complete module in the netlist")
    return module, directions, nets, instances, aliases


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

def _node_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(verilog_text, library, include, source):
    """Return the SPICE text of the controller's subcircuit."""
    module, directions, nets, instances, aliases = read_verilog(verilog_text)
    if sorted(directions) != sorted(PORTS):
        raise NetlistError(f"module ports {sorted(directions)} are not {sorted(PORTS)}")

    # nets joined by assign statements, constants onto the supplies
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    def known(net, where):
        if net is None:
            raise NetlistError(f"{where} is left unconnected")
        if net in CONSTANTS:
            return CONSTANTS[net]
        if net not in nets:
            raise NetlistError(f"{where} names the undeclared net {net}")
        return net

    for left, right in aliases:
        left, right = known(left, "an assign"), known(right, "an assign")
        if left in SUPPLIES and right in SUPPLIES and left != right:
            raise NetlistError("an assign joins VOUT to VSS")
        roots = sorted({find(left), find(right)}, key=lambda net: (net not in SUPPLIES, net not in directions, net))
        for root in roots[1:]:
            parent[root] = roots[0]

    names = {}
    for supply in SUPPLIES:
        names[supply] = supply
    for port in PORTS:
        names[port] = port.upper()
    for net in sorted(nets - set(PORTS)):
        names[net] = _node_name(net)
    taken = {}
    for net, node in names.items():
        if find(net) != net:
            continue
        other = taken.setdefault(node.lower(), net)
        if other != net:
            raise NetlistError(f"nets {other} and {net} both become node {node}")

    def node(net):
        return names[find(net)]

    drivers = {}
    loads = {}
    for port, direction in directions.items():
        if direction == "input":
            drivers.setdefault(find(port), []).append(f"port {port}")
        else:
            loads.setdefault(find(port), []).append(f"port {port}")

    cards = []
    dropped = {}
    kept = {}
    opens = []
    instance_names = {}
    for cell, name, pins in instances:
        if cell not in library:
            raise NetlistError(f"cell {cell} of instance {name} is not in the kit's SPICE library")
        ports, inputs, devices = library[cell]
        for pin in pins:
            if pin not in ports:
                raise NetlistError(f"instance {name}: {cell} has no port {pin}")
            if pin in POWER_PINS:
                raise NetlistError(f"instance {name}: power pin {pin} is given in the netlist")
        if not set(ports) - set(POWER_PINS):
            if devices:
                kept[cell] = kept.get(cell, 0) + 1
            else:
                dropped[cell] = dropped.get(cell, 0) + 1
                continue

        instance = "X" + _node_name(name)
        if instance.lower() in instance_names:
            raise NetlistError(f"instances {instance_names[instance.lower()]} and {name} both become {instance}")
        instance_names[instance.lower()] = name
        nodes = []
        for port in ports:
            if port in POWER_PINS:
                nodes.append(POWER_PINS[port])
                continue
            where = f"instance {name} pin {port}"
            if pins.get(port) is None:
                if port in inputs:
                    raise NetlistError(f"{where} is left unconnected")
                opens.append(f"{instance}_{port}_open")
                if opens[-1].lower() in taken:
                    raise NetlistError(f"open node {opens[-1]} is also a net")
                nodes.append(opens[-1])
                continue
            net = find(known(pins[port], where))
            (loads if port in inputs else drivers).setdefault(net, []).append(where)
            nodes.append(node(net))
        cards.append(f"{instance} {' '.join(nodes)} {cell}")

    for net in sorted(set(loads) | set(drivers)):
        if net in SUPPLIES:
            continue
        sources = drivers.get(net, [])
        if not sources:
            raise NetlistError(f"net {net} is left unconnected: {', '.join(loads[net])} has no driver")
        if len(sources) > 1:
            raise NetlistError(f"net {net} has {len(sources)} drivers: {', '.join(sources)}")
        if net not in loads and net in directions:
            raise NetlistError(f"port {net} is left unconnected")

    def counted(cells):
        return ", ".join(f"{cell} x{count}" for cell, count in sorted(cells.items())) or "none"

    lines = [
        f"* Generated by tools/ctl_spice.py from {source}, do not edit",
        f"* {module} in sky130_fd_sc_hd cells, supplies VOUT and VSS",
        f".include {include}",
        "",
        f"* physical-only cells kept, with devices: {counted(kept)}",
        f"* physical-only cells dropped, without devices: {counted(dropped)}",
    ]
    if opens:
        lines.append(f"* outputs left open: {' '.join(opens)}")
    lines += [
        f".subckt {module} {' '.join(SUPPLIES)} {' '.join(port.upper() for port in PORTS)}",
        *cards,
        f".ends {module}",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the routed controller as a SPICE subcircuit.")
    parser.add_argument("verilog", type=pathlib.Path)
    parser.add_argument("library", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args(argv)

    try:
        library = read_library(args.library.read_text(encoding="utf-8"))
        text = convert(args.verilog.read_text(encoding="utf-8"), library,
                       args.library.resolve(), args.verilog.name)
    except (OSError, NetlistError) as error:
        print(f"ctl_spice: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text, encoding="utf-8")
    print(f"ctl_spice: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
