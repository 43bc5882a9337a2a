* pd: limiters, multiplier and integrator around the lock point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ota.spice
.include ../cells/mrc.spice
.include ../cells/limiter.spice
.include ../cells/pd.spice
.include ../cells/integrator.spice

.param vdd=1.8 fref=2000 vref=0.03 vsh=0.15 ipd=1.6n
.param tp={1/fref}

* sh phase: 0 deg, then 180, 100 and 80; each step falls where the old and new tones are equal
.param trel={0.1*tp} t180={2*tp} t100={5*tp-50/360*tp} t80={7*tp} tkick={9*tp} tstop={11*tp}

* supply and levels
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vvcm vcm_src 0 0.4
rvcm vcm_src vcm 100
vvcg vcg 0 1.05
vvcflo vcflo 0 1.15
vvcfhi vcfhi 0 {vdd-0.2}
vvci vci 0 0.6
vvgh vgh_src 0 0.8
rvgh vgh_src vgh 100
vvdh vdh_src 0 0.55
rvdh vdh_src vdh 100
iref 0 ibref 1u
ish 0 ibsh 1u
iint 0 ibint 1u
iipd 0 ipd {ipd}
vrst rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel+1u} 0)
rrst rst_src rst 1k

* reference tone, 10 kOhm per side
vrefp rp_src vcm sin(0 {vref/2} {fref})
vrefn rn_src vcm sin(0 {-vref/2} {fref})
rrefp rp_src refp 10k
rrefn rn_src refn 10k

* shifter output
bshp sp_src vcm v={0.5*vsh}*sin({2*pi*fref}*time + {pi/180}*(time < {t180} ? 0 : time < {t100} ? 180 : time < {t80} ? 100 : 80))
bshn sn_src vcm v={-0.5*vsh}*sin({2*pi*fref}*time + {pi/180}*(time < {t180} ? 0 : time < {t100} ? 180 : time < {t80} ? 100 : 80))
rshp sp_src shp 1k
rshn sn_src shn 1k

* common-mode kick, 15 pC from each integrator input
ikickp inp 0 pulse(0 3u {tkick} 10n 10n 5u 1)
ikickn inn 0 pulse(0 3u {tkick} 10n 10n 5u 1)

xref refp refn gp gn vgh 0 ibref vdd 0 limiter
xsh shp shn dp dn vdh 0 ibsh vdd 0 limiter
xpd gp gn dp dn pdp pdn ipd vdd 0 pd
vsensep pdp inp 0
vsensen pdn inn 0
xint inp inn vcf vcfs vcg vcflo vcfhi vci rst ibint vdd 0 integrator

* estimated wire loads
cwgp gp 0 80f
cwgn gn 0 80f
cwdp dp 0 60f
cwdn dn 0 60f
cwinp inp 0 50f
cwinn inn 0 50f
cwvcf vcf 0 150f
cwvcfs vcfs 0 150f

* the lock point is a difference of two small slopes, so the default tolerance is too coarse
.options reltol=1e-4

* master and slave gate loads
xloadm1 vcm vcm vcm vcm vcf vcg 0 mrc
xloadm2 vcm vcm vcm vcm vcf vcg 0 mrc
xloadm3 vcm vcm vcm vcm vcf vcg 0 mrc
xloadm4 vcm vcm vcm vcm vcf vcg 0 mrc
xloadm5 vcm vcm vcm vcm vcf vcg 0 mrc
xloadm6 vcm vcm vcm vcm vcf vcg 0 mrc
xloads1 vcm vcm vcm vcm vcfs vcg 0 mrc
xloads2 vcm vcm vcm vcm vcfs vcg 0 mrc
xloads3 vcm vcm vcm vcm vcfs vcg 0 mrc
xloads4 vcm vcm vcm vcm vcfs vcg 0 mrc
xloads5 vcm vcm vcm vcm vcfs vcg 0 mrc
xloads6 vcm vcm vcm vcm vcfs vcg 0 mrc

.csparam fref={fref}
.csparam t180={t180}
.csparam t100={t100}
.csparam t80={t80}
.csparam tkick={tkick}
.csparam tstop={tstop}

.control
save vcf inp inn vsensep#branch vsensen#branch vsup#branch
tran 0.2u $&tstop 0 0.2u
let tp = 1/fref

* full scale from the 0 and 180 deg averages of i(outp) - i(outn)
let ipdiff = i(vsensen) - i(vsensep)
let m0 = tp
meas tran i0 avg ipdiff from=$&m0 to=$&t180
let m1 = t180 + tp
let m1e = t180 + 3*tp
meas tran i180 avg ipdiff from=$&m1 to=$&m1e
let ipd_full_na = (i0 - i180)/2*1e9

* lock point from vcf's slope at 100 and 80 deg, one period each so the ripple cancels
let ma = 6*tp
let mb = 7*tp
let mc = 8*tp
let md = 9*tp
meas tran va find v(vcf) at=$&ma
meas tran vb find v(vcf) at=$&mb
meas tran vc find v(vcf) at=$&mc
meas tran vd find v(vcf) at=$&md
let s100 = (vb - va)/tp
let s80 = (vd - vc)/tp
let phase_error_deg = 80 + 20*s80/(s80 - s100) - 90
let f0_offset_pct = phase_error_deg*pi/180/11*100

* input common mode back within 10 mV of vci
let cmerr = abs((v(inp) + v(inn))/2 - 0.6)
meas tran tback when cmerr=0.01 fall=last
let cm_recover_ms = (tback - tkick)*1e3

meas tran isup avg i(vsup) from=$&t100 to=$&tkick
let idd_ua = -isup*1e6

echo "ipd_full_na = $&ipd_full_na"
echo "phase_error_deg = $&phase_error_deg"
echo "f0_offset_pct = $&f0_offset_pct"
echo "cm_recover_ms = $&cm_recover_ms"
echo "idd_ua = $&idd_ua"
.endc
.end
