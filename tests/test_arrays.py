import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_arrays_are_the_generator_output(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools" / "gen_arrays.py"), str(tmp_path)], check=True)
    for name in ("core.spice", "shifter.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "cells" / name).read_text(), name
