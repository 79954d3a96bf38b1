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
EDGE = 10.0e-9
START = 10.3e-9


def write_step(path, shape, low=0.4, high=1.3375):
    """outp rising and outn falling from the edge at EDGE, each with the shape r(t) = shape(t - EDGE)."""
    time = np.arange(0, 20e-9, 5e-12)
    left = np.where(time > EDGE, shape(time - EDGE), 1.0)
    rising = high - (high - low) * left
    falling = low + high - rising
    lines = ["time v(outp) v(outn)"] + [f"{t:.6e} {p:.9f} {n:.9f}" for t, p, n in zip(time, rising, falling)]
    path.write_text("\n".join(lines) + "\n")
    return sampling.Waveform(path)


def single_pole(t, start=START - EDGE, tau=TAU):
    return np.where(t > start, np.exp(-(t - start) / tau), 1.0)


def two_pole(t, start=START - EDGE, a=1.05, tau1=0.1e-9, tau2=0.4e-9):
    x = np.maximum(t - start, 0)
    return np.where(t > start, a * np.exp(-x / tau1) + (1 - a) * np.exp(-x / tau2), 1.0)


@pytest.mark.parametrize("shape", [single_pole, two_pole], ids=["single-pole", "two-pole-with-overshoot"])
def test_fitted_shape_follows_the_step_where_the_comparison_reads(tmp_path, shape):
    wave = write_step(tmp_path / "step.dat", shape)
    for pin in ("v(outp)", "v(outn)"):
        begin, tau1, tau2, a = model_bench.fit_step(wave, pin, EDGE)
        fitted = (begin - EDGE, tau1, tau2, a)
        assert begin == pytest.approx(START, abs=20e-12)
        for after in (2.0e-9, 3.0e-9, 4.0e-9):
            assert model_bench.left_at(fitted, after) == pytest.approx(float(shape(np.array(after))), abs=2e-5)


def test_load_kick_at_the_edge_does_not_set_the_old_level(tmp_path):
    # the load's switch closes at the edge and pulls outp 0.1 V down for a few 100 ps, so that at the edge it
    # sits near its final level; the fit must follow the step from the old level all the same
    edge = EDGE + 0.1e-9
    def kicked(t):
        return single_pole(t) - 0.1 / (1.3375 - 0.4) * np.clip(1 - np.abs(t - 0.1e-9) / 0.1e-9, 0, 1)
    wave = write_step(tmp_path / "step.dat", kicked)
    begin, tau1, tau2, a = model_bench.fit_step(wave, "v(outp)", edge)
    fitted = (begin - edge, tau1, tau2, a)
    for after in (0.5e-9, 1.0e-9, 1.5e-9):
        assert model_bench.left_at(fitted, after) == pytest.approx(float(single_pole(np.array(after + 0.1e-9))), rel=0.02)


def test_step_that_never_arrives_fails(tmp_path):
    wave = write_step(tmp_path / "step.dat", lambda t: single_pole(t, start=30e-9))
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_step(wave, "v(outp)", EDGE)


def test_step_still_moving_at_the_end_of_the_fit_fails(tmp_path):
    wave = write_step(tmp_path / "step.dat", lambda t: single_pole(t, tau=3e-9))
    with pytest.raises(model_bench.BenchError, match="not settling"):
        model_bench.fit_step(wave, "v(outp)", EDGE)


def test_every_code_is_entered_from_both_ends():
    steps = set()
    for chain in model_bench.step_chains():
        steps |= set(zip([0] + chain[:-1], chain))
    for code in range(1, 15):
        assert (0, code) in steps and (15, code) in steps
    assert (0, 15) in steps and (15, 0) in steps


def params_lines(delay=1.0, tau=0.15):
    lines = [f"level_p_{k} {0.4 + 0.0625 * k}" for k in range(16)] + [f"level_n_{k} {1.4 - 0.0625 * k}" for k in range(16)]
    lines += ["clamp_p 0.9", "clamp_n 0.9", "noise_uv 125"]
    for direction, pin, code in model_bench.shape_keys():
        name = f"{direction}_{pin}_{code}"
        lines += [f"delay_{name} {delay}", f"tau1_{name} {tau}", f"tau2_{name} {2 * tau}", f"a_{name} 1.0"]
    return lines


def test_written_parameters_are_the_models(tmp_path):
    levels = {str(k): (0.4 + 0.0625 * k, 1.4 - 0.0625 * k) for k in range(16)}
    levels["clamp"] = (0.9, 0.9)
    shapes = {key: (1.0e-9, 0.15e-9, 0.3e-9, 1.0) for key in model_bench.shape_keys()}
    model_bench.write_params(tmp_path / "params.txt", levels, 125.0, shapes)
    written = dict(line.split() for line in (tmp_path / "params.txt").read_text().splitlines())
    expected = dict(line.split() for line in params_lines())
    assert set(written) == set(expected)
    assert all(float(written[name]) == pytest.approx(float(expected[name])) for name in expected)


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


def replay(tmp_path, lines, codes, *options):
    """The model's replay over codes (one a period from 29 ns) with the parameter lines given; returns the
    finished vvp run and the path of its readings."""
    params = tmp_path / "params.txt"
    params.write_text("\n".join(lines) + "\n")
    (tmp_path / "codes").write_text("start_ns = 29\n" + "".join(f"{code}\n" for code in codes))
    compiled = tmp_path / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *model_bench.MODEL_SOURCES], cwd=ROOT, check=True)
    out = tmp_path / "out.txt"
    run = subprocess.run(["vvp", "-n", str(compiled), f"+hll_params={params}", f"+codes={tmp_path / 'codes'}",
                          f"+out={out}", *options], cwd=ROOT, capture_output=True, text=True)
    return run, out


def test_model_replay_reaches_each_level(tmp_path):
    run, out = replay(tmp_path, ["# a comment line", *params_lines()], [0, 15, 7, 7], "+hll_noise=0")
    assert run.returncode == 0, run.stdout + run.stderr
    readings = np.loadtxt(out)
    differential = readings[:, 1] - readings[:, 2]
    expected = [(code - 8) * 0.125 for code in (0, 15, 7, 7)]
    # 3.0 ns of approach at 0.15 ns leaves exp(-20) of the step
    assert differential == pytest.approx(expected, abs=1e-6)
    assert math.isclose(readings[0, 0], 34.0)


@pytest.mark.parametrize("change", ["duplicate", "unknown", "missing"])
def test_model_refuses_a_wrong_parameter_file(tmp_path, change):
    lines = params_lines()
    if change == "duplicate":
        lines[-1] = "level_p_3 0.5"
    elif change == "unknown":
        lines[-1] = "noise 125"
    else:
        del lines[-1]
    run, _ = replay(tmp_path, lines, [0])
    assert run.returncode != 0
    assert "hairlineladder_model" in run.stdout + run.stderr


def test_model_follows_the_two_pole_shape_of_each_direction(tmp_path):
    lines = [line for line in params_lines() if not line.split()[0].split("_")[0] in ("delay", "tau1", "tau2", "a")]
    shapes = {"up": (1.0, 0.1, 0.5, 0.5), "down": (1.5, 0.3, 0.6, 1.0)}
    for direction, pin, code in model_bench.shape_keys():
        delay, tau1, tau2, a = shapes[direction]
        name = f"{direction}_{pin}_{code}"
        lines += [f"delay_{name} {delay}", f"tau1_{name} {tau1}", f"tau2_{name} {tau2}", f"a_{name} {a}"]
    run, out = replay(tmp_path, lines, [0, 15, 0], "+hll_noise=0", "+read_ns=3.0")
    assert run.returncode == 0, run.stdout + run.stderr
    readings = np.loadtxt(out)
    differential = readings[:, 1] - readings[:, 2]
    # 3.0 ns after the edge: 2.0 ns into the up step, 1.5 ns into the down step
    left_up = 0.5 * math.exp(-2.0 / 0.1) + 0.5 * math.exp(-2.0 / 0.5)
    left_down = math.exp(-1.5 / 0.3)
    expected = [-1.0, 0.875 - 1.875 * left_up, -1.0 + 1.875 * left_down]
    assert differential == pytest.approx(expected, abs=1e-6)
    assert math.isclose(readings[0, 0], 33.0)
