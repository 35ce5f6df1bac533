#!/usr/bin/env python3
"""Logic netlist to SPICE."""
import argparse
import json
import re
import sys
from pathlib import Path


def kit_pin_orders(spice_path):
    """Return {cell: [pins]} from the kit's .subckt lines."""
    orders = {}
    text = Path(spice_path).read_text()
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)", text, re.MULTILINE | re.IGNORECASE):
        orders[match.group(1)] = match.group(2).split()
    return orders


def declared_order(rtl_path):
    """Return the port names in the order the RTL declares them."""
    pattern = re.compile(r"^\s*(?:input|output)\s+(?:logic\s+)?(?:signed\s+)?(?:\[[^\]]*\]\s*)?(\w+)", re.MULTILINE)
    return pattern.findall(Path(rtl_path).read_text())


def net_names(module):
    """Map yosys bit numbers to readable net names, ports first."""
    names = {}
    taken = set()

    def claim(bit, name):
        if bit in names or bit in ("0", "1", "x", "z", 0, 1):
            return
        # two nets can clean up to the same name, and sharing it would short them
        if name in taken:
            name = f"{name}_n{bit}"
        names[bit] = name
        taken.add(name)

    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            claim(bit, port_bit_name(name, index, len(port["bits"])))
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            clean = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))
            claim(bit, port_bit_name(clean, index, len(net["bits"])))
    return names


def port_bit_name(name, index, width):
    return name if width == 1 else f"{name}{index}"


def node(bit, names):
    if bit in ("0", 0):
        return "vss"
    if bit in ("1", 1):
        return "vdd"
    if bit in ("x", "z"):
        raise SystemExit(f"logic_to_spice: undriven constant {bit!r} in the netlist")
    return names[bit]


def convert(json_path, kit_spice, top, rtl_path):
    design = json.loads(Path(json_path).read_text())
    if top not in design["modules"]:
        raise SystemExit(f"logic_to_spice: no module {top} in {json_path}")
    module = design["modules"][top]
    orders = kit_pin_orders(kit_spice)
    names = net_names(module)

    # list ports in declared order, each bit its own pin, most significant first
    order = declared_order(rtl_path)
    if sorted(order) != sorted(module["ports"]):
        raise SystemExit(f"logic_to_spice: ports of {rtl_path} and {json_path} differ")
    pins = []
    for name in order:
        port = module["ports"][name]
        bits = port["bits"]
        for index in reversed(range(len(bits))):
            pins.append(port_bit_name(name, index, len(bits)))
    lines = [f"* {top} mapped to sky130_fd_sc_hd, written by scripts/logic_to_spice.py", f".subckt {top} " + " ".join(pins) + " vdd vss"]

    # keep the port names where a port drives another port directly
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            pin = port_bit_name(name, index, len(port["bits"]))
            if names.get(bit) != pin and port["direction"] == "output":
                lines.append(f"rtie_{pin} {node(bit, names)} {pin} 1")

    # place each cell with the kit's pin order
    for count, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            raise SystemExit(f"logic_to_spice: {kind} is not a kit cell")
        nodes = []
        for pin in orders[kind]:
            if pin in ("VGND", "VNB"):
                nodes.append("vss")
            elif pin in ("VPWR", "VPB"):
                nodes.append("vdd")
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise SystemExit(f"logic_to_spice: {kind}.{pin} is {len(bits)} bits wide")
                nodes.append(node(bits[0], names))
            else:
                nodes.append(f"nc_{count}_{pin.lower()}")
        lines.append(f"x{count} " + " ".join(nodes) + f" {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json_path")
    parser.add_argument("kit_spice")
    parser.add_argument("rtl_path", help="RTL file of the top, for its port order")
    parser.add_argument("output")
    parser.add_argument("--top", default="begonia_logic")
    args = parser.parse_args()
    print(f"logic_to_spice: {args.json_path} -> {args.output}")
    Path(args.output).write_text(convert(args.json_path, args.kit_spice, args.top, args.rtl_path))


if __name__ == "__main__":
    sys.exit(main())
