import re
import tomllib
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[1]
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
# the routed logic is built by `make flow`, the rest is committed; a planted fault's patch counts by its added lines
NETLISTS = ["build/logic/hll_ctrl.sp", "blocks/*.sp", "benches/*.sp", "tests/cases/**/*.sp", "tests/faults/*.patch"]


def used_cells():
    routed = PROJECT / NETLISTS[0]
    assert routed.is_file(), f"{NETLISTS[0]} is missing: run make flow first"
    cells = set()
    for pattern in NETLISTS:
        for path in PROJECT.glob(pattern):
            lines = path.read_text().splitlines()
            if path.suffix == ".patch":
                lines = [line[1:] for line in lines if line.startswith("+") and not line.startswith("+++")]
            text = "\n".join(line for line in lines if not line.lstrip().startswith("*"))
            cells |= set(KIT_CELL.findall(text))
    return cells


def listed_cells():
    config = tomllib.loads((PROJECT / "signoff/include/kit_cells.toml").read_text())
    for cell in config["cell"]:
        assert cell.get("parasitics") == "c", f"{cell['name']} is not simulated as extracted"
    return {cell["name"] for cell in config["cell"]}


def test_every_kit_cell_is_simulated_as_drawn():
    missing = used_cells() - listed_cells()
    assert not missing, f"kit cells simulated from the plain netlist: {sorted(missing)}"


def test_no_kit_cell_is_listed_unused():
    unused = listed_cells() - used_cells()
    assert not unused, f"listed kit cells that no netlist uses: {sorted(unused)}"


def test_both_configurations_take_the_list():
    for name in ("hairlineladder", "hll_core"):
        config = tomllib.loads((PROJECT / f"signoff/{name}.toml").read_text())
        assert "signoff/include/kit_cells.toml" in config["include"], name
