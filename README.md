# zarza-tune

zarza-tune is a self-tuned band-pass channel for the audio front end of a hearing chip, built at
transistor level on SKY130. A fully balanced second-order MRC-C biquad (the slave) filters the
signal. An identical biquad (the master) is locked to a reference tone by an indirect
master-slave loop, and the loop's control voltage tunes both, so the slave's centre frequency
follows the reference with no trim. Q is set open loop by two pin voltages, VCQ and VCB.

Every resistor that sets f0 or Q is a Czarnul MOS resistive circuit (MRC) on nfet_01v8_lvt, and
every capacitor is a unit of cap_mim_m3_1. The filter is the modified transimpedance
Q-enhancement biquad of *Design and Implementation of an MRC-C Filter with On-Chip Automatic
Tuning* (section 2), so that

    f0 = 1/(2*pi*R1*C) = K*(V(vcf) - V(vcg))/(2*pi*C),    Q = 1/(2 - R_B/R2) = 1/(2 - 1.8*VCQ/VCB),

because R2 is nine and R_B five identical MRC units: Q = 5 at VCQ = VCB, where every Q unit
works at the same overdrive.

```
 refp/refn ──┬──────────► master biquad ──► shifter ──► SH limiter ───────────┐ drains
             │                  ▲ vcf          ▲ vcf                           ▼
             └──► REF limiter ─────────────────────────────────────────► multiplier (pd)
                                │                                      gates   │ current
 inp/inn ──────► slave biquad ──► outp/outn                                    ▼
                     ▲ vcfs ◄── slave low-pass ◄── vcf ◄── lossless integrator, clamps ◄── rst
 vcq, vcb ──► both biquads            bias: reference, start-up, vcm, vcg, levels, replica
```

## Results

Every figure below comes from ngspice on the schematic (no layout is drawn yet), from a whole
`signoff run` of the configuration on a clean clone, at the bench and corner named beside it.
Rows that are not met stand in `signoff/pending` with their best figures.

| figure | limit | result | run |
|---|---|---|---|
| lock to a 2 kHz reference (settled) | 1 | 1 at tt, ss_cold, ff_hot, ff_cold; 0 at ss_hot | tune, 2 kHz, five corners |
| slave f0 against the reference | within 3 % | +0.53 % at tt; -1.72 to +0.96 % at every corner and reference | tune, 1, 2 and 3 kHz |
| slave f0 over mismatch, 3 sigma | within 3 % | -4.8 to +5.0 % at 1 kHz, -2.7 to +3.4 % at 3 kHz | tune, tt, five samples |
| lock time (dV at the slave within 1 %) | 20 ms | 11.3 ms at tt; 5.5 to 15.0 ms at the other corners, 24.0 ms at ss_hot | tune, 2 kHz |
| Q when tuned | 4.5 to 5.5 | 5.05 at tt; 4.56 to 5.49 at every corner and reference | tune, 1, 2 and 3 kHz |
| THD at 200 mV peak differential | -45 dBc | -35.4 dBc at tt; -31.4 to -39.1 dBc at the corners | tune, 1 kHz |
| supply power | 480 uW | 282 uW at tt | tune, 2 kHz, tt |
| output noise, 100 Hz to 20 kHz | 120 uVrms | 123.5 uVrms at tt, 112.1 to 141.1 uVrms at the corners (op-amps 40 %) | noise, five corners |
| least loop phase margin, differential | 45 deg | 51.3 deg at tt, 46.7 deg at ff_hot (slave stage S); not measured at ss | stability |
| least loop phase margin, common mode | 45 deg | 46.9 deg at tt; 44.7 deg at ff_hot (slave stage S); not measured at ss | stability |
| reference current after a supply ramp | +-5 % | within 0.001 % at every corner | startup, five corners |
| phase detector's DC phase error | | 0.10 deg at tt (f0 offset 0.016 %), at most 0.12 deg | pd, five corners |
| integrator input common mode after a 0.3 V step | 5 ms | 0.62 ms at tt, 0.48 to 0.86 ms | pd, five corners |
| Q with vcf frozen mid-range | 4.5 to 5.5 | 4.91 at tt, 4.55 to 5.19 at the corners; against the ideal equation -3.0 % at tt | biquad |
| differential PSRR | 50 dB | 201 to 209 dB at the corners, which only shows a symmetric schematic; mismatch samples give no figure yet | psrr |

![Lock at tt](doc/lock_transient.png)

The plot shows dV at the master and at the slave while the loop locks to a 2 kHz reference at tt
(tune bench, schematic, the run that `make cpu-time` measures), drawn by `tools/plot_lock.py`
from that run's waveforms. The slave follows through its low-pass. The 4 kHz ripple on the master
is the multiplier's output at twice the reference; the low-pass's capacitor returns to vcg, so
little of it reaches vcfs - vcg.

## Running it

The project needs ngspice (45 was used), the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy,
and the sign-off command `signoff`, which judges every row of the specification. Its last line
is the verdict, and only `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

On a fresh machine, these two commands do all the set-up and then run the main job (the whole
channel locking to a 2 kHz reference at tt) and the tests:

    make setup tune
    make setup test

The channel has no logic of its own, so it has no logic bench, flow or logic fault. The layout
of the core, the SystemVerilog model and the datasheet are not built yet (`signoff/pending`).

`make test` runs the unit tests of the project's own measurements, then `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`. `make cpu-time` runs one tune run of
29 ms at tt and 2 kHz on one ngspice thread and prints ngspice's own accounting: 3.0 CPU-minutes
(43,500 Newton iterations over 7,374 points) on the schematic, on a machine shared with other
runs, against 19 CPU-minutes for the first circuit. `make levels` records the level plan's
benches at every corner, and `make results` writes the results table from the last sign-off run.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | audio input, common mode at vcm, source 1 kOhm a side |
| outp, outn | output | slave band-pass output, load 2 pF a side |
| refp, refn | input | reference tone, 30 mV peak differential (20 to 40 mV), common mode at vcm, source 10 kOhm a side |
| vcq, vcb | input | Q control, each measured from vcg; Q = 1/(2 - 1.8*VCQ/VCB), so Q = 5 at VCQ = VCB, with VCB from 0.20 to 0.30 V |
| vcg | output | MRC gate reference, from its own buffer (0.9 to 2.4 kOhm at 2 kHz) |
| vcm | output | signal common mode, 0.40 V |
| band1, band0 | input | coarse range, CMOS levels |
| rst | input | high holds vcf at VCF_LO and ties vcfs to vcf; held at least 1 ms after power-up |
| vcf | output | tuning voltage, for observation only |

## Bands

The band inputs switch capacitor units in both biquads and in the shifter. The chip picks the
band from the reference frequency that it generates.

| reference | band1 band0 | capacitor a side |
|---|---|---|
| 1.00 to 1.32 kHz | 0 0 | 234 pF (128 units) |
| 1.32 to 1.75 kHz | 0 1 | 175 pF (96 units) |
| 1.75 to 2.28 kHz | 1 0 | 132 pF (72 units) |
| 2.28 to 3.00 kHz | 1 1 | 102 pF (56 units) |

## Files

| path | contents |
|---|---|
| cells/ | one subcircuit a block: ota, mrc, core, shifter, limiter, pd, integrator, bias |
| circuit/ | the biquad's op-amps and the top level, which instantiate the cells |
| benches/ | ngspice decks of the sign-off's benches |
| tools/ | the array generator and the project's own measurements |
| signoff/ | configuration, the copy of the locked limits, and the list of open items |
| doc/ | design review table, design notes, plots |
| tests/ | unit tests; tests/cases holds inputs that the project wrote |
