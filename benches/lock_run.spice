* lock run shared by the tune and powerup decks

.param fref=2000 vref=0.03 vq=0.25 vb=0.25
.param band={fref < 1316 ? 0 : fref < 1749 ? 1 : fref < 2280 ? 2 : 3}
.param bit0={band - 2*floor(band/2)} bit1={floor(band/2)}

* reference dropout of tdrop (none at 0), cut 39 ms after release on a whole period; the lock
* window then runs 30 ms from the tone's return
.param tdrop=0
.param tcut={floor((trel + 39m)*fref + 0.5)/fref} tback={tcut + floor(tdrop*fref + 0.5)/fref}
.param tlock={tdrop > 0 ? tback + 30m : trel + 24m}
.param toff={floor(tlock*fref + 0.5)/fref} tstop={toff + 10/fref}
.param vtone={0.2/5}
.csparam fref={fref}
.csparam toff={toff}
.csparam trel={trel}
.csparam tramp={tramp}
.csparam vdd={vdd}
.csparam tdrop={tdrop}
.csparam tcut={tcut}
.csparam tback={tback}
* klu cuts the factor and solve of the whole channel to a third, transients only
.options klu
* 100 points a period: against 200 at tt, 2 kHz, f0 moved by 0.04 % and the small-signal Q by
* 1.6 %, for 0.64 of the CPU time
.tran 1u {tstop} 0 {1/(100*fref)}

* rst and the band code at CMOS levels of the supply
vrelease release 0 pwl(0 1 {trel} 1 {trel+1u} 0)
brst rst_src 0 v=v(vdd)*v(release)
rrst rst_src rst 1k
eb0 b0_src 0 vdd 0 {bit0}
eb1 b1_src 0 vdd 0 {bit1}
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

* dropout: from tcut to tback a current in antiphase cancels each side's tone at its 10 kOhm (the
* tone's Norton twin), so no node is added and the run without a dropout keeps its matrix
.param icut={tdrop > 0 ? vref/2/10k : 0}
irefp_cut vcm refp sin(0 {-icut} {fref} {tcut})
irefp_back vcm refp sin(0 {icut} {fref} {tback})
irefn_cut vcm refn sin(0 {icut} {fref} {tcut})
irefn_back vcm refn sin(0 {-icut} {fref} {tback})

* slave tone, cut at toff by an equal tone in antiphase
vinp ip_a vcm sin(0 {vtone/2} {fref})
vinp_off ip_src ip_a sin(0 {-vtone/2} {fref} {toff})
vinn in_a vcm sin(0 {-vtone/2} {fref})
vinn_off in_src in_a sin(0 {vtone/2} {fref} {toff})
rinp ip_src inp 1k
rinn in_src inn 1k

xdut inp inn outp outn refp refn vcq vcb vcg vcm band0 band1 rst vcf vdd 0 zarza_tune
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn) v(vcf) v(vcg) v(xdut.xchannel.vcfs) v(xdut.xchannel.vcflo) i(vsup)
run
rusage traniter tranpoints trantime
print fref toff trel tramp vdd
if tdrop > 0
  print tcut tback
end
let dvs = v(xdut.xchannel.vcfs) - v(vcg)
let dvm = v(vcf) - v(vcg)
let vout = v(outp) - v(outn)
let isup = -i(vsup)
let lom = v(vcf) - v(xdut.xchannel.vcflo)
let los = v(xdut.xchannel.vcfs) - v(xdut.xchannel.vcflo)
set wr_singlescale
set wr_vecnames
wrdata tune.dat dvs dvm vout isup lom los
.endc
