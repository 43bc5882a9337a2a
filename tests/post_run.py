import shutil
import subprocess
import sys


def run_post(script, folder):
    """Exit status and the name = value figures that a bench's post script prints for folder."""
    done = subprocess.run([sys.executable, str(script), str(folder)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}


def damaged_copy(case, tmp_path, name, old, new):
    """A copy of a test case with one text replaced in one of its files."""
    copy = shutil.copytree(case, tmp_path / "case")
    path = copy / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    return copy
