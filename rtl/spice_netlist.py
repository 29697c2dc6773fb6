#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

TOP = "llano_ctrl"
PORTS = [
    "vdd", "vss", "clk", "en", "bias_ok", "qsel1", "qsel0", "bias_en", "rst", "rst_b",
    "clamp", "clamp_b", "byp", "byp_b", "dsel3", "dsel2", "dsel1", "dsel0",
    "dsel_b3", "dsel_b2", "dsel_b1", "dsel_b0", "ready",
]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
KIT_PREFIX = "sky130_fd_sc_hd__"
AVOID = re.compile(r"lpflow|probe|diode|fill|tap|decap")


class MappingError(Exception):
    pass


def kit_pin_orders(path):
    orders = {}
    lines = Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            index += 1
            while index < len(lines) and lines[index].startswith("+"):
                words += lines[index][1:].split()
                index += 1
            orders[words[1]] = [word for word in words[2:] if "=" not in word]
        else:
            index += 1
    return orders


def spice_name(name):
    # bus bits keep their index as a suffix (dsel_b[3] -> dsel_b3)
    name = re.sub(r"\[(\d+)\]$", r"\1", name.lstrip("\\"))
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module):
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for offset, bit in enumerate(bits):
            names[bit] = spice_name(name if len(bits) == 1 else f"{name}[{offset}]")
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for offset, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = "n_" + spice_name(name if len(bits) == 1 else f"{name}[{offset}]")
    return names


def convert(design, orders):
    module = design["modules"].get(TOP)
    if module is None:
        raise MappingError(f"no module {TOP} in the netlist")

    names = net_names(module)
    missing = set(PORTS) - {names[bit] for port in module["ports"].values() for bit in port["bits"]}
    extra = {names[bit] for port in module["ports"].values() for bit in port["bits"]} - set(PORTS)
    if missing - {"vdd", "vss"} or extra:
        raise MappingError(f"ports differ: missing {sorted(missing)}, unexpected {sorted(extra)}")

    def net(bit):
        if not isinstance(bit, int):
            raise MappingError(f"constant {bit!r} on a cell pin, tie cells expected")
        return names.setdefault(bit, f"n{bit}")

    lines = []
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if not kind.startswith(KIT_PREFIX) or AVOID.search(kind):
            raise MappingError(f"cell {name} is {kind}, not a usable kit cell")
        if kind not in orders:
            raise MappingError(f"{kind} is not in the kit's SPICE library")
        library_ports = design["modules"].get(kind, {}).get("ports", {})
        connections = cell["connections"]
        unknown = set(connections) - set(orders[kind])
        if unknown:
            raise MappingError(f"{name} ({kind}) has pins {sorted(unknown)} that the kit cell lacks")

        instance = f"x{index}_{spice_name(kind[len(KIT_PREFIX):])}"
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise MappingError(f"{name} pin {pin} has {len(bits)} bits")
                nodes.append(net(bits[0]))
            elif library_ports.get(pin, {}).get("direction") == "output":
                nodes.append(f"{instance}_{pin.lower()}_open")
            else:
                raise MappingError(f"{name} ({kind}) input {pin} is unconnected")
        lines.append(f"{instance} {' '.join(nodes)} {kind}")

    drivers = set()
    for cell in module["cells"].values():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction == "output":
                drivers.update(cell["connections"][pin])
    for name, port in module["ports"].items():
        if port["direction"] == "output" and not set(port["bits"]) <= drivers:
            raise MappingError(f"output {name} has no driving cell")

    return lines


def main():
    parser = argparse.ArgumentParser(
        description="Write the synthesised controller as a SPICE subcircuit of sky130_fd_sc_hd cells.")
    parser.add_argument("--json", default="build/ctrl/llano_ctrl.json")
    parser.add_argument("--out", default="build/ctrl/llano_ctrl.spice")
    args = parser.parse_args()

    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        design = json.loads(Path(args.json).read_text())
        lines = convert(design, kit_pin_orders(kit))
    except (MappingError, OSError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"spice_netlist: {error}")

    text = [
        f"* generated by rtl/spice_netlist.py from {args.json}, do not edit",
        f".subckt {TOP} {' '.join(PORTS)}",
        *lines,
        f".ends {TOP}",
    ]
    Path(args.out).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
