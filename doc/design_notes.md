# Design notes

Failures met while designing the first cut, each with its cause and fix. Figures are from schematic runs
at the typical corner unless a corner is named. Block-bench figures come from the development decks in
benches/blocks/, and whole-buffer figures from the signoff benches.

## Bias reference

- Bias current came out at 0.8 uA and vref at 0.42 V. The rppd squares were miscounted. The core resistor
  became 0.5u/40u and the vref resistor 0.5u/553u.
- With a 1 ms supply ramp, `ready` rises about 175 us before the ramp ends at tt (351 us at ff_hot). A
  supply level plus a delay cannot tell a rising supply from one that sits at 3.0 V. Not fixed; the
  start-up gating then adds four periods, and the startup bench's terminal-voltage figure shows whether
  this matters.

- The startup bench measured vref against its own last sample, so a dead bias read 0 us. It now fails
  when ready is low at the end or vref ends more than 10 % from its design value (1.10 V at 27 C plus
  2.7 mV/K), and it counts settling from the ramp's end to ready and to vref's last exit from its 2 %
  band.
- At ff_hot vref left that band 406 us after a 1 us ramp. The first ph2 put IN on INP, OUT slewed 0.5 V,
  and pbias dipped 4.7 mV through the main amplifier, which lifted the tap by 2.9 % through its 0.18 us
  filter. The tap capacitor became 15 pF (4.4 us), and the largest excursion after 25 us is now 0.4 %
  at tt and ff_hot and 1.0 % at ss_cold, where the integrator's first ph1 pulls vref through Cref.
- Counted to ready, settling was 166, 197 and 406 us at tt, ss_cold and ff_hot, set by the 3.75 pF
  ready delay, while the core settles in 0.1 us and vref in 13 to 20 us. The delay is now 1 pF (35 to
  54 us). The cost is the slow ramp: with a 1 ms ramp ready now comes 140 to 420 us before the ramp ends,
  and the phases start while vdd still rises (ready_ramp in signoff/pending).
- vref spreads from 0.98 V (ss_cold) to 1.33 V (ff_hot). It is 14 times the core's gate step, which is
  nearly PTAT, so temperature sets most of it (1.03 to 1.26 V from 0 to 85 C at tt), the resistor corner
  5 %, the supply 2 % and the MOS corner 1 %. In whole-buffer runs at ss_cold and ff_hot with IN at
  1.5 V the integrator and the main amplifier's nulling pair, the users of vref, kept their devices
  saturated. IN at 0.2 V was not run for them.

## Main amplifier

- GBW was 1.26 MHz with gm1 of 0.12 mS at 8 uA per side. The tail went to 24 uA.
- gm2 was 0.77 mS, putting p2 near 4 MHz. The driver was widened to 80u/1u.
- The 1/f noise was 140 nV/rtHz at 1 kHz, set by a 9u/2u NMOS mirror. A 64u/16u mirror and a 400u/4u
  pair brought it to 28.7 nV/rtHz in total, and the phase margin fell from 81 to 62 deg. The 15 nV/rtHz
  1/f share is still not met (about 22 nV/rtHz).
- The nulling range was only +-10 mV (k = 1/58). A 2u/8u nulling pair on a 4 uA tail gives k = 1/35.6.
- At ff_hot with 0.2 V in, the amplifier had no loop gain: with bulk tied to source the input pair had
  0.02 V of VSD. Both PMOS input pairs (main and offset amplifier) now have their bulk at vdd.

## Offset amplifier

- A 0.2 to 1.5 V step of IN inside ph1 took 688 us at tt (`signoff sim`) and 750 us at ss_cold (the same
  deck run by hand) to return within 50 uV,
  with a 0.72 mV peak period error (buffer_step). OUT needs about 16 us to come within 10 mV of IN, and
  over that time the 1:40 output copies put their whole 0.16 uA a side into the integrator, forty times
  what a 1 mV error gives. The outputs are now a PMOS pair (3u/10u) on a 45 nA pbias tail, with two
  0.19 uA pbias sources (4.4u/10u) that keep the stored sinks at 0.2 uA, so the differential output
  stops near 23 nA a side (11 mV of input) at the same 4 uS. In `signoff sim` runs recovery is 438, 375
  and 375 us at tt, ss_cold and ff_hot, the peak 0.28, 0.16 and 0.22 mV, az_loop's G 0.250,
  ac_integrator 101.7 to 102.7 deg and buffer_tran met at every corner. A 20 mV offset step takes 31
  periods in place of 28, and the block's own noise rose from 88 to 105 nV/rtHz at 10 kHz, from the two
  restoring sources.

## Integrator

- Only Cref and the ph1 switches held plus and minus. About 0.3 nA of common-mode current moved plus
  from 0.85 to 1.14 V over 20 ms at tt (az_loop), and the pair's tail fell to 0.14 V. A common-mode loop
  now compares plus and minus with vref in ph1 and drives two equal 12 nA sinks on the offset
  amplifier's outputs. Its gates rest at vref outside ph1, so the stored sinks take its standing current
  and mismatch. Plus stays within 4 mV of vref from 5 ms on at every corner, with G unchanged. At
  ss_cold the tail keeps only 0.17 to 0.20 V.
- ac_integrator retyped the integrator and took the last crossing, so a change to the cell never reached
  the row. It now instantiates the cell in ph1 and reads the loop gain from the two-port of out and the
  amplifier's minus input. The gain rises through unity near 65 Hz, where the offset amplifier's 1 MOhm
  outputs take over from Cint, so the margin is read where it first falls through unity.
- `ac_integrator` found a false 45 Hz crossover and a wrong operating point, because nothing gave the
  Cint node a DC path. A second choke closes the DC loop and the last crossing is taken.

- With Cint at 12 pF the loop gain was 0.24 to 0.25 a period, and after any change of IN or of the
  source the input current needed about 18 periods before two periods agreed within 0.005 pA, more than
  the trim search can wait in CI. Cint and Cref are now 4.5 pF. In the az_loop block bench G reads 0.56
  at tt and 0.48 at ss_cold (0.51 and 0.44 after the offset step), and 0.41 from power-up and 0.59 after
  the step at ff_hot. The loop nulls an offset step within 50 uV in 7, 8 and 6 periods at tt, ss_cold and
  ff_hot (18 before), and the residual stays at 3 to 6 uV. At tt buffer_step recovers in 250 us (438
  before) with the same 0.27 mV peak, and ac_integrator keeps 101.7 deg. A 6 pF step in between gave
  G = 0.44 at tt and 0.38 at ss_cold.
- The 1.3 V step of the trim search kicks the input current by about 35 pA at tt (about 15 pA per mV of
  OUT minus IN), and with G about 0.5 two periods agreed within 0.005 pA only some 13 periods later, so
  the windows did not fit CI. Cint and Cref are now 3.2 pF, and the common-mode sinks 1:57 (from 1:40),
  so the common-mode loop removes the same share of an error a period. In az_loop (block bench, run at
  the three corners outside signoff, schematic) G after the offset step reads 0.64, 0.56 and 0.72 at tt,
  ss_cold and ff_hot, and from power-up 1.08, 0.64 and 0.29: the first large-signal periods at tt
  overshoot once. The step is nulled in 5, 6 and 4 periods (7, 8 and 6 before), the residual is -6.2,
  -3.8 and -6.4 uV, and the integrator's tail stays at 0.16 V or more. ac_integrator gives 101.9, 102.9
  and 102.9 deg.
- ac_integrator read -258 deg at tt after that change: `cph` unwraps the phase from the lowest
  frequency, where it sits near +-180 deg, and started a turn off. The margin is now taken into
  (-180, 180].
- A whole-buffer run saving the null correction (nullp minus vref, read in ph2 of each period) showed
  the loop settling geometrically after a code change, with no overshoot: the steps shrank by 0.33 a
  period at tt and 0.26 at ff_hot with Cint 3.2 pF (G 0.67 and 0.74, against 0.64 and 0.72 in the
  az_loop block bench). G behaves as 1 - exp(-x) with x inversely proportional to Cint,
  because the correction acts on OUT while the integrator still integrates in ph1. Cint and Cref are
  now 1.6 pF: the steps shrink by 0.11 at tt and 0.07 at ff_hot (G 0.89 and 0.93, the same scratch
  run, nominal samples, code 16 to 0 to 31 at 0.85 V). From power-up the null correction undershoots
  once by about 0.15 mV at tt. ac_integrator gives 102.3, 103.2 and 103.3 deg, buffer_tran at 1.5 V
  reads 0.30 uV at ss_cold and 0.34 uV at ff_hot (`signoff sim`, schematic with the extracted core).
- The common-mode loop now has a block bench of its own (integrator_cm, with the offset amplifier,
  the clock generator and bias_reference). With 1.6 pF it settles within 1 mV in 3 to 5 periods after
  a 0.1 V kick either way at every corner, every ratio between periods is between 0.17 and 0.90, and
  the settled error is 0.45, 4.0 and -4.5 mV at tt, ss_cold and ff_hot (`signoff sim`).
- Power-up lifts the common mode by 0.58 V at tt and 1.11 V at ss_cold, and the loop then needs 7 and
  14 periods. The offset amplifier's stored-sink gates start the first ph3 at 0 V, and the 0.2 uA
  restore current charges their 5 pF only to about 1.0 V (tt) and 0.90 V (ss_cold) by its end, against
  1.05 V later, so in the first ph1 the restore current flows into plus and minus (a scratch run at tt
  and ss_cold with Cint 3.2 pF). Not mended yet: a precharge of the sink gates, or a first ph3 long
  enough to store them, would take this out of every power-up.
- The offset amplifier now presets its sinks: while ready is low a 0.5u/2u switch a side ties each sink's
  gate to its drain, so the gates reach their stored level during the 35 to 55 us of reset. integrator_cm
  (`signoff sim`, schematic) reads a power-up common-mode error of -5.1, -4.1 and -8.1 mV at tt, ss_cold
  and ff_hot in place of +0.58 and +1.11 V, and the loop is within 1 mV 2, 2 and 1 periods after the
  first ph1 in place of 7 and 14. In the whole buffer with the extracted core (untrimmed with its wait cut
  to six periods, nominal samples) the code-16 current is steady from period 10 or 11 at every corner;
  the trim search's first hold moved from period 15 to 11 and trim_sweep's first code from 16 to 11.
- Cint and Cref of 0.8 pF were tried in integrator_cm and ac_integrator (scratch copy, `signoff sim`):
  the common-mode ratio between periods fell to 0.03 to 0.21, the phase margin stayed at 103 to 104 deg,
  and the settled common-mode error rose to 7.2 mV at ff_hot against the 10 mV row. With G as
  1 - exp(-x), this would bring the differential step per period from 0.07 to 0.21 down to about 0.005
  to 0.044 and save two to three periods after each step of IN. Not taken: it would move the loop gain to
  0.96 to 0.995 against the specification's upper bound of 1.0 and change the noise transfer that the
  model still has to give.

## Switch core

- The first sweep took 3 M time points, because `tran 0.1n` caps the step at 0.1 ns. The step limit now
  comes from the period.
- `meas integ` of the source current gave +11 pA for a network of capacitors alone with gear, and -0.06 pA
  with trap. A charge meter (the source current copied into 1 pF) replaced it. It integrates with the
  simulator's own formula, so every clocked capacitance cancels over a whole period.
- The operating point fails at abstol 1e-14 and tighter, and ngspice silently falls back to a transient
  operating point that leaves the A-B node pair off its equilibrium (19 pA of false leakage at ff_hot).
  Whole-buffer runs now start from a supply ramp with `uic`.
- At ff_hot the block bench's worst terminal pair seemed to be a dummy gate at 3.72 V, 0.42 V above the
  capacitor ratio. It was the ph3 line dipping 0.12 V below vss, read as vdd minus the lowest logic
  node. The boosted gates peak at 3.48 V at ff_hot with IN at 1.5 V, so no clamp was added.
- The middle node of a disabled bit's NOR floated 0.23 V above vdd. Each NOR now empties it to vss
  while its first input holds the top PMOS off. The block bench drives the code through the project's
  level shifters now, and at ff_hot the code lines then dip to -0.20 V as the bit gates' channel charge
  returns, for a worst pair of 3.80 V. The untrimmed current at code 16 with IN at 1.5 V depends on that
  drive: 0.07 pA from 1 kOhm lines, -0.53 pA behind the level shifters, 3.05 pA from stiff lines.
- An idle DAC plate was kicked to -0.2 V by the 1.65 V dummy gate edge through 37 fF. The bit-4 and bit-3
  plate drivers were enlarged.
- We tried full-swing inverters (2u and 6u) behind each level shifter's latch, so that the code lines
  would no longer be held by the latch's 1u/2u PMOS against the bit gates' kicks. In switch_core_tran at
  tt the worst terminal pair (codeb4 to vdd) read 3.50 V against 3.48 V without them, so they were left
  out.

## Clock generator and retiming

- A five-flop start-up counter cost 120 MOS and most of the simulation time. A charge staircase counts
  the periods instead: a 90 fF pump emptied while clk is high is shared onto a 300 fF count node while
  clk is low, and a Schmitt trigger releases the phases on the fifth falling edge at every corner.
- With its well at vdd, the pump's share switch stopped near 1.3 V from body effect. Its well now sits on
  the count node.
- Enable rising could leave a sliver of ph1 before the gated clock fell. The ph1 gate takes enable
  through a 100 kOhm, 50 fF RC.
- The retime tick came at 8.7 us into ph2. The ramp mirror ratio went from 0.25 to 0.15.
- A retimed strobe glitched to 3 V for 1 ns at ss_cold from clock feedthrough onto small storage nodes.
  MIM caps there caused "timestep too small"; MOS gate caps fixed both.
- The dynamic retime hold output came up at 0.9 V and drew 30 uA until the first tick. 20 fF on each
  flop output and 40 fF more on hold fixed it.
- The planted fault tests/faults/nesting_removed.patch wires the ph3 gate's first input to late2 in
  place of gclock, so ph3 ends 12.6 to 14.9 ns after ph2 (clock_phases at the three corners) where it
  should end 11.5 to 13.9 ns before it. The dummies then release their charge while S3 still joins A
  and B, and the trim does nothing: trim_sweep at tt on the schematic gave a span of 0.02 pA from code 0
  to code 31 and step_min_pa -0.0067 pA against 0.193 pA without the fault. Taking ph3 from late1
  (ending with ph2) barely moved the span (-3.10 to +3.01 pA in a scratch block run), so the fault is
  the later tap. Aimed at trim_step_min it reruns trim_sweep at every corner, so that catch runs with
  `signoff run --release` only.
- clock_phases is now a sign-off bench on the whole buffer, so the phases carry their real loads (the
  extracted switch core, the sample-and-hold, the retime cell, the offset amplifier and the
  integrator). It reads the four gaps at half supply over three clocked periods: the smallest is 11.84,
  13.78 and 11.45 ns at tt, ss_cold and ff_hot (`signoff sim`, about 140 CPU s a corner), held to the
  plan's 5 ns by the project row clock_gaps. The nesting fault is aimed at that row as well and reads
  -13.03 ns at tt, so CI runs a circuit fault without --release. With the clock held low the deck
  prints no gap and the run is void.

## Sample-and-hold

- r was 0.56 at ss_cold. SW2 went from 12 to 6 um and the park capacitor grew.
- The pedestal was -3.85 mV because SW1b and SW2b shared one gate, so SW1b's channel charge reached CH
  through the closing SW2b. Separate gates with ordered edges brought it to -0.1 to -0.4 mV, and a
  retuned dummy to -0.03 to -0.07 mV.
- A lifted path-a gate during the start-up gating could pass 3.6 V if OUT starts high. A latch set by the
  first ph2 and never reset clamps the path-a and dummy plates until then.
- SW3 as a transmission gate conducted through its PMOS on large falling steps and slowed a 1.3 V step
  from 20 ns to 110 ns. SW3 is now an NMOS gated by the dummy plate.

- hold_late (100 kOhm, 100 fF) gated the pull-up next to the sw1_b plate, and that channel kicked it
  from -0.73 to +0.60 V at every ph2 edge in clocked operation (4.03 V against vdd at tt). hold and
  hold_late now gate the vdd ends of the pull-ups. In hold the middle nodes of path a's pull-up were
  lifted 0.1 V above vdd when hold rose, so seenb sits at the vdd end and a hold-gated NMOS empties the
  lower middle node. The worst terminal pair is 3.39 V at tt, 3.09 V at ss_cold and 3.71 V at ff_hot,
  where reset_b dips 0.107 V below vss at the ph2 edges. Ten fF on reset_b, other clamp sizes and a
  swapped pass chain each moved the pedestal by 0.01 to 0.13 mV for less than 15 mV, so the ff_hot
  excess stays open.
- benches/blocks/hold_skew.sp moves HOLD by -20, 0 and +20 ns against the rising clk edge, with the
  offset amplifier and integrator on A and B and the null input on vref. The retimed hold edge lands at
  the same time in all three runs, 12.9 us (ss_cold) and 10.1 us (ff_hot) from the nearer ph2 edge, and
  the INP step into hold (0.037 and 0.013 mV) changes by at most 0.0001 mV (schematic, run by hand).
  An earlier version of the deck took the level shifter's output crossing half the supply during the
  ramp as HOLD's edge at ss_cold; it now looks for the edge from 100 us on.

## Comparator

- With a switched 0.5 mA tail, the kickback (256 mV) set the decision, because the IN side sits behind
  1 kOhm and the OUT side is stiff. A current-limited tail and equal RC filters on both inputs fixed it.
  The filters put 4 to 5 pF on IN, and a strobe kicks IN by about 1 mV through 1 kOhm and by hundreds of
  millivolts through 10 MOhm. Not fixed in the first cut.
- With the faster loop the trim search at tt got through both 0.85 V windows and then stopped at the
  1 kOhm window at 0.2 V. One period after the 0.65 V step IN drew 4.1 pA, and nine periods later still
  0.70 pA, falling as a power of time rather than exponentially, while OUT minus IN had settled to
  16 uV. The same tail came with the clock stopped. Between strobes the latch's tail device is off, and
  the PMOS pair's common source floated a threshold above the inputs (1.55 V at 0.85 V). The step pulled
  it to 1.21 V, and it then crept down through the pair's subthreshold current (1.196, 1.187, 1.180 V in
  the following periods), the charge coming from IN through the gates. An NMOS that parked the tail at
  vss between strobes brought the current after the step to 0.0300, 0.0299 and 0.0297 pA in the same
  clock-stopped run. The preamplifier below then took the latch off IN altogether.
- The comparator stored no offset (its staircase read -0.55 to +0.38 mV), its input filters put 4 to
  5 pF on IN, and a strobe kicked IN through 10 MOhm. A preamplifier with output offset storage now
  precedes the latch: a PMOS pair (10u/8u on 1 uA) into an NMOS mirror, with a small sink beside each
  mirror device on a 2 pF store. The sinks are diodes until the retime cell's release at the eighth tick
  after HOLD, so OUT minus IN and the offsets of the pair and mirror are stored together, and what is
  left is the store's error over the input-to-store gain (about 11) and the latch offset over the
  window gain (1100 to 1370). Input capacitors would have put at least 2 pF on IN in reset, so the
  offset is stored at the output, and IN sees one swap gate and one 80 um2 gate (about 0.18 pF). In the
  comparator_tran block bench every decision at +-0.1 mV is right at three input levels, both swaps and
  every corner, the residual offset is 0.011 to 0.014 mV (0.005 to 0.032 mV over four mismatch seeds
  at tt), and the strobe kicks IN by 0.12 to 0.27 mV through 10 MOhm. comparator_noise (.noise, an
  estimate) gives 25 to 31 uV rms over a window. The staircase in trim_search read -0.005 to
  +0.015 mV in three tt samples, and decision_polarity at tt 0 errors (schematic).
- The plan asked for a loop gain of 30 in reset. Storing at the output does not use one, and the
  store's time constant (about 10 us at tt) needs the seven-period sample to settle after a large
  step of IN. At 0.2 V the pair keeps about 0.35 V of headroom.
- The release count first ran on the retimed hold's raw flop output, whose chain pulled it up at
  power-up and drew 166 uA at ff_hot. It now runs on holdr; the idle current before the first tick is
  14.7 uA a retime cell at ff_hot (10.0 before), 0.77 uA at tt and 0.06 uA at ss_cold.

- The sensor model still counted the pedestal of HOLD's edge as drift, although the preamplifier stores
  OUT minus IN at the release, eight ticks after HOLD. A pedestal of 0.37 to 0.67 mV (the CI run of
  commit "decision_polarity: one job a case; ...") read like 0.05 to 0.08 pA of current to the model, in
  resolution_pa (0.13 to 0.17 pA) and in the SAR's decisions. The model now sees the drift from release
  to strobe, 495 periods, and leaves the pedestal out; a test reads the release chain's length from the
  retime cell. With the same run's printed figures (line, capacitance, offset, seed) the model gives
  resolution_pa 0.09 to 0.10 pA in all twelve samples, and the SAR picks one code lower in four of them
  (tt samples 1 to 3, ss_cold sample 3), where the line crosses zero between two codes (a scratch
  script; the old model reproduced every printed code and resolution). The comparator noise is still the
  0.12 mV budget and node A the 0.25 pF estimate (sensor_budget).
- The sensor model now takes the comparator's noise from its .noise at the strobe bias and node A from
  the extracted core, both run by trim_search at its corner (ourazb/sensor_inputs.py). The noise is an
  estimate, because ngspice's devices are silent in transient: the released preamplifier's output
  density over its gain, weighted by the window's 4 sin^2(pi f T) from 0.1 Hz to 10 MHz, the stores'
  noise in reset over the reset gain, and a kT/C bound for the latch. It reads 27.6, 25.5 and
  31.7 uV rms at tt, ss_cold and ff_hot, about a quarter of the 0.12 mV budget. Node A reads 91 fF at
  every corner from a .ac admittance of the extracted core with the offset amplifier's gate (76 fF of
  it) and the top cell's wire load, a third of the 0.25 pF estimate (`signoff sim` of a scratch bench,
  nominal samples).
- The latch's noise cannot come from .noise, because with the strobe asserted the operating point is
  latched; the bound stays under 2 uV. With every phase low the switch core's operating point failed,
  and 1 TOhm from every node to ground mends it in that deck.
- In the CI run of commit "Pending: the chosen code's hold, ...", the node A deck failed at ff_hot in
  mismatch sample 2 ("the bias reference is not ready"), so that sample's trim search gave no figure.
  Gmin and source stepping had found an operating point with the reference running but the ready delay
  node, charged by 30 nA, at 0.47 V. The deck now takes a .nodeset from the reference's own operating
  point, delay and ready nodes included, and reads 91 fF for node A in that sample (a run of the deck
  on the same sample's netlist).
- In the CI run of commit "Trim search: period currents through bench.period_currents, ..." the same
  deck failed again, at ff_hot in mismatch sample 4. From the .nodeset the Newton pass ran out of
  ngspice's 100 iterations, gmin and source stepping failed, and ngspice's last fallback, a 10 us
  transient whose end it keeps as the operating point, left the ready delay at 0.46 V with 41 nA still
  flowing into it: not a DC solution, and the ready check refused it. itl1 = 1000 gives the Newton pass
  room; that sample's deck then reads 90.8 fF (`signoff sim`). With the offset amplifier's power-up preset
  (below) the sinks' gates float in this deck and the Newton pass failed at tt; the deck now holds the
  preset pin low, which diode-connects each sink as ph3 does, and reads 87.9 fF at tt (schematic, pytest).

## Whole buffer

- The first whole-buffer run took about 400 CPU seconds per clock period: 700 MOS at about 10 us per
  PSP evaluation, and a 10 ns step cap from `.tran 10n`. The logic was cut to 396 MOS and the benches
  take their step cap from the period.
- A whole-buffer operating point does not converge with the boosted gates floating. Every whole-buffer
  bench starts from a 1 us supply ramp with `uic`.
- Whole-buffer transients stopped with "timestep too small" at the retime tick, every time a ramp
  crossed the tick detector: first with a regenerative device on the ramp, then with a long-channel
  detector inverter. A short-channel detector and two squaring inverters pass the same runs.
- The same stop came from the bench: an ngspice switch element selecting the source impedance, and a
  0.5 Ohm plus 1 nF supply network. The source selector is now a conductance scaled by a control
  voltage, and the supplies are plain sources. `cshunt=1e-17` (10 aF on every node) is set for all runs.
- In the first trim sweep the current at the low codes still moved by up to 0.05 pA a period nine periods
  after power-up. The sweep now starts after fourteen periods.
- The last window of trim_sweep (the resample after the hold at code 31) and of trim_search (the 10 MOhm
  window at 1.5 V) ran from a quarter period in to a quarter period into the next period, and the clock
  stopped at the start of that next period. Each window so missed the switch charges of one ph1 start.
  In the first CI run with the one-transient trim search this read as a hold-to-normal difference of
  -27 to -59 pA at code 31 and a recharged capacitance of -39 to -60 pF there. The clock now runs one
  period past the last window, and the plan tests check it. The next CI run gave a difference of 0.03
  to 0.16 pA and 4.0 to 4.4 pF at code 31.
- The switched-capacitor known answer (a 1 pF capacitor moved between IN and IN minus 0.3 mV by two HV
  NMOS, `tests/cases/switched_capacitor.sp`) read consecutive periods 0.05 to 0.1 pA apart at the
  benches' tolerances with `tran 5n`, whose 5 ns step cap adds a truncation error at every step. With
  `tran 0.5u`, as the benches run, consecutive periods agree within 0.0001 pA, and the difference of the
  two signs reads 9.620 pA against 9.600 pA from 1 kOhm and 8.347 pA against 8.333 pA from 10 MOhm.
- The trim search divided each code's hold current by INP's drift over one or two held periods (about
  15 uV at 1 pA). In a CI run that gave 2.7 to 7.3 pF at code 0, 4.1 to 4.5 pF at code 31 and -15.8 to
  +22.5 pF at code 16, where the current is near zero. Two samples got a negative mean and their searches
  ran to code 31 and code 0. The capacitance now comes from two one-period holds: IN steps up by 2 mV
  inside the first and back inside the second, and the two resamples differ by 2 C times 2 mV. The bench
  fails outside 1 to 15 pF.
- Each input-current window was one period, often one period after a step of IN, while the loop removes
  about a quarter of an error a period and the current moves by about 4 pA per mV of OUT minus IN. In the
  CI traces OUT minus IN was 0.35 mV after a 0.65 V step and 0.7 to 0.8 mV after a 1.3 V step, falling by
  0.75 a period, so two periods agree within 0.005 pA only about 18 periods after a step. Every window
  is now two periods that must agree within 0.005 pA, or the bench fails, and the trim search prints OUT
  minus IN at each window. At 25 to 30 CPU seconds a clocked period, 18 periods after each of the two
  steps do not fit CI's hour, so the trim search waits six periods and fails at the first window that
  has not settled. With the integrator at 4.5 pF the trim search waits 8 periods after a change of
  source and 11 after a step of IN. In a nominal run at tt both 0.85 V windows then agreed within
  0.0002 and 0.0009 pA, and after the step to 0.2 V the current crept by 0.003 to 0.008 pA a period
  eight periods on (-0.1408, -0.1293, -0.1261, -0.1179 and -0.1125 pA), which set the 11 periods.
- We tried trtol=30 in place of the default to cut the cost of a period. A 22-period whole-buffer run
  went from 513 to 358 CPU s (59,702 to 36,441 time points), but per-period currents moved by up to
  0.0075 pA, more than the 0.005 pA agreement, so the default stays.
- The hold-mode current was first taken as the drift of INP times the charge of the next resample over
  the INP step. With a drift of microvolts the resample's own switch charge dominated and gave 6 nF. IN
  now moves by 10 mV before the resample, so the resample charge measures the capacitance.
- The starting tolerances (reltol 1e-5, abstol 1e-16, vntol 1e-8, chgtol 1e-20) cost over 60 CPU
  seconds a period on the whole buffer, and the CI budget cannot carry the input-current benches at
  that rate. They run at reltol 1e-4, abstol 1e-14, vntol 1e-7 and chgtol 1e-18, which gave the same
  code-16 current as the starting set to 1e-6 pA in the switch-core block bench at tt. The known-answer
  cases of the charge measurement pass at both sets. The other whole-buffer benches, which measure volts
  and microvolts, run at reltol 1e-4, abstol 1e-12, vntol 1e-6 and chgtol 1e-15.
- The first ac_buffer runs found phase margins of -11 to 179 deg at some points. Far above the real
  crossover (1.3 to 1.8 MHz) the closed-loop gain is small, and the step's numerical noise made
  |H/(1-H)| cross unity again near 25 MHz, where the last crossing was taken. The first crossing counts
  now; on the same traces every point gives 58 to 65 deg.
- At ff_hot the whole buffer is still settling long after power-up: the trim sweep's input current at
  code 0 was 21 pA fourteen periods after the ramp and fell by about e every 2.5 periods, the settled
  error at 0.85 V was 8.5 mV after fourteen periods, and vref left its 2 % band 406 us after the ramp.
  The integrator's common-mode loop and the filtered vref tap mended all three: in the next CI run the
  settled error at ff_hot and 0.85 V was 0.012 mV, and the trim sweep there ran monotonic from -3.55 to
  +3.53 pA.
- At 0.2 V through 1 kOhm consecutive periods of tt sample 2 differed by up to 0.0135 pA with no trend
  while OUT minus IN stayed within 0.01 uV, in two runs of trim_search on the drawn core, so the
  window failed its 0.005 pA agreement on numerical noise. Through 10 MOhm the same sample's periods
  stayed within 0.0008 pA, so CI now reads 0.2 V from 10 MOhm. At ff_hot (sample 1) the 10 MOhm
  periods still moved by up to 0.0064 pA and the window failed. Not mended: the tighter tolerances
  that would resolve it cost over twice the CPU time.
- The clock-stopped windows at 0.85 and 0.2 V follow a step of IN with the clock stopped. At ff_hot
  (sample 2) the stopped current read -0.56 pA at 0.2 V against +0.12 pA clocked, which gives 0.69 pA
  of clock-related current there, while at 0.85 and 1.5 V the two agreed within 0.04 pA. Nodes left at
  the earlier level may still be leaking into IN. Not mended yet (design review L6).
- In the CI run of commit "Switch core: dummy drivers' boost and ground capacitors doubled, ...",
  buffer_tran at ss_cold and 0.85 V stopped at 146 ns and startup's 1 ms ramp run at tt (474 us) and
  ss_cold (589 us) stopped with "timestep too small" at node in. in had no wire load, although its
  track runs from the pin to the sample-and-hold and the comparator's swap gates. With 40 fF on it
  buffer_tran at ss_cold and 0.85 V passes (0.0044 mV) and startup passes at ss_cold (53.6 us, worst
  pair 3.28 V) and ff_hot (35.4 us, 3.91 V) in `signoff sim` runs, but startup at tt still stops at
  474 us of the 1 ms ramp, where vdd (1.56 V) has just risen past IN (1.5 V, applied from the start
  through 1 kOhm). The cause is not found and not mended yet.
- The cause: the level shifters of HOLD, STROBE and SWAP. Below about 0.55 V of vlogic neither of a
  shifter's pull-downs conducts, and the gates of its latch pmos couple to vdd, so y rose with vdd
  although the input was low; HOLD, STROBE and SWAP stood high through most of the ramp. At 474 us
  (vlogic 0.57 V) the three latches flipped at once, with the retiming flops behind them, and the time
  step failed there, whatever the step cap (0.1 or 0.05 us), gmin (1e-15), itl4 (100), rshunt (1e10) or
  chgtol (1e-14), whatever IN (1.5 or 1.45 V) and its source (1 or 10 kOhm); a 1.1 ms vdd ramp moved the failure
  to 443 us (scratch copies of the failing deck, stopped at 0.5 ms). Two 20 fF capacitors in each shifter,
  y to vss and yb to vdd, now divide vdd so that the latch starts in the state of a low input at any ramp
  rate (a shifter alone on a 1 ms ramp keeps y at 0 throughout; with a high input it flips once vlogic
  passes a threshold). The rise of y slows from 3.0 to 4.1 ns at tt; clock_phases' gaps stay 11.5 to
  16.8 ns at the three corners. startup at tt passes (`signoff sim`: 44.6 us, worst pair 3.51 V).

## Layout

The switch core is drawn by layout/switch_core.py with the kit's PCells. Every device terminal rises to a
Metal3 channel track of its net. S1, S2 and the dummies are an exact mirror about S3, a and b share one
shielded track, and the DAC array runs in columns ABBA ABBA between two columns of dummy units, with a
shorted dummy unit at each end of every column. The core measures 29,018 um2, passes the kit's DRC and matches its schematic (`signoff run signoff/switch_core.toml`).

- The first drawing, one track per net in order of appearance, gave +40.5 pA at code 16 in
  switch_core_tran at tt. The next gave -7.1 pA, and its span (-13.6 pA at code 0, -1.1 pA at code 31)
  did not reach zero. a and b had unequal wiring to the dummy gates (1.23 against 1.50 fF), and the clock
  lines carried about 150 fF each against the 10 fF estimate; scratch runs without the gate wiring or
  without the clock wiring each halved the error. With the mirror drawn exactly and the gate risers off
  the drain side, code 16 reads -0.092, -0.053 and -0.129 pA at tt, ss_cold and ff_hot.
- On the extracted core the largest trim step was 0.475 pA at tt and 0.554 pA at ff_hot (code 15 to 16)
  against 0.205 pA on the schematic. The plate tracks couple into the dummy gates and into each other,
  but that adds about the same share to every bit. The cause is about 1.03 fF of wiring from each dummy
  gate to its own switch node, which adds to the dummy's 1.26 fF of channel charge per volt of gate
  swing: with only those two capacitors removed from the extracted netlist (a scratch run at tt) the
  15 to 16 step fell from 0.482 to 0.250 pA, and code 16 moved from -0.092 to +0.005 pA. The dummy
  drivers' boost and ground capacitors are now doubled (709 and 704 fF, r still 0.50 at mid code), so a
  DAC unit moves the dummy gate by vdd/634. trim_sweep on the extracted core (`signoff sim`, with the
  4.5 pF integrator) gives steps of 0.153 to 0.266 pA at tt and 0.127 to 0.303 pA at ff_hot, monotonic,
  with code 16 at -0.016 and -0.014 pA. The smallest ff_hot step (code 0 to 1) read low because the
  loop had not settled from power-up when the sweep began (0.62 pA against a settled 0.35 pA at period
  13, halving each period), so trim_sweep now waits 16 periods. The clock2 edge slows from 0.55 to
  0.82 ns at ff_hot and ph3 stays nested by 9.2 ns. The core grows by 3.8 %. ss_cold was not run with
  the change before CI.

## CPU time

We measured where the time of a whole-buffer run goes with a 12-period transient at tt (`.option acct`,
one process on a loaded machine). At the voltage benches' tolerances a clocked period takes about 1,700
time points and 15 to 19 CPU seconds, a period gated off before the phases start about 500 points. At the
input-current tolerances a clocked period takes about 3,100 points and 29 to 32 CPU seconds. Four fifths of
the points fall in the 40 ns after each clock edge, where the delay chain, the three phases and the boosted
gates switch, with a median step of 17 ps. About a quarter of the attempted time points are rejected.

- KLU gave the same number of time points and 9 to 11 % less CPU time at both tolerance sets. Set for
  every run, it broke two benches in the first full run with it: the integrator's operating point at
  ss_cold did not converge and fell back to a transient one, where the loop gain read -92 dB at 10 kHz
  and ac_integrator found no unity crossing, and the 1 ms power-up at tt stopped with "timestep too small" at node in.
  Only trim_search and trim_sweep, which take most of the CPU time, set KLU now. It also breaks .noise.
- The first comparator's offset staircase ran 242 decisions with a 2 ns step cap (620,000 points, 3.4 minutes
  a sample). A 20 ns cap gave the same thresholds with an input shifted by 0.37 mV and by -1.13 mV. A
  coarse staircase at 250 uV over the whole span, then a fine one at 50 uV between the two coarse steps
  that bracket each threshold, takes 60 decisions and 25 s. Its first fine decision came one step off
  (-0.45 mV in place of -0.40 mV) because it was the first after the start or after a swap, so each
  staircase now opens with a dropped decision at the low end of the span, and both shifted cases give
  the thresholds of the full staircase again. In the CI runs before and after the change, seven of the
  eight tt and ss_cold samples gave the same offset, and ss_cold sample 1 gave -0.150 mV in place of
  -0.175 mV (one threshold one fine step apart).
  With the preamplifier each decision is a short window: reset with zero difference, release, the
  difference 10 us later and the strobe 270 us after that, 400 us a decision, in 100 uV coarse and
  10 uV fine steps over +-1 mV with a 0.5 us step cap, about two minutes a sample.
- We tried a 50 ns grid of breakpoints on the input source over ac_buffer's step windows in place of the
  50 ns step cap over the whole run. It saved a third of the CPU time, but the phase margin moved from
  60.7 to 63.6 deg at 0.85 V, because ngspice restarts the integration at first order after every
  breakpoint and damps the response. The step cap stays.
- The trim search powered the buffer up twice, once for the hold-mode line and once for the normal-mode
  currents. It now runs in one transient: ngspice in pipe mode stops after the line, Python runs the
  SAR, `alter` hands the sources the chosen code, and the run resumes.
- An edge that `alter` added to a paused PWL source came a whole time step late, because ngspice takes
  the next breakpoint from the points that stood in the source when it paused. The deck now carries the
  code change with a placeholder code, and `alter` only changes its level.
- The CI run on the drawn core and the preamplifier comparator (commit "README: IN's load, the step
  recovery and the bench lengths") did not finish within CI's 7,200 s. Its trim searches ran about
  110 clocked periods each at about 36 s a period with eight runs at once. A copy of one search's deck
  (tt sample 2) ran 20 periods, four runs at once: 751 s with the extracted core and 727 s with the
  schematic core, so the drawn core is not the cost. 1,756 of a period's time points fall within 71 ns of
  the clock's rising edge and 1,543 within 36 ns of its falling edge, with steps down to 0.25 ps; with the
  clock stopped a period takes about 125 points.
- Tolerance trials on the first 10 periods of the same deck, five runs at once: at reltol 1e-4 the run
  took 240 s. reltol 1e-3, alone or with abstol 1e-12, vntol 1e-6 and chgtol 1e-16, aborted the transient
  in the first clocked periods. abstol 1e-12, vntol 1e-6 and chgtol 1e-16 at reltol 1e-4 took 162 s but
  moved the per-period currents by 0.02 to 0.03 pA. trap at the CI tolerances took 186 s and stayed within
  0.005 pA of gear over the compared periods; it was not taken, for a 1.3 times gain and trap's ringing.
- A copy of the same deck's first 12 periods (tt sample 1, four runs at once) spent 3,850 time points on a
  clocked period: 1,853 within 0.9 us of the rising clock edge and 1,617 within 0.62 us of the falling one,
  nearly all in the first 40 ns after each edge, where the phases, their boosted gates and the level
  shifters switch one after another. trap took 0.74 of gear's time and trtol 10 took 0.90; neither is
  taken, since the plan runs the input-current benches with gear. vntol 1e-8 cost 5 % more and moved the
  per-period currents by up to 0.008 pA at 9 to 51 pA.
- So the cut is in clocked periods. With Cint 3.2 pF (Integrator) the waits shrink; trim_search reads
  each level once, 0.85 and 1.5 V from 1 kOhm and 0.2 V from 10 MOhm (61 clocked periods in place of
  about 110), and the same search with each level read from both sources is a record,
  `make trim-record`, that no row reads. trim_sweep no longer repeats three hold tests that trim_search's
  line and model_error_pa already give (49 clocked periods in place of 65). The clock-stopped windows,
  cheap per period, wait 4 periods and run from the last clocked level downwards, because after an
  upward step of IN with the clock stopped the current at ff_hot still fell by 3 to 25 % a period (ff_hot samples 2 and 3 of that run).
- In the CI run of commit "Switch core: dummy drivers' boost and ground capacitors doubled, ..." the
  configurations ran one after the other, and decision_polarity, the last row, ran its 62 periods alone
  for the last 22 minutes. `make signoff` now runs the switch core's configuration beside the buffer's
  (225 s on its own, under load from other runs), and decision_polarity runs each of its four cases as a
  job of 23 periods (`signoff sim` at tt: 0 errors, the four decisions 0, 1, 1, 0). trim_search waits 5
  periods after the code change in place of 3 (63 clocked periods).
- In the CI run of commit "decision_polarity: one job a case; ...", the first with both changes, the whole
  run took 5,067 s (the ourazb configuration 5,034 s) and ended SIGNOFF OPEN. Five periods after the code
  change were still not enough for ff_hot sample 1, whose first window read 0.2433 and 0.2342 pA, falling
  faster than noise but slower than the loop's G of 0.72 a period would give; the cause is not found.
- The trim search waited a fixed number of periods after each change, sized for the slowest corner,
  and stopped at the first window that had not settled. It now runs as a paused transient that
  stops a quarter period into every period it needs: each window of three periods slides a period at
  a time until it is in steady state (at most 18 times), and the next change is planned from there.
  ngspice takes a paused PWL source's next breakpoint from the points it had when it paused, so every
  source of a paused run carries a point at 0.28 of each period, and a change is only placed after
  the next such point. `alter` refused a PWL vector of 495 points ("too many args"), so the clock of a
  paused run is a pulse train behind a gate that `alter` switches, and a run is at most 420 periods.
  Reading the traces after each pause with wrdata would have written the whole run as text each time;
  the run writes a binary raw file instead. Sliced vectors (`time[a,b]`) wrote uninitialised values
  in ngspice-45, and a `meas` result keeps seven digits, too few for a meter that holds about 2 pC
  from power-up.
- In the whole-buffer run of the integrator's change (tt, nominal) the current after a code change from
  16 to 0 kept moving by up to 0.002 pA a period after the null correction had settled (-3.066 to
  -3.061 pA over seven periods), with either Cint, while at ff_hot it stayed within 0.003 pA of noise.
  Consecutive periods differ by 0.001 to 0.005 pA of numerical noise at 0.85 V through 1 kOhm.
- We traced which nodes set the time step in a clocked period with a 14-period whole-buffer run at tt
  (code 16, IN 0.85 V from 1 kOhm, hold low, extracted core, the input-current tolerances with KLU, two or
  three runs at once). A clocked period took 3,812 to 3,861 time points, and 3,280 of them fall in the
  40 ns after the two clock edges. They form seven windows of 2 to 3 ns with a median step of 4 to 6 ps:
  the end and the start of each phase, where the switch core's four-stage clock lines, its reset NORs and
  trim DAC gates, the sample-and-hold's plate drivers and reset lines and the integrator's own ph1b switch
  one after another, and the retime tick's fall just after ph2 ends. The tick's rise in mid ph2 takes
  about 220 points more.
- Holding one block's phase inputs still (runs of 10 periods, counted only, since the buffer then does
  not work) removed 1,150 points a period for the switch core, 540 for the retime ramp and 195 for the
  sample-and-hold. The clock level shifter without its presets took the same count.
- An edge that overlaps others costs almost nothing, because the step follows whichever node switching
  at that moment is fastest. 30 fF or 60 fF on each of the six phase tracks between the clock generator
  and the core changed the count by under 1 %. So did removing the ph2b and ph3b inverters, whose only
  loads are unused pins of the core, and feeding the sample-and-hold from the clock generator's ph2b in
  place of its own inverter. The points are the circuit's sequential edges, so the count falls only with
  fewer separate windows or with shorter chains inside them.
- The retime ramp's precharge device is 8 um wide in place of 2 um, so the ramp is back at vdd and the
  tick falls inside the window of the end of ph2. The ramp capacitor is 1.4 % smaller to make up for the
  larger drain, and retime_tran (schematic) puts the tick within 0.03 us of where it was at tt and at the
  slow_cold_high and fast_hot_low crossings. In the same run the idle current before the first tick fell
  from 0.77 to 0.09 uA at tt and from 4.6 to 0.86 uA at fast_hot_low. The whole-buffer run then takes
  3,726 to 3,759 points a clocked period, 2.4 % fewer, and its two settled periods read 0.0490 and
  0.0477 pA in place of 0.0494 and 0.0474 pA. 16 um gave no further cut.
- That retime change was taken out again. In the CI run of commit "Pending: the chosen code's hold,
  ...", buffer_tran at ss_cold and 1.5 V and clock_phases at ss_cold stopped with "timestep too small"
  at node in 0.14 us and 0.12 us into the supply ramp, and the same buffer_tran run passes with the
  2 um precharge and the old ramp capacitor (`signoff sim`, 0.82 uV of drift). The 2.4 % of time points
  did not justify finding why.
- The first CI run with the paused search (commit "Pending: the chosen code's hold, ...") took 7,179 s,
  21 s under CI's limit, although one of its twelve searches failed after 118 s. The searches took 2,700
  to 3,400 CPU s each with eight at once (58 clocked periods at tt, about 46 CPU s each), and the windows
  before each line code cost about ten of those periods; at ss_cold the first window after power-up was
  in steady state only 18 to 22 periods in. CI now holds the line codes after fixed waits and keeps the
  windows for the record. A bench initial condition on the offset amplifier's stored-sink gates, to
  start them near their stored level, did not take: with uic the gate node read 0.7 mV at the first
  time point of a short scratch run, and it was left out.
- The CI run of commit "Trim search: period currents through bench.period_currents, ..." took 6,514 s
  by CI's own count and ended SIGNOFF FAIL: ff_hot sample 4's node A deck took ngspice's fallback
  operating point, and the nesting fault's clock_phases run stopped in the supply ramp at ss_cold (both in
  the sections above). That sample's search, rerun with only the deck mended, read iin_abs_max_pa 0.171
  pA and model_error_pa 0.153 pA in 3,293 CPU s (`signoff sim`, four runs queued, three stopped early).
  signoff queues the twelve trim searches ahead of every other run, eight at once, so CI lasts two
  search waves and the rest that the second wave leaves to four cores.
- With the sinks preset, sample 1 of the search with its first hold at period 11 read the same line as
  with the hold at 15 within 0.005 pA at tt (-3.557, -0.508 and +2.300 pA at codes 0, 16 and 31) and at
  ss_cold (-3.096, -0.432 and +2.041 pA), chose the same code 18, and its first normal-mode window at tt
  came four periods earlier (`signoff sim`, with other runs on the cores). buffer_tran with KLU and 11
  periods reads a drift of 3.0 uV at ff_hot and 0.85 V and 0.26 uV or less elsewhere; clock_phases reads
  11.45 to 13.78 ns and the nesting fault -12.73 to -14.99 ns at the three corners; startup settles in
  44.6, 53.6 and 35.4 us with its worst pair at 3.513, 3.154 and 3.875 V, as in the CI run of commit
  "Pending: the chosen code's hold, ...", and ac_buffer's lowest bandwidth and phase margin are 1.84 MHz
  and 56.8 deg (`signoff sim`, schematic with the extracted core).
- A fresh-clone run of .ci/run at commit "Notes, review and pending: the sinks' preset, ..." took 6,472
  s and ended SIGNOFF OPEN (switch core SIGNOFF PASS), with both planted faults caught. The tt and
  ss_cold searches took 2,878 to 3,038 CPU s with eight at once, the ff_hot ones 2,291 to 2,457 CPU s with
  four searches and the shorter benches beside them. model_error_pa read 0.021 to 0.043 pA at tt and
  ss_cold and 0.066 to 0.154 pA at ff_hot (0.017 to 0.155 pA over all corners in the CI run of commit
  "Pending: the chosen code's hold, ...", before the preset).
- `make trim-record` was started on the current cells at tt, ss_cold and ff_hot (nominal samples, three
  runs at once, `signoff sim`) and stopped unfinished at the end of the working session, about period
  77, before its normal-mode windows at the three levels: no trimmed current, line_error_pa or
  hold_to_normal_pa came from it. What it printed before the stop: with the sinks preset each line
  code's normal-mode window was in steady state one to three periods after its first possible period
  (first windows at periods 10 to 11 at code 16, 19 to 22 at code 0, 29 to 32 at code 31), with loop
  gains of 0.84 to 0.94; the hold-mode line read -3.088, -0.050 and +2.775 pA at codes 0, 16 and 31 at
  tt, -2.683, -0.023 and +2.453 pA at ss_cold and -3.417, +0.055 and +3.213 pA at ff_hot; the SAR chose
  codes 16, 16 and 15, and the chosen code held read -0.028, -0.003 and -0.251 pA.
