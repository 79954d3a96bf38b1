import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATED = ["blocks/hll_core.sp", "blocks/hll_analog.sp", "blocks/hairlineladder.sp", "benches/noise.sp",
             "benches/empty_boot.sp",
             "benches/stress.sp"]


def test_committed_netlists_match_their_generator(tmp_path):
    # the stress deck is read off the blocks and the synthesised logic, so the copy starts from the built tree
    for folder in ("blocks", "benches", "build/logic"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    for name in GENERATED:
        (tmp_path / name).unlink()
    subprocess.run([sys.executable, str(ROOT / "tools/netlists.py"), str(tmp_path)], check=True)
    for name in GENERATED:
        assert (tmp_path / name).read_text() == (ROOT / name).read_text(), f"{name} differs from tools/netlists.py"
