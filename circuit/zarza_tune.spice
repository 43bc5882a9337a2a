.subckt zarza_tune inp inn outp outn refp refn vcq vcb vcg vcm band0 band1 rst vcf vdd vss
xchannel inp inn outp outn refp refn vcq vcb vcg vcm band0 band1 rst vcf ii_p ii_n vdd vss channel
.ends zarza_tune

* the channel with the integrator's virtual grounds brought out for benches
.subckt channel inp inn outp outn refp refn vcq vcb vcg vcm band0 band1 rst vcf ii_p ii_n vdd vss
* passives of both biquads
xcore refp refn m_xa_p m_xa_n m_a_p m_a_n m_xb_p m_xb_n m_b_p m_b_n m_xs_p m_xs_n m_s_p m_s_n m_xg_p m_xg_n m_g_p m_g_n
+ inp inn s_xa_p s_xa_n s_a_p s_a_n s_xb_p s_xb_n s_b_p s_b_n s_xs_p s_xs_n outp outn s_xg_p s_xg_n s_g_p s_g_n
+ vcf vcfs vcg vcq vcb vcm band0 band1 vdd vss core

* master and slave op-amps
xmaster m_xa_p m_xa_n m_a_p m_a_n m_xb_p m_xb_n m_b_p m_b_n m_xs_p m_xs_n m_s_p m_s_n m_xg_p m_xg_n m_g_p m_g_n
+ vcm ib0 ib1 ib2 ib3 vdd vss biquad
xslave s_xa_p s_xa_n s_a_p s_a_n s_xb_p s_xb_n s_b_p s_b_n s_xs_p s_xs_n outp outn s_xg_p s_xg_n s_g_p s_g_n
+ vcm ib4 ib5 ib6 ib7 vdd vss biquad

* tuning loop
xshifter m_s_p m_s_n sh_p sh_n vcf vcg vcm band0 band1 ib8 vdd vss shifter
xlimref refp refn gr_p gr_n vgh vss ib9 vdd vss limiter
xlimsh sh_p sh_n dr_p dr_n vdh vss ib10 vdd vss limiter
* the multiplier's gates are crossed: rising vcf must come from a reference leading the shifted master
xpd gr_n gr_p dr_p dr_n ii_p ii_n ipd vdd vss pd
xint ii_p ii_n vcf vcfs vcg vcflo vcfhi vci rst ib11 vdd vss integrator

* references and levels
xbias vcf band0 band1 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ipd vcm vcg vcflo vcfhi vci vgh vdh vdd vss bias

* estimated wire loads between blocks
cw_sh_p sh_p vss 60f
cw_sh_n sh_n vss 60f
cw_gr_p gr_p vss 80f
cw_gr_n gr_n vss 80f
cw_dr_p dr_p vss 60f
cw_dr_n dr_n vss 60f
cw_ii_p ii_p vss 50f
cw_ii_n ii_n vss 50f
cw_vcf vcf vss 150f
cw_vcfs vcfs vss 150f
cw_vcg vcg vss 200f
cw_ipd ipd vss 50f
.ends channel
