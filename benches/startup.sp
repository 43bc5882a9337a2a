* startup: bias reference after a fast and a slow supply ramp, against a forced start
.include ../cells/bias.spice

.param vdd=1.8
* forced=1 makes the reference run, with the supply up from t=0 and the core nodes at their working levels
.param ramp_time=1u forced=0

* supply and band code 2
vsup supply 0 pwl(0 {vdd*forced} 1u {vdd*forced} {1u+ramp_time} {vdd})
rsup supply vdd 2
rband1 band1 vdd 1k
rband0 band0 0 1k

xbias vcf band0 band1 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ipd vcm vcg vcflo vcfhi vci vgh vdh vdd 0 bias

* with forced=0 these are the levels that a zero supply gives anyway
.ic v(xbias.rtop)={0.6*forced} v(xbias.fb)={1.15*forced} v(xbias.pgate)={(vdd-0.7)*forced}

* vcf held 0.2 V above vcg
bvcf vcf_source 0 v=v(vcg)+0.2
rvcf vcf_source vcf 10k

* current loads
.subckt sink a
xdiode a a 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sink
vsense0 ib0 sink0 0
vsense1 ib1 sink1 0
vsense2 ib2 sink2 0
vsense3 ib3 sink3 0
vsense4 ib4 sink4 0
vsense5 ib5 sink5 0
vsense6 ib6 sink6 0
vsense7 ib7 sink7 0
vsense8 ib8 sink8 0
vsense9 ib9 sink9 0
vsense10 ib10 sink10 0
vsense11 ib11 sink11 0
xsink0 sink0 sink
xsink1 sink1 sink
xsink2 sink2 sink
xsink3 sink3 sink
xsink4 sink4 sink
xsink5 sink5 sink
xsink6 sink6 sink
xsink7 sink7 sink
xsink8 sink8 sink
xsink9 sink9 sink
xsink10 sink10 sink
xsink11 sink11 sink
vsense_pd ipd sink_pd 0
xsink_pd sink_pd sink_pd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate loads, 200 pF on vcg and 100 pF on vcm
.subckt gate_load a
xunit1 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit2 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit3 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit4 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit5 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends gate_load
xgate_vcg1 vcg gate_load
xgate_vcg2 vcg gate_load
xgate_vcg3 vcg gate_load
xgate_vcg4 vcg gate_load
xgate_vcg5 vcg gate_load
xgate_vcg6 vcg gate_load
xgate_vcg7 vcg gate_load
xgate_vcg8 vcg gate_load
xgate_vcg9 vcg gate_load
xgate_vcg10 vcg gate_load
xgate_vcg11 vcg gate_load
xgate_vcg12 vcg gate_load
xgate_vcg13 vcg gate_load
xgate_vcg14 vcg gate_load
xgate_vcg15 vcg gate_load
xgate_vcg16 vcg gate_load
xgate_vcg17 vcg gate_load
xgate_vcg18 vcg gate_load
xgate_vcg19 vcg gate_load
xgate_vcg20 vcg gate_load
xgate_vcg21 vcg gate_load
xgate_vcg22 vcg gate_load
xgate_vcm1 vcm gate_load
xgate_vcm2 vcm gate_load
xgate_vcm3 vcm gate_load
xgate_vcm4 vcm gate_load
xgate_vcm5 vcm gate_load
xgate_vcm6 vcm gate_load
xgate_vcm7 vcm gate_load
xgate_vcm8 vcm gate_load
xgate_vcm9 vcm gate_load
xgate_vcm10 vcm gate_load
xgate_vcm11 vcm gate_load
xcap_vcflo vcflo 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcap_vcfhi vcfhi 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcap_vci vci 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* limiter output stages on vgh and vdh, toggled at 2 kHz
vtoggle_gh toggle_gh_source 0 pulse(0 0.8 100u 200n 200n 250u 500u)
rtoggle_gh toggle_gh_source toggle_gh 10k
vtoggle_dh toggle_dh_source 0 pulse(0 0.55 100u 200n 200n 250u 500u)
rtoggle_dh toggle_dh_source toggle_dh 10k
xstage_gh_p out_gh toggle_gh vgh vgh sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstage_gh_n out_gh toggle_gh 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage_gh_c out_gh 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xstage_dh_p out_dh toggle_dh vdh vdh sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstage_dh_n out_dh toggle_dh 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage_dh_c out_dh 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
save i(vsup) i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vsense8) i(vsense9) i(vsense10) i(vsense11) i(vsense_pd) vcm vcg vcflo vcfhi vci vgh vdh

* fast ramp
alterparam ramp_time=1u
reset
tran 1u 1m
meas tran iref_fast avg i(vsense0) from=0.9m to=1m
print iref_fast > startup_measures.txt

* slow ramp
alterparam ramp_time=10m
reset
tran 10u 12m
meas tran iref_slow avg i(vsense0) from=11.9m to=12m
print iref_slow >> startup_measures.txt

* forced start with the supply already up
alterparam forced=1
reset
tran 1u 1m
let outputs = i(vsense0)+i(vsense1)+i(vsense2)+i(vsense3)+i(vsense4)+i(vsense5)+i(vsense6)+i(vsense7)+i(vsense8)+i(vsense9)+i(vsense10)+i(vsense11)
let own = -i(vsup) - outputs
meas tran iref_forced avg i(vsense0) from=0.9m to=1m
meas tran idd_forced avg own from=0.9m to=1m
meas tran ipd_forced avg i(vsense_pd) from=0.9m to=1m
meas tran vcm_v avg v(vcm) from=0.9m to=1m
meas tran vcg_v avg v(vcg) from=0.9m to=1m
meas tran vcflo_v avg v(vcflo) from=0.9m to=1m
meas tran vcfhi_v avg v(vcfhi) from=0.9m to=1m
meas tran vci_v avg v(vci) from=0.9m to=1m
meas tran vgh_v avg v(vgh) from=0.9m to=1m
meas tran vdh_v avg v(vdh) from=0.9m to=1m
print iref_forced idd_forced ipd_forced >> startup_measures.txt
.endc
.end
