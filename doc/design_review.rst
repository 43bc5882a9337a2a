Design review findings
======================

The plan of the channel was reviewed twice before any circuit existed. Each finding below gives
the failing case, how severe it is, what the design does about it and the run that shows it.
"None yet" means that no run in the project covers the finding so far. Runs named here are
benches of ``signoff/zarza_tune.toml`` on the schematic; no layout exists yet.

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
     - None yet (the dropout and five-seed runs belong to the corners' and mismatch work).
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
     - ``psrr`` bench; rows ``psrr`` and ``psrr_mismatch``. The hold now puts the slave at 2 kHz
       at the plain corners, where the symmetric schematic gives no figure of meaning; in the
       mismatch samples its operating point is not found yet (design notes).
   * - R11
     - Zero crossings of the ring-down give the damped frequency, 0.5 % low at Q = 5.
     - medium
     - f0 and Q from the poles of a linear-prediction fit of the ring-down.
     - Unit test on a synthetic damped sine at 2 kHz and Q = 5 (``tests/test_measure.py``).
   * - R12
     - The f0 error items added linearly exceed 3 %.
     - medium
     - RSS budget of 1.75 % with the finite-gain line.
     - None yet (``f0_error_mismatch`` and the datasheet budget belong to the mismatch work).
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
       and holds them at vci = 0.60 V; the output common mode is vcg.
     - ``pd`` bench: recovery from an input common mode displaced by 0.3 V, row ``cm_recovery``
       (0.5 to 0.9 ms at the five corners).
   * - S2
     - R2 and R_B work at different overdrives, so mobility reduction moves their ratio and,
       nine times larger, Q; one VCQ, VCB pair can be centred but Q still moves with VCB at a
       fixed ratio.
     - high
     - R2's width is set so that Q = 5 at VCB = 0.25 V, VCQ = 0.45 V, and the pin table limits
       VCB to 0.20 to 0.30 V. Q still moves by about +-10 % over that range at tt, so the case
       stays open.
     - ``biquad`` bench, rows ``q_vcb_low`` and ``q_vcb_high`` (open: 5.90 at ss_cold and 4.19 at
       ff_hot).
   * - S3
     - With the multiplier's current set by a replica of the tuned conductance, the loop's
       crossover varies as 1/dV over the corners, so a loop fast enough at ss_hot is too fast
       for the envelope pole at ff_cold, and the 20 ms lock limit is tight at ss_hot.
     - medium
     - The slave low-pass now works in strong inversion, which took its slewing lag out of the
       lock (ss_cold from 21.6 to 15.0 ms). The crossover itself is unchanged, so ss_hot still
       settles too slowly and the crossover at ff_cold belongs to the corners' work.
     - Row ``lock_time`` at ss_hot and ``tune`` overshoot at ff_cold (open).
