#!/usr/bin/env python3
"""Draw the datasheet's plots from the run folders of a signoff run.

Usage: plots.py OUTDIR RUNS [NOISE_RUNS]

RUNS is the spec folder of a signoff run of signoff/hairlineladder.toml (BENCH/CORNER, and
levels/tt_sample_N for the mismatch samples). The noise spectrum is read from NOISE_RUNS, by
default RUNS. A missing folder or data file stops the script with exit status 1.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent))
import sampling  # noqa: E402

TAP = 0.4
STEP = 0.0625
CORNERS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
MARKERS = {"tt": "o", "ss_cold": "s", "ff_hot": "x"}
SAMPLES = 30
STIMULUS = Path("build/stimulus")
SETTLE_LIMIT = 0.25
INL_LIMIT = 5.0
MID_STEP = (0, 8)
FULL_STEP = (0, 15)


def widths(path):
    """Switch widths by code, nfet and pfet, and the tap each code touches."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"x([np])(\d+) \S+ \S+ t(\d+) .* w=([\d.]+)", line)
        if match:
            kind, code, tap, width = match.groups()
            found.setdefault(int(code), {})[kind] = float(width)
            found[int(code)]["tap"] = int(tap)
    return [found[code] for code in range(16)]


def run_figures(folder):
    figures = {}
    for line in (Path(folder) / "run.log").read_text().splitlines():
        match = re.match(r"(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def taper(outdir, ron_run):
    ron = run_figures(ron_run)
    figure, (sizes, resistance) = plt.subplots(1, 2, figsize=(9, 3.4))
    for bank, marker in (("p", "o"), ("n", "s")):
        switches = widths(f"blocks/hll_bank_{bank}.sp")
        taps = [TAP + STEP * switch["tap"] for switch in switches]
        sizes.plot(taps, [switch["n"] for switch in switches], marker, color="tab:blue",
                   label=f"nfet, {bank.upper()} bank")
        sizes.plot(taps, [switch["p"] for switch in switches], marker, color="tab:red", mfc="none",
                   label=f"pfet, {bank.upper()} bank")
        resistance.plot(taps, [ron[f"ron_{bank}{code}_ohm"] for code in range(16)], marker,
                        label=f"{bank.upper()} bank")
    sizes.set(xlabel="tap voltage (V)", ylabel="width (um)", yscale="log", title="switch widths")
    sizes.legend(fontsize=7)
    resistance.set(xlabel="tap voltage (V)", ylabel="on-resistance (ohm)", title=f"selected switch, {Path(ron_run).name}")
    resistance.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(outdir / "taper.png", dpi=80)


def node_level(wave):
    return wave.trace("v(sp)") - wave.trace("v(sn)")


def level_reads(folder):
    wave = sampling.Waveform(folder / "levels.dat")
    start, _, _ = sampling.read_schedule(STIMULUS / "levels.codes")
    edges = sampling.scheduled_edges(wave, start, 16, sampling.LEVELS_HOLD)
    return sampling.readings(wave, edges[:, -1] + sampling.READ_DELAY)[:, 1]


def end_point_inl(levels):
    line = levels[0] + np.arange(16) * (levels[15] - levels[0]) / 15
    return levels - line


def levels(outdir, runs):
    codes = np.arange(16)
    figure, (stair, deviation) = plt.subplots(1, 2, figsize=(9, 3.4))
    for sample in range(1, SAMPLES + 1):
        read = level_reads(runs / f"tt_sample_{sample}")
        label = f"tt, {SAMPLES} mismatch samples" if sample == 1 else None
        stair.plot(codes, read * 1e3, color="0.6", linewidth=0.6, label=label)
        deviation.plot(codes, end_point_inl(read) * 1e3, color="0.6", linewidth=0.6, label=label)
    for corner, color in CORNERS.items():
        read = level_reads(runs / corner)
        stair.plot(codes, read * 1e3, MARKERS[corner], color=color, mfc="none", label=f"{corner}, no mismatch")
        deviation.plot(codes, end_point_inl(read) * 1e3, ".-", color=color, linewidth=0.8,
                       label=f"{corner}, no mismatch")
    for bound in (-INL_LIMIT, INL_LIMIT):
        deviation.axhline(bound, color="gray", linestyle=":")
    stair.set(xlabel="code", ylabel="sp - sn at the read instant (mV)", title="levels bench, each code's level")
    deviation.set(xlabel="code", ylabel="level - end-point line (mV)",
                  title=f"levels bench, INL, limit {INL_LIMIT:g} mV dotted")
    stair.legend(fontsize=7)
    deviation.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(outdir / "levels.png", dpi=80)


def step_firsts(codes, passes):
    """Index of each step's first updating edge, and the number of edges in the schedule."""
    holds = [1 if index in passes else sampling.SETTLE_HOLD for index in range(len(codes))]
    return np.cumsum([0] + holds[:-1]), sum(holds)


def step_error(folder, step):
    """|sp - sn| less its level at the 3rd read instant, over the first period of a step from one code to another."""
    wave = sampling.Waveform(folder / "settle.dat")
    start, codes, passes = sampling.read_schedule(STIMULUS / "settle.codes")
    found = [index for index in range(1, len(codes)) if (codes[index - 1], codes[index]) == step]
    if not found or found[0] in passes:
        raise sampling.MeasurementError(f"settle.codes holds no measured step from code {step[0]} to {step[1]}")
    firsts, count = step_firsts(codes, passes)
    edges = sampling.scheduled_edges(wave, start, 1, count)[0][firsts[found[0]]:][:sampling.SETTLE_HOLD]
    final = sampling.readings(wave, edges[-1:] + sampling.READ_DELAY)[0, 1]
    window = (wave.time >= edges[0]) & (wave.time <= edges[1])
    return wave.time[window] - edges[0], np.abs(node_level(wave)[window] - final)


def settle(outdir, runs):
    figure, panels = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for panel, step in zip(panels, (MID_STEP, FULL_STEP)):
        for corner, color in CORNERS.items():
            time, error = step_error(runs / corner, step)
            panel.semilogy(time * 1e9, error * 1e3, color=color, linewidth=0.8, label=corner)
        panel.axvline(sampling.READ_DELAY * 1e9, color="gray", linestyle="--",
                      label=f"read instant, {sampling.READ_DELAY * 1e9:.1f} ns")
        panel.axhline(SETTLE_LIMIT, color="gray", linestyle=":", label=f"{SETTLE_LIMIT:g} mV limit")
        panel.set(xlabel="time after the updating edge (ns)", ylim=(1e-4, 3e3),
                  title=f"settle bench, code {step[0]} to {step[1]}")
        panel.legend(fontsize=7, loc="lower left")
    panels[0].set_ylabel("|sp - sn - level at 3rd read| (mV)")
    figure.tight_layout()
    figure.savefig(outdir / "settle.png", dpi=80)


def wake_releases(folder):
    """Time from each release, outp - outn, the ready rise and the release's delay after an edge."""
    wave = sampling.Waveform(folder / "wake.dat")
    threshold = sum(sampling.clock_rails(wave)) / 2
    pd, ready = wave.trace("v(pd)"), wave.trace("v(ready)")
    releases = sampling.crossings(wave.time, pd, threshold, rising=False)
    entries = sampling.crossings(wave.time, pd, threshold)
    rises = sampling.crossings(wave.time, ready, threshold)
    edges = sampling.updating_edges(wave)
    level = wave.trace("v(outp)") - wave.trace("v(outn)")
    cases = []
    for release in releases:
        end = min(entries[entries > release], default=wave.time[-1])
        rise = rises[(rises > release) & (rises < end)]
        if not rise.size:
            raise sampling.MeasurementError(f"{folder}: ready does not rise after the release at "
                                            f"{release * 1e9:.3f} ns")
        window = (wave.time >= release) & (wave.time <= end)
        cases.append((wave.time[window] - release, level[window], rise[0] - release,
                      release - edges[edges < release][-1]))
    return cases


def wake(outdir, runs):
    figure, panels = plt.subplots(1, 3, figsize=(11, 3.4), sharey=True)
    for panel, corner in zip(panels, CORNERS):
        for number, (time, level, rise, delay) in enumerate(wake_releases(runs / corner), start=1):
            line, = panel.plot(time * 1e9, level * 1e3, linewidth=0.8,
                               label=f"release {number}, {delay * 1e9:.1f} ns after an edge")
            panel.plot(rise * 1e9, np.interp(rise, time, level) * 1e3, "o", color=line.get_color(), mfc="none")
        panel.axvline(sampling.READY_LIMIT * 1e9, color="gray", linestyle="--",
                      label=f"{sampling.READY_LIMIT * 1e9:.0f} ns limit")
        panel.set(xlabel="time after pd release (ns)", title=f"wake bench, {corner}, ready rise circled")
    panels[0].set_ylabel("outp - outn (mV)")
    panels[0].legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(outdir / "wake.png", dpi=80)


def spectrum(folder):
    path = folder / "noise.dat"
    names, *rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if names != ["frequency", "onoise_spectrum"]:
        raise sampling.MeasurementError(f"{path}: expected the columns frequency and onoise_spectrum")
    data = np.array(rows, dtype=float)
    return data[:, 0], data[:, 1]


def noise(outdir, runs):
    figure, density = plt.subplots(figsize=(6, 3.4))
    for corner, color in CORNERS.items():
        frequency, value = spectrum(runs / corner)
        totals = sampling.read_numbers(runs / corner / "noise.total", pairs=True)
        density.semilogx(frequency, value * 1e9, color=color,
                         label=f"{corner}, {totals['total'] * 1e6:.1f} uV rms to 10 GHz, "
                               f"{totals['total_full'] * 1e6:.1f} uV rms to 1 THz")
    density.axvline(1e10, color="grey", linestyle=":", linewidth=1)
    density.set(xlabel="frequency (Hz)", ylabel="sp - sn noise (nV/sqrt(Hz))", ylim=(0, None),
                title="noise bench, code 8; the row's band ends at the dotted line")
    density.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(outdir / "noise.png", dpi=80)


def held_levels(folder):
    wave = sampling.Waveform(folder / "hold.dat")
    start, codes, _ = sampling.read_schedule(STIMULUS / "hold.codes")
    instants = sampling.scheduled_edges(wave, start, len(codes), 1)[:, 0] + sampling.READ_DELAY
    read = sampling.readings(wave, instants)[:, 1]
    return read - read[0]


def hold(outdir, runs):
    figure, drift = plt.subplots(figsize=(6, 3.4))
    for corner, color in CORNERS.items():
        change = held_levels(runs / corner)
        drift.plot(np.arange(1, change.size + 1), change * 1e6, ".-", color=color, linewidth=0.8, label=corner)
    drift.set(xlabel="period", ylabel="sp - sn less the 1st read (uV)", title="hold bench, code 9 held")
    drift.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    drift.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(outdir / "hold.png", dpi=80)


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    outdir, runs = Path(argv[1]), Path(argv[2])
    noise_runs = Path(argv[3]) if len(argv) == 4 else runs
    outdir.mkdir(parents=True, exist_ok=True)
    try:
        taper(outdir, runs / "ron" / "ss_cold")
        levels(outdir, runs / "levels")
        settle(outdir, runs / "settle")
        wake(outdir, runs / "wake")
        noise(outdir, noise_runs / "noise")
        hold(outdir, runs / "hold")
    except (OSError, KeyError, sampling.MeasurementError) as error:
        sys.exit(f"plots.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
