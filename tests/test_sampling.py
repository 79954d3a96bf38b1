import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import sampling  # noqa: E402
from sampling import MeasurementError  # noqa: E402

PERIOD = 5e-9
EDGE = 0.1e-9
FIRST_EDGE = 5e-9
GRID = 10e-12
VDD = 1.8
MID = 0.9
LSB = 0.125
FULL_SCALE = 15 * LSB
READ = 4.0e-9
STRETCH = 3.0e-9
GATE_DELAY = 0.7e-9
TAU = 0.4e-9
RELEASE = 2.5e-9
SWITCH_ON = 1.45e-9
DRIVE = 0.9 * VDD
LOADS = {"p": ("v(xloadp.gate)", "v(outp)"), "n": ("v(xloadn.gate)", "v(outn)")}
COLUMNS = ("v(clk)", "v(outp)", "v(outn)", "v(sp)", "v(sn)", "v(xloadp.gate)", "v(xloadn.gate)")
WAKE_COLUMNS = COLUMNS + ("v(pd)", "v(ready)")


def level(code):
    return (code - 8) * LSB


def ramps(time, starts):
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    return np.clip((time[:, None] - starts[None, :]) / EDGE, 0.0, 1.0).sum(axis=1)


def response(time, changes, initial=0.0):
    """Single-pole settling toward each (start, target, tau) in turn."""
    trace = np.full(time.shape, float(initial))
    previous = initial
    for start, target, tau in changes:
        trace += (target - previous) * -np.expm1(-np.maximum(time - start, 0.0) / tau)
        previous = target
    return trace


def changes(starts, levels, tau):
    """Level changes of a per-edge list, tau being one value or an (up, down) pair."""
    up, down = tau if isinstance(tau, tuple) else (tau, tau)
    result, previous = [], levels[0]
    for start, target in zip(starts, levels):
        if target != previous:
            result.append((start, target, up if target > previous else down))
            previous = target
    return result


class Bench:
    """Waveform clocked like the stimulus, on a 10 ps grid (and any extra points) so that every edge and read
    instant is a sample.

    Each load gate is bootstrapped: input + drive while on, 0 while off, with 100 ps edges between. It is
    built from its input when written, unless a test sets its column itself.
    """

    def __init__(self, edges, tail=1e-9, extra=()):
        self.rises = FIRST_EDGE + PERIOD * np.arange(edges)
        self.updates = self.rises + EDGE / 2
        stop = self.rises[-1] + PERIOD + tail
        # rounded to 1 fs, so that an extra point on the grid is not written twice
        self.time = np.union1d(np.round(np.arange(round(stop / GRID) + 1) * GRID, 15), np.round(extra, 15))
        self.columns = {
            "v(clk)": VDD * (ramps(self.time, self.rises) - ramps(self.time, self.rises + PERIOD / 2))}
        self.gates()
        self.drive(np.zeros(edges))

    def gates(self, p=GATE_DELAY, n=GATE_DELAY):
        """Load switch opens this long after each read instant and closes at the next clk edge."""
        opens = self.updates + READ
        closes = self.rises + PERIOD
        self.on = {load: 1 - ramps(self.time, opens + delay) + ramps(self.time, closes)
                   for load, delay in (("p", p), ("n", n))}
        self.boost = {load: np.full(self.time.shape, DRIVE) for load in LOADS}

    def gate(self, load):
        return self.on[load] * (self.columns[LOADS[load][1]] + self.boost[load])

    def column(self, name):
        if name in self.columns:
            return self.columns[name]
        return self.gate(next(load for load, (gate, _) in LOADS.items() if gate == name))

    def drive(self, levels, node_levels=None, delay=0.0, outp=TAU, outn=TAU, sp=TAU, sn=TAU):
        """Differential level per edge on the pins and the sampling nodes, moving `delay` after the edge."""
        starts = self.updates + delay
        half = np.asarray(levels, dtype=float) / 2
        node_half = half if node_levels is None else np.asarray(node_levels, dtype=float) / 2
        for name, values, sign, tau in (("v(outp)", half, 1, outp), ("v(outn)", half, -1, outn),
                                        ("v(sp)", node_half, 1, sp), ("v(sn)", node_half, -1, sn)):
            self.columns[name] = MID + sign * response(self.time, changes(starts, values, tau), values[0])

    def write(self, path, until=None, columns=COLUMNS):
        keep = self.time <= (self.time[-1] if until is None else until)
        data = np.column_stack([self.time] + [self.column(name) for name in columns])[keep]
        np.savetxt(path, data, fmt="% .12e", header=" ".join(("time",) + tuple(columns)), comments="")
        return path


def write_codes(path, start, codes):
    path.write_text(f"start_ns = {start * 1e9:.3f}\n" + "".join(f"{code}\n" for code in codes))
    return path


def per_edge(codes, hold, leading, leading_code):
    return [leading_code] * leading + [code for code in codes for _ in range(hold)] + [codes[-1]]


def settle_case(folder, codes=(0, 15, 0), leading_code=0, **settling):
    """settle.dat and settle.codes with 3 periods a code after two leading periods."""
    edges = per_edge(codes, 3, 2, leading_code)
    bench = Bench(len(edges))
    bench.drive([level(code) for code in edges], **settling)
    bench.write(folder / "settle.dat")
    write_codes(folder / "settle.codes", bench.rises[2] - 1e-9, codes)
    return bench


def held_settle_case(folder, steps, **settling):
    """settle.dat and settle.codes for (code, periods) steps after two leading periods at code 0."""
    edges = [0, 0] + [code for code, hold in steps for _ in range(hold)] + [steps[-1][0]]
    bench = Bench(len(edges))
    bench.drive([level(code) for code in edges], **settling)
    bench.write(folder / "settle.dat")
    (folder / "settle.codes").write_text(
        f"start_ns = {(bench.rises[2] - 1e-9) * 1e9:.3f}\n"
        + "".join(f"{code}\n" if hold == 3 else f"{code} pass\n" for code, hold in steps))
    return bench


def last_read(bench, needed):
    return bench.updates[2 + needed - 1] + READ


def step_error_mv(tau, delay=READ, step=FULL_SCALE):
    return step * math.exp(-delay / tau) * 1e3


# settle

def test_settle_rc_step_gives_known_error(tmp_path):
    settle_case(tmp_path)
    figures = sampling.measure("settle", tmp_path)

    # tau 0.4 ns leaves 85 uV at 4.0 ns and 1.04 mV at 3.0 ns. A factor of 2 in tau or a read
    # 40 ps off moves the figure well outside 1 %, and a read from the falling clk edge finds the load open.
    assert figures["err_mv"] == pytest.approx(step_error_mv(TAU), rel=0.01)
    assert figures["err3_mv"] == pytest.approx(step_error_mv(TAU, STRETCH), rel=0.01)
    assert figures["errp_mv"] == pytest.approx(step_error_mv(TAU) / 2, rel=0.01)
    assert figures["errn_mv"] == pytest.approx(step_error_mv(TAU) / 2, rel=0.01)
    assert figures["up_mv"] == pytest.approx(step_error_mv(TAU), rel=0.01)
    assert figures["down_mv"] == pytest.approx(step_error_mv(TAU), rel=0.01)


def test_settle_with_switch_on_delay(tmp_path):
    settle_case(tmp_path, delay=SWITCH_ON)
    figures = sampling.measure("settle", tmp_path)
    assert figures["err_mv"] == pytest.approx(step_error_mv(TAU, READ - SWITCH_ON), rel=0.01)
    assert figures["err3_mv"] == pytest.approx(step_error_mv(TAU, STRETCH - SWITCH_ON), rel=0.01)


@pytest.mark.parametrize("codes, leading_code", [((0, 15, 0), 0), ((15, 0, 15), 15)], ids=["up-first", "down-first"])
@pytest.mark.parametrize("up, down", [(0.5e-9, 0.4e-9), (0.4e-9, 0.5e-9)], ids=["up-worse", "down-worse"])
def test_settle_worse_direction(tmp_path, codes, leading_code, up, down):
    settle_case(tmp_path, codes, leading_code, outp=(up, down), outn=(up, down), sp=(up, down), sn=(up, down))
    figures = sampling.measure("settle", tmp_path)

    assert figures["up_mv"] == pytest.approx(step_error_mv(up), rel=0.01)
    assert figures["down_mv"] == pytest.approx(step_error_mv(down), rel=0.01)
    assert figures["err_mv"] == pytest.approx(step_error_mv(max(up, down)), rel=0.01)
    assert figures["err3_mv"] == pytest.approx(step_error_mv(max(up, down), STRETCH), rel=0.01)


@pytest.mark.parametrize("pins, nodes", [(0.5e-9, 0.4e-9), (0.4e-9, 0.5e-9)], ids=["pins-worse", "nodes-worse"])
def test_settle_worse_of_pins_and_nodes(tmp_path, pins, nodes):
    settle_case(tmp_path, outp=pins, outn=pins, sp=nodes, sn=nodes)
    figures = sampling.measure("settle", tmp_path)

    assert figures["err_mv"] == pytest.approx(step_error_mv(max(pins, nodes)), rel=0.01)
    assert figures["err3_mv"] == pytest.approx(step_error_mv(max(pins, nodes), STRETCH), rel=0.01)
    assert figures["errp_mv"] == pytest.approx(step_error_mv(pins) / 2, rel=0.01)
    assert figures["errn_mv"] == pytest.approx(step_error_mv(pins) / 2, rel=0.01)


@pytest.mark.parametrize("outp, outn", [(0.5e-9, 0.4e-9), (0.4e-9, 0.5e-9)], ids=["outp-worse", "outn-worse"])
def test_settle_outputs_apart(tmp_path, outp, outn):
    settle_case(tmp_path, outp=outp, outn=outn, sp=TAU, sn=TAU)
    figures = sampling.measure("settle", tmp_path)

    assert figures["errp_mv"] == pytest.approx(step_error_mv(outp) / 2, rel=0.01)
    assert figures["errn_mv"] == pytest.approx(step_error_mv(outn) / 2, rel=0.01)
    assert figures["err_mv"] == pytest.approx((step_error_mv(outp) + step_error_mv(outn)) / 2, rel=0.01)


def test_settle_unsettled_final_fails(tmp_path):
    settle_case(tmp_path, outp=3e-9, outn=3e-9, sp=3e-9, sn=3e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        sampling.measure("settle", tmp_path)


def test_settle_stretch_unsettled_leaves_err3_out(tmp_path, capsys):
    settle_case(tmp_path, outp=0.75e-9, outn=0.75e-9, sp=0.75e-9, sn=0.75e-9)
    figures = sampling.measure("settle", tmp_path)
    assert "err3_mv" not in figures
    assert figures["err_mv"] == pytest.approx(step_error_mv(0.75e-9), rel=0.01)
    assert "err3_mv is not measured" in capsys.readouterr().err


# load gates

def read_instants(bench):
    return bench.updates + READ


@pytest.mark.parametrize("load", LOADS)
def test_load_gate_early_fails(tmp_path, load):
    bench = settle_case(tmp_path)
    bench.gates(**{load: -50e-12})
    bench.write(tmp_path / "settle.dat")
    with pytest.raises(MeasurementError, match=f"load gate v.xload{load}.gate. has moved"):
        sampling.measure("settle", tmp_path)


@pytest.mark.parametrize("load", LOADS)
def test_load_gate_early_in_one_period_fails(tmp_path, load):
    bench = settle_case(tmp_path)
    shifts = np.full(bench.rises.size, GATE_DELAY)
    shifts[6] = -50e-12
    bench.gates(**{load: shifts})
    bench.write(tmp_path / "settle.dat")
    with pytest.raises(MeasurementError, match=f"load gate v.xload{load}.gate. has moved at the read instant "
                                               f"{read_instants(bench)[6] * 1e9:.3f} ns"):
        sampling.measure("settle", tmp_path)


@pytest.mark.parametrize("load", LOADS)
def test_load_gate_late_passes(tmp_path, load):
    bench = settle_case(tmp_path)
    bench.gates(**{load: 50e-12})
    bench.write(tmp_path / "settle.dat")
    figures = sampling.measure("settle", tmp_path)
    assert figures["err_mv"] == pytest.approx(step_error_mv(TAU), rel=0.01)


@pytest.mark.parametrize("codes, leading_code", [((0, 15, 0), 0), ((15, 0, 15), 15)], ids=["up-first", "down-first"])
def test_load_gate_tracks_full_scale_step(tmp_path, codes, leading_code):
    # each output moves 0.94 V 1.45 ns after the edge, while its load switch is on, and the gate follows it
    # at constant drive: the gate alone moves by 0.94 V between closing and the read instant
    bench = settle_case(tmp_path, codes, leading_code, delay=SWITCH_ON)
    closed, read = bench.updates[5] + 0.2e-9, bench.updates[5] + READ
    assert FULL_SCALE / 2 == pytest.approx(0.94, abs=3e-3)
    for load, (gate, source) in LOADS.items():
        moved = np.interp(read, bench.time, bench.gate(load)) - np.interp(closed, bench.time, bench.gate(load))
        assert abs(moved) == pytest.approx(FULL_SCALE / 2, rel=0.01)
    figures = sampling.measure("settle", tmp_path)
    expected = step_error_mv(TAU, READ - SWITCH_ON)
    assert figures["err_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["up_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["down_mv"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("codes, leading_code", [((0, 15, 0), 0), ((15, 0, 15), 15)], ids=["up-first", "down-first"])
def test_load_gate_charge_sharing_drive_passes(tmp_path, codes, leading_code):
    # with C_b = 10 C_p the gate follows 10/11 of its input, so the drive of a full-scale step moves by
    # 85 mV (4.7 % of vdd), above or below the level that most of the trace holds
    bench = settle_case(tmp_path, codes, leading_code)
    for load, (gate, source) in LOADS.items():
        bench.boost[load] = DRIVE - (bench.columns[source] - MID) / 11
    bench.write(tmp_path / "settle.dat")
    figures = sampling.measure("settle", tmp_path)
    assert figures["err_mv"] == pytest.approx(step_error_mv(TAU), rel=0.01)


def sag_before_reads(bench, depth, periods=None):
    """Drive falling by `depth` over the 1 ns before each read instant (or those of `periods`), held until the gate opens."""
    reads = read_instants(bench) if periods is None else read_instants(bench)[periods]
    elapsed = bench.time[:, None] - (reads[None, :] - 1e-9)
    droop = np.where(elapsed < 1e-9 + GATE_DELAY + EDGE, np.clip(elapsed / 1e-9, 0.0, 1.0), 0.0).sum(axis=1)
    return DRIVE - depth * droop


@pytest.mark.parametrize("periods", [None, [6]], ids=["every-period", "one-period"])
@pytest.mark.parametrize("load", LOADS)
def test_load_gate_sagging_drive_fails(tmp_path, load, periods):
    # a drive 10 % of vdd low at the read instant; the tolerance is 7 %, and twice it would pass this
    bench = settle_case(tmp_path)
    bench.boost[load] = sag_before_reads(bench, 0.10 * VDD, periods)
    bench.write(tmp_path / "settle.dat")
    assert np.interp(read_instants(bench)[6], bench.time, bench.gate(load) - bench.columns[LOADS[load][1]]) \
        == pytest.approx(DRIVE - 0.10 * VDD)
    with pytest.raises(MeasurementError, match=f"load gate v.xload{load}.gate. has moved"):
        sampling.measure("settle", tmp_path)


@pytest.mark.parametrize("load", LOADS)
def test_load_gate_small_sag_passes(tmp_path, load):
    # a drive 5 % of vdd low at every read instant is within 7 %; half the tolerance would fail it
    bench = settle_case(tmp_path)
    bench.boost[load] = sag_before_reads(bench, 0.05 * VDD)
    bench.write(tmp_path / "settle.dat")
    figures = sampling.measure("settle", tmp_path)
    assert figures["err_mv"] == pytest.approx(step_error_mv(TAU), rel=0.01)


@pytest.mark.parametrize("load", LOADS)
def test_load_gate_rising_drive_passes(tmp_path, load):
    # a drive 10 % of vdd above its on-level at every read only makes the switch more on
    bench = settle_case(tmp_path)
    bench.boost[load] = sag_before_reads(bench, -0.10 * VDD)
    bench.write(tmp_path / "settle.dat")
    figures = sampling.measure("settle", tmp_path)
    assert figures["err_mv"] == pytest.approx(step_error_mv(TAU), rel=0.01)


@pytest.mark.parametrize("p_period, n_period", [(6, 8), (8, 6)], ids=["p-first", "n-first"])
def test_load_gate_earliest_move_is_named(tmp_path, p_period, n_period):
    bench = settle_case(tmp_path)
    shifts = {}
    for load, period in (("p", p_period), ("n", n_period)):
        shifts[load] = np.full(bench.rises.size, GATE_DELAY)
        shifts[load][period] = -50e-12
    bench.gates(**shifts)
    bench.write(tmp_path / "settle.dat")
    first = "p" if p_period < n_period else "n"
    with pytest.raises(MeasurementError, match=f"load gate v.xload{first}.gate. has moved at the read instant "
                                               f"{read_instants(bench)[6] * 1e9:.3f} ns"):
        sampling.measure("settle", tmp_path)


@pytest.mark.parametrize("kick", [0.08, -0.08])
def test_load_gate_overshoot_passes(tmp_path, kick):
    bench = settle_case(tmp_path)
    spikes = sum(np.exp(-0.5 * ((bench.time - rise) / 30e-12) ** 2) for rise in bench.rises)
    for load, (gate, _) in LOADS.items():
        bench.columns[gate] = bench.gate(load) + kick * spikes
    bench.write(tmp_path / "settle.dat")
    figures = sampling.measure("settle", tmp_path)
    assert figures["err_mv"] == pytest.approx(step_error_mv(TAU), rel=0.01)


@pytest.mark.parametrize("load", LOADS)
def test_load_gate_overshoot_on_dense_steps_passes(tmp_path, load):
    # the gate overshoots by 10 % of vdd for 100 ps after it closes, where the file holds a point every
    # 0.1 ps, as a simulator's steps crowd at an edge: a median by samples would put the on-level there
    closes = FIRST_EDGE + PERIOD * np.arange(1, 12)
    extra = (closes[:, None] + EDGE + np.arange(1000) * 0.1e-12).ravel()
    edges = per_edge((0, 15, 0), 3, 2, 0)
    bench = Bench(len(edges), extra=extra)
    bench.drive([level(code) for code in edges])
    write_codes(tmp_path / "settle.codes", bench.rises[2] - 1e-9, (0, 15, 0))
    bump = sum(((bench.time >= close + EDGE) & (bench.time < close + 2 * EDGE)) for close in closes)
    bench.boost[load] = DRIVE + 0.10 * VDD * bump
    bench.write(tmp_path / "settle.dat")
    figures = sampling.measure("settle", tmp_path)
    assert figures["err_mv"] == pytest.approx(step_error_mv(TAU), rel=0.01)


NEVER_SWITCHES = {
    "held-on": lambda bench, load: bench.columns[LOADS[load][1]] + DRIVE,
    "held-off": lambda bench, load: np.zeros(bench.time.shape),
    "held-at-vdd": lambda bench, load: np.full(bench.time.shape, VDD),
    "no-boost": lambda bench, load: bench.on[load] * bench.columns[LOADS[load][1]],
    "half-boost": lambda bench, load: bench.on[load] * (bench.columns[LOADS[load][1]] + 0.4 * VDD),
}


@pytest.mark.parametrize("gate", NEVER_SWITCHES.values(), ids=NEVER_SWITCHES.keys())
@pytest.mark.parametrize("load", LOADS)
def test_load_gate_that_never_switches_fails(tmp_path, load, gate):
    bench = settle_case(tmp_path)
    bench.columns[LOADS[load][0]] = gate(bench, load)
    bench.write(tmp_path / "settle.dat")
    with pytest.raises(MeasurementError, match=f"load gate v.xload{load}.gate. never switches"):
        sampling.measure("settle", tmp_path)


@pytest.mark.parametrize("load", LOADS)
def test_load_gate_at_least_half_boost_is_read(tmp_path, load):
    # the lower bound of a clear on-level: a drive of 0.6 vdd, constant, still counts as on
    bench = settle_case(tmp_path)
    bench.boost[load] = np.full(bench.time.shape, 0.6 * VDD)
    bench.write(tmp_path / "settle.dat")
    figures = sampling.measure("settle", tmp_path)
    assert figures["err_mv"] == pytest.approx(step_error_mv(TAU), rel=0.01)


@pytest.mark.parametrize("load", LOADS)
def test_missing_load_gate_column_fails(tmp_path, load):
    bench = settle_case(tmp_path)
    bench.write(tmp_path / "settle.dat", columns=tuple(name for name in COLUMNS if name != LOADS[load][0]))
    with pytest.raises(MeasurementError, match=f"no column v.xload{load}.gate."):
        sampling.measure("settle", tmp_path)


@pytest.mark.parametrize("load", LOADS)
def test_wake_missing_load_gate_column_fails(tmp_path, load):
    wake_case(tmp_path)
    path = tmp_path / "wake.dat"
    lines = [line.split() for line in path.read_text().splitlines()]
    drop = lines[0].index(LOADS[load][0])
    path.write_text("".join(" ".join(fields[:drop] + fields[drop + 1:]) + "\n" for fields in lines))
    with pytest.raises(MeasurementError, match=f"no column v.xload{load}.gate."):
        sampling.measure("wake", tmp_path)


# switches

SWITCH_EDGE = 50e-12
# switches driven by their nfet alone, by their pfet alone, and the rest by both
NFET_ONLY = {"0", "1", "2"}
PFET_ONLY = {"14", "15"}
STEP_CODES = (0, 15, 9)


def switch_ramps(time, start):
    return np.clip((time - start) / SWITCH_EDGE + 0.5, 0.0, 1.0)


def switch_case(folder, timeline, codes=STEP_CODES, until=None, drive=VDD):
    """switches.dat and its schedule, each (bank, switch, on, off) of the timeline closed from on to off with
    50 ps edges that cross half the swing at the given instants."""
    time = np.round(np.arange(round(60e-9 / GRID) + 1) * GRID, 15)
    rises = FIRST_EDGE + PERIOD * np.arange(11)
    columns = {"v(clk)": VDD * (ramps(time, rises) - ramps(time, rises + PERIOD / 2))}
    for bank in "pn":
        for switch in sampling.SWITCHES:
            on = sum((switch_ramps(time, start) - switch_ramps(time, end)
                      for name_bank, name, start, end in timeline if (name_bank, name) == (bank, switch)),
                     np.zeros(time.shape))
            columns[f"{bank}{switch}_n"] = on * drive * (switch not in PFET_ONLY)
            columns[f"{bank}{switch}_p"] = VDD - on * VDD * (switch not in NFET_ONLY)
    keep = time <= (time[-1] if until is None else until)
    data = np.column_stack([time] + list(columns.values()))[keep]
    np.savetxt(folder / "switches.dat", data, fmt="% .12e", header=" ".join(("time",) + tuple(columns)),
               comments="")
    write_codes(folder / "switches.codes", FIRST_EDGE, codes)


def steps_timeline(p_dead=120e-12, n_dead=150e-12):
    """Clamp until the wake, codes 0, 15 and 9, and the clamp again at power-down, each bank with its dead time."""
    timeline = []
    for bank, dead in (("p", p_dead), ("n", n_dead)):
        opens = [12e-9, 26e-9, 36e-9, 50e-9]
        timeline += [(bank, "clamp", -1e-9, opens[0]), (bank, "0", opens[0] + dead, opens[1]),
                     (bank, "15", opens[1] + dead, opens[2]), (bank, "9", opens[2] + dead, opens[3]),
                     (bank, "clamp", opens[3] + dead, 61e-9)]
    return timeline


def test_switches_known_dead_time(tmp_path):
    switch_case(tmp_path, steps_timeline(120e-12, 150e-12))
    assert sampling.measure("switches", tmp_path)["dead_ps"] == pytest.approx(120, abs=1)


@pytest.mark.parametrize("p_dead, n_dead", [(80e-12, 300e-12), (300e-12, 80e-12)])
def test_switches_worse_bank(tmp_path, p_dead, n_dead):
    switch_case(tmp_path, steps_timeline(p_dead, n_dead))
    assert sampling.measure("switches", tmp_path)["dead_ps"] == pytest.approx(80, abs=1)


def test_switches_overlap_is_negative(tmp_path):
    timeline = [item if item[:2] != ("n", "15") else ("n", "15", 26e-9 - 180e-12, 36e-9)
                for item in steps_timeline()]
    switch_case(tmp_path, timeline)
    assert sampling.measure("switches", tmp_path)["dead_ps"] == pytest.approx(-180, abs=1)


def test_switches_refresh_of_a_held_switch_is_no_change(tmp_path):
    timeline = [item for item in steps_timeline(500e-12, 500e-12) if item[1] != "9"]
    # code 9 reopened for 300 ps at each of two later edges
    for bank in "pn":
        timeline += [(bank, "9", 36.5e-9, 40.2e-9), (bank, "9", 40.5e-9, 45.2e-9), (bank, "9", 45.5e-9, 50e-9)]
    switch_case(tmp_path, timeline)
    assert sampling.measure("switches", tmp_path)["dead_ps"] == pytest.approx(500, abs=1)


@pytest.mark.parametrize("reclose", [(35.8e-9, 36.6e-9), (36.7e-9, 36.9e-9)], ids=["before", "after"])
def test_switches_outgoing_switch_reclosing_is_an_overlap(tmp_path, reclose):
    # code 15 opened by the refresh, then closed again before or after code 9 closes at 36.5 ns
    timeline = steps_timeline(500e-12, 500e-12)
    timeline = [item if item[:2] != ("p", "15") else ("p", "15", 26.5e-9, 35.2e-9) for item in timeline]
    timeline.append(("p", "15", *reclose))
    switch_case(tmp_path, timeline)
    overlap = min(reclose[1], 50e-9) - max(reclose[0], 36.5e-9)
    assert sampling.measure("switches", tmp_path)["dead_ps"] == pytest.approx(-overlap * 1e12, abs=1)


def test_switches_clamp_behind_the_banks(tmp_path):
    timeline = [item for item in steps_timeline(500e-12, 500e-12) if item[1] != "clamp" or item[2] < 0]
    timeline += [("p", "clamp", 50.07e-9, 61e-9), ("n", "clamp", 50.2e-9, 61e-9)]
    switch_case(tmp_path, timeline)
    assert sampling.measure("switches", tmp_path)["dead_ps"] == pytest.approx(70, abs=1)


def test_switches_drive_below_half_swing_is_off(tmp_path):
    # code 0 conducts by its nfet alone, so with its drive under half the swing it never closes
    switch_case(tmp_path, steps_timeline(), drive=0.45 * VDD)
    with pytest.raises(MeasurementError, match="changes switch 3 times"):
        sampling.measure("switches", tmp_path)
    switch_case(tmp_path, steps_timeline(), drive=0.55 * VDD)
    assert sampling.measure("switches", tmp_path)["dead_ps"] == pytest.approx(120, abs=5)


def test_switches_without_a_change_fail(tmp_path):
    switch_case(tmp_path, [(bank, "clamp", -1e-9, 61e-9) for bank in "pn"])
    with pytest.raises(MeasurementError, match="changes switch 0 times"):
        sampling.measure("switches", tmp_path)


def test_switches_cut_before_the_last_change_fails(tmp_path):
    switch_case(tmp_path, steps_timeline(), until=45e-9)
    with pytest.raises(MeasurementError, match="changes switch 3 times.*needs 4"):
        sampling.measure("switches", tmp_path)


def test_switches_missing_column_fails(tmp_path):
    switch_case(tmp_path, steps_timeline())
    path = tmp_path / "switches.dat"
    lines = path.read_text().splitlines()
    index = lines[0].split().index("n15_p")
    path.write_text("\n".join(" ".join(field for number, field in enumerate(line.split()) if number != index)
                              for line in lines) + "\n")
    with pytest.raises(MeasurementError, match="no column n15_p"):
        sampling.measure("switches", tmp_path)


def test_switches_missing_file_fails(tmp_path):
    write_codes(tmp_path / "switches.codes", FIRST_EDGE, STEP_CODES)
    with pytest.raises(MeasurementError, match="can't read"):
        sampling.measure("switches", tmp_path)


# cut and garbled input

def test_settle_cut_before_last_read_fails(tmp_path):
    bench = settle_case(tmp_path)
    bench.write(tmp_path / "settle.dat", until=last_read(bench, 9) - 0.5e-9)
    with pytest.raises(MeasurementError, match="ends"):
        sampling.measure("settle", tmp_path)


def test_settle_cut_before_last_edge_fails(tmp_path):
    bench = settle_case(tmp_path)
    bench.write(tmp_path / "settle.dat", until=last_read(bench, 9) - PERIOD)
    with pytest.raises(MeasurementError, match="updating edges"):
        sampling.measure("settle", tmp_path)


def replace_field(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    return lines[:row] + [" ".join(fields)] + lines[row + 1:]


def swap_times(lines, row):
    first, second = lines[row].split(), lines[row + 1].split()
    first[0], second[0] = second[0], first[0]
    return lines[:row] + [" ".join(first), " ".join(second)] + lines[row + 2:]


GARBLED = {
    "text-in-number": lambda lines: replace_field(lines, 500, 2, "0.9V?"),
    "nan": lambda lines: replace_field(lines, 500, 2, "nan"),
    "infinite": lambda lines: replace_field(lines, 500, 4, "-inf"),
    "short-row": lambda lines: lines[:500] + [" ".join(lines[500].split()[:-1])] + lines[501:],
    "long-row": lambda lines: lines[:500] + [lines[500] + " 0.0"] + lines[501:],
    "no-header": lambda lines: lines[1:],
    "header-only": lambda lines: lines[:1],
    "repeated-time": lambda lines: replace_field(lines, 501, 0, lines[500].split()[0]),
    "time-backwards": lambda lines: swap_times(lines, 500),
    "no-sampling-node": lambda lines: [" ".join(line.split()[:4] + line.split()[5:]) for line in lines],
    "empty": lambda lines: [],
}


@pytest.mark.parametrize("garble", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_waveform_fails(tmp_path, garble):
    settle_case(tmp_path)
    path = tmp_path / "settle.dat"
    text = "\n".join(garble(path.read_text().splitlines()))
    path.write_text(text + "\n" if text else "")
    with pytest.raises(MeasurementError):
        sampling.measure("settle", tmp_path)


def test_binary_waveform_fails(tmp_path):
    settle_case(tmp_path)
    (tmp_path / "settle.dat").write_bytes(b"\xff\xfe\x00time\x80\x81\n")
    with pytest.raises(MeasurementError):
        sampling.measure("settle", tmp_path)


def test_missing_waveform_fails(tmp_path):
    settle_case(tmp_path)
    (tmp_path / "settle.dat").unlink()
    with pytest.raises(MeasurementError, match="can't read"):
        sampling.measure("settle", tmp_path)


SCHEDULES = {
    "empty": "",
    "no-start": "0\n15\n0\n",
    "start-not-number": "start_ns = soon\n0\n15\n0\n",
    "start-misnamed": "begin_ns = 14.000\n0\n15\n0\n",
    "code-not-number": "start_ns = 14.000\n0\nfifteen\n0\n",
    "code-fraction": "start_ns = 14.000\n0\n7.5\n0\n",
    "code-above-range": "start_ns = 14.000\n0\n16\n0\n",
    "code-below-range": "start_ns = 14.000\n0\n-1\n0\n",
    "no-codes": "start_ns = 14.000\n",
    "more-steps-than-edges": "start_ns = 14.000\n0\n15\n0\n15\n",
}


@pytest.mark.parametrize("text", SCHEDULES.values(), ids=SCHEDULES.keys())
def test_garbled_schedule_fails(tmp_path, text):
    settle_case(tmp_path)
    (tmp_path / "settle.codes").write_text(text)
    with pytest.raises(MeasurementError):
        sampling.measure("settle", tmp_path)


def test_missing_schedule_fails(tmp_path):
    settle_case(tmp_path)
    (tmp_path / "settle.codes").unlink()
    with pytest.raises(MeasurementError, match="can't read"):
        sampling.measure("settle", tmp_path)


def test_clock_that_never_switches_fails(tmp_path):
    bench = settle_case(tmp_path)
    bench.columns["v(clk)"] = np.full(bench.time.shape, VDD)
    bench.write(tmp_path / "settle.dat")
    with pytest.raises(MeasurementError, match="never switches"):
        sampling.measure("settle", tmp_path)


def test_settle_pass_steps_are_not_measured(tmp_path):
    # 0 -> 4 is measured (4 codes up), 4 -> 15 is a pass step of one period, and 15 -> 12 is measured
    # (3 codes down, from the pass step's level). Reading the pass step as a measured one would misplace
    # every later step, and taking the direction from the last measured level would call 15 -> 12 up.
    held_settle_case(tmp_path, [(0, 3), (4, 3), (15, 1), (12, 3)])
    figures = sampling.measure("settle", tmp_path)
    assert figures["err_mv"] == pytest.approx(step_error_mv(TAU, step=4 * LSB), rel=0.01)
    assert figures["up_mv"] == pytest.approx(step_error_mv(TAU, step=4 * LSB), rel=0.01)
    assert figures["down_mv"] == pytest.approx(step_error_mv(TAU, step=3 * LSB), rel=0.01)


def test_settle_of_pass_steps_alone_fails(tmp_path):
    held_settle_case(tmp_path, [(0, 1), (15, 1)])
    with pytest.raises(MeasurementError, match="none is measured"):
        sampling.measure("settle", tmp_path)


@pytest.mark.parametrize("line", ["4 skip", "4 pass 3", "pass"])
def test_settle_garbled_step_marker_fails(tmp_path, line):
    held_settle_case(tmp_path, [(0, 3), (4, 3)])
    path = tmp_path / "settle.codes"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(MeasurementError, match="one code a line"):
        sampling.measure("settle", tmp_path)


def test_levels_with_a_pass_step_fails(tmp_path):
    levels_case(tmp_path)
    path = tmp_path / "levels.codes"
    path.write_text(path.read_text() + "15 pass\n")
    with pytest.raises(MeasurementError, match="only settle takes pass steps"):
        sampling.measure("levels", tmp_path)


# levels

def levels_case(folder, offsets=None, gain=1.0, swapped=False, codes=range(16)):
    """Codes 0 to 15 with one period each; offsets maps a code to an error in volts."""
    offsets = offsets or {}
    edges = per_edge(list(range(16)), 1, 2, 0)
    levels = np.array([gain * level(code) + offsets.get(code, 0.0) for code in edges])
    bench = Bench(len(edges))
    bench.drive(-levels if swapped else levels, outp=0.2e-9, outn=0.2e-9, sp=0.2e-9, sn=0.2e-9)
    bench.write(folder / "levels.dat")
    write_codes(folder / "levels.codes", bench.rises[2] - 1e-9, codes)
    return bench


def test_levels_ideal_staircase(tmp_path):
    levels_case(tmp_path)
    figures = sampling.measure("levels", tmp_path)
    assert figures["inl_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("offsets", [{5: 20e-3, 10: -10e-3}, {5: -10e-3, 10: 20e-3}],
                         ids=["code5-worse", "code10-worse"])
def test_levels_known_step_errors(tmp_path, offsets):
    levels_case(tmp_path, offsets)
    figures = sampling.measure("levels", tmp_path)
    assert figures["inl_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["dnl_lsb"] == pytest.approx(20 / 125, abs=1e-4)


def test_levels_end_error_moves_the_line(tmp_path):
    # code 15 high by 15 mV makes the mean step 126 mV, so code 14 sits 14 mV under the line
    levels_case(tmp_path, {15: 15e-3})
    figures = sampling.measure("levels", tmp_path)
    assert figures["inl_mv"] == pytest.approx(14.0, abs=0.01)
    assert figures["dnl_lsb"] == pytest.approx(14 / 126, abs=1e-4)


@pytest.mark.parametrize("case", [{"swapped": True}, {"gain": 2.0}, {"gain": 0.5}],
                         ids=["reversed", "double-gain", "half-gain"])
def test_levels_wrong_polarity_or_gain_fails(tmp_path, case):
    levels_case(tmp_path, **case)
    with pytest.raises(MeasurementError, match="polarity or gain"):
        sampling.measure("levels", tmp_path)


def test_levels_reversed_on_nodes_alone_fails(tmp_path):
    bench = levels_case(tmp_path)
    bench.columns["v(sp)"], bench.columns["v(sn)"] = bench.columns["v(sn)"], bench.columns["v(sp)"]
    bench.write(tmp_path / "levels.dat")
    with pytest.raises(MeasurementError, match="polarity or gain"):
        sampling.measure("levels", tmp_path)


def test_levels_cut_before_last_read_fails(tmp_path):
    bench = levels_case(tmp_path)
    bench.write(tmp_path / "levels.dat", until=last_read(bench, 16) - 0.5e-9)
    with pytest.raises(MeasurementError, match="ends"):
        sampling.measure("levels", tmp_path)


def test_levels_out_of_order_schedule_fails(tmp_path):
    levels_case(tmp_path, codes=range(15, -1, -1))
    with pytest.raises(MeasurementError, match="codes 0 to 15"):
        sampling.measure("levels", tmp_path)


# random

def random_case(folder, codes, offsets=None, node_offsets=None):
    """One code a period after two leading periods; offsets maps a step index to an error in volts."""
    offsets, node_offsets = offsets or {}, node_offsets or {}
    edges = per_edge(list(codes), 1, 2, 8)
    shift = {index + 2: value for index, value in offsets.items()}
    node_shift = {index + 2: value for index, value in node_offsets.items()}
    levels = [level(code) + shift.get(index, 0.0) for index, code in enumerate(edges)]
    nodes = [level(code) + node_shift.get(index, 0.0) for index, code in enumerate(edges)]
    bench = Bench(len(edges))
    bench.drive(levels, nodes, outp=0.1e-9, outn=0.1e-9, sp=0.1e-9, sn=0.1e-9)
    bench.write(folder / "random.dat")
    write_codes(folder / "random.codes", bench.rises[2] - 1e-9, codes)
    return bench


RANDOM_CODES = (5, 7, 5, 7, 5, 12, 7, 3)


@pytest.mark.parametrize("offsets", [{4: 0.8e-3, 6: 0.3e-3}, {4: 0.3e-3, 6: 0.8e-3}],
                         ids=["code5-worse", "code7-worse"])
def test_random_spread_is_known_difference(tmp_path, offsets):
    random_case(tmp_path, RANDOM_CODES, offsets)
    figures = sampling.measure("random", tmp_path)
    assert figures["spread_mv"] == pytest.approx(0.8, abs=1e-3)


def test_random_spread_on_sampling_nodes(tmp_path):
    random_case(tmp_path, RANDOM_CODES, node_offsets={6: -0.6e-3})
    figures = sampling.measure("random", tmp_path)
    assert figures["spread_mv"] == pytest.approx(0.6, abs=1e-3)


def test_random_skips_first_edges(tmp_path):
    random_case(tmp_path, RANDOM_CODES, {0: 5e-3, 1: 5e-3, 4: 0.2e-3})
    figures = sampling.measure("random", tmp_path)
    assert figures["spread_mv"] == pytest.approx(0.2, abs=1e-3)


def test_random_cut_before_last_read_fails(tmp_path):
    bench = random_case(tmp_path, RANDOM_CODES)
    bench.write(tmp_path / "random.dat", until=last_read(bench, len(RANDOM_CODES)) - 0.5e-9)
    with pytest.raises(MeasurementError, match="ends"):
        sampling.measure("random", tmp_path)


def test_random_without_repeated_code_fails(tmp_path):
    random_case(tmp_path, (5, 5, 1, 2, 3, 4))
    with pytest.raises(MeasurementError, match="twice"):
        sampling.measure("random", tmp_path)


# hold

HOLD_COLUMNS = COLUMNS + ("drivep", "driven", "v(vdda)", "enp", "enn", "topp", "topn")
HELD = 20
REOPEN = 0.2e-9
RECLOSE = 0.6e-9
BOOSTED = 2.3


def refresh(bench, bank, low=None, top=None, reclose=RECLOSE, droop=0.0):
    """en of one bank opened from REOPEN to `reclose` after every edge, down to low[k] at edge k (0 when
    not given), the top plate recharged to top[k] x vdd until en is back past half, and the drive falling
    by `droop` V/ns from 0.5 ns after each reclose, and at its first level from the reclose until then."""
    edges = len(bench.rises)
    low = np.zeros(edges) if low is None else np.asarray(low, dtype=float)
    top = np.ones(edges) if top is None else np.asarray(top, dtype=float)
    en = np.full(bench.time.shape, VDD)
    plate = np.full(bench.time.shape, BOOSTED)
    drive = bench.columns[f"drive{bank}"].copy()
    for update, floor, level in zip(bench.updates, low, top):
        opens, closes = update + REOPEN, update + reclose
        down = np.clip((bench.time - opens) / EDGE, 0, 1) * np.clip((closes - bench.time) / EDGE + 1, 0, 1)
        en -= (VDD - floor) * down
        plate[(bench.time >= opens) & (bench.time <= closes + EDGE / 2)] = level * VDD
        after = bench.time >= closes + 0.5e-9
        if droop:
            drive[(bench.time >= closes) & ~after] = drive[0]
            drive[after] = drive[0] - droop * 1e9 * (bench.time[after] - closes - 0.5e-9)
    bench.columns.update({f"en{bank}": en, f"top{bank}": plate, f"drive{bank}": drive})


def hold_case(folder, shifts=None, drivep=1.4, driven=1.4, until=None, columns=HOLD_COLUMNS, codes=None,
              refreshes=None):
    """Code 9 after two leading periods, its level moved by shifts[k] mV at read k, with the given drives,
    both switches refreshed at every edge as refreshes[bank] (refresh() keywords) says."""
    bench = Bench(HELD + 3)
    shifts = np.zeros(HELD) if shifts is None else np.asarray(shifts, dtype=float)
    levels = [level(9)] * 2 + list(level(9) + shifts * 1e-3) + [level(9) + shifts[-1] * 1e-3]
    bench.drive(levels, outp=TAU / 4, outn=TAU / 4, sp=TAU / 4, sn=TAU / 4)
    for name, value in (("drivep", drivep), ("driven", driven)):
        bench.columns[name] = np.array(np.broadcast_to(value, bench.time.shape), dtype=float)
    bench.columns["v(vdda)"] = np.full(bench.time.shape, VDD)
    for bank in "pn":
        refresh(bench, bank, **(refreshes or {}).get(bank, {}))
    bench.write(folder / "hold.dat", until, columns)
    write_codes(folder / "hold.codes", bench.rises[2] - 1e-9, [9] * HELD if codes is None else codes)
    return bench


def test_hold_steady_level(tmp_path):
    hold_case(tmp_path)
    figures = sampling.measure("hold", tmp_path)
    assert figures["drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["drive_v"] == pytest.approx(1.4)


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
def test_hold_drift_known(tmp_path, sign):
    # the level creeps by 0.01 mV a period, 0.19 mV at the last read
    shifts = sign * 0.01 * np.arange(HELD)
    hold_case(tmp_path, shifts)
    assert sampling.measure("hold", tmp_path)["drift_mv"] == pytest.approx(0.19, rel=0.01)


@pytest.mark.parametrize("order", [(0.3, -0.1), (-0.1, 0.3)], ids=["high-first", "low-first"])
def test_hold_drift_worst_of_both_ways(tmp_path, order):
    shifts = np.zeros(HELD)
    shifts[5], shifts[12] = order
    hold_case(tmp_path, shifts)
    assert sampling.measure("hold", tmp_path)["drift_mv"] == pytest.approx(0.3, rel=0.01)


@pytest.mark.parametrize("drivep, driven", [(1.1, 1.3), (1.3, 1.1)], ids=["p-lower", "n-lower"])
def test_hold_lowest_drive(tmp_path, drivep, driven):
    hold_case(tmp_path, drivep=drivep, driven=driven)
    assert sampling.measure("hold", tmp_path)["drive_v"] == pytest.approx(1.1)


def test_hold_drive_read_at_instants_only(tmp_path):
    # a dip between read instants is not a drive at the sampling instant
    bench = Bench(HELD + 3)
    dip = 1.4 - 1.0 * ((bench.time % PERIOD) < 0.5e-9)
    hold_case(tmp_path, drivep=dip)
    assert sampling.measure("hold", tmp_path)["drive_v"] == pytest.approx(1.4)


def test_hold_drive_off_fails(tmp_path):
    hold_case(tmp_path, driven=-0.9)
    with pytest.raises(MeasurementError, match="off"):
        sampling.measure("hold", tmp_path)


def test_hold_missing_drive_fails(tmp_path):
    hold_case(tmp_path, columns=COLUMNS + ("drivep",))
    with pytest.raises(MeasurementError, match="driven"):
        sampling.measure("hold", tmp_path)


def test_hold_cut_waveform_fails(tmp_path):
    hold_case(tmp_path, until=FIRST_EDGE + 12 * PERIOD)
    with pytest.raises(MeasurementError):
        sampling.measure("hold", tmp_path)


def test_hold_changing_code_fails(tmp_path):
    hold_case(tmp_path, codes=[9] * (HELD - 1) + [8])
    with pytest.raises(MeasurementError, match="one code"):
        sampling.measure("hold", tmp_path)


# wake

def wake_case(folder, taus=(3e-9,), ready_after=38.6e-9, bump=0.0, until=None):
    """One release a window of 16 periods, code 15 reached from the 3rd edge after release.

    ready_after is one delay or one a window, None for a window where ready never rises. A bump
    (volts, differential) is centred 40 ns after the first release. Returns the expected err_mv.
    """
    windows = len(taus)
    delays = list(ready_after) if isinstance(ready_after, (list, tuple)) else [ready_after] * windows
    bench = Bench(16 * windows)
    time = bench.time
    first = 16 * np.arange(windows)
    releases = bench.rises[first + 1] + RELEASE + EDGE / 2
    entries = bench.rises[first + 15] + PERIOD / 2 + EDGE / 2
    readies = np.array([release + delay for release, delay in zip(releases, delays) if delay is not None])
    bench.columns["v(pd)"] = VDD * (1 - ramps(time, releases - EDGE / 2) + ramps(time, entries - EDGE / 2))
    bench.columns["v(ready)"] = VDD * (ramps(time, readies - EDGE / 2) - ramps(time, entries + 0.5e-9))

    switch_on = bench.updates[first + 4] + SWITCH_ON

    def read_of(event):
        return bench.updates[np.searchsorted(bench.updates, event, side="right") - 1] + READ

    forty = read_of(releases[0] + 40e-9)

    def differential(instant, window=None):
        bumps = bump * np.exp(-0.5 * ((instant - forty) / 0.2e-9) ** 2)
        if window is None:
            return bumps
        return bumps + level(15) * -np.expm1(-(instant - switch_on[window]) / taus[window])

    steps = []
    for start, entry, tau in zip(switch_on, entries, taus):
        steps += [(start, level(15) / 2, tau), (entry + 0.3e-9, 0.0, 0.2e-9)]
    half = response(time, steps) + differential(time) / 2
    for name, sign in (("v(outp)", 1), ("v(outn)", -1), ("v(sp)", 1), ("v(sn)", -1)):
        bench.columns[name] = MID + sign * half
    bench.write(folder / "wake.dat", until, WAKE_COLUMNS)

    errors = []
    for window, delay in enumerate(delays):
        final = differential(bench.updates[first[window] + 14] + READ, window)
        errors.append(abs(differential(read_of(releases[window] + 40e-9), window) - final))
        if delay is not None:
            errors.append(abs(differential(read_of(releases[window] + delay), window) - final))
    return max(errors) * 1e3


def test_wake_known_error_at_ready(tmp_path):
    wake_case(tmp_path)
    figures = sampling.measure("wake", tmp_path)

    # ready at 38.6 ns is read 4.0 ns after its own edge, 27.55 ns after code 15 starts with tau 3 ns
    assert figures["err_mv"] == pytest.approx(level(15) * math.exp(-27.55 / 3) * 1e3, rel=0.01)
    assert figures["t_ready_ns"] == pytest.approx(38.6, abs=1e-6)


@pytest.mark.parametrize("taus", [(3e-9, 2e-9, 2e-9), (2e-9, 2e-9, 3e-9)], ids=["first-worse", "last-worse"])
def test_wake_worst_release(tmp_path, taus):
    expected = wake_case(tmp_path, taus)
    figures = sampling.measure("wake", tmp_path)
    assert expected == pytest.approx(level(15) * math.exp(-27.55 / 3) * 1e3, rel=1e-3)
    assert figures["err_mv"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("bump", [0.0, -5e-3], ids=["ready-worse", "forty-ns-worse"])
def test_wake_worse_of_ready_and_forty_ns(tmp_path, bump):
    # ready at 34 ns falls one period before release + 40 ns
    expected = wake_case(tmp_path, ready_after=34e-9, bump=bump)
    figures = sampling.measure("wake", tmp_path)
    assert expected == pytest.approx(5.09 if bump else level(15) * math.exp(-22.55 / 3) * 1e3, rel=0.01)
    assert figures["err_mv"] == pytest.approx(expected, rel=0.01)


def test_wake_reads_at_read_instants(tmp_path):
    # ready rises halfway up the load gate's closing edge, which must not matter
    wake_case(tmp_path, ready_after=37.5e-9)
    figures = sampling.measure("wake", tmp_path)
    assert figures["err_mv"] == pytest.approx(level(15) * math.exp(-27.55 / 3) * 1e3, rel=0.01)


def test_wake_late_ready_gives_no_error(tmp_path, capsys):
    wake_case(tmp_path, ready_after=43.6e-9)
    figures = sampling.measure("wake", tmp_path)
    assert "err_mv" not in figures
    assert figures["t_ready_ns"] == pytest.approx(43.6, abs=1e-6)
    assert "later than 40 ns" in capsys.readouterr().err


def test_wake_late_in_one_release_gives_no_error(tmp_path):
    wake_case(tmp_path, (3e-9, 3e-9, 3e-9), (38.6e-9, 41.0e-9, 38.6e-9))
    figures = sampling.measure("wake", tmp_path)
    assert "err_mv" not in figures
    assert figures["t_ready_ns"] == pytest.approx(41.0, abs=1e-6)


def test_wake_missing_ready_gives_no_error(tmp_path, capsys):
    wake_case(tmp_path, (3e-9, 3e-9), (38.6e-9, None))
    figures = sampling.measure("wake", tmp_path)
    assert "err_mv" not in figures
    assert figures["t_ready_ns"] == pytest.approx(70.0, abs=1e-6)
    assert "lower bound" in capsys.readouterr().err


def test_wake_without_release_fails(tmp_path):
    bench = Bench(20)
    bench.columns["v(pd)"] = np.full(bench.time.shape, VDD)
    bench.columns["v(ready)"] = np.zeros(bench.time.shape)
    bench.write(tmp_path / "wake.dat", columns=WAKE_COLUMNS)
    with pytest.raises(MeasurementError, match="never released"):
        sampling.measure("wake", tmp_path)


def test_wake_without_ready_column_fails(tmp_path):
    wake_case(tmp_path)
    path = tmp_path / "wake.dat"
    path.write_text("".join(" ".join(line.split()[:-1]) + "\n" for line in path.read_text().splitlines()))
    with pytest.raises(MeasurementError, match="no column v.ready."):
        sampling.measure("wake", tmp_path)


def test_wake_cut_before_settled_read_fails(tmp_path):
    wake_case(tmp_path, until=FIRST_EDGE + PERIOD + RELEASE + 39.5e-9)
    with pytest.raises(MeasurementError, match="waveform ends"):
        sampling.measure("wake", tmp_path)


def test_wake_output_still_moving_fails(tmp_path):
    wake_case(tmp_path, taus=(15e-9,))
    with pytest.raises(MeasurementError, match="still moving"):
        sampling.measure("wake", tmp_path)


def test_wake_cut_before_ready_fails(tmp_path):
    wake_case(tmp_path, until=FIRST_EDGE + PERIOD + RELEASE + 30e-9)
    with pytest.raises(MeasurementError):
        sampling.measure("wake", tmp_path)


def test_wake_cut_before_power_down_fails(tmp_path):
    wake_case(tmp_path, until=FIRST_EDGE + PERIOD + RELEASE + 45e-9)
    with pytest.raises(MeasurementError):
        sampling.measure("wake", tmp_path)


# noise

BOOSTED_P = range(5, 14)
BOOSTED_N = range(3, 12)
FORCED = ("pboost8", "nboost8", "xloadp_gate", "xloadn_gate")


def operating_point(vdd=1.8):
    point = {"cen_lo": 0.0, "cenb_hi": vdd}
    for code in range(16):
        for bank, boosted in (("p", BOOSTED_P), ("n", BOOSTED_N)):
            on = code == 8
            if code not in boosted:
                point[f"{bank}en{code}_{'hi' if on else 'lo'}"] = vdd if on else 0.0
            elif not on:
                point[f"{bank}boost{code}_lo"] = 0.0
            point[f"{bank}enb{code}_{'lo' if on else 'hi'}"] = 0.0 if on else vdd
    for gate in FORCED:
        point[f"{gate}_boost"] = point[f"{gate}_source"] = 0.9 + vdd
    point.update(vdd=vdd, outp=0.9, outn=0.9)
    return point


def noise_totals(total="1.500000e-04", low="1.500000e-04", high="1.500000e-04", full="1.800000e-04"):
    return f"total {total}\ntotal_full {full}\ntotal_low {low}\ntotal_high {high}\n"


def noise_case(folder, point=None, totals=None):
    point = operating_point() if point is None else point
    (folder / "noise.op").write_text("".join(f"{name} {value:.6e}\n" for name, value in point.items()))
    (folder / "noise.total").write_text(noise_totals() if totals is None else totals)


def test_noise_good_point(tmp_path):
    noise_case(tmp_path)
    assert sampling.measure("noise", tmp_path)["vn_uv"] == pytest.approx(150.0, rel=1e-9)


def test_noise_prints_the_integral_to_1_thz(tmp_path):
    noise_case(tmp_path)
    assert sampling.measure("noise", tmp_path)["vn_full_uv"] == pytest.approx(180.0, rel=1e-9)


def test_noise_integral_to_1_thz_below_the_band_fails(tmp_path):
    noise_case(tmp_path, totals=noise_totals(full="1.400000e-04"))
    with pytest.raises(MeasurementError, match="1 THz"):
        sampling.measure("noise", tmp_path)


@pytest.mark.parametrize("name, value", [("penb3_hi", 1.74), ("pen3_lo", 0.06), ("nen0_hi", 1.74), ("nenb8_lo", -0.06),
                                         ("pboost9_lo", 0.06)])
def test_noise_gate_off_its_rail_fails(tmp_path, name, value):
    point = operating_point()
    point[name] = value
    noise_case(tmp_path, point)
    with pytest.raises(MeasurementError, match=name):
        sampling.measure("noise", tmp_path)


@pytest.mark.parametrize("name, value", [("penb3_hi", 1.76), ("nenb8_lo", 0.04), ("pen3_lo", 0.04)])
def test_noise_gate_near_its_rail_passes(tmp_path, name, value):
    point = operating_point()
    point[name] = value
    noise_case(tmp_path, point)
    assert sampling.measure("noise", tmp_path)["vn_uv"] == pytest.approx(150.0)


@pytest.mark.parametrize("gate", FORCED)
@pytest.mark.parametrize("offset", [-0.06, 0.06], ids=["below", "above"])
def test_noise_boosted_gate_off_its_source_fails(tmp_path, gate, offset):
    point = operating_point()
    point[f"{gate}_boost"] += offset
    noise_case(tmp_path, point)
    with pytest.raises(MeasurementError, match=f"{gate}_boost .* from its source"):
        sampling.measure("noise", tmp_path)


@pytest.mark.parametrize("gate", FORCED)
def test_noise_boosted_gate_left_at_vss_fails(tmp_path, gate):
    point = operating_point()
    point[f"{gate}_boost"] = 0.0
    noise_case(tmp_path, point)
    with pytest.raises(MeasurementError, match=f"{gate}_boost"):
        sampling.measure("noise", tmp_path)


def test_noise_boosted_gate_judged_against_its_own_source(tmp_path):
    # 2.7 V is 900 mV above the vdd rail, so a rail check would fail it
    point = operating_point()
    point["pboost8_source"] = point["pboost8_boost"] = 2.74
    point["nboost8_boost"] = point["nboost8_source"] - 0.04
    noise_case(tmp_path, point)
    assert sampling.measure("noise", tmp_path)["vn_uv"] == pytest.approx(150.0)


@pytest.mark.parametrize("drop", ["pboost8_source", "pboost8_boost"])
def test_noise_unpaired_boosted_gate_fails(tmp_path, drop):
    point = operating_point()
    del point[drop]
    noise_case(tmp_path, point)
    with pytest.raises(MeasurementError, match="pboost8"):
        sampling.measure("noise", tmp_path)


def test_noise_all_select_low_fails(tmp_path):
    point = operating_point()
    for bank in ("p", "n"):
        point[f"{bank}enb8_lo"] = 1.8
    point["pboost8_boost"] = point["nboost8_boost"] = 0.0
    noise_case(tmp_path, point)
    with pytest.raises(MeasurementError, match="from its (rail|source)"):
        sampling.measure("noise", tmp_path)


@pytest.mark.parametrize("outp, outn", [(0.901, 0.899), (0.899, 0.901)], ids=["plus-2mV", "minus-2mV"])
def test_noise_unbalanced_outputs_fail(tmp_path, outp, outn):
    point = operating_point()
    point.update(outp=outp, outn=outn)
    noise_case(tmp_path, point)
    with pytest.raises(MeasurementError, match="outp - outn"):
        sampling.measure("noise", tmp_path)


def test_noise_small_imbalance_passes(tmp_path):
    point = operating_point()
    point.update(outp=0.90025, outn=0.89975)
    noise_case(tmp_path, point)
    assert sampling.measure("noise", tmp_path)["vn_uv"] == pytest.approx(150.0)


@pytest.mark.parametrize("low, high", [(1.52e-4, 1.5e-4), (1.5e-4, 1.52e-4), (1.48e-4, 1.5e-4), (1.5e-4, 1.48e-4)],
                         ids=["low-up", "high-up", "low-down", "high-down"])
def test_noise_forcing_moves_figure_fails(tmp_path, low, high):
    noise_case(tmp_path, totals=noise_totals(low=f"{low:.6e}", high=f"{high:.6e}"))
    with pytest.raises(MeasurementError, match="forcing resistors"):
        sampling.measure("noise", tmp_path)


def test_noise_forcing_within_one_percent_passes(tmp_path):
    noise_case(tmp_path, totals=noise_totals(total="2.000000e-04", low="1.985000e-04", high="2.015000e-04", full="2.400000e-04"))
    assert sampling.measure("noise", tmp_path)["vn_uv"] == pytest.approx(200.0, rel=1e-9)


NOISE_TOTALS = {"zero": noise_totals(total="0"), "negative": noise_totals(total="-1.5e-04"),
                "nan": noise_totals(high="nan"), "text": noise_totals(low="1.5e-04V?"),
                "two-values": "total 1e-4 2e-4\ntotal_full 2e-4\ntotal_low 1e-4\ntotal_high 1e-4\n",
                "one-total": "total 1.5e-04\n", "no-full": "total 1.5e-04\ntotal_low 1.5e-04\ntotal_high 1.5e-04\n", "bare-number": "1.5e-04\n", "unknown-name": noise_totals() + "total_mid 1e-4\n",
                "empty": ""}


@pytest.mark.parametrize("totals", NOISE_TOTALS.values(), ids=NOISE_TOTALS.keys())
def test_noise_bad_total_fails(tmp_path, totals):
    noise_case(tmp_path, totals=totals)
    with pytest.raises(MeasurementError):
        sampling.measure("noise", tmp_path)


def garble_point(change):
    def garbled(folder):
        noise_case(folder)
        path = folder / "noise.op"
        path.write_text(change(path.read_text()))
    return garbled


NOISE_POINTS = {
    "missing-file": lambda folder: (noise_case(folder), (folder / "noise.op").unlink()),
    "empty": garble_point(lambda text: ""),
    "no-vdd": garble_point(lambda text: "".join(line + "\n" for line in text.splitlines()
                                                if not line.startswith("vdd "))),
    "no-gates": garble_point(lambda text: "vdd 1.8\noutp 0.9\noutn 0.9\n"),
    "unmarked-gate": garble_point(lambda text: text + "pen16 0.0\n"),
    "repeated-name": garble_point(lambda text: text + "pen3_lo 0.0\n"),
    "text-value": garble_point(lambda text: text.replace("cen_lo 0.000000e+00", "cen_lo low")),
    "three-fields": garble_point(lambda text: text.replace("cen_lo 0.000000e+00", "cen_lo 0.0 V")),
    "nan": garble_point(lambda text: text.replace("cen_lo 0.000000e+00", "cen_lo nan")),
}


@pytest.mark.parametrize("prepare", NOISE_POINTS.values(), ids=NOISE_POINTS.keys())
def test_noise_bad_operating_point_fails(tmp_path, prepare):
    prepare(tmp_path)
    with pytest.raises(MeasurementError):
        sampling.measure("noise", tmp_path)


# command line

def run_tool(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(TOOLS / "sampling.py"), *arguments], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_command_prints_figures(tmp_path):
    settle_case(tmp_path, outp=0.5e-9, outn=0.5e-9, sp=0.5e-9, sn=0.5e-9)
    result = run_tool(tmp_path, "settle")
    assert result.returncode == 0, result.stderr

    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.split()
        assert equals == "="
        figures[name] = float(value)
    assert set(figures) == {"err_mv", "err3_mv", "errp_mv", "errn_mv", "up_mv", "down_mv"}
    assert figures["err_mv"] == pytest.approx(step_error_mv(0.5e-9), abs=2e-4)


def test_command_reads_given_schedule(tmp_path):
    settle_case(tmp_path)
    schedule = (tmp_path / "settle.codes").rename(tmp_path / "steps.txt")
    result = run_tool(tmp_path, "settle", str(schedule))
    assert result.returncode == 0, result.stderr
    assert "err_mv = " in result.stdout


def test_command_fails_on_cut_waveform(tmp_path):
    bench = settle_case(tmp_path)
    bench.write(tmp_path / "settle.dat", until=last_read(bench, 9) - 0.5e-9)
    result = run_tool(tmp_path, "settle")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("sampling settle: waveform ends")


def test_command_rejects_unknown_bench(tmp_path):
    result = run_tool(tmp_path, "pd")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "usage" in result.stderr


# hold: refresh of the held switches

def test_hold_refreshed_every_edge(tmp_path):
    hold_case(tmp_path)
    figures = sampling.measure("hold", tmp_path)
    assert figures["refresh_missed"] == 0
    assert figures["droop_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("bank", "pn")
def test_hold_switch_not_reopened(tmp_path, bank):
    # en falls to 30 % of vdd at two held edges only, in one bank
    low = np.zeros(HELD + 3)
    low[[4, 9]] = 0.3 * VDD
    hold_case(tmp_path, refreshes={bank: {"low": low}})
    assert sampling.measure("hold", tmp_path)["refresh_missed"] == 2


def test_hold_reopen_limit(tmp_path):
    # 9 % of vdd reopens, 11 % does not
    low = np.zeros(HELD + 3)
    low[5], low[6] = 0.09 * VDD, 0.11 * VDD
    hold_case(tmp_path, refreshes={"n": {"low": low}})
    assert sampling.measure("hold", tmp_path)["refresh_missed"] == 1


@pytest.mark.parametrize("bank", "pn")
def test_hold_capacitor_not_recharged(tmp_path, bank):
    # top plate 6 % short of vdd at one edge, 4 % at another
    top = np.ones(HELD + 3)
    top[7], top[8] = 0.94, 0.96
    hold_case(tmp_path, refreshes={bank: {"top": top}})
    assert sampling.measure("hold", tmp_path)["refresh_missed"] == 1


def test_hold_missed_edges_counted_once(tmp_path):
    # both banks miss edge 6, and the n bank misses edge 12 too
    low = np.zeros(HELD + 3)
    low[6] = VDD
    other = low.copy()
    other[12] = VDD
    hold_case(tmp_path, refreshes={"p": {"low": low}, "n": {"low": other}})
    assert sampling.measure("hold", tmp_path)["refresh_missed"] == 2


def test_hold_switch_still_open_at_read_missed(tmp_path):
    # en comes back only after the read instant
    hold_case(tmp_path, refreshes={"p": {"reclose": READ + 0.2e-9}})
    assert sampling.measure("hold", tmp_path)["refresh_missed"] == HELD


def test_hold_dead_refresh_misses_every_edge(tmp_path):
    hold_case(tmp_path, refreshes={"p": {"low": np.full(HELD + 3, VDD)}, "n": {"low": np.full(HELD + 3, VDD)}})
    assert sampling.measure("hold", tmp_path)["refresh_missed"] == HELD


def test_hold_droop_known(tmp_path):
    # 1 mV/ns from 0.5 ns after the reclose at 0.6 ns to the next edge, 3.9 ns later
    hold_case(tmp_path, refreshes={"p": {"droop": 1e-3}})
    assert sampling.measure("hold", tmp_path)["droop_mv"] == pytest.approx(3.9, rel=0.02)


def test_hold_drive_still_rising_is_no_droop(tmp_path):
    # a drive that keeps rising after the reclose loses nothing before the next edge
    hold_case(tmp_path, refreshes={"p": {"droop": -1e-3}})
    assert sampling.measure("hold", tmp_path)["droop_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("order", [(1e-3, 2e-3), (2e-3, 1e-3)], ids=["n-larger", "p-larger"])
def test_hold_droop_larger_bank(tmp_path, order):
    hold_case(tmp_path, refreshes={"p": {"droop": order[0]}, "n": {"droop": order[1]}})
    assert sampling.measure("hold", tmp_path)["droop_mv"] == pytest.approx(7.8, rel=0.02)


@pytest.mark.parametrize("column", ["enn", "topp", "v(vdda)"])
def test_hold_missing_refresh_column_fails(tmp_path, column):
    hold_case(tmp_path, columns=tuple(name for name in HOLD_COLUMNS if name != column))
    with pytest.raises(MeasurementError, match=re.escape(column)):
        sampling.measure("hold", tmp_path)


def test_hold_switch_off_at_edge_fails(tmp_path):
    bench = Bench(HELD + 3)
    hold_case(tmp_path)
    data = np.loadtxt(tmp_path / "hold.dat", skiprows=1)
    names = (tmp_path / "hold.dat").read_text().split("\n")[0].split()
    data[:, names.index("enp")] = np.where((bench.time > bench.rises[10] - 1e-9) & (bench.time < bench.rises[10] + 0.1e-9), 0.0, data[:, names.index("enp")])
    np.savetxt(tmp_path / "hold.dat", data, fmt="% .12e", header=" ".join(names), comments="")
    with pytest.raises(MeasurementError, match="enp is low"):
        sampling.measure("hold", tmp_path)


def test_hold_unpowered_fails(tmp_path):
    bench = hold_case(tmp_path)
    data = np.loadtxt(tmp_path / "hold.dat", skiprows=1)
    names = (tmp_path / "hold.dat").read_text().split("\n")[0].split()
    data[:, names.index("v(vdda)")] = 0.0
    np.savetxt(tmp_path / "hold.dat", data, fmt="% .12e", header=" ".join(names), comments="")
    with pytest.raises(MeasurementError, match="not powered"):
        sampling.measure("hold", tmp_path)
