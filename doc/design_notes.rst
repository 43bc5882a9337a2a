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
vcfs and pass devices five times wider, which keeps its corner and cuts the ripple to 0.78 % at
tt. At ss_hot it is still 2.7 %, which keeps that corner from settling within 1 %.

Integrator op-amp with bare outputs
-----------------------------------

As an integrator with nothing on its outputs the op-amp rang at a few MHz with about 90 mV peak to
peak on vcf. It is stable from 3 pF a side, so each output of the integrator carries 7 pF of MIM,
which no longer leaves its margin to the MRC gates that vcf happens to drive.

PSRR bench's DC hold
--------------------

The ``psrr`` bench holds vcf through 100 MOhm paths and moves their source until dV reaches the
value that puts the slave at 2 kHz. The search did not converge: at tt it left dV at 92 mV, and
in mismatch samples the limiters' offsets put the multiplier's full current into the hold path
and drove dV negative. The plain-corner figures near 190 dB only show that a symmetric schematic
has no differential path from the supply; they say nothing about PSRR. The mismatch samples that
ran gave 39 to 66 dB at those wrong operating points.

Whole-channel simulation time
-----------------------------

One tune run of 28 ms took 24 CPU-minutes at tt against a budget of 4. Most steps sit at the
2.5 us step limit, yet each needs 6 to 9 Newton iterations; with the shifter, limiters and
integrator removed the same circuit needed 2.5. A longer step limit raised the iteration count
more than it cut the steps, and looser tolerances gained 10 to 15 %. The supply ramp was moved out
of the tune bench (the startup bench covers it), which saves a minute.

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
