import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import cpu_time  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Transient iterations = 13314

Transient timepoints = 1653

Transient analysis time = 102.9
fref = 2.0000000000e+03
"""


def test_known_accounting():
    found = cpu_time.accounting(LOG)
    assert found["iterations"] == 13314
    assert found["points"] == 1653
    assert found["iterations_per_point"] == pytest.approx(8.054, rel=1e-3)
    assert found["cpu_min"] == pytest.approx(1.715, rel=1e-3)


@pytest.mark.parametrize("damage", ["missing", "twice", "garbled", "no points"])
def test_damaged_log_fails(damage):
    text = {
        "missing": LOG.replace("Transient timepoints = 1653\n", ""),
        "twice": LOG + "Transient iterations = 20\n",
        "garbled": LOG.replace("= 102.9", "= lots"),
        "no points": LOG.replace("= 1653", "= 0"),
    }[damage]
    with pytest.raises(ValueError):
        cpu_time.accounting(text)


def test_command_fails_on_a_missing_log(tmp_path):
    done = subprocess.run([sys.executable, str(Path(cpu_time.__file__)), str(tmp_path / "run.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
