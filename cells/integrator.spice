.subckt integrator inp inn vcf vcfs vcg vcflo vcfhi vci rst ibias vdd vss

* bias and amplifier
* vcf is the amplifier's own output, so nothing swings near a sense with no headroom, and inp and inn sit at vci
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamplifier inp inn vcf ampbias vdd vss integrator_amplifier

* integrating capacitors, 98 pF each
* vcf carries the whole differential current, so 98 pF keeps the gain of 49 pF a side with half of it.
* inp's capacitor equals the feedback one, so that the common-mode loop's equal currents leave vcf alone.
xcfeedback vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=54 mult=54
xcreturn inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=54 mult=54

* input common-mode loop: the vci side of the pair feeds a pfet diode beside a half-tail source, so the
* balancing sources mirror only the current above half the tail, what the multiplier sinks from inp
* (0 to 1.6 nA) and up to 30 nA to recover
* They can only source, so nothing may feed inp. Its sinks are the multiplier and the clamps.
xcmtail1 cmtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmtail2 cmtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmref cmgate vci cmtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmsensep cmsense inp cmtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmsensen cmsense inn cmtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmload cmsense cmsense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-tail copy, cascoded at the tail's drain voltage
xcmhalf cmhalfc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmcascode cmhalfd vci cmhalfc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmhalfdiode cmhalfd cmhalfd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmsource cmgate cmhalfd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* balancing sources, 200 um2 each: their mismatch is a differential current
xcmdiode cmgate cmgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbalancep inp cmgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbalancen inn cmgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* clamp threshold current, half a clamp tail
xthresh thresh ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xthreshdiode thresh thresh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches
xrstinvp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstinvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* rst pins both inputs at vci and vcf at vcflo, so the capacitors hold their release charge from
* the first volts of a supply ramp. The amplifier's tail is off meanwhile, because vcflo's follower
* sources only 0.5 uA and would lose to it.
xrstinp inp rst vci vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstinn inn rst vci vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstvcfn vcf rst vcflo vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstvcfp vcf rstb vcflo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsttail ampbias rstb ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsttailoff ampbias rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low clamp: below vcflo it sinks from inn
* the diode takes only the pair current above the threshold source, so the sink is off until the crossing;
* the vcf side keeps a load of the same kind, so that the pair splits its tail as when the threshold was set
xlowtail1 lowtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlowtail2 lowtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlowref updiode vcflo lowtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlowsense downdiode vcf lowtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupdiode updiode updiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupsource updiode thresh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupcopy upgate updiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bleed of about 1 nA holds the sink gate down against the copy's leakage
xupbleed1 upgate ibias upbleed vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupbleed2 upbleed ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupgatediode upgate upgate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xupsink inn upgate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdowndiode downdiode downdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownsource downdiode thresh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high clamp: above vcfhi it sinks from inp
xhightail1 hightail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhightail2 hightail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhighref highdiode vcf hightail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhighsense vdd vcfhi hightail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhighdiode highdiode highdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhighsource highdiode thresh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhighcopy highgate highdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhighbleed1 highgate ibias highbleed vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhighbleed2 highbleed ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhighgatediode highgate highgate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhighsink inp highgate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave low-pass, about 100 Hz
* The 200 pF returns to vcg, because the MRCs inject the same even-order charge into their vcfs and
* vcg gates, and only vcfs - vcg tunes the slave. It ties the two nodes together at 2f.
* the pass devices copy the replica's gate drive from vcf, so their resistance does not follow vcf;
* the long replica stack puts them in strong inversion, because short weak-inversion devices
* slewed vcfs up at under 40 mV/ms and the slave lagged the whole lock ramp
* wells at vcf take the body effect off the gate drive and keep lpgate above the sink's knee
xlpsink lpgate ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpreplica1 lpr1 lpgate vcf vcf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpreplica2 lpr2 lpgate lpr1 vcf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpreplica3 lpr3 lpgate lpr2 vcf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpreplica4 lpgate lpgate lpr3 vcf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlppass1 vcf lpgate lp1 vcf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlppass2 lp1 lpgate lp2 vcf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlppass3 lp2 lpgate vcfs vcf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset precharge: rst ties vcfs to vcf, so the slave starts from the reset level whatever its
* 200 pF held at power-up
xlpresetn vcf rst vcfs vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlpresetp vcf rstb vcfs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcf vcfs vcg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=107 mult=107
.ends integrator

.subckt integrator_amplifier inp inn out nbias vdd vss
* single stage, 1 uA tail copied from the integrator's bias diode
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide pair in weak inversion leaves the tail its knee at ss_cold
xpairp mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpairn out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* long mirror for about 50 dB, still saturated with out at vdd - 0.2 V
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends integrator_amplifier
