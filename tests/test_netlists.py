import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATED = ["blocks/hll_core.sp", "blocks/hll_analog.sp", "blocks/hairlineladder.sp", "benches/noise.sp"]


def test_committed_netlists_match_their_generator(tmp_path):
    for folder in ("blocks", "benches"):
        (tmp_path / folder).mkdir()
    subprocess.run([sys.executable, str(ROOT / "tools/netlists.py"), str(tmp_path)], check=True)
    for name in GENERATED:
        assert (tmp_path / name).read_text() == (ROOT / name).read_text(), f"{name} differs from tools/netlists.py"
