* toy loops for the probe test: a single-ended and a fully differential op-amp, unity feedback, 100 pF loads
vcm vcm 0 0.4
vdd vdd 0 1.8
xsingle sp out out 0 vdd 0 integrator_amplifier
vsp sp 0 0.6
cout out 0 100p
xpair inp inn outp outn vcm 0 vdd 0 ota
rfp outp inn 1
rfn outn inp 1
clp outp 0 100p
cln outn 0 100p
.end
