* biquad: slave response with vcf frozen across the fine range
.include ../cells/mrc.spice
.include ../cells/core.spice
.include ../cells/ota.spice
.include ../cells/bias.spice
.include ../circuit/biquad.spice

.param vdd=1.8 tuning=0.19 vcq_level=0.25 vcb_level=0.25

* supply, controls and band code 2
vsup vdd 0 {vdd}
vtuning tuning_source vcg {tuning}
rtuning_master tuning_source vcf 10k
rtuning_slave tuning_source vcfs 10k
vvcq vcq_source vcg {vcq_level}
vvcb vcb_source vcg {vcb_level}
rvcq vcq_source vcq 10k
rvcb vcb_source vcb 10k
rband0 band0 0 1k
rband1 band1 vdd 1k

* differential input to the slave, master inputs at vcm
vinput_p input_p vcm dc 0 ac 0.5
vinput_n input_n vcm dc 0 ac -0.5
rinput_p input_p s_ip 1k
rinput_n input_n s_in 1k
rmaster_p vcm m_ip 10k
rmaster_n vcm m_in 10k

xcore m_ip m_in m_xa_p m_xa_n m_a_p m_a_n m_xb_p m_xb_n m_b_p m_b_n m_xs_p m_xs_n m_s_p m_s_n m_xg_p m_xg_n m_g_p m_g_n
+ s_ip s_in s_xa_p s_xa_n s_a_p s_a_n s_xb_p s_xb_n s_b_p s_b_n s_xs_p s_xs_n s_s_p s_s_n s_xg_p s_xg_n s_g_p s_g_n
+ vcf vcfs vcg vcq vcb vcm band0 band1 vdd 0 core
xmaster m_xa_p m_xa_n m_a_p m_a_n m_xb_p m_xb_n m_b_p m_b_n m_xs_p m_xs_n m_s_p m_s_n m_xg_p m_xg_n m_g_p m_g_n
+ vcm ib0 ib1 ib2 ib3 vdd 0 biquad
xslave s_xa_p s_xa_n s_a_p s_a_n s_xb_p s_xb_n s_b_p s_b_n s_xs_p s_xs_n s_s_p s_s_n s_xg_p s_xg_n s_g_p s_g_n
+ vcm ib4 ib5 ib6 ib7 vdd 0 biquad
xbias vcf band0 band1 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ipd vcm vcg vcflo vcfhi vci vgh vdh vdd 0 bias
cload_p s_s_p 0 2p
cload_n s_s_n 0 2p

* loads for unused bias outputs
xload8 ib8 ib8 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload9 ib9 ib9 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload10 ib10 ib10 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload11 ib11 ib11 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_pd ipd ipd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* conductance probes sized as R1, R2 and R_B
vdrive_p drive_p vcm 10m
vdrive_n drive_n vcm -10m
vr1_p r1_p vcm 0
vr1_n r1_n vcm 0
vr2_p r2_p vcm 0
vr2_n r2_n vcm 0
vrb_p rb_p vcm 0
vrb_n rb_n vcm 0
xprobe_r1 drive_p drive_n r1_p r1_n vcfs vcg 0 mrc
xprobe_r2 drive_p drive_n r2_p r2_n vcq vcg 0 mrc w=0.42 units=9
xprobe_rb drive_p drive_n rb_p rb_n vcb vcg 0 mrc w=0.42 units=5

* unit capacitor probe
vunit unit_top 0 dc 0 ac 1
xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.control
set wr_singlescale
set wr_vecnames

* vcf low, mid and high
let run = 0
foreach dv 0.11 0.19 0.33
  alter vtuning dc = $dv
  op
  print v(drive_p) v(drive_n) i(vr1_p) i(vr1_n) i(vr2_p) i(vr2_n) i(vrb_p) i(vrb_n) i(vsup) >> biquad_op.txt
  ac dec 200 200 20k
  wrdata biquad_tuning{$&run}.dat v(s_s_p)-v(s_s_n) i(vunit)
  destroy
  let run = run + 1
end

* ends of the VCB range, VCQ = VCB, vcf mid-range
alter vtuning dc = 0.19
let run = 0
foreach vcb 0.2 0.3
  alter vvcb dc = $vcb
  alter vvcq dc = $vcb
  ac dec 200 200 20k
  wrdata biquad_vcb{$&run}.dat v(s_s_p)-v(s_s_n) i(vunit)
  destroy
  let run = run + 1
end
.endc
.end
