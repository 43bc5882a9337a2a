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

    f0 = 1/(2*pi*R1*C) = K*(V(vcf) - V(vcg))/(2*pi*C),    Q = 1/(2 - VCQ/VCB).

```
 refp/refn ──┬──────────► master biquad ──► shifter ──► SH limiter ───────────┐ drains
             │                  ▲ vcf          ▲ vcf                           ▼
             └──► REF limiter ─────────────────────────────────────────► multiplier (pd)
                                │                                      gates   │ current
 inp/inn ──────► slave biquad ──► outp/outn                                    ▼
                     ▲ vcfs ◄── slave low-pass ◄── vcf ◄── lossless integrator, clamps ◄── rst
 vcq, vcb ──► both biquads            bias: reference, start-up, vcm, vcg, levels, replica
```

RESULTS_TABLE

## Running it

The project needs ngspice (45 was used), the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy,
and the sign-off command `signoff`, which judges every row of the specification. Its last line
is the verdict, and only `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

On a fresh machine, these two commands do all the set-up and then run the main job (the whole
channel locking to a 2 kHz reference at tt) and the tests:

    make setup tune
    make setup test

`make test` runs the unit tests of the project's own measurements, then `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`. One tune run takes CPU_TIME of CPU
time on this machine's kind (one ngspice thread).

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | audio input, common mode at vcm, source 1 kOhm a side |
| outp, outn | output | slave band-pass output, load 2 pF a side |
| refp, refn | input | reference tone, 30 mV peak differential (20 to 40 mV), common mode at vcm, source 10 kOhm a side |
| vcq, vcb | input | Q control, each measured from vcg; Q = 5 at VCQ/VCB = 1.8 with VCB from 0.20 to 0.30 V |
| vcg | output | MRC gate reference, high impedance |
| vcm | output | signal common mode, 0.40 V |
| band1, band0 | input | coarse range, CMOS levels |
| rst | input | high holds vcf at VCF_LO |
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
