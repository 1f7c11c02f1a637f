#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def kit_pins(spice_path):
    pins = {}
    text = Path(spice_path).read_text().replace("\n+", " ")
    for line in text.split("\n"):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def spice_name(name):
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def spef_capacitance(spef_path):
    """Total wire capacitance of each net of a SPEF file in farads, by its unescaped name."""
    names, capacitance, units = {}, {}, {"PF": 1e-12, "FF": 1e-15}
    scale, section = None, None
    for line in Path(spef_path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in units:
                raise SystemExit(f"{spef_path}: unreadable capacitance unit: {line}")
            scale = float(words[1]) * units[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            section = "map"
        elif words[0] == "*D_NET":
            section = None
            if len(words) != 3 or scale is None:
                raise SystemExit(f"{spef_path}: unreadable net header: {line}")
            name = names.get(words[1], words[1]).replace("\\", "")
            capacitance[name] = float(words[2]) * scale
        elif section == "map" and len(words) == 2 and words[0].startswith("*"):
            names[words[0]] = words[1]
        elif words[0].startswith("*") and not words[0][1:].isdigit():
            section = None
    if not capacitance:
        raise SystemExit(f"{spef_path} holds no net")
    return capacitance


def bit_names(module):
    """Net bits of a yosys module by the names a SPEF file gives them (bus[3] or a plain name)."""
    bits = {}
    for net, info in module["netnames"].items():
        if len(info["bits"]) == 1:
            bits[net] = info["bits"][0]
            continue
        if info.get("upto"):
            raise SystemExit(f"net {net} counts upwards, which the SPEF names do not follow")
        for index, bit in enumerate(info["bits"]):
            bits[f"{net}[{index + info.get('offset', 0)}]"] = bit
    return bits


def convert(netlist, top, kit, source, order, subckt=None, wires=None):
    module = netlist["modules"][top]
    subckt = subckt or f"{top}_cells"

    # PORTS
    ports, names = [], {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = spice_name(port) + (str(index) if len(bits) > 1 else "")
            if not isinstance(bit, int):
                raise SystemExit(f"port {name} is tied to a constant; map it through a tie cell")
            if bit in names:
                raise SystemExit(f"ports {names[bit]} and {name} share one net; add a buffer")
            names[bit] = name
            ports.append(name)
    if order:
        if sorted(order) != sorted(ports):
            raise SystemExit(f"--ports {' '.join(order)} does not list the ports {' '.join(ports)}")
        ports = order

    # NET NAMES
    taken = {name.lower() for name in names.values()} | {"vdd", "vss"}
    for net, info in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        for index, bit in enumerate(info["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            name = spice_name(net) + (f"_{index}" if len(info["bits"]) > 1 else "")
            if info.get("hide_name"):
                name = f"n{bit}"
            while name.lower() in taken:
                name += "_"
            taken.add(name.lower())
            names[bit] = name

    # INSTANCES
    lines = []
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in kit:
            raise SystemExit(f"cell {instance} is {kind}, which the kit netlist does not define")
        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                nodes.append(f"unconnected{number}_{pin.lower()}")
                continue
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise SystemExit(f"pin {pin} of {instance} is a constant or a bus: {bits}")
            nodes.append(names[bits[0]])
        lines.append(f"x{number} {' '.join(nodes)} {kind}")

    # WIRE CAPACITANCE
    # Coupling capacitance is lumped to VSS with the net's own.
    if wires:
        bits = bit_names(module)
        lines.append("")
        for number, (net, farads) in enumerate(sorted(wires.items()), 1):
            if net not in bits:
                raise SystemExit(f"net {net} of the parasitics is not in the netlist")
            bit = bits[net]
            if not isinstance(bit, int) or bit not in names:
                raise SystemExit(f"net {net} of the parasitics is a constant or unused in the netlist")
            if farads > 0:
                lines.append(f"cw{number} {names[bit]} VSS {farads:.4g}")

    header = [
        f"* Generated by scripts/yosys_to_spice.py from the yosys netlist of {source}. Do not edit.",
        "",
        f".subckt {subckt} VDD VSS {' '.join(ports)}",
    ]
    return "\n".join(header + lines + [f".ends {subckt}", ""])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="yosys write_json output")
    parser.add_argument("output")
    parser.add_argument("--top", default="irotrip_ctrl")
    parser.add_argument("--kit", required=True, help="kit standard-cell SPICE netlist")
    parser.add_argument("--source", default="rtl/irotrip_ctrl.sv")
    parser.add_argument("--ports", default="", help="subcircuit port order, after VDD VSS")
    parser.add_argument("--subckt", help="subcircuit name, TOP_cells by default")
    parser.add_argument("--spef", help="parasitics whose net capacitance is added to VSS")
    arguments = parser.parse_args()

    netlist = json.loads(Path(arguments.netlist).read_text())
    wires = spef_capacitance(arguments.spef) if arguments.spef else None
    text = convert(netlist, arguments.top, kit_pins(arguments.kit), arguments.source, arguments.ports.split(),
                   arguments.subckt, wires)
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
