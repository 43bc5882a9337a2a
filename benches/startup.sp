* startup: bias reference after a fast and a slow supply ramp, against a forced start
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice

.param vdd=1.8
* forced=1 makes the reference run, with the supply up from t=0 and the core nodes at their working levels
.param tramp=1u forced=0

* supply and band code 2
vsup supply 0 pwl(0 {vdd*forced} 1u {vdd*forced} {1u+tramp} {vdd})
rsup supply vdd 2
rb1 band1 vdd 1k
rb0 band0 0 1k

xbias vcf band0 band1 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ipd vcm vcg vcflo vcfhi vci vgh vdh vdd 0 bias

* With forced=0 these are the levels that a zero supply gives anyway.
.ic v(xbias.rtop)={0.6*forced} v(xbias.fb)={1.15*forced} v(xbias.pgate)={(vdd-0.7)*forced}

* vcf held 0.2 V above vcg
bvcf vcf_src 0 v=v(vcg)+0.2
rvcf vcf_src vcf 10k

* current loads
.subckt sink a
xd a a 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sink
vm0 ib0 s0 0
vm1 ib1 s1 0
vm2 ib2 s2 0
vm3 ib3 s3 0
vm4 ib4 s4 0
vm5 ib5 s5 0
vm6 ib6 s6 0
vm7 ib7 s7 0
vm8 ib8 s8 0
vm9 ib9 s9 0
vm10 ib10 s10 0
vm11 ib11 s11 0
xs0 s0 sink
xs1 s1 sink
xs2 s2 sink
xs3 s3 sink
xs4 s4 sink
xs5 s5 sink
xs6 s6 sink
xs7 s7 sink
xs8 s8 sink
xs9 s9 sink
xs10 s10 sink
xs11 s11 sink
vmpd ipd spd 0
xspd spd spd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate loads, 200 pF on vcg and 100 pF on vcm
.subckt gates9p a
xc1 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends gates9p
xg1 vcg gates9p
xg2 vcg gates9p
xg3 vcg gates9p
xg4 vcg gates9p
xg5 vcg gates9p
xg6 vcg gates9p
xg7 vcg gates9p
xg8 vcg gates9p
xg9 vcg gates9p
xg10 vcg gates9p
xg11 vcg gates9p
xg12 vcg gates9p
xg13 vcg gates9p
xg14 vcg gates9p
xg15 vcg gates9p
xg16 vcg gates9p
xg17 vcg gates9p
xg18 vcg gates9p
xg19 vcg gates9p
xg20 vcg gates9p
xg21 vcg gates9p
xg22 vcg gates9p
xm1 vcm gates9p
xm2 vcm gates9p
xm3 vcm gates9p
xm4 vcm gates9p
xm5 vcm gates9p
xm6 vcm gates9p
xm7 vcm gates9p
xm8 vcm gates9p
xm9 vcm gates9p
xm10 vcm gates9p
xm11 vcm gates9p
xclo vcflo 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xchi vcfhi 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcci vci 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* limiter output stages on vgh and vdh, toggled at 2 kHz
vtg tog_gh_src 0 pulse(0 0.8 100u 200n 200n 250u 500u)
rtg tog_gh_src tog_gh 10k
vtd tog_dh_src 0 pulse(0 0.55 100u 200n 200n 250u 500u)
rtd tog_dh_src tog_dh 10k
xghp out_gh tog_gh vgh vgh sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xghn out_gh tog_gh 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xghc out_gh 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdhp out_dh tog_dh vdh vdh sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdhn out_dh tog_dh 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdhc out_dh 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
save i(vsup) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vmpd) vcm vcg vcflo vcfhi vci vgh vdh

* fast ramp
alterparam tramp=1u
reset
tran 1u 1m
meas tran iref_fast avg i(vm0) from=0.9m to=1m
set fast = "$&iref_fast"

* slow ramp
alterparam tramp=10m
reset
tran 10u 12m
meas tran iref_slow avg i(vm0) from=11.9m to=12m
set slow = "$&iref_slow"

* forced start with the supply already up
alterparam forced=1
reset
tran 1u 1m
let ib = i(vm0)+i(vm1)+i(vm2)+i(vm3)+i(vm4)+i(vm5)+i(vm6)+i(vm7)+i(vm8)+i(vm9)+i(vm10)+i(vm11)
let own = -i(vsup) - ib
meas tran iref_forced avg i(vm0) from=0.9m to=1m
meas tran idd_forced avg own from=0.9m to=1m
meas tran ipd_forced avg i(vmpd) from=0.9m to=1m
meas tran vcm_v avg v(vcm) from=0.9m to=1m
meas tran vcg_v avg v(vcg) from=0.9m to=1m
meas tran vcflo_v avg v(vcflo) from=0.9m to=1m
meas tran vcfhi_v avg v(vcfhi) from=0.9m to=1m
meas tran vci_v avg v(vci) from=0.9m to=1m
meas tran vgh_v avg v(vgh) from=0.9m to=1m
meas tran vdh_v avg v(vdh) from=0.9m to=1m

* the worse ramp counts, and a reference that never starts reads -100
let fast_error_pct = 100*($fast/iref_forced - 1)
let slow_error_pct = 100*($slow/iref_forced - 1)
let iref_error_pct = fast_error_pct
if abs(slow_error_pct) > abs(fast_error_pct)
  let iref_error_pct = slow_error_pct
end
let iref_ua = 1e6*iref_forced
let idd_ua = 1e6*idd_forced
let ipd_na = 1e9*ipd_forced
print iref_error_pct fast_error_pct slow_error_pct
print iref_ua idd_ua ipd_na
.endc
.end
