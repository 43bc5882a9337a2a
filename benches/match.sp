* match: master against slave centre frequency at one frozen vcf, with the op-amps' output common modes
.include ../cells/mrc.spice
.include ../cells/core.spice
.include ../cells/ota.spice
.include ../cells/shifter.spice
.include ../cells/bias.spice
.include ../circuit/biquad.spice

.param vdd=1.8 vcq_level=0.25 vcb_level=0.25

* supply and controls
* vcf and vcfs are one net, so the two biquads see exactly the same tuning
vsup vdd 0 {vdd}
vtuning vcf vcg 0.16
vvcq vcq_source vcg {vcq_level}
vvcb vcb_source vcg {vcb_level}
rvcq vcq_source vcq 10k
rvcb vcb_source vcb 10k
vband0 band0 0 0
vband1 band1 0 0

* master from a reference source of 10 kOhm a side, slave from 1 kOhm a side
vreference_p reference_p vcm dc 0 ac 0.5
vreference_n reference_n vcm dc 0 ac -0.5
rreference_p reference_p m_ip 10k
rreference_n reference_n m_in 10k
vinput_p input_p vcm dc 0 ac 0.5
vinput_n input_n vcm dc 0 ac -0.5
rinput_p input_p s_ip 1k
rinput_n input_n s_in 1k

xcore m_ip m_in m_xa_p m_xa_n m_a_p m_a_n m_xb_p m_xb_n m_b_p m_b_n m_xs_p m_xs_n m_s_p m_s_n m_xg_p m_xg_n m_g_p m_g_n
+ s_ip s_in s_xa_p s_xa_n s_a_p s_a_n s_xb_p s_xb_n s_b_p s_b_n s_xs_p s_xs_n s_s_p s_s_n s_xg_p s_xg_n s_g_p s_g_n
+ vcf vcf vcg vcq vcb vcm band0 band1 vdd 0 core
xmaster m_xa_p m_xa_n m_a_p m_a_n m_xb_p m_xb_n m_b_p m_b_n m_xs_p m_xs_n m_s_p m_s_n m_xg_p m_xg_n m_g_p m_g_n
+ vcm ib0 ib1 ib2 ib3 vdd 0 biquad
xslave s_xa_p s_xa_n s_a_p s_a_n s_xb_p s_xb_n s_b_p s_b_n s_xs_p s_xs_n s_s_p s_s_n s_xg_p s_xg_n s_g_p s_g_n
+ vcm ib4 ib5 ib6 ib7 vdd 0 biquad
xshifter m_s_p m_s_n sh_p sh_n vcf vcg vcm band0 band1 ib8 vdd 0 shifter
xbias vcf band0 band1 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ipd vcm vcg vcflo vcfhi vci vgh vdh vdd 0 bias
cload_p s_s_p 0 2p
cload_n s_s_n 0 2p
cshifter_p sh_p 0 60f
cshifter_n sh_n 0 60f

* loads for unused bias outputs
xload9 ib9 ib9 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload10 ib10 ib10 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload11 ib11 ib11 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_pd ipd ipd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* differential outputs, no load
emaster master 0 m_s_p m_s_n 1
eslave slave 0 s_s_p s_s_n 1

.control
* 1 kHz in band 0 (128 units), 3 kHz in band 3 (56 units)
foreach point 1 3
  if $point = 3
    alter vtuning dc = 0.212
    alter vband0 dc = $supply
    alter vband1 dc = $supply
  end
  op
  let supply_now = v(vdd)
  set supply = "$&supply_now"
  let cm_master_a = 500*(v(m_a_p)+v(m_a_n))
  let cm_master_b = 500*(v(m_b_p)+v(m_b_n))
  let cm_master_s = 500*(v(m_s_p)+v(m_s_n))
  let cm_master_g = 500*(v(m_g_p)+v(m_g_n))
  let cm_slave_a = 500*(v(s_a_p)+v(s_a_n))
  let cm_slave_b = 500*(v(s_b_p)+v(s_b_n))
  let cm_slave_s = 500*(v(s_s_p)+v(s_s_n))
  let cm_slave_g = 500*(v(s_g_p)+v(s_g_n))
  let vcm_mv = 1000*v(vcm)
  echo "vcm_mv_{$point}k = $&vcm_mv"
  foreach side master slave
    foreach stage a b s g
      let value = cm_{$side}_{$stage}
      echo "cm_{$side}_{$stage}_mv_{$point}k = $&value"
    end
  end
  destroy
  * the response is real exactly at f0, where its imaginary part changes sign
  ac dec 400 200 20k
  meas ac f0_master_{$point}k when vi(master)=0
  meas ac f0_slave_{$point}k when vi(slave)=0
  let error = 100*(f0_master_{$point}k/f0_slave_{$point}k - 1)
  echo "f0_error_pct_{$point}k = $&error"
  destroy
end
.endc
.end
