* tune: whole channel locking to a reference tone
.include ../cells/mrc.spice
.include ../cells/core.spice
.include ../cells/ota.spice
.include ../cells/shifter.spice
.include ../cells/limiter.spice
.include ../cells/pd.spice
.include ../cells/integrator.spice
.include ../cells/bias.spice
.include ../circuit/biquad.spice
.include ../circuit/zarza_tune.spice

.param vdd=1.8 tramp=0
* rst is held the pin table's 1 ms, in which vcf and vcfs settle at VCF_LO from whatever state the
* operating point leaves; the lock window is 24 ms after release
.param trel=1m

* the supply ramp is the powerup bench's job, so this run starts from its operating point
vsup vdd 0 {vdd}
.include lock_run.spice

* limiter gain nodes held decided for the operating point
* Both limiters start with equal inputs, and in some mismatch seeds gmin stepping then fails and
* ngspice's transient fallback starts the loop far from reset. Released at the first time point,
* where the tone decides them within microseconds.
.ic v(xdut.xchannel.xlimref.rail)={vdd-0.08} v(xdut.xchannel.xlimsh.rail)={vdd-0.08}
.end
