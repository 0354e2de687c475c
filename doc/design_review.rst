Design review
=============

The plan was reviewed before design, and a second reading of the plan followed. Each line gives the
failing case, its severity (S serious, M moderate, m minor), the fix or the reason for none, and the test
or run that covers it. "Exists" says whether that test is in the project now. Status is what the first
cut shows at the typical corner.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 32 4 28 20 10

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Test or run
     - Exists
   * - DR1
     - The swap cancels only the comparator's own offset. Pedestal, hold leakage and INP ripple land with the
       same sign in both windows and can hide a 0.1 pA drift at ss_cold.
     - S
     - The sensor is budgeted as charge per window. SW2 is charge-balanced by a half-size dummy. The sensor
       model carries the pedestal outside the swap, taken from a hold-mode transistor run.
     - trim_search (resolution_pa) at every corner and mismatch sample
     - yes
   * - DR2
     - Dummies switched on the same phase as S3 share their charge between A and B and trim nothing.
     - S
     - Three phases, ph3 (S3) inside ph2 (dummies) by at least 5 ns at both edges.
     - trim_sweep at every corner with the real clock generator; planted fault that removes the nesting
     - bench yes, fault no
   * - DR3
     - Slow gate edges split the switch charge unequally and give a built-in current of 1.4 to 3.2 pA.
     - S
     - Gate edges of 1 ns or less at ss_cold, built-in current at most 0.5 pA at tt.
     - trim_sweep (untrimmed current, hold-to-normal difference), trim_search (both sources, three levels)
     - yes
   * - DR4
     - An ideal source stood in for the main amplifier on OUT in the input-current benches.
     - S
     - Every input-current bench instantiates the whole ourazb with its loop running.
     - trim_sweep, trim_search
     - yes
   * - DR5
     - Output offset storage folds the offset amplifier's wideband noise far above 40 nV/rtHz.
     - S
     - Continuous integration over ph1; storage in ph3 with a time constant of about 5 us; G near 0.25.
     - noise_model with a closed-form folding test
     - no
   * - DR6
     - The trimmed-current sum did not close (1.18 pA at ff_hot).
     - S
     - The per-sample line is anchored on transistors at codes 0, 16 and 31.
     - trim_search prints the code and the model error at it
     - yes
   * - DR7
     - Power-up with the clock running can lift a boosted gate past 3.6 V.
     - S
     - Every phase stays low until the bias is ready and four periods have passed.
     - startup (settle_us, max_terminal_v)
     - yes
   * - DR8
     - A vdd bootstrap on the T-switch puts SW1's gate at 5.1 V.
     - M
     - Constant-VGS drive for SW1 and SW2.
     - startup (max_terminal_v covers sample_hold)
     - yes
   * - DR9
     - HOLD and STROBE on the phase edges keep a skew-dependent INP step.
     - S
     - HOLD, STROBE and SWAP are retimed to one point in the middle of ph2.
     - hold-mode run with HOLD skewed by 20 ns
     - no
   * - DR10
     - Default tolerances cannot resolve 0.01 pA, and the CPU time was not budgeted.
     - M
     - A charge meter integrates the source current with the simulator's own integration. Tight tolerances,
       known-answer cases, CPU seconds per period measured and used to size the benches.
     - tests/test_charge.py (0, 0.01 and 0.02 pA known answers at both tolerance sets); the input-current
       benches run at reltol 1e-4, abstol 1e-14, vntol 1e-7, chgtol 1e-18 for CPU time (signoff/pending,
       tolerances)
     - yes
   * - DR11
     - An input step inside ph1 corrupts the stored null for several periods.
     - M
     - None. The recovery time is reported.
     - buffer_step at ss_cold, run by hand as `make step` outside CI (687.5 us)
     - yes
   * - DR12
     - ac_buffer missed the drivers' reset load on OUT.
     - m
     - ac_buffer measures small steps inside the running buffer in ph1 and in ph2 and keeps the lower
       bandwidth and phase margin, so the state that loads OUT most counts.
     - ac_buffer
     - yes
   * - DR13
     - Nothing drove vref.
     - m
     - bias_reference makes vref.
     - every whole-buffer bench
     - yes

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 4 28 20 10

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Test or run
     - Exists
   * - R1
     - Constant-VGS sample-and-hold gates, lifted once, float in normal operation, leak off and stall INP a
       threshold below the gate after the input moves.
     - S
     - SW1 and SW2 are each two boosted switches refreshed alternately inside ph2 while HOLD is low, so one
       always conducts.
     - sample_hold block bench (step 0.2 to 1.5 V, power-up with OUT at 0 V); buffer_step on the whole
       buffer (OUT back within 2 uV of IN after 0.2 to 1.5 V at tt)
     - yes
   * - R2
     - Two swapped windows detect the comparator offset but do not cancel it, so about a quarter of parts
       miss the 0.1 pA decision.
     - S
     - Not built yet: a preamplifier that stores its offset before each STROBE. Listed in signoff/pending
       (comparator_offset).
     - trim_search (resolution_pa) over mismatch samples
     - no
   * - R3
     - Switched-capacitor charge noise (kT times CA per period) accumulates on CH and was missing from the
       sensor budget.
     - S
     - The sensor model adds the accumulated charge noise.
     - trim_search (charge_noise_mv, resolution_pa)
     - yes
   * - R4
     - The polarity from input current through DECISION to the trim code was undefined.
     - S
     - Polarities fixed in the design: a higher code draws more current into IN, DECISION high in window
       1 means OUT above IN, and a bit is cleared only for a low then high pair.
     - decision_polarity: the whole buffer in hold with IN moved 2 mV above and below OUT, strobed at
       both SWAP levels, against the logic's rule (a project row, met at tt); sar_bench; tests/test_sensor.py
     - yes
   * - R5
     - The trim input level was left open, but the 1 pA budget depends on it.
     - M
     - Trim at 0.85 V. The tolerance of that level is not specified yet.
     - trim_search trims at 0.85 V only; listed in signoff/pending (trim_level)
     - partly
