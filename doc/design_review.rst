Design review findings
======================

The plan of the channel was reviewed twice before any circuit existed. Each finding below gives
the failing case, how severe it is, what the design does about it and the run that shows it.
"None yet" means that no run in the project covers the finding so far. Runs named here are
benches of ``signoff/zarza_tune.toml``, on the schematic before the core was drawn and on its
extracted netlist since.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A one-stage op-amp loaded by the MRC conductances gives a loop gain of 5 to 30 at f0, and
       Q falls to between 1.4 and 4.
     - high
     - Two-stage op-amp, every capacitor in its own op-amp's feedback.
     - ``biquad`` bench (Q against the ideal equation at three vcf points, row
       ``q_opamp_error``); row ``q``.
   * - R2
     - Counting only the integrating MRCs gives 50 pF a side, which puts the output noise at 160
       to 210 uVrms.
     - high
     - Every element counted; 131 pF a side in the 2 kHz band for F near 2.3.
     - ``noise`` bench, with the share of each device group; row ``noise``.
   * - R3
     - A one-stage op-amp cannot reach the needed gain within the power limit.
     - high
     - Two-stage op-amps near 12 uA each.
     - Row ``power``; ``biquad`` bench prints the supply current.
   * - R4
     - The loop needs a multiplier current of a few nA; a strong-inversion multiplier cannot
       give it, and the integrator's offset then sets a phase error.
     - high
     - Weak-inversion current-steering multiplier whose tail comes from a replica of the tuned
       conductance; drains at the integrator's virtual grounds.
     - ``pd`` bench (full-scale current, DC phase error, f0 offset); row ``pd_f0_offset``.
   * - R5
     - An 80 mV reference drives the master out of the MRCs' linear range and moves f0 by 3 to 6 %.
     - medium
     - Reference of 30 mV peak differential (20 to 40 mV) through 10 kOhm a side.
     - None yet: ``make reference-level`` runs ``tune`` at 20 and 40 mV at tt and has not been
       run. The master now runs at a gain of Q/2, which cut a 4 % lock offset at 30 mV to 0.7 %.
   * - R6
     - Far from lock, DC offsets can hold the limiters still; without an upper clamp vcf can run
       to the rail.
     - high
     - Identical AC coupling in both limiters, clamps at VCF_LO and VCF_HI.
     - ``make dropout``: ``tune`` at ss_hot, 3 kHz and 20 mV with a 10 ms reference dropout, on
       the plain corner and five mismatch samples, relocks in 6.7 to 17.8 ms (design notes).
   * - R7
     - The first corners did not reach the ends of K/C.
     - medium
     - Corners ff_cold and ss_hot.
     - Every locked row runs at all five corners; the corners are still failing rows (pending).
   * - R8
     - A ripple low-pass inside the loop leaves about 16 deg of margin.
     - high
     - Ripple filtered only on the way to the slave; crossover at or under half of w0/(2Q).
     - ``tune`` prints the overshoot of dV and the ripple at the slave; the ff_cold run at
       1 kHz belongs to the corners' work.
   * - R9
     - The shifter loads only the master, which offsets the slave by 0.4 to 0.7 %.
     - medium
     - Shifter capacitors a quarter of the biquad's; a dummy copy of its load on the slave.
     - Row ``f0_error`` at tt.
   * - R10
     - A PSRR bench with vcf frozen hides the supply's path through the tuning loop.
     - medium
     - The ``psrr`` bench keeps the integrator live and holds only its DC level.
     - ``psrr`` bench; rows ``psrr`` (72.3 to 82.1 dB on the extracted core) and ``psrr_mismatch``
       (missed: under mismatch the supply ripple reaches the differential output at the slave's
       centre frequency; the deck finds no operating point in its mismatch samples, so it gives
       no figure there).
   * - R11
     - Zero crossings of the ring-down give the damped frequency, 0.5 % low at Q = 5.
     - medium
     - f0 and Q from the poles of a linear-prediction fit of the ring-down.
     - Unit test on a synthetic damped sine at 2 kHz and Q = 5 (``tests/test_measure.py``).
   * - R12
     - The f0 error items added linearly exceed 3 %.
     - medium
     - RSS budget of 1.75 % with the finite-gain line. The match bench measures its largest
       line, master against slave at the same vcf: 4.32 % sigma at 1 kHz and 2.79 % at 3 kHz,
       0.36 % and 0.27 % with no mismatch in the op-amps (tt, eight seeds, schematic).
     - ``make match``; row ``f0_error_mismatch`` (open). The datasheet budget is not built.
   * - R13
     - Lock measured on vcf passes a loop that is still far from its final f0.
     - medium
     - Lock measured on dV at the slave, after the low-pass.
     - ``tune`` prints dV at the slave at the lock crossing and at the end; row ``lock_time``.
   * - R14
     - Extraction and 25 or more whole-circuit transients exceed CI's time.
     - medium
     - One whole-circuit run within 4 CPU-minutes.
     - The CPU time of one ``tune`` run is given in the README.

Second review
-------------

A second reading of the plan and the specification, with nothing simulated, raised three cases.
Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The multiplier only sinks current from the integrator's inputs, about 1 nA each on
       average, and nothing held their common mode, so they would drift by volts over seconds
       and take the input pair or the multiplier out of range after the benches end.
     - high
     - A slow common-mode loop in the integrator drives balancing PMOS sources into both inputs
       and holds them at vci = 0.60 V. The single-ended integrator keeps that loop.
     - ``pd`` bench: recovery from an input common mode displaced by 0.3 V, row ``cm_recovery``
       (1.07 to 1.74 ms at the five corners); row ``integrator_input_cm_mismatch`` under
       mismatch (open).
   * - S2
     - R2 and R_B work at different overdrives, so mobility reduction moves their ratio and,
       nine times larger, Q; one VCQ, VCB pair can be centred but Q still moves with VCB at a
       fixed ratio.
     - high
     - First R2's width was set so that Q = 5 at VCB = 0.25 V, VCQ = 0.45 V, which left Q moving
       by about +-10 % over VCB at tt. R2 is now nine and R_B five identical units, so Q = 5 at
       VCQ = VCB, and the pin table limits VCB to 0.20 to 0.30 V.
     - ``biquad`` bench, rows ``q_vcb_low`` and ``q_vcb_high`` (4.90 to 4.99 at every corner).
   * - S3
     - With the multiplier's current set by a replica of the tuned conductance, the loop's
       crossover varies as 1/dV over the corners, so a loop fast enough at ss_hot is too fast
       for the envelope pole at ff_cold, and the 20 ms lock limit is tight at ss_hot.
     - medium
     - The slave low-pass works in strong inversion, which took its slewing lag out of the lock
       (ss_cold from 21.6 to 15.0 ms). The multiplier current now follows K*dV^2, so the
       crossover stays at 0.41 to 0.50 of w0/(2Q) at every corner (see C4). ss_hot still does
       not settle at 2 kHz (open).
     - ``bias`` row ``crossover``; row ``lock_time`` at ss_hot (open); ``tune`` prints the
       overshoot at ff_cold with a 1 kHz reference.

Review of the first circuit
---------------------------

The first circuit was read as netlists and waveforms after a whole sign-off run on a clean clone,
and parts of its benches were rerun. Each case below was shown by a run or by arithmetic on the
netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The slave alone, with vcfs held stiff, gives -35.6 dBc at 1 kHz and 200 mV peak
       differential, because stage A swings 141 mV a side and the vcg devices' drain ends pinch
       off at the peaks (Vov_lo 0.12 V).
     - high
     - Open. The level plan in the design notes measures the present and a proposed point at
       every corner; neither meets THD and noise together, and automatic band selection is the
       change named to close both.
     - ``levels`` bench (``make levels``); row ``thd`` (open).
   * - C2
     - Noise follows F = 1 + 2*Vov_lo/dV and is largest at ff_cold (141 uVrms); the op-amps
       give 40 %.
     - high
     - Open, with C1: the level plan gives the noise of both points and the fit that ties the
       op-amps' share to F squared.
     - ``noise`` bench at every corner; row ``noise`` (open).
   * - C3
     - The integrator op-amp's outputs sit near vcg, where its common-mode sense has no
       headroom: at ss_hot the output common mode is 1.38 V and at ss_cold the common-mode loop
       gain is under one, so stability is not measured at either ss corner.
     - high
     - A single-ended integrator with an amplifier of its own, whose one output is vcf; its
       inputs stay at vci. Both stability rows are met at every corner. Under mismatch the
       integrator is not yet robust (open).
     - ``stability`` at every corner; ``pd`` rows ``pd_f0_offset`` and ``cm_recovery``;
       ``integrator`` rows, with a mismatch row (open).
   * - C4
     - I_pd follows K*dV, so the crossover goes as K (1.9:1 over the corners); ss_hot did not
       settle in 24 ms, and an unsettled run printed the window's end as its lock time.
     - high
     - I_pd from a replica as 0.27*K*dV^2 scaled by the band's units, so the crossover stays at
       0.41 to 0.50 of w0/(2Q); VCF_LO from a K-cancelling replica; the tune bench prints a lock
       time only after dV has stayed within 1 % for 5 ms.
     - ``bias`` rows ``crossover`` and ``release_level``; rows ``lock_time`` and ``function``.
   * - C5
     - vcg is a node of about 200 kOhm under 58 pF of MRC gates and carries 0.55 mV at twice
       the tone.
     - medium
     - A two-stage buffer of its own drives vcg (0.9 to 2.4 kOhm at 2 kHz).
     - ``bias`` rows ``vcg_impedance``, ``vcg_buffer_margin_light`` and
       ``vcg_buffer_margin_heavy``.
   * - C6
     - With unequal Q-MRC widths Q follows the absolute overdrive (5.90 at ss_cold with
       VCB = 0.20 V, 4.19 at ff_hot with 0.30 V), and the op-amps' loop gain near 280 puts Q
       6.7 % low at ff.
     - high
     - R2 of nine and R_B of five identical units, Q = 5 at VCQ = VCB; output stages of A, B
       and G at four units and S at two.
     - ``biquad`` rows ``q_frozen``, ``q_vcb_low``, ``q_vcb_high`` and ``q_opamp_error``; row
       ``q``.
   * - C7
     - The printed f0 was the ring-down's large-signal frequency, 0.3 to 0.85 % below its
       small-signal end.
     - medium
     - The tune bench takes f0 and Q from the ring-down below 20 mV peak differential and
       prints the large-signal f0 and the shift beside them.
     - Rows ``f0_error`` and ``f0_error_mismatch``; ``tools/tune_post.py`` tests.
   * - C8
     - Mismatch samples were unsettled runs, and every psrr sample lost its operating point.
     - high
     - Unsettled runs print no lock time and fail plainly. The tune and integrator benches hold
       each limiter's gain node decided for the operating point, so every sample reaches its
       own operating point and locks. The ``match`` bench puts the f0 spread between master and
       slave at the same vcf, mostly from the op-amps' pmos bias diodes (design notes). The
       psrr samples' operating point is open.
     - Rows ``f0_error_mismatch`` and ``integrator_input_cm_mismatch`` (met),
       ``psrr_mismatch`` (missed); ``make match``.
   * - C9
     - One tune run cost 19 CPU-minutes and CI 78 to 88 minutes.
     - high
     - Parallel kit copies as one instance with ``m`` and ``mult``, KLU in transients, and
       capacitance on the limiters' edge nodes and the multiplier's tail, where the iterations
       were found (design notes).
     - ``make cpu-time``; the README gives the figure.

Review of the revised plan
--------------------------

The revised plan was read against the specification and the first circuit's figures. Each case
is arithmetic on the first circuit's values.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With Vov_lo at 0.28 V and a 2.5:1 fine range, F reaches 5.2 at ff_cold, and 240 pF a
       side leaves the noise near 127 uVrms.
     - high
     - Confirmed by the level plan (F = 5.0 and 168 uVrms at ff_cold on the proposed point).
       The rebuild waits for a decision on band selection.
     - ``levels`` and ``noise`` benches at every corner.
   * - V2
     - The output stages cannot drive F*G: at ff_cold in band 0 stage A must source 3.1 uA
       peak against a 2 uA pull-up.
     - high
     - Output stages at four units (8 uA a side) in A, B and G; the level plan measures
       gm2/F*G of 21 to 29 today and asks for five units at the proposed point.
     - Rows ``q_opamp_error``, ``q`` and ``power``.
   * - V3
     - With I_pd proportional to dV^2 the loop starts slowly from a fixed VCF_LO (about 23 ms at
       ss_hot).
     - medium
     - VCF_LO from a replica in which K cancels. The release still follows the poly resistor
       and the MIM, so it lies at 0.52 to 0.94 of the band's lowest reference.
     - Rows ``lock_time`` and ``release_level``; the tune bench prints the overshoot at
       ff_cold with a 1 kHz reference.
   * - V4
     - A differential integrator's other output runs to about 0.3 V with no reference tone,
       out of any sense range.
     - high
     - The single-ended integrator of C3.
     - ``integrator`` rows ``integrator_no_tone_high`` and ``integrator_no_tone_low``; the relock
       after a lost tone, ``make dropout`` (see R6).
   * - V5
     - Larger capacitors and fourteen Q units add about 2200 equations.
     - medium
     - Each Q group is one MRC whose kit devices carry ``m`` and ``mult``, and each capacitor
       group one MIM instance, which keeps each group's mismatch. The extracted core gives every
       unit its own device again, and a tune run takes 6.0 CPU-minutes against 2.7 on the
       schematic.
     - ``make cpu-time``.

Review of the layout
--------------------

The drawn core was read in its script, its extracted netlist and its sign-off run. Each case
names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A process gradient across the core moves the slave's R1*C against the master's, which
       the loop cannot see.
     - high
     - Common-centroid patterns: m s s m rows in the MRC pair cells, m s s m quads of every
       capacitor group, m s s m resistors. Master and slave centroids coincide in x and y.
     - No run applies a gradient; the patterns are read in ``layout/core.tcl``. Row
       ``f0_match`` on the extracted core measures what the wiring leaves (within 0.06 %).
   * - L2
     - Wiring capacitance between master and slave nodes couples the reference tone into the
       slave and loads the two biquads unequally.
     - medium
     - Master and slave take the same buses in the same rows. The extraction gives 2.2 pF
       between the outputs of one stage (m_a_p to s_a_p), 0.5 pF between its virtual grounds,
       and about 4.6 pF across each fixed group's plates, equal in master and slave.
     - Row ``f0_match`` and every bench of ``signoff/zarza_tune.toml`` on the extracted core;
       no run isolates the crosstalk.
   * - L3
     - Units at the array's edge see different neighbours and etch than inner ones.
     - medium
     - A ring of 136 dummy MIM units and a dummy row at each end of every MRC pair cell and the
       resistor row, every terminal on vss.
     - DRC and LVS of ``signoff/zarza_tune_core.toml`` (the dummies are shorted and dropped);
       no run models edge effects.
   * - L4
     - The band switches inject charge into the virtual grounds when a band changes, and their
       junctions load the switched plates.
     - low
     - Switches at the array's edge, off the plate buses; the band is set from the reference
       frequency, which the chip generates.
     - Row ``f0_match`` covers band 2's switches in place; no run switches a band while locked.


Review of the power-up
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - From a supply ramp the integrator drives vcf under vcg, and the shifter and slave latch.
     - high
     - rst pins the integrator's inputs at vci and vcf at VCF_LO.
     - ``powerup`` bench, rows ``powerup_*``.
