* pd: limiters, multiplier and integrator around the lock point
.include ../cells/mrc.spice
.include ../cells/limiter.spice
.include ../cells/pd.spice
.include ../cells/integrator.spice

.param vdd=1.8 fref=2000 vref=0.03 vshifter=0.15 ipd=1.6n
.param period={1/fref}

* shifter phase 0 deg, then 180, 100 and 80; each step falls where the old and new tones are equal
.param release={0.1*period} t180={2*period} t100={5*period-50/360*period} t80={7*period}
* the common mode recovers at the balancing sources' slew into 98 pF, so the run ends 4 ms after the kick
.param kick={9*period} finish={17*period}

* supply and levels
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 1
vvcm vcm_source 0 0.4
rvcm vcm_source vcm 100
vvcg vcg 0 1.05
vvcflo vcflo 0 1.15
vvcfhi vcfhi 0 {vdd-0.2}
vvci vci 0 0.6
vvgh vgh_source 0 0.8
rvgh vgh_source vgh 100
vvdh vdh_source 0 0.55
rvdh vdh_source vdh 100
iref 0 ibref 1u
ishifter 0 ibsh 1u
iintegrator 0 ibint 1u
iipd 0 ipd {ipd}
vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+1u} 0)
rrst rst_source rst 1k

* reference tone, 10 kOhm a side
vrefp refp_source vcm sin(0 {vref/2} {fref})
vrefn refn_source vcm sin(0 {-vref/2} {fref})
rrefp refp_source refp 10k
rrefn refn_source refn 10k

* shifter output
bshp shp_source vcm v={0.5*vshifter}*sin({2*pi*fref}*time + {pi/180}*(time < {t180} ? 0 : time < {t100} ? 180 : time < {t80} ? 100 : 80))
bshn shn_source vcm v={-0.5*vshifter}*sin({2*pi*fref}*time + {pi/180}*(time < {t180} ? 0 : time < {t100} ? 180 : time < {t80} ? 100 : 80))
rshp shp_source shp 1k
rshn shn_source shn 1k

* common-mode kick, 30 pC from each integrator input, 0.3 V on its 98 pF
ikickp inp 0 pulse(0 6u {kick} 10n 10n 5u 1)
ikickn inn 0 pulse(0 6u {kick} 10n 10n 5u 1)

xref refp refn gp gn vgh 0 ibref vdd 0 limiter
xshifter shp shn dp dn vdh 0 ibsh vdd 0 limiter
xpd gp gn dp dn pdp pdn ipd vdd 0 pd
vsensep pdp inp 0
vsensen pdn inn 0
xint inp inn vcf vcfs vcg vcflo vcfhi vci rst ibint vdd 0 integrator

* estimated wire loads
cwire_gp gp 0 80f
cwire_gn gn 0 80f
cwire_dp dp 0 60f
cwire_dn dn 0 60f
cwire_inp inp 0 50f
cwire_inn inn 0 50f
cwire_vcf vcf 0 150f
cwire_vcfs vcfs 0 150f

* the lock point is a difference of two small slopes, so the default tolerance is too coarse
.options reltol=1e-4

* master and slave gate loads
xload_master1 vcm vcm vcm vcm vcf vcg 0 mrc
xload_master2 vcm vcm vcm vcm vcf vcg 0 mrc
xload_master3 vcm vcm vcm vcm vcf vcg 0 mrc
xload_master4 vcm vcm vcm vcm vcf vcg 0 mrc
xload_master5 vcm vcm vcm vcm vcf vcg 0 mrc
xload_master6 vcm vcm vcm vcm vcf vcg 0 mrc
xload_slave1 vcm vcm vcm vcm vcfs vcg 0 mrc
xload_slave2 vcm vcm vcm vcm vcfs vcg 0 mrc
xload_slave3 vcm vcm vcm vcm vcfs vcg 0 mrc
xload_slave4 vcm vcm vcm vcm vcfs vcg 0 mrc
xload_slave5 vcm vcm vcm vcm vcfs vcg 0 mrc
xload_slave6 vcm vcm vcm vcm vcfs vcg 0 mrc

.csparam period={period}
.csparam t180={t180}
.csparam t100={t100}
.csparam kick={kick}
.csparam finish={finish}

.control
save vcf inp inn vsensep#branch vsensen#branch vsup#branch
tran 0.2u $&finish 0 0.2u

* i(outp) - i(outn) at 0 and 180 deg
let current = i(vsensen) - i(vsensep)
let window_start = period
meas tran ipd_0deg avg current from=$&window_start to=$&t180
let window_start = t180 + period
let window_end = t180 + 3*period
meas tran ipd_180deg avg current from=$&window_start to=$&window_end

* input common mode back within 10 mV of vci
let cm_error = abs((v(inp) + v(inn))/2 - 0.6)
meas tran cm_back when cm_error=0.01 fall=last

* supply from 100 deg to the kick
meas tran supply_current avg i(vsup) from=$&t100 to=$&kick
print ipd_0deg ipd_180deg cm_back supply_current > pd_measures.txt
print period kick >> pd_measures.txt

* vcf for its slopes at 100 and 80 deg
set wr_singlescale
set wr_vecnames
wrdata pd_vcf.dat v(vcf)
.endc
.end
