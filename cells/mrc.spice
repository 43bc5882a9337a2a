.subckt mrc a b x y g1 g2 vss w=3 units=1
* 5 x 18 um stacks: L past the 20 um model limit, about 270 um2 a device for matching at the least vcf - vcg
* units: identical units in parallel as one kit instance, which keeps the group's own mismatch
* straight pairs, gate g1
xax1 a g1 ax1 vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xax2 ax1 g1 ax2 vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xax3 ax2 g1 ax3 vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xax4 ax3 g1 ax4 vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xax5 ax4 g1 x vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xby1 b g1 by1 vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xby2 by1 g1 by2 vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xby3 by2 g1 by3 vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xby4 by3 g1 by4 vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xby5 by4 g1 y vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}

* crossed pairs, gate g2
xay1 a g2 ay1 vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xay2 ay1 g2 ay2 vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xay3 ay2 g2 ay3 vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xay4 ay3 g2 ay4 vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xay5 ay4 g2 y vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xbx1 b g2 bx1 vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xbx2 bx1 g2 bx2 vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xbx3 bx2 g2 bx3 vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xbx4 bx3 g2 bx4 vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
xbx5 bx4 g2 x vss sky130_fd_pr__nfet_01v8_lvt w={w} l=18 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={units} mult={units}
.ends mrc
