* levels: slave gate levels, fine range, terminal peaks, output-stage drive and THD with vcfs held stiff
.include ../cells/mrc.spice
.include ../cells/core.spice
.include ../cells/ota.spice
.include ../cells/bias.spice
.include ../circuit/biquad.spice

.param vdd=1.8 vq=0.25 vb=0.25 ftone=1000 vpeak=0.2 probe_w=3
.csparam vdd={vdd}
.csparam ftone={ftone}
.csparam vpeak={vpeak}

* supply, controls and band code
vsup vdd 0 {vdd}
vtuning tuning_source vcg 0.19
rtuning_master tuning_source vcf 10k
* stiff slave control, so that the ripple of vcfs stays out of the THD
rtuning_slave tuning_source vcfs 100
cstiff vcfs 0 10n
vvcq vcq_source vcg {vq}
vvcb vcb_source vcg {vb}
rvcq vcq_source vcq 10k
rvcb vcb_source vcb 10k
vband0 band0_source 0 0
vband1 band1_source 0 0
rband0 band0_source band0 1k
rband1 band1_source band1 1k

* differential input to the slave, master inputs at vcm
vinput_p input_p vcm dc 0 ac 0.5 sin(0 1m {ftone})
vinput_n input_n vcm dc 0 ac -0.5 sin(0 -1m {ftone})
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

* R1-sized probe at the slave's gates, small signal: terminal current gives F*G, outputs give G
vdrive_p drive_p vcm dc 0 ac 1m
vdrive_n drive_n vcm dc 0 ac -1m
vunit_x unit_x vcm 0
vunit_y unit_y vcm 0
xprobe_unit drive_p drive_n unit_x unit_y vcfs vcg 0 mrc w={probe_w}

* vcg devices alone at terminal levels of 0 to 200 mV above vcm: overdrive at a signal peak
vlift0 lift0 vcm 0m
vlift0_p lift0_p lift0 5m
vlift0_n lift0_n lift0 -5m
xprobe_lift0 lift0_p lift0_n lift0 lift0 vcg vcg 0 mrc
vlift1 lift1 vcm 25m
vlift1_p lift1_p lift1 5m
vlift1_n lift1_n lift1 -5m
xprobe_lift1 lift1_p lift1_n lift1 lift1 vcg vcg 0 mrc
vlift2 lift2 vcm 50m
vlift2_p lift2_p lift2 5m
vlift2_n lift2_n lift2 -5m
xprobe_lift2 lift2_p lift2_n lift2 lift2 vcg vcg 0 mrc
vlift3 lift3 vcm 75m
vlift3_p lift3_p lift3 5m
vlift3_n lift3_n lift3 -5m
xprobe_lift3 lift3_p lift3_n lift3 lift3 vcg vcg 0 mrc
vlift4 lift4 vcm 100m
vlift4_p lift4_p lift4 5m
vlift4_n lift4_n lift4 -5m
xprobe_lift4 lift4_p lift4_n lift4 lift4 vcg vcg 0 mrc
vlift5 lift5 vcm 125m
vlift5_p lift5_p lift5 5m
vlift5_n lift5_n lift5 -5m
xprobe_lift5 lift5_p lift5_n lift5 lift5 vcg vcg 0 mrc
vlift6 lift6 vcm 150m
vlift6_p lift6_p lift6 5m
vlift6_n lift6_n lift6 -5m
xprobe_lift6 lift6_p lift6_n lift6 lift6 vcg vcg 0 mrc
vlift7 lift7 vcm 175m
vlift7_p lift7_p lift7 5m
vlift7_n lift7_n lift7 -5m
xprobe_lift7 lift7_p lift7_n lift7 lift7 vcg vcg 0 mrc
vlift8 lift8 vcm 200m
vlift8_p lift8_p lift8 5m
vlift8_n lift8_n lift8 -5m
xprobe_lift8 lift8_p lift8_n lift8 lift8 vcg vcg 0 mrc

.control
set wr_singlescale
set wr_vecnames
* loop variables live in the const plot, so they outlive each analysis
let vdd_level = vdd
let dv = 0.19
let point = 0
let pass = 0
let band = 0
let bit0 = 0
let bit1 = 0
let target = 0
let fpeak = 0
let error = 1
let gain_f = 0
let dv_used = 0
let edges = vector(8)
let ia = 0
let ix = 0
let iy = 0
let gain_tone = 0
let amplitude = 0
let amplitude_n = 0
let tstop = 0
let tmax = 0
let dv_tone = 0.19

* levels and conductances at a dv of 0.19 V
op
let vcm_v = v(vcm)
let vcg_v = v(vcg)
print vcm_v vcg_v > levels_op.txt
print @m.xslave.xota_a.xdrivep.msky130_fd_pr__nfet_01v8[gm] @m.xslave.xota_a.xdrivep.msky130_fd_pr__nfet_01v8[id] >> levels_op.txt
print @m.xslave.xota_g.xdrivep.msky130_fd_pr__nfet_01v8[gm] @m.xslave.xota_b.xdrivep.msky130_fd_pr__nfet_01v8[gm] >> levels_op.txt
print @m.xslave.xota_s.xdrivep.msky130_fd_pr__nfet_01v8[gm] >> levels_op.txt
print i(vsup) >> levels_op.txt
print i(vlift0_p) i(vlift0_n) i(vlift1_p) i(vlift1_n) i(vlift2_p) i(vlift2_n) i(vlift3_p) i(vlift3_n) i(vlift4_p) i(vlift4_n) i(vlift5_p) i(vlift5_n) i(vlift6_p) i(vlift6_n) i(vlift7_p) i(vlift7_n) i(vlift8_p) i(vlift8_n) > levels_lift.txt

* fine range: dv that puts the slave's peak at each band's lowest and highest reference
* the lowest edge is the thd tone
let edges[0] = ftone
let edges[1] = 1316
let edges[2] = 1316
let edges[3] = 1749
let edges[4] = 1749
let edges[5] = 2280
let edges[6] = 2280
let edges[7] = 3000
let dv = 0.19
let point = 0
while point < 8
  let band = floor(point / 2)
  let bit0 = band - 2 * floor(band / 2)
  let bit1 = floor(band / 2)
  alter vband0 dc = bit0 * vdd_level
  alter vband1 dc = bit1 * vdd_level
  let target = edges[point]
  let pass = 0
  while pass < 6
    alter vtuning dc = dv
    ac dec 200 300 8k
    let h = v(s_s_p) - v(s_s_n)
    meas ac fpeak when vp(h)=0 cross=1
    meas ac gain_f find vm(h) at=$&target
    let ia = real(i(vdrive_p)[0])
    let ix = real(i(vunit_x)[0])
    let iy = real(i(vunit_y)[0])
    let dv_used = dv
    let error = abs(fpeak / target - 1)
    let dv = dv * target / fpeak
    let pass = pass + 1
    destroy
    if error < 2e-4
      break
    end
  end
  print point band target fpeak dv_used gain_f ia ix iy >> levels_range.txt
  if point = 0
    let dv_tone = dv_used
    let gain_tone = gain_f
  end
  let point = point + 1
end

* thd: slave tuned to the tone in band 0, 200 mV peak differential at its output
alter vband0 dc = 0
alter vband1 dc = 0
alter vtuning dc = dv_tone
let amplitude = vpeak / gain_tone / 2
let amplitude_n = -amplitude
alter @vinput_p[sin] [ 0 $&amplitude $&ftone ]
alter @vinput_n[sin] [ 0 $&amplitude_n $&ftone ]
print dv_tone gain_tone amplitude > levels_tone.txt
save v(s_s_p) v(s_s_n) v(s_a_p) v(s_a_n) v(s_b_p) v(s_b_n) v(s_g_p) v(s_g_n) v(s_ip) v(s_in)
+ v(s_xa_p) v(s_xb_p) v(s_xg_p) v(vcm) v(vcg) v(vcfs)
+ @m.xslave.xota_a.xdrivep.msky130_fd_pr__nfet_01v8[id] @m.xslave.xota_a.xdriven.msky130_fd_pr__nfet_01v8[id]
+ @m.xslave.xota_b.xdrivep.msky130_fd_pr__nfet_01v8[id] @m.xslave.xota_g.xdrivep.msky130_fd_pr__nfet_01v8[id]
+ @m.xslave.xota_s.xdrivep.msky130_fd_pr__nfet_01v8[id]
let tstop = 12 / ftone
let tmax = 1 / (200 * ftone)
tran 2u $&tstop 0 $&tmax
wrdata levels_tran.dat v(s_s_p) v(s_s_n) v(s_a_p) v(s_a_n) v(s_b_p) v(s_b_n) v(s_g_p) v(s_g_n) v(s_ip) v(s_in)
+ v(s_xa_p) v(s_xb_p) v(s_xg_p) v(vcm) v(vcg) v(vcfs)
+ @m.xslave.xota_a.xdrivep.msky130_fd_pr__nfet_01v8[id] @m.xslave.xota_a.xdriven.msky130_fd_pr__nfet_01v8[id]
+ @m.xslave.xota_b.xdrivep.msky130_fd_pr__nfet_01v8[id] @m.xslave.xota_g.xdrivep.msky130_fd_pr__nfet_01v8[id]
+ @m.xslave.xota_s.xdrivep.msky130_fd_pr__nfet_01v8[id]
.endc
.end
