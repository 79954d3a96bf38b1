#!/usr/bin/env python3
"""Write the synthesised hll_ctrl as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import json
import os
import re
import sys

TOP = "hll_ctrl"
CLOCK = "clk"
CLOCK_ROOT = "sky130_fd_sc_hd__clkbuf_8"
PORT_BUFFER = "sky130_fd_sc_hd__buf_2"
SUPPLY = {"VGND": "vss", "VNB": "vss", "VPWR": "vddd", "VPB": "vddd"}
PORT_ORDER = ["clk", "pd", "code3", "code2", "code1", "code0"] + [f"sel{k}" for k in range(16)] + ["str_en", "clamp", "ready", "vddd", "vss"]

# wire estimates until a routed netlist exists
WIRE_OUTPUT_F = 10e-15
WIRE_CLOCK_F = 15e-15
WIRE_NET_F = 2e-15


def kit_pins(path):
    pins = {}
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def port_net(name, index, width):
    return name if width == 1 else f"{name}{index}"


def convert(netlist, pins):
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

    # internal nets, by their RTL name where Yosys kept one
    for name, entry in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(entry["bits"]):
            if isinstance(bit, int) and bit not in names:
                clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
                names[bit] = f"n_{clean}{index if len(entry['bits']) > 1 else ''}" if not entry.get("hide_name") else f"n{bit}"

    def net(bit):
        if not isinstance(bit, int):
            raise SystemExit(f"constant {bit!r} on a cell pin; map constants to cells before writing SPICE")
        return names[bit]

    # cells
    clock_bit = module["ports"][CLOCK]["bits"][0]
    flops = 0
    sinks = {}
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"{kind} is not a cell of the kit")
        connections = {}
        for pin in pins[kind]:
            if pin in SUPPLY:
                connections[pin] = SUPPLY[pin]
                continue
            if pin not in cell["connections"]:
                raise SystemExit(f"{name}: pin {pin} of {kind} is unconnected")
            bits = cell["connections"][pin]
            if len(bits) != 1:
                raise SystemExit(f"{name}: pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if cell["port_directions"].get(pin) == "output":
                if bit in drivers:
                    raise SystemExit(f"net {net(bit)} has two drivers")
                drivers[bit] = name
            else:
                sinks[bit] = sinks.get(bit, 0) + 1
            if bit == clock_bit:
                if pin != "CLK":
                    raise SystemExit(f"{name}: clk reaches pin {pin}, not a flop clock")
                flops += 1
                connections[pin] = "clk_root"
            else:
                connections[pin] = net(bit)
        lines.append(f"x{index} " + " ".join(connections[pin] for pin in pins[kind]) + f" {kind}")
    if flops == 0:
        raise SystemExit("no flop is clocked by clk")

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

    # clock root
    root = {"A": CLOCK, "X": "clk_root"}
    lines.append("xclkroot " + " ".join(root.get(pin, SUPPLY.get(pin)) for pin in pins[CLOCK_ROOT]) + f" {CLOCK_ROOT}")

    # wire estimates
    outputs = {port_net(name, index, len(port["bits"])) for name, port in module["ports"].items() if port["direction"] == "output" for index in range(len(port["bits"]))}
    internal = sorted({names[bit] for bit in drivers if names[bit] not in outputs})
    loads = [("clk_root", WIRE_CLOCK_F)] + [(name, WIRE_OUTPUT_F) for name in sorted(outputs)] + [(name, WIRE_NET_F) for name in internal]
    for number, (node, value) in enumerate(loads):
        lines.append(f"cwire{number} {node} vss {value * 1e15:g}f")

    return lines, flops, len(buffers)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys JSON netlist of hll_ctrl")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args()

    pins = kit_pins(args.kit)
    if not pins:
        sys.exit(f"no .subckt lines in {args.kit}")
    with open(args.netlist) as handle:
        netlist = json.load(handle)
    lines, flops, buffers = convert(netlist, pins)

    with open(args.output, "w") as handle:
        handle.write(f"* generated by tools/netlist_spice.py from the Yosys netlist {os.path.basename(args.netlist)}, do not edit\n")
        handle.write("* wire capacitors are estimates until the routed netlist replaces this file\n\n")
        handle.write(f".subckt {TOP} " + " ".join(PORT_ORDER) + "\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {TOP}\n")
    print(f"{args.output}: {len(lines)} lines, {flops} flops on the clock root, {buffers} port buffers")


if __name__ == "__main__":
    main()
