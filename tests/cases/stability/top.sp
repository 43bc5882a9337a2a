* toy loop for the probe test: unity feedback, 100 pF loads
.include ../circuit/toy_level.spice
vcm vcm 0 0.4
vdd vdd 0 1.8
xamp inp inn outp outn vcm 0 vdd 0 wrap
rfp outp inn 1
rfn outn inp 1
clp outp 0 100p
cln outn 0 100p
.end
