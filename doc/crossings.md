# Crossings

The sign-off corners pair slow transistors with cold, low supply and slow passives, and fast with hot,
high supply and fast passives. `make crossings` runs every development bench of benches/blocks at the
crossings that those pairings leave out, with the kit's corner models. The figures below come from one
run, `CORES=4 make crossings`, on the schematic at the commit "Tell ngspice's error lines from figures
named error, and keep each crossing's result for the table". The full list of each run's figures is in
build/crossings/crossings.md after a run. We picked the figures that each block's design depends on.

| Crossing | MOS | rppd and MIM | Temperature | vdd | vlogic |
|---|---|---|---|---|---|
| slow_cold_high | ss | wcs | 0 C | 3.6 V | 1.32 V |
| fast_hot_low | ff | bcs | 85 C | 3.0 V | 1.14 V |
| slow_fast_passives | ss | bcs | 0 C | 3.0 V | 1.14 V |
| fast_slow_passives | ff | wcs | 85 C | 3.6 V | 1.32 V |
| shifter_low_logic (clock_phases only) | ss | wcs | 0 C | 3.6 V | 1.08 V |

## Results

| Bench | Figure | slow_cold_high | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|---|
| az_loop | loop gain G, first / after the 10 ms step | 0.220 / 0.208 | 0.200 / 0.264 | 0.285 / 0.272 | 0.209 / 0.201 |
| az_loop | error at 20 ms (uV) | -4.0 | -0.15 | -0.54 | -4.1 |
| az_loop | lowest integrator tail (V) | 0.190 | 0.502 | 0.225 | 0.462 |
| bias_startup | vref (V) | 1.019 | 1.287 | 1.076 | 1.222 |
| bias_startup | ready after the end of a 1 ms ramp (us) | -276.5 | -309.9 | -134.9 | -431.7 |
| clock_phases | smallest phase gap (ns) | 11.5 | 13.8 | 12.2 | 13.0 |
| comparator_tran | polarity right, delay (ns) | yes, 129 | yes, 223 | yes, 150 | yes, 268 |
| main_amp_ac | bandwidth (MHz), phase margin (deg) | 2.11, 65.0 | 2.92, 58.1 | 3.04, 58.2 | 2.03, 65.0 |
| retime_tran | smallest tick margin inside ph2 (us) | 6.1 | 8.4 | 9.6 | 9.7 |
| sample_hold_tran | pedestal (mV), droop (uV) | -0.129, 117 | 0.001, 82 | 0.080, 87 | -0.220, 107 |
| sample_hold_tran | worst terminal pair, clocked (V) | **3.70** | 3.11 | 3.11 | **3.69** |
| switch_core_tran | code-16 current (pA), lift ratio | 0.045, 0.499 | 0.061, 0.498 | 0.065, 0.499 | 0.046, 0.499 |
| switch_core_tran | worst terminal pair (V) | **3.76** | 3.18 | 3.16 | **3.80** |

At shifter_low_logic, with the logic supply 60 mV below its range, the level shifter and the clock
generator kept a smallest phase gap of 11.5 ns.

## Failing cases

- The terminal pairs of the sample-and-hold and the switch core pass 3.6 V at both 3.6 V crossings, as
  at ff_hot: the supply equals the limit, and edges overshoot a rail by 60 to 200 mV. This is the
  terminal_voltage row in signoff/pending.
- With a 1 ms supply ramp, ready rises 135 to 432 us before the ramp ends at every crossing (ready_ramp
  in signoff/pending).
- Every other figure above is inside its design target. At slow_cold_high the integrator's tail keeps
  0.19 V, about 40 mV above the point where its pair leaves saturation.

Not run at the crossings: the whole-buffer benches, and the hold-mode run with HOLD skewed by 20 ns
against clk (hold_skew in signoff/pending).
