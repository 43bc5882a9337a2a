import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
import stability  # noqa: E402


def analytic_margin(gain, poles):
    frequency = np.logspace(1, 9, 200001)
    s = 2j * math.pi * frequency
    loop = gain / np.prod([1 + s / (2 * math.pi * p) for p in poles], axis=0)
    k = np.flatnonzero(np.abs(loop) <= 1)[0]
    return 180 + math.degrees(np.angle(loop[k]))


def two_pole(frequency, gain=1000.0, poles=(1e3, 1e6)):
    s = 2j * math.pi * np.asarray(frequency)
    return gain / np.prod([1 + s / (2 * math.pi * p) for p in poles], axis=0)


def test_phase_margin_of_a_known_two_pole_loop():
    frequency = np.logspace(1, 9, 161)
    margin, crossing = stability.phase_margin(frequency, two_pole(frequency))
    assert margin == pytest.approx(analytic_margin(1000, (1e3, 1e6)), abs=0.5)
    assert crossing == pytest.approx(786e3, rel=0.05)


def test_phase_margin_takes_the_worst_crossing_in_either_order():
    frequency = np.logspace(1, 9, 161)
    good = two_pole(frequency, 1000, (1e3, 1e8))
    poor = two_pole(frequency, 1000, (1e3, 1e5))
    assert stability.phase_margin(frequency, poor)[0] < stability.phase_margin(frequency, good)[0]
    assert stability.phase_margin(frequency, poor)[0] == pytest.approx(analytic_margin(1000, (1e3, 1e5)), abs=0.5)


def test_positive_feedback_has_a_negative_margin():
    frequency = np.logspace(1, 9, 161)
    assert stability.phase_margin(frequency, -two_pole(frequency))[0] < 0


def test_slow_crossings_below_the_op_amp_crossover_are_left_out():
    frequency = np.logspace(1, 9, 321)
    dip = 1 - 0.9995 * np.exp(-np.log10(frequency / 1e3) ** 2 / 0.01)
    gain = two_pole(frequency) * dip
    assert np.min(np.abs(gain[frequency < 1e4])) < 1
    margin, crossing = stability.phase_margin(frequency, gain)
    assert crossing == pytest.approx(786e3, rel=0.05)
    assert margin == pytest.approx(analytic_margin(1000, (1e3, 1e6)), abs=0.5)


@pytest.mark.parametrize("gain", [
    np.full(161, 0.5 + 0j),
    np.full(161, 10 + 0j),
    np.concatenate((np.full(160, 10 + 0j), [np.nan])),
])
def test_loops_without_a_crossing_or_with_garbage_fail(gain):
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(np.logspace(1, 9, 161), gain)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed and missing")
def test_probe_in_place_matches_the_loop_worked_by_hand(tmp_path):
    case = HERE / "cases" / "stability"
    header = tmp_path / "header.spice"
    header.write_text("* no device models\n")
    done = subprocess.run([sys.executable, str(HERE.parent / "tools" / "stability.py"), str(case / "top.sp"),
                           "--netlist", str(case / "toy_ota.spice"), "--header", str(header), "--dir", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line and not line.startswith("*"))
    ro_cl = 1e3 * 100e-12
    assert float(figures["pm_min_deg"]) == pytest.approx(analytic_margin(1000, (1e3, 1e6, 1 / (2 * math.pi * ro_cl))), abs=1.5)
    assert float(figures["cm_pm_min_deg"]) == pytest.approx(analytic_margin(100, (1e4, 1 / (2 * math.pi * ro_cl))), abs=1.5)
    assert figures["opamps_probed"] == "1"


def two_loads_deck(first, second):
    lines = ["* two op-amps in unity feedback, each with its own load", "vcm vcm 0 0.4", "vdd vdd 0 1.8"]
    for name, load in (first, second):
        lines += [f"x{name} {name}_inp {name}_inn {name}_outp {name}_outn vcm 0 vdd 0 ota",
                  f"r{name}_p {name}_outp {name}_inn 1", f"r{name}_n {name}_outn {name}_inp 1",
                  f"c{name}_p {name}_outp 0 {load}", f"c{name}_n {name}_outn 0 {load}"]
    return "\n".join(lines + [".end", ""])


@pytest.mark.parametrize("order", [(("light", "100p"), ("heavy", "400p")), (("heavy", "400p"), ("light", "100p"))])
def test_worst_margin_of_two_op_amps_in_either_order(tmp_path, order):
    top = tmp_path / "top.sp"
    top.write_text(two_loads_deck(*order))
    header = tmp_path / "header.spice"
    header.write_text("* no device models\n")
    done = subprocess.run([sys.executable, str(HERE.parent / "tools" / "stability.py"), str(top),
                           "--netlist", str(HERE / "cases" / "stability" / "toy_ota.spice"), "--header", str(header),
                           "--dir", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.split("\n")
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("*"))
    heavy, light = (1 / (2 * math.pi * 1e3 * load) for load in (400e-12, 100e-12))
    heavy_dm, light_dm = (analytic_margin(1000, (1e3, 1e6, pole)) for pole in (heavy, light))
    heavy_cm = analytic_margin(100, (1e4, heavy))
    assert light_dm - heavy_dm > 10
    assert figures["opamps_probed"] == "2"
    assert float(figures["pm_min_deg"]) == pytest.approx(heavy_dm, abs=1.5)
    assert float(figures["cm_pm_min_deg"]) == pytest.approx(heavy_cm, abs=1.5)
    assert "* least differential margin: xheavy; least common-mode margin: xheavy" in lines
    margins = {line.split(":")[0][2:]: float(line.split()[3]) for line in lines if line.startswith("* x")}
    assert margins["xlight"] == pytest.approx(light_dm, abs=1.5)


def test_probe_keeps_instance_and_subcircuit_parameters():
    cells = {"ota": [".subckt ota inp inn outp outn vcm ibias vdd vss drive=1",
                     "xsense outp outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1", ".ends ota"]}
    label, cell_text, top, sides = stability.probed_path(cells, ["xamp a b op on cm ib vdd 0 ota drive=4"], [(None, 0)])
    assert label == "xamp"
    assert sides == ("p", "n")
    assert top[0] == "xamp a b probe_ap probe_an cm ib vdd 0 op on ota__probe drive=4"
    assert ".subckt ota__probe inp inn outp outn vcm ibias vdd vss sense_p sense_n drive=1" in cell_text
    assert "xsense outp sense_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=1" in cell_text


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed and missing")
def test_single_ended_op_amp_has_one_loop_and_leaves_the_common_mode_to_the_others(tmp_path):
    case = HERE / "cases" / "stability"
    header = tmp_path / "header.spice"
    header.write_text("* no device models\n")
    done = subprocess.run([sys.executable, str(HERE.parent / "tools" / "stability.py"), str(case / "top_single.sp"),
                           "--netlist", str(case / "toy_single.spice"), "--header", str(header), "--dir", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.split("\n")
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("*"))
    single = analytic_margin(1000, (1e3, 1e5, 1 / (2 * math.pi * 1e3 * 100e-12)))
    differential = analytic_margin(1000, (1e3, 1e6, 1 / (2 * math.pi * 1e3 * 100e-12)))
    assert differential - single > 10
    assert figures["opamps_probed"] == "2"
    assert float(figures["pm_min_deg"]) == pytest.approx(single, abs=1.5)
    assert float(figures["cm_pm_min_deg"]) == pytest.approx(analytic_margin(100, (1e4, 1 / (2 * math.pi * 1e3 * 100e-12))), abs=1.5)
    assert "* least differential margin: xsingle; least common-mode margin: xpair" in lines
    assert any(line.startswith("* xsingle:") and "no common-mode loop" in line for line in lines)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed and missing")
def test_single_ended_op_amps_alone_give_no_common_mode_margin(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("* one single-ended op-amp\nvdd vdd 0 1.8\nxsingle a b a 0 vdd 0 integrator_amplifier\nvb b 0 0.6\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* no device models\n")
    done = subprocess.run([sys.executable, str(HERE.parent / "tools" / "stability.py"), str(top),
                           "--netlist", str(HERE / "cases" / "stability" / "toy_single.spice"), "--header", str(header),
                           "--dir", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no common-mode margin" in done.stderr


def test_probe_of_a_single_ended_op_amp_breaks_its_one_output():
    cells = {"integrator_amplifier": [".subckt integrator_amplifier inp inn out nbias vdd vss",
                                      "xload out out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1", ".ends integrator_amplifier"]}
    label, cell_text, top, sides = stability.probed_path(cells, ["xamp a b vcf nb vdd 0 integrator_amplifier"], [(None, 0)])
    assert sides == ("p",)
    assert top[0] == "xamp a b probe_ap nb vdd 0 vcf integrator_amplifier__probe"
    assert ".subckt integrator_amplifier__probe inp inn out nbias vdd vss sense_p" in cell_text
    assert "xload out sense_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1" in cell_text
    assert "vprobe_bmp probe_kp vcf 0" in top
