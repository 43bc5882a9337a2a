.subckt pd gp gn dp dn outp outn ipd vdd vss

* tail mirror, long so that 1.6 nA matches across the drain voltages
xdiode ipd ipd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail tail ipd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 290 fF holds the tail through each sh edge, which saves most of a whole-channel transient's
* Newton steps; the dip that it smooths is common mode, so the phase error does not move
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* sh pair and ref quad at minimum size, because the charge on sp and sn at each sh edge lands in the outputs
xpairp sp dp tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpairn sn dn tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquadpp outp gp sp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquadpn outn gn sp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquadnp outn gp sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquadnn outp gn sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pd
