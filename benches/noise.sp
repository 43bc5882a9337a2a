* noise: slave output noise with vcfs frozen at a 2 kHz peak
.include ../cells/mrc.spice
.include ../cells/core.spice
.include ../cells/ota.spice
.include ../cells/bias.spice
.include ../circuit/biquad.spice

.param vdd=1.8 vq=0.25 vb=0.25

vsup vdd 0 {vdd}
vdv vf_src vcg 0.19
rvf vf_src vcf 10k
rvfs vf_src vcfs 10k
vvq vq_src vcg {vq}
vvb vb_src vcg {vb}
rvq vq_src vcq 10k
rvb vb_src vcb 10k
rb0 band0 0 1k
rb1 band1 vdd 1k
vin ip_src vcm dc 0 ac 1
rinp ip_src s_ip 1k
rinn vcm s_in 1k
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

.control
* peak search: f0 follows vcf - vcg, so scale it toward 2 kHz
let dv = 0.19
let pass = 0
while pass < 5
  alter vdv dc = dv
  ac dec 400 1k 4k
  let h = v(s_s_p) - v(s_s_n)
  meas ac fpeak when vp(h)=0 cross=1
  let dv = dv * 2000 / fpeak
  let pass = pass + 1
  destroy
end
alter vdv dc = dv
ac dec 400 1k 4k
let h = v(s_s_p) - v(s_s_n)
meas ac f0_hz when vp(h)=0 cross=1
meas ac peak_gain max vm(h)
meas ac flo when vm(h)=peak_gain*0.70711 rise=1
meas ac fhi when vm(h)=peak_gain*0.70711 fall=1
let q = f0_hz / (fhi - flo)
let dv_mv = dv * 1000
print dv_mv q
set sqrnoise
noise v(s_s_p,s_s_n) vin dec 20 100 20k 1
setplot noise2
let vn_uvrms = sqrt(onoise_total) * 1e6
print vn_uvrms
print all > noise_parts.txt
.endc
.end
