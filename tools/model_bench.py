#!/usr/bin/env python3
"""Parameters of the real-number model from block runs at one corner, and the model against the whole macro.

Run as a command bench from the project root, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD set. Prints err_mv (at the sampling instant) and err3_mv (3.0 ns after the updating edge), the
figures of the fitted parameters and the settled differential level of each code, and leaves params.txt for
the model.
"""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import netlists  # noqa: E402
import sampling  # noqa: E402
import stimulus  # noqa: E402

CELLS = ("hll_core", "hll_bbm", "hll_boot")
# the kit's standard cells as Magic extracts them from the kit's layout (make kit-cells), as every bench runs them
KIT_CELLS = Path("build/kit_cells")
MODEL_SOURCES = ["model/hairlineladder_replay.sv", "model/hairlineladder_model.sv", "rtl/hll_ctrl.sv"]
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                   r"Unable to open|^Undefined parameter|no such command|Too (few|many) parameters", re.M)

# step runs: released at the 1st edge with code 0, then the step chain from the 5th edge, after the wake-up;
# the chain is shared out over STEP_RUNS runs, which ngspice runs side by side with the whole macro's run
STEP_FIRST = 5
STEP_RUNS = 2
# fit of one pin's step: the final level is read FINAL_AT after the updating edge at the clk pin, before the
# load's sampling switch opens (4.7 ns after the clock source's edge, about 4.4 ns after the clk pin); the fit
# runs from the last instant at which the pin is FIT_FROM of its step away from that level to FIT_END after the
# edge, each point weighted by 1 / (|r| + FIT_FLOOR), on a grid of time constants
FINAL_AT = 4.2e-9
FIT_END = 4.1e-9
# the old level is read at the previous period's FINAL_AT, since the load's sampling switch closes at the edge
# and kicks each pin by up to 0.1 V, so that the pin's value at the edge is not its old level
OLD_BEFORE = stimulus.PERIOD * 1e-9 - FINAL_AT
# a pin that still moves by this share of its step in the 0.5 ns before FINAL_AT has no final level
SETTLED = 1e-3
FIT_FROM = 0.3
FIT_FLOOR = 1e-4
TAU_FIRST = np.geomspace(0.02e-9, 0.6e-9, 60)
TAU_SECOND = np.geomspace(0.05e-9, 3.0e-9, 70)
# the comparison with the whole macro reads at the sampling instant and at 3.0 ns after the updating edge
EARLY_READ = 3.0e-9
BALANCE_LIMIT = 1e-3


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def subcircuits(path):
    """Every .subckt of a SPICE file by name, as text, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.M | re.S | re.I):
        found[match.group(1)] = match.group(0)
    return found


def flatten(path, skip):
    """A deck or block file with its includes inlined, except the files in skip."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (path.parent / words[1].strip("'\"")).resolve()
            if target not in skip:
                lines += flatten(target, skip)
            continue
        lines.append(line)
    return lines


class Runner:
    def __init__(self, env):
        self.folder = Path(env["SIGNOFF_DIR"])
        self.header = env["SIGNOFF_HEADER"]
        self.netlist = env["SIGNOFF_NETLIST"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.skip = {Path(f"blocks/{cell}.sp").resolve() for cell in CELLS}
        self.kit = {name: text for path in sorted(KIT_CELLS.glob("*.spice")) for name, text in subcircuits(path).items()}
        self.ports = {name: text.split("\n")[0].split()[2:] for name, text in subcircuits(self.netlist).items()}
        if set(CELLS) - set(self.ports):
            raise BenchError(f"{self.netlist} lacks {sorted(set(CELLS) - set(self.ports))}")

    def block(self, path):
        return flatten(path, self.skip)

    def spice(self, name, title, body):
        """Run one deck in the run folder and return its log."""
        used = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", "\n".join(body))))
        missing = [cell for cell in used if cell not in self.kit]
        if missing:
            raise BenchError(f"{name}: no extracted netlist in {KIT_CELLS} for {missing} (make kit-cells)")
        deck = [title, f".include {self.header}", f".include {self.netlist}"]
        deck += [self.kit[cell] for cell in used] + body + [".end"]
        (self.folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        found = ERROR.search(log)
        if done.returncode != 0 or found:
            reason = found.group(0).strip() if found else f"exit code {done.returncode}"
            raise BenchError(f"{name}: ngspice failed ({reason}), see {self.folder / name}.log")
        return log


def core_instance(ports):
    return "xcore " + " ".join("0" if port == "vss" else port for port in ports) + " hll_core"


def references():
    return ["vvrefh vrefh_src 0 1.4", "rvrefh vrefh_src vrefh 20",
            "vvrefl vrefl_src 0 0.4", "rvrefl vrefl_src vrefl 20",
            "vvmid vmid_src 0 0.9", "rvmid vmid_src vmid 200"]


def gate_sources(ports, vdd, selected=None):
    """Each gate port of the core from a B source on its code's control node on<k> (0 or 1).

    The bootstrapped gates of a selected code are set instead from their own source at tap + vdd through
    100 Mohm, for .noise, where a bootstrap capacitor holds no charge.
    """
    lines = []
    for port in ports:
        match = re.fullmatch(r"([pn])(en|enb|boost)(\d+)", port)
        if not match:
            continue
        bank, kind, code = match.group(1), match.group(2), int(match.group(3))
        on = f"v(on{code})"
        tap = code if bank == "p" else 16 - code
        if kind == "boost" and code == selected:
            lines += [f"vforce{port} force{port} 0 {{{0.4 + 0.0625 * tap} + vdd}}", f"rforce{port} force{port} {port} 1e8"]
            continue
        value = {"en": f"{on} * {vdd}", "enb": f"(1 - {on}) * {vdd}", "boost": f"{on} * (v(t{tap}) + {vdd})"}[kind]
        lines.append(f"b{port} {port} 0 v = {value}")
    lines += ["vonclamp onclamp 0 0", f"bcen cen 0 v = v(onclamp) * {vdd}",
              f"bcenb cenb 0 v = (1 - v(onclamp)) * {vdd}", f"bstr_en str_en 0 v = (1 - v(onclamp)) * {vdd}"]
    lines += [f"von{code} on{code} 0 {int(code == selected)}" for code in range(16)]
    return lines


def level_run(runner):
    """Settled levels: the core alone at its operating point, every code, and the clamps in power-down."""
    ports = runner.ports["hll_core"]
    body = ["* supplies and references", "vvdda vdda 0 {vdd}", *references(), "",
            "* gates of one code at a time", *gate_sources(ports, runner.vdd), "", core_instance(ports), "",
            ".control", "set wr_singlescale", "alter vonclamp dc=1", "op", "wrdata level_clamp.txt v(outp) v(outn)",
            "alter vonclamp dc=0"]
    for code in range(16):
        body += [f"alter von{code} dc=1", "op", f"wrdata level_{code}.txt v(outp) v(outn)", f"alter von{code} dc=0"]
    body += [".endc"]
    runner.spice("levels", "hairlineladder model bench, settled levels", body)

    # wrdata gives the scale, then outp and outn
    found = {}
    for name in ["clamp", *map(str, range(16))]:
        path = runner.folder / f"level_{name}.txt"
        words = path.read_text().split() if path.exists() else []
        if len(words) != 3:
            raise BenchError(f"{path.name}: expected the scale, outp and outn")
        found[name] = (float(words[1]), float(words[2]))
    return found


def pwl(wave):
    return wave.source()


def step_chains():
    """Codes of the step runs, one an edge: each run has both full-scale steps, then the mid codes k of its
    share, each entered from code 0 and from code 15 (0, k, 15, k, 0), so that over the runs every code is
    reached by a large step from below and from above."""
    mids = list(range(1, 15))
    share = math.ceil(len(mids) / STEP_RUNS)
    return [[15, 0] + [step for code in mids[first:first + share] for step in (code, 15, code, 0)]
            for first in range(0, len(mids), share)]


def step_run(runner, name, chain):
    """Steps into the codes of chain through the routed logic, the drivers, bootstrap cells and core into both
    loads, in the deck name.

    The select lines come from the logic, so they rise against the clk pin and the refresh pulse, and with the
    edge, as in the macro. Code 0 is on the inputs from the start, and the codes of chain reach the banks
    from edge STEP_FIRST, one an edge. The time step is bounded at 20 ps, as in the macro's run (benches/model.sp).
    Returns the shape of each pin's step into each code of the chain (step_shapes), its delay taken from the
    updating edge at the clk pin, and the delay from the clk pin to each select line.
    """
    edges = STEP_FIRST + len(chain) + 1
    release = [(stimulus.edge(1) + stimulus.RELEASE_DELAY, 0)]
    waves = stimulus.bench_sources(edges, release, {STEP_FIRST + number: code for number, code in enumerate(chain)})
    selects = " ".join(f"sel{code}" for code in range(16))
    traces = "v(clk) " + " ".join(f"v(sel{code})" for code in range(16)) + " v(outp) v(outn)"
    body = [*runner.block("build/logic/hll_ctrl.sp"), *runner.block("benches/hll_load.sp"),
            *runner.block("blocks/hll_analog.sp"), "",
            "* supplies and references", "vvdda vdda_src 0 {vdd}", "rvdda vdda_src vdda 1",
            "vvddd vddd_src 0 {vdd}", "rvddd vddd_src vddd 1", "vbench vbench 0 {vdd}", *references(), "",
            "* inputs and the load's sampling clock through kit cells",
            *(pwl(wave) for wave in waves),
            *(f"xbuf{wave.name} {wave.name}_src 0 0 vbench vbench {wave.name} sky130_fd_sc_hd__buf_2" for wave in waves),
            "", "* the logic, the string enable and the refresh pulse, as in the macro",
            f"xctrl clk pd code3 code2 code1 code0 {selects} str_wake clamp ready vddd 0 hll_ctrl",
            "xbufstring str_wake 0 0 vddd vddd str_en sky130_fd_sc_hd__buf_4",
            *netlists.refresh_lines("clk", "0", "vddd"), "",
            "* drivers, core and loads",
            f"xanalog {selects} clamp keepp keepn str_en outp outn vrefh vrefl vmid vdda 0 hll_analog",
            "xloadp outp sp phi phib vbench 0 hll_load", "xloadn outn sn phi phib vbench 0 hll_load", "",
            "* only the traces that are read", f".save {traces}",
            ".options klu", f".tran 10p {stimulus.edge(edges):.1f}n 0 20p", ".control", "run", "set wr_singlescale",
            "set wr_vecnames", f"wrdata {name}.dat {traces}", ".endc"]
    runner.spice(name, f"hairlineladder model bench, steps into codes {sorted(set(chain))}", body)
    wave = sampling.Waveform(runner.folder / f"{name}.dat")
    edges_at_pin = sampling.updating_edges(wave)
    steps, to_select = [], {}
    for number, code in enumerate(chain):
        nominal = stimulus.edge(STEP_FIRST + number) * 1e-9
        edge = float(edges_at_pin[np.argmin(np.abs(edges_at_pin - nominal))])
        crossing = first_after(wave.time, wave.trace(f"v(sel{code})"), runner.vdd / 2, edge)
        if crossing - edge > 2e-9:
            raise BenchError(f"{name}: select line {code} follows the clock by {(crossing - edge) * 1e9:.2f} ns")
        to_select.setdefault(code, crossing - edge)
        steps.append((code, chain[number - 1] if number else 0, edge))
    return step_shapes(wave, steps), to_select


def first_after(time, values, level, after, rising=True):
    found = sampling.crossings(time, values, level, rising)
    found = found[found > after]
    if not found.size:
        raise BenchError(f"no crossing of {level:.3f} V after {after * 1e9:.2f} ns")
    return float(found[0])


def fit_step(wave, pin, edge):
    """Shape of one pin's step after the updating edge at `edge`, as the model follows it.

    With r(t) = (v(t) - final) / (old - final), the old level read OLD_BEFORE ahead of the edge and the final
    level FINAL_AT after it,

        r(t) = a exp(-(t - t0) / tau1) + (1 - a) exp(-(t - t0) / tau2),   tau1 < tau2,

    fitted over the tail (see FIT_FROM), and t0 the last instant before it at which the fitted r is 1, where
    the pin leaves its old level. Returns t0, tau1, tau2 and a.
    """
    before, late, final = wave.at(pin, [edge - OLD_BEFORE, edge + FINAL_AT - 0.5e-9, edge + FINAL_AT])
    if before == final:
        raise BenchError(f"{pin} does not move after the edge at {edge * 1e9:.2f} ns")
    if abs(final - late) > SETTLED * abs(final - before):
        raise BenchError(f"{pin} is not settling: it still moves {abs(final - late) * 1e3:.3f} mV in the 0.5 ns "
                         f"before {FINAL_AT * 1e9:.1f} ns after the edge at {edge * 1e9:.2f} ns")
    window = (wave.time >= edge) & (wave.time <= edge + FIT_END)
    time = wave.time[window]
    ratio = (wave.trace(pin)[window] - final) / (before - final)
    away = np.nonzero(np.abs(ratio) >= FIT_FROM)[0]
    if not away.size or len(ratio) - away[-1] < 20:
        raise BenchError(f"{pin} is not settling {FIT_END * 1e9:.1f} ns after the edge at {edge * 1e9:.2f} ns")
    reference = time[away[-1]]
    x, y = time[away[-1]:] - reference, ratio[away[-1]:]
    weight = 1 / (np.abs(y) + FIT_FLOOR) ** 2

    # least squares of the two amplitudes for every pair of time constants, closed form
    first = np.exp(-x[:, None] / TAU_FIRST[None, :])
    second = np.exp(-x[:, None] / TAU_SECOND[None, :])
    a11 = (weight[:, None] * first ** 2).sum(axis=0)[:, None]
    a22 = (weight[:, None] * second ** 2).sum(axis=0)[None, :]
    a12 = (first * weight[:, None]).T @ second
    b1 = (first * (weight * y)[:, None]).sum(axis=0)[:, None]
    b2 = (second * (weight * y)[:, None]).sum(axis=0)[None, :]
    det = a11 * a22 - a12 ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        c1 = (b1 * a22 - a12 * b2) / det
        c2 = (a11 * b2 - a12 * b1) / det
        misfit = (weight * y * y).sum() - c1 * b1 - c2 * b2
    usable = (TAU_SECOND[None, :] > 1.05 * TAU_FIRST[:, None]) & (det > 0) & np.isfinite(misfit)

    # only a shape that the pin can have left its old level by: followed back from the window, the fitted
    # curve must reach 1 after the edge
    back = -np.arange(0, reference - edge, 5e-12)
    peak = np.full(misfit.shape, -np.inf)
    for chunk in np.array_split(back, max(1, len(back) // 50)):
        grow1, grow2 = np.exp(-chunk / TAU_FIRST[:, None]), np.exp(-chunk / TAU_SECOND[:, None])
        values = c1[:, :, None] * grow1[:, None, :] + c2[:, :, None] * grow2[None, :, :]
        peak = np.maximum(peak, np.nan_to_num(values, nan=-np.inf).max(axis=2))
    usable &= peak >= 1
    if not usable.any():
        raise BenchError(f"{pin}: no two-pole shape after the edge at {edge * 1e9:.2f} ns leaves the old level")
    i, j = np.unravel_index(np.argmin(np.where(usable, misfit, np.inf)), misfit.shape)
    tau1, tau2, c1, c2 = TAU_FIRST[i], TAU_SECOND[j], c1[i, j], c2[i, j]

    # back from the window to where the fitted curve is 1
    back = -np.arange(0, reference - edge, 1e-13)
    curve = c1 * np.exp(-back / tau1) + c2 * np.exp(-back / tau2)
    k = np.nonzero(curve >= 1)[0][0]
    start = back[k] + (1 - curve[k]) * (back[k - 1] - back[k]) / (curve[k - 1] - curve[k]) if k else 0.0
    return reference + start, tau1, tau2, c1 * math.exp(-start / tau1)


def step_shapes(wave, steps):
    """The shape of each pin's step into each code of one run in both directions, from its largest step there:
    {(direction, pin, code): (t0 - updating edge, tau1, tau2, a)}."""
    shapes = {}
    for code, previous, edge in steps:
        direction = "up" if code > previous else "down"
        if previous != {"up": 0, "down": 15}[direction] or (direction, "p", code) in shapes:
            continue
        for pin in ("p", "n"):
            begin, tau1, tau2, a = fit_step(wave, f"v(out{pin})", edge)
            shapes[(direction, pin, code)] = (begin - edge, tau1, tau2, a)
    return shapes


def step_params(runs):
    """The shapes of every code from the step runs, the first run's where two runs hold the same step.

    A step up into code 0 or down into code 15 can't happen from another code (only from the clamp), and takes
    the other direction's shape.
    """
    shapes = {}
    for run in runs:
        for key, shape in run.items():
            shapes.setdefault(key, shape)
    for pin in ("p", "n"):
        shapes[("up", pin, 0)] = shapes[("down", pin, 0)]
        shapes[("down", pin, 15)] = shapes[("up", pin, 15)]
    missing = [key for key in shape_keys() if key not in shapes]
    if missing:
        raise BenchError(f"step run: no step for {missing[:4]}")
    return shapes


def shape_keys():
    return [(direction, pin, code) for direction in ("up", "down") for pin in ("p", "n") for code in range(16)]


def noise_run(runner):
    """Differential noise at the sampling nodes with code 8 selected, .noise on the core and both loads to 1 THz."""
    ports = runner.ports["hll_core"]
    body = [*runner.block("benches/hll_load.sp"), "",
            "vvdda vdda 0 {vdd}", "vbench vbench 0 {vdd}",
            "vvrefh vrefh_src 0 1.4 ac 1", *references()[1:], "",
            "* code 8, its bootstrapped gates and the loads' set from their own sources through 100 Mohm",
            *gate_sources(ports, runner.vdd, selected=8), core_instance(ports),
            "xloadp outp sp vbench 0 vbench 0 hll_load", "xloadn outn sn vbench 0 vbench 0 hll_load",
            "vforcep forcep 0 {0.9 + vdd}", "rforcep forcep xloadp.gate 1e8",
            "vforcen forcen 0 {0.9 + vdd}", "rforcen forcen xloadn.gate 1e8", "",
            ".control", "op", 'echo "balance $&v(sp) $&v(sn)" > noise.txt',
            "* to 1 THz, where the integral stops growing, as the noise bench's vn_full_uv",
            "noise v(sp,sn) vvrefh dec 20 1k 1t", "setplot noise2", 'echo "total $&onoise_total" >> noise.txt', ".endc"]
    runner.spice("noise", "hairlineladder model bench, noise at code 8", body)
    values = {}
    for line in (runner.folder / "noise.txt").read_text().splitlines():
        words = line.split()
        values[words[0]] = [float(word) for word in words[1:]]
    if "balance" not in values or "total" not in values:
        raise BenchError("noise.txt: the balance or the total is missing")
    positive, negative = values["balance"]
    if abs(positive - negative) > BALANCE_LIMIT:
        raise BenchError(f"noise run: sp - sn is {(positive - negative) * 1e3:.2f} mV at code 8, so a switch is off")
    return 1e6 * values["total"][0]


def macro_run(runner):
    """The whole macro over the model's code sequence, read at each sampling instant and EARLY_READ after
    each updating edge: the pins and sampling nodes at the first, the pins at the second."""
    body = runner.block("benches/model.sp")[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    runner.spice("macro", "hairlineladder model bench, whole macro", body)
    wave = sampling.Waveform(runner.folder / "model.dat")
    start, codes, _ = sampling.read_schedule("build/stimulus/model.codes")
    edges = sampling.scheduled_edges(wave, start, len(codes), 1)[:, 0]
    return codes, sampling.readings(wave, edges + sampling.READ_DELAY), sampling.readings(wave, edges + EARLY_READ)[:, 0]


def write_params(path, levels, noise_uv, delays):
    """The model's parameter file: levels and clamp levels in V, delays and time constants in ns.

    delays maps (direction, pin, code) to (delay from the updating edge, tau1, tau2, a) in s.
    """
    lines = []
    for code in range(16):
        lines += [f"level_p_{code} {levels[str(code)][0]:.9f}", f"level_n_{code} {levels[str(code)][1]:.9f}"]
    lines += [f"clamp_p {levels['clamp'][0]:.9f}", f"clamp_n {levels['clamp'][1]:.9f}", f"noise_uv {noise_uv:.3f}"]
    for key in shape_keys():
        delay, tau1, tau2, a = delays[key]
        name = "_".join(map(str, key))
        lines += [f"delay_{name} {delay * 1e9:.6f}", f"tau1_{name} {tau1 * 1e9:.6f}", f"tau2_{name} {tau2 * 1e9:.6f}",
                  f"a_{name} {a:.6f}"]
    Path(path).write_text("\n".join(lines) + "\n")


def left_at(shape, after):
    """Fraction of a step that the fitted shape leaves `after` the updating edge."""
    delay, tau1, tau2, a = shape
    if after <= delay:
        return 1.0
    return a * math.exp(-(after - delay) / tau1) + (1 - a) * math.exp(-(after - delay) / tau2)


def replay_command(compiled, params, codes_path, out, *options, read=sampling.READ_DELAY):
    """vvp command of the model's replay driver with the benches' clock, release and read timing"""
    release = stimulus.edge(1) + stimulus.RELEASE_DELAY
    return ["vvp", "-n", str(compiled), f"+hll_params={params}", f"+codes={codes_path}", f"+out={out}", *options,
            f"+period_ns={stimulus.PERIOD}", f"+first_edge_ns={stimulus.FIRST_EDGE}", f"+release_ns={release}",
            f"+read_ns={read * 1e9}"]


def compile_model(runner):
    """The model and its replay driver, compiled by Icarus into the run folder."""
    compiled = runner.folder / "replay.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *MODEL_SOURCES], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog: {build.stdout}{build.stderr}")
    return compiled


def model_run(runner, compiled, params, codes_path, count, read=sampling.READ_DELAY):
    """The model in Icarus over a code list, noise off; returns outp - outn at `read` after each edge."""
    folder = runner.folder
    name = f"model_readings_{read * 1e9:.1f}ns"
    out = folder / f"{name}.txt"
    run = subprocess.run(replay_command(compiled, params, codes_path, out, "+hll_noise=0", read=read),
                         capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout or "fatal" in run.stderr.lower():
        raise BenchError(f"vvp: model run failed, see {folder / name}.log")
    rows = [line.split() for line in out.read_text().splitlines()]
    if len(rows) != count or any(len(row) != 3 for row in rows):
        raise BenchError(f"{out}: {len(rows)} readings for {count} codes")
    values = np.array(rows, dtype=float)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{out}: the model gave NaN at a read instant")
    return values[:, 1] - values[:, 2]


def main():
    try:
        runner = Runner(environment())
        levels = level_run(runner)
        noise_uv = noise_run(runner)
        # the step runs and the whole macro's run are independent, one ngspice each, side by side
        with ThreadPoolExecutor(max_workers=STEP_RUNS + 1) as pool:
            runs = [pool.submit(step_run, runner, f"step{number}", chain) for number, chain in enumerate(step_chains())]
            macro = pool.submit(macro_run, runner)
            steps = [run.result() for run in runs]
            codes, settled, early = macro.result()
        delays = step_params([shapes for shapes, _ in steps])
        to_select = {}
        for _, delay in steps:
            for code, value in delay.items():
                to_select.setdefault(code, value)
        params = runner.folder / "params.txt"
        write_params(params, levels, noise_uv, delays)

        compiled = compile_model(runner)
        model = model_run(runner, compiled, params, "build/stimulus/model.codes", len(codes))
        model_early = model_run(runner, compiled, params, "build/stimulus/model.codes", len(codes), read=EARLY_READ)
        errors = np.abs(settled - model[:, None]).max(axis=1)
        errors_early = np.abs(early - model_early)
    except (BenchError, sampling.MeasurementError, OSError) as error:
        sys.exit(f"model bench: {error}")

    worst, worst_early = int(np.argmax(errors)), int(np.argmax(errors_early))
    slowest = max(shape_keys(), key=lambda key: abs(left_at(delays[key], EARLY_READ)))
    print(f"err_mv = {1e3 * errors.max():.6g}")
    print(f"worst_code = {codes[worst]}")
    print(f"err3_mv = {1e3 * errors_early.max():.6g}")
    print(f"worst_code3 = {codes[worst_early]}")
    print(f"clock_to_select_min_ns = {1e9 * min(to_select.values()):.4f}")
    print(f"clock_to_select_max_ns = {1e9 * max(to_select.values()):.4f}")
    print(f"delay_min_ns = {1e9 * min(delay[0] for delay in delays.values()):.4f}")
    print(f"delay_max_ns = {1e9 * max(delay[0] for delay in delays.values()):.4f}")
    print(f"left3_ppm = {1e6 * abs(left_at(delays[slowest], EARLY_READ)):.1f}")
    print(f"left3_code = {slowest[2]}")
    print(f"noise_uv = {noise_uv:.2f}")
    for code in range(16):
        print(f"level{code}_mv = {1e3 * (levels[str(code)][0] - levels[str(code)][1]) + 0.0:.4f}")


if __name__ == "__main__":
    main()
