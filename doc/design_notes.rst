Design notes
============

Each entry records a design failure met while building the channel, its cause and the fix.
Figures come from ngspice runs on the schematic at tt unless a corner is named.

MIM capacitors and multipliers
------------------------------

The kit's ``cap_mim_m3_1`` takes ``mult`` only to scale its mismatch, so ``mult`` alone leaves the
capacitance of one unit. A group of identical units is one instance with ``m=N mult=N``, which
gives N times the capacitance with the group's own mismatch (core bench, tt: 130.9 pF for 72
units of 30 x 30 um). ``tools/gen_arrays.py`` writes the arrays that way. Units that must mismatch
each other, such as the master's and the slave's, stay separate instances.

Narrow shifter MRC
------------------

The shifter's MRC must have a quarter of the unit's conductance. A device of a quarter of the
width gave 0.224 of it at W = 0.55 um (the unit was then 2.2 um wide), from the narrow-width
effect. The shifter's width was set from the measured conductance ratio (an effective width
loss of 0.073 um) so that its time constant tracks R1*C.

Noise with the first capacitor size
-----------------------------------

With 95 pF a side in the 2 kHz band and ideal op-amps, the slave's output noise from 100 Hz to
20 kHz was 116 uVrms at 27 C, before any op-amp noise, against a limit of 120 uVrms at 70 C.
The G stage gave 43 % of it, because its gain g = R_B/R1 was 0.74 and its noise is weighted by
about 5/g. R_B and R2 were narrowed so that g is near 1.2 at the same VCQ/VCB, and the capacitors
grew to 131 pF a side (72 units of 30 x 30 um), with the MRC unit widened to 3 um so that vcf - vcg
stays near 0.19 V at 2 kHz. The MRCs and sum resistors then gave 91 uVrms.

Linearity against headroom and noise
------------------------------------

With the vcg devices at an overdrive (Vov_lo) of 0.12 V, the slave gave -35 dBc of THD at 200 mV
peak differential and 1 kHz even with ideal op-amps; the third harmonic dominates. Stage A's
outputs swing 141 mV a side, so the vcg devices leave triode at the signal peaks. Raising Vov_lo
to 0.17 V gave -40 dBc and 0.24 V gave -48 dBc. Each step raises F = 1 + 2*Vov_lo/dV, and with it
the noise, and lifts vcg, which costs tuning range at ss, 1.62 V, where vcf can reach only
vdd - 0.2 V. Moving the MRC bodies from vss to vcm made it worse (-32 dBc at the same overdrive).
The first cut sets Vov_lo to 0.15 V and leaves the THD row open.

Level plan
----------

Every frequency MRC sees, at each terminal, the sum of its devices' channel conductances, F*G with
F = 1 + 2*Vov_lo/dV. Vov_lo is the overdrive of the vcg devices at vcm and dV = V(vcfs) - V(vcg).
Vov_lo must be large enough that the vcg devices stay in triode at the peak of every MRC terminal,
and small enough that F, which multiplies the MRC noise, the op-amps' noise gain and their load,
stays low where dV is least (ff_cold, bottom of a band). The tables below set those levels for
the rebuild. They compare the present circuit with a proposed point built in scratch copies of
the cells.

The proposed point differs from the present circuit as follows.

============================== ======================================= =========================================
item                           present                                 proposed (scratch copy)
============================== ======================================= =========================================
vcm                            0.40 V (level string tap ``cm_ref``)    0.30 V (tap ``s6``)
vcg                            replica diode, Vov_lo about 0.12 V      same diode with 200 kOhm (``l=200``) in
                                                                       series, Vov_lo 0.23 to 0.25 V
stage A scale                  outputs 141 mV a side                   R1, R3i and C_A times 1.414, stage S
                                                                       resistor from A at ``l=325``, 100 mV a side
capacitance a side, band 2     131 pF (72 units)                       240 pF (132 units), stage A 339 pF
frequency MRC width            3 um                                    5.43 um, R1 and R3i 7.65 um
Q units (R2, R_B)              0.42 um                                 0.71 um
output stage driver            W/L = 1/1, drive=4 (8 uA a side)        W/L = 4/1, drive=4 (8 uA a side)
op-amp input pair              100/1.5 um (150 um2)                    200/1.5 um (300 um2)
band plan and fine range       four bands of 1.32:1                    unchanged
============================== ======================================= =========================================

Figures come from ``make levels``, which runs the ``levels`` bench (``benches/levels.sp``) and the
``noise`` bench at every corner. The ``levels`` bench holds the slave's control through 100 Ohm
and 10 nF. It searches dV for the peak at each band's lowest and highest reference, reads F from
a probe as wide as R1 at the slave's gates (terminal conductance over differential conductance,
small signal at 300 Hz), and takes Vov_lo = (F - 1)*dV/2 at the bottom of band 0. The triode
margin is the overdrive of the vcg devices at the largest terminal level above vcm, from probes
lifted 0 to 200 mV. THD is taken over the last four periods of a 12 ms transient at 1 kHz in
band 0, with 200 mV peak differential at the slave output. The output-stage current is the
drain current of stage A's driver. Every figure is a schematic figure, at VCQ = VCB = 0.25 V.

Present point
~~~~~~~~~~~~~

Measured on the circuit as it stands (``levels`` and ``noise`` benches, schematic). The ss_cold,
ss_hot and ff_cold columns of the ``levels`` bench come from an earlier form of the deck that
measured F with a 10 mV dc drive. At tt that form read F 2.7 % and Vov_lo 5 % below the final
deck (2.47 against 2.54, 0.119 against 0.125 V), with every other row the same. The vcf entry
gives the ceiling VDD - 0.2 V in parentheses.

=========================================== ====== ================ ================ ================ ================ =================
quantity                                    bench  tt               ss_cold          ss_hot           ff_cold          ff_hot
=========================================== ====== ================ ================ ================ ================ =================
vcm (V)                                     levels 0.400            0.420            0.401            0.397            0.378
vcg (V)                                     levels 1.045            1.095            1.041            1.041            0.987
Vov_lo (V)                                  levels 0.124            0.108            0.126            0.117            0.141
dV, band 0 bottom to top (mV)               levels 162 to 213       160 to 211       233 to 309       119 to 156       174 to 230
dV, band 1 bottom to top (mV)               levels 160 to 213       159 to 210       231 to 309       117 to 156       172 to 229
dV, band 2 bottom to top (mV)               levels 159 to 208       158 to 206       230 to 302       117 to 153       171 to 224
dV, band 3 bottom to top (mV)               levels 162 to 214       161 to 211       234 to 310       119 to 156       174 to 230
F, band bottoms (largest)                   levels 2.56             2.37             2.10             3.00             2.65
F, band tops (least)                        levels 2.17             2.02             1.82             2.49             2.23
vcf at the top of band 3 (V)                levels 1.258 (1.60)     1.306 (1.42)     1.352 (1.42)     1.197 (1.78)     1.218 (1.78)
swing a side: A, B, S, G (mV)               levels 139, 97, 99, 106 132, 91, 94, 113 138, 96, 99, 178 142, 99, 101, 71 142, 99, 101, 104
largest terminal peak above vcm (mV)        levels 133              143              198              114              127
triode margin at that peak (V)              levels 0.017            0.009            0.004            0.023            0.028
stage A output stage: bias, peak swing (uA) levels 8.1, 2.2         7.7, 2.0         7.0, 1.9         9.3, 2.7         8.5, 2.3
stage A gm2, F*G of R1 (uS)                 levels 103, 4.2         104, 4.4         85, 4.0          123, 4.2         100, 3.8
gm2 / F*G                                   levels 24.6             23.5             21.5             29.0             26.3
THD, HD3 at 1 kHz (dBc)                     levels -35.1, -35.1     -33.1, -33.1     -34.9, -35.0     -36.1, -36.1     -37.2, -37.2
dV at 2 kHz (mV)                            noise  182              181              264              134              196
noise (uVrms)                               noise  124.7            108.5            111.2            147.7            140.9
noise power: MRC, sum R, op-amps (%)        noise  52, 7, 41        48, 10, 42       48, 12, 39       53, 4, 43        57, 6, 38
=========================================== ====== ================ ================ ================ ================ =================

Power at tt is 412 uW (operating point of the whole channel with rst held, schematic).

Proposed point
~~~~~~~~~~~~~~

Measured on scratch copies of ``bias``, ``ota``, ``core`` and ``shifter`` with the changes
above (``levels`` bench with ``--at probe_w=7.648``, and ``noise``, schematic). The F*G row is
that of the 7.65 um R1. At
ss_cold the noise bench's peak search found no phase crossing from its starting dV on this point
and gave no figure. The Q that the noise bench reports is 4.84 at tt, 4.68 at ss_hot, 4.93 at
ff_cold and 3.04 at ff_hot.

=========================================== ====== =============== =============== =============== ================= ==============
quantity                                    bench  tt              ss_cold         ss_hot          ff_cold           ff_hot
=========================================== ====== =============== =============== =============== ================= ==============
vcm (V)                                     levels 0.300           0.315           0.301           0.297             0.284
vcg (V)                                     levels 1.028           1.078           1.024           1.025             0.971
Vov_lo (V)                                  levels 0.235           0.228           0.249           0.229             0.251
dV, band 0 bottom to top (mV)               levels 157 to 208      152 to 201      226 to 302      116 to 154        174 to 232
dV, band 1 bottom to top (mV)               levels 155 to 208      150 to 200      223 to 302      115 to 153        172 to 232
dV, band 2 bottom to top (mV)               levels 155 to 203      149 to 196      223 to 295      114 to 150        172 to 227
dV, band 3 bottom to top (mV)               levels 158 to 209      152 to 202      227 to 304      116 to 154        176 to 235
F, band bottoms (largest)                   levels 4.04            4.05            3.23            5.00              3.92
F, band tops (least)                        levels 3.26            3.27            2.66            3.98              3.15
vcf at the top of band 3 (V)                levels 1.238 (1.60)    1.280 (1.42)    1.328 (1.42)    1.179 (1.78)      1.207 (1.78)
swing a side: A, B, S, G (mV)               levels 99, 99, 99, 112 97, 96, 97, 112 95, 96, 95, 160 100, 100, 100, 80 89, 88, 85, 95
largest terminal peak above vcm (mV)        levels 98              113             170             68                76
triode margin at that peak (V)              levels 0.117           0.093           0.053           0.147             0.155
stage A output stage: bias, peak swing (uA) levels 8.1, 4.3        7.7, 4.3        7.0, 3.5        9.4, 5.2          8.5, 3.6
stage A gm2, F*G of R1 (uS)                 levels 155, 16.4       157, 18.5       126, 14.9       186, 17.8         149, 14.2
gm2 / F*G                                   levels 9.4             8.5             8.4             10.5              10.4
THD, HD3 at 1 kHz (dBc)                     levels -46.7, -46.8    -39.9, -41.0    -42.0, -42.5    -47.9, -47.9      -39.1, -39.3
dV at 2 kHz (mV)                            noise  178             no figure       257             131               198
noise (uVrms)                               noise  140.1           no figure       120.0           168.2             146.1
noise power: MRC, sum R, op-amps (%)        noise  37, 7, 57       no figure       35, 11, 53      37, 4, 60         25, 4, 71
=========================================== ====== =============== =============== =============== ================= ==============

Power at tt is 413 uW (operating point of the whole channel with rst held, schematic).

What the tables decide
~~~~~~~~~~~~~~~~~~~~~~

No point meets every row at every corner. The present circuit misses the THD limit at every
corner (-33.1 dBc at ss_cold) and the noise limit at tt, ff_cold and ff_hot (147.7 uVrms at
ff_cold). The proposed point reaches -47.9 dBc at ff_cold and -46.7 dBc at tt, but not -45 dBc at
ss_cold (-39.9), ss_hot (-42.0) or ff_hot (-39.1), and its noise is worse than today at every
corner measured (168.2 uVrms at ff_cold). Power stays at 413 uW.

The noise grew because the op-amps' noise gain follows F. Each virtual ground sees the
terminal conductances F*G of its input and feedback MRCs, so an op-amp's noise power at the output
goes as F squared, while the MRCs' own noise goes as F/C. Two runs of the proposed point at
ff_cold fit this within 5 % (band 2 at dV = 131 mV, F = 4.49, 168.2 uVrms, and band 1 at
dV = 176 mV, F = 3.60, 135.2 uVrms, both with the slave at 2 kHz):

    op-amp noise power = 845 uV2 * F^2, MRC and sum-resistor noise power = 343000 uV2 * F / N

where N is the number of 1.82 pF units in stage B's capacitor (132 for 240 pF). Capacitance
alone therefore cannot hold the noise once F doubles, and the op-amps' share rose from 43 % to
60 % at ff_cold. Scaling stage A down also raised op-amp A's contribution relative to the signal.

The tables decide the following.

================================ ============================================================
item                             decision
================================ ============================================================
vcm                              0.30 V, with the op-amp's fold nodes lowered by about 0.1 V.
                                 At 0.30 V the vcm buffer gives 0.284 V at ff_hot, where the
                                 op-amp tail sits at 0.479 V and the input pair's drains at
                                 0.416 V (63 mV across the pair), so the op-amps lose gain and
                                 Q falls to 3.0. With vcm at 0.40 V and the rest of the
                                 proposed point, Q at ff_hot is 4.51. A higher vcm costs fine
                                 range instead, because every 50 mV lifts vcg and lowers the
                                 dV ceiling at ss_cold by as much. The sink stacks need a
                                 headroom check at the lower fold level.
Vov_lo                           0.23 V at the worst corner, from the present replica with
                                 200 kOhm (0.5 uA) in series: 0.228 to 0.251 V measured, that is
                                 vcg about 0.73 V above vcm at tt.
stage A                          scaled to 100 mV a side (R1, R3i and C_A times 1.414). It moves
                                 the largest terminal to stage G.
stage G                          R2 and R_B widened together by 1.6 (Q unchanged, predicted),
                                 because g = R_B/R_A follows K*dV/VCB and stage G swings 160 mV
                                 a side at ss_hot (triode margin 0.053 V) against 80 mV at
                                 ff_cold.
capacitance a side               320 pF (176 units) where the slave sits at 2 kHz at ff_cold,
                                 with band selection and the op-amp noise halved (98 uVrms
                                 predicted). Without the op-amp change, 360 pF gives 113 uVrms.
                                 The present band plan at 240 pF already needs about 2 mm2 of
                                 MIM for both biquads, against 0.92 mm2 today.
output stage                     driver W/L = 4/1 at drive=4 gives gm2 = 8.4 to 10.5 times F*G;
                                 drive=5 (10 uA a side) in stages A, B and G for at least 10 at
                                 ss_hot. Stage A's driver swings 3.5 to 5.2 uA around 7.0 to
                                 9.4 uA and stays in class A.
op-amp input pair                300 um2 (200/1.5 um), kept: pair flicker is still the largest
                                 op-amp part. The op-amp noise power must halve again at a given
                                 F (longer sinks and a larger pair, since doubling the slave's
                                 tail and sink currents would add about 72 uW).
fine range                       2.65:1 measured (310 mV at the top of band 3, ss_hot, to
                                 117 mV at the bottom of band 2, ff_cold). It sets F = 5.0 at
                                 ff_cold, and it is the change that closes the noise row.
================================ ============================================================

The change that would close the noise row is automatic band selection. If a coarse loop picks
the band from dV, the fine range needs to cover one band step with margin (about 1.5:1) rather
than process, temperature and a band step. The top of the fine range is bounded by the vcf
ceiling at ss_cold (1.42 V - 1.078 V = 0.342 V), so dV would run from 0.228 to 0.342 V and F
would not exceed 3.0. The bands must then span the 1.96:1 corner spread of K/C times the 3:1
reference range, about 5.9:1. Steps of 1.32:1 with the 1.5:1 fine range on the last one need six
bands (three control bits). This is a change of the architecture and needs the design review.

================================================ ============ ========== =================
point at ff_cold, slave at 2 kHz                 F            noise      basis
================================================ ============ ========== =================
proposed, band 2 (as built)                      4.49         168.2      noise, measured
proposed, band 1 (dV = 176 mV)                   3.60         135.2      noise, measured
proposed with today's MRC widths (dV = 239 mV)   2.92         114.7      noise, measured
band selection, 240 pF                           3.0          124        fit above
band selection, 360 pF                           3.0          113        fit above
band selection, 240 pF, op-amp noise halved      3.0          108        fit above
band selection, 320 pF, op-amp noise halved      3.0          98         fit above
================================================ ============ ========== =================

Noise is in uVrms, schematic, ff_cold. The band-selection rows are predictions, not runs. The
copy with today's MRC widths puts dV at ff_cold where band selection would, but its dV would pass
the vcf ceiling at ss, so it stands for ff_cold alone. Its Q fell to 4.50, and at Q = 5 its noise
would be about 121 uVrms, in line with the fit.

THD at ss_cold is set by the op-amps rather than the triode margin. A further copy with Vov_lo
raised to 0.284 V (300 kOhm in series with the replica) kept 0.155 V of margin at ss_cold but gave
-34.2 dBc, against -39.9 dBc at 0.228 V, and its output compressed to 177 mV peak differential
at the drive that gives 200 mV in the small-signal response (gm2 = 7.3 times F*G). The THD row
therefore needs gm2 of at least 10 times F*G at ss as well as the margin, and it gains from the
lower F of band selection, which lightens the op-amps' load. The copy with today's MRC widths
shows this at ff_cold: F = 3.17 at the band bottoms, gm2 = 16 times F*G, 0.116 V of margin and
-49.7 dBc, against -47.9 dBc at F = 5.0. Its gain at f0 was 4.35 rather than 4.98, and the
cause of that Q loss was not found. THD above 1 kHz and at the band tops was not measured.

Power is predicted at 456 uW at tt with drive=5 in stages A, B and G of both biquads (413 uW
measured with drive=4, plus 2 uA a side in twelve op-amp halves at 1.8 V), under the 480 uW limit.

Ring-down fit conditioning
--------------------------

A linear-prediction fit on neighbouring samples taken at 50 points a period turned a 4e-5
interpolation error into a 0.5 % error in f0, since x[n-1] and x[n-2] are then nearly equal. The
fit now predicts from samples an eighth of a period apart, and takes them on a grid whose step is
exactly 1/rate; a grid stretched to fit the window had put a further 0.16 % into f0.

Loop polarity
-------------

The first whole-channel run drove vcf down onto its low clamp and held it there. Starting at
VCF_LO, the shifted master is about 30 deg from the reference, inside the half-period of the
multiplier's characteristic that leads to the lock at +90 deg, so only the sign was wrong. The
multiplier's gates are now crossed at the top level.

Lock point 4 % above the reference
----------------------------------

With the loop closed at tt, the slave settled 4.1 %, 4.2 % and 3.9 % above references of 1, 2 and
3 kHz. The error was the same fraction at every frequency, so it was a phase offset of about
25 deg rather than a delay. The multiplier, the limiters and the integrator, with the bias cell's
own levels and current, settle within 0.1 to 0.4 deg of quadrature in the ``pd`` bench, and a
small-signal run of master and shifter put their quadrature within 2.3 % of the reference. The
cause was the master's large-signal response: at a gain of Q it carried 150 mV peak differential,
its MRC conductance fell with amplitude, and the loop pulled the master's large-signal f0 onto
the reference while its small-signal f0, and the slave's, sat high. The master's input MRC now
has half the unit's conductance, so the master runs at a gain of Q/2; R_IN does not enter f0 or
Q. Together with the vcfs change below, the 2 kHz run at tt settled at +0.67 %.

Ripple on vcfs from the slave's own signal
------------------------------------------

dV at the slave carried 3.4 mV at twice the reference (2.0 % of dV) while the master's vcf carried
0.6 mV, so the slave low-pass made the ripple worse. The slave's tone injects current at 2f into
vcfs through the channel charge of its MRCs, which the differential drive cancels only to first
order, and vcfs was a node of tens of megohms. The ripple alone kept dV outside a 1 % band, and
it modulates the slave's f0 at 2f, which adds to the THD. The low-pass now has 196 pF of MIM on
vcfs, which cut the ripple to 0.78 % at tt. At ss_hot it was still 2.7 %. With the faster
low-pass described below it is 1.6 %: in the last 5 ms before the tone stops, dV at the slave
carries 1.7 mV at 4 kHz and a slow 1.6 mV component of a loop that is still settling, while the
master's vcf carries 27 mV peak to peak (2 mV at tt). That corner still does not settle within 1 %.

Integrator op-amp with bare outputs
-----------------------------------

As an integrator with nothing on its outputs the op-amp rang at a few MHz with about 90 mV peak to
peak on vcf. It is stable from 3 pF a side, so each output of the integrator carries 7 pF of MIM,
which no longer leaves its margin to the MRC gates that vcf happens to drive. The single-ended
integrator described below replaced that op-amp and needs no such capacitors.

PSRR bench's DC hold
--------------------

The ``psrr`` bench first held vcf through 100 MOhm paths and moved their source until dV reached
the value that puts the slave at 2 kHz. The search did not converge. With no tones the limiters
sit at their offsets, so the multiplier puts its full current of about 1 nA, of either sign, into
the hold path, and that sign flipped as vcf moved. Through 100 MOhm this stepped vcf by 0.1 to
0.2 V, and at ff_hot the slave's peak left the search window, so the run gave no figure. The hold
is now 1 MOhm with 1e9 H in series on each path, stiff at DC (1 mV for 1 nA) and open at every
frequency of the sweep, and a secant search on the peak of the response sets its source. At tt
and ff_hot the peak then lands at 1998 Hz.

On the schematic the plain corners gave near 200 dB, which only showed that a symmetric
schematic has no differential path from the supply; the extracted core gives 72.3 to 82.1 dB
(psrr, sign-off run of this revision). The row under mismatch is missed: the supply ripple
reaches the differential output at the slave's centre frequency, where the resonator's Q raises
the common-mode ripple that mismatch turns differential. The deck itself gives no figure there.
In every mismatch sample tried (four at tt) ngspice's DC operating point fails and its transient
fallback cannot settle the hold's inductors, so the hold misses 2 kHz and the deck prints no
figure. Such a sample used to run its whole search on that state for about half an hour, so the
deck now checks dV at its first operating point and stops there. Before the hold was changed,
three samples gave 39 to 66 dB at wrong operating points.

Six attempts to give the psrr deck a solved operating point under mismatch have failed so far
(psrr deck at tt, the last three on its operating point alone with seeds 1 and 3): nodesets at every net of
the solved tt point; nodesets at the limiters' gain chains, at either decided side; nodesets at
the integrator's inputs with the limiters' gain nodes; the limiters' gain nodes pulled to
vdd - 0.08 V through 100 kOhm and 1e9 H, a DC-only hold like the integrator's; 2000 iterations
with 200 gmin and source steps; and ``rshunt`` of 1e12 Ohm. The hold that solves the tune and
integrator benches is an ``.ic``, which reaches a transient's operating point and not the ``op``
and ``ac`` analyses of this deck. The difference from those benches is the live loop through
the DC hold (rst low), and the row stays open, missed, with no figure from the deck.

Slave low-pass slewed during lock
---------------------------------

The slave low-pass was a chain of short pfets biased in weak inversion by a replica. For a rise
of vcf the chain saturates at about 7 nA, so vcfs slewed up at under 40 mV/ms and lagged the
master by 40 to 50 mV through the whole lock ramp, which only ever rises from VCF_LO. At tt its
pole was 54 Hz rather than the intended 100 Hz, and a 0.3 V step up did not reach 90 % within
9 ms at any corner (block deck of the low-pass alone). The replica is now a stack of four
0.42/20 um devices and the pass chain three, with their wells at vcf, so the pass devices work
in strong inversion. The pole is 78 to 122 Hz over the corners and the same step settles to 90 %
in 3.7 to 5.9 ms. In the tune bench at 2 kHz, lock fell from 14.0 to 11.3 ms at tt and from
21.6 to 15.0 ms at ss_cold, which now settles.

Mismatch sample started far from its reset state
------------------------------------------------

At tt with a 3 kHz reference, mismatch sample 5 gave no figure in CI (ring-down growing). Its DC
operating point fails, and ngspice's transient fallback left the bias unsettled, so vcg rose
after t = 0 and vcfs started 0.87 V below it. The slave then sat with its outputs at the rail,
and the slewing low-pass needed more than the 24 ms lock window to bring vcfs back. rst now
closes a transmission gate from vcf to vcfs, and the tune bench holds rst for 1 ms, so the
channel is released from VCF_LO with vcfs beside it whatever the first operating point was. The
same sample then locked to -0.79 % with Q = 5.47 (tune, tt, 3 kHz, seed 5, before the low-pass
change).

Integrator with a single-ended output
-------------------------------------

The integrator first used the shared op-amp with 49 pF from each output to the opposite input,
and vcf was one of its outputs. Those outputs sit near vcg (about 1.05 V). With no reference tone
vcf runs to VCF_HI while the other output falls to about 0.3 V, and the op-amp's common-mode
sense, made for outputs near vcm, has no headroom there at 1.62 V. At ss_cold its common-mode loop
gain stayed under one (0.74 at 10 Hz), so the stability bench stopped there. At ss_hot the output
common mode settled at 1.382 V instead of 1.05 V, and vcf carried 6.6 mV peak to peak near lock
(3.2 mV at tt).

The integrator now has an amplifier of its own, an nfet_01v8_lvt pair with a pfet_01v8_lvt
mirror at 1 uA. Its one output is vcf, and its inputs stay at vci under the input common-mode
loop, so no common-mode sense sits on a node that swings. vcf carries the whole differential
current, so 98 pF from vcf to inn keeps the loop's time constant of about 1.8 ms at 1.6 nA. inp
returns to vss through an equal 98 pF, because the balancing sources feed both inputs alike and
only equal capacitors keep their current off vcf. Those sources can only source current, so
only sinks (the multiplier and the clamps) may reach inp. The amplifier has 93 to 97 deg of
margin in place and the input common-mode loop 87 to 88 deg at every corner, and vcf carries
2.4 to 3.1 mV peak to peak near lock (integrator bench).

The slave low-pass's 200 pF now returns to vcg instead of vss. The MRCs inject the same
even-order charge into their vcfs and vcg gates, and only vcfs - vcg tunes the slave, so tying
the two nodes together at twice the tone holds that ripple at 0.02 to 0.04 % of dV in the
integrator bench, against 0.11 % with the capacitor on vss and vcg at 200 kOhm.

Whole-channel simulation time
-----------------------------

One tune run of 28 ms took 24 CPU-minutes at tt against a budget of 4. Most steps sit at the
2.5 us step limit, yet each needed 6 to 9 Newton iterations; with the shifter, limiters and
integrator removed the same circuit needed 2.5. A longer step limit raised the iteration count
more than it cut the steps, and looser tolerances gained 10 to 15 %. The supply ramp was moved out
of the tune bench (the startup bench covers it), which saves a minute.

Parallel copies inside the op-amps and every group of MIM units are now one kit instance with
``m`` and ``mult``, and the tune bench solves with KLU. A 29 ms run then took 10.0 CPU-minutes
(145,700 iterations over 16,800 points, 8.7 a point), with the output stages at four units.

Counting iterations in 20 us slices of the tune deck at tt (1.5 to 2.0 ms) showed where they go.
Between limiter edges each point takes 2.0 iterations. A slice that holds an edge takes 400 to
1,000 iterations over 40 to 60 points, because the step collapses to a few ns several times while
the decision node regenerates and the multiplier's nanoampere nodes follow their gates. Those
slices hold three quarters of all iterations. A 3 ms window of the same deck compared fixes:

.. list-table::
   :header-rows: 1

   * - Change
     - Iterations
     - Points
   * - none
     - 14,020
     - 1,680
   * - gear integration
     - 18,010
     - 2,097
   * - 40 iterations before a step is cut (itl4)
     - 14,020
     - 1,680
   * - 200 fF on each limiter's rail and inverter nodes
     - 13,440
     - 1,742
   * - 18 fF on the multiplier's tail, sp and sn
     - 8,810
     - 1,472
   * - both of the above
     - 7,306
     - 1,477
   * - limiter nodes and 72 fF on the multiplier's tail alone
     - 8,574
     - 1,542
   * - limiter nodes and 290 fF on the multiplier's tail alone
     - 7,434
     - 1,470

Capacitance on sp and sn is not usable. Each node floats up by about 0.17 V when its pair device
turns off and is recharged through the quad device that is on, and at quadrature both sh edges
take that charge from the same output. The ``pd`` bench at tt gave a phase error of 1.43 deg
(f0 offset 0.23 %) with it, against 0.065 deg with the tail capacitor alone, which only smooths
a common-mode dip. The design keeps the limiter nodes and 290 fF on the tail.

With those capacitors, the new bias cell and the op-amp changes, a 29 ms run at tt and 2 kHz took
6.2 CPU-minutes (70,560 iterations over 14,020 points). With the step limit raised from 1/200 to
1/100 of a reference period the same run took 4.0 CPU-minutes (58,570 iterations over 8,216
points), and its figures moved little: f0 error +0.947 against +0.911 %, small-signal Q 4.99
against 5.07, THD -35.26 against -35.22 dBc, lock 10.77 ms in both (tune, tt, 2 kHz, one thread
on a shared machine). The tune bench uses 1/100. With the single-ended integrator, which has 60
fewer kit instances than the op-amp it replaced, the run takes 3.0 CPU-minutes (43,500 iterations
over 7,374 points).

Multiplier current and reset level against K
--------------------------------------------

The multiplier's tail current followed the tuned conductance (I_pd proportional to K*dV), so the
loop's crossover went as K and spanned 1.9:1 over the corners. It was least at ss_hot, where the
master's dV was still rising 20 ms after release. A follower now copies vcf onto a divider to
vcg. The divider puts 0.28 of dV on the gate of one replica stack, and the copied current puts
0.3 of dV across both stacks, so their net current is about 0.27*K*dV^2, scaled down by the
band's MIM units. C_I and the bands are the same MIM, so the crossover follows w0. It stays
between 0.41 and 0.50 of w0/(2Q) at every corner, band and tone, and I_pd is 1.46 nA at 2 kHz at
tt (bias bench).

The reset level comes from two stacks with gates at vcflo and vcg that see the same drain and
source. The stack at vcflo carries a fixed 62 nA more, so K*(vcflo - vcg) no longer depends on K.
The level still follows the poly resistor that sets that current, and in the corners the poly and
the MIM move together, so the release lies between 0.52 (ss_hot) and 0.94 (ff_cold) of the
band's lowest reference rather than near 0.85 everywhere. A DC level cannot follow the absolute
capacitance; only a level derived from a frequency could.

vcg has a two-stage buffer of its own, because the shared op-amp's PMOS pair cannot take 1.1 V at
1.62 V. It gives 0.9 to 2.4 kOhm at 2 kHz and at least 56 deg of phase margin into 300 pF at
every corner (bias bench).

Block-level failures
--------------------

These were met while each block was designed on its own bench, at tt and at ss_cold and ff_hot
unless said otherwise.

Bias. A beta multiplier with the poly resistor spread from -16 to +27 % over the corners, so the
reference is threshold-referenced (V_GS over a poly resistor), which spreads -11.7 to +13.7 %. An
unlimited start-up pull held the mirror gate below the resistor node after a 10 ms ramp and
latched 35 uA; two long devices now limit it. A cascode on the reference diode gave a false
operating point at ss_hot, so it was removed. Half-width lvt copies ran 8 % high (narrow width),
so every copy keeps the width and scales the length. Leaky lvt band switches flattened the ipd
steps at ff_hot; they are regular-threshold devices now.

Op-amp. Miller compensation through the cascode node gave a complex pole pair and oscillation;
Miller to the first-stage node through a poly nulling resistor replaced it. In unity feedback a
second stable state with both outputs at vdd existed; two pfets from the tail to the fold nodes
remove it. Short sinks dominated the flicker noise (126 nV/rtHz at 1 kHz); long stacked sinks
give 55 nV/rtHz. An nfet_01v8 of W = 0.42 um evaluated to NaN at ss and is no longer used. Its
operating point needs nodesets to avoid ngspice's transient fallback.

Limiter, multiplier and integrator. With 100 pF a side the loop time constant was 3.6 ms, since
vcf was then half the differential output, so C_I became 49 pF a side. Clamp bleed devices of W = 0.42 um gave
NaN at ss; they are 0.5 um. The low clamp leaked 245 pA after reset from a copy error; its
threshold source now sits beside its reference. A limiter drew 7.8 uA at ff_hot through a
crowbarring inverter; a common-source stage fixed it. The pseudo-resistor coupling sagged 80 mV
under ngspice's junction conductance and gave 1.3 mV of offset; the midpoint is now tied to the
bias. The limiter offset was 2.1 mV rms; larger stage-one devices give 0.75 mV.

Frozen-vcf Q against VCB
------------------------

At VCQ/VCB = 1.8 with R2 and R_B of unequal widths, the slave's Q was 5.44 at VCB = 0.20 V and
4.44 at 0.30 V at tt (biquad), because R2 and R_B worked at different overdrives and mobility
reduction moved their ratio, which Q multiplies by nine. R2 is now nine and R_B five identical
MRC units of W = 0.42 um, each group one MRC whose kit devices carry ``m`` and ``mult``, so Q = 5 at
VCQ = VCB, where every Q unit works at the same overdrive. In the final CI run the biquad bench
gives Q of 4.97 at VCB = 0.20 V and 4.97 at 0.30 V at tt, and 4.90 to 4.99 at both ends over the
five corners (rows ``q_vcb_low`` and ``q_vcb_high``).

Op-amp loop gain at f0
----------------------

The op-amps' second stage drove the MRC load, which is F times the tuned conductance on each
terminal, with a gain near 2, so the loop gain at f0 was near 280 and Q came out 6.7 % low at ff
against the ideal equation. Stages A, B and G now run their output stages at four times the
current (8 uA a side, ``drive=4``). With the Q units above and S still at one unit, Q against the
ideal equation was -0.77 % at tt, -0.40 % at ss_cold and -2.43 % at ff_hot (biquad), for about
72 uA more supply current in the two biquads together (biquad bench, 121 to 193 uA at tt). After
the compensation change below, which also gives S two units, the final CI run gives -0.57 % at tt
and -1.93 % at ff_hot, the worst corner (row ``q_opamp_error``).

Stages A and B with four output units
-------------------------------------

With the output stages raised to four units, stages A and B of both biquads crossed over near
20 MHz with -4.4 deg of differential margin (stability, tt). Their capacitors close the loop
with a feedback factor near one at high frequency, and the nulling resistor (about 250 kOhm)
with the four-times larger gate of the output device made a pole near 13 MHz. Their resistor is
now a quarter of the unit's (``zero_length=62.5``), which gives 87 to 99 deg. Stage G kept the
unit resistor, because a quarter took it from 77 to 49 deg, and a half put stage B at 46 deg.
Stage S has two output units, which raised the slave's common-mode margin at ff_hot from 44.7 to
48.6 deg. The least margins are then 49.0 deg differential and 48.6 deg common mode, both in the
slave's stage S at ff_hot (stability, every corner).

Mismatch samples that do not lock
---------------------------------

With the reset-level replica and the dV^2 multiplier current, two of five mismatch samples at tt
failed (tune, seeds 3 and 4, 1 kHz). During reset their dV sat at -20 mV and -321 mV instead of
about +112 mV, so the reset level itself broke under mismatch. After release sample 3 stayed
at 52 mV (f0 -69 %) and sample 4 at 141 mV (f0 -12 %, and -34 % at 3 kHz). At such a dV the
multiplier current, which falls as dV^2, is 0.07 to 0.5 nA, and offsets at the integrator's
inputs hold the loop still. The other three samples ended within -4.0 to +2.3 % at 1 kHz. The
reset loop's offset budget and a floor under the multiplier current were the suspects, but the
cause lay in the benches' operating point (section Operating point under mismatch).

The integrator bench with five mismatch samples at tt showed the same symptom. In samples 1
and 4 its input common mode fell more than 0.5 V below vci, and reset left vcf 630 to 670 mV
below VCF_LO. A copy with four times the area in every clamp mirror, threshold source and tail
changed neither, and the operating-point hold mended both. The same runs also sent vcf with no tone to the
other clamp in four samples (0.44 V from the expected one, which is VCF_HI - VCF_LO). That is
the limiters' and the multiplier's offsets at work: with no tone the multiplier gives up to its
full 1.6 nA of either sign, more than the bench's deliberate 1 nA, so the no-tone rows are held
at the plain corners only.

Operating point under mismatch
------------------------------

The mismatch samples that locked far from the reference, and the integrator samples whose input
common mode collapsed, shared one cause in the benches rather than the circuit. In those seeds
ngspice's DC operating point failed in gmin and source stepping, and its transient fallback
(10 us) left the bias and the integrator far from reset. Sample 1 at tt came out with vcg at
1.40 V and sample 3 with one integrator input at 0.16 V, against 1.04 V and 0.60 V in a solved
point. Every limiter starts with equal inputs, and its gain of about 1e5 leaves Newton without a
decided state. Holding each limiter's gain node (``rail``) at vdd - 0.08 V, its level in the
solved tt point, lets true gmin stepping converge in all five seeds, with vcf within 19 mV of
VCF_LO and the integrator's inputs between 0.58 and 0.62 V (operating point alone, tt, seeds 1 to 5,
1 kHz). The tune and integrator benches now carry that hold as ``.ic``, which acts on the
operating point only and is released at the first time point, where the tone decides each
limiter.

An earlier form of the hold also fixed vcf at 1.15 V and the integrator's inputs at 0.60 V. At
ss_cold the 1 ms reset then left dV 17 mV below its reset level, and the slower start cost the
2 kHz lock (no lock time in the window, against 17.2 ms without the hold). With the gain nodes
alone the same run locks in 17.0 ms at +1.60 % (tune, ss_cold, 2 kHz, schematic), and the five
tt samples at 1 kHz all reach their operating point without the fallback and end between -3.7 %
and +3.5 % (tune, tt, 1 kHz, seeds 1 to 5, schematic).
In the integrator bench the same hold brings every sample's input common mode within -18.8 mV of
vci (integrator, tt, seeds 1 to 5, schematic), where samples 1 and 4 fell by more than 0.5 V.

Slower pull-in at ss_hot with the single-ended integrator
---------------------------------------------------------

With the single-ended integrator the tune bench at ss_hot and 2 kHz no longer settles within its
window, while the same channel with the earlier differential integrator locked in 16.5 ms (tune,
ss_hot, 2 kHz, both at the 1/100 step limit). Both start from dV = 128 mV, and at the same dV
the multiplier's tail gate and the share of the period in which the reference and shifted
master agree are nearly the same (0.84 and 0.86 near dV = 140 mV), yet dV rises at 0.74 of the
earlier slope. A step
limit of 1/200 gave the same result, and returning the slave low-pass's capacitor to vss did not
change the ramp. With ideal currents the integrator bench gives the expected 111 pF at ss_hot, so
the loss appears only with the multiplier's switched currents. The cause is not yet found, and
the rows ``function`` and ``lock_time`` stay open at ss_hot.

Channel from a supply ramp
--------------------------

The tune bench starts from ngspice's operating point at full supply, and the startup bench ramps
the bias cell alone, so no bench powered the whole channel up until the ``powerup`` bench was
added. It ramps vdd from 0 V in 100 us or 2 ms with no initial condition on any node, holds rst
for the pin table's least 1 ms after the ramp, and then runs the tune bench's lock window and
ring-down at a 2 kHz reference. With the earlier integrator the run at tt failed (powerup, tt,
100 us ramp, extracted core). vcf was 855 mV under VCF_LO when rst fell, dV at both biquads was
negative from the end of the ramp to about 7 ms, and the slave ended latched with 587 mV of DC
across its outputs, so it never rang down.

During the ramp inp stayed near 0 V on its 98 pF return capacitor while inn followed vcf through
the feedback capacitor, so the amplifier drove vcf down. Only the input common-mode loop, at about
0.3 V/ms, and the low clamp's reset sinks of a few nA could bring it back. With vcf and vcfs below
vcg every MRC that they tune has its crossed devices conducting more than its straight ones, a
negative resistance, and the shifter and the slave's stage A latched.

rst now sets the integrator's charges directly. Switches pin inp and inn at vci and vcf at vcflo,
and a switch in the amplifier's bias line turns its tail off, because vcflo's follower sources
only 0.5 uA. The low clamp's reset side, which sank from inp while rst was high, is removed. After
either ramp vcf and vcfs are 1.3 to 1.7 mV below VCF_LO when rst falls, and the slave ends within
-1.13 to +0.61 % of the reference at every corner (powerup, extracted core). The loop locks in
14.5 to 15.2 ms at tt, 7.7 to 7.9 ms at ff_cold and 9.5 to 9.7 ms at ff_hot.

For 70 to 130 us after the end of a 100 us ramp dV is still negative, by up to 248 mV at ss_cold,
because vcflo's follower charges about 350 pF of vcf, vcfs and the feedback capacitor while vcg
comes up on its own buffer. No stage stays latched. In runs of the first 1.5 ms at every corner
(the powerup deck cut short, schematic core) the differential outputs of the slave's stages, the
master's stages A and S and the shifter are all within 90 mV when rst falls, with the tones on.
After a 2 ms ramp dV stays above 93 mV from the end of the ramp (``reset_dv_least_mv``).

The exact release costs pull-in time. The earlier clamp let the loop run inside its dead band
while rst was high, so the tune bench released vcf 8.0 mV above VCF_LO at ss_cold and locked in
18.3 ms (tune, ss_cold, 2 kHz, extracted core, before this change). Released at VCF_LO, dV at the
slave in the same run comes within 1 % of its final value only 21.8 ms after release, and after
the 100 us power-up 22.7 ms (both read to the end of the run, past the lock window), so rows
``function`` and ``lock_time`` now miss at ss_cold as they do at ss_hot. At ss_hot, where the
release lies lowest, the 1 kHz run ends 17.4 % below the reference, and the 2 and 3 kHz runs give
Q of 5.59 and 5.66 while vcfs still rises through the ring-down (tune, sign-off run of this
revision), so ``q`` misses there too. A higher reset level
would buy the time at ss_cold and cost the release margin at ff_cold, where the release already
lies at 0.942 of the band's lowest reference with 111.1 mV of reset dV (bias, ff_cold):

===================================== ============================ ==============================
reset level                           ss_cold, 2 kHz: lock (tune)  ff_cold: release_level (bias)
===================================== ============================ ==============================
VCF_LO, as rst now holds it           21.8 ms                      0.942
VCF_LO + 8 mV, the earlier release    18.3 ms                      1.010, computed as 0.942 times
                                                                   119.1/111.1
===================================== ============================ ==============================

The reset level therefore stays at VCF_LO. Three aids that would keep the loop running while rst
is high, as the earlier clamp did, were tried on the first 1.5 ms of the powerup deck (100 us ramp,
every corner, schematic core) and dropped. Long switches from both inputs to vci, with the low
clamp's up side 25 times stronger during rst, dragged vci itself down to 0.1 V. Balancing sources 30
times stronger during rst, with the same up side, left vcf 190 to 356 mV above VCF_LO when rst fell.
A down side 25 times stronger as well left the inputs unsettled and vcf up to 139 mV from VCF_LO.
Only a release that follows the reference across the corners (row ``release_tracking``) closes the
lock at ss_cold.

Crossings
---------

The corners of the specification pair ss with high res and cap, and ff with low, each at the
supply and temperature that make it worst. Four crossings of those ranges are run as well,
outside CI, with each block's shortest bench once at each. They are kept in a corner file of
their own (``benches/crossing_corners.toml``), which ``benches/crossings.toml`` and
``benches/crossings_core.toml`` add to the channel's and the core's configurations.

============ ======= ====== =========== ============
corner       process supply temperature res and cap
============ ======= ====== =========== ============
ss_cold_vmax ss      1.98 V 0 C         high
ff_hot_vmin  ff      1.62 V 70 C        low
ff_rc_high   ff      1.62 V 70 C        high
ss_rc_low    ss      1.98 V 0 C         low
============ ======= ====== =========== ============

``make crossings`` runs the bias, biquad, core, pd, startup, integrator, noise, psrr and
stability benches at each crossing, two at a time, and ``make crossings-table`` prints the table
below from the spec tables that ``signoff sim`` leaves (``tools/crossings_table.py``). The tune
bench, which simulates the whole channel for several minutes a run, is not part of the set, so the
rows ``function``, ``lock_time``, ``f0_error``, ``q``, ``thd`` and ``power`` were not run at the
crossings. Nor was ``integrator_input_cm_mismatch``, whose samples are taken at tt. Each run's
deck was checked for the corner's model sections, temperature and supply.

Every figure below is from ngspice at commit 6633051, with the core's extracted netlist in every
bench that holds the core and every other block's schematic, from one ``make crossings`` run
that took about 100 minutes on two ngspice processes beside a whole sign-off run. The integrator
and pd rows come from those two benches rerun at each crossing on the integrator with the reset
switches (``signoff sim benches/crossings.toml integrator pd``, this revision, schematic). The
figures have the unit of the limit. The run before the core was drawn (commit 273ba74,
schematic, 44 minutes) gave the same misses, with noise at 135.9 and 138.7 uVrms.

======================== ============================ ============ =========== ========== ========= ================================
row                      limit                        ss_cold_vmax ff_hot_vmin ff_rc_high ss_rc_low status
======================== ============================ ============ =========== ========== ========= ================================
crossover                at most 0.5                  0.42329      0.49628     0.48129    0.43932   met
release_level            at most 0.95                 0.62625      0.79169     0.50056    0.98574   missed at ss_rc_low
vcg_impedance            at most 5000 Ohm             1519         1451.1      3449.4     653.98    met
vcg_buffer_margin_light  at least 45 deg              84.195       82.29       84.042     82.481    met
vcg_buffer_margin_heavy  at least 45 deg              61.949       57.525      62.568     57.145    met
q_opamp_error            at least -4, at most 4 %     -0.54829     -1.5204     -1.465     -0.65029  met
q_frozen                 at least 4.5, at most 5.5    4.9726       4.924       4.9267     4.9675    met
q_vcb_low                at least 4.5, at most 5.5    4.9746       4.9264      4.9343     4.9685    met
q_vcb_high               at least 4.5, at most 5.5    4.9704       4.9213      4.9198     4.9661    met
f0_match                 at least -3, at most 3 %     0.044699     0.056119    0.044696   0.056123  met
pd_f0_offset             at least -0.5, at most 0.5 % -0.057280    -0.076989   -0.10149   -0.048453 met
cm_recovery              at most 5 ms                 1.6232       1.179       1.2232     1.5748    met
startup                  at least -5, at most 5 %     0            0           0          7.409e-05 met
integrator_no_tone_high  at least -25, at most 25 mV  10.88        -1.465      -1.877     10.519    met
integrator_no_tone_low   at least -25, at most 25 mV  -13.888      0.867       0.144      -12.229   met
integrator_input_cm_high at most 25 mV                5.8778       4.2909      4.2238     6.4569    met
integrator_input_cm_low  at least -25 mV              -12.45       -10.693     -15.697    -7.7505   met
noise                    at most 120 uVrms            112.81       131.23      115.6      133.34    missed at ff_hot_vmin, ss_rc_low
psrr                     at least 50 dB               75.394       79.901      73.157     82.197    met
stability_dm             at least 45 deg              48.96        58.14       63.71      47.54     met
stability_cm             at least 45 deg              57.01        52.33       55.43      53.54     met
======================== ============================ ============ =========== ========== ========= ================================

Two rows miss. ``release_level`` reaches 0.986 of the band's lowest reference at ss_rc_low. As
described under the multiplier current and reset level, the release follows 1/(R*C) of the poly
resistor and the MIM, which are both low there, as at ff_cold. The ss transistors then add about
5 %. ff_cold gives 0.942 (bias, ff_cold, schematic), with the same supply, temperature, res and
cap, and against it ss_rc_low has K 3.9 % lower but a reset dV 8.7 % higher (120.7 against
111.1 mV), so the reset replica overcorrects for K. No circuit was changed for this, and the row
stays open.

``noise`` misses at ff_hot_vmin and ss_rc_low with 131.2 and 133.3 uVrms. The row is already
open at the locked corners, and both figures lie below its 142.5 uVrms at ff_cold in the whole
sign-off run of the same commit, so the crossings add no new noise failure. Every other row is met at every crossing.

Reference dropout
-----------------

The tune bench can cut the reference tone for a time ``tdrop``, which is 0 (no cut) by default.
From ``tcut``, 39 ms after release rounded to a whole period, to ``tback = tcut + tdrop``, a sine
current at each reference pin cancels the tone at its 10 kOhm source, so the pins see vcm through
the source resistors alone. With a cut, the lock window ends 30 ms after ``tback``. The post
script then reports the first lock from release up to the cut (``lock_ms``), the relock from
``tback`` (``relock_ms``) by the same rule as the lock (dV at the slave within 1 % of its final
value for at least 5 ms), and the largest departure of dV at the slave and at the master from its
value at the cut (``drop_dvs_mv``, ``drop_dvs_pct``, ``drop_dvm_mv``). ``settled`` then asks for
the relock. Without a cut the deck and its figures are unchanged. The whole tune run at tt and
2 kHz, and a 2 ms run at ss_hot and 3 kHz, wrote the same tune.dat, byte for byte, before and
after the change (43,496 iterations over 7,374 points at tt in both).

``make dropout SAMPLES=5`` ran the bench at ss_hot with a 3 kHz reference of 20 mV peak
differential and a 10 ms cut from 40 to 50 ms, on the plain corner and on five fixed-seed mismatch
samples (commit 4939753, schematic). The departures are signed, and the f0 error is the slave's
at the end of the run.

============ =============== ======================= ================ =========== ============
run          first lock (ms) dV at the slave (mV, %) dV at the master relock (ms) f0 error (%)
                                                     (mV)
============ =============== ======================= ================ =========== ============
plain corner 21.8            +99.3, +31.8            +105.4           7.4         +0.85
sample 1     30.8            -147.0, -47.1           -165.0           17.8        -1.32
sample 2     28.0            -140.2, -44.6           -153.1           15.7        -1.14
sample 3     22.0            +112.8, +35.5           +114.4           6.9         +1.80
sample 4     19.3            -89.7, -28.6            -96.3            9.7         +1.08
sample 5     23.5            +88.9, +28.3            +89.7            6.7         +1.43
============ =============== ======================= ================ =========== ============

Every run relocks within the 20 ms that the design review asks for (finding R6), the slowest in
17.8 ms, so the case is met at ss_hot and 3 kHz on the schematic. No other corner or reference
was run with a cut.

For 3 to 4 ms after the cut dV holds, and then the multiplier's offset drives vcf to one side.
Where it pulls up (the plain corner and samples 3 and 5), the master's dV stops flat at 404 to
432 mV within 7 ms of the cut. Where it pulls down (samples 1, 2 and 4), dV is still falling when
the tone returns, and the relock takes 9.7 to 17.8 ms against 6.7 to 7.4 ms upward. The slower
recovery from below is expected, because the multiplier current falls as dV^2, which also makes
the first pull-in from release slow. That first lock took 19.3 to 30.8 ms here.

Each run took 572 to 676 s of ngspice transient time on one thread (about 30,000 points and
141,000 to 148,000 Newton iterations), except sample 4 with 1,119 s (252,531 iterations over
34,180 points). The six runs, two at a time, took 40 minutes on a shared machine.

.. image:: dropout_transient.png

The plot shows dV at the master and at the slave in the plain-corner run above, drawn by
``tools/plot_lock.py`` from that run's waveforms, with the cut shaded.

Op-amp common mode under mismatch
---------------------------------

The slave's f0 against the reference under fixed-seed mismatch (tune bench, tt) misses its
limit, because the master and the slave differ at the same vcf. The ``match`` bench (``benches/match.sp``, ``make match``) measures that part alone. It freezes vcf and vcfs on
one net, drives both biquads, loads the master with the shifter as in the channel, and takes
each biquad's f0 where its differential response is real, at 1 kHz (band 0, vcf - vcg = 0.16 V)
and 3 kHz (band 3, 0.212 V). ``tools/match_spread.py`` reruns the deck of a plain run with the
kit's mismatch switched on for seeds 1 to 8, two runs at a time, and gives the sigma of the
master's f0 against the slave's. Devices were taken out of the mismatch by giving them a
``mult`` of 1e8, which the kit uses only to scale the mismatch.

Every pmos current of an op-amp is mirrored from its own bias diode (``Xpdiode``, one 20/8 unit,
0.86 mV of threshold sigma), and the nmos sinks from the nmos bias stack. A threshold step in
the diode moves the tail, load and common-mode currents together against the sinks, and the
common-mode loop, degenerated by 300 kOhm, corrects a current step of 40 nA in each fold node
only with 27 mV of output common mode (one op-amp in a scratch deck with 1 MOhm feedback, tt,
schematic). The MRCs' conductance follows the terminal levels, so each op-amp's common mode
moves the f0 of its biquad. The reference halves of the common-mode
pairs were the second cause: a threshold step between the two halves of one reference device
feeds the fold nodes unequally and offsets the op-amp.

Four changes were tried. The diode became four units in series, each four units wide (16 times
the area at the unit's W/L). The stack at W = 20 um gave 4.2 mV less gate voltage than one unit
and lifted the output common mode from 395 to 535 mV, so its W went to 19 um. Three times the
common-mode pairs' current with a third of the degeneration gave three times the correction
current, but cut the common-mode margin at ff_hot to 37.0 deg, so it was dropped. The reference
halves went from 5/4 to 10/8 um, and the sink trim stacks from 1.55 to 1.40 um to put the
output common mode back at 396 mV. That circuit gave 0.71 % at 1 kHz, but the biquad bench at
ss_cold found no operating point (gmin and source stepping failed, and the transient operating
point left the bias at 82 uA of supply instead of 196 uA). The diode stack alone did the same,
and the circuit before the change did not. The diode is now one 50/20 um device (6.25 times the
unit's area, the same model bin), with the trim stacks at 1.46 um, and the biquad bench at
ss_cold converges with it.

====================================================== ================= =================
match bench, tt, seeds 1 to 8, schematic               sigma at 1 kHz    sigma at 3 kHz
====================================================== ================= =================
before (commit 6668d19)                                4.32 %            2.79 %
before, no mismatch in any op-amp device               0.36 %            0.27 %
before, no mismatch in the pmos bias diode             1.00 %            0.63 %
diode stack alone                                      0.93 %            0.64 %
diode stack, three times the common-mode current       0.75 %            0.54 %
the same, no mismatch in the reference halves          0.35 %            0.25 %
diode stack and 10/8 reference halves (2a3743d)        0.71 %            0.47 %
50/20 diode and 10/8 reference halves (65d26c1)        1.93 %            1.18 %
====================================================== ================= =================

With the 50/20 diode the mean over the eight seeds is -0.28 % at 1 kHz and -0.13 % at 3 kHz,
so the mean plus three sigma is 6.1 % and 3.7 %, still outside the specification's 3 %. The
larger reference halves load the common-mode loop, which kept only 45.44 deg of margin at ff_hot
(stability, schematic, against 48.58 deg), and the noise bench at ff_cold gave 153.3 uVrms
against 148.1 uVrms. ss_hot, ff_cold and the crossings were not run for stability.

The change is therefore not adopted: it does not close the row, and it spends most of the
common-mode margin. The op-amp keeps its 20/8 diode and 5/4 reference halves, and the match
bench stays as the measurement of this part of the error. One diode of the unit's W/L can grow
no further than 50/20 um, because the model bins end at L = 20.2 um and stacks failed at
ss_cold. The next step is to make the diode's error common to master and slave rather than
smaller: each master op-amp and its twin in the slave can take their pmos bias from one shared
diode, so that its threshold step moves both biquads alike and cancels in the lock.

Core layout
-----------

The core is drawn by ``layout/core.tcl`` (``make layout``) from the kit's Magic device generators.
The MRCs of master and slave sit in one row of pair cells above a routing channel, with the stage
S resistors at the row's end, and the MIM array fills the area below the channel. The channel
carries one metal3 track for each port of the core, and each block's metal2 pins drop straight to
their tracks. The ports are labelled on the tracks at the core's left edge.

Master and slave share every pattern. In an MRC pair cell the four chains of each MRC run in
rows ordered m s s m, with the g1 and g2 chains mirrored between the two halves, and every row
spans the same x. Each capacitor group is laid out in m s s m quads along a row, and the
resistors run m s s m along theirs. The master's and the slave's centroids therefore coincide in
both directions, and a linear gradient cancels between them. The MIM array has a ring of 136
dummy units and the MRC cells a dummy row at each end, every terminal on vss. The band switches
and the band decode sit at the array's left edge.

The sign-off run of ``signoff/zarza_tune_core.toml`` on the drawn core gave zero DRC errors in
Magic and in the kit's KLayout deck (782 s), an LVS match (119 s) and an extraction of 117 s. The
core measures 1274 x 1515 um (1.93 mm2) and holds 1088 MIM units of 30 x 30 um (0.98 mm2),
besides the dummies. On the extracted core the slave's R1*C of stage A is within 0.06 % of the
master's (core bench), and the tune bench at tt with a 2 kHz reference locks in 12.3 ms with an
f0 error of -0.33 % and Q of 5.30.

With the extracted core in every bench, one row that the schematic met is missed. At ss_hot with
a 1 kHz reference the loop is still pulling in when the window ends, 4.49 % below the reference
with 12.6 % ripple (sign-off run on a clean clone of commit 6633051). The drawn array adds about
40 fF of plate wiring to each 30 x 30 um unit, 4.4 % in every capacitor group, so at a given vcf
f0 falls by that much and the release from VCF_LO starts further below the reference. The reset
replica and the ``release_level`` figure of the bias bench count the unit's capacitance alone.
ss_hot already had the slowest pull-in (section Slower pull-in at ss_hot with the single-ended
integrator), and ``release_level`` stands at 0.942 against at most 0.95 at ff_cold, so raising
VCF_LO by the wiring's share would break it there. The
``f0_error`` row stays open until the reset replica and the bias bench both count the array's
wiring, or the units shrink by its share.

Layout failures
~~~~~~~~~~~~~~~

Latch-up distance in the MRC cells
  The first pair cells had taps only in their ring, and the kit's KLayout deck flagged diffusion
  more than 15 um from a tap (LU.2). A tap strip now runs after every group of four rows, between
  groups, so each group keeps its m s s m symmetry.

Dummy rows left floating
  The dummy MRC rows were first drawn with no connection. LVS drops shorted and unconnected
  dummies alike, so it passed, and only the flattened netlist showed them. Every dummy terminal
  is now tied to vss.

Widths off the drawing grid
  The schematic's master input MRC (1.537 um) and the shifter's MRCs (0.805 um) are not on the
  generator's 10 nm step, so the drawn devices came out 0.2 % and 0.6 % wider. Both are now 1.54
  and 0.81 um in ``tools/gen_arrays.py``, in the shifter too, so that the copy of the shifter's
  load in the core still matches the shifter.

Two-finger switches
  The generator's w=10 nf=2 switch leaves its two gate contacts untied. Each band switch is drawn
  as two 5 um devices with one gate net, which extracts the same as the schematic's nf=2 device.

Stage S margin with the drawn core's load
  With the extracted core the slave's stage S op-amp kept only 44.9 deg of differential margin at
  ff_hot (row ``stability_dm``, at least 45), against 48.95 deg on the schematic. Its outputs
  drive the copy of the shifter's load, whose p and n plate buses run side by side in the same
  rows of the array, so s_s_p carries 1.1 pF to vcm, 0.67 pF to s_s_n and 0.45 pF to vss beyond
  the units. The stability bench on the extracted core, for the slave's stage S op-amp, decided
  the nulling resistor (differential and common-mode margin, deg):

  ============================ ================= =================
  stage S op-amp               ff_hot            ss_cold
  ============================ ================= =================
  two units, 130 um            36.7, 44.6        not run
  two units, 180 um (before)   44.9, 46.8        53.6, 50.7
  three units, 180 um          51.2, 50.5        not run
  two units, 240 um            53.0, 49.5        61.2, 54.0
  two units, 300 um            58.8, 52.2        64.7, 57.2
  ============================ ================= =================

  The resistor is now 300 um, which costs no current. The master's stage S op-amp keeps 83.4 deg
  at ff_hot and 96.8 deg at ss_cold with it.

Stale cells in a rebuilt layout
  Magic's ``load`` reads a cell from disk when its .mag file exists, so a second ``make layout``
  in the same build folder drew the new core over the old one. A planted fault that swaps the Q
  units then extracted with vcq and vcb shorted to the substrate, and only a fresh build folder
  drew it right. The script now deletes the .mag files of an earlier run before it draws.

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The extracted core adds capacitance that the schematic's unit model does not hold. Most of it is
between a group's top and bottom plate wiring and so adds to the integrating capacitor, about 4.6
pF on 100 pF at stage A's fixed units, equally in master and slave. The largest coupling between
a master and a slave node is 2.2 pF, between the outputs of the same stage (m_a_p to s_a_p), from
their plate buses running side by side over the same rows. Both ends are op-amp outputs, and at 2
kHz and 200 mV it carries about 5.5 nA. The virtual grounds of the same stage couple by 0.5 pF,
and each output carries 1.7 pF to vss. No run isolates the crosstalk between master and slave
that these couplings cause; the tune and core benches on the extracted core include it.

Open rows and their attempts
----------------------------

The rows below stay open after analysis and at least three recorded attempts each, except
``f0_error`` and ``q``, which have their analysis but no attempt of their own yet (sections Core
layout and Channel from a supply ramp). Their figures come from the whole sign-off run of the
channel's configuration on the circuit of this revision, with the core's extracted netlist in every
bench of the channel.

==================== ======================================== ========================= ==================
row                  attempts, in the section named           worst, where              best
==================== ======================================== ========================= ==================
thd                  present point, proposed point, Vov_lo    -35.1 dBc, ss_cold 1 kHz  -38.1 dBc, ff_hot
                     at 0.284 V, today's MRC widths (Level
                     plan)
noise                present point, proposed point in bands   142.5 uVrms, ff_cold      106.1 uVrms
                     1 and 2, today's MRC widths (Level plan)
function, lock_time  step limit of 1/200, low-pass capacitor  no lock, ss_cold and      7.7 ms at ff_cold,
                     to vss, ideal multiplier currents        ss_hot 2 kHz              14.5 ms at tt
                     (Slower pull-in at ss_hot); reset level
                     against release margin (Channel from a
                     supply ramp)
q                    none yet (Channel from a supply ramp)    5.66, ss_hot 3 kHz        5.11 to 5.34 where
                                                                                        the loop settles
f0_error             none yet (Core layout)                   -17.42 %, ss_hot 1 kHz    within 1.11 % at
                                                                                        every other point
psrr_mismatch        six operating-point attempts (PSRR       missed: supply ripple     none under
                     bench's DC hold)                         reaches the differential  mismatch
                                                              output at the slave's f0;
                                                              the psrr deck gives no
                                                              figure
==================== ======================================== ========================= ==================

THD and noise pull against each other through F, and the level plan finds no point that meets
both at every corner without automatic band selection. ``f0_error_mismatch`` is met in the same
run at -2.96 % (mean less three sigma, 1 kHz), with three of the five 1 kHz samples still pulling
in when the window ends. Its spread comes from the op-amps' pmos bias diodes, and a diode shared by
each master op-amp and its slave twin is the next change if it opens again.

