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

Every figure below comes from ngspice. The channel's rows come from one whole `signoff run
signoff/zarza_tune.toml` on the circuit and benches of this revision, and the core's row from
`signoff run signoff/zarza_tune_core.toml` on the same layout, which this revision leaves as it was. The
benches of the channel simulate the core's extracted netlist (capacitance only) and every other
block's schematic; signoff's own tables call those runs "schematic", so the netlist column names the
extracted core from the runs' netlists. The table is written by `make results`
(`tools/results_table.py`) from each configuration's `spec/table.md` and `spec/values.csv`;
"worst" is the row's worst value as signoff reports it, at the corner and reference named beside
it. Rows that are not met stand in `signoff/pending` with their best figures.

| row | limit | worst | at | bench | netlist | status |
|---|---|---|---|---|---|---|
| whole circuit locks at a 2 kHz reference, typical corner | at least 1 | 1 | tt fref=2000 | tune | schematic, core extracted | met |
| whole circuit locks at a 2 kHz reference | at least 1 | 0 | ss_cold fref=2000 | tune | schematic, core extracted | missed |
| slave centre frequency against the reference, after tuning | at least -3, at most 3 % | -17.422 % | ss_hot fref=1000 | tune | schematic, core extracted | missed |
| slave centre frequency against the reference, fixed-seed mismatch | at least -3, at most 3 % | -2.9645 % | tt fref=1000, 3sigma of 5 samples | tune | schematic, core extracted | met |
| VCF within 1% of its final value, from release at the low rail | at most 20 ms |  |  | tune |  | not measured |
| slave Q when tuned, VCQ/VCB set for Q of 5 | at least 4.5, at most 5.5 | 5.6579 | ss_hot fref=3000 | tune | schematic, core extracted | missed |
| differential PSRR, worst from 100 Hz to 100 kHz, f0 of 2 kHz | at least 50 dB | 72.293 dB | ss_hot | psrr | schematic, core extracted | met |
| differential PSRR, worst from 100 Hz to 100 kHz, fixed-seed mismatch | at least 50 dB | no figure from the psrr deck, whose mismatch samples find no operating point; under mismatch the supply ripple reaches the differential output at the slave's centre frequency, where the resonator's Q raises the common-mode ripple that mismatch turns differential |  | psrr |  | missed |
| THD at 200 mV peak differential output, f0 of 1 kHz | at most -45 dBc | -35.086 dBc | ss_cold fref=1000 | tune | schematic, core extracted | missed |
| output noise 100 Hz to 20 kHz, Q of 5, f0 of 2 kHz, .noise with VCF frozen | at most 120 uVrms | 142.51 uVrms | ff_cold | noise | schematic, core extracted | missed |
| supply power while locked at 2 kHz | at most 480 uW | 409.67 uW | tt fref=2000 | tune | schematic, core extracted | met |
| least differential loop phase margin over every op-amp in its place | at least 45 deg | 48.39 deg | ss_cold | stability | schematic, core extracted | met |
| least common-mode loop phase margin over every op-amp in its place | at least 45 deg | 52.18 deg | ff_hot | stability | schematic, core extracted | met |
| reference current after a supply ramp, against its settled value | at least -5, at most 5 % | -3.3962e-05 % | ss_hot | startup | schematic | met |
| model's tuned centre frequency against the transistors', at a 2 kHz reference | at least -2, at most 2 % |  |  | model |  | not measured |
| worst slave centre-frequency error over the model's full-range lock sweep | at least -3, at most 3 % |  |  | model |  | not measured |
| dynamic range from the model | at least 64 dB |  |  | model |  | not measured (stretch) |
| whole circuit locks at a 2 kHz reference after a supply ramp from 0 V | at least 1 | 0 | ss_cold tramp=0.0001 | powerup | schematic, core extracted | missed |
| VCF within 1% of its final value, from release after a supply ramp | at most 20 ms |  |  | powerup |  | not measured |
| slave centre frequency against a 2 kHz reference, tuned after a supply ramp | at least -3, at most 3 % | -1.1336 % | ff_hot tramp=0.0001 | powerup | schematic, core extracted | met |
| vcf less VCF_LO as rst falls, 1 ms after a supply ramp | at least -5, at most 5 mV | -1.7128 mV | tt tramp=0.002 | powerup | schematic, core extracted | met |
| vcfs less VCF_LO as rst falls, 1 ms after a supply ramp | at least -5, at most 5 mV | -1.7133 mV | tt tramp=0.002 | powerup | schematic, core extracted | met |
| slave Q against the ideal equation's Q from the MRC conductances, vcf mid-range: finite op-amp gain | at least -4, at most 4 % | -2.0098 % | ff_hot | biquad | schematic, core extracted | met |
| f0 offset caused by the phase detector's and integrator's DC phase error | at least -0.5, at most 0.5 % | -0.07654 % | ff_hot | pd | schematic | met |
| slave Q with vcf frozen mid-range, VCQ = VCB = 0.25 V | at least 4.5, at most 5.5 | 4.8995 | ff_hot | biquad | schematic, core extracted | met |
| loop crossover over w0/(2Q) at 1, 2 and 3 kHz, from the bias cell's multiplier current, K and dV, with the multiplier's triangle gain | at most 0.5 | 0.49786 | ff_hot | bias | schematic | met |
| f0 at VCF_LO over the band's lowest reference, worst band | at most 0.95 | 0.94151 | ff_cold | bias | schematic | met |
| vcg output impedance at 2 kHz with 272 pF of gates | at most 5000 Ohm | 2384.3 Ohm | ss_hot | bias | schematic | met |
| vcg buffer loop phase margin into 50 pF | at least 45 deg | 82.149 deg | ff_cold | bias | schematic | met |
| vcg buffer loop phase margin into 300 pF | at least 45 deg | 56.613 deg | ff_cold | bias | schematic | met |
| vcf against VCF_HI with no reference tone and the multiplier's offset pulling up | at least -25, at most 25 mV | 12.402 mV | ss_hot | integrator | schematic | met |
| vcf against VCF_LO with no reference tone and the multiplier's offset pulling down | at least -25, at most 25 mV | -13.507 mV | ss_hot | integrator | schematic | met |
| integrator input common mode above vci, worst over vcf's whole range | at most 25 mV | 6.4456 mV | ss_hot | integrator | schematic | met |
| integrator input common mode below vci, worst over vcf's whole range | at least -25 mV | -17.444 mV | ss_hot | integrator | schematic | met |
| integrator input common mode below vci over vcf's whole range, fixed-seed mismatch | at least -25 mV | -18.802 mV | tt sample 5 | integrator | schematic | met |
| integrator input common mode back within 10 mV of vci after a 0.3 V displacement | at most 5 ms | 1.7417 ms | ss_hot | pd | schematic | met |
| slave Q at VCQ = VCB = 0.20 V, vcf frozen mid-range | at least 4.5, at most 5.5 | 4.9013 | ff_hot | biquad | schematic, core extracted | met |
| slave Q at VCQ = VCB = 0.30 V, vcf frozen mid-range | at least 4.5, at most 5.5 | 4.8974 | ff_hot | biquad | schematic, core extracted | met |
| slave against master time constant R1*C of the core alone, same control voltage, extracted | at least -3, at most 3 % | 0.056119 % | ff_hot | core | extracted layout | met |

The powerup rows start the whole channel from 0 V with no initial condition, through a supply
ramp of 100 us or 2 ms, and hold rst for 1 ms after the ramp. rst holds vcf and vcfs within 1.3
to 1.7 mV of VCF_LO, and the channel then locks at tt, ff_cold and ff_hot. At ss_cold and ss_hot
it does not lock within 20 ms of release, after a supply ramp or from the tune bench's operating
point: VCF_LO releases the loop at about half the reference there, and the pull-in is still under
way when the window ends (design notes, section Channel from a supply ramp).

## Layout

The core (every MRC, capacitor unit, band switch and stage S resistor of master and slave, and
the copy of the shifter's load) is drawn by `layout/core.tcl` from the kit's Magic device
generators; `make layout` writes build/layout/core.gds. Master and slave units are interleaved
in common-centroid patterns, described in the design notes (section Core layout). Every bench of
both configurations simulates the core's extracted netlist (capacitance only); the rest of the
channel is still its schematic.

![core layout](doc/core_layout.png)

| figure | value | run |
|---|---|---|
| core | 1274 x 1515 um, 1.93 mm2 | `make layout`, and the lvs item of `signoff run signoff/zarza_tune_core.toml` |
| MIM | 1088 units of 30 x 30 um, 0.98 mm2, and 136 dummy units | `layout/core.tcl` |
| one extraction (Magic, capacitance) | 117 s | pex item of that `signoff run` |
| DRC, Magic and KLayout | 782 s | drc item of that `signoff run` |
| one tune run on the extracted core | 7.4 CPU-minutes | `make cpu-time`, run beside four other simulations |

## Running it

The project needs ngspice (45 was used), the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy,
and the sign-off command `signoff`, which judges every row of the specification. Its last line
is the verdict, and only `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

On a fresh machine, these two commands do all the set-up and then run the main job (the whole
channel locking to a 2 kHz reference at tt) and the tests:

    make setup tune
    make setup test

The channel has no logic of its own, so it has no logic bench, flow or logic fault. The
SystemVerilog model and the datasheet are not built yet (`signoff/pending`). Magic, netgen and
KLayout come with the machine and draw, check and extract the core.

`make test` runs the unit tests of the project's own measurements, then `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`. The whole `.ci/run` on a clean clone
of commit f7dd459 took 92 minutes on 8 cores: about 70 for the channel's configuration, its ten
powerup runs included, and about 20 for the core's (DRC 774 s, LVS 123 s, extraction 123 s).
`make cpu-time` runs one tune run of 29 ms at tt and 2 kHz on one ngspice thread and prints
ngspice's own accounting: 7.4 CPU-minutes (44,100 Newton iterations over 7,529 points) with the
extracted core, run beside four other simulations, against 2.7 CPU-minutes (40,700 iterations
over 7,298 points) on the schematic before the core was drawn, and 19 CPU-minutes for the first
circuit. A powerup run with a 100 us ramp took 8.5 CPU-minutes (59,700 iterations over 8,287
points) inside the channel's sign-off run of this revision. The extracted core holds every MRC
and MIM unit as its own device, where the schematic gives each group one kit instance. `make
levels` records the level plan's benches at every corner, and `make results` writes the results
table from the last sign-off run. `make crossings` runs each block's shortest bench once at the
four crossings of the supply, temperature and passive ranges, outside CI, and `make
crossings-table` prints their table (Design notes, section Crossings). `make dropout` cuts the
reference for 10 ms after the first lock at ss_hot, 3 kHz and 20 mV and prints the relock time
(`SAMPLES=5` adds five mismatch samples, about 40 minutes two runs at a time); its last run is
recorded in the design notes. `make match` measures the master's f0 against the slave's at one
frozen vcf, plain and with eight fixed mismatch seeds, which is the largest line of the f0 error
under mismatch.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ramped up from 0 V in 100 us to 2 ms (the powerup bench's two ramps) |
| inp, inn | input | audio input, common mode at vcm, source 1 kOhm a side |
| outp, outn | output | slave band-pass output, load 2 pF a side |
| refp, refn | input | reference tone, 30 mV peak differential (20 to 40 mV), common mode at vcm, source 10 kOhm a side |
| vcq, vcb | input | Q control, each measured from vcg; Q = 1/(2 - 1.8*VCQ/VCB), so Q = 5 at VCQ = VCB, with VCB from 0.20 to 0.30 V |
| vcg | output | MRC gate reference, from its own buffer (0.9 to 2.4 kOhm at 2 kHz over the corners, bias bench, schematic) |
| vcm | output | signal common mode, 0.40 V |
| band1, band0 | input | coarse range, CMOS levels |
| rst | input | high holds vcf at VCF_LO and ties vcfs to vcf; held at least 1 ms after the supply ramp ends. Released after a ramp, the channel locks at tt, ff_cold and ff_hot, and does not lock within 20 ms at ss_cold and ss_hot |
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
| layout/ | the core's Magic script |
| circuit/ | the biquad's op-amps and the top level, which instantiate the cells |
| benches/ | ngspice decks of the sign-off's benches |
| tools/ | the array generator and the project's own measurements |
| signoff/ | configuration, the copy of the locked limits, and the list of open items |
| doc/ | design review table, design notes, plots |
| tests/ | unit tests; tests/cases holds inputs that the project wrote |
