#!/usr/bin/env python3
"""Macro wiring of the logic's inputs."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "spice" / "begonia_macro.sp"
LOGIC_RTL = ROOT / "rtl" / "begonia_logic.sv"
SUPPLIES = ("vdd", "vss", "0")
PORT = re.compile(r"^\s*(input|output)\s+(?:logic\s+)?(?:signed\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)", re.MULTILINE)


class BenchError(Exception):
    """A netlist that the bench cannot read."""


def logic_pins(rtl_text):
    """Pins of the logic's subcircuit in order, as (name, direction), supplies last."""
    pins = []
    for direction, high, low, name in PORT.findall(rtl_text):
        if not high:
            pins.append((name, direction))
            continue
        if int(low) != 0:
            raise BenchError(f"port {name} does not end at bit 0")
        pins.extend((f"{name}{bit}", direction) for bit in range(int(high), -1, -1))
    if not pins:
        raise BenchError("the logic's RTL declares no ports")
    return pins + [("vdd", "supply"), ("vss", "supply")]


def statements(spice_text):
    """SPICE lines with their continuations joined, comments dropped."""
    lines = []
    for raw in spice_text.splitlines():
        line = raw.split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines]


def macro_wiring(spice_text, cell):
    """Ports of a subcircuit and its instances, as (name, model, nets)."""
    ports = None
    instances = []
    for tokens in statements(spice_text):
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            if ports is not None:
                raise BenchError(f"{cell} is defined twice")
            ports = tokens[2:]
        elif keyword == ".ends":
            if ports is not None:
                return ports, instances
        elif ports is not None and keyword.startswith("x"):
            instances.append((tokens[0], tokens[-1], tokens[1:-1]))
    raise BenchError(f"no whole definition of {cell}")


def unreached_inputs(pins, ports, instances, logic_model):
    """Inputs of the logic that reach no port and no other block, by pin name and cause."""
    logic = [instance for instance in instances if instance[1] == logic_model]
    if len(logic) != 1:
        raise BenchError(f"the macro holds {len(logic)} instances of {logic_model}")
    _, _, nets = logic[0]
    if len(nets) != len(pins):
        raise BenchError(f"the {logic_model} instance has {len(nets)} pins against {len(pins)} of its RTL")
    other_nets = {net for name, model, connections in instances if model != logic_model for net in connections}
    unreached = []
    for (pin, direction), net in zip(pins, nets):
        if direction != "input":
            continue
        if net.lower() in SUPPLIES:
            unreached.append((pin, f"tied to {net}"))
        elif net not in ports and net not in other_nets:
            unreached.append((pin, f"on {net}, which reaches no port or block"))
    return unreached


def main():
    print(f"wiring: reading {MACRO.relative_to(ROOT)} against {LOGIC_RTL.relative_to(ROOT)}", flush=True)
    try:
        pins = logic_pins(LOGIC_RTL.read_text())
        ports, instances = macro_wiring(MACRO.read_text(), "begonia_macro")
        unreached = unreached_inputs(pins, ports, instances, "begonia_logic")
    except (OSError, BenchError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    inputs = sum(1 for _, direction in pins if direction == "input")
    for pin, cause in unreached:
        print(f"wiring: logic input {pin} {cause}")
    print(f"wiring: {inputs} logic inputs, {len(unreached)} reach no macro port or block")
    print(f"logic_inputs = {inputs}")
    print(f"logic_inputs_unreached = {len(unreached)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
