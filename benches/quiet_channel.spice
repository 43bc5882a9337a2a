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

* 100 MOhm with the 100 pF integrator puts its pole near 16 Hz, under the band; vhold is set in the deck
vhold hold_src vcg -1.1
rhold hold_src ii_n 100meg
rholdf vcf ii_n 100meg
