#!/usr/bin/env python3
"""Draw the datasheet's plots from bench run folders.

Usage: plots.py OUTDIR RON_RUN SETTLE_RUN LEVELS_RUN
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


def settle(outdir, settle_run):
    wave = sampling.Waveform(Path(settle_run) / "settle.dat")
    edges = sampling.updating_edges(wave)
    time = wave.time
    differential = wave.trace("v(sp)") - wave.trace("v(sn)")
    figure, (whole, error) = plt.subplots(1, 2, figsize=(9, 3.4))
    whole.plot(time * 1e9, differential, linewidth=0.7)
    whole.set(xlabel="time (ns)", ylabel="sp - sn (V)", title=f"settle bench, {Path(settle_run).name}")

    # first full-scale step up, against its value three periods later
    read = wave.at("v(sp)", edges + 4e-9) - wave.at("v(sn)", edges + 4e-9)
    step = edges[np.argmax(np.diff(read) > 1.5) + 1]
    window = (time > step) & (time < step + 5e-9)
    final = wave.at("v(sp)", [step + 14e-9])[0] - wave.at("v(sn)", [step + 14e-9])[0]
    error.semilogy((time[window] - step) * 1e9, np.abs(differential[window] - final) * 1e3, linewidth=0.8)
    error.axvline(4.0, color="gray", linestyle="--")
    error.axhline(0.25, color="gray", linestyle=":")
    error.set(xlabel="time after the updating edge (ns)", ylabel="|error| (mV)",
              title="code 0 to 15 at the sampling node")
    figure.tight_layout()
    figure.savefig(outdir / "settle.png", dpi=80)


def levels(outdir, levels_run):
    wave = sampling.Waveform(Path(levels_run) / "levels.dat")
    start, codes, _ = sampling.read_schedule("build/stimulus/levels.codes")
    edges = sampling.scheduled_edges(wave, start, 16, sampling.LEVELS_HOLD)
    read = sampling.readings(wave, edges[:, -1] + 4e-9)[:, 1]
    line = read[0] + np.arange(16) * (read[15] - read[0]) / 15
    figure, (stair, deviation) = plt.subplots(1, 2, figsize=(9, 3.4))
    stair.plot(codes, read * 1e3, "o-")
    stair.set(xlabel="code", ylabel="sp - sn (mV)", title=f"levels, {Path(levels_run).name}")
    deviation.plot(codes, (read - line) * 1e3, "o-")
    deviation.set(xlabel="code", ylabel="from the end-point line (mV)", title=f"INL, {Path(levels_run).name}, no mismatch")
    figure.tight_layout()
    figure.savefig(outdir / "levels.png", dpi=80)


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    outdir = Path(argv[1])
    outdir.mkdir(parents=True, exist_ok=True)
    taper(outdir, argv[2])
    settle(outdir, argv[3])
    levels(outdir, argv[4])


if __name__ == "__main__":
    main(sys.argv)
