import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
import sampling  # noqa: E402

TAU = 0.15e-9
START = 10.3e-9


def write_step(path, tau=TAU, start=START, low=0.4, high=1.3375):
    time = np.arange(0, 20e-9, 5e-12)
    rising = np.where(time > start, high - (high - low) * np.exp(-(time - start) / tau), low)
    falling = low + high - rising
    lines = ["time v(outp) v(outn)"] + [f"{t:.6e} {p:.9f} {n:.9f}" for t, p, n in zip(time, rising, falling)]
    path.write_text("\n".join(lines) + "\n")
    return sampling.Waveform(path)


def test_single_pole_step_gives_its_time_constant_and_start(tmp_path):
    wave = write_step(tmp_path / "step.dat")
    for pin in ("v(outp)", "v(outn)"):
        tau, begin = model_bench.fit_step(wave, pin, START - 0.2e-9)
        assert tau == pytest.approx(TAU, rel=0.01)
        assert begin == pytest.approx(START, abs=5e-12)


def test_step_that_never_arrives_fails(tmp_path):
    wave = write_step(tmp_path / "step.dat", start=30e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_step(wave, "v(outp)", START)


def test_n_bank_gates_follow_the_mirror_tap():
    ports = ["pboost3", "nboost3", "pen0", "nenb15", "t3", "t13", "vss"]
    lines = model_bench.gate_sources(ports, 1.8)
    assert "bpboost3 pboost3 0 v = v(on3) * (v(t3) + 1.8)" in lines
    assert "bnboost3 nboost3 0 v = v(on3) * (v(t13) + 1.8)" in lines
    assert "bnenb15 nenb15 0 v = (1 - v(on15)) * 1.8" in lines
    assert "von3 on3 0 0" in lines


def test_selected_bootstrapped_gates_are_forced_from_their_own_tap():
    lines = model_bench.gate_sources(["pboost8", "nboost8", "pen0"], 1.8, selected=8)
    assert "vforcepboost8 forcepboost8 0 {0.9 + vdd}" in lines
    assert "rforcenboost8 forcenboost8 nboost8 1e8" in lines
    assert not any(line.startswith("bpboost8") for line in lines)
    assert "von8 on8 0 1" in lines


def test_flatten_leaves_out_the_listed_cells(tmp_path):
    (tmp_path / "cell.sp").write_text(".subckt cell a b\n.ends cell\n")
    (tmp_path / "other.sp").write_text(".subckt other a\n.ends other\n")
    (tmp_path / "top.sp").write_text("title\n.include cell.sp\n.include other.sp\nx1 a b cell\n")
    lines = model_bench.flatten(tmp_path / "top.sp", {(tmp_path / "cell.sp").resolve()})
    assert lines == ["title", ".subckt other a", ".ends other", "x1 a b cell"]


def test_model_replay_reaches_each_level(tmp_path):
    params = tmp_path / "params.txt"
    lines = [f"level_p_{k} {0.4 + 0.0625 * k}" for k in range(16)] + [f"level_n_{k} {1.4 - 0.0625 * k}" for k in range(16)]
    lines += ["clamp_p 0.9", "clamp_n 0.9", "delay_ns 1.0", "tau_rise_ns 0.15", "tau_fall_ns 0.15", "noise_uv 125"]
    params.write_text("\n".join(lines) + "\n")
    codes = tmp_path / "codes"
    codes.write_text("start_ns = 29\n0\n15\n7\n7\n")
    compiled = tmp_path / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *model_bench.MODEL_SOURCES], cwd=ROOT, check=True)
    out = tmp_path / "out.txt"
    subprocess.run(["vvp", "-n", str(compiled), f"+hll_params={params}", f"+codes={codes}", f"+out={out}",
                    "+hll_noise=0"], cwd=ROOT, check=True, capture_output=True)
    readings = np.loadtxt(out)
    differential = readings[:, 1] - readings[:, 2]
    expected = [(code - 8) * 0.125 for code in (0, 15, 7, 7)]
    # 3.0 ns of approach at 0.15 ns leaves exp(-20) of the step
    assert differential == pytest.approx(expected, abs=1e-6)
    assert math.isclose(readings[0, 0], 34.0)


@pytest.mark.parametrize("change", ["duplicate", "unknown", "missing"])
def test_model_refuses_a_wrong_parameter_file(tmp_path, change):
    lines = [f"level_p_{k} {0.4 + 0.0625 * k}" for k in range(16)] + [f"level_n_{k} {1.4 - 0.0625 * k}" for k in range(16)]
    lines += ["clamp_p 0.9", "clamp_n 0.9", "delay_ns 1.0", "tau_rise_ns 0.15", "tau_fall_ns 0.15", "noise_uv 125"]
    if change == "duplicate":
        lines[-1] = "level_p_3 0.5"
    elif change == "unknown":
        lines[-1] = "noise 125"
    else:
        del lines[-1]
    params = tmp_path / "params.txt"
    params.write_text("\n".join(lines) + "\n")
    codes = tmp_path / "codes"
    codes.write_text("start_ns = 29\n0\n")
    compiled = tmp_path / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *model_bench.MODEL_SOURCES], cwd=ROOT, check=True)
    run = subprocess.run(["vvp", "-n", str(compiled), f"+hll_params={params}", f"+codes={codes}",
                          f"+out={tmp_path / 'out.txt'}"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "hairlineladder_model" in run.stdout + run.stderr
