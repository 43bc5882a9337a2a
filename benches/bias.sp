* bias: multiplier current, reset level and vcg drive against one mrc unit
.include ../cells/mrc.spice
.include ../cells/bias.spice

.param vdd=1.8 vcfv=1.25 b0=0 b1=1 cgate=58p cload=50p zac=0 lac=0

* supply, band code and a stiff vcf
vsup vdd 0 {vdd}
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vvcf vcf 0 {vcfv}

xbias vcf band0 band1 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ipd vcm vcg vcflo vcfhi vci vgh vdh vdd 0 bias

* 1 uA outputs into diodes, the multiplier current into the pd's tail diode
.subckt sink a
xdiode a a 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sink
xs0 ib0 sink
xs1 ib1 sink
xs2 ib2 sink
xs3 ib3 sink
xs4 ib4 sink
xs5 ib5 sink
xs6 ib6 sink
xs7 ib7 sink
xs8 ib8 sink
xs9 ib9 sink
xs10 ib10 sink
xs11 ib11 sink
vsense_pd ipd pd_tail 0
xpd_diode pd_tail pd_tail 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mrc gates on vcg, and a test current for its impedance
cgate vcg 0 {cgate}
izout 0 vcg dc 0 ac {zac}

* a second buffer on the bias cell's own nodes, its loop broken at the inverting gate
xloop xbias.vcg_ref loop_inn loop_out xbias.rtop vdd 0 vcg_buffer
lloop loop_out loop_inn 1e9
vloop_ac loop_ac 0 dc 0 ac {lac}
cloop loop_ac loop_inn 1
cloop_load loop_out 0 {cload}

* one mrc unit at the tuning voltage, terminals at vcm
vap ap vcm dc 10m
van an vcm dc -10m
vxp xp vcm 0
vxn xn vcm 0
xunit ap an xn xp vcf vcg 0 mrc

* one mrc unit with its gate at the reset level
vlp lp vcm dc 10m
vln ln vcm dc -10m
vlxp lxp vcm 0
vlxn lxn vcm 0
xlow lp ln lxn lxp vcflo vcg 0 mrc

* a 20 nA step on the reset level for its loop's response
ikick 0 vcflo pulse(0 20n 20u 1n 1n 30u 1)

* one unit of 30 x 30 um mim
vcap cap_top 0 dc 0 ac 1
xcap cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.control
* every vector is made before the first analysis, so that it lives in the constants plot
* points: band code, reference frequency, and the band's lowest reference
let pband = vector(9)
let pfreq = vector(9)
let pband[0] = 0
let pfreq[0] = 1000
let pband[1] = 0
let pfreq[1] = 1150
let pband[2] = 1
let pfreq[2] = 1316
let pband[3] = 1
let pfreq[3] = 1530
let pband[4] = 2
let pfreq[4] = 1749
let pband[5] = 2
let pfreq[5] = 2000
let pband[6] = 3
let pfreq[6] = 2280
let pband[7] = 3
let pfreq[7] = 2640
let pband[8] = 3
let pfreq[8] = 3000
let units = vector(4)
let units[0] = 128
let units[1] = 96
let units[2] = 72
let units[3] = 56
let flow = vector(4)
let flow[0] = 1000
let flow[1] = 1316
let flow[2] = 1749
let flow[3] = 2280
let pdv = vector(9)
let pipd = vector(9)
let pk = vector(9)
let pratio = vector(9)
let pnorm = vector(9)
let pwc = vector(9)
let pcross = vector(9)
let flo = vector(4)
let cunit = 0
let gunit = 0
let dvx = 0.19
let vcgx = 1.05
let vcfx = 1.24
let point = 0
let step = 0
let band = 0
let bit0 = 0
let bit1 = 0
let dvlo = 0
let zsmall = 0
let zlarge = 0
let pmsmall = 0
let pmlarge = 0
let fcsmall = 0
let fclarge = 0
let idd = 0
let tdc = 0
let lodip = 0
let loover = 0
* multiplier slope per rad on vcf, from the triangle of the pd bench's full current (0.976 of ipd at tt),
* and C_I in mim units
let kpd = 0.976/pi
let ciunits = 27

ac lin 1 2k 2k
let cunit = imag(-i(vcap))/(2*pi*real(frequency))

* ipd_norm is ipd over K*dV^2 per band unit. C_I and the band are the same mim, so it alone sets
* the crossover against w0.

* dv that puts one unit at each point's frequency in its band, then ipd there
let point = 0
while point < 9
  let band = pband[point]
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  let step = 0
  while step < 4
    let vcfx = vcgx + dvx
    alterparam vcfv = $&vcfx
    reset
    op
    let gunit = (i(vxn) - i(vxp))/(v(ap) - v(an))
    let vcgx = v(vcg)
    let dvx = (v(vcf) - v(vcg))*2*pi*pfreq[point]*units[band]*cunit/gunit
    let step = step + 1
  end
  let pdv[point] = v(vcf) - v(vcg)
  let pk[point] = gunit/pdv[point]
  let pipd[point] = i(vsense_pd)
  let pnorm[point] = pipd[point]*units[band]/(pk[point]*pdv[point]*pdv[point])
  let pratio[point] = pnorm[point]*cunit
  let pwc[point] = pipd[point]*kpd*11/(ciunits*cunit*pdv[point])
  let pcross[point] = pwc[point]*10/(2*pi*pfreq[point])
  let point = point + 1
end

* reset level, and the f0 it gives in each band against the band's lowest reference
let dvlo = v(vcflo) - v(vcg)
let band = 0
while band < 4
  let flo[band] = (i(vlxn) - i(vlxp))/(v(lp) - v(ln))/(2*pi*units[band]*cunit*flow[band])
  let band = band + 1
end
let idd = -i(vsup)
let vcgx = v(vcg)

* vcg impedance at the mrc gates of today and with the slave low-pass returned to vcg
let vcfx = v(vcf)
alterparam vcfv = $&vcfx
alterparam b0 = 0
alterparam b1 = 1
alterparam zac = 1
alterparam lac = 0
alterparam cgate = 58p
reset
ac lin 1 2k 2k
let zsmall = mag(v(vcg))
alterparam cgate = 272p
reset
ac lin 1 2k 2k
let zlarge = mag(v(vcg))

* buffer loop gain into 50 and 300 pF
alterparam zac = 0
alterparam lac = 1
alterparam cload = 50p
reset
ac dec 40 10 10meg
let tm = mag(v(loop_out)/v(loop_inn))
let tp = cph(-v(loop_out)/v(loop_inn))
let tdc = db(tm[0])
meas ac fc_small when tm=1 fall=1
meas ac ph_small find tp at=fc_small
let fcsmall = fc_small
let pmsmall = 180 + 180/pi*ph_small
alterparam cload = 300p
reset
ac dec 40 10 10meg
let tm = mag(v(loop_out)/v(loop_inn))
let tp = cph(-v(loop_out)/v(loop_inn))
meas ac fc_large when tm=1 fall=1
meas ac ph_large find tp at=fc_large
let fclarge = fc_large
let pmlarge = 180 + 180/pi*ph_large

* reset level loop, step response when the kick ends
alterparam cgate = 58p
reset
tran 0.2u 200u
meas tran lo_base find v(vcflo) at=195u
meas tran lo_low min v(vcflo) from=50u to=120u
meas tran lo_high max v(vcflo) from=53u to=195u
let lodip = (lo_base - lo_low)*1e3
let loover = 100*(lo_high - lo_base)/(lo_base - lo_low)

* figures
let x = cunit*1e12
echo "cunit_pf = $&x"
let x = pk[5]*1e6
echo "k_us_v = $&x"
let x = pdv[0]
echo "dv_1k = $&x"
let x = pdv[5]
echo "dv_2k = $&x"
let x = pdv[8]
echo "dv_3k = $&x"
let x = pipd[0]*1e9
echo "ipd_1k_na = $&x"
let x = pipd[5]*1e9
echo "ipd_2k_na = $&x"
let x = pipd[8]*1e9
echo "ipd_3k_na = $&x"
let x = pratio[5]*1e12
echo "ipd_ratio_2k_pf_v = $&x"
let x = pnorm[0]
echo "ipd_norm_1k = $&x"
let x = pnorm[5]
echo "ipd_norm_2k = $&x"
let x = pnorm[8]
echo "ipd_norm_3k = $&x"
let x = vecmax(pnorm)/vecmin(pnorm)
echo "ipd_norm_spread = $&x"
let x = 1e3/pwc[5]
echo "loop_tau_2k_ms = $&x"
let x = pcross[0]
echo "crossover_1k = $&x"
let x = pcross[5]
echo "crossover_2k = $&x"
let x = pcross[8]
echo "crossover_3k = $&x"
let x = vecmax(pcross)
echo "crossover_max = $&x"
echo "vcg = $&vcgx"
let x = dvlo*1e3
echo "dvlo_mv = $&x"
let band = 0
while band < 4
  let x = flo[band]
  echo "release_b$&band = $&x"
  let band = band + 1
end
let x = vecmin(flo)
echo "release_min = $&x"
let x = vecmax(flo)
echo "release_max = $&x"
echo "zout_2k_58p = $&zsmall"
echo "zout_2k_272p = $&zlarge"
echo "pm_50p = $&pmsmall"
echo "pm_300p = $&pmlarge"
let x = fcsmall*1e-3
echo "fc_50p_khz = $&x"
let x = fclarge*1e-3
echo "fc_300p_khz = $&x"
echo "loop_dc_db = $&tdc"
echo "lo_step_mv = $&lodip"
echo "lo_overshoot_pct = $&loover"
let x = idd*1e6
echo "idd_ua = $&x"
.endc
.end
