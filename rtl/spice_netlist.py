#!/usr/bin/env python3
"""Write a Yosys gate netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""

import argparse
import os
import re
import sys

POWER = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
CONSTANTS = {"1'h0": "vss", "1'b0": "vss", "1'h1": "vdd", "1'b1": "vdd"}


def read_pin_orders(spice_path):
    orders = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    return orders


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def net_name(token):
    token = token.strip()
    if token in CONSTANTS:
        return CONSTANTS[token]
    if token.startswith("\\"):
        token = token[1:]
    name = re.sub(r"[^A-Za-z0-9_]", "_", token).rstrip("_")
    return name if name[:1].isalpha() else "n" + name


def parse_module(text):
    text = strip_comments(text)
    header = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;", text)
    if not header:
        raise ValueError("no module header")
    name = header.group(1)
    ports = [net_name(p) for p in header.group(2).split(",") if p.strip()]
    body = text[header.end():text.index("endmodule")]

    # Net aliases from assign statements
    alias = {}
    for left, right in re.findall(r"\bassign\s+(\S+(?:\s*\])?)\s*=\s*([^;]+);", body):
        alias[net_name(left)] = net_name(right)
    body = re.sub(r"\bassign\s+[^;]+;", "", body)

    instances = []
    for cell, inst, pins in re.findall(r"(\w+)\s+(\\?\S+)\s*\((\s*\..*?)\)\s*;", body, flags=re.S):
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", pins):
            connections[pin] = net_name(net) if net.strip() else None
        instances.append((cell, net_name(inst), connections))
    return name, ports, alias, instances


def build_renames(alias, ports):
    renames = {}
    for left, right in alias.items():
        if left in ports and right in ports:
            sys.exit(f"ports {left} and {right} are shorted, which a subcircuit cannot express")
        if left in ports:
            if right in CONSTANTS.values():
                sys.exit(f"port {left} is tied to {right}, which a subcircuit cannot express")
            renames[right] = left
        else:
            renames[left] = right
    return renames


def resolve(net, renames):
    seen = set()
    while net in renames and net not in seen:
        seen.add(net)
        net = renames[net]
    return net


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys gate netlist (write_verilog -noattr)")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--cells", default=os.path.expandvars(
        "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args()

    orders = read_pin_orders(args.cells)
    with open(args.netlist) as handle:
        name, ports, alias, instances = parse_module(handle.read())
    if not instances:
        sys.exit(f"{args.netlist}: no cell instances")

    renames = build_renames(alias, ports)

    lines = [f".subckt {name} {' '.join(ports)} vdd vss"]
    open_count = 0
    for cell, inst, connections in instances:
        if cell not in orders:
            sys.exit(f"{cell}: not in {args.cells}")
        nets = []
        for pin in orders[cell]:
            if pin in POWER:
                nets.append(POWER[pin])
            elif connections.get(pin):
                nets.append(resolve(connections[pin], renames))
            else:
                open_count += 1
                nets.append(f"open_{open_count}")
        lines.append(f"X{inst} {' '.join(nets)} {cell}")
    lines.append(f".ends {name}")

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
