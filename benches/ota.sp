ota block bench: open-loop gain, loop margins, noise and supply current

.include ../cells/ota.spice

.param vdd=1.8
.param vcm=0.4 vic=0.4

* open loop, operating point held by the inductors
vsupply1 supply1 0 {vdd}
rsupply1 supply1 vdd1 1
ibias1 vdd1 ibias1 1u
vcm1 cmsource1 0 {vcm}
rcm1 cmsource1 vcm1 1k
vinput incm 0 {vic}
vdiff diff 0 dc 0 ac 1
einp sourcep incm diff 0 0.5
einn sourcen incm diff 0 -0.5
rinp sourcep couplep 100
rinn sourcen couplen 100
ccouplep couplep inp1 1
ccouplen couplen inn1 1
vshiftp holdp outp1 {vic-vcm}
vshiftn holdn outn1 {vic-vcm}
lholdp holdp inn1 1e12
lholdn holdn inp1 1e12
x1 inp1 inn1 outp1 outn1 vcm1 ibias1 vdd1 0 ota
cloadp1 outp1 0 8p
cloadn1 outn1 0 8p
rloadp1 outp1 vcm1 1meg
rloadn1 outn1 vcm1 1meg

* unity feedback with a probe in each feedback path
vsupply2 supply2 0 {vdd}
rsupply2 supply2 vdd2 1
ibias2 vdd2 ibias2 1u
vcm2 cmsource2 0 {vcm} ac 0
rcm2 cmsource2 vcm2 1k
x2 inp2 inn2 outp2 outn2 vcm2 ibias2 vdd2 0 ota
cloadp2 outp2 0 8p
cloadn2 outn2 0 8p
vprobep inn2 outp2 dc {vic-vcm} ac 0
vproben inp2 outn2 dc {vic-vcm} ac 0 180
iprobep 0 outp2 dc 0 ac 0
iproben 0 outn2 dc 0 ac 0 180
cinp2 inp2 0 5p
cinn2 inn2 0 5p

* Newton needs a start near the operating point. Without it gmin stepping
* can fail and the transient fallback returns a point that has not settled.
.nodeset v(outp1)={vcm} v(outn1)={vcm} v(x1.firstp)=0.7 v(x1.firstn)=0.7 v(x1.tail)={vic+0.4}
+ v(x1.foldp)=0.45 v(x1.foldn)=0.45 v(x1.pbias)={vdd-0.55} v(ibias1)=0.9
+ v(x1.ncascode)=0.9 v(x1.pcascode)={vdd-0.75}
.nodeset v(outp2)={vcm} v(outn2)={vcm} v(x2.firstp)=0.7 v(x2.firstn)=0.7 v(x2.tail)={vic+0.4}
+ v(x2.foldp)=0.45 v(x2.foldn)=0.45 v(x2.pbias)={vdd-0.55} v(ibias2)=0.9
+ v(x2.ncascode)=0.9 v(x2.pcascode)={vdd-0.75}

.control
op
let idd_ua = -i(vsupply1)*1e6
let offset_mv = (v(outp2)-v(outn2))*1e3
let cm_error_mv = ((v(outp2)+v(outn2))/2 - v(vcm2))*1e3
print idd_ua offset_mv cm_error_mv

* open-loop gain
ac dec 20 0.01 100meg
let gain_db = db((v(outp1)-v(outn1))/(v(inp1)-v(inn1)))
let gain_db_3k = -999
let gain_db_dc = -999
meas ac gain_db_3k find gain_db at=3k
meas ac gain_db_dc find gain_db at=0.01
print gain_db_3k gain_db_dc

* differential loop, voltage then current injection (Middlebrook)
alter vdiff acmag=0
alter vprobep acmag=1
alter vproben acmag=1
ac dec 20 1 100meg
let tvoltage = -v(outp2)/v(inn2)
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
ac dec 20 1 100meg
let iload = -i(vprobep)
let tcurrent = (1 - iload)/iload
let tvoltage = ac2.tvoltage
let tloop = (tvoltage*tcurrent - 1)/(tvoltage + tcurrent + 2)
let tloop_db = db(tloop)
let tloop_deg = 180/pi*cph(tloop)
let dm_cross = -1
let dm_phase = -999
meas ac dm_cross when tloop_db=0
meas ac dm_phase find tloop_deg at=dm_cross
let ugf_mhz = dm_cross/1e6
let pm_deg = 180 + dm_phase
print ugf_mhz pm_deg

* The common-mode sense sits inside the cell, so that loop is taken from the
* vcm response H with T = H/(1 - H). A break at the sense gates of a test
* copy agreed within 0.2 deg at the crossover.
alter iprobep acmag=0
alter iproben acmag=0
alter vcm2 acmag=1
ac dec 20 1 100meg
let cmresponse = (v(outp2)+v(outn2))/2/v(vcm2)
let tcm = cmresponse/(1 - cmresponse)
let tcm_db = db(tcm)
let tcm_deg = 180/pi*cph(tcm)
let cm_cross = -1
let cm_phase = -999
meas ac cm_cross when tcm_db=0
meas ac cm_phase find tcm_deg at=cm_cross
let cm_pm_deg = 180 + cm_phase
print cm_pm_deg

* input-referred noise density
alter vcm2 acmag=0
alter vdiff acmag=1
noise v(outp1,outn1) vdiff lin 1 1k 1k
let vn_1k_nv = inoise_spectrum*1e9
print vn_1k_nv
noise v(outp1,outn1) vdiff lin 1 10k 10k
let vn_10k_nv = inoise_spectrum*1e9
print vn_10k_nv
.endc
.end
