#!/usr/bin/env python3
import argparse
import re
import sys

IDENTIFIER = r"(?:\\\S+\s|[A-Za-z_][\w$]*(?:\s*\[\d+\])?)"
PORT_DECLARATION = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", re.M)
INSTANCE = re.compile(r"^\s*(\w+)\s+(" + IDENTIFIER + r")\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(" + IDENTIFIER + r")?\s*\)")


def read_cell_pins(kit_spice):
    pins = {}
    logical_lines = []
    with open(kit_spice) as handle:
        for line in handle:
            if line.startswith("+") and logical_lines:
                logical_lines[-1] += " " + line[1:].strip()
            else:
                logical_lines.append(line.strip())
    for line in logical_lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    return pins


def node_name(net):
    net = net.strip().lstrip("\\").strip()
    match = re.fullmatch(r"([\w$]+)\s*\[(\d+)\]", net)
    if match:
        return match.group(1) + match.group(2)
    if not re.fullmatch(r"[\w$]+", net):
        raise ValueError(f"net name {net!r} has no SPICE form")
    return net


def instance_name(instance):
    # the flow names registers after their nets, brackets and dollars included.
    return re.sub(r"\W", "_", instance.strip().lstrip("\\").strip())


def convert(netlist_text, cell_pins, subckt, port_order=None):
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", netlist_text, re.S)
    if module is None:
        raise ValueError("no module in the gate netlist")
    body = module.group(3)
    if re.search(r"\bassign\b|\d+'[bhdo]", body):
        raise ValueError("assign or constant in the gate netlist; map it to cells first")

    # ports, MSB first
    declared = {}
    for _, msb, lsb, name in PORT_DECLARATION.findall(body):
        if msb:
            step = -1 if int(msb) >= int(lsb) else 1
            declared[name] = [f"{name}{i}" for i in range(int(msb), int(lsb) + step, step)]
        else:
            declared[name] = [name]

    # ports in the given order
    if port_order is not None:
        if sorted(port_order) != sorted(declared):
            raise ValueError(f"ports {sorted(declared)} differ from the order given, {port_order}")
        declared = {name: declared[name] for name in port_order}
    ports = [bit for bits in declared.values() for bit in bits]

    # cell instances
    lines = []
    instances = {}
    original_names = {}
    unconnected = 0
    declaration_words = {"input", "output", "wire", "inout", "reg", "module"}
    for cell, instance, connection_text in INSTANCE.findall(body):
        if cell in declaration_words:
            continue
        if cell not in cell_pins:
            raise ValueError(f"cell {cell} is not in the kit SPICE")
        connections = {}
        for pin, net in CONNECTION.findall(connection_text):
            if net:
                node = node_name(net)
                previous = original_names.setdefault(node, net.strip())
                if previous != net.strip():
                    raise ValueError(f"nets {previous!r} and {net.strip()!r} both map to {node}")
                connections[pin] = node
        nodes = []
        for pin in cell_pins[cell]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in connections:
                nodes.append(connections.pop(pin))
            else:
                unconnected += 1
                nodes.append(f"unconnected{unconnected}")
        if connections:
            raise ValueError(f"{instance.strip()} connects pins {sorted(connections)} that {cell} lacks")
        name = instance_name(instance)
        previous = instances.setdefault(name, instance.strip())
        if previous != instance.strip():
            raise ValueError(f"instances {previous!r} and {instance.strip()!r} both map to x{name}")
        lines.append(f"x{name} {' '.join(nodes)} {cell}")

    if not lines:
        raise ValueError("no cell instances in the gate netlist")
    for supply in ("vdd", "vss"):
        if supply in original_names:
            raise ValueError(f"logic net {supply} would short to the supply")

    header = f".subckt {subckt} {' '.join(ports)} vdd vss"
    return "\n".join([header] + lines + [f".ends {subckt}", ""])


def main():
    parser = argparse.ArgumentParser(description="Write a gate netlist on kit cells as a SPICE subcircuit.")
    parser.add_argument("netlist")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--ports", help="the subcircuit's port order, by port name; default: the netlist's")
    arguments = parser.parse_args()

    with open(arguments.netlist) as handle:
        netlist_text = handle.read()
    try:
        port_order = arguments.ports.split() if arguments.ports else None
        spice = convert(netlist_text, read_cell_pins(arguments.kit_spice), arguments.subckt, port_order)
    except ValueError as error:
        sys.exit(f"{arguments.netlist}: {error}")
    with open(arguments.output, "w") as handle:
        handle.write(f"* generated from {arguments.netlist}, kit cell SPICE comes from the deck\n")
        handle.write(spice)


if __name__ == "__main__":
    main()
