#!/usr/bin/env python3
"""Write the routed hll_ctrl as a SPICE subcircuit of sky130_fd_sc_hd cells, with its wiring capacitance."""

import argparse
import json
import os
import re
import sys

TOP = "hll_ctrl"
CLOCK = "clk"
PORT_BUFFER = "sky130_fd_sc_hd__buf_2"
SUPPLY = {"VGND": "vss", "VNB": "vss", "VPWR": "vddd", "VPB": "vddd"}
PORT_ORDER = ["clk", "pd", "code3", "code2", "code1", "code0"] + [f"sel{k}" for k in range(16)] + ["str_en", "clamp", "ready", "vddd", "vss"]


def kit_pins(path):
    pins = {}
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def spef_capacitance(text):
    """Total capacitance of each net in farads, by its Verilog name"""
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF|NF)\s*$", text, re.M)
    if not units:
        raise SystemExit("SPEF: no *C_UNIT line")
    scale = float(units.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}[units.group(2)]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*D_NET", 1)[0], re.M))
    nets = re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if not nets:
        raise SystemExit("SPEF: no *D_NET lines")
    capacitance = {}
    for name, value in nets:
        name = names.get(name, name).replace("\\", "")
        capacitance[name] = float(value) * scale
    return capacitance


def port_net(name, index, width):
    return name if width == 1 else f"{name}{index}"


def verilog_name(name, entry, index):
    if len(entry["bits"]) == 1 and "offset" not in entry:
        return name
    return f"{name}[{index + entry.get('offset', 0)}]"


def convert(netlist, pins, wiring):
    module = netlist["modules"][TOP]
    names = {}
    drivers = {}
    lines = []

    # port nets
    port_bits = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            net = port_net(name, index, len(port["bits"]))
            port_bits.setdefault(bit, []).append((net, port["direction"]))
    for bit, entries in port_bits.items():
        names[bit] = entries[0][0]
    missing = set(PORT_ORDER) - {"vddd", "vss"} - {net for entries in port_bits.values() for net, _ in entries}
    if missing:
        raise SystemExit(f"ports missing from the netlist: {sorted(missing)}")

    # internal nets, by their netlist name
    verilog = {}
    for name, entry in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(entry["bits"]):
            if not isinstance(bit, int):
                continue
            verilog.setdefault(verilog_name(name, entry, index), bit)
            if bit not in names:
                clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
                names[bit] = f"n_{clean}{index if len(entry['bits']) > 1 else ''}" if not entry.get("hide_name") else f"n{bit}"

    def net(bit):
        if not isinstance(bit, int):
            raise SystemExit(f"constant {bit!r} on a cell pin; map constants to cells before writing SPICE")
        return names[bit]

    # cells
    # tap, fill and decap cells have supply pins alone and no part in the function
    clock_bit = module["ports"][CLOCK]["bits"][0]
    flops = 0
    physical = 0
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"{kind} is not a cell of the kit")
        if all(pin in SUPPLY for pin in pins[kind]):
            physical += 1
            continue
        connections = {}
        for pin in pins[kind]:
            if pin in SUPPLY:
                connections[pin] = SUPPLY[pin]
                continue
            if pin not in cell["connections"]:
                # the clock tree's dummy loads leave their outputs open
                if netlist["modules"].get(kind, {}).get("ports", {}).get(pin, {}).get("direction") != "output":
                    raise SystemExit(f"{name}: pin {pin} of {kind} is unconnected")
                connections[pin] = f"n_open_{index}"
                continue
            bits = cell["connections"][pin]
            if len(bits) != 1:
                raise SystemExit(f"{name}: pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if cell["port_directions"].get(pin) == "output":
                if bit in drivers:
                    raise SystemExit(f"net {net(bit)} has two drivers")
                drivers[bit] = name
            connections[pin] = net(bit)
        if "CLK" in pins[kind]:
            flops += 1
        lines.append(f"x{index} " + " ".join(connections[pin] for pin in pins[kind]) + f" {kind}")
    if not any(clock_bit in cell["connections"].get(pin, []) for cell in module["cells"].values() for pin in cell["connections"]):
        raise SystemExit("clk reaches no cell")
    if flops == 0:
        raise SystemExit("no flop in the netlist")

    # every output port leaves a cell of its own
    buffers = []
    for bit, entries in port_bits.items():
        inputs = [name for name, direction in entries if direction == "input"]
        outputs = [name for name, direction in entries if direction == "output"]
        if outputs and not inputs and bit not in drivers:
            raise SystemExit(f"output {outputs[0]} has no driver")
        for target in outputs if inputs else outputs[1:]:
            buffers.append((names[bit], target))
    for number, (source, target) in enumerate(buffers):
        ends = {"A": source, "X": target}
        lines.append(f"xportbuf{number} " + " ".join(ends.get(pin, SUPPLY.get(pin)) for pin in pins[PORT_BUFFER]) + f" {PORT_BUFFER}")

    # extracted wiring, each net's total to vss
    for number, (name, value) in enumerate(sorted(wiring.items())):
        if name not in verilog:
            raise SystemExit(f"SPEF net {name} is not in the netlist")
        lines.append(f"cwire{number} {net(verilog[name])} vss {value * 1e15:.4g}f")

    return lines, flops, len(buffers), physical


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys JSON of the routed hll_ctrl")
    parser.add_argument("spef", help="wiring extracted from the routed layout")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args()

    pins = kit_pins(args.kit)
    if not pins:
        sys.exit(f"no .subckt lines in {args.kit}")
    with open(args.netlist) as handle:
        netlist = json.load(handle)
    with open(args.spef) as handle:
        wiring = spef_capacitance(handle.read())
    lines, flops, buffers, physical = convert(netlist, pins, wiring)

    with open(args.output, "w") as handle:
        handle.write(f"* generated by tools/netlist_spice.py from {os.path.basename(args.netlist)} and "
                     f"{os.path.basename(args.spef)}, do not edit\n")
        handle.write("* each net's extracted capacitance, coupling included, is lumped to vss\n\n")
        handle.write(f".subckt {TOP} " + " ".join(PORT_ORDER) + "\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {TOP}\n")
    print(f"{args.output}: {len(lines)} lines, {flops} flops, {buffers} port buffers, {len(wiring)} wired nets, "
          f"{physical} physical cells left out")


if __name__ == "__main__":
    main()
