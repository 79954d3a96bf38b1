#!/usr/bin/env python3
"""Read the DAC output at the sampling instant of the next stage.

Usage: sampling.py BENCH [SCHEDULE]

BENCH is settle, switches, levels, random, hold, wake or noise. The waveform (BENCH.dat) and
the noise files are read from $SIGNOFF_DIR, or the current folder. SCHEDULE is the
code list of settle, levels, random and hold (default $SIGNOFF_DIR/BENCH.codes): a
start_ns line, then one code a line. In settle a code followed by "pass" is held for one
period and not measured, a step that only takes the output back to an end.
Figures go to stdout as "name = number". When the measurement can't be made, the
reason goes to stderr, no figure is printed and the exit status is 1.
"""
import os
import sys
from pathlib import Path

import numpy as np

READ_DELAY = 4.0e-9
STRETCH_DELAY = 3.0e-9
DRIVE_TOLERANCE = 0.07
GATE_ON = 0.5
LOAD_GATES = {"v(xloadp.gate)": "v(outp)", "v(xloadn.gate)": "v(outn)"}
HOLD_DRIVES = ("drivep", "driven")
# enable, boost capacitor top plate and drive of each selected bootstrapped switch in hold
HOLD_SWITCHES = (("enp", "topp", "drivep"), ("enn", "topn", "driven"))
REOPEN_LIMIT = 0.10
RECHARGE_LIMIT = 0.05
SETTLED_LIMIT = 0.02e-3
READY_LIMIT = 40e-9
STEP_RANGE = (0.100, 0.130)
RAIL_LIMIT = 0.05
BALANCE_LIMIT = 1e-3
FORCING_LIMIT = 0.01
LEVELS_HOLD = 1
SETTLE_HOLD = 3
RANDOM_SKIP = 2
# every switch of a bank, the clamp of its output among them, as its nfet's drive (_n) and its pfet's gate (_p)
SWITCHES = [str(code) for code in range(16)] + ["clamp"]


class MeasurementError(Exception):
    pass


class Waveform:
    def __init__(self, path):
        try:
            lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        except (OSError, UnicodeDecodeError) as error:
            raise MeasurementError(f"can't read {path}: {error}") from None
        if not lines or lines[0][0] != "time":
            raise MeasurementError(f"{path}: the first line must name the vectors, time first")
        names, rows = lines[0], lines[1:]
        if len(rows) < 2:
            raise MeasurementError(f"{path}: fewer than two time points")
        for number, row in enumerate(rows, start=2):
            if len(row) != len(names):
                raise MeasurementError(f"{path} line {number}: {len(row)} fields for {len(names)} vectors")
        try:
            data = np.array(rows, dtype=float)
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from None
        if not np.all(np.isfinite(data)):
            raise MeasurementError(f"{path}: a value is NaN or infinite")
        if np.any(np.diff(data[:, 0]) <= 0):
            raise MeasurementError(f"{path}: time does not increase")

        self.path = path
        self.time = data[:, 0]
        self.columns = dict(zip(names[1:], data[:, 1:].T))

    def trace(self, name):
        if name not in self.columns:
            raise MeasurementError(f"{self.path}: no column {name}")
        return self.columns[name]

    def at(self, name, instants):
        instants = np.asarray(instants, dtype=float)
        if instants.size and instants.max() > self.time[-1]:
            raise MeasurementError(
                f"waveform ends at {self.time[-1] * 1e9:.3f} ns, "
                f"before the read instant at {instants.max() * 1e9:.3f} ns")
        return np.interp(instants, self.time, self.trace(name))


def crossings(time, values, level, rising=True):
    if not rising:
        values, level = -values, -level
    below = values < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rails(values):
    """Low and high levels of a logic trace, by median, so that edge overshoot does not move them."""
    middle = (values.min() + values.max()) / 2
    return np.median(values[values <= middle]), np.median(values[values >= middle])


def clock_rails(wave):
    clock = wave.trace("v(clk)")
    if np.ptp(clock) < 0.5:
        raise MeasurementError(f"v(clk) swings {np.ptp(clock):.3f} V, so it never switches")
    return rails(clock)


def updating_edges(wave):
    low, high = clock_rails(wave)
    threshold = (low + high) / 2
    return crossings(wave.time, wave.trace("v(clk)"), threshold)


def weighted_median(values, weights):
    order = np.argsort(values)
    cumulative = np.cumsum(weights[order])
    return values[order][np.searchsorted(cumulative, cumulative[-1] / 2)]


def drive_levels(time, drive):
    """Off and on levels of a gate-to-input trace: its lowest point, and the median of its high part with
    each sample weighted by the time it stands for, so that neither overshoot nor the simulator's dense steps
    at edges move it. The load is off for only about 0.3 ns a period, too short for a median of the low part."""
    bounds = np.concatenate([time[:1], (time[1:] + time[:-1]) / 2, time[-1:]])
    weights = np.diff(bounds)
    high = drive >= (drive.min() + drive.max()) / 2
    return drive.min(), weighted_median(drive[high], weights[high])


def check_load_gates(wave, instants):
    """Each load switch must be fully on at every read instant, judged by its gate-to-input voltage.

    A bootstrapped gate follows its input, so the gate alone moves on every output step; the drive
    (gate - input) stays at its on-level, taken from the trace itself, per load. A drive more than
    DRIVE_TOLERANCE of the clock swing under it means the switch has started to turn off; a drive above it
    only makes the switch more on. 7 % leaves room for charge sharing, which moves the drive by
    C_fixed / (C_b + C_p) of the input, up to 85 mV over the 0.94 V output range at C_b = 10 C_p (5.3 % of a
    1.62 V swing), while a gate that opens falls by 2 to 3 V in about 100 ps and so crosses 7 % within a
    few ps. A gate with no clear on-level (GATE_ON of the swing above its input) or no off-level below
    its input never switches, and the trace gives no on-level to judge by.
    """
    low, high = clock_rails(wave)
    swing = high - low
    instants = np.ravel(instants)
    moved = []
    for gate, source in LOAD_GATES.items():
        drive = wave.trace(gate) - wave.trace(source)
        off, on = drive_levels(wave.time, drive)
        if on < GATE_ON * swing or off >= 0:
            raise MeasurementError(
                f"load gate {gate} never switches: its high level is {mv(on):.1f} mV and its low level "
                f"{mv(off):.1f} mV above {source}, where on needs at least {mv(GATE_ON * swing):.0f} mV "
                f"and off below 0")
        at_reads = wave.at(gate, instants) - wave.at(source, instants)
        for instant, value in zip(instants, at_reads):
            if value < on - DRIVE_TOLERANCE * swing:
                moved.append((instant, gate, source, value, on))
    if moved:
        instant, gate, source, value, on = min(moved)
        raise MeasurementError(
            f"load gate {gate} has moved at the read instant {instant * 1e9:.3f} ns: {mv(value):.1f} mV above "
            f"{source} against its on-level of {mv(on):.1f} mV, so the switch is no longer fully on")


def readings(wave, instants):
    """Differential output at each instant, pins in column 0 and sampling nodes in column 1."""
    instants = np.asarray(instants, dtype=float)
    check_load_gates(wave, instants)
    pins = wave.at("v(outp)", instants) - wave.at("v(outn)", instants)
    nodes = wave.at("v(sp)", instants) - wave.at("v(sn)", instants)
    return np.stack([pins, nodes], axis=-1)


def read_schedule(path):
    """start time, codes, and the indices of the codes marked "pass"."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    if not lines:
        raise MeasurementError(f"{path} is empty")
    key, _, value = " ".join(lines[0]).partition("=")
    try:
        if key.strip() != "start_ns":
            raise ValueError
        start = float(value) * 1e-9
        if any(len(line) > 2 or (len(line) == 2 and line[1] != "pass") for line in lines[1:]):
            raise ValueError
        codes = [int(line[0]) for line in lines[1:]]
        passes = {i for i, line in enumerate(lines[1:]) if len(line) == 2}
    except ValueError:
        raise MeasurementError(f"{path}: expected a start_ns line, then one code a line, "
                               f"each perhaps followed by pass") from None
    if not codes or not all(0 <= code <= 15 for code in codes):
        raise MeasurementError(f"{path}: expected codes 0 to 15, at least one")
    return start, codes, passes


def scheduled_edges(wave, start, steps, hold):
    """Updating edges of each step, one row a step, from the first edge after start."""
    edges = updating_edges(wave)
    edges = edges[edges > start]
    if len(edges) < steps * hold:
        raise MeasurementError(f"waveform holds {len(edges)} updating edges after the start, {steps * hold} needed")
    return edges[:steps * hold].reshape(steps, hold)


def mv(volts):
    return float(volts) * 1e3


# settle

def step_errors(wave, edges, delay):
    levels = readings(wave, edges + delay)
    unsettled = np.abs(levels[:, 1] - levels[:, 2]).max(axis=-1) > SETTLED_LIMIT
    if unsettled.any():
        step = int(np.argmax(unsettled))
        raise MeasurementError(
            f"step {step} not settled in {SETTLE_HOLD} periods at {delay * 1e9:.1f} ns: "
            f"2nd and 3rd held periods differ by more than {SETTLED_LIMIT * 1e3:.2f} mV")
    return levels[:, 0] - levels[:, 2], levels[:, 2]


def settle_figures(wave, start, codes, passes=()):
    holds = [1 if i in passes else SETTLE_HOLD for i in range(len(codes))]
    if all(hold == 1 for hold in holds):
        raise MeasurementError("every step of settle is a pass step, so none is measured")
    # every edge of the schedule in one row, then the first edge of each measured step
    flat = scheduled_edges(wave, start, 1, sum(holds))[0]
    firsts = np.cumsum([0] + holds[:-1])
    measured = [first for first, hold in zip(firsts, holds) if hold == SETTLE_HOLD]
    edges = np.array([flat[first:first + SETTLE_HOLD] for first in measured])
    errors, finals = step_errors(wave, edges, READ_DELAY)
    figures = {"err_mv": mv(np.abs(errors).max())}

    # the stretch reading is left out, not failed, when its own final level is not settled
    try:
        errors3, _ = step_errors(wave, edges, STRETCH_DELAY)
        figures["err3_mv"] = mv(np.abs(errors3).max())
    except MeasurementError as error:
        print(f"err3_mv is not measured: {error}", file=sys.stderr)

    # single-ended, pins only
    for name, column in (("errp_mv", "v(outp)"), ("errn_mv", "v(outn)")):
        pin = wave.at(column, edges + READ_DELAY)
        figures[name] = mv(np.abs(pin[:, 0] - pin[:, 2]).max())

    # direction of each step from the level read at the edge before it, a pass step's too
    earlier = updating_edges(wave)
    earlier = earlier[earlier < flat[0]]
    before = [flat[first - 1] if first else (earlier[-1] if earlier.size else None) for first in measured]
    previous = np.array([readings(wave, np.array([edge]) + READ_DELAY)[0] if edge is not None
                         else np.full(2, np.nan) for edge in before])
    for name, moves in (("up_mv", finals > previous), ("down_mv", finals < previous)):
        if moves.any():
            figures[name] = mv(np.abs(errors[moves]).max())
    return figures


# levels

def levels_figures(wave, start, codes):
    if codes != list(range(16)):
        raise MeasurementError("levels needs codes 0 to 15 in order")
    edges = scheduled_edges(wave, start, 16, LEVELS_HOLD)
    levels = readings(wave, edges[:, -1] + READ_DELAY)

    step = (levels[15] - levels[0]) / 15
    if np.any(step < STEP_RANGE[0]) or np.any(step > STEP_RANGE[1]):
        raise MeasurementError(
            f"mean step {mv(step.min()):.2f} to {mv(step.max()):.2f} mV a code, outside "
            f"{mv(STEP_RANGE[0]):.0f} to {mv(STEP_RANGE[1]):.0f} mV: polarity or gain is wrong")

    line = levels[0] + np.arange(16)[:, None] * step
    inl = np.abs(levels - line).max()
    dnl = (np.abs(np.diff(levels, axis=0) - step) / step).max()
    return {"inl_mv": mv(inl), "dnl_lsb": float(dnl)}


# random

def random_figures(wave, start, codes):
    edges = scheduled_edges(wave, start, len(codes), 1)[:, 0]
    levels = readings(wave, edges[RANDOM_SKIP:] + READ_DELAY)
    codes = np.array(codes[RANDOM_SKIP:])

    spreads = [np.ptp(levels[codes == code], axis=0).max()
               for code in set(codes.tolist()) if np.count_nonzero(codes == code) > 1]
    if not spreads:
        raise MeasurementError("no code occurs twice after the first edges, so there is no spread to read")
    return {"spread_mv": mv(max(spreads))}


# switches

def on_intervals(wave, bank, switch, threshold):
    """Intervals in which a switch conducts: its nfet's drive above the threshold or its pfet's gate below it.
    A switch on at the first or last sample is taken as on from the start or to the end."""
    drive = wave.trace(f"{bank}{switch}_n")
    gate = wave.trace(f"{bank}{switch}_p")
    events = np.concatenate([crossings(wave.time, drive, threshold, rising) for rising in (True, False)]
                            + [crossings(wave.time, gate, threshold, rising) for rising in (True, False)])
    bounds = np.unique(np.concatenate([wave.time[:1], events, wave.time[-1:]]))
    middles = (bounds[:-1] + bounds[1:]) / 2
    on = (np.interp(middles, wave.time, drive) > threshold) | (np.interp(middles, wave.time, gate) < threshold)
    intervals, start = [], None
    for begin, end, conducting in zip(bounds[:-1], bounds[1:], on):
        if conducting and start is None:
            start = begin
        elif not conducting and start is not None:
            intervals.append((start, begin))
            start = None
    if start is not None:
        intervals.append((start, bounds[-1]))
    return intervals


def switch_figures(wave, codes):
    """Dead time of every change of switch in each bank, the clamp included: from the last opening of every
    other switch to the closing of the new one, and where the two conduct together, the time they overlap,
    negative. A switch reopened and reclosed by its refresh, with no other switch between, is no change. The
    codes of the schedule, entered from the clamp and left to it at power-down, give the changes that each
    bank must show."""
    low, high = clock_rails(wave)
    threshold = (low + high) / 2
    expected = 2 + sum(code != previous for previous, code in zip(codes, codes[1:]))
    gaps = []
    for bank in ("p", "n"):
        intervals = sorted((start, end, switch) for switch in SWITCHES
                           for start, end in on_intervals(wave, bank, switch, threshold))
        changes = 0
        for index, (start, stop, switch) in enumerate(intervals):
            if not index or max(intervals[:index], key=lambda item: item[1])[2] == switch:
                continue
            changes += 1
            end, other = max((end, other) for _, end, other in intervals[:index] if other != switch)
            # where the two conduct together, the overlap ends with whichever opens first
            gaps.append((start - min(end, stop), bank, other, switch, start))
        if changes < expected:
            raise MeasurementError(f"the {bank.upper()} bank changes switch {changes} times, and the schedule, "
                                   f"entered from the clamp and left to it, needs {expected}")
    for gap, bank, other, switch, start in gaps:
        print(f"{bank.upper()} bank, {other} to {switch}, closing at {start * 1e9:.3f} ns: "
              f"dead time {gap * 1e12:.1f} ps", file=sys.stderr)
    return {"dead_ps": min(gaps)[0] * 1e12}


# hold

def supply(wave):
    vdda = float(np.median(wave.trace("v(vdda)")))
    if vdda < 1.0:
        raise MeasurementError(f"v(vdda) sits at {vdda:.3f} V, so the macro is not powered")
    return vdda


def reclosing(wave, enable, edge, vdda):
    """Instant at which a held switch recloses after its refresh at edge, None when it was not reopened
    (enable not below REOPEN_LIMIT of vdda) or not closed again before the read instant."""
    window = (wave.time >= edge) & (wave.time <= edge + READ_DELAY)
    time, values = wave.time[window], wave.trace(enable)[window]
    if values[0] < vdda / 2:
        raise MeasurementError(f"{enable} is low at the held edge at {edge * 1e9:.3f} ns, so its switch was off")
    opened = crossings(time, values, REOPEN_LIMIT * vdda, rising=False)
    if not opened.size:
        return None
    closed = crossings(time, values, REOPEN_LIMIT * vdda)
    closed = closed[closed > opened[0]]
    return closed[0] if closed.size else None


def refresh_figures(wave, edges):
    """Held edges at which a selected switch was not reopened or its capacitor not recharged, and the
    largest drive lost between one refresh and the next edge."""
    vdda = supply(wave)
    following = updating_edges(wave)
    missed, losses = set(), []
    for enable, top, drive in HOLD_SWITCHES:
        for index, edge in enumerate(edges):
            closed = reclosing(wave, enable, edge, vdda)
            # the top plate is read as the switch starts to close, before the pass device joins it to the gate
            if closed is None or wave.at(top, [closed])[0] < (1 - RECHARGE_LIMIT) * vdda:
                missed.add(index)
            # the drive still rises for a while after the switch recloses, so the loss is read from its highest
            later = following[following > edge + READ_DELAY]
            if later.size:
                begin = edge if closed is None else closed
                window = (wave.time >= begin) & (wave.time <= later[0])
                losses.append(wave.trace(drive)[window].max() - wave.at(drive, later[:1])[0])
    if not losses:
        raise MeasurementError("no updating edge after the last held edge, so no droop can be read")
    return {"refresh_missed": len(missed), "droop_mv": mv(max(losses))}


def hold_figures(wave, start, codes):
    if len(set(codes)) != 1:
        raise MeasurementError("hold needs one code held at every edge")
    edges = scheduled_edges(wave, start, len(codes), 1)[:, 0]
    instants = edges + READ_DELAY
    levels = readings(wave, instants)
    drive = min(wave.at(name, instants).min() for name in HOLD_DRIVES)
    if drive <= 0:
        raise MeasurementError(f"boosted drive is {drive:.3f} V at a read instant, so a held switch is off")
    return {"drift_mv": mv(np.abs(levels - levels[0]).max()), "drive_v": float(drive),
            **refresh_figures(wave, edges)}


# wake

def wake_figures(wave):
    low, high = clock_rails(wave)
    threshold = (low + high) / 2
    pd, ready = wave.trace("v(pd)"), wave.trace("v(ready)")
    releases = crossings(wave.time, pd, threshold, rising=False)
    entries = crossings(wave.time, pd, threshold)
    rises = crossings(wave.time, ready, threshold)
    edges = updating_edges(wave)
    if not releases.size:
        raise MeasurementError("pd is never released")

    errors, ready_times, late = [], [], False
    for release in releases:
        following = entries[entries > release]
        if not following.size:
            raise MeasurementError(f"waveform ends before pd is asserted again after the release at "
                                   f"{release * 1e9:.3f} ns")
        end = following[0]

        ready_rise = rises[(rises > release) & (rises < end)]
        if not ready_rise.size:
            print(f"ready did not rise between the release at {release * 1e9:.3f} ns and "
                  f"{end * 1e9:.3f} ns, so t_ready_ns is a lower bound", file=sys.stderr)
            ready_times.append(end - release)
            late = True
            continue
        ready_times.append(ready_rise[0] - release)
        if ready_times[-1] > READY_LIMIT:
            print(f"ready rose {ready_times[-1] * 1e9:.3f} ns after the release at {release * 1e9:.3f} ns, "
                  f"later than {READY_LIMIT * 1e9:.0f} ns", file=sys.stderr)
            late = True
            continue

        # settled level from the last edge whose read instant comes before pd is asserted again
        settled_edges = edges[edges + READ_DELAY < end]
        if not settled_edges.size or settled_edges[-1] + READ_DELAY <= release + READY_LIMIT:
            raise MeasurementError(f"no updating edge after the release at {release * 1e9:.3f} ns "
                                   f"gives a settled level later than {READY_LIMIT * 1e9:.0f} ns")
        if settled_edges.size < 2:
            raise MeasurementError(f"fewer than two updating edges after the release at {release * 1e9:.3f} ns")
        last_two = readings(wave, settled_edges[-2:] + READ_DELAY)
        if np.abs(last_two[1] - last_two[0]).max() > SETTLED_LIMIT:
            raise MeasurementError(
                f"output still moving before pd is asserted again after the release at {release * 1e9:.3f} ns: "
                f"the last two held periods differ by more than {SETTLED_LIMIT * 1e3:.2f} mV")
        settled = last_two[1:]

        # the next stage samples only at read instants, so each event is read at the one of its own period
        events = np.array([ready_rise[0], release + READY_LIMIT])
        starts = edges[np.searchsorted(edges, events, side="right") - 1]
        errors.append(np.abs(readings(wave, starts + READ_DELAY) - settled).max())

    figures = {"t_ready_ns": max(ready_times) * 1e9}
    if late:
        print("err_mv is not measured because ready was late or missing", file=sys.stderr)
    else:
        figures["err_mv"] = mv(max(errors))
    return figures


# noise

def read_numbers(path, pairs):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    try:
        if pairs:
            values = {}
            for name, value in lines:
                if name in values:
                    raise ValueError
                values[name] = float(value)
        else:
            [[value]] = lines
            values = float(value)
    except ValueError:
        form = "one 'name value' pair a line, each name once" if pairs else "one number"
        raise MeasurementError(f"{path}: expected {form}") from None
    if not np.all(np.isfinite(list(values.values()) if pairs else values)):
        raise MeasurementError(f"{path}: a value is NaN or infinite")
    return values


def check_operating_point(point):
    missing = {"vdd", "outp", "outn"} - point.keys()
    if missing:
        raise MeasurementError(f"operating point lacks {', '.join(sorted(missing))}")
    vdd, outp, outn = point.pop("vdd"), point.pop("outp"), point.pop("outn")
    sources = {name[:-len("_source")]: point.pop(name) for name in list(point) if name.endswith("_source")}
    if not point:
        raise MeasurementError("operating point lists no gate node")

    # a bootstrapped gate that is on is judged against its own forcing source, every other gate against a rail
    for name, value in point.items():
        if name.endswith("_hi"):
            reference, against = vdd, "its rail"
        elif name.endswith("_lo"):
            reference, against = 0.0, "its rail"
        elif name.endswith("_boost"):
            gate = name[:-len("_boost")]
            if gate not in sources:
                raise MeasurementError(f"bootstrapped gate {name} has no {gate}_source")
            reference, against = sources.pop(gate), "its source"
        else:
            raise MeasurementError(f"gate node {name} is marked neither _hi, _lo nor _boost")
        if abs(value - reference) > RAIL_LIMIT:
            raise MeasurementError(f"gate node {name} sits {mv(value - reference):.1f} mV from {against}")
    if sources:
        raise MeasurementError(f"source {', '.join(sorted(sources))} has no bootstrapped gate")

    if abs(outp - outn) >= BALANCE_LIMIT:
        raise MeasurementError(f"outp - outn is {mv(outp - outn):.3f} mV at code 8")


def noise_figures(folder):
    check_operating_point(read_numbers(folder / "noise.op", pairs=True))
    totals = read_numbers(folder / "noise.total", pairs=True)
    if set(totals) != {"total", "total_full", "total_low", "total_high"}:
        raise MeasurementError("noise.total must hold total, total_full, total_low and total_high")
    if min(totals.values()) <= 0:
        raise MeasurementError("integrated noise is not positive")

    # the forcing resistors of the bootstrapped gates must not show in the figure
    spread = max(abs(totals[name] / totals["total"] - 1) for name in ("total_low", "total_high"))
    if spread >= FORCING_LIMIT:
        raise MeasurementError(f"integrated noise moves by {spread * 100:.2f} % with the forcing resistors "
                               f"ten times lower or higher")
    # the integral to 1 THz holds the row's band, so it can't be smaller
    if totals["total_full"] < totals["total"]:
        raise MeasurementError("the integral to 1 THz is below the integral to 10 GHz")
    return {"vn_uv": totals["total"] * 1e6, "vn_full_uv": totals["total_full"] * 1e6}


def measure(bench, folder, schedule=None):
    if bench == "noise":
        return noise_figures(folder)
    wave = Waveform(folder / f"{bench}.dat")
    if bench == "wake":
        return wake_figures(wave)
    start, codes, passes = read_schedule(schedule or folder / f"{bench}.codes")
    if bench == "switches":
        return switch_figures(wave, codes)
    if bench == "settle":
        return settle_figures(wave, start, codes, passes)
    if passes:
        raise MeasurementError(f"only settle takes pass steps, and the {bench} schedule has some")
    return {"levels": levels_figures, "random": random_figures, "hold": hold_figures}[bench](wave, start, codes)


def main(argv):
    benches = ("settle", "switches", "levels", "random", "hold", "wake", "noise")
    if len(argv) not in (2, 3) or argv[1] not in benches:
        print(f"usage: sampling.py {{{','.join(benches)}}} [SCHEDULE]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    schedule = Path(argv[2]) if len(argv) == 3 else None
    try:
        figures = measure(argv[1], folder, schedule)
    except MeasurementError as error:
        print(f"sampling {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
