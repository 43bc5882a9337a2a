.subckt bias vcf band0 band1 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ipd vcm vcg vcflo vcfhi vci vgh vdh vdd vss

* threshold reference
* xm1 sets 0.60 V across xr1 at 1.0 uA, so the level string lands on its taps
xm1 fb rtop vss vss sky130_fd_pr__nfet_01v8_lvt w=1.17 l=4 nf=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
* wide follower in weak inversion keeps fb below 1.25 V, so xp1 still saturates at 1.62 V
xm2 pgate fb rtop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1a rtop r1 vss sky130_fd_pr__res_high_po_0p35 l=100
xr1b r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=100
xr1c r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=100
xr1d r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=100
xr1e r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=100
xr1f r5 vss vss sky130_fd_pr__res_high_po_0p35 l=100
* 64 um2 a mirror device for about 2 % between outputs
* The diode has no cascode. With one, the operating point at ss and 70 C could settle
* with the cascode starving this branch, a false solution that ac and noise runs would use.
xp2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1 fb pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* regular-threshold pull-up of 0.08 to 0.22 uA, overruled by xsu5 once rtop is up
xsu1 kick1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu2 kick2 vss kick1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu3 kick3 vss kick2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu4 kick vss kick3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu5 kick rtop vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The pull on pgate is limited to a few uA by two long devices in series. An
* unlimited pull dragged pgate below rtop during a slow ramp and held xm2 off.
xsu6 pgate kick kick4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu7 kick4 kick vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode gate
* narrow diode at 0.5 uA, leaving about 0.3 V across each mirror device
xpcb pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncb pcas rtop vss vss sky130_fd_pr__nfet_01v8_lvt w=1.17 l=8 nf=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92

* current outputs, 1 uA each
* short wide cascodes leave the pin free up to 1.3 V at 1.62 V
xpo0 o0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc0 ib0 pcas o0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo1 o1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc1 ib1 pcas o1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo2 o2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc2 ib2 pcas o2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo3 o3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc3 ib3 pcas o3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo4 o4 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc4 ib4 pcas o4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo5 o5 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc5 ib5 pcas o5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo6 o6 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc6 ib6 pcas o6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo7 o7 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc7 ib7 pcas o7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo8 o8 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc8 ib8 pcas o8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo9 o9 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc9 ib9 pcas o9 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo10 o10 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc10 ib10 pcas o10 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo11 o11 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc11 ib11 pcas o11 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* level string, 50 mV a unit at 0.5 uA
* Half currents keep w=8 and double l. Narrower lvt pfets copy about 8 % high.
xps spos pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsc gh_ref pcas spos vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs16 gh_ref s15 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs15 s15 s14 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs14 s14 s13 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs13 s13 vci vss sky130_fd_pr__res_high_po_0p35 l=100
xrs12 vci dh_ref vss sky130_fd_pr__res_high_po_0p35 l=100
xrs11 dh_ref s10 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs10 s10 s9 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs9 s9 cm_ref vss sky130_fd_pr__res_high_po_0p35 l=100
xrs8 cm_ref s7 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs7 s7 s6 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs6 s6 s5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs5 s5 s4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs4 s4 s3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs3 s3 s2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs2 s2 s1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs1 s1 vss vss sky130_fd_pr__res_high_po_0p35 l=100
xcci vci vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vcm buffer
* pmos pair and nmos mirror sized for an offset sigma near 3 mV
xvt cm_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xva cm_diode vcm cm_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvb cm_stage cm_ref cm_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvd cm_diode cm_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xve cm_stage cm_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* shunt output at the mirror's current density, with 3 uA from xvp
xvo vcm cm_stage vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xvp vcm pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 9 pF Miller capacitor and its zero resistor keep the loop stable into 0 to 100 pF
xrvz vcm cm_zero vss sky130_fd_pr__res_high_po_0p35 l=100
xcv cm_zero cm_stage sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5 mult=5

* vgh follower
* nmos pair because a pmos pair runs out of headroom at 0.8 V and 1.62 V
xgt gh_tail rtop vss vss sky130_fd_pr__nfet_01v8_lvt w=1.17 l=4 nf=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
xga gh_diode gh_ref gh_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgb vgh vgh gh_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd gh_diode gh_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xge vgh gh_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* local charge for the output stage's edges
xcgh vgh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2

* vdh follower
xdt dh_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xda dh_diode dh_ref dh_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb vdh vdh dh_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdd dh_diode dh_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xde vdh dh_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcdh vdh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2

* vcfhi, 0.2 V under vdd
xrh1 vdd hi1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrh2 hi1 hi2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrh3 hi2 hi3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrh4 hi3 vcfhi vss sky130_fd_pr__res_high_po_0p35 l=100
* two copies of xm1 in series for 0.5 uA, since a single l=8 device copies 8 % high
xht1 vcfhi rtop hi4 vss sky130_fd_pr__nfet_01v8_lvt w=1.17 l=4 nf=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
xht2 hi4 rtop vss vss sky130_fd_pr__nfet_01v8_lvt w=1.17 l=4 nf=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
xchi vcfhi vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* threshold replica for vcg
* 0.12 V over the triode threshold of the mrc devices at 0.5 uA
xrp vcg_ref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrd vcg_ref vcg_ref vcm vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=18 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18

* vcg buffer
xvcgbuf vcg_ref vcg vcg rtop vdd vss vcg_buffer

* reset level
* Stacks c (gate vcflo) and d (gate vcg) see the same drain and source, and c carries the 62 nA of
* xlr1 to xlr4 more than d, so K*(vcflo - vcg) is that current over lo_c - vcm whatever K is.
xlt lo_casc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* diode at the cascodes' current density, above 59 mV from 0.5 uA in xlrr
xlq lo_casc lo_casc lo_ref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6 mult=6
xlrr lo_ref vcm vss sky130_fd_pr__res_high_po_0p35 l=118
* equal currents in xlq1 and xlq2, so lo_c and lo_d sit at one level
xlp2 lo_mirror lo_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp1 lo_error lo_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlq2 lo_mirror lo_casc lo_d vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlq1 lo_error lo_casc lo_c vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 62 nA from four w=4 l=16 in series, because a narrow copy moved 8 % against the mirror over the corners
xlr1 lo_c pgate lo_r1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlr2 lo_r1 pgate lo_r2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlr3 lo_r2 pgate lo_r3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlr4 lo_r3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc1 lo_c vcflo c1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlc2 c1 vcflo c2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlc3 c2 vcflo c3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlc4 c3 vcflo c4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlc5 c4 vcflo vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xld1 lo_d vcg d1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xld2 d1 vcg d2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xld3 d2 vcg d3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xld4 d3 vcg d4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xld5 d4 vcg vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset level follower
* lo_error falls when stack c draws too much, and the pmos follower takes vcflo down with it
* Its well is at its source and it is wide, so lo_error stays 0.3 V over lo_c and xlq1 saturates.
xlf vss lo_error vcflo vcflo sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlap vcflo pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dominant pole, with stack c's 0.5 uS from vcflo
xlac lo_error vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclo vcflo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tuning voltage copy
* a follower of vcf drives a divider to vcg, and its output device's current (vcf - vcg)/1 MOhm is copied
xft vi_tail rtop vi_t1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xft2 vi_t1 rtop vi_t2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xft3 vi_t2 rtop vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfa vi_diode vcf_copy vi_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb vi_amp vcf vi_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfd vi_diode vi_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfe vi_amp vi_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfo vcf_copy vi_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfc vcf_copy vi_amp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xfr2 vcf_copy pd_shift vss sky130_fd_pr__res_high_po_0p35 l=720
xfr1 pd_shift vcg vss sky130_fd_pr__res_high_po_0p35 l=280

* tuned-conductance replica for ipd
* Stack a (gate vcf) sinks from pd_node and stack b (gate vcg plus 0.28 of vcf - vcg) feeds it. Both
* see 0.3*(vcf - vcg) from drain to source, set by the copied divider current in xrd1 and xrd2, so the
* net current is about 0.27*K*(vcf - vcg)^2 and ipd follows K*(vcf - vcg)^2 over the band capacitance.
xip pd_top vi_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xrd2 pd_top pd_ref vss sky130_fd_pr__res_high_po_0p35 l=150
xrd1 pd_ref vcm vss sky130_fd_pr__res_high_po_0p35 l=150
xa1 pd_node vcf a1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xa2 a1 vcf a2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xa3 a2 vcf a3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xa4 a3 vcf a4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xa5 a4 vcf vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb1 pd_top pd_shift b1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb2 b1 pd_shift b2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb3 b2 pd_shift b3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb4 b3 pd_shift b4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb5 b4 pd_shift pd_node vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* drain regulation
* One mV of offset here moves ipd by about 3 %, hence the 256 um2 pair.
xit pd_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xia pd_diode pd_ref pd_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xib pd_amp pd_node pd_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xic pd_diode pd_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xie pd_amp pd_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole of the loop, with the 30 nA tail
xci pd_amp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2
* The amplifier cannot reach the gate level of the nA array, so xig and xih shift it.
* xih runs near 0.15 uA so that the 27 pF of array gates adds no slow pole.
xig pd_gate pd_amp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xih pd_gate pd_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* band scaling
* units of w=2 l=16 against one output unit: 44 (code 3), 56 (code 2), 75 (code 1), 100 (code 0),
* the band capacitances of 56, 72, 96 and 128 mim units
xd0 pd_node pd_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=88 l=16 nf=44 ad=25.52 as=25.52 pd=201.2 ps=201.2
xd1 q1 pd_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=16 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96
xd2 q2 pd_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=62 l=16 nf=31 ad=17.98 as=17.98 pd=141.96 ps=141.96
xd3 q3 pd_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=16 nf=13 ad=7.54 as=7.54 pd=59.54 ps=59.54
* regular-threshold switches, because lvt switches leaked enough at ff and 70 C to flatten the band steps
xs1 pd_node band0 q1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 pd_node band1 q2 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 q4 band0 q3 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 pd_node band1 q4 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo ipd pd_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias

.subckt vcg_buffer inp inn out rtop vdd vss

* input stage, 0.1 uA tail
* nmos pair, because vcg sits near 1.1 V at 1.62 V
xt1 tail rtop t1 vss sky130_fd_pr__nfet_01v8_lvt w=1.17 l=20 nf=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
xt2 t1 rtop vss vss sky130_fd_pr__nfet_01v8_lvt w=1.17 l=20 nf=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
xa diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb stage inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe stage diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, 4 uA
* xo is wide for gm at 4 uA, which sets the second pole and the output impedance
xo out stage vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs out rtop vss vss sky130_fd_pr__nfet_01v8_lvt w=1.17 l=4 nf=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92 m=4 mult=4

* miller compensation
* The load's own pole, gm(xo)/C_L at up to 300 pF, is the second pole, so the crossover is set
* near 20 kHz and the zero resistor puts the zero in the left half plane.
xrz out zero vss sky130_fd_pr__res_high_po_0p35 l=20
xc zero stage sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5 mult=5
.ends vcg_buffer
