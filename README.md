# ourazb

ourazb is an auto-zero stabilized unity-gain buffer on IHP SG13G2 for a microcontroller's ADC reference and
its high-impedance sensor inputs. A two-stage Miller amplifier carries the signal, and a slow auto-zero
loop nulls its offset through an auxiliary input pair. The loop senses the offset through input switches
clocked at 16 kHz, and their charge injection is the buffer's input current. Two dummy switches, whose
gate-clock amplitude a 5-bit MIM DAC trims, cancel that current, and an on-chip SAR finds the code by
watching the input current integrate on a 2 pF hold capacitor. The headline is a clock-related input
current of 1 pA or less after trim.

The topology follows "An Auto-Zero Stabilized Voltage Buffer with a Trimmed Input Current of 0.2pA"
(Rooijers, Huijsing and Makinwa, ESSCIRC 2019), Sections II and III.

## Block diagram

```
             vlogic domain                         vdd domain (3.0 to 3.6 V)
  clk ──────▶ level_shifter ──▶ clock_generator ──▶ ph1 ph2 ph3 ──────────────┐
  trim[4:0] ─▶ level_shifter ─────────────────────▶ code, codeb ─────────┐     │
  hold, strobe, swap ─▶ level_shifter ──▶ retime (mid ph2) ──┐           │     │
                                                             ▼           ▼     ▼
  IN ──┬──▶ sample_hold (T-switch, CH 2 pF) ──▶ INP ──┬──▶ switch_core: S1 S2 S3, dummies, trim DAC
       │                                              │        │ A, B
       │                                              │        ▼
       │                                              │   offset_amplifier ──▶ integrator ──▶ nullp
       │                                              ▼                                        │
       │                                   main_amplifier (inp, nulling pair) ◀────────────────┘
       │                                              │
       │                                              ├──────────────────────────────▶ OUT (20 pF)
       └───────────────────────────────▶ comparator (OUT against IN, swap) ──▶ level_down ──▶ decision
  bias_reference ──▶ nbias, pbias, vref, ready (to every block)
  rtl/trim_sar.sv (vlogic) drives trim, hold, strobe and swap from decision
```

## Results

Every figure comes from schematic simulation (no layout is drawn yet), from one run of `bash .ci/run` in a
fresh clone with an empty HOME at commit "Run the clock one period past the last window of the trim sweep
and the trim search" (tt: 3.3 V, 27 C; ss_cold: 3.0 V, 0 C; ff_hot: 3.6 V, 85 C), unless a line says
otherwise. `make test` rewrites the whole table in build/signoff/ourazb/spec/table.md. Rows that are
missed or not built stand, with their reasons, in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, function (settled OUT minus IN, 0.2 / 0.85 / 1.5 V) | 0.2 mV max | 0.050 / 0.015 / 0.016 | 0.013 / 0.017 / 0.017 | 0.010 / 8.47 / 0.010 | met at tt; missed at ff_hot, 0.85 V |
| supply_current | 0.4 mA max | 0.173 | | | met |
| bandwidth (lowest of ph1 and ph2) | 1 MHz min | 2.30 to 2.32 | 1.83 to 1.89 | 2.38 to 2.43 | met |
| phase_margin (lowest of ph1 and ph2) | 50 deg min | 60.3 to 62.9 | 62.9 to 64.6 | 56.8 to 58.5 | met |
| integrator_phase_margin | 50 deg min | 102.0 | 103.1 | 102.9 | met |
| startup (bias settled after the 1 us and 1 ms ramps) | 100 us max | 1.0 | 1.3 | 406 | missed at ff_hot |
| terminal_voltage | 3.6 V max | 4.04 | 3.57 | 4.54 | missed |
| trim_step_min, trim_step_max | 0.1 to 0.4 pA | 0.186, 0.206 | 0.168, 0.175 | -6.62, 0.236 | max met; min missed at ff_hot |
| untrimmed_in_range | 0 pA min | 3.09 | 2.68 | -21.4 | missed at ff_hot |
| iin_untrimmed (code 16, reported) | none | 0.074 | 0.074 | 0.209 | reported |
| iin_trimmed (worst of 4 samples) | 1 pA max | 5.78 | 2.58 | 25.5 | missed |
| sensor_resolution (4 samples) | 0.1 pA max | 0.14 to 0.30, inf | 0.09 to 0.40, inf | 0.96 to 1.6 | missed |
| decision_polarity (project row) | 0 errors | 0 | | | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | met |
| step recovery after 0.2 to 1.5 V in ph1 (`make step`, run by hand) | none | | 688 us | | reported |

The trim sweep (trim_sweep, 0.85 V, normal mode, 1 kOhm source) is monotonic over all 32 codes at tt and
ss_cold, from -3.11 to +3.09 pA and from -2.69 to +2.68 pA. At ff_hot the current at the low codes is
still settling from power-up when the sweep reaches them (21.4 pA at code 0, 14.8 pA at code 1), which
gives the negative figures there. The hold-to-normal difference is -0.04 to +0.16 pA at codes 0, 16 and
31 at every corner, except -24.9 pA at code 0 at ff_hot.

The trim search (trim_search) trims each sample at 0.85 V and then reads the chosen code at 0.2, 0.85 and
1.5 V from 1 kOhm and 10 MOhm. At tt and ss_cold the windows at 0.85 V read -2.5 to +3.0 pA. The 1 kOhm
windows at 0.2 and 1.5 V come one period after a step of IN, while the loop needs about eleven periods to
recover from a step, and read up to 5.8 pA. Two samples (tt 3, ss_cold 2) read a negative capacitance
at INP from the hold line, so their searches ran to code 31 and code 0 and their sensor resolution is
infinite. At ff_hot every sample chose code 0, because the hold line was still settling from power-up.
The clock-stopped reference at 0.85 V is not settled there either: its windows moved by one period
between this run and the one before, and the 0.85 V figures moved by about 2 pA. The rows on
iin_trimmed, the trim steps and the range are judged on the extracted core, which is not drawn yet.

## CPU time

The whole buffer has 396 MOS. A clocked period at tt costs about 1,700 time points and 15 to 19 CPU
seconds at the voltage benches' tolerances (a 12-period scratch run at tt), and about 3,600 to 4,500 points and 25 to 32 CPU seconds at the
input-current benches' tolerances (trim_search, tt sample 1 of the run above: 145,264 points over 49
periods, 22 minutes with the machine loaded). A period before the phases start costs about a fifth of a
clocked one, and a period with the clock stopped about a twentieth. Four fifths of the points fall in the
40 ns after each clock edge. The period counts below are sized from these figures: each run spends about
ten periods on power-up, the start-up gating and the first loop periods, and then one period per code,
window or condition.

| Bench | Runs in CI | Periods a run | Tolerances |
|---|---|---|---|
| trim_search | 12 (3 corners, 4 samples) | 49, after two comparator staircases | input current, KLU |
| trim_sweep | 3 | 65 | input current, KLU |
| buffer_tran | 9 | 14 | voltage |
| ac_buffer | 9 | 10, 50 ns step cap | voltage |
| startup | 3, two ramps each | 15 and 31 | voltage |
| decision_polarity | 1 | 19 | voltage |
| ac_integrator | 3 | .ac on three blocks | signoff's |
| buffer_step (`make step`, not in CI) | 1 | 42 | voltage |

The CI run above took 3361 s on 8 cores (56 minutes), and the run before it, of the commit before with
one period less in each trim search and trim sweep, took 2841 s (47 minutes). Both are under the
60-minute budget and over the specification's aim of 30 minutes (listed as ci_time in signoff/pending).
Eight trim searches fill every core for the first 19 to 22 minutes. The other four then run beside the
three trim sweeps, which take the last 26 to 33 minutes.

## Commands

| Command | What it does |
|---|---|
| `make sim` | Whole-buffer transient (buffer_tran) at one corner: `make sim CORNER=ss TEMP=0 VDD=3.0` |
| `make test` | pytest, the trim logic's Icarus bench, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make step` | Full-scale input step inside ph1 at ss_cold (buffer_step): recovery time and peak error; it has no row and CI does not run it |
| `make mc SEEDS=8` | buffer_tran and the code-16 current (untrimmed) over fixed mismatch seeds at tt, tabled per seed (doc/mc.md) |
| `make crossings` | every development bench of benches/blocks at the crossings of the ranges (doc/crossings.md) |

All set up their own Python environment (.venv) from requirements.txt. CI runs `bash .ci/run`, which
installs the Debian packages it needs and runs `make test`.

`make layout`, `make pex`, `make trim`, `make model` and `make datasheet` are not built yet. They exit
with an error and stand in signoff/pending.

## Tools

The project needs ngspice (with the kit's OSDI models), Icarus Verilog, the IHP SG13G2 kit under
$PDK_ROOT, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command of this
workplace. signoff runs every bench at the locked corners, holds each figure to the specification's rows
and prints a verdict on its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed stands in signoff/pending with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; cells/ourazb.spice is the top level |
| rtl/, tb/ | the SAR sequencer and its self-checking Icarus testbench |
| benches/ | signoff benches: ngspice decks and Python command benches that build their decks |
| benches/blocks/ | development benches of single blocks, run at the crossings by `make crossings` |
| ourazb/ | Python: charge measurement, stimulus schedules, step response, sensor and SAR model |
| tests/ | pytest cases; tests/cases holds the decks they run, tests/faults the planted faults |
| signoff/ | the configuration, the locked limits (a copy) and the pending list |
| doc/ | design review table and design notes |
