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
     - trim_sweep at every corner with the real clock generator; the planted fault
       tests/faults/nesting_removed.patch (ph3 ends one delay after ph2), which gave step_min_pa
       -0.0067 pA against 0.193 pA in trim_sweep at tt. It runs with `signoff run --release` only.
     - yes (fault with --release only)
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
     - benches/blocks/hold_skew.sp at ss_cold and ff_hot, HOLD moved by -20, 0 and +20 ns against the
       rising clk edge (block level, schematic, run by hand): the held INP step changes by at most
       0.0001 mV against the 0.1 mV limit
     - yes, not in CI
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

Review of the first cut
-----------------------

The first cut was read as a design review (netlists, benches, pending list), some of its claims were
checked with block runs, and one CI run was made in a fresh clone. Figures are from the schematic. Block
figures come from the development decks in benches/blocks/ run with the corner's models, and whole-buffer
figures from `signoff sim` runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 32 4 28 20 10

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Test or run
     - Exists
   * - FR1
     - In sample_hold the 100 kOhm hold_late node gated the pull-up next to the sw1_b plate, whose channel
       kicked it from -0.73 to +0.60 V at every ph2 edge in clocked operation (4.03 V against vdd at tt,
       4.54 V at ff_hot in sample_hold_tran).
     - S
     - hold and hold_late gate the vdd ends of the plate pull-ups, seenb the vdd end of path a with a
       hold-gated NMOS emptying its middle node, and the ph2b and plate_b2 pull-downs are wider. The
       worst pair in sample_hold_tran is now 3.39 V at tt, 3.09 V at ss_cold and 3.71 V at ff_hot,
       where reset_b and the plates dip 50 to 110 mV below vss at their edges. The ff_hot excess is
       open (terminal_voltage in signoff/pending).
     - sample_hold_tran (every terminal pair of the cell, power-up and clocked, tt, ss_cold, ff_hot);
       startup (terminal_voltage)
     - yes, failing at ff_hot
   * - FR2
     - The dummy gates seemed to reach 3.72 V at ff_hot in switch_core_tran, 0.42 V above the capacitor
       ratio.
     - M
     - No clamp. The 3.72 V was the ph3 line dipping 0.12 V below vss, read as vdd minus the lowest logic
       node. The boosted gates peak at 3.48 V at ff_hot with IN at 1.5 V (3.47 V from the ratio), and
       the end steps at ss_cold stay 0.172 pA at 0.2, 0.85 and 1.5 V. The block's worst pair was 3.89 V
       at ff_hot, in the DAC logic, where a NOR's middle node floated above vdd; each NOR now empties
       it. Behind the level shifters the code lines dip to -0.20 V at ff_hot (3.80 V, open).
     - switch_core_tran (every terminal pair; codes 0, 16 and 31 at 0.2, 0.85 and 1.5 V; ff_hot and
       ss_cold)
     - yes, failing at ff_hot
   * - FR3
     - Only Cref and the ph1 switches held the integrator's plus and minus. In az_loop over 20 ms plus
       drifted from 0.85 to 1.14 V at tt (vref 1.10 V), and the pair's tail fell to 0.14 V.
     - S
     - A common-mode loop in the integrator: a PMOS pair compares plus and minus with vref in ph1 and
       drives two equal 12 nA sinks on the offset amplifier's outputs. Its gates rest at vref outside
       ph1, so the stored sinks absorb its standing current and mismatch. Plus stays within 4 mV of vref
       from 5 ms on at every corner and G is unchanged (0.25, 0.21 and 0.27). At ss_cold the tail keeps
       0.17 to 0.20 V, about 50 mV above the pair's limit.
     - az_loop over 20 ms at tt, ss_cold and ff_hot, with an offset step at 10 ms
     - yes
   * - FR4
     - startup read a bias stuck at zero current as settled (0 us), and at ff_hot vref left its 2 % band
       406 us after the ramp.
     - S
     - The bench fails when ready is low at the end or vref ends outside 10 % of its design value, and
       counts settling to ready and to vref's band. The cause at ff_hot was OUT's first slew pulling
       pbias and so the tap current; the tap filter is now 15 pF. Counted this way the 3.75 pF ready
       delay failed every corner, so it is 1 pF. The terminal check runs at codes 0 and 31 through
       power-up and clocked operation.
     - startup at tt, ss_cold and ff_hot (44.6, 53.6 and 35.4 us on the cell alone with the first-cut
       sample-and-hold, `signoff sim ... startup`); tests/test_settling.py, tests/test_startup.py
     - yes
   * - FR5
     - Each input-current figure came from one period, often one period after a step of IN, while the
       loop removes about a quarter of an error a period and the current moves by about 4 pA per mV of
       OUT minus IN.
     - S
     - Every trim-search window is two whole periods that must agree within 0.005 pA, or the bench fails,
       and it prints OUT minus IN at each window. With the clock stopped low the buffer rests in ph2 with
       ph3. The loop is not faster yet: a step of IN or a change to 10 MOhm needs about 18 periods, which
       CI's hour cannot hold, so the trim search fails at the first unsettled window. The trim sweep's
       per-code windows are still one period each.
     - trim_search (at tt the 10 MOhm window at 0.85 V read -0.1515 and -0.1374 pA in consecutive
       periods six periods after the source change, `signoff sim ... trim_search --corner tt --samples 2`);
       tests/test_charge.py (steady current, decay in both signs, drift at the limit)
     - yes, failing
   * - FR6
     - The hold capacitance came from INP's drift at each code, near zero at code 16, and went negative
       in two samples.
     - S
     - IN steps up by 2 mV inside one hold and back inside the next, and the two resample charges give
       the capacitance. The bench fails outside 1 to 15 pF.
     - trim_search (4.05 and 4.08 pF at tt samples 1 and 2, the run above); tests/test_hold.py (known
       answers, both current signs, swapped order, implausible values)
     - yes
   * - FR7
     - No known answer showed that the benches' tolerances and windows read a clocked MOS switch's charge.
     - M
     - A 1 pF capacitor moved by two HV NMOS between IN and IN minus 0.3 mV, from 1 kOhm and 10 MOhm,
       against the closed-form periodic steady state.
     - tests/test_charge.py (9.620 against 9.600 pA from 1 kOhm, 8.347 against 8.333 pA from 10 MOhm)
     - yes
   * - FR8
     - The sensor: comparator noise and node A taken from budgets, no stored comparator offset, 4 to 7 pF
       at INP in hold, the logic's window and the model's given as different numbers, and 4 to 5 pF of
       comparator filter on IN.
     - S
     - (b), (e) A preamplifier with output offset storage precedes the StrongARM latch. Its stored sinks
       are diodes until the retime cell's release at the eighth tick after HOLD, so OUT minus IN and the
       offsets of its pair and mirror are stored together. IN sees one swap gate and one 80 um2 gate
       (about 0.18 pF), and the latch's kick stays behind the preamplifier. (d) The model's hold time is
       derived from the logic's parameters (512-period window, HOLD at count 8, strobe at the last count:
       503 periods), and a test reads them from the RTL; the decision sees the 495 of them from the
       release to the strobe, and the pedestal of HOLD's edge, stored at the release, is left out of the
       model. (a) The preamplifier's noise has a .noise estimate (25 to 31 uV), but the sensor model
       still uses its 0.12 mV budget, and (c) INP in hold is not reduced (sensor_budget in
       signoff/pending).
     - comparator_tran and comparator_noise (block benches at tt, ss_cold and ff_hot); trim_search
       (comparator_offset_mv); decision_polarity at tt; tests/test_sensor.py; sar_bench
     - partly
   * - FR9
     - ac_integrator retyped the integrator's switches and capacitors, so a change to the cell never
       reached integrator_phase_margin.
     - M
     - The deck instantiates the integrator cell with ph1 held at its port and a 1 GH choke from out to
       inn, reads the return ratio from the two-port of out and the amplifier's minus input, and takes
       the first crossing where the gain falls through unity (it rises through unity near 65 Hz). The
       method gave 101.95 deg against the old gate break's 102.02 deg on the old topology at tt.
     - ac_integrator (101.7, 102.6 and 102.6 deg at tt, ss_cold and ff_hot)
     - yes
   * - FR10
     - The nominal netlist has about 0.1 mV to null, so the function row cannot tell a working loop from
       a broken one.
     - M
     - buffer_tran prints the null correction and the error at the start and the end. `make mc SEEDS=8`
       runs buffer_tran and the code-16 current over eight fixed seeds at tt, tabled in doc/mc.md.
     - make mc (doc/mc.md)
     - yes
   * - FR11
     - An input step kicks the loop: while OUT slews, the offset amplifier sees the whole slewing error in
       ph1 and the integrator takes it (688 us to recover within 50 uV after 0.2 to 1.5 V at tt, 0.72 mV
       peak period error).
     - M
     - The offset amplifier's outputs come from a pair on a 45 nA tail, which limits the differential
       current to about 23 nA a side with the gain unchanged. buffer_step now prints the peak period
       error.
     - buffer_step at tt, ss_cold and ff_hot (recovery 438, 375 and 375 us, peak 0.28, 0.16 and
       0.22 mV, `signoff sim ... buffer_step`); az_loop (G 0.250 at tt); tests/test_recovery.py
     - yes

Later findings
--------------

Found while closing the corners, each from a run named in the row.

.. list-table::
   :header-rows: 1
   :widths: 6 32 4 28 20 10

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Test or run
     - Exists
   * - L1
     - With Cint at 12 pF the auto-zero loop gains 0.25 a period, so after a step of IN or a change of
       source the input current needs about 18 periods before two periods agree within 0.005 pA, and
       every trim search in CI stopped at an unsettled window.
     - S
     - Cint and Cref are 4.5 pF: G is 0.56, 0.48 and 0.59 at tt, ss_cold and ff_hot in the az_loop block
       bench, an offset step is nulled within 50 uV in 6 to 8 periods, and the trim search waits 8
       periods after each change.
     - az_loop (block bench at tt, ss_cold and ff_hot); buffer_step at tt (250 us); trim_search
     - yes
   * - L2
     - Between strobes the comparator's tail device is off and the PMOS pair's common source floats a
       threshold above the inputs. After a step of IN it creeps down through the pair's subthreshold
       current and draws a current from IN that falls as a power of time (4.1 pA one period after a
       0.65 V step at tt, 0.70 pA nine periods later), with the clock running or stopped.
     - S
     - An NMOS parked the tail at vss between strobes (0.0300 to 0.0297 pA in the same clock-stopped
       run). The preamplifier of FR8 then took the latch off IN, and IN now sees only the preamplifier's
       biased pair.
     - A clock-stopped whole-buffer run with a step of IN (made by hand, not kept as a bench);
       trim_search's 0.2 V and 1.5 V windows
     - partly
   * - L3
     - On the extracted core the largest trim step was 0.475 pA at tt and 0.554 pA at ff_hot (code 15 to
       16) against the 0.4 pA limit. About 1.03 fF of wiring from each dummy gate to its own switch node
       adds to the dummy's 1.26 fF of charge per volt; the plate tracks add about the same share to
       every bit.
     - M
     - The dummy drivers' boost and ground capacitors are doubled with r kept at 0.50, so a unit moves
       the gate by vdd/634. Steps are 0.153 to 0.266 pA at tt and 0.127 to 0.303 pA at ff_hot. The core
       grows by 3.8 % and the clock2 edge from 0.55 to 0.82 ns at ff_hot.
     - trim_sweep on the extracted core at every corner (CI); switch_core_tran at codes 15 and 16
     - yes
   * - L4
     - The trim search (about 110 clocked periods) and trim_sweep (65) did not fit CI: the run on the
       drawn core and the preamplifier comparator stopped at CI's 7,200 s with the ff_hot searches still
       running. After the 1.3 V step to 1.5 V the current needed about 13 periods at G 0.5.
     - S
     - Cint and Cref 3.2 pF (G 0.56 to 0.72 after the offset step in az_loop). trim_search reads each
       level once (60 clocked periods), the 10 MOhm reading of every level is the record
       `make trim-record`, and trim_sweep dropped its three hold tests (47 clocked periods).
       The switch core's configuration now runs beside the buffer's, and decision_polarity runs its four
       cases as four jobs of 23 periods; the CI run of commit "decision_polarity: one job a case; ..."
       took 5,067 s, still over the 60-minute budget (ci_time in signoff/pending).
     - The CI run named; tests/test_trim_search.py checks the waits of both plans,
       tests/test_decision_polarity.py the cases
     - partly
   * - L5
     - Through 1 kOhm at 0.2 V consecutive periods differed by up to 0.0135 pA with no trend while OUT
       minus IN stayed within 0.01 uV (tt sample 2, in two runs), so the window's agreement test failed
       on numerical noise of the source current.
     - M
     - The 0.2 V window is read through 10 MOhm, which smooths the source current (periods within
       0.0008 pA of each other in the earlier run of the same sample).
     - trim_search at every corner (CI)
     - yes
   * - L6
     - The clock-stopped windows at 0.85 and 0.2 V follow a step of IN with the clock stopped, so nodes
       that floated at the earlier level may still leak into IN. At ff_hot (sample 2, a `signoff sim`
       run of trim_search) the stopped current read -0.56 pA at 0.2 V against +0.12 pA clocked, which
       makes 0.69 pA of the clock-related figure, while at 0.85 and 1.5 V the two agreed within 0.04 pA.
     - M
     - None yet. A stop of the clock right after each level's clocked window, with the next level's step
       at the restart, would give each level a reference in the same state.
     - trim_search at ff_hot (CI)
     - no
   * - L7
     - startup's 1 ms ramp run stops with "timestep too small" at node in (tt at 474 us, ss_cold at
       589 us), and buffer_tran did so at ss_cold and 0.85 V (146 ns), so CI has no startup or
       terminal-voltage figure.
     - S
     - in now carries its 40 fF wire load, which mends buffer_tran and startup at ss_cold (`signoff sim`).
       The stop at tt came at the moment the HOLD, STROBE and SWAP level shifters flipped from the wrong
       power-up state (y high with a low input, until vlogic reached 0.57 V). Each shifter now has 20 fF
       from y to vss and from yb to vdd, which starts it in the state of a low input; startup at tt
       passes (`signoff sim`: 44.6 us, 3.51 V). In the CI run of commit "decision_polarity: one job a
       case; ..." startup and buffer_tran passed at every corner and input level.
     - startup and buffer_tran at every corner (CI)
     - yes


Trimmed-current figures and CI room
-----------------------------------

Found by a review of the landed sign-off run and of the plan's revision after the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 32 4 28 20 10

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Test or run
     - Exists
   * - SR1
     - The clock-stopped reference of each level was read after all clocked windows, stepping IN down
       with the clock stopped and always through 1 kOhm, so at ff_hot the 0.2 V reference read -0.56 pA
       against +0.12 pA clocked (L6). Two agreeing periods also passed a decay of 3 % a period that was
       still 0.17 pA from its end.
     - S
     - Every clocked window is followed by its own clock-stopped window at the same level and through
       the same source; the next level starts with the clock. A window is three periods, refused unless
       they agree within 0.005 pA and the remaining decay estimated from their two differences is below
       0.01 pA. trim_sweep and untrimmed read their stopped current the same way.
     - tests/test_charge.py (the 3 % decay is refused), tests/test_trim_search.py (order, level and
       source of each pair of windows); trim_search at every corner (CI)
     - yes
   * - SR6
     - The sensor model took the comparator's noise from the 0.12 mV budget and node A from a 0.25 pF
       estimate, while the specification takes them from transistor benches.
     - S
     - trim_search runs the comparator's .noise at its strobe bias (an estimate, 25.5 to 31.7 uV) and a
       .ac admittance of node A on the extracted core (91 fF) at its own corner.
     - tests/test_sensor_inputs.py (known answers, dead circuits); trim_search (CI)
     - yes
   * - SR9
     - The nesting fault ran only with --release, so CI ran no circuit fault.
     - M
     - clock_phases is a sign-off bench on the whole buffer with the project row clock_gaps (5 ns at every
       corner); the fault is aimed at it and reads -13.03 ns at tt. The trim_step_min catch stays as a
       release record.
     - clock_phases and the fault nesting_removed_gaps (CI). In the CI run of commit "Pending: the
       chosen code's hold, ..." clock_phases stopped at ss_cold in the supply ramp with the retime
       change of that commit, so the fault could catch nothing; with the change reverted `signoff sim`
       reads 13.78 ns there.
     - yes
   * - SR10
     - buffer_tran averaged its last two periods without checking that they agree; the integrator's
       common-mode loop had no bench in CI; switch_core_tran drove ideal phases and an ideal INP.
     - M
     - The project row buffer_settled holds the change from the next-to-last period to the last to
       10 uV. integrator_cm shows the common-mode loop settling after kicks either way (row
       integrator_common_mode). switch_core_tran takes its phases from the clock generator and IN
       through the sample-and-hold; OUT is still held at IN through 50 Ohm, and the row's text says so.
     - buffer_tran, integrator_cm (CI); switch_core_tran (CI, switch_core configuration)
     - yes
   * - SR11
     - Each line point was held within one period of its code change while the loop was still
       re-nulling, and model_error_pa reached 0.43 and 0.27 pA at ss_cold.
     - S
     - In `make trim-record` each line code is read in normal mode until three periods are in steady
       state before it is held, and the chosen code is held as well, so the record prints the line's
       error at the chosen code (line_error_pa) apart from the hold-to-normal difference
       (hold_to_normal_pa). CI holds the first code 15 periods after power-up and each later code two
       periods after its change, because the windows did not fit CI's time; in the CI run of commit
       "Pending: the chosen code's hold, ..." (windows before every line code) model_error_pa was 0.017
       to 0.155 pA.
     - trim_search at every corner (CI, fixed waits); `make trim-record` (on the current cells run only up to the chosen code's hold)
     - partly
   * - SR12
     - Two samples gave no figure: a window that had not settled after a fixed wait ended the run, and
       the loop's G in the whole buffer was not known.
     - S
     - Windows slide until they are in steady state. trim_search saves the null correction and prints
       the loop gain that it shows after each change. Cint 1.6 pF gives G 0.89 at tt and 0.93 at ff_hot
       in the whole buffer (was 0.67 and 0.74 with 3.2 pF).
     - trim_search at every corner (CI); a scratch whole-buffer run at tt and ff_hot
     - yes
   * - RV7
     - Twelve trim searches of about 52 minutes in two waves did not fit a 60-minute CI.
     - S
     - Waits that end when each window has settled, a faster loop, fixed waits for the line in CI, and
       the CPU seconds of every bench printed after the sign-off (ourazb/cpu.py) and recorded in the
       README. Not met: the CI run of commit "Pending: the chosen code's hold, ..." took 7,179 s, and
       a fresh-clone run of commit "Notes, review and pending: the sinks' preset, ..." 6,472 s (ci_time
       in signoff/pending).
     - The CI run named in the README
     - partly
   * - CR1
     - Power-up lifted the integrator's common mode by 0.58 V at tt and 1.11 V at ss_cold, because the
       offset amplifier's stored-sink gates started the first ph3 at 0 V; the loop then took 7 and 14
       periods, and every whole-buffer bench waited through them.
     - M
     - While ready is low a switch a side diode-connects each sink, so the gates sit at their stored
       level by the first ph3. integrator_cm reads -5.1, -4.1 and -8.1 mV after power-up and settles
       within 1 mV in 1 to 2 periods; the trim search's first hold moved from period 15 to 11 and
       trim_sweep's first code from 16 to 11.
     - integrator_cm (CI, settle_start_periods printed); trim_search and trim_sweep (CI)
     - yes
   * - CR2
     - In the CI run of commit "Trim search: period currents through bench.period_currents, ..." ff_hot
       sample 4's node A deck fell back to ngspice's transient operating point, which kept the ready
       delay still charging, and that sample's trim search gave no figure.
     - M
     - The Newton pass gets 1,000 iterations, and the deck holds the offset amplifier's preset on, so the
       sinks' gates have a DC path. The ready check that refused the false point stays.
     - tests/test_sensor_inputs.py (schematic deck, low supply); trim_search at every corner (CI)
     - yes
   * - CR3
     - In the same run the nesting fault caught nothing: clock_phases with the patch stopped with
       "timestep too small" at node in 0.12 us into the supply ramp at ss_cold, with the voltage benches'
       tolerances and ngspice's default solver.
     - M
     - clock_phases and buffer_tran take KLU with the same tolerances; the patched ss_cold run then reads
       -14.99 ns in about a third of the time the sign-off's tolerances took (143 s against 400 s).
     - clock_phases and nesting_removed_gaps (CI)
     - yes
   * - CR4
     - The README gave terminal_voltage no scope; startup reads only the switch core and
       sample-and-hold, and the clock generator's delay inverters pass 3.6 V.
     - m
     - The README names the scope and the inverters.
     - A scratch whole-buffer transient
     - no
