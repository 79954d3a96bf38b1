import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "tools/core_table.py"

CONFIG = """[[spec]]
name = "settle"
figure = "settle.err_mv"
max = 0.25
unit = "mV"

[[spec]]
name = "junction"
figure = "stress.junction_fwd_v"
max = 0
unit = "V"

[[spec]]
name = "dead"
figure = "bbm.dead_ps"
min = 100
unit = "ps"
"""


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},mV,{n}\n" for r, w, v, n in rows))


def run(tmp_path, schematic, extracted):
    (tmp_path / "c.toml").write_text(CONFIG)
    write(tmp_path / "s.csv", schematic)
    write(tmp_path / "e.csv", extracted)
    return subprocess.run([sys.executable, str(TABLE), str(tmp_path / "c.toml"), str(tmp_path / "s.csv"),
                           str(tmp_path / "e.csv")], capture_output=True, text=True)


def line(out, row, corner):
    return next(l for l in out.splitlines() if l.startswith(f"| {row} |") and f"| {corner} |" in l)


def test_differences_over_a_tenth_of_the_limit_are_flagged(tmp_path):
    result = run(tmp_path,
                 [("settle", "tt", 0.01, "schematic"), ("settle", "ss_cold", 0.06, "schematic"),
                  ("dead", "tt", 150, "schematic")],
                 [("settle", "tt", 0.02, "extracted"), ("settle", "ss_cold", 0.19, "extracted"),
                  ("dead", "tt", 109, "extracted")])
    assert result.returncode == 0, result.stderr
    assert line(result.stdout, "settle", "tt").endswith("| 0.01 | no |")
    assert line(result.stdout, "settle", "ss_cold").endswith("| 0.13 | yes |")
    # a lower bound: 41 ps less is over 10 % of 100 ps
    assert line(result.stdout, "dead", "tt").endswith("| -41 | yes |")


def test_a_limit_of_zero_flags_any_difference(tmp_path):
    result = run(tmp_path, [("junction", "tt", 0, "schematic"), ("junction", "ss_cold", 0, "schematic")],
                 [("junction", "tt", 0, "extracted"), ("junction", "ss_cold", 0.002, "extracted")])
    assert result.returncode == 0, result.stderr
    assert line(result.stdout, "junction", "tt").endswith("| 0 | no |")
    assert line(result.stdout, "junction", "ss_cold").endswith("| 0.002 | yes |")


def test_a_corner_missing_from_one_run_is_shown_as_not_run(tmp_path):
    result = run(tmp_path, [("settle", "tt", 0.01, "schematic")],
                 [("settle", "tt", 0.02, "extracted"), ("settle", "ff_hot", 0.002, "extracted")])
    assert result.returncode == 0, result.stderr
    assert "| not run | 0.002 |" in line(result.stdout, "settle", "ff_hot")


def test_the_worst_mismatch_sample_is_noted(tmp_path):
    result = run(tmp_path, [("settle", "tt", 0.01, "schematic")],
                 [("settle", "tt", 0.02, "schematic"), ("settle", "tt sample 1", 0.03, "schematic"),
                  ("settle", "tt sample 2", 0.05, "schematic"), ("settle", "tt sample 3", 0.04, "schematic")])
    assert result.returncode == 0, result.stderr
    assert "settle: worst of 3 mismatch samples on the extracted core 0.05 mV (tt sample 2)" in result.stdout


def test_a_garbled_file_fails(tmp_path):
    (tmp_path / "c.toml").write_text(CONFIG)
    (tmp_path / "s.csv").write_text("row,where\nsettle\n")
    write(tmp_path / "e.csv", [("settle", "tt", 0.02, "extracted")])
    result = subprocess.run([sys.executable, str(TABLE), str(tmp_path / "c.toml"), str(tmp_path / "s.csv"),
                             str(tmp_path / "e.csv")], capture_output=True, text=True)
    assert result.returncode != 0
