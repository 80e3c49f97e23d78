#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spice_netlist.py  Yosys JSON netlist to a SPICE subcircuit
# ----------------------------------------------------------------------------

import argparse
import json
import os
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANT_NETS = {"0": "vss", "1": "vdd"}
WIRE_FF = 2
WIRE_FF_PER_PIN = 1


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------- readers ---

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None


def cell_pin_order(spice_text):
    """Map every .subckt name in a SPICE library to its pin list."""
    pins = {}
    for line in spice_text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError("no .subckt found in the cell library")
    return pins


def top_module(netlist):
    """Return the name and body of the one top module of a Yosys netlist."""
    try:
        modules = netlist["modules"]
        tops = [name for name, body in modules.items()
                if int(body.get("attributes", {}).get("top", "0"), 2)]
    except (KeyError, TypeError, AttributeError, ValueError):
        raise NetlistError("not a Yosys JSON netlist") from None
    if len(tops) != 1:
        raise NetlistError(f"expected one top module, found {len(tops)}")
    return tops[0], modules[tops[0]]


# --------------------------------------------------------------- netlister ---

def port_nets(ports):
    """Name every port bit (ramp[3] becomes ramp3) in declaration order."""
    names = []
    nets = {}
    for name, port in ports.items():
        bits = port["bits"]
        for i, bit in enumerate(bits):
            index = port.get("offset", 0) + (len(bits) - 1 - i if port.get("upto") else i)
            net = name if len(bits) == 1 else f"{name}{index}"
            if net in SUPPLY_PINS.values():
                raise NetlistError(f"port {net} clashes with a supply name")
            if not isinstance(bit, int):
                raise NetlistError(f"port {net} is tied to constant {bit!r}")
            if bit in nets:
                raise NetlistError(f"ports {nets[bit]} and {net} share one net")
            nets[bit] = net
            names.append(net)
    return names, nets


def subcircuit(name, module, cell_pins):
    """SPICE lines of one flat gate-level module, pins in the library's order."""
    try:
        ports, nets = port_nets(module["ports"])
        cells = module["cells"].items()
    except (KeyError, TypeError, AttributeError):
        raise NetlistError(f"module {name} has no ports or cells") from None

    lines = [f".subckt {name} {' '.join(ports)} vdd vss"]
    pin_count = {}
    for number, (instance, cell) in enumerate(cells, start=1):
        kind = cell.get("type")
        if kind not in cell_pins:
            raise NetlistError(f"cell {instance}: unknown cell type {kind}")
        connections = cell.get("connections", {})
        stray = set(connections) - set(cell_pins[kind])
        if stray:
            raise NetlistError(f"cell {instance} ({kind}): no pin {', '.join(sorted(stray))}")

        pins = []
        for pin in cell_pins[kind]:
            bits = connections.get(pin)
            if pin in SUPPLY_PINS:
                pins.append(SUPPLY_PINS[pin])
            elif not bits or len(bits) != 1 or bits[0] in ("x", "z"):
                raise NetlistError(f"cell {instance} ({kind}): pin {pin} is unconnected")
            elif bits[0] in CONSTANT_NETS:
                pins.append(CONSTANT_NETS[bits[0]])
            elif isinstance(bits[0], int):
                pins.append(nets.get(bits[0], f"n{bits[0]}"))
            else:
                raise NetlistError(f"cell {instance} ({kind}): pin {pin} has bit {bits[0]!r}")
        lines.append(f"X{number} {' '.join(pins)} {kind}")
        for pin, net in zip(cell_pins[kind], pins):
            if pin not in SUPPLY_PINS and net not in SUPPLY_PINS.values():
                pin_count[net] = pin_count.get(net, 0) + 1

    # Wire-load estimate of every signal net until the logic is placed: the
    # kit's cell netlists carry no junction areas, so this also stands in for
    # the drain capacitance of the driver.
    for number, net in enumerate(sorted(pin_count), start=1):
        lines.append(f"CW{number} {net} vss {WIRE_FF + WIRE_FF_PER_PIN * pin_count[net]}f")

    lines.append(f".ends {name}")
    return lines


# -------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a SPICE subcircuit from a Yosys JSON netlist.")
    parser.add_argument("netlist", nargs="?", default="build/control/pump_control.json")
    parser.add_argument("-o", "--output", default="build/control/pump_control.spice")
    parser.add_argument("--cells", default=str(CELL_SPICE))
    args = parser.parse_args(argv)

    try:
        try:
            netlist = json.loads(read_text(args.netlist))
        except json.JSONDecodeError as error:
            raise NetlistError(f"{args.netlist} is not valid JSON: {error}") from None
        name, module = top_module(netlist)
        cell_pins = cell_pin_order(read_text(args.cells))
        body = subcircuit(name, module, cell_pins)
    except NetlistError as error:
        sys.exit(f"spice_netlist: error: {error}")

    source = module.get("attributes", {}).get("src", "").split(":")[0]
    origin = f"{args.netlist} ({source})" if source else args.netlist
    header = f"* generated by scripts/spice_netlist.py from {origin}, do not edit"
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join([header, *body]) + "\n")
    print(f"{output}: {len(body) - 2} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
