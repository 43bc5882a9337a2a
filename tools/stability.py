#!/usr/bin/env python3
"""Loop gain of every op-amp in place, by Middlebrook's double injection at its outputs.

For each op-amp instance reachable from the bench's top, the subcircuits on the path to it are
copied, the copy of the instance drives its loads through a probe, and four ac runs give the
differential and the common-mode loop: Tv = -vA/vB and Ti = iA/iB, with iA the current into the
driving side and iB the current into the load, give T = (Tv*Ti - 1)/(Tv + Ti + 2). A single-ended
op-amp has one loop, reported as differential, and no common-mode loop at its output.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# op-amp cells and their output ports, which follow inp and inn
OPAMPS = {"ota": ("p", "n"), "integrator_amplifier": ("p",)}
SWEEP = "ac dec 20 10 1g"


class StabilityError(RuntimeError):
    pass


def join_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuits(lines):
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = [line]
        elif current:
            found[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return found


def instance_cell(line):
    words = re.split(r"\s+", line.split(" params:")[0].strip())
    if not words or not words[0].lower().startswith("x"):
        return None
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else None


def opamp_paths(cells, lines, owner=None, prefix=()):
    """Chains of (owner, line index in its body) from the top down to each ota instance."""
    paths = []
    for index, line in enumerate(lines):
        cell = instance_cell(line)
        if cell in OPAMPS:
            paths.append(prefix + ((owner, index),))
        elif cell in cells:
            paths += opamp_paths(cells, cells[cell][1:], cell, prefix + ((owner, index),))
    return paths


def injection(tag, place, sides):
    """Control lines of the voltage and the current run of one probe. sides maps a probe side to
    its sign (+1 or -1): opposite signs give the differential loop, equal ones the common mode."""
    node = lambda net: f"v({place}.{net})" if place else f"v({net})"
    device = lambda kind, net: f"{kind}.{place}.{net}" if place else net
    total = lambda form: "0 " + " ".join(f"{'+' if sign > 0 else '-'} {form(side)}" for side, sign in sides.items())
    lines = []
    for kind, source, other in (("v", "vprobe_inj", "iprobe_inj"), ("i", "iprobe_inj", "vprobe_inj")):
        for side, sign in sides.items():
            lines += [f"alter @{device(other[0], other + side)}[acmag] = 0",
                      f"alter @{device(source[0], source + side)}[acmag] = 1",
                      f"alter @{device(source[0], source + side)}[acphase] = {0 if sign > 0 else 180}"]
        lines += [SWEEP,
                  f"let va = {total(lambda side: node('probe_j' + side))}",
                  f"let vb = {total(lambda side: node('probe_k' + side))}",
                  f"let ia = -({total(lambda side: 'i(' + device('v', 'vprobe_am' + side) + ')')})",
                  f"let ib = {total(lambda side: 'i(' + device('v', 'vprobe_bm' + side) + ')')}",
                  "let top_re = real(va)" if kind == "v" else "let top_re = real(ia)",
                  "let top_im = imag(va)" if kind == "v" else "let top_im = imag(ia)",
                  "let bottom_re = real(vb)" if kind == "v" else "let bottom_re = real(ib)",
                  "let bottom_im = imag(vb)" if kind == "v" else "let bottom_im = imag(ib)",
                  f"wrdata {tag}_{kind}.dat top_re top_im bottom_re bottom_im"]
        for side in sides:
            lines.append(f"alter @{device(source[0], source + side)}[acmag] = 0")
    return lines


def combine(voltage_run, current_run):
    """T = (Tv*Ti - 1)/(Tv + Ti + 2); where no current returns into the load (Ti infinite), T = Tv."""
    va, vb = (voltage_run[:, k] + 1j * voltage_run[:, k + 1] for k in (1, 3))
    ia, ib = (current_run[:, k] + 1j * current_run[:, k + 1] for k in (1, 3))
    tv = -va / vb
    with np.errstate(divide="ignore", invalid="ignore"):
        ti = ia / ib
        gain = (tv * ti - 1) / (tv + ti + 2)
    return np.where(np.abs(ib) > 1e-30 * np.abs(ia), gain, tv)


def loop_gain(deck_text, folder, name, probes):
    """Loop gains of the probes {mode: (place, sides)} that the deck holds, one op for all."""
    deck = folder / f"{name}.sp"
    control = ["op"]
    for mode, (place, sides) in probes.items():
        control += injection(f"{name}_{mode}", place, sides)
    deck.write_text(deck_text + "\n.control\nset wr_singlescale\n" + "\n".join(control) + "\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b|Timestep too small|simulation\(s\) aborted", log):
        raise StabilityError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    result = {}
    for mode in probes:
        tables = [np.loadtxt(folder / f"{name}_{mode}_{kind}.dat", ndmin=2) for kind in "vi"]
        if any(table.shape[1] != 5 or table.shape != tables[0].shape for table in tables):
            raise StabilityError(f"the ac results of {name} are not frequency and two complex columns")
        result[mode] = (tables[0][:, 0], combine(*tables))
    return result


def phase_margin(frequency, gain):
    """Phase margin (deg) at the op-amp's own crossover, the highest falling unity crossing, and
    that crossing (Hz). Inside a biquad the loop around one op-amp also holds the filter's slow
    loops, which may cross unity far below; those are left to the filter's own benches. The
    phase at the crossing is taken in (-360, 0], where a single negative-feedback loop has it."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.size < 3 or frequency.shape != gain.shape or np.any(np.diff(frequency) <= 0):
        raise StabilityError("loop gain needs three or more rising frequencies")
    if not np.all(np.isfinite(gain)):
        raise StabilityError("loop gain holds values that are not finite")
    magnitude = np.abs(gain)
    falling = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if falling.size == 0:
        raise StabilityError("loop gain never falls through one in the sweep")
    k = falling[-1]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    phase = np.degrees(np.unwrap(np.angle(gain[k:k + 2])))
    at_phase = phase[0] + share * (phase[1] - phase[0])
    at_phase = (at_phase % 360) - 360 if at_phase % 360 else 0.0
    crossing = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    return 180 + at_phase, crossing


def read_top(path):
    """The bench's own lines, with its includes read in, except the cells' own files and the models."""
    out = []
    for line in join_lines(Path(path).read_text())[1:]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".include":
            target = (Path(path).parent / words[1].strip("'\"")).resolve()
            if target.parent.name != "cells":
                out += [l for l in join_lines(target.read_text()) if l.strip() and not l.startswith("*")]
            continue
        if words[0].lower() in (".lib", ".end", ".control", ".endc"):
            continue
        out.append(line)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", help="bench top deck: the circuit, its sources and loads, no analysis")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    if not args.netlist or not args.header:
        raise StabilityError("needs the cells' netlist and the models' header (SIGNOFF_NETLIST, SIGNOFF_HEADER)")
    folder = Path(args.dir).resolve()
    cell_lines = join_lines(Path(args.netlist).read_text())
    top_lines = read_top(args.top)
    levels = subcircuits(top_lines)
    inside, kept = False, []
    for line in top_lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        if not inside:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            inside = False
    cells = subcircuits(cell_lines) | levels
    paths = opamp_paths(cells, kept)
    if not paths:
        raise StabilityError("no op-amp is reachable from the bench's top")
    header = Path(args.header).read_text()
    corner = "\n".join(line for line in header.split("\n") if line.lower().startswith(".param"))
    results = []
    for number, path in enumerate(paths):
        label, cell_text, top, sides = probed_path(cells, kept, path)
        deck = "\n".join(["* stability probe " + label, header, *cell_text, *top, corner])
        outer = ".".join(label.split(".")[:-1])
        probes = {"dm": (outer, dict(zip(sides, (1, -1))))}
        if len(sides) == 2:
            probes["cm"] = (outer, {side: 1 for side in sides})
        gains = loop_gain(deck, folder, f"probe{number}", probes)
        dm = phase_margin(*gains["dm"])
        cm = phase_margin(*gains["cm"]) if "cm" in gains else None
        results.append((label, dm, cm))
        common = f"common mode {cm[0]:.1f} deg at {cm[1]:.3g} Hz" if cm else "single-ended, no common-mode loop"
        print(f"* {label}: differential {dm[0]:.1f} deg at {dm[1]:.3g} Hz, {common}")
    worst_dm = min(results, key=lambda r: r[1][0])
    with_cm = [r for r in results if r[2]]
    if not with_cm:
        raise StabilityError("no fully differential op-amp is reachable, so there is no common-mode margin")
    worst_cm = min(with_cm, key=lambda r: r[2][0])
    print(f"* least differential margin: {worst_dm[0]}; least common-mode margin: {worst_cm[0]}")
    print(f"pm_min_deg = {worst_dm[1][0]:.4g}")
    print(f"cm_pm_min_deg = {worst_cm[2][0]:.4g}")
    print(f"opamps_probed = {len(results)}")


def probe_lines(side, driver, load):
    return [f"vprobe_am{side} {driver} probe_j{side} 0",
            f"vprobe_inj{side} probe_k{side} probe_j{side} dc 0 ac 0",
            f"vprobe_bm{side} probe_k{side} {load} 0",
            f"iprobe_inj{side} 0 probe_j{side} dc 0 ac 0"]


def split_control_net(body, net, load):
    """The op-amp's body with net renamed to load wherever it controls: MOS gates and the
    control inputs of controlled sources. What drives the net keeps its name."""
    out = []
    for line in body:
        words = line.split()
        first = words[0].lower() if words else ""
        if first.startswith("x") and len(words) > 5 and "fet" in words[5].lower() and words[2] == net:
            words[2] = load
        elif first[:1] in ("e", "g") and len(words) > 4:
            words[3:5] = [load if word == net else word for word in words[3:5]]
        out.append(" ".join(words))
    return out


def with_ports(header, added):
    """A .subckt line with ports added after the last port, ahead of any parameters."""
    words = header.split()
    first_parameter = next((i for i, w in enumerate(words) if "=" in w), len(words))
    return " ".join(words[:first_parameter] + added + words[first_parameter:])


def probed_path(cells, top_lines, owners):
    """Copies of each subcircuit on the path (owner, index) down to the op-amp, with a probe at
    its outputs, and the probe's sides. Inside the copy of the op-amp, gates and controlled-source
    inputs at its outputs move to added ports wired to the load side, so the probe breaks its
    common-mode sense too."""
    suffix = "__probe"
    cells = {name: list(body) for name, body in cells.items()}
    top = list(top_lines)
    names, sides = [], ()
    for depth, (owner, index) in enumerate(owners):
        lines = top if owner is None else cells[owner + suffix]
        offset = 0 if owner is None else 1
        line = lines[index + offset]
        names.append(line.split()[0])
        cell = instance_cell(line)
        words = line.split()
        copy = cell + suffix
        body = cells[cell][1:-1]
        if cell in OPAMPS:
            sides = OPAMPS[cell]
            outputs = words[3:3 + len(sides)]
            words[3:3 + len(sides)] = [f"probe_a{side}" for side in sides]
            named = max(i for i, w in enumerate(words) if w.lower() == cell)
            words[named:named] = outputs
            probe = [line for side, net in zip(sides, outputs) for line in probe_lines(side, f"probe_a{side}", net)]
            if owner is None:
                lines += probe
            else:
                lines[-1:-1] = probe
            ports = cells[cell][0].split()
            for side, port in zip(sides, ports[4:4 + len(sides)]):
                body = split_control_net(body, port, f"sense_{side}")
            header = with_ports(cells[cell][0], [f"sense_{side}" for side in sides])
        else:
            header = cells[cell][0]
        cells[copy] = [re.sub(rf"(?i)^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{copy}", header)] + body + [".ends"]
        position = max(i for i, w in enumerate(words) if w.lower() == cell)
        words[position] = copy
        lines[index + offset] = " ".join(words)
    return ".".join(names), [line for body in cells.values() for line in body], top, sides


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, StabilityError, subprocess.TimeoutExpired) as error:
        sys.exit(f"stability: {error}")
