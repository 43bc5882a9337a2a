* powerup: whole channel from a supply ramp, locking to a reference tone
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

.param vdd=1.8 tramp=100u
* rst follows the supply and falls 1 ms after the ramp, the least hold that the pin table allows
.param trel={tramp + 1m}

* from 0 V with no initial condition, so the operating point is the unpowered circuit
vsup vdd 0 pwl(0 0 {tramp} {vdd})
.include lock_run.spice
.end
