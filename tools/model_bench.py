#!/usr/bin/env python3
"""Parameters of the real-number model from block runs at one corner, and the model against the whole macro.

Run as a command bench from the project root, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD set. Prints err_mv and the fitted parameters, and leaves params.txt for the model.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import netlists  # noqa: E402
import sampling  # noqa: E402
import stimulus  # noqa: E402

CELLS = ("hll_core", "hll_bbm", "hll_boot")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_SOURCES = ["model/hairlineladder_replay.sv", "model/hairlineladder_model.sv", "rtl/hll_ctrl.sv"]
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                   r"Unable to open|^Undefined parameter|no such command|Too (few|many) parameters", re.M)

# step run: code 0, then 15 from the 3rd edge, then 0 again from the 5th; the select line moves
# SELECT_DELAY after the edge, as a select flop's output would
STEP_EDGES = (3, 5)
SELECT_DELAY = 0.6
# logic run: code 15 at the 5th edge, code 0 at the 6th, both after the wake-up
LOGIC_EDGES = (5, 6)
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
        self.kit = subcircuits(Path(os.environ["PDK_ROOT"]) / KIT_CELLS)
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
            raise BenchError(f"{name}: not cells of the kit: {missing}")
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


def step_run(runner):
    """Full-scale steps both ways through the drivers, bootstrap cells and core into both loads."""
    edges = STEP_EDGES[1] + 3
    waves = stimulus.bench_sources(edges, [], {})
    clock, phi, phib = waves[0], waves[-2], waves[-1]
    low = stimulus.Wave("sel0", 1)
    high = stimulus.Wave("sel15", 0)
    up, down = (stimulus.edge(n) + SELECT_DELAY for n in STEP_EDGES)
    low.set(up, 0)
    high.set(up, 1)
    high.set(down, 0)
    low.set(down, 1)
    selects = " ".join(["sel0"] + ["0"] * 14 + ["sel15"])
    body = [*runner.block("benches/hll_load.sp"), *runner.block("blocks/hll_analog.sp"), "",
            "* supplies and references", "vvdda vdda_src 0 {vdd}", "rvdda vdda_src vdda 1", "vbench vbench 0 {vdd}",
            *references(), "",
            "* clock, refresh pulse and select lines through kit cells",
            *(pwl(wave) for wave in (clock, phi, phib, low, high)),
            "xbufclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2",
            "xbufphi phi_src 0 0 vbench vbench phi sky130_fd_sc_hd__buf_2",
            "xbufphib phib_src 0 0 vbench vbench phib sky130_fd_sc_hd__buf_2",
            *netlists.refresh_lines("clk", "0", "vbench"),
            "xbufsel0 sel0_src 0 0 vbench vbench sel0 sky130_fd_sc_hd__buf_4",
            "xbufsel15 sel15_src 0 0 vbench vbench sel15 sky130_fd_sc_hd__buf_4", "",
            "* drivers, core and loads, string on and clamps off",
            f"xanalog {selects} 0 keepp keepn vdda outp outn vrefh vrefl vmid vdda 0 hll_analog",
            "xloadp outp sp phi phib vbench 0 hll_load", "xloadn outn sn phi phib vbench 0 hll_load", "",
            ".options klu", f".tran 10p {stimulus.edge(edges):.1f}n 0 20p", ".control", "run", "set wr_singlescale",
            "set wr_vecnames", "wrdata step.dat v(sel0) v(sel15) v(outp) v(outn)", ".endc"]
    runner.spice("step", "hairlineladder model bench, full-scale steps", body)
    wave = sampling.Waveform(runner.folder / "step.dat")

    rising, falling, delays = [], [], []
    for select, moved in (("v(sel15)", up), ("v(sel0)", down)):
        start = first_after(wave.time, wave.trace(select), runner.vdd / 2, (moved - 0.5) * 1e-9)
        for pin in ("v(outp)", "v(outn)"):
            tau, begin = fit_step(wave, pin, start)
            (rising if wave.at(pin, [start + 4e-9])[0] > wave.at(pin, [start])[0] else falling).append(tau)
            delays.append(begin - start)
    if len(rising) != 2 or len(falling) != 2:
        raise BenchError("step run: expected two rising and two falling pins")
    return {"tau_rise_ns": 1e9 * float(np.mean(rising)), "tau_fall_ns": 1e9 * float(np.mean(falling)),
            "select_to_move_ns": 1e9 * float(np.mean(delays))}


def first_after(time, values, level, after, rising=True):
    found = sampling.crossings(time, values, level, rising)
    found = found[found > after]
    if not found.size:
        raise BenchError(f"no crossing of {level:.3f} V after {after * 1e9:.2f} ns")
    return float(found[0])


def fit_step(wave, pin, start):
    """Time constant and start of a single-pole step, from its 50 % and 90 % crossings."""
    before, after = wave.at(pin, [start, start + 4e-9])
    rising = after > before
    half = first_after(wave.time, wave.trace(pin), before + 0.5 * (after - before), start, rising)
    most = first_after(wave.time, wave.trace(pin), before + 0.9 * (after - before), start, rising)
    tau = (most - half) / math.log(5)
    return tau, half - tau * math.log(2)


def logic_run(runner):
    """Clock pin to select line through the logic, each select line loaded by its two drivers."""
    edges = LOGIC_EDGES[1] + 2
    release = [(stimulus.edge(1) + stimulus.RELEASE_DELAY, 0)]
    waves = stimulus.bench_sources(edges, release, {LOGIC_EDGES[0]: 15, LOGIC_EDGES[1]: 0})
    inputs = [wave for wave in waves if wave.name in ("clk", "pd", "code3", "code2", "code1", "code0")]
    selects = " ".join(f"sel{k}" for k in range(16))
    body = [*runner.block("build/logic/hll_ctrl.sp"), *runner.block("blocks/hll_bbm.sp"), "",
            "vvdda vdda 0 {vdd}", "vvddd vddd 0 {vdd}", "vbench vbench 0 {vdd}", "",
            "* inputs through kit cells",
            *(pwl(wave) for wave in inputs),
            *(f"xbuf{wave.name} {wave.name}_src 0 0 vbench vbench {wave.name} sky130_fd_sc_hd__buf_2" for wave in inputs),
            "", f"xctrl clk pd code3 code2 code1 code0 {selects} str_en clamp ready vddd 0 hll_ctrl", "",
            "* the p and n drivers on each select line that moves",
            "xdrivep0 sel0 vdda pen0 penb0 vdda 0 hll_bbm", "xdriven0 sel0 vdda nen0 nenb0 vdda 0 hll_bbm",
            "xdrivep15 sel15 vdda pen15 penb15 vdda 0 hll_bbm", "xdriven15 sel15 vdda nen15 nenb15 vdda 0 hll_bbm", "",
            ".options klu", f".tran 10p {stimulus.edge(edges):.1f}n 0 20p", ".control", "run", "set wr_singlescale",
            "set wr_vecnames", "wrdata logic.dat v(clk) v(sel0) v(sel15)", ".endc"]
    runner.spice("logic", "hairlineladder model bench, clock to select line", body)
    wave = sampling.Waveform(runner.folder / "logic.dat")
    edges_at_pin = sampling.updating_edges(wave)
    delays = []
    for number, select in zip(LOGIC_EDGES, ("v(sel15)", "v(sel0)")):
        nominal = stimulus.edge(number) * 1e-9
        clock = float(edges_at_pin[np.argmin(np.abs(edges_at_pin - nominal))])
        delays.append(first_after(wave.time, wave.trace(select), runner.vdd / 2, clock) - clock)
    if max(delays) > 2e-9:
        raise BenchError(f"logic run: a select line follows the clock by {max(delays) * 1e9:.2f} ns")
    return {"clock_to_select_ns": 1e9 * float(np.mean(delays))}


def noise_run(runner):
    """Differential noise at the sampling nodes with code 8 selected, .noise on the core and both loads."""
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
            "noise v(sp,sn) vvrefh dec 20 1k 10g", "setplot noise2", 'echo "total $&onoise_total" >> noise.txt', ".endc"]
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
    return {"noise_uv": 1e6 * values["total"][0]}


def macro_run(runner):
    """The whole macro over the model's code sequence, read at each sampling instant."""
    body = runner.block("benches/model.sp")[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    runner.spice("macro", "hairlineladder model bench, whole macro", body)
    wave = sampling.Waveform(runner.folder / "model.dat")
    start, codes, _ = sampling.read_schedule("build/stimulus/model.codes")
    edges = sampling.scheduled_edges(wave, start, len(codes), 1)[:, 0]
    return codes, sampling.readings(wave, edges + sampling.READ_DELAY)


def write_params(path, levels, fitted):
    lines = []
    for code in range(16):
        lines += [f"level_p_{code} {levels[str(code)][0]:.9f}", f"level_n_{code} {levels[str(code)][1]:.9f}"]
    lines += [f"clamp_p {levels['clamp'][0]:.9f}", f"clamp_n {levels['clamp'][1]:.9f}"]
    lines += [f"{name} {fitted[name]:.6f}" for name in ("delay_ns", "tau_rise_ns", "tau_fall_ns", "noise_uv")]
    Path(path).write_text("\n".join(lines) + "\n")


def replay_command(compiled, params, codes_path, out, *options):
    """vvp command of the model's replay driver with the benches' clock, release and read timing"""
    release = stimulus.edge(1) + stimulus.RELEASE_DELAY
    return ["vvp", "-n", str(compiled), f"+hll_params={params}", f"+codes={codes_path}", f"+out={out}", *options,
            f"+period_ns={stimulus.PERIOD}", f"+first_edge_ns={stimulus.FIRST_EDGE}", f"+release_ns={release}",
            f"+read_ns={sampling.READ_DELAY * 1e9}"]


def model_run(runner, params, codes_path, count):
    """The model in Icarus over a code list, noise off; returns outp - outn at each read instant."""
    folder = runner.folder
    compiled = folder / "replay.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *MODEL_SOURCES], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog: {build.stdout}{build.stderr}")
    out = folder / "model_readings.txt"
    run = subprocess.run(replay_command(compiled, params, codes_path, out, "+hll_noise=0"), capture_output=True, text=True)
    (folder / "model_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout or "fatal" in run.stderr.lower():
        raise BenchError(f"vvp: model run failed, see {folder / 'model_run.log'}")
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
        fitted = step_run(runner)
        fitted.update(logic_run(runner))
        fitted.update(noise_run(runner))
        fitted["delay_ns"] = fitted["clock_to_select_ns"] + fitted["select_to_move_ns"]
        params = runner.folder / "params.txt"
        write_params(params, levels, fitted)

        codes, readings = macro_run(runner)
        model = model_run(runner, params, "build/stimulus/model.codes", len(codes))
        errors = np.abs(readings - model[:, None]).max(axis=1)
    except (BenchError, sampling.MeasurementError, OSError) as error:
        sys.exit(f"model bench: {error}")

    worst = int(np.argmax(errors))
    print(f"err_mv = {1e3 * errors.max():.6g}")
    print(f"worst_code = {codes[worst]}")
    for name in ("delay_ns", "clock_to_select_ns", "select_to_move_ns", "tau_rise_ns", "tau_fall_ns"):
        print(f"{name} = {fitted[name]:.4f}")
    print(f"noise_uv = {fitted['noise_uv']:.2f}")


if __name__ == "__main__":
    main()
