Design notes
============

Each entry records a design failure met while building the channel, its cause and the fix.
Figures come from ngspice runs on the schematic at tt unless a corner is named.

MIM capacitors do not multiply
------------------------------

The kit's ``cap_mim_m3_1`` takes ``mult`` only to scale its mismatch; its capacitance stays that
of one unit. Arrays are therefore written out unit by unit by ``tools/gen_arrays.py``, which also
gives every unit its own mismatch draw.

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
which no longer leaves its margin to the MRC gates that vcf happens to drive.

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

The plain-corner figures near 200 dB only show that a symmetric schematic has no differential
path from the supply. In every mismatch sample tried (four at tt) ngspice's DC operating point
fails and its transient fallback cannot settle the hold's inductors, so the hold misses 2 kHz and
the deck prints no figure. Such a sample used to run its whole search on that state for about
half an hour, so the deck now checks dV at its first operating point and stops there. Before the
hold was changed, three samples gave 39 to 66 dB at wrong operating points.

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

Integrator op-amp's common-mode loop at ss_cold
-----------------------------------------------

With the psrr bench's stiff hold in the shared quiet-channel fixture, the stability bench's
operating point at ss_cold is a proper one, and there the integrator op-amp's common-mode loop
has a gain under one at every frequency (0.74 at 10 Hz). Its outputs sit near 1.05 V, where the
common-mode sense pairs run out of headroom. The fix is still open.

Whole-channel simulation time
-----------------------------

One tune run of 28 ms took 24 CPU-minutes at tt against a budget of 4. Most steps sit at the
2.5 us step limit, yet each needs 6 to 9 Newton iterations; with the shifter, limiters and
integrator removed the same circuit needed 2.5. A longer step limit raised the iteration count
more than it cut the steps, and looser tolerances gained 10 to 15 %. The supply ramp was moved out
of the tune bench (the startup bench covers it), which saves a minute. With the strong-inversion
slave low-pass a run of 29 ms takes about 19 CPU-minutes (six runs side by side on 8 cores).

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
vcf is half the differential output; C_I is 49 pF a side. Clamp bleed devices of W = 0.42 um gave
NaN at ss; they are 0.5 um. The low clamp leaked 245 pA after reset from a copy error; its
threshold source now sits beside its reference. A limiter drew 7.8 uA at ff_hot through a
crowbarring inverter; a common-source stage fixed it. The pseudo-resistor coupling sagged 80 mV
under ngspice's junction conductance and gave 1.3 mV of offset; the midpoint is now tied to the
bias. The limiter offset was 2.1 mV rms; larger stage-one devices give 0.75 mV.

Frozen-vcf Q against VCB
------------------------

At VCQ/VCB = 1.8 the slave's Q is 5.44 at VCB = 0.20 V and 4.44 at 0.30 V at tt (biquad), because
R2 and R_B work at different overdrives and mobility reduction moves their ratio, nine times
larger in Q. R2's width centres Q near VCB = 0.25 V only; the fix is still open.
