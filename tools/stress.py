#!/usr/bin/env python3
"""Judge the device voltages of the hll_boot drivers and both banks in the stress bench, and read each
hll_boot's boost capacitor top plate after its turn-offs.

Usage: stress.py SCHEDULE [NETLIST ...]

stress.dat is read from $SIGNOFF_DIR, or the current folder. SCHEDULE holds start_ns and then the code
registered at each updating edge from there on. The devices come from the macro instance in the NETLIST
files (default blocks/hairlineladder.sp and benches/hll_fixture.sp). Figures go to stdout as
"name = number" and the device behind each to stderr. When the measurement can't be made, the reason
goes to stderr, no figure is printed and the exit status is 1.
"""
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from sampling import READ_DELAY, MeasurementError, Waveform, crossings, clock_rails, read_schedule, updating_edges

PROJECT = Path(__file__).resolve().parents[1]
NETLISTS = ("blocks/hairlineladder.sp", "benches/hll_fixture.sp")
MACRO = "hairlineladder"
JUDGED_CELLS = ("hll_boot", "hll_bank_p", "hll_bank_n")
MOSFET = re.compile(r"sky130_fd_pr__([np])fet_\w+")
TERMINALS = ("d", "g", "s", "b")
GROUND = "0"
LIMIT = 1.98

# time over the limit is counted from 10 mV above it, so millivolts of supply ringing on an idle
# driver do not read as overstress
OVER_LEVEL = LIMIT + 0.01

# a channel counts as off while both Vgs and Vgd stay below a fixed 0.3 V in the sense of its type,
# whatever the threshold of the device at the corner
OFF_LEVEL = 0.3

# steady figures are rounded to 1 mV, about what ngspice's default reltol resolves at these voltages.
# Finer digits would judge the tens of microvolts that a recharging pfet with its well on its drain
# puts across its source junction, and the supply ringing microvolts above 1.98 V at ff_hot.
STEADY_DIGITS = 3

# top plate after a turn-off is watched until the next turn-on, or this long at most
TURN_OFF_WINDOW = 1.0e-9

Device = namedtuple("Device", "path kind cell nets")
Subckt = namedtuple("Subckt", "ports instances")
Driver = namedtuple("Driver", "path enb top")


# netlist

def cards(path, seen=None):
    """Cards of a SPICE file and its includes, in lower case, comments dropped and continuations joined."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"can't read netlist {path}: {error}") from None

    joined = []
    for line in text.lower().splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasurementError(f"{path}: continuation line before any card")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    result = []
    for card in joined:
        tokens = card.split()
        if tokens[0] == ".include":
            name = card.split(None, 1)[1].strip().strip("'\"")
            result += cards(path.parent / name, seen)
        else:
            result.append(tokens)
    return result


def positional(tokens):
    return [token for token in tokens if "=" not in token]


def library(paths):
    """Subcircuits of the netlist files, and the instance cards outside every subcircuit."""
    subckts, top, current = {}, [], None
    for path in paths:
        for tokens in cards(path):
            if tokens[0] == ".subckt":
                if current is not None:
                    raise MeasurementError(f"{path}: .subckt {tokens[1]} inside .subckt")
                current = Subckt(positional(tokens[2:]), [])
                subckts[tokens[1]] = current
            elif tokens[0] == ".ends":
                current = None
            elif tokens[0][0] in "xm":
                if tokens[0][0] == "m":
                    raise MeasurementError(f"{path}: bare MOSFET card {tokens[0]}, only kit subcircuits are read")
                nodes = positional(tokens)
                (top if current is None else current.instances).append((nodes[0], nodes[1:-1], nodes[-1]))
    return subckts, top


def flatten(paths):
    """Every MOSFET of the judged cells inside the macro, with the simulator's names of its terminal nets, and
    the nets on the ports of every instance of a judged cell, by instance path."""
    subckts, top = library(paths)
    macros = [instance for instance in top if instance[2] == MACRO]
    if len(macros) != 1:
        raise MeasurementError(f"expected one instance of {MACRO} outside every subcircuit, found {len(macros)}")
    found, placed = [], {}

    def descend(cell, path, nets, judged):
        for name, nodes, model in subckts[cell].instances:
            mapped = [nets.get(node, f"{path}.{node}") for node in nodes]
            inner = f"{path}.{name}"
            if model in subckts:
                ports = subckts[model].ports
                if len(ports) != len(mapped):
                    raise MeasurementError(f"{inner}: {len(mapped)} nodes for the {len(ports)} ports of {model}")
                if model in JUDGED_CELLS:
                    placed[inner] = (model, dict(zip(ports, mapped)))
                descend(model, inner, dict(zip(ports, mapped)), model if model in JUDGED_CELLS else judged)
            elif judged and MOSFET.fullmatch(model):
                if len(mapped) != len(TERMINALS):
                    raise MeasurementError(f"{inner}: {model} needs drain, gate, source and body")
                found.append(Device(inner, MOSFET.fullmatch(model).group(1), judged, dict(zip(TERMINALS, mapped))))

    name, nodes, model = macros[0]
    if MACRO not in subckts:
        raise MeasurementError(f"no .subckt {MACRO} in {', '.join(str(path) for path in paths)}")
    ports = subckts[MACRO].ports
    if len(ports) != len(nodes):
        raise MeasurementError(f"{name}: {len(nodes)} nodes for the {len(ports)} ports of {MACRO}")
    descend(MACRO, name, dict(zip(ports, nodes)), None)
    if not found:
        raise MeasurementError(f"no MOSFET of {', '.join(JUDGED_CELLS)} inside {name}")
    return found, placed


def devices(paths):
    return flatten(paths)[0]


def drivers(judged, placed):
    """enb and top plate nets of every hll_boot that holds a judged device."""
    found = []
    for path, (cell, ports) in placed.items():
        if cell != "hll_boot" or not any(device.cell == cell and device.path.startswith(f"{path}.")
                                         for device in judged):
            continue
        if "enb" not in ports:
            raise MeasurementError(f"{path}: hll_boot has no port enb among {', '.join(ports)}")
        found.append(Driver(path, ports["enb"], ports.get("top", f"{path}.top")))
    if not found:
        raise MeasurementError("no hll_boot among the judged devices")
    return found


def nets(judged):
    return sorted({net for device in judged for net in device.nets.values()} - {GROUND})


def column(net):
    return f"v({net})"


# measurement

def time_above(time, values, level):
    """Time that a piecewise-linear trace has spent above level, at every sample."""
    first, second = values[:-1], values[1:]
    step = np.diff(time)
    with np.errstate(divide="ignore", invalid="ignore"):
        crossing = np.where(first > level, (first - level) / (first - second), (second - level) / (second - first))
    fraction = np.where((first > level) & (second > level), 1.0,
                        np.where((first > level) | (second > level), crossing, 0.0))
    return np.concatenate([[0.0], np.cumsum(fraction * step)])


def per_window(time, cumulative, bounds):
    """Time above counted in each window between consecutive bounds."""
    return np.diff(np.interp(bounds, time, cumulative))


def release(wave, start):
    low, high = clock_rails(wave)
    releases = crossings(wave.time, wave.trace("v(pd)"), (low + high) / 2, rising=False)
    releases = releases[releases < start]
    if not releases.size:
        raise MeasurementError("pd is not released before the first code")
    return releases[0]


def stress_figures(wave, judged, start, codes):
    edges = updating_edges(wave)
    edges = edges[edges > start]
    if len(edges) < len(codes):
        raise MeasurementError(f"waveform holds {len(edges)} updating edges after the start, {len(codes)} needed")
    instants = edges[:len(codes)] + READ_DELAY

    after = wave.time >= release(wave, start)
    time = wave.time[after]

    # one window for each turn-on, from each updating edge to the next
    bounds = np.concatenate([[time[0]], updating_edges(wave), [time[-1]]])
    bounds = np.unique(np.clip(bounds, time[0], time[-1]))

    # every net once, at the steady instants and over the transient after release
    steady, trace = {GROUND: np.zeros(len(instants))}, {GROUND: np.zeros(len(time))}
    for net in nets(judged):
        steady[net] = wave.at(column(net), instants)
        trace[net] = wave.trace(column(net))[after]

    def pairs(values, device):
        drain, gate, source = (values[device.nets[terminal]] for terminal in "dgs")
        return {"vgs": gate - source, "vgd": gate - drain, "vds": drain - source}

    worst = {"steady": (-1.0,), "junction": (-np.inf,), "peak": (-1.0,), "over": (-1.0,),
             "junction_peak": (-np.inf,)}
    for device in judged:
        sign = 1.0 if device.kind == "n" else -1.0
        body = steady[device.nets["b"]]

        # steady instants, gate to bulk only while the channel is off
        values = pairs(steady, device)
        off = (sign * values["vgs"] < OFF_LEVEL) & (sign * values["vgd"] < OFF_LEVEL)
        values["vgb"] = np.where(off, steady[device.nets["g"]] - body, 0.0)
        for pair, value in values.items():
            index = int(np.argmax(np.abs(value)))
            if abs(value[index]) > worst["steady"][0]:
                worst["steady"] = (abs(value[index]), device.path, pair, index)

        # source and drain junctions, forward when an nfet's body or a pfet's n-well is on the wrong side
        for terminal in "sd":
            forward = sign * (body - steady[device.nets[terminal]])
            index = int(np.argmax(forward))
            if forward[index] > worst["junction"][0]:
                worst["junction"] = (forward[index], device.path, f"{terminal}b", index)

        # whole transient after release
        over = {}
        for pair, value in pairs(trace, device).items():
            index = int(np.argmax(np.abs(value)))
            if abs(value[index]) > worst["peak"][0]:
                worst["peak"] = (abs(value[index]), device.path, pair, time[index])
            over[pair] = per_window(time, time_above(time, np.abs(value), OVER_LEVEL), bounds)
        for pair, counted in over.items():
            window = int(np.argmax(counted))
            if counted[window] > worst["over"][0]:
                worst["over"] = (counted[window], device.path, pair, bounds[window])

        for terminal in "sd":
            forward = sign * (trace[device.nets["b"]] - trace[device.nets[terminal]])
            index = int(np.argmax(forward))
            if forward[index] > worst["junction_peak"][0]:
                worst["junction_peak"] = (forward[index], device.path, f"{terminal}b", time[index])

    junction = round(max(float(worst["junction"][0]), 0.0), STEADY_DIGITS)
    figures = {
        "vmax_steady_v": round(float(worst["steady"][0]), STEADY_DIGITS),
        "junction_fwd_v": junction if junction > 0 else 0.0,
        "vpeak_v": float(worst["peak"][0]),
        "junction_peak_v": max(float(worst["junction_peak"][0]), 0.0),
        "t_over_ps": worst["over"][0] * 1e12,
    }

    counts = []
    for cell in JUDGED_CELLS:
        members = [device.path for device in judged if device.cell == cell]
        counts.append(f"{len(members)} in {len({path.rsplit('.', 1)[0] for path in members})} {cell}")
    notes = [f"judged {len(judged)} devices: {', '.join(counts)}, off below {OFF_LEVEL} V of drive"]
    value, path, pair, index = worst["steady"]
    notes.append(f"vmax_steady_v from {path} {pair}, {value:.7f} V at {instants[index] * 1e9:.3f} ns "
                 f"(code {codes[index]})")
    value, path, pair, index = worst["junction"]
    notes.append(f"junction_fwd_v from {path} {pair}, {value * 1e3:.4f} mV at {instants[index] * 1e9:.3f} ns "
                 f"(code {codes[index]})")
    value, path, pair, instant = worst["peak"]
    notes.append(f"vpeak_v from {path} {pair}, {value:.4f} V at {instant * 1e9:.3f} ns")
    value, path, pair, instant = worst["junction_peak"]
    if value > 0:
        notes.append(f"junction_peak_v from {path} {pair}, {value:.4f} V at {instant * 1e9:.3f} ns")
    else:
        notes.append("junction_peak_v: every source and drain junction reverse-biased after release")
    length, path, pair, begin = worst["over"]
    if length > 0:
        notes.append(f"t_over_ps from {path} {pair}, {length * 1e12:.1f} ps above {OVER_LEVEL:.2f} V in the "
                     f"turn-on from {begin * 1e9:.3f} ns")
    else:
        notes.append(f"t_over_ps: no terminal pair above {OVER_LEVEL:.2f} V after release")
    return figures, notes


def driver_figures(wave, found, start):
    """Lowest top plate of any hll_boot after each of its turn-offs after release."""
    if not found:
        raise MeasurementError("no hll_boot among the judged devices")
    begin = release(wave, start)
    after = wave.time >= begin
    time = wave.time[after]
    vdda = wave.trace("v(vdda)")

    lowest = (np.inf,)
    for driver in found:
        # turn-ons and turn-offs from enb
        enb, top = (wave.trace(column(net)) for net in (driver.enb, driver.top))
        ons = crossings(wave.time, enb - vdda / 2, 0.0, rising=False)
        offs = crossings(wave.time, enb - vdda / 2, 0.0)
        ons, offs = ons[ons > begin], offs[offs > begin]

        # top plate from each turn-off to the next turn-on, at most TURN_OFF_WINDOW
        for off in offs:
            following = ons[ons > off]
            end = min(following[0] if following.size else time[-1], off + TURN_OFF_WINDOW, time[-1])
            inside = (time > off) & (time < end)
            window = np.concatenate([[off], time[inside], [end]])
            values = np.interp(window, wave.time, top)
            index = int(np.argmin(values))
            if values[index] < lowest[0]:
                lowest = (values[index], driver.path, window[index], off)

    if not np.isfinite(lowest[0]):
        raise MeasurementError(f"no hll_boot of {len(found)} turns off after release")
    figures = {"top_off_v": float(lowest[0])}

    value, path, instant, off = lowest
    notes = [f"top_off_v from {path}, {value:.4f} V at {instant * 1e9:.3f} ns, in its turn-off from "
             f"{off * 1e9:.3f} ns"]
    return figures, notes


def measure(folder, schedule, netlists):
    judged, placed = flatten(netlists)
    wave = Waveform(folder / "stress.dat")
    start, codes, passes = read_schedule(schedule)
    if passes:
        raise MeasurementError("the stress schedule has pass steps, which it does not take")
    figures, notes = stress_figures(wave, judged, start, codes)
    more, more_notes = driver_figures(wave, drivers(judged, placed), start)
    return {**figures, **more}, notes + more_notes


def main(argv):
    if len(argv) < 2:
        print("usage: stress.py SCHEDULE [NETLIST ...]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlists = [Path(name) for name in argv[2:]] or [PROJECT / name for name in NETLISTS]
    try:
        figures, notes = measure(folder, Path(argv[1]), netlists)
    except MeasurementError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
