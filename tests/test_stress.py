import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

PROJECT = Path(__file__).resolve().parents[1]
TOOLS = PROJECT / "tools"
sys.path.insert(0, str(TOOLS))

import netlists  # noqa: E402
import stress  # noqa: E402
from sampling import MeasurementError, Waveform  # noqa: E402

PERIOD = 5e-9
FIRST_EDGE = 5e-9
EDGE = 0.1e-9
GRID = 10e-12
VDD = 1.8
RELEASE = 12.5e-9
START = 24e-9
CODES = [0, 13, 13, 13]
INSTANTS = FIRST_EDGE + PERIOD * (4 + np.arange(len(CODES))) + EDGE / 2 + 4e-9
STOP = 46e-9

TINY_NETLIST = """stress test netlist
.subckt hll_boot en enb tap gate vdda vss
xfollow bottom gate tap vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xcharge top gate vdda top sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ; well on the boosted node
xbottom bottom enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends hll_boot
.subckt hll_driver in out vdda vss
xinv out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends hll_driver
.subckt hairlineladder clk pd tap vdda vss
xdrive pd enb vdda vss hll_driver
xboot1 en enb
+ tap boost vdda vss hll_boot
.ends hairlineladder
xdut clk pd tap vdda 0 hairlineladder
xload clk pd tap gate vdda 0 hll_boot
"""
TINY_NETS = {"tap": 1.2, "vdda": VDD, "xdut.boost": 0.0, "xdut.xboot1.bottom": 0.0, "xdut.xboot1.top": VDD,
             "xdut.enb": VDD}
TINY_DRIVER = stress.Driver("xdut.xboot1", "xdut.enb", "xdut.xboot1.top")
# enb of a driver low over each span, with turn-ons at 26.05 and 30.85 ns and turn-offs at 30.05 and 35.55 ns
SPANS = [(26e-9, 30e-9), (30.8e-9, 35.5e-9)]


def ramp(time, start, low, high):
    return low + (high - low) * np.clip((time - start) / EDGE, 0.0, 1.0)


def shape(time, points):
    """Piecewise-linear trace through (time, value) points, flat outside them."""
    times, values = zip(*points)
    return np.interp(time, times, values)


class Bench:
    """Clock and pd as the stress stimulus drives them, on a 10 ps grid that holds every read instant."""

    def __init__(self, stop=STOP):
        self.time = np.round(np.arange(round(stop / GRID) + 1) * GRID, 15)
        rises = FIRST_EDGE + PERIOD * np.arange(int((stop - FIRST_EDGE) / PERIOD) + 1)
        rises = rises[rises + PERIOD / 2 + EDGE < stop]
        clock = np.zeros_like(self.time)
        for rise in rises:
            clock += ramp(self.time, rise, 0.0, VDD) - ramp(self.time, rise + PERIOD / 2, 0.0, VDD)
        self.columns = {"v(clk)": clock, "v(pd)": ramp(self.time, RELEASE, VDD, 0.0)}

    def set(self, net, value):
        self.columns[stress.column(net)] = np.broadcast_to(np.asarray(value, dtype=float), self.time.shape)

    def write(self, path, until=None, leave_out=()):
        names = [name for name in self.columns if name not in leave_out]
        keep = self.time <= (self.time[-1] if until is None else until)
        data = np.column_stack([self.time] + [self.columns[name] for name in names])[keep]
        np.savetxt(path, data, fmt="% .12e", header=" ".join(["time"] + names), comments="")
        return path


def switching(bench, name, spans=SPANS, driver=None):
    """enb of a driver low over each (on, off) span with 100 ps edges, and its top plate at vdda."""
    driver = driver or stress.Driver(name, f"{name}.enb", f"{name}.top")
    enb = np.full(bench.time.shape, VDD)
    for on, off in spans:
        enb -= ramp(bench.time, on, 0.0, VDD) - ramp(bench.time, off, 0.0, VDD)
    for net, value in ((driver.enb, enb), (driver.top, VDD), ("vdda", VDD)):
        bench.set(net, value)
    return driver


def device(path, kind, drain, gate, source, body):
    return stress.Device(path, kind, "hll_boot", {"d": drain, "g": gate, "s": source, "b": body})


def judge(tmp_path, bench, devices):
    wave = Waveform(bench.write(tmp_path / "stress.dat"))
    return stress.stress_figures(wave, devices, START, CODES)


def quiet_nfet(bench, name, drain=1.0, gate=1.0, source=1.0):
    """An nfet on ground whose nets sit still, off and reverse-biased unless told otherwise."""
    for terminal, value in (("d", drain), ("g", gate), ("s", source)):
        bench.set(f"{name}.{terminal}", value)
    return device(name, "n", f"{name}.d", f"{name}.g", f"{name}.s", "0")


def vds_nfet(bench, name, vds, source=0.25):
    """An nfet with its gate midway between source and drain, so Vds is its largest pair."""
    return quiet_nfet(bench, name, drain=source + vds, gate=source + np.asarray(vds) / 2, source=source)


def pulse(time, start, low, high, width):
    return shape(time, [(start, low), (start + EDGE, high), (start + EDGE + width, high), (start + 2 * EDGE + width, low)])


# steady instants

def test_known_vds_at_steady_instant(tmp_path):
    bench = Bench()
    judged = [quiet_nfet(bench, "xa", drain=1.75, gate=1.0, source=0.25)]
    figures, _ = judge(tmp_path, bench, judged)
    assert figures["vmax_steady_v"] == pytest.approx(1.5, abs=1e-12)
    assert figures["vpeak_v"] == pytest.approx(1.5, abs=1e-12)
    assert figures["junction_fwd_v"] == 0
    assert figures["junction_peak_v"] == 0
    assert figures["t_over_ps"] == 0


@pytest.mark.parametrize("vds, expected", [(1.98003, 1.98), (1.9804, 1.98), (1.9806, 1.981)])
def test_steady_resolution(tmp_path, vds, expected):
    bench = Bench()
    figures, _ = judge(tmp_path, bench, [vds_nfet(bench, "xa", vds)])
    assert figures["vmax_steady_v"] == pytest.approx(expected, abs=1e-12)


def test_value_at_one_steady_instant(tmp_path):
    bench = Bench()
    vds = shape(bench.time, [(INSTANTS[2] - 1e-9, 1.0), (INSTANTS[2], 1.9), (INSTANTS[2] + 1e-9, 1.0)])
    judged = [vds_nfet(bench, "xa", vds)]
    figures, notes = judge(tmp_path, bench, judged)
    assert figures["vmax_steady_v"] == pytest.approx(1.9, abs=1e-12)
    assert any(note.startswith("vmax_steady_v from xa vds") and "(code 13)" in note for note in notes)


def test_first_code_edge_counts(tmp_path):
    bench = Bench()
    vds = shape(bench.time, [(INSTANTS[0] - 1e-9, 1.0), (INSTANTS[0], 1.7), (INSTANTS[0] + 1e-9, 1.0)])
    judged = [vds_nfet(bench, "xa", vds)]
    figures, notes = judge(tmp_path, bench, judged)
    assert figures["vmax_steady_v"] == pytest.approx(1.7, abs=1e-12)
    assert any(note.startswith("vmax_steady_v from xa vds") and "(code 0)" in note for note in notes)


def test_peak_between_steady_instants(tmp_path):
    bench = Bench()
    judged = [vds_nfet(bench, "xa", pulse(bench.time, (INSTANTS[1] + INSTANTS[2]) / 2, 1.0, 2.3, 0.4e-9))]
    figures, _ = judge(tmp_path, bench, judged)
    assert figures["vmax_steady_v"] == pytest.approx(1.0, abs=1e-12)
    assert figures["vpeak_v"] == pytest.approx(2.3, abs=1e-12)
    assert figures["t_over_ps"] == pytest.approx(400 + 2 * 100 * 0.31 / 1.3, abs=1e-6)


@pytest.mark.parametrize("gate", [3.3, -1.3])
def test_time_over_either_polarity(tmp_path, gate):
    bench = Bench()
    judged = [quiet_nfet(bench, "xa")]
    bench.set("xa.g", pulse(bench.time, (INSTANTS[1] + INSTANTS[2]) / 2, 1.0, gate, 0.2e-9))
    figures, notes = judge(tmp_path, bench, judged)
    assert figures["vpeak_v"] == pytest.approx(2.3, abs=1e-12)
    assert figures["t_over_ps"] == pytest.approx(200 + 2 * 100 * 0.31 / 2.3, abs=1e-6)
    assert any(note.startswith("t_over_ps from xa vgs") for note in notes)


def test_peak_before_release_is_left_out(tmp_path):
    bench = Bench()
    judged = [vds_nfet(bench, "xa", pulse(bench.time, 6e-9, 1.0, 2.3, 0.4e-9))]
    figures, _ = judge(tmp_path, bench, judged)
    assert figures["vpeak_v"] == pytest.approx(1.0, abs=1e-12)
    assert figures["t_over_ps"] == 0


@pytest.mark.parametrize("level", [1.981, 1.989])
def test_time_over_ignores_the_first_10_mv(tmp_path, level):
    bench = Bench()
    judged = [vds_nfet(bench, "xa", shape(bench.time, [(RELEASE, 1.0), (RELEASE + 1e-9, level)]))]
    figures, _ = judge(tmp_path, bench, judged)
    assert figures["vpeak_v"] == pytest.approx(level, abs=1e-12)
    assert figures["t_over_ps"] == 0


# time over, per turn-on: windows from one updating edge to the next (25.05 to 30.05 ns here)

@pytest.mark.parametrize("second, expected", [(28e-9, 2 * 300.0), (31e-9, 300.0)])
def test_time_over_adds_up_within_one_turn_on(tmp_path, second, expected):
    bench = Bench()
    ramp_part = 2 * 100 * 0.11 / 1.1
    vds = pulse(bench.time, 26e-9, 1.0, 2.1, 0.3e-9 - ramp_part * 1e-12) + pulse(bench.time, second, 0.0, 1.1,
                                                                                  0.3e-9 - ramp_part * 1e-12)
    figures, notes = judge(tmp_path, bench, [vds_nfet(bench, "xa", vds)])
    assert figures["t_over_ps"] == pytest.approx(expected, abs=1e-6)
    assert any(note.startswith("t_over_ps from xa vds") and "from 25.050 ns" in note for note in notes)


def test_time_over_takes_one_device_at_a_time(tmp_path):
    bench = Bench()
    judged = [vds_nfet(bench, name, pulse(bench.time, start, 1.0, 2.1, 0.3e-9))
              for name, start in (("xa", 26e-9), ("xb", 28e-9))]
    figures, _ = judge(tmp_path, bench, judged)
    assert figures["t_over_ps"] == pytest.approx(300 + 2 * 100 * 0.11 / 1.1, abs=1e-6)


# gate to bulk

@pytest.mark.parametrize("kind, gate, channel, body, expected", [
    ("n", 2.0, 1.9, "0", 2.0),      # off, Vgs 0.1 V
    ("n", 2.0, 1.5, "0", 0.5),      # on, Vgs 0.5 V, Vgb not counted
    ("p", 0.1, 0.3, "well", 2.4),   # off, Vsg 0.2 V
    ("p", 0.0, 1.0, "well", 1.0),   # on, Vsg 1.0 V, Vgb not counted
])
def test_gate_to_bulk_only_while_off(tmp_path, kind, gate, channel, body, expected):
    bench = Bench()
    bench.set("well", 2.5)
    bench.set("xa.d", channel)
    bench.set("xa.s", channel)
    bench.set("xa.g", gate)
    judged = [device("xa", kind, "xa.d", "xa.g", "xa.s", body)]
    figures, _ = judge(tmp_path, bench, judged)
    assert figures["vmax_steady_v"] == pytest.approx(expected, abs=1e-12)


def test_gate_to_bulk_counts_as_on_with_one_side_conducting(tmp_path):
    bench = Bench()
    judged = [quiet_nfet(bench, "xa", drain=1.0, gate=2.2, source=2.1)]
    figures, _ = judge(tmp_path, bench, judged)
    assert figures["vmax_steady_v"] == pytest.approx(1.2, abs=1e-12)


# junctions

@pytest.mark.parametrize("kind, drain, source, body, expected", [
    ("p", 1.75, 1.6, 1.6, 0.15),      # drain above the n-well
    ("p", 1.0, 1.0, 1.8, 0.0),        # reverse-biased
    ("p", 1.80008, 1.8, 1.8, 0.0),    # channel drop of a recharging pfet
    ("p", 1.8004, 1.8, 1.8, 0.0),
    ("p", 1.8012, 1.8, 1.8, 0.001),
    ("n", 0.5, -0.1, 0.0, 0.1),       # source below the body
    ("n", 0.5, 0.4, 0.0, 0.0),
])
def test_junction_forward_bias(tmp_path, kind, drain, source, body, expected):
    bench = Bench()
    for net, value in (("xa.d", drain), ("xa.s", source), ("xa.b", body)):
        bench.set(net, value)
    bench.set("xa.g", source if kind == "n" else body)
    figures, _ = judge(tmp_path, bench, [device("xa", kind, "xa.d", "xa.g", "xa.s", "xa.b")])
    assert figures["junction_fwd_v"] == pytest.approx(expected, abs=1e-12)
    assert figures["junction_fwd_v"] >= 0


def test_junction_forward_between_instants_is_left_out(tmp_path):
    bench = Bench()
    judged = [device("xa", "p", "xa.d", "xa.g", "xa.s", "vdda")]
    bench.set("vdda", VDD)
    bench.set("xa.g", VDD)
    bench.set("xa.s", 1.0)
    bench.set("xa.d", pulse(bench.time, (INSTANTS[1] + INSTANTS[2]) / 2, 1.0, 2.4, 0.1e-9))
    figures, notes = judge(tmp_path, bench, judged)
    assert figures["junction_fwd_v"] == 0
    assert figures["junction_peak_v"] == pytest.approx(0.6, abs=1e-12)
    assert any(note.startswith("junction_peak_v from xa db, 0.6000 V") for note in notes)


@pytest.mark.parametrize("kind, low, expected", [
    ("n", -0.15, 0.15),    # source below the substrate
    ("n", 0.15, 0.0),
    ("p", -0.15, 0.0),     # below the n-well is reverse for a pfet
    ("p", 1.15, 0.15),
])
def test_junction_peak_sign(tmp_path, kind, low, expected):
    bench = Bench()
    bench.set("well", 1.0)
    bench.set("xa.d", 1.0)
    bench.set("xa.g", 0.5)
    bench.set("xa.s", pulse(bench.time, (INSTANTS[1] + INSTANTS[2]) / 2, 0.5, low, 0.1e-9))
    body = "0" if kind == "n" else "well"
    figures, _ = judge(tmp_path, bench, [device("xa", kind, "xa.d", "xa.g", "xa.s", body)])
    assert figures["junction_peak_v"] == pytest.approx(expected, abs=1e-12)


def test_junction_peak_before_release_is_left_out(tmp_path):
    bench = Bench()
    bench.set("xa.s", pulse(bench.time, 6e-9, 0.5, -0.3, 0.4e-9))
    bench.set("xa.d", 1.0)
    bench.set("xa.g", 0.5)
    figures, notes = judge(tmp_path, bench, [device("xa", "n", "xa.d", "xa.g", "xa.s", "0")])
    assert figures["junction_peak_v"] == 0
    assert any(note.startswith("junction_peak_v: every source and drain junction reverse-biased") for note in notes)


# the worst of several

@pytest.mark.parametrize("order", [("xa", "xb"), ("xb", "xa")])
@pytest.mark.parametrize("figure, sources, worst", [
    ("vmax_steady_v", {"xa": 0.4, "xb": 0.2}, 1.4),
    ("junction_fwd_v", {"xa": -0.05, "xb": -0.12}, 0.12),
])
def test_worst_device_in_either_order(tmp_path, order, figure, sources, worst):
    bench = Bench()
    judged = [quiet_nfet(bench, name, drain=1.6, gate=sources[name], source=sources[name]) for name in order]
    figures, notes = judge(tmp_path, bench, judged)
    assert figures[figure] == pytest.approx(worst, abs=1e-12)
    assert any(note.startswith(f"{figure} from xb ") for note in notes)


@pytest.mark.parametrize("order", [("xa", "xb"), ("xb", "xa")])
def test_junction_peak_in_either_order(tmp_path, order):
    bench = Bench()
    middle = (INSTANTS[1] + INSTANTS[2]) / 2
    lows = {"xa": -0.08, "xb": -0.21}
    for name in order:
        bench.set(f"{name}.d", 1.0)
        bench.set(f"{name}.g", 0.5)
        bench.set(f"{name}.s", pulse(bench.time, middle, 0.5, lows[name], 0.1e-9))
    judged = [device(name, "n", f"{name}.d", f"{name}.g", f"{name}.s", "0") for name in order]
    figures, notes = judge(tmp_path, bench, judged)
    assert figures["junction_peak_v"] == pytest.approx(0.21, abs=1e-12)
    assert any(note.startswith("junction_peak_v from xb sb") for note in notes)


@pytest.mark.parametrize("order", [("xa", "xb"), ("xb", "xa")])
def test_longest_time_over_in_either_order(tmp_path, order):
    bench = Bench()
    middle = (INSTANTS[1] + INSTANTS[2]) / 2
    pulses = {"xa": pulse(bench.time, middle, 1.0, 2.3, 0.2e-9), "xb": pulse(bench.time, middle, 1.0, 2.1, 0.6e-9)}
    judged = [vds_nfet(bench, name, pulses[name]) for name in order]
    figures, notes = judge(tmp_path, bench, judged)
    assert figures["vpeak_v"] == pytest.approx(2.3, abs=1e-12)
    assert figures["t_over_ps"] == pytest.approx(600 + 2 * 100 * 0.11 / 1.1, abs=1e-6)
    assert any(note.startswith("vpeak_v from xa vds") for note in notes)
    assert any(note.startswith("t_over_ps from xb vds") for note in notes)


# hll_boot top plate

def drive(tmp_path, bench, found):
    wave = Waveform(bench.write(tmp_path / "stress.dat"))
    return stress.driver_figures(wave, found, START)


def test_quiet_drivers(tmp_path):
    bench = Bench()
    found = [switching(bench, "xa")]
    figures, notes = drive(tmp_path, bench, found)
    assert figures == {"top_off_v": pytest.approx(VDD, abs=1e-12)}
    assert notes == ["top_off_v from xa, 1.8000 V at 30.050 ns, in its turn-off from 30.050 ns"]


@pytest.mark.parametrize("dip, expected", [
    (30.6e-9, 1.2),     # after the turn-off at 30.05 ns
    (30.9e-9, VDD),     # after the turn-on at 30.85 ns
    (36.4e-9, 1.2),     # 0.85 ns after the last turn-off
    (36.7e-9, VDD),     # 1.15 ns after it
    (9.3e-9, VDD),      # after a turn-off at 9.05 ns, before release
])
def test_top_plate_after_turn_off(tmp_path, dip, expected):
    bench = Bench()
    found = [switching(bench, "xa", [(5e-9, 9e-9)] + SPANS)]
    bench.set("xa.top", pulse(bench.time, dip, VDD, 1.2, 0.05e-9))
    figures, notes = drive(tmp_path, bench, found)
    assert figures["top_off_v"] == pytest.approx(expected, abs=1e-12)


def test_top_plate_note_names_driver_and_turn_off(tmp_path):
    bench = Bench()
    found = [switching(bench, "xa"), switching(bench, "xb")]
    bench.set("xb.top", pulse(bench.time, 35.8e-9, VDD, 1.3, 0.05e-9))
    figures, notes = drive(tmp_path, bench, found)
    assert figures["top_off_v"] == pytest.approx(1.3, abs=1e-12)
    assert "top_off_v from xb, 1.3000 V at 35.900 ns, in its turn-off from 35.550 ns" in notes


@pytest.mark.parametrize("column", ["v(xa.enb)", "v(xa.top)"])
def test_driver_missing_column_fails(tmp_path, column):
    bench = Bench()
    found = [switching(bench, "xa")]
    wave = Waveform(bench.write(tmp_path / "stress.dat", leave_out=(column,)))
    with pytest.raises(MeasurementError, match=re.escape(f"no column {column}")):
        stress.driver_figures(wave, found, START)


def test_driver_without_turn_off_fails(tmp_path):
    bench = Bench()
    found = [switching(bench, "xa", [])]
    with pytest.raises(MeasurementError, match="turns off after release"):
        drive(tmp_path, bench, found)


def test_no_driver_fails(tmp_path):
    bench = Bench()
    switching(bench, "xa")
    with pytest.raises(MeasurementError, match="no hll_boot"):
        drive(tmp_path, bench, [])


# netlist

def write_tiny(tmp_path):
    path = tmp_path / "tiny.sp"
    path.write_text(TINY_NETLIST)
    return path


def test_flatten_tiny_netlist(tmp_path):
    judged = stress.devices([write_tiny(tmp_path)])
    assert judged == [
        stress.Device("xdut.xboot1.xfollow", "n", "hll_boot",
                      {"d": "xdut.xboot1.bottom", "g": "xdut.boost", "s": "tap", "b": "0"}),
        stress.Device("xdut.xboot1.xcharge", "p", "hll_boot",
                      {"d": "xdut.xboot1.top", "g": "xdut.boost", "s": "vdda", "b": "xdut.xboot1.top"}),
        stress.Device("xdut.xboot1.xbottom", "n", "hll_boot",
                      {"d": "xdut.xboot1.bottom", "g": "xdut.enb", "s": "0", "b": "0"}),
    ]
    assert stress.nets(judged) == sorted(TINY_NETS)


def test_tiny_netlist_drivers(tmp_path):
    judged, placed = stress.flatten([write_tiny(tmp_path)])
    assert stress.drivers(judged, placed) == [TINY_DRIVER]


def test_drivers_find_enb_by_name(tmp_path):
    path = tmp_path / "tiny.sp"
    path.write_text(TINY_NETLIST.replace(".subckt hll_boot en enb", ".subckt hll_boot enb en")
                    .replace("xboot1 en enb", "xboot1 enb en"))
    assert stress.drivers(*stress.flatten([path])) == [TINY_DRIVER]


def test_drivers_without_enb_port_fail(tmp_path):
    path = tmp_path / "tiny.sp"
    path.write_text(TINY_NETLIST.replace(".subckt hll_boot en enb", ".subckt hll_boot en off"))
    with pytest.raises(MeasurementError, match="xdut.xboot1: hll_boot has no port enb"):
        stress.drivers(*stress.flatten([path]))


def test_drivers_need_a_judged_hll_boot(tmp_path):
    judged, placed = stress.flatten([write_tiny(tmp_path)])
    with pytest.raises(MeasurementError, match="no hll_boot"):
        stress.drivers([device for device in judged if device.cell != "hll_boot"], placed)


def test_flatten_without_macro_fails(tmp_path):
    path = tmp_path / "tiny.sp"
    path.write_text(TINY_NETLIST.replace("xdut clk pd tap vdda 0 hairlineladder\n", ""))
    with pytest.raises(MeasurementError, match="one instance of hairlineladder"):
        stress.devices([path])


def test_flatten_port_count_mismatch_fails(tmp_path):
    path = tmp_path / "tiny.sp"
    path.write_text(TINY_NETLIST.replace("+ tap boost vdda vss hll_boot", "+ tap boost vdda hll_boot"))
    with pytest.raises(MeasurementError, match="5 nodes for the 6 ports of hll_boot"):
        stress.devices([path])


def test_macro_netlist_holds_every_bootstrapped_driver():
    netlists = [PROJECT / name for name in stress.NETLISTS]
    judged = stress.devices(netlists)
    boot = {device.path.rsplit(".", 1)[0] for device in judged if device.cell == "hll_boot"}
    expected = {f"xdut.xanalog.xbootp{code}" for code in range(3, 15)}
    expected |= {f"xdut.xanalog.xbootn{code}" for code in range(2, 14)}
    assert boot == expected
    assert sum(device.cell == "hll_bank_p" for device in judged) == 32
    assert sum(device.cell == "hll_bank_n" for device in judged) == 32

    found = {driver.path: driver for driver in stress.drivers(*stress.flatten(netlists))}
    assert set(found) == expected
    assert found["xdut.xanalog.xbootn3"] == stress.Driver("xdut.xanalog.xbootn3", "xdut.xanalog.nenb3",
                                                          "xdut.xanalog.xbootn3.top")


def test_committed_deck_matches_generator():
    assert (PROJECT / "benches/stress.sp").read_text() == netlists.stress_bench(PROJECT)


# command line

def run(tmp_path, bench, **write):
    bench.write(tmp_path / "stress.dat", **write)
    schedule = tmp_path / "stress.codes"
    schedule.write_text(f"start_ns = {START * 1e9:.3f}\n" + "".join(f"{code}\n" for code in CODES))
    return subprocess.run([sys.executable, str(TOOLS / "stress.py"), str(schedule), str(write_tiny(tmp_path))],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


def tiny_bench():
    bench = Bench()
    for net, value in TINY_NETS.items():
        bench.set(net, value)
    switching(bench, "xdut.xboot1", driver=TINY_DRIVER)
    return bench


def test_command_prints_every_figure(tmp_path):
    result = run(tmp_path, tiny_bench())
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"vmax_steady_v", "junction_fwd_v", "vpeak_v", "junction_peak_v", "t_over_ps",
                            "top_off_v"}
    assert float(figures["top_off_v"]) == pytest.approx(VDD)
    # xcharge, gate at 0 against vdda
    assert float(figures["vmax_steady_v"]) == pytest.approx(VDD)
    assert figures["junction_fwd_v"] == "0"
    assert "judged 3 devices: 3 in 1 hll_boot, 0 in 0 hll_bank_p, 0 in 0 hll_bank_n" in result.stderr


@pytest.mark.parametrize("column", ["v(xdut.xboot1.top)", "v(xdut.enb)"])
def test_command_missing_column_fails(tmp_path, column):
    result = run(tmp_path, tiny_bench(), leave_out=(column,))
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"no column {column}" in result.stderr


def test_command_truncated_waveform_fails(tmp_path):
    result = run(tmp_path, tiny_bench(), until=INSTANTS[-1] - 1e-9)
    assert result.returncode == 1
    assert result.stdout == ""


def test_command_garbled_file_fails(tmp_path):
    bench = tiny_bench()
    run(tmp_path, bench)
    path = tmp_path / "stress.dat"
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2][:40]
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(TOOLS / "stress.py"), str(tmp_path / "stress.codes"),
                             str(tmp_path / "tiny.sp")],
                            capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert result.stdout == ""


def test_command_unreleased_pd_fails(tmp_path):
    bench = tiny_bench()
    bench.columns["v(pd)"] = np.full(bench.time.shape, VDD)
    result = run(tmp_path, bench)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "pd is not released" in result.stderr
