* psrr: differential output over supply ripple, tuning path live
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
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
.param vdd=1.8 vq=0.45 vb=0.25
.include quiet_channel.spice

.control
let dv = vector(2)
let dv[0] = 0.19
let hold = vector(2)
let hold[0] = -1.1
let pass = 0
while pass < 3
* vcf follows the hold source one for one, with the opposite sign
  let step = 0
  while step < 2
    alter vhold dc = hold[0]
    op
    let hold[0] = hold[0] + (v(vcf) - v(vcg) - dv[0])
    let step = step + 1
  end
  alter vhold dc = hold[0]
  alter @vinp[acmag] = 1
  ac dec 400 1k 4k
  let h = v(outp) - v(outn)
  meas ac fpeak when vp(h)=0 cross=1
  let dv[0] = dv[0] * 2000 / fpeak
  destroy
  let pass = pass + 1
end
alter @vinp[acmag] = 0
alter @vsup[acmag] = 1
op
let dv_mv = (v(vcf) - v(vcg)) * 1000
print dv_mv
ac dec 20 100 100k
let gain_db = db(v(outp) - v(outn))
meas ac worst_db max gain_db
let psrr_min_db = -worst_db
print psrr_min_db
.endc
.end
