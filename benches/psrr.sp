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
let dv_start = vector(2)
let held = vector(2)
let hv = vector(2)
let fv = vector(2)
let hnew = vector(2)
let fnew = vector(2)
let fpeak = vector(2)
let pass = 0

* an operating point that is not the held one (ngspice's transient fallback leaves the hold's
* inductors unsettled) gives no figure at once, where the search would spend half an hour on it
op
let dv_start[0] = v(vcf) - v(vcg)
print dv_start[0]
if dv_start[0] > 0.05
  if dv_start[0] < 0.6
    let held[0] = 1
  end
end

* vcf follows vhold in a straight line through the stiff DC hold, and the slave's peak follows
* vcf in a near-straight line, so a secant search on vhold puts the peak at 2 kHz
if held[0] = 0
  echo psrr: the operating point is not the held one
else
  let hv[0] = -1.2
  let hv[1] = -1.3
  while pass < 6
    if pass < 2
      let hnew[0] = hv[pass]
    else
      let hnew[0] = hv[1]
      if abs(fv[1] - fv[0]) > 0.5
        let hnew[0] = hv[1] + (2000 - fv[1]) * (hv[1] - hv[0]) / (fv[1] - fv[0])
      end
      let hv[0] = hv[1]
      let fv[0] = fv[1]
    end
    alter vhold dc = hnew[0]
    alter @vinp[acmag] = 1
    ac dec 400 300 12k
    let h = v(outp) - v(outn)
    meas ac fpk max_at vm(h)
    let fnew[0] = fpk
    destroy
    if pass < 2
      let fv[pass] = fnew[0]
    else
      let hv[1] = hnew[0]
      let fv[1] = fnew[0]
    end
    let pass = pass + 1
  end
  let fpeak[0] = fv[1]
  let fpeak_hz = fv[1]
  print fpeak_hz
  alter @vinp[acmag] = 0
  alter @vsup[acmag] = 1
  op
  let dv_mv = (v(vcf) - v(vcg)) * 1000
  print dv_mv
  ac dec 20 100 100k
  let gain_db = db(v(outp) - v(outn))
  meas ac worst_db max gain_db
  if abs(fpeak[0] - 2000) < 20
    let psrr_min_db = -worst_db
    print psrr_min_db
  else
    echo psrr: the DC hold did not put the slave's peak at 2 kHz
  end
end
.endc
.end
