import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools/characteristics.py"

CONFIG = """[[spec]]
name = "refresh"
figure = "hold.refresh_missed"
max = 0

[[spec]]
name = "refresh_low_supply"
figure = "hold.refresh_missed"
max = 0

[[spec]]
name = "droop"
figure = "hold.droop_mv"
stretch = true
unit = "mV"
"""


def table(tmp_path, rows):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    found = tmp_path / "values.csv"
    found.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},,schematic\n" for r, w, v in rows))
    output = tmp_path / "table.rst"
    subprocess.run([sys.executable, str(TOOL), str(config), str(found), "a test run", str(output)], check=True)
    blocks = output.read_text().split("   * - ")[2:]
    return {block.splitlines()[0]: [line.strip("- ").strip() for line in block.splitlines()[1:]] for block in blocks}


def test_corners_and_other_places(tmp_path):
    rows = table(tmp_path, [("refresh", "tt", 0), ("refresh", "ss_cold", 2), ("refresh", "ff_hot", 1),
                            ("refresh_low_supply", "ff_hot vdd=1.62", 3)])
    assert rows["refresh"][2:7] == ["0", "2", "1", "0", "2"]
    assert rows["refresh_low_supply"][2:5] == ["", "", ""]
    assert rows["refresh_low_supply"][5:7] == ["3", "3"]
    assert "3 at ff_hot vdd=1.62" in rows["refresh_low_supply"][7]


def test_row_without_figures_says_so(tmp_path):
    rows = table(tmp_path, [("refresh", "tt", 0)])
    assert rows["droop"][-1] == "not measured in this run"
