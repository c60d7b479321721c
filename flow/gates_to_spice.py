#!/usr/bin/env python3
"""Write a Yosys gate netlist on sg13g2_stdcell as a SPICE subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
POWER_PINS = {"VDD": "vdd", "VSS": "vss"}
TIE_CELLS = {0: ("sg13g2_tielo", "L_LO"), 1: ("sg13g2_tiehi", "L_HI")}
CONSTANT = re.compile(r"^1'[bh]([01])$")
BIT_SELECT = re.compile(r"^(.+)\[(\d+)\]$")


class NetlistError(ValueError):
    pass


def kit_cells(path):
    """Pin order and transistor count of every .subckt in the kit's netlist."""
    cells = {}
    name = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "transistors": 0}
        elif keyword == ".ends":
            name = None
        elif name and words[0][0] in "xXmM" and any("sg13_lv_" in word for word in words):
            cells[name]["transistors"] += 1
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    pattern = re.compile(r"\s+|\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bhdBHD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{};:,.=#]")
    while position < len(text):
        match = pattern.match(text, position)
        if not match:
            raise NetlistError(f"unexpected text {text[position:position + 20]!r}")
        token = match.group()
        position = match.end()
        if token.isspace():
            continue
        # escaped identifiers lose the backslash, the closing space is already gone
        yield token[1:] if token.startswith("\\") else token


def statements(text):
    statement = []
    for token in tokens(text):
        if token == ";":
            yield statement
            statement = []
        elif token == "endmodule" and not statement:
            yield [token]
        else:
            statement.append(token)
    if statement:
        raise NetlistError(f"statement not closed: {' '.join(statement[:8])}")


def parse_expression(words):
    """Net name, bus bit or constant from the words of one connection."""
    if not words:
        return None
    if len(words) == 1:
        word = words[0]
        constant = CONSTANT.match(word)
        if constant:
            return int(constant.group(1))
        bit = BIT_SELECT.match(word)
        return (bit.group(1), int(bit.group(2))) if bit else (word, None)
    if len(words) == 4 and words[1] == "[" and words[3] == "]" and words[2].isdigit():
        return (words[0], int(words[2]))
    raise NetlistError(f"unsupported connection {' '.join(words)}")


def parse_range(words):
    if words and words[0] == "[":
        if len(words) < 5 or words[2] != ":" or words[4] != "]":
            raise NetlistError(f"bad range in {' '.join(words)}")
        return (int(words[1]), int(words[3])), words[5:]
    return None, words


def parse_verilog(text):
    module = None
    ports, directions, widths = [], {}, {}
    assigns, instances = [], []
    ended = False
    for words in statements(text):
        keyword = words[0]
        if keyword == "module":
            if module is not None:
                raise NetlistError("more than one module")
            module = words[1]
            ports = [word for word in words[2:] if word not in "(),"]
        elif keyword == "endmodule":
            ended = True
        elif module is None or ended:
            raise NetlistError(f"statement outside a module: {' '.join(words[:6])}")
        elif keyword in ("input", "output", "inout", "wire"):
            bounds, names = parse_range(words[1:])
            for name in names:
                if name == ",":
                    continue
                widths[name] = bounds
                if keyword != "wire":
                    directions[name] = keyword
        elif keyword == "assign":
            if "=" not in words:
                raise NetlistError(f"bad assign: {' '.join(words)}")
            split = words.index("=")
            assigns.append((parse_expression(words[1:split]), parse_expression(words[split + 1:])))
        elif len(words) >= 3 and words[2] == "(" and words[-1] == ")":
            cell, name = words[0], words[1]
            pins = {}
            body = words[3:-1]
            index = 0
            while index < len(body):
                if body[index] == ",":
                    index += 1
                    continue
                if body[index] != "." or index + 2 >= len(body) or body[index + 2] != "(":
                    raise NetlistError(f"{name}: connections must be named")
                pin = body[index + 1]
                depth, end = 1, index + 3
                while end < len(body) and depth:
                    depth += {"(": 1, ")": -1}.get(body[end], 0)
                    end += 1
                if depth:
                    raise NetlistError(f"{name}: unbalanced parentheses on pin {pin}")
                pins[pin] = parse_expression(body[index + 3:end - 1])
                index = end
            instances.append((cell, name, pins))
        else:
            raise NetlistError(f"unsupported statement: {' '.join(words[:6])}")
    if module is None or not ended:
        raise NetlistError("no complete module")
    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return module, ports, directions, widths, assigns, instances


def bits(bounds):
    if bounds is None:
        return [None]
    return list(range(min(bounds), max(bounds) + 1))


def spice_name(name, bit, is_port):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if bit is None:
        return base
    return f"{base}{bit}" if is_port else f"{base}_{bit}"


def convert(text, cells):
    module, ports, directions, widths, assigns, instances = parse_verilog(text)

    owners = {}

    def node(ref):
        name, bit = ref
        if name not in widths:
            raise NetlistError(f"undeclared net {name}")
        bounds = widths[name]
        if (bit is None) != (bounds is None) or (bit is not None and bit not in bits(bounds)):
            raise NetlistError(f"bad bit select {name}[{bit}]")
        result = spice_name(name, bit, name in directions)
        if owners.setdefault(result, ref) != ref or result in ("vdd", "vss"):
            raise NetlistError(f"net name {result} is taken")
        return result

    # port order: supplies, then inputs, then outputs, scalars ahead of buses, bit 0 first
    order = []
    for direction in ("input", "output", "inout"):
        chosen = [port for port in ports if directions[port] == direction]
        for port in sorted(chosen, key=lambda port: widths[port] is not None):
            order += [spice_name(port, bit, True) for bit in bits(widths[port])]
    port_nodes = set(order)
    for name in ("vdd", "vss"):
        if name in port_nodes:
            raise NetlistError(f"port {name} clashes with a supply")

    # nets joined by assign statements
    alias = {}

    def find(net):
        while net in alias:
            net = alias[net]
        return net

    ties = []
    for left, right in assigns:
        if not isinstance(left, tuple):
            raise NetlistError("assign to a constant")
        left_node = find(node(left))
        if not isinstance(right, tuple):
            if left_node not in port_nodes:
                raise NetlistError(f"constant on internal net {left_node}")
            ties.append((left_node, right))
            continue
        right_node = find(node(right))
        if left_node == right_node:
            continue
        if left_node in port_nodes and right_node in port_nodes:
            raise NetlistError(f"ports {left_node} and {right_node} are one net, a buffer is needed")
        if left_node in port_nodes:
            alias[right_node] = left_node
        else:
            alias[left_node] = right_node

    lines = [
        "* generated by flow/gates_to_spice.py, do not edit",
        f".subckt {module} vdd vss {' '.join(order)}",
    ]
    transistors = 0
    unconnected = 0
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{name}: {cell} is not a kit cell")
        nodes = []
        for pin in cells[cell]["pins"]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            if pin not in pins:
                raise NetlistError(f"{name}: pin {pin} of {cell} not connected")
            ref = pins[pin]
            if ref is None:
                unconnected += 1
                nodes.append(f"unconnected_{unconnected}")
            elif isinstance(ref, int):
                nodes.append("vdd" if ref else "vss")
            else:
                nodes.append(find(node(ref)))
        extra = set(pins) - set(cells[cell]["pins"])
        if extra:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(extra))}")
        lines.append(f"x{spice_name(name, None, False)} {' '.join(nodes)} {cell}")
        transistors += cells[cell]["transistors"]
    for port, value in ties:
        cell, pin = TIE_CELLS[value]
        nodes = [port if kit_pin == pin else POWER_PINS[kit_pin] for kit_pin in cells[cell]["pins"]]
        lines.append(f"xtie_{port} {' '.join(nodes)} {cell}")
        transistors += cells[cell]["transistors"]
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n", len(instances) + len(ties), transistors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="gate-level Verilog from Yosys")
    parser.add_argument("output", type=Path, help="SPICE subcircuit to write")
    parser.add_argument("--kit-spice", type=Path,
                        help="kit standard-cell SPICE (default from PDK_ROOT)")
    args = parser.parse_args(argv)

    kit = args.kit_spice
    if kit is None:
        if "PDK_ROOT" not in os.environ:
            parser.error("PDK_ROOT is not set")
        kit = Path(os.environ["PDK_ROOT"]) / KIT_SPICE
    try:
        cells = kit_cells(kit)
        text, count, transistors = convert(args.netlist.read_text(), cells)
    except (OSError, NetlistError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"{args.output}: {count} cells, {transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
