* biquad: slave response with vcf frozen across the fine range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mrc.spice
.include ../cells/core.spice
.include ../cells/ota.spice
.include ../cells/bias.spice
.include ../circuit/biquad.spice

.param vdd=1.8 dv=0.19 vq=0.45 vb=0.25
.param cunit=1.8e-12

vsup vdd 0 {vdd}
vdv vf_src vcg {dv}
rvf vf_src vcf 10k
rvfs vf_src vcfs 10k
vvq vq_src vcg {vq}
vvb vb_src vcg {vb}
rvq vq_src vcq 10k
rvb vb_src vcb 10k
rb0 band0 0 1k
rb1 band1 vdd 1k
vin ip_src vcm dc 0 ac 0.5
vinn in_src vcm dc 0 ac -0.5
rinp ip_src s_ip 1k
rinn in_src s_in 1k
rmp vcm m_ip 10k
rmn vcm m_in 10k

xcore m_ip m_in m_xa_p m_xa_n m_a_p m_a_n m_xb_p m_xb_n m_b_p m_b_n m_xs_p m_xs_n m_s_p m_s_n m_xg_p m_xg_n m_g_p m_g_n
+ s_ip s_in s_xa_p s_xa_n s_a_p s_a_n s_xb_p s_xb_n s_b_p s_b_n s_xs_p s_xs_n s_s_p s_s_n s_xg_p s_xg_n s_g_p s_g_n
+ vcf vcfs vcg vcq vcb vcm band0 band1 vdd 0 core
xmaster m_xa_p m_xa_n m_a_p m_a_n m_xb_p m_xb_n m_b_p m_b_n m_xs_p m_xs_n m_s_p m_s_n m_xg_p m_xg_n m_g_p m_g_n
+ vcm ib0 ib1 ib2 ib3 vdd 0 biquad
xslave s_xa_p s_xa_n s_a_p s_a_n s_xb_p s_xb_n s_b_p s_b_n s_xs_p s_xs_n s_s_p s_s_n s_xg_p s_xg_n s_g_p s_g_n
+ vcm ib4 ib5 ib6 ib7 vdd 0 biquad
xbias vcf band0 band1 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ipd vcm vcg vcflo vcfhi vci vgh vdh vdd 0 bias
cloadp s_s_p 0 2p
cloadn s_s_n 0 2p

* bench loads for the bias outputs that no block here takes
xnl8 ib8 ib8 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl9 ib9 ib9 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl10 ib10 ib10 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl11 ib11 ib11 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlpd ipd ipd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* conductance probes for the ideal equations, sized as the core's R1, R2 and R_B
vpa pa vcm 10m
vpb pb vcm -10m
vpx px vcm 0
vpy py vcm 0
vqx qx vcm 0
vqy qy vcm 0
vbx bx vcm 0
vby by vcm 0
xprobe pa pb px py vcfs vcg 0 mrc
xprobeq pa pb qx qy vcq vcg 0 mrc w=1.984
xprobeb pa pb bx by vcb vcg 0 mrc w=1.94
vct ct 0 dc 0 ac 1
xcunit ct 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.control
* vectors made before the first analysis live in the constants plot and are seen from every plot; two elements, since a scalar cannot be indexed
let vcbs = vector(2)
let vcbs[0] = 0.2
let vcbs[1] = 0.3
let qb = vector(2)
let dvs = vector(3)
let dvs[0] = 0.11
let dvs[1] = 0.19
let dvs[2] = 0.33
let f0s = vector(3)
let f0i = vector(3)
let qs = vector(3)
let qi = vector(3)
let gu = vector(3)
let gq = vector(3)
let gb = vector(3)
let idd = vector(3)
let k = 0
while k < 3
  alter vdv dc = dvs[k]
  op
  let gu[k] = (i(vpx) - i(vpy)) / 0.02
  let gq[k] = (i(vqx) - i(vqy)) / 0.02
  let gb[k] = (i(vbx) - i(vby)) / 0.02
  let idd[k] = -i(vsup)
  ac dec 200 200 20k
  let h = v(s_s_p) - v(s_s_n)
  let cu = mag(i(vct)) / (2*pi*frequency)
  meas ac peak max vm(h)
  meas ac fc when vp(h)=0 cross=1
  meas ac flo when vm(h)=peak*0.70711 rise=1
  meas ac fhi when vm(h)=peak*0.70711 fall=1
  meas ac cu1k find cu at=1000
  let f0s[k] = fc
  let qs[k] = fc / (fhi - flo)
  let f0i[k] = gu[k] / (2*pi*72*cu1k)
  let qi[k] = 1 / (2 - gq[k]/gb[k])
  destroy
  let k = k + 1
end
let f0_lo_hz = f0s[0]
let f0_mid_hz = f0s[1]
let f0_hi_hz = f0s[2]
let f0_ideal_lo_hz = f0i[0]
let f0_ideal_mid_hz = f0i[1]
let f0_ideal_hi_hz = f0i[2]
let q_lo = qs[0]
let q_mid = qs[1]
let q_hi = qs[2]
let q_ideal_lo = qi[0]
let q_ideal_mid = qi[1]
let q_ideal_hi = qi[2]
let q_error_pct = 100 * (q_mid / q_ideal_mid - 1)

* Q at the ends of the VCB range, VCQ/VCB held at 1.8
alter vdv dc = 0.19
let k = 0
while k < 2
  alter vvb dc = vcbs[k]
  alter vvq dc = 1.8 * vcbs[k]
  ac dec 200 200 20k
  let h = v(s_s_p) - v(s_s_n)
  meas ac peak max vm(h)
  meas ac fc when vp(h)=0 cross=1
  meas ac flo when vm(h)=peak*0.70711 rise=1
  meas ac fhi when vm(h)=peak*0.70711 fall=1
  let qb[k] = fc / (fhi - flo)
  destroy
  let k = k + 1
end
let q_vcb_lo = qb[0]
let q_vcb_hi = qb[1]
let idd_ua = idd[1] * 1e6
print f0_lo_hz f0_ideal_lo_hz f0_mid_hz f0_ideal_mid_hz f0_hi_hz f0_ideal_hi_hz
print q_lo q_ideal_lo q_mid q_ideal_mid q_hi q_ideal_hi q_error_pct q_vcb_lo q_vcb_hi idd_ua
.endc
.end
