* integrator: vcf over its whole range with no reference tone, and its ripple near lock
.include ../cells/limiter.spice
.include ../cells/pd.spice
.include ../cells/integrator.spice
.include ../cells/bias.spice
.include ../cells/mrc.spice

.param vdd=1.8 fref=2000 vref=0.03 vshifter=0.15 ipd=1.6n tone=0 vslave=0.1
.param period={1/fref}

* the ideal multiplier's 4 nA steps at sweep_up and sweep_down, so each pass takes about 15 ms
.param release=0.5m sweep_up=0.6m sweep_down=20m finish=40m isweep=4n
* no tone: 4 nA more than the multiplier's own carries vcf to its clamp until offset_end
.param offset=4n offset_end=16m
.param lock_finish=10m

* supply and levels
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 1
vvcfbias vcfbias 0 1.3
rb0 band0 0 1k
rb1 band1 vdd 1k
xbias vcfbias band0 band1 ib_sweep ib_high ib_low ib_lock ib_refhigh ib_shhigh ib_reflow ib_shlow ib_reflock ib_shlock
+ ib_spare1 ib_spare2 ipd_spare vcm vcg vcflo vcfhi vci vgh vdh vdd 0 bias
vspare1 ib_spare1 0 0.4
vspare2 ib_spare2 0 0.4
vspare3 ipd_spare 0 0.4
vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+1u} 0)
rrst rst_source rst 1k

* sweep: ideal multiplier, half of isweep a side at rest
isweepp inp_sweep 0 pwl(0 {isweep/2} {sweep_up} {isweep/2} {sweep_up+10u} 0 {sweep_down} 0 {sweep_down+10u} {isweep})
isweepn inn_sweep 0 pwl(0 {isweep/2} {sweep_up} {isweep/2} {sweep_up+10u} {isweep} {sweep_down} {isweep} {sweep_down+10u} 0)
xsweep inp_sweep inn_sweep vcf_sweep vcfs_sweep vcg vcflo vcfhi vci rst ib_sweep vdd 0 integrator

* no reference tone: both limiters idle
* Idle limiters settle to one state, so the multiplier sinks all of ipd from one output. Its gates are
* crossed for the high case, as in the channel, and straight for the low one. Each offset sinks from
* the same input, because a source into inp would ask the balancing sources to sink.
xrefhigh vcm vcm gp_high gn_high vgh 0 ib_refhigh vdd 0 limiter
xshhigh vcm vcm dp_high dn_high vdh 0 ib_shhigh vdd 0 limiter
iipdhigh 0 ipd_high {ipd}
xpdhigh gn_high gp_high dp_high dn_high inp_high inn_high ipd_high vdd 0 pd
ioffsethigh inn_high 0 pwl(0 0 {sweep_up} 0 {sweep_up+10u} {offset} {offset_end} {offset} {offset_end+10u} 0)
xhigh inp_high inn_high vcf_high vcfs_high vcg vcflo vcfhi vci rst ib_high vdd 0 integrator
xreflow vcm vcm gp_low gn_low vgh 0 ib_reflow vdd 0 limiter
xshlow vcm vcm dp_low dn_low vdh 0 ib_shlow vdd 0 limiter
iipdlow 0 ipd_low {ipd}
xpdlow gp_low gn_low dp_low dn_low inp_low inn_low ipd_low vdd 0 pd
ioffsetlow inp_low 0 pwl(0 0 {sweep_up} 0 {sweep_up+10u} {offset} {offset_end} {offset} {offset_end+10u} 0)
xlow inp_low inn_low vcf_low vcfs_low vcg vcflo vcfhi vci rst ib_low vdd 0 integrator

* near lock: reference and shifted master 90 deg apart, tones on only in the second run
brefp refp_source vcm v={tone*vref/2}*sin({2*pi*fref}*time)
brefn refn_source vcm v={-tone*vref/2}*sin({2*pi*fref}*time)
rrefp refp_source refp 10k
rrefn refn_source refn 10k
bshp shp_source vcm v={tone*vshifter/2}*cos({2*pi*fref}*time)
bshn shn_source vcm v={-tone*vshifter/2}*cos({2*pi*fref}*time)
rshp shp_source shp 1k
rshn shn_source shn 1k
xreflock refp refn gp_lock gn_lock vgh 0 ib_reflock vdd 0 limiter
xshlock shp shn dp_lock dn_lock vdh 0 ib_shlock vdd 0 limiter
iipdlock 0 ipd_lock {ipd}
xpdlock gp_lock gn_lock dp_lock dn_lock inp_lock inn_lock ipd_lock vdd 0 pd
xlock inp_lock inn_lock vcf_lock vcfs_lock vcg vcflo vcfhi vci rst ib_lock vdd 0 integrator
* lifts vcf from VCF_LO to mid-range after reset, then lets go, sinking from inn alone for the same reason
blift inn_lock 0 i={tone*40n*((time > 0.6m) && (time < 1.8m) && (v(vcf_lock) < (v(vcflo) + v(vcfhi))/2) ? 1 : 0)}

* master and slave gate loads, with the wire estimates of the top level
.subckt vcfload vcf vcfs vcg vcm vss
xmaster vcm vcm vcm vcm vcf vcg vss mrc units=3
xslave vcm vcm vcm vcm vcfs vcg vss mrc units=3
cwire_vcf vcf vss 150f
cwire_vcfs vcfs vss 150f
.ends vcfload
xloadsweep vcf_sweep vcfs_sweep vcg vcm 0 vcfload
xloadhigh vcf_high vcfs_high vcg vcm 0 vcfload
xloadlow vcf_low vcfs_low vcg vcm 0 vcfload

* near lock the MRCs carry a tone at fref, 100 mV a side at their op-amp ends, so that their even-order
* charge reaches the vcf, vcfs and vcg gates
bslavep slavep_source vcm v={tone*vslave}*sin({2*pi*fref}*time)
bslaven slaven_source vcm v={-tone*vslave}*sin({2*pi*fref}*time)
rslavep slavep_source slavep 1k
rslaven slaven_source slaven 1k
xlockmaster slavep slaven vcm vcm vcf_lock vcg 0 mrc units=3
xlockslave slavep slaven vcm vcm vcfs_lock vcg 0 mrc units=3
cwire_vcf_lock vcf_lock 0 150f
cwire_vcfs_lock vcfs_lock 0 150f

* limiter gain nodes held decided for the operating point
* Every limiter here starts with equal inputs, and in some mismatch seeds gmin stepping then fails
* and the transient fallback starts the integrators far from reset. Released at the first time point.
.ic v(xrefhigh.rail)={vdd-0.08} v(xshhigh.rail)={vdd-0.08} v(xreflow.rail)={vdd-0.08}
.ic v(xshlow.rail)={vdd-0.08} v(xreflock.rail)={vdd-0.08} v(xshlock.rail)={vdd-0.08}

.options reltol=1e-4 klu

.csparam release={release}
.csparam sweep_up={sweep_up}
.csparam sweep_down={sweep_down}
.csparam finish={finish}
.csparam period={period}
.csparam isweep={isweep}
.csparam lock_finish={lock_finish}

.control
save vcf_sweep vcf_high vcf_low vcflo vcfhi vci vcg
+ inp_sweep inn_sweep inp_high inn_high inp_low inn_low
tran 2u $&finish 0 20u

* reset level
let instant = 0.9*release
meas tran reset_at find v(vcf_sweep) at=$&instant
meas tran vcflo_level find v(vcflo) at=$&instant
meas tran vcfhi_level find v(vcfhi) at=$&instant
let reset_error_mv = (reset_at - vcflo_level)*1e3

* sweep up to the high clamp and down to the low one
meas tran sweep_top max v(vcf_sweep) from=$&sweep_up to=$&sweep_down
meas tran sweep_bottom min v(vcf_sweep) from=$&sweep_down to=$&finish
let top_error_mv = (sweep_top - vcfhi_level)*1e3
let bottom_error_mv = (sweep_bottom - vcflo_level)*1e3
let level_low = vcflo_level + 0.05
let level_high = vcfhi_level - 0.05
meas tran rise_low when v(vcf_sweep)=$&level_low rise=1
meas tran rise_high when v(vcf_sweep)=$&level_high rise=1
meas tran fall_high when v(vcf_sweep)=$&level_high fall=1
meas tran fall_low when v(vcf_sweep)=$&level_low fall=1
* integrator gain as the capacitance that the differential current sees at vcf
let capacitance_rise_pf = isweep*(rise_high - rise_low)/(level_high - level_low)*1e12
let capacitance_fall_pf = isweep*(fall_low - fall_high)/(level_high - level_low)*1e12

* input common mode against vci, from release to the end
let cm_sweep = (v(inp_sweep) + v(inn_sweep))/2 - v(vci)
let cm_high = (v(inp_high) + v(inn_high))/2 - v(vci)
let cm_low = (v(inp_low) + v(inn_low))/2 - v(vci)
meas tran cm_sweep_max max cm_sweep from=$&sweep_up to=$&finish
meas tran cm_sweep_min min cm_sweep from=$&sweep_up to=$&finish
meas tran cm_high_max max cm_high from=$&sweep_up to=$&finish
meas tran cm_high_min min cm_high from=$&sweep_up to=$&finish
meas tran cm_low_max max cm_low from=$&sweep_up to=$&finish
meas tran cm_low_min min cm_low from=$&sweep_up to=$&finish
let cm_error_max_mv = 1e3*cm_sweep_max
if cm_high_max*1e3 > cm_error_max_mv
  let cm_error_max_mv = 1e3*cm_high_max
end
if cm_low_max*1e3 > cm_error_max_mv
  let cm_error_max_mv = 1e3*cm_low_max
end
let cm_error_min_mv = 1e3*cm_sweep_min
if cm_high_min*1e3 < cm_error_min_mv
  let cm_error_min_mv = 1e3*cm_high_min
end
if cm_low_min*1e3 < cm_error_min_mv
  let cm_error_min_mv = 1e3*cm_low_min
end

* amplifier input difference, the sign of a saturated output
let vd_sweep = v(inp_sweep) - v(inn_sweep)
let vd_high = v(inp_high) - v(inn_high)
meas tran input_sweep_max max vd_sweep from=$&sweep_up to=$&finish
meas tran input_sweep_min min vd_sweep from=$&sweep_up to=$&finish
meas tran input_high_at find vd_high at=$&finish
let input_max_mv = 1e3*input_sweep_max
if abs(input_high_at)*1e3 > input_max_mv
  let input_max_mv = 1e3*abs(input_high_at)
end
let input_min_mv = 1e3*input_sweep_min

* no reference tone: where vcf rests
meas tran notone_high_at find v(vcf_high) at=$&finish
meas tran notone_low_at find v(vcf_low) at=$&finish
meas tran vcfhi_end find v(vcfhi) at=$&finish
meas tran vcflo_end find v(vcflo) at=$&finish
let notone_high_error_mv = (notone_high_at - vcfhi_end)*1e3
let notone_low_error_mv = (notone_low_at - vcflo_end)*1e3

print reset_error_mv top_error_mv bottom_error_mv capacitance_rise_pf capacitance_fall_pf
print notone_high_error_mv notone_low_error_mv cm_error_max_mv cm_error_min_mv input_max_mv input_min_mv

* second run: tones on, vcf lifted to mid-range, ripple at twice the reference
alterparam tone=1
reset
save vcf_lock vcfs_lock vcg inp_lock inn_lock vci
tran 0.2u $&lock_finish 0 0.2u
let window_start = lock_finish - 2*period
let window_mid = lock_finish - period
meas tran lock_level avg v(vcf_lock) from=$&window_start to=$&lock_finish
meas tran drift_start find v(vcf_lock) at=$&window_mid
meas tran drift_end find v(vcf_lock) at=$&lock_finish
let vcf_flat = v(vcf_lock) - (time - window_mid)*(drift_end - drift_start)/period
meas tran ripple_top max vcf_flat from=$&window_mid to=$&lock_finish
meas tran ripple_bottom min vcf_flat from=$&window_mid to=$&lock_finish
let ripple_mv = (ripple_top - ripple_bottom)*1e3

* slave: vcfs - vcg, as a peak in percent of its own dV
let slave_dv = v(vcfs_lock) - v(vcg)
meas tran slave_dv_level avg slave_dv from=$&window_start to=$&lock_finish
meas tran slave_start find slave_dv at=$&window_mid
meas tran slave_end find slave_dv at=$&lock_finish
let slave_flat = slave_dv - (time - window_mid)*(slave_end - slave_start)/period
meas tran slave_top max slave_flat from=$&window_mid to=$&lock_finish
meas tran slave_bottom min slave_flat from=$&window_mid to=$&lock_finish
let slave_ripple_uv = (slave_top - slave_bottom)*1e6
let slave_ripple_pct = 100*(slave_top - slave_bottom)/2/slave_dv_level
meas tran vcg_level avg v(vcg) from=$&window_start to=$&lock_finish
let slave_lag_mv = (lock_level - vcg_level - slave_dv_level)*1e3
let cm_lock = (v(inp_lock) + v(inn_lock))/2 - v(vci)
meas tran cm_lock_avg avg cm_lock from=$&window_start to=$&lock_finish
let cm_lock_mv = cm_lock_avg*1e3

print lock_level ripple_mv slave_dv_level slave_ripple_uv slave_ripple_pct slave_lag_mv cm_lock_mv
.endc
.end
