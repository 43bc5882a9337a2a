.subckt limiter inp inn outp outn vhi vlo ibias vdd vss

* bias
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefsink pref ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefdiode pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmsource incm pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input common mode: a copy of the input device's vgs over a wide diode that leaves the tail its headroom
xcmdiode incm incm cmlow vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmdiodelow cmlow cmlow vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* element gate: 0.4 nA into a wide replica puts it about 0.25 V above incm, in weak inversion
xelementbias1 egate pref eb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xelementbias2 eb1 pref eb2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xelementbias3 eb2 pref eb3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xelementbias4 eb3 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica egate egate incm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ac coupling, 6.3 pF a side against about 1.7 pF of input pair
xccp inp inp_ac sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=5 mult=5
xccn inn inn_ac sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=5 mult=5

* the elements sit between the two sides, so they carry no common-mode signal and bend alike on both half-waves
* their conductance grows with the swing, so the corner is held near 7 Hz to keep the sh and ref phase leads within 0.1 deg
xelement1 inp_ac egate mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xelement2 mid egate inn_ac vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcentre mid egate incm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* catch diodes pull the coupled inputs up at power-up instead of waiting on the 20 ms time constant
xcatchp incm incm inp_ac vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcatchn incm incm inn_ac vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preamplifier, three diode-loaded stages of gain 4
* stage 1 sets the offset: 360 um2 inputs at 1 uA each, long loads with a quarter of their gm
xtail1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin1p s1n inp_ac tail1 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=6 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
xin1n s1p inn_ac tail1 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=6 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
xload1p s1n s1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload1n s1p s1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtail2 tail2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2p s2n s1p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=3 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xin2n s2p s1n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=3 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xload2p s2n s2n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2n s2p s2p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3p s3n s2p tail3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin3n s3p s2n tail3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3p s3n s3n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload3n s3p s3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decision stage, then a common-source stage so the inverters see full swing and draw no crowbar current
xtail4 tail4 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin4p fold s3p tail4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin4n decide s3n tail4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror fold fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirrorout decide fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain rail decide vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgainload rail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1p inva rail vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n inva rail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p invb inva vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n invb inva vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage on vhi and vlo, its own well at vhi so that 0.55 V still turns the pfet on
xdrivepp outp invb vhi vhi sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrivepn outp invb vlo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrivenp outn inva vhi vhi sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrivenn outn inva vlo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* edge capacitors slow the inverter edges, which a whole-channel transient then takes in fewer
* Newton steps; both limiters carry the same, so their delays still match
xcrail rail vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinva inva vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinvb invb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdecouple vhi vlo sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends limiter
