* stability: every op-amp's differential and common-mode loop broken in place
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
.param vdd=1.8 vq=0.25 vb=0.25
.include quiet_channel.spice
.end
