"""Committed schematics and decks equal what their scripts type out."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATED = [
    ("xschem/gen_rowdec.py", ["kabrbl_predec.sch", "kabrbl_rowdec.sch"], "xschem"),
    ("xschem/gen_array.py", ["kabrbl_array.sch", "kabrbl_periph.sch"], "xschem"),
    ("benches/gen_benches.py", ["macro.sp", "macro_inverse.sp", "march.sp", "leak.sp", "array_rbl.sp", "write.sp"], "benches"),
]


@pytest.mark.parametrize("script, outputs, folder", GENERATED)
def test_committed_output_is_current(tmp_path, script, outputs, folder):
    print(f"typing out {script} again")
    target = tmp_path / outputs[0] if len(outputs) == 1 else tmp_path
    subprocess.run([sys.executable, ROOT / script, target], check=True, cwd=ROOT)
    for name in outputs:
        assert (tmp_path / name).read_text() == (ROOT / folder / name).read_text(), f"{folder}/{name} is stale: run make generated"
