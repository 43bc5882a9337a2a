* whole channel with no tones, its integrator held at a DC level by a bench-side high-value path
vsup vdd_src 0 dc {vdd} ac 0
rsup vdd_src vdd 0.1
rrst rst 0 1k
vvq vq_src vcg {vq}
vvb vb_src vcg {vb}
rvq vq_src vcq 10k
rvb vb_src vcb 10k
rb0 band0 0 1k
rb1 band1 vdd 1k
rrefp vcm refp 10k
rrefn vcm refn 10k
vinp inp_src vcm dc 0 ac 0
rinp inp_src inp 1k
rinn vcm inn 1k
xdut inp inn outp outn refp refn vcq vcb vcg vcm band0 band1 rst vcf ii_p ii_n vdd 0 channel
cloadp outp 0 2p
cloadn outn 0 2p

* DC hold: 1 MOhm paths from vhold and from vcf make the integrator a unity-gain inverter at DC,
* stiff against the multiplier's +-1 nA; 1e9 H in each path is over 600 GOhm at 100 Hz, against
* about 16 MOhm of the 98 pF integrator capacitor, so at every ac frequency the integrator and the
* vcf path are live; -1.2 V puts dV near its 2 kHz lock level, and the psrr deck searches vhold
* The vcf path starts at a unity buffer, because the integrator's amplifier sources 1 uA at most
* and 0.75 uA into 1 MOhm would pull it off balance.
vhold hold_src vcg -1.2
rhold hold_src hold_l 1meg
lhold hold_l ii_n 1e9
eholdf holdf_src 0 vcf 0 1
rholdf holdf_src holdf_l 1meg
lholdf holdf_l ii_n 1e9
