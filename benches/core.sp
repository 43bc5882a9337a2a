* core: slave against master R1*C of stage A, band 2, one control voltage
.param vdd=1.8 vg=1.045 dv=0.19 vq=0.25 vb=0.25 vc=0.40 va=10m

* supply, levels and band
vsup vdd 0 {vdd}
vcm vcm 0 {vc}
vvg vcg 0 {vg}
vtune vtune vcg {dv}
vvq vcq vcg {vq}
vvb vcb vcg {vb}
vb1 band1 0 {vdd}
vb0 band0 0 0

* stage a outputs driven, virtual grounds held
vap ap vcm dc {va} ac 0.5
van an vcm dc {-va} ac -0.5
vmxp m_xa_p vcm 0
vmxn m_xa_n vcm 0
vsxp s_xa_p vcm 0
vsxn s_xa_n vcm 0

* vcf and vcfs share one source, and every other biquad node sits at vcm
xcore vcm vcm m_xa_p m_xa_n ap an vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm s_xa_p s_xa_n ap an vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vtune vtune vcg vcq vcb vcm band0 band1 vdd 0 core

.control
* made before the first analysis, so they live in the constants plot and outlast it
let g = vector(2)
let c = vector(2)

* xr1 conductance: the capacitors carry no current at dc
op
let g[0] = (i(vmxn) - i(vmxp)) / (v(ap) - v(an))
let g[1] = (i(vsxn) - i(vsxp)) / (v(ap) - v(an))

* integrating capacitance from the imaginary part, which leaves out xr1's conductance
ac lin 1 2k 2k
let c[0] = imag((i(vmxn) - i(vmxp)) / (v(ap) - v(an))) / (2*pi*real(frequency))
let c[1] = imag((i(vsxn) - i(vsxp)) / (v(ap) - v(an))) / (2*pi*real(frequency))

let g_master_us = g[0] * 1e6
let g_slave_us = g[1] * 1e6
let c_master_pf = c[0] * 1e12
let c_slave_pf = c[1] * 1e12
let f0_match_pct = 100 * ((c_slave_pf * g_master_us) / (c_master_pf * g_slave_us) - 1)
print g_master_us g_slave_us c_master_pf c_slave_pf f0_match_pct
.endc
.end
