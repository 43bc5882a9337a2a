#!/usr/bin/env python3
"""Writes the capacitor arrays: cells/core.spice (master and slave) and cells/shifter.spice."""
import sys
from pathlib import Path

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
BASE, BAND_A, BAND_B, BAND_C = 56, 16, 24, 32
SHIFTER_SCALE = 4
# Q units: R2 nine and R_B five identical units, so R_B/R2 = 1.8*VCQ/VCB and Q = 5 at VCQ = VCB
W_Q = 0.42
UNITS_R2, UNITS_RB = 9, 5
W_SHIFTER = 0.81
W_IN_MASTER = 1.54
R_SUM = "sky130_fd_pr__res_high_po w=1 l=460"

STAGES = ["ip", "in", "xa_p", "xa_n", "a_p", "a_n", "xb_p", "xb_n", "b_p", "b_n",
          "xs_p", "xs_n", "s_p", "s_n", "xg_p", "xg_n", "g_p", "g_n"]
PORTS = [f"{side}_{node}" for side in "ms" for node in STAGES] + \
        ["vcf", "vcfs", "vcg", "vcq", "vcb", "vcm", "band0", "band1", "vdd", "vss"]


def capacitor(name, top, bottom, units):
    # one kit instance a group: m scales the capacitance, mult divides the group's mismatch
    return [f"xc{name} {top} {bottom} {UNIT} m={units} mult={units}"]


def switched(name, out, ground, units, enable, disable):
    plate = f"{name}_t"
    lines = capacitor(name, out, plate, units)
    lines.append(f"xs{name} {plate} {enable} {ground} vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 "
                 f"ad=1.45 as=2.9 pd=10.58 ps=21.16")
    lines.append(f"xh{name} {plate} {disable} {out} vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 "
                 f"ad=0.58 as=0.58 pd=4.58 ps=4.58")
    return lines


def integrating(name, out, ground, scale=1):
    lines = capacitor(f"{name}o", out, ground, BASE // scale)
    for letter, units in zip("abc", (BAND_A, BAND_B, BAND_C)):
        lines += switched(f"{name}{letter}", out, ground, units // scale, f"en_{letter}", f"dis_{letter}")
    return lines


def biquad(side, tune):
    n = lambda node: f"{side}_{node}"
    lines = [f"* {'master' if side == 'm' else 'slave'}: stage a"]
    if side == "m":
        lines.append("* half the unit's conductance: the master runs at a gain of Q/2, which keeps its MRCs")
        lines.append("* linear at the reference level and leaves f0 and Q alone")
    width = f" w={W_IN_MASTER}" if side == "m" else ""
    lines.append(f"xrin{side} {n('ip')} {n('in')} {n('xa_n')} {n('xa_p')} {tune} vcg vss mrc{width}")
    lines.append(f"xr1{side} {n('a_p')} {n('a_n')} {n('xa_n')} {n('xa_p')} {tune} vcg vss mrc")
    lines.append(f"xr2{side} {n('g_p')} {n('g_n')} {n('xa_n')} {n('xa_p')} vcq vcg vss mrc w={W_Q} units={UNITS_R2}")
    lines += integrating(f"a{side}p", n("a_p"), n("xa_n"))
    lines += integrating(f"a{side}n", n("a_n"), n("xa_p"))
    lines.append(f"* {'master' if side == 'm' else 'slave'}: stage b")
    lines.append(f"xr3i{side} {n('a_p')} {n('a_n')} {n('xb_n')} {n('xb_p')} {tune} vcg vss mrc")
    lines.append(f"xr3f{side} {n('b_p')} {n('b_n')} {n('xb_n')} {n('xb_p')} {tune} vcg vss mrc")
    lines += integrating(f"b{side}p", n("b_p"), n("xb_n"))
    lines += integrating(f"b{side}n", n("b_n"), n("xb_p"))
    lines.append(f"* {'master' if side == 'm' else 'slave'}: stage s")
    for sign, ground in (("p", "xs_n"), ("n", "xs_p")):
        for source in ("a", "b", "s"):
            lines.append(f"xrs{side}{source}{sign} {n(source + '_' + sign)} {n(ground)} vss {R_SUM}")
    lines.append(f"* {'master' if side == 'm' else 'slave'}: stage g")
    lines.append(f"xra{side} {n('s_p')} {n('s_n')} {n('xg_n')} {n('xg_p')} vcg {tune} vss mrc")
    lines.append(f"xrb{side} {n('g_p')} {n('g_n')} {n('xg_n')} {n('xg_p')} vcb vcg vss mrc w={W_Q} units={UNITS_RB}")
    return lines


def decode(prefix=""):
    def gate(name, kind, a, b, out):
        # nand: series n, parallel p; nor: parallel n, series p
        s = "sky130_fd_pr__{} w={} l=0.15 nf=1 ad={} as={} pd={} ps={}"
        n = s.format("nfet_01v8", 1, 0.29, 0.29, 2.58, 2.58)
        p = s.format("pfet_01v8", 2, 0.58, 0.58, 4.58, 4.58)
        if kind == "nand":
            return [f"xn{name}1 {out} {a} {name}m vss {n}", f"xn{name}2 {name}m {b} vss vss {n}",
                    f"xp{name}1 {out} {a} vdd vdd {p}", f"xp{name}2 {out} {b} vdd vdd {p}"]
        if kind == "nor":
            return [f"xn{name}1 {out} {a} vss vss {n}", f"xn{name}2 {out} {b} vss vss {n}",
                    f"xp{name}1 {out} {a} {name}m vdd {p}", f"xp{name}2 {name}m {b} vdd vdd {p}"]
        return [f"xn{name} {out} {a} vss vss {n}", f"xp{name} {out} {a} vdd vdd {p}"]

    lines = ["* band decode: unit a on for codes 0 to 2, b for 0 and 1, c for 0 alone"]
    lines += gate("ga", "nand", "band0", "band1", "en_a") + gate("ia", "inv", "en_a", None, "dis_a")
    lines += gate("gb", "inv", "band1", None, "en_b") + gate("ib", "inv", "en_b", None, "dis_b")
    lines += gate("gc", "nor", "band0", "band1", "en_c") + gate("ic", "inv", "en_c", None, "dis_c")
    return lines


def dummy():
    lines = ["* slave: copy of the shifter's input load"]
    lines.append(f"xrd s_s_p s_s_n vcm vcm vcfs vcg vss mrc w={W_SHIFTER}")
    for sign in "pn":
        lines += capacitor(f"d{sign}o", f"s_s_{sign}", "vcm", BASE // SHIFTER_SCALE)
        for letter, units in zip("abc", (BAND_A, BAND_B, BAND_C)):
            lines += switched(f"d{sign}{letter}", f"s_s_{sign}", "vcm", units // SHIFTER_SCALE, f"en_{letter}", f"dis_{letter}")
    return lines


def shifter():
    text = ["* generated by tools/gen_arrays.py; edit the generator, not this file",
            ".subckt shifter inp inn outp outn vcf vcg vcm band0 band1 ibias vdd vss",
            "* all-pass: R and C a quarter of the biquad's, so its time constant tracks R1*C",
            f"xrin inp inn xn xp vcf vcg vss mrc w={W_SHIFTER}",
            f"xrfb outp outn xn xp vcf vcg vss mrc w={W_SHIFTER}",
            "xota xp xn outp outn vcm ibias vdd vss ota",
            "* feedback capacitors"]
    text += integrating("fp", "outp", "xn", SHIFTER_SCALE) + integrating("fn", "outn", "xp", SHIFTER_SCALE)
    text.append("* crossed input capacitors")
    text += integrating("ip", "inp", "xp", SHIFTER_SCALE) + integrating("in", "inn", "xn", SHIFTER_SCALE)
    text += decode()
    text.append(".ends shifter")
    return text


def core():
    text = ["* generated by tools/gen_arrays.py; edit the generator, not this file",
            ".subckt core " + " ".join(PORTS)]
    text += biquad("m", "vcf") + biquad("s", "vcfs") + dummy() + decode()
    text.append(".ends core")
    return text


def main():
    cells = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent.parent / "cells")
    (cells / "core.spice").write_text("\n".join(core()) + "\n")
    (cells / "shifter.spice").write_text("\n".join(shifter()) + "\n")


if __name__ == "__main__":
    main()
