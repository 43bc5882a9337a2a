.subckt ota inp inn outp outn vcm ibias vdd vss drive=1 zero_length=250

* bias input
* nmos unit 4/16, four in series per 1 uA. Every stack that sets the current
* balance uses this width, so the ratios hold over corners
Xbias1 ibias ibias bias1 vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias2 bias1 ibias bias2 vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias3 bias2 ibias bias3 vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias4 bias3 ibias vss vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos bias, 0.5 uA
Xmirror1 pbias ibias mirror1 vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirror2 mirror1 ibias mirror2 vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirror3 mirror2 ibias mirror3 vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirror4 mirror3 ibias mirror4 vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirror5 mirror4 ibias mirror5 vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirror6 mirror5 ibias mirror6 vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirror7 mirror6 ibias mirror7 vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirror8 mirror7 ibias vss vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos unit 20/8 per 0.5 uA, long so the tail tracks the sinks
* The diode has the unit's W/L at 6.25 times its area, because its threshold mismatch moves every
* pmos current against the sinks, and so the output common mode and f0. A series stack of
* units kept the biquad bench from converging at ss_cold.
Xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=50 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

* nmos cascode gate, 0.25 uA
Xncsource1 ncsource pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xncsource2 ncascode pbias ncsource vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* lvt like the cascodes, holds the fold nodes at 0.4 to 0.45 V
Xncdiode1 ncascode ncascode ncdiode1 vss sky130_fd_pr__nfet_01v8_lvt L=20 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xncdiode2 ncdiode1 ncascode vss vss sky130_fd_pr__nfet_01v8_lvt L=20 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* pmos cascode gate, about 0.28 uA and 0.77 V below vdd
Xpcsink1 pcascode ibias pcsink1 vss sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpcsink2 pcsink1 ibias pcsink2 vss sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpcsink3 pcsink2 ibias vss vss sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpcdiode pcascode pcascode vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, 5 uA tail
Xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10 mult=10
* 150 um2 each for offset and 1/f noise
Xinp foldp inp tail tail sky130_fd_pr__pfet_01v8_lvt L=1.5 W=100 nf=1 ad=29 as=29 pd=200.6 ps=200.6
Xinn foldn inn tail tail sky130_fd_pr__pfet_01v8_lvt L=1.5 W=100 nf=1 ad=29 as=29 pd=200.6 ps=200.6

* latch guard
* Both inputs near vdd would turn the pair off and leave a second stable state
* with both outputs at vdd, so these carry the tail current into the fold nodes
* instead. They are short and wide to take all of it at ss and 1.62 V.
Xbypassp foldp ibias tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xbypassn foldn ibias tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folded cascode, outp side
* 3 uA in long stacks, their flicker noise stays under the input pair's
Xsinkp1 foldp ibias sinkp1 vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xsinkp2 sinkp1 ibias sinkp2 vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xsinkp3 sinkp2 ibias sinkp3 vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xsinkp4 sinkp3 ibias vss vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
* trim stack, centres the common-mode loop
Xsinkpd1 foldp ibias sinkpd1 vss sky130_fd_pr__nfet_01v8 L=16 W=1.46 nf=1 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
Xsinkpd2 sinkpd1 ibias sinkpd2 vss sky130_fd_pr__nfet_01v8 L=16 W=1.46 nf=1 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
Xsinkpd3 sinkpd2 ibias sinkpd3 vss sky130_fd_pr__nfet_01v8 L=16 W=1.46 nf=1 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
Xsinkpd4 sinkpd3 ibias vss vss sky130_fd_pr__nfet_01v8 L=16 W=1.46 nf=1 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
* wide and short for the most gm at 0.5 uA, it sets the fold-node pole
Xncasp firstp ncascode foldp vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpcasp firstp pcascode topp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xloadp topp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output stage, outp side, 2 uA a drive unit
* small gate keeps the first-stage node fast
Xdrivep outp firstp vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={drive} mult={drive}
Xsourcep outp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m={4*drive} mult={4*drive}
* miller compensation, 1.3 pF and a nulling resistor of about 1 kOhm an um of zero_length
Xzerop firstp zerop vss sky130_fd_pr__res_high_po_0p35 L={zero_length}
Xmillerp zerop outp sky130_fd_pr__cap_mim_m3_1 W=18 L=18 m=2 mult=2

* folded cascode, outn side
* 3 uA in long stacks, their flicker noise stays under the input pair's
Xsinkn1 foldn ibias sinkn1 vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xsinkn2 sinkn1 ibias sinkn2 vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xsinkn3 sinkn2 ibias sinkn3 vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xsinkn4 sinkn3 ibias vss vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
* trim stack, centres the common-mode loop
Xsinknd1 foldn ibias sinknd1 vss sky130_fd_pr__nfet_01v8 L=16 W=1.46 nf=1 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
Xsinknd2 sinknd1 ibias sinknd2 vss sky130_fd_pr__nfet_01v8 L=16 W=1.46 nf=1 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
Xsinknd3 sinknd2 ibias sinknd3 vss sky130_fd_pr__nfet_01v8 L=16 W=1.46 nf=1 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
Xsinknd4 sinknd3 ibias vss vss sky130_fd_pr__nfet_01v8 L=16 W=1.46 nf=1 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
* wide and short for the most gm at 0.5 uA, it sets the fold-node pole
Xncasn firstn ncascode foldn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpcasn firstn pcascode topn vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xloadn topn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output stage, outn side, 2 uA a drive unit
* small gate keeps the first-stage node fast
Xdriven outn firstn vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={drive} mult={drive}
Xsourcen outn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m={4*drive} mult={4*drive}
* miller compensation, 1.3 pF and a nulling resistor of about 1 kOhm an um of zero_length
Xzeron firstn zeron vss sky130_fd_pr__res_high_po_0p35 L={zero_length}
Xmillern zeron outn sky130_fd_pr__cap_mim_m3_1 W=18 L=18 m=2 mult=2

* common-mode sense, outp against vcm
Xcmtailas cmsensea pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xcmtailar cmrefa pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* about 300 kOhm between the split tails keeps the pair linear over +-0.25 V
Xcmdegena cmsensea cmrefa vss sky130_fd_pr__res_high_po_0p35 L=300
Xcmsensea vss outp cmsensea cmsensea sky130_fd_pr__pfet_01v8_lvt L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* reference device in halves, one into each fold node, so differential signals cancel
* The halves are 8 um long for matching. A threshold step between them unbalances the
* fold nodes and offsets the op-amp, which moves the biquad's f0.
Xcmrefap foldp vcm cmrefa cmrefa sky130_fd_pr__pfet_01v8_lvt L=8 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcmrefan foldn vcm cmrefa cmrefa sky130_fd_pr__pfet_01v8_lvt L=8 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* common-mode sense, outn against vcm
Xcmtailbs cmsenseb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xcmtailbr cmrefb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* about 300 kOhm between the split tails keeps the pair linear over +-0.25 V
Xcmdegenb cmsenseb cmrefb vss sky130_fd_pr__res_high_po_0p35 L=300
Xcmsenseb vss outn cmsenseb cmsenseb sky130_fd_pr__pfet_01v8_lvt L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* reference device in halves, one into each fold node, so differential signals cancel
* The halves are 8 um long for matching. A threshold step between them unbalances the
* fold nodes and offsets the op-amp, which moves the biquad's f0.
Xcmrefbp foldp vcm cmrefb cmrefb sky130_fd_pr__pfet_01v8_lvt L=8 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcmrefbn foldn vcm cmrefb cmrefb sky130_fd_pr__pfet_01v8_lvt L=8 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ota
