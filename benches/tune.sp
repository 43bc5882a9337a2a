* tune: whole channel locking to a reference tone
.include ../cells/mrc.spice
.include ../cells/core.spice
.include ../cells/ota.spice
.include ../cells/shifter.spice
.include ../cells/limiter.spice
.include ../cells/pd.spice
.include ../cells/integrator.spice
.include ../cells/bias.spice
.include ../circuit/biquad.spice
.include ../circuit/zarza_tune.spice

.param vdd=1.8 fref=2000 vref=0.03 vq=0.25 vb=0.25
.param band={fref < 1316 ? 0 : fref < 1749 ? 1 : fref < 2280 ? 2 : 3}
.param bit0={band - 2*floor(band/2)} bit1={floor(band/2)}
* rst is held 1 ms so that the bias, the clamp at VCF_LO and the precharged vcfs have settled
* from whatever state the operating point leaves; the lock window is 24 ms after release
.param trel=1m toff={floor((trel + 24m)*fref + 0.5)/fref} tstop={toff + 10/fref}
.param vtone={0.2/5}
.csparam fref={fref}
.csparam toff={toff}
.csparam trel={trel}
.csparam vdd={vdd}
* klu cuts the factor and solve of the whole channel to a third, transients only
.options klu
* 100 points a period: against 200 at tt, 2 kHz, f0 moved by 0.04 % and the small-signal Q by
* 1.6 %, for 0.64 of the CPU time
.tran 1u {tstop} 0 {1/(100*fref)}

* supply and controls; the supply ramp is the startup bench's job, so this run starts from its operating point
vsup vdd 0 {vdd}
vrst rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel+1u} 0)
rrst rst_src rst 1k
vb0 b0_src 0 {bit0*vdd}
vb1 b1_src 0 {bit1*vdd}
rb0 b0_src band0 1k
rb1 b1_src band1 1k
vvq vq_src vcg {vq}
vvb vb_src vcg {vb}
rvq vq_src vcq 10k
rvb vb_src vcb 10k

* reference tone, 10 kOhm per side
vrefp rp_src vcm sin(0 {vref/2} {fref})
vrefn rn_src vcm sin(0 {-vref/2} {fref})
rrefp rp_src refp 10k
rrefn rn_src refn 10k

* slave tone, cut at toff by an equal tone in antiphase
vinp ip_a vcm sin(0 {vtone/2} {fref})
vinp_off ip_src ip_a sin(0 {-vtone/2} {fref} {toff})
vinn in_a vcm sin(0 {-vtone/2} {fref})
vinn_off in_src in_a sin(0 {vtone/2} {fref} {toff})
rinp ip_src inp 1k
rinn in_src inn 1k

xdut inp inn outp outn refp refn vcq vcb vcg vcm band0 band1 rst vcf vdd 0 zarza_tune
.ic v(xdut.ii_p)=0.6 v(xdut.ii_n)=0.6 v(vcf)=1.15
.ic v(xdut.xchannel.xlimref.rail)={vdd-0.1} v(xdut.xchannel.xlimsh.rail)={vdd-0.1}
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn) v(vcf) v(vcg) v(xdut.xchannel.vcfs) i(vsup)
run
rusage traniter tranpoints trantime
print fref toff trel vdd
let dvs = v(xdut.xchannel.vcfs) - v(vcg)
let dvm = v(vcf) - v(vcg)
let vout = v(outp) - v(outn)
let isup = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata tune.dat dvs dvm vout isup
.endc
.end
