#!/usr/bin/env python3
"""Long random-code record of the real-number model at each corner, with the parameters of a model bench run.

Usage: model_record.py RUNS OUTDIR PLOT
"""
import random
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent))
import model_bench  # noqa: E402
import stimulus  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = 20000
SEED = 20261224
FIRST = 5
SOURCES = ["model/hairlineladder_replay.sv", "model/hairlineladder_model.sv", "rtl/hll_ctrl.sv"]


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    return values


def replay(compiled, params, codes_path, out):
    run = subprocess.run(model_bench.replay_command(compiled, params, codes_path, out, f"+hll_seed={SEED}"),
                         capture_output=True, text=True)
    if run.returncode != 0:
        sys.exit(f"vvp failed: {run.stdout}{run.stderr}")
    values = np.loadtxt(out)
    if values.shape != (CODES, 3) or not np.all(np.isfinite(values)):
        sys.exit(f"{out}: expected {CODES} finite readings")
    return values[:, 1] - values[:, 2]


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    runs, outdir, plot = Path(argv[1]), Path(argv[2]), Path(argv[3])
    outdir.mkdir(parents=True, exist_ok=True)

    compiled = outdir / "replay.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *SOURCES], capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit(f"iverilog: {build.stdout}{build.stderr}")

    rng = random.Random(SEED)
    codes = np.array([rng.randrange(16) for _ in range(CODES)])
    codes_path = outdir / "record.codes"
    codes_path.write_text("\n".join([f"start_ns = {stimulus.edge(FIRST) - 1:.3f}", *map(str, codes)]) + "\n")

    rows = ["| Corner | Noise parameter (uV rms) | Sampled error rms (uV) | Largest error (uV) | Largest spread of one code (mV) |",
            "|---|---|---|---|---|"]
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        params_path = runs / "model" / corner / "params.txt"
        if not params_path.exists():
            sys.exit(f"{params_path} is missing: run the model bench at {corner} first")
        params = read_params(params_path)
        settled = np.array([params[f"level_p_{k}"] - params[f"level_n_{k}"] for k in range(16)])

        readings = replay(compiled, params_path, codes_path, outdir / f"record_{corner}.txt")
        error = readings - settled[codes]
        spread = max(np.ptp(readings[codes == code]) for code in range(16))
        rows.append(f"| {corner} | {params['noise_uv']:.1f} | {1e6 * error.std():.1f} | "
                    f"{1e6 * np.abs(error).max():.1f} | {1e3 * spread:.3f} |")
        axes.hist(1e6 * error, bins=80, histtype="step", label=f"{corner}, {1e6 * error.std():.0f} uV rms")

    axes.set(xlabel="sampled level minus settled level (uV)", ylabel="samples",
             title=f"model, {CODES} random codes at 200 MS/s")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(plot, dpi=80)

    table = "\n".join(rows)
    (outdir / "record.md").write_text(f"model record, {CODES} random codes, seed {SEED}, parameters from {runs}\n\n{table}\n")
    print(table)


if __name__ == "__main__":
    main(sys.argv)
