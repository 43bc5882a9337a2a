* linear stand-ins for the probe test
* single-ended: 60 dB, poles at 1 kHz and 100 kHz, 1 kOhm out
.subckt integrator_amplifier inp inn out nbias vdd vss
g1 0 d1 inp inn 1m
r1 d1 0 1meg
c1 d1 0 1.5915e-10
g2 0 d2 d1 0 1m
r2 d2 0 1k
c2 d2 0 1.5915e-9
eout o0 0 d2 0 1
rout o0 out 1k
.ends integrator_amplifier

* fully differential: 60 dB, poles at 1 kHz and 1 MHz, common-mode loop of 40 dB with a pole at 10 kHz
.subckt ota inp inn outp outn vcm ibias vdd vss
g1 0 d1 inp inn 1m
r1 d1 0 1meg
c1 d1 0 1.5915e-10
g2 0 d2 d1 0 1m
r2 d2 0 1k
c2 d2 0 1.5915e-10
esensep half 0 outp 0 0.5
esensen mid half outn 0 0.5
gc 0 cmfb vcm mid 1m
rc cmfb 0 100k
cc cmfb 0 1.5915e-10
eop op1 vcm d2 0 0.5
ecp op0 op1 cmfb 0 1
eon on1 vcm d2 0 -0.5
ecn on0 on1 cmfb 0 1
rop op0 outp 1k
ron on0 outn 1k
rib ibias vss 1meg
.ends ota
