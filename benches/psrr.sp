* psrr: differential output over supply ripple, tuning path live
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

.control
set wr_singlescale
set wr_vecnames
let start_tuning = vector(2)
let held = vector(2)
let hold = vector(2)
let peak = vector(2)
let hold_next = vector(2)
let peak_next = vector(2)
let pass = 0

* stop at once on an operating point that is not the held one: ngspice's transient fallback
* leaves the hold's inductors unsettled, and the search would spend half an hour on it
op
let start_tuning[0] = v(vcf) - v(vcg)
print start_tuning[0]
if start_tuning[0] > 0.05
  if start_tuning[0] < 0.6
    let held[0] = 1
  end
end

* secant search on vhold for a 2 kHz peak: vcf follows vhold in a straight line through the
* stiff DC hold, and the peak follows vcf nearly so
if held[0] = 0
  echo psrr: the operating point is not the held one
else
  let hold[0] = -1.2
  let hold[1] = -1.3
  while pass < 6
    if pass < 2
      let hold_next[0] = hold[pass]
    else
      let hold_next[0] = hold[1]
      if abs(peak[1] - peak[0]) > 0.5
        let hold_next[0] = hold[1] + (2000 - peak[1]) * (hold[1] - hold[0]) / (peak[1] - peak[0])
      end
      let hold[0] = hold[1]
      let peak[0] = peak[1]
    end
    alter vhold dc = hold_next[0]
    alter @vinp[acmag] = 1
    ac dec 400 300 12k
    let h = v(outp) - v(outn)
    meas ac peak_search_hz max_at vm(h)
    let peak_next[0] = peak_search_hz
    destroy
    if pass < 2
      let peak[pass] = peak_next[0]
    else
      let hold[1] = hold_next[0]
      let peak[1] = peak_next[0]
    end
    let pass = pass + 1
  end
  let peak_hz = peak[1]
  print peak_hz > psrr_measures.txt

* supply ripple
  alter @vinp[acmag] = 0
  alter @vsup[acmag] = 1
  op
  print v(vcf) v(vcg) >> psrr_measures.txt
  ac dec 20 100 100k
  wrdata psrr_supply.dat v(outp)-v(outn)
end
.endc
.end
