.subckt integrator inp inn vcf vcfs vcg vcflo vcfhi vci rst ibias vdd vss

* bias, with a pfet copy of ibias for the ota
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xotamirror pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xotabias otabias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 49 pF a side: vcf carries half the differential output, so this gives the 1.8 ms loop time constant at 1.6 nA
xota inp inn vcf vcfn vcg otabias vdd vss ota
xcip0 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip1 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip2 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip3 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip4 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip5 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip6 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip7 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip8 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip9 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip10 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip11 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip12 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip13 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip14 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip15 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip16 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip17 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip18 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip19 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip20 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip21 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip22 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip23 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip24 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip25 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip26 vcfn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin0 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin1 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin2 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin3 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin4 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin5 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin6 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin7 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin8 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin9 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin10 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin11 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin12 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin13 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin14 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin15 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin16 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin17 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin18 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin19 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin20 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin21 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin22 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin23 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin24 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin25 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin26 vcf inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* the ota rings at a few MHz as an integrator with bare outputs, so each output carries 7 pF to vss
xclp0 vcf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclp1 vcf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclp2 vcf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclp3 vcf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcln0 vcfn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcln1 vcfn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcln2 vcfn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcln3 vcfn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* input common-mode loop: the vci side of the pair feeds a pfet diode beside a half-tail source, so the
* balancing sources mirror only the current above half the tail, 0.8 nA at rest and up to 30 nA to recover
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
xrstoff downgate rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low clamp: below vcflo the up side sinks from inn, and with rst the down side also sinks from inp above vcflo
* each side's diode takes only the pair current above the threshold source, so its sink is off until the crossing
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
xdowncopy downgate downdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownbleed1 downgate ibias downbleed vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdownbleed2 downbleed ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdowngatediode downgate downgate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdownsink inp downgate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
* 200 pF keeps vcfs low in impedance at 2f, where the slave's own signal injects current through
* its MRC channels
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
xcf0 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf1 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf3 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf4 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf5 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf6 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf7 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf8 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf9 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf10 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf11 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf12 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf13 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf14 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf15 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf16 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf17 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf18 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf19 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf20 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf21 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf22 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf23 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf24 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf25 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf26 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf27 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf28 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf29 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf30 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf31 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf32 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf33 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf34 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf35 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf36 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf37 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf38 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf39 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf40 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf41 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf42 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf43 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf44 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf45 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf46 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf47 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf48 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf49 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf50 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf51 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf52 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf53 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf54 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf55 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf56 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf57 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf58 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf59 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf60 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf61 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf62 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf63 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf64 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf65 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf66 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf67 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf68 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf69 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf70 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf71 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf72 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf73 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf74 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf75 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf76 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf77 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf78 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf79 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf80 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf81 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf82 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf83 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf84 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf85 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf86 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf87 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf88 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf89 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf90 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf91 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf92 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf93 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf94 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf95 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf96 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf97 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf98 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf99 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf100 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf101 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf102 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf103 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf104 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf105 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf106 vcfs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends integrator
