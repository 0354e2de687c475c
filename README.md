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
  hold, strobe, swap ─▶ level_shifter ──▶ retime (mid ph2, release) ─┐   │     │
                                                                     ▼   ▼     ▼
  IN ──┬──▶ sample_hold (T-switch, CH 2 pF) ──▶ INP ──┬──▶ switch_core: S1 S2 S3, dummies, trim DAC
       │                                              │        │ A, B
       │                                              │        ▼
       │                                              │   offset_amplifier ──▶ integrator ──▶ nullp
       │                                              ▼                                        │
       │                                   main_amplifier (inp, nulling pair) ◀────────────────┘
       │                                              │
       │                                              ├──────────────────────────────▶ OUT (20 pF)
       └──────────────▶ comparator (preamplifier with stored offset, latch) ──▶ level_down ──▶ decision
  bias_reference ──▶ nbias, pbias, vref, ready (to every block)
  rtl/trim_sar.sv (vlogic) drives trim, hold, strobe and swap from decision
```

## Results

The table comes from one run of `bash .ci/run` in a fresh clone with an empty HOME at commit
"decision_polarity: one job a case; ..." (tt: 3.3 V, 27 C; ss_cold: 3.0 V, 0 C; ff_hot: 3.6 V, 85 C).
The switch core is the extracted layout in every whole-buffer bench; every other block is schematic.
That run took 5,067 s and ended SIGNOFF OPEN for ourazb (13 of 23 specification items passed, everything
that failed is in signoff/pending) and SIGNOFF PASS for switch_core. The sensor model has changed since
(commit "Sensor model: ..."): the resolution and SAR figures below come from the model of that run.
`make test` rewrites the whole table in build/signoff/ourazb/spec/table.md. Rows that are missed or not
built stand, with their reasons, in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, function (settled OUT minus IN, 0.2 / 0.85 / 1.5 V) | 0.2 mV max | 0.0016 / 0.0012 / 0.0011 | 0.0043 / 0.0043 / 0.0048 | 0.0005 / 0.0023 / 0.0005 | met |
| supply_current | 0.4 mA max | 0.175 | | | met |
| bandwidth (lowest of ph1 and ph2) | 1 MHz min | 2.30 to 2.31 | 1.84 to 1.88 | 2.39 to 2.43 | met |
| phase_margin (lowest of ph1 and ph2) | 50 deg min | 60.2 to 61.8 | 63.4 to 63.8 | 56.8 to 58.5 | met |
| integrator_phase_margin | 50 deg min | 101.9 | 102.9 | 102.9 | met |
| startup (settling to ready) | 100 us max | 44.6 | 53.6 | 35.4 | met |
| terminal_voltage | 3.6 V max | 3.51 | 3.15 | 3.88 | missed at ff_hot |
| trim_step_min, trim_step_max | 0.1 to 0.4 pA | 0.153, 0.263 | 0.136, 0.226 | 0.168, 0.306 | met |
| untrimmed_in_range | 0 pA min | 2.82 | 2.49 | 3.19 | met |
| iin_untrimmed (code 16, reported) | none | -0.019 | 0.012 | -0.015 | reported |
| iin_trimmed (worst of 4 samples) | 1 pA max | 0.052 to 0.157 | 0.075 to 0.470 | 0.319 to 0.563 (3 samples) | one ff_hot sample unsettled |
| sensor_resolution (4 samples) | 0.1 pA max | 0.15 | 0.13 to 0.14 | 0.16 to 0.17 | missed (model of that run) |
| decision_polarity (project row, 4 cases) | 0 errors | 0 | | | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | met |

The trim sweep (trim_sweep, 0.85 V, normal mode, 1 kOhm source) is monotonic over all 32 codes at every
corner, with the extracted core's steps between 0.137 and 0.302 pA. Each code is still read from one
period; the two-period agreement is listed as sweep_windows in signoff/pending.

The trim search (trim_search) trims each sample at 0.85 V from the hold-mode line and then reads the
chosen code in normal mode at 0.85 and 1.5 V through 1 kOhm and at 0.2 V through 10 MOhm, each window
from two periods that must agree within 0.005 pA. In the run above it chose codes 14 to 21, read INP's
hold capacitance as 3.75 to 4.25 pF, and eleven of twelve samples read every window. ff_hot sample 1
stopped at its first window, five periods after the code change (0.2433 and 0.2342 pA). The normal-mode
current sat within 0.43 pA of the hold-mode line that the SAR trims against (model_error_pa). The sensor
model of that run counted the pedestal of HOLD's edge, which the comparator's preamplifier stores at the
release; the model now leaves it out, and from that run's printed figures it gives a resolution of 0.09
to 0.10 pA in every sample and one code lower in four of the eight tt and ss_cold samples (a scratch
computation, doc/design_notes.md, Comparator). `make trim-record` runs the same search with every level
read from both sources; it has not been run on the current cells.

The terminal check runs through power-up and clocked operation at codes 0 and 31. Its worst pairs are a
code line dipping below vss behind its level shifter (tt, 3.71 V) and a dummy gate against its driver's
reset node at the first phase (ff_hot, 3.99 V).

The other behaviour a user sees:

- Start-up. ready rises 35 to 54 us after a fast supply ramp, and the phases start 374 us after it,
  once the clock generator has counted its periods.
  With a 1 ms ramp ready rises 142 to 421 us before the ramp ends, so the loop starts on a rising
  supply (ready_ramp in signoff/pending).
- Load on IN. IN carries the sample-and-hold's input and, through a swap gate, the comparator's
  preamplifier (about 0.18 pF), and the clock-related current above. A comparator strobe kicks IN by
  0.12 to 0.27 mV through 10 MOhm (comparator_tran block bench, schematic).
- Input steps. After a 0.2 to 1.5 V step inside ph1 the output error is back within 50 uV after
  250 us at tt, with a peak period error of 0.27 mV (buffer_step, a `signoff sim` run on the schematic
  with the 4.5 pF integrator). With the 12 pF integrator it took 438, 375 and 375 us at tt, ss_cold and
  ff_hot. It has not been run with the present 3.2 pF integrator, whose az_loop block bench nulls an
  offset step in 5, 6 and 4 periods against 7, 8 and 6 with 4.5 pF.
- Trim level. The trim is made at 0.85 V. Its tolerance and the current at the ends of the range after
  trim are not known yet, because the trim search stops before the other levels (trim_level in
  signoff/pending).

The mismatch run at tt (doc/mc.md, on the cells before the repairs of this run) shows the auto-zero loop
moving the null correction by up to 7.9 mV while the error settles to 0.1 mV or less in all eight
seeds, and a code-16 current of -0.07 to +0.61 pA. The block benches at the crossings of the ranges are
in doc/crossings.md.

## CPU time

The whole buffer has 396 MOS. A clocked period at tt costs about 1,700 time points and 15 to 19 CPU
seconds at the voltage benches' tolerances (a 12-period scratch run at tt), and about 3,600 to 4,500
points and 25 to 32 CPU seconds at the input-current benches' tolerances. A period before the phases
start costs about a fifth of a clocked one, and a period with the clock stopped about a twentieth. Four
fifths of the points fall in the 40 ns after each clock edge, 1,730 after the rising edge and 1,490 after
the falling one in a period at tt, in clusters of about 300 points within 2 ns at a median step of 6 to
7 ps.

| Bench | Runs in CI | Periods a run | Tolerances |
|---|---|---|---|
| trim_search | 12 (3 corners, 4 samples) | 29 for the line, then 34 for the three windows, stopping at the first unsettled one, then 19 with the clock stopped, after two comparator staircases | input current, KLU |
| trim_sweep | 3 | 49, then 7 with the clock stopped | input current, KLU |
| buffer_tran | 9 | 14 | voltage |
| ac_buffer | 9 | 10, 50 ns step cap | voltage |
| startup | 3, two ramps each | 14 and 27, 0.25 and 0.1 us step caps | voltage |
| decision_polarity | 4, one for each case | 23 | voltage |
| ac_integrator | 3 | .ac on three blocks | signoff's |
| trim_record (`make trim-record`, not in CI) | 1 | 29 for the line, then 64 for six windows, then 19 stopped | input current, KLU |
| buffer_step (`make step`, not in CI) | 1 | 42 | voltage |
| untrimmed (`make mc`, not in CI) | 8 samples | 33 | input current, KLU |

The CI run above took 5,067 s on 8 cores with nothing else running (the ourazb configuration 5,034 s,
the switch core's beside it), against CI's limit of 7,200 s, the 60-minute budget and the
specification's aim of 30 minutes (ci_time in signoff/pending). Its twelve trim searches ran as a first
wave of eight and a second of four, about 43 minutes each, beside the three trim sweeps and the shorter
benches; the four decision_polarity jobs no longer leave one run alone at the end. The run before it,
with the configurations one after the other and decision_polarity as one job of 62 periods, spent
6,818 s in the ourazb configuration alone.

## Commands

| Command | What it does |
|---|---|
| `make sim` | Whole-buffer transient (buffer_tran) at one corner, at the three input levels or at VIN, into build/signoff/sim: `make sim CORNER=ss TEMP=0 VDD=3.0 VIN=0.85` |
| `make test` | pytest, the trim logic's Icarus bench, then `signoff run` on every configuration in signoff/ (the switch core's beside the buffer's), then prints signoff/pending |
| `make step` | Full-scale input step inside ph1 at ss_cold (buffer_step): recovery time and peak error; it has no row and CI does not run it |
| `make trim-record` | the trim search with every level also read from 10 MOhm and the chosen code held, a record longer than CI's run: `make trim-record CORNER=ff` |
| `make mc SEEDS=8` | buffer_tran and the code-16 current (untrimmed) over fixed mismatch seeds at tt, tabled per seed (doc/mc.md) |
| `make crossings` | every development bench of benches/blocks at the crossings of the ranges (doc/crossings.md) |
| `make layout` | draws the switch core from layout/switch_core.py into build/layout/switch_core.gds (KLayout's Python, $PYTHON_EXE) |
| `make pex` | extracts the drawn core into build/extracted/ and runs its block bench on it at one corner: `make pex CORNER=ff` |

Every target that simulates the buffer builds its own Python environment (.venv, from requirements.txt)
and the drawn core first. CI runs `bash .ci/run`, which installs the Debian packages it needs, runs
`make test`, and runs `make sim` beside it at the lowest priority.

`make trim`, `make model` and `make datasheet` are not built yet. They exit with an error and stand in
signoff/pending.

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
| layout/ | the klayout.db script that draws the switch core, and the one that renders its picture |
| rtl/, tb/ | the SAR sequencer and its self-checking Icarus testbench |
| benches/ | signoff benches: ngspice decks and Python command benches that build their decks |
| benches/blocks/ | development benches of single blocks, run at the crossings by `make crossings` |
| ourazb/ | Python: charge measurement, stimulus schedules, step response, sensor and SAR model |
| tests/ | pytest cases; tests/cases holds the decks they run, tests/faults the planted faults |
| signoff/ | the configuration, the locked limits (a copy) and the pending list |
| doc/ | design review table and design notes |
