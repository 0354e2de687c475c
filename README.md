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

trim_sar runs on the buffer's own clk, since its windows count clk periods and the retime cell must see
each strobe.

## Results

The table comes from one run of `bash .ci/run` in a fresh clone with an empty HOME at commit "Notes,
review and pending: the sinks' preset, ..." (tt: 3.3 V, 27 C; ss_cold: 3.0 V, 0 C; ff_hot: 3.6 V, 85 C).
The switch core is the extracted layout in every whole-buffer bench; every other block is schematic.
That run took 6,472 s, passed its tests and ended SIGNOFF OPEN for the buffer (every failed item stands
in signoff/pending) and SIGNOFF PASS for the switch core. `make test` rewrites the whole table in
build/signoff/ourazb/spec/table.md.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, function (settled OUT minus IN, 0.2 / 0.85 / 1.5 V) | 0.2 mV max | 0.00007 / 0.00002 / 0.00001 | 0.00053 / 0.00049 / 0.00045 | 0.00034 / 0.00133 / 0.00033 | met |
| buffer_settled (project row, drift between the last two periods) | 10 uV max | 0.09 or less | 0.26 or less | 3.00 (0.85 V), 0.004 or less | met |
| supply_current | 0.4 mA max | 0.175 | | | met |
| bandwidth (lowest of ph1 and ph2) | 1 MHz min | 2.30 to 2.31 | 1.84 to 1.87 | 2.39 to 2.43 | met |
| phase_margin (lowest of ph1 and ph2) | 50 deg min | 60.2 to 61.7 | 63.3 to 63.6 | 56.8 to 58.4 | met |
| integrator_phase_margin | 50 deg min | 102.3 | 103.2 | 103.3 | met |
| integrator_common_mode (project row) | 10 mV max | 0.44 | 4.03 | 4.53 | met |
| clock_gaps (project row, smallest phase gap) | 5 ns min | 11.84 | 13.78 | 11.45 | met |
| startup (settling to ready) | 100 us max | 44.6 | 53.6 | 35.4 | met |
| terminal_voltage (switch core and sample-and-hold devices) | 3.6 V max | 3.51 | 3.15 | 3.88 | missed at ff_hot |
| trim_step_min, trim_step_max | 0.1 to 0.4 pA | 0.155, 0.262 | 0.136, 0.226 | 0.165, 0.302 | met |
| untrimmed_in_range | 0 pA min | 2.82 | 2.49 | 3.19 | met |
| iin_untrimmed (code 16, reported) | none | -0.021 | 0.009 | -0.014 | reported |
| iin_trimmed (4 samples) | 1 pA max | 0.053 to 0.186 | 0.115 to 0.193 | 0.166 to 0.275 | met |
| iin_trimmed_hot (stretch, 4 samples) | 0.4 pA max | | | 0.166 to 0.275 | met |
| sensor_resolution (4 samples) | 0.1 pA max | 0.050 | 0.050 | 0.050 to 0.060 | met |
| decision_polarity (project row, 4 cases) | 0 errors | 0 | | | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | met |
| nesting_removed_gaps (planted fault on clock_gaps) | caught | | | | caught |

The trim search runs each sample in one paused transient. It holds codes 16, 0 and 31 to draw the
hold-mode line, the first from period 11 and each later one two periods after its change, reads INP's
hold capacitance from the resample charge and INP's slope at codes 0 and 31 (3.75 to 4.25 pF), runs the
SAR against the sensor model with this sample's comparator offset (staircases, -0.015 to +0.015 mV), the
comparator's noise from its .noise at the strobe bias (25 to 32 uV rms, an estimate) and node A from the
extracted core (90 to 93 fF). It then reads the chosen code in normal mode at 0.85 and 1.5 V through
1 kOhm and at 0.2 V through 10 MOhm. Each clocked window is three periods that slide a period at a time
until they agree within 0.005 pA with a remaining decay below 0.01 pA, and each is followed by its own
clock-stopped window at the same level and source. In the run above the SAR chose codes 14 to 18, the
normal-mode current at the chosen code sat within 0.16 pA of the line (model_error_pa 0.021 to 0.043 pA
at tt and ss_cold, 0.066 to 0.154 pA at ff_hot), and the null correction showed a loop gain of 0.70 to
0.93 a period after the code and level changes. `make trim-record` also reads a window before each line
code's holds, holds the chosen code, and reads every level from both sources; on the current cells it
was run only up to the chosen code's hold (doc/design_notes.md).

The trim sweep (trim_sweep, 0.85 V, normal mode, 1 kOhm source) is monotonic over all 32 codes at every
corner, with steps between 0.136 and 0.302 pA. Each code is still read from one period (sweep_windows in
signoff/pending).

The terminal check runs through power-up and clocked operation at codes 0 and 31. It reads the devices
of the switch core and the sample-and-hold (the boosted switches, their drivers and the DAC) and no other
cell. Its worst pair is a dummy gate against its driver's reset node at the first phase (ff_hot,
3.875 V). In a whole-buffer transient outside the sign-off (clock generator from its schematic) the clock
generator's delay inverters swing their outputs above vdd at each clk rise, so their drain-to-source
voltage passes 3.6 V at tt and at ff_hot.

The other behaviour a user sees:

- Start-up. ready rises 35 to 54 us after a fast supply ramp, and the phases start 374 us after it,
  once the clock generator has counted its periods. With a 1 ms ramp ready rises before the ramp ends
  (ready_ramp in signoff/pending). While ready is low the offset amplifier holds its stored sinks at
  their level, so the integrator's common mode is within 10 mV of its settled value at the first phase
  and within 1 mV one or two periods later (integrator_cm, `signoff sim`, schematic).
- Load on IN. IN carries the sample-and-hold's input and, through a swap gate, the comparator's
  preamplifier (about 0.18 pF), and the clock-related current above. A comparator strobe kicks IN by
  0.12 to 0.27 mV through 10 MOhm (comparator_tran block bench, schematic).
- Input steps. With the 1.6 pF integrator the loop gains 0.70 to 0.93 a period in the whole buffer, so
  an offset change is nulled in two to four periods. buffer_step has not been run with it; with the
  4.5 pF integrator the output error was back within 50 uV 250 us after a 0.2 to 1.5 V step at tt.
- Trim level. The trim is made at 0.85 V. Its tolerance and the current at the ends of a range after
  trim are not known yet (trim_level in signoff/pending).

The mismatch run at tt (doc/mc.md, on earlier cells) shows the auto-zero loop moving the null correction
by up to 7.9 mV while the error settles to 0.1 mV or less in all eight seeds. The block benches at the
crossings of the ranges are in doc/crossings.md, also on earlier cells.

## CPU time

The whole buffer has 396 MOS. A clocked period at tt costs about 3,800 time points at the input-current
tolerances, about 25 to 32 CPU seconds alone and about 46 with eight runs at once. Four fifths of the
points fall in seven windows of 2 to 3 ns after the two clock edges, where the phases, the switch core's
clock lines and drivers, the sample-and-hold and the retime tick switch one after another; they are the
circuit's own edges (doc/design_notes.md, CPU time). A period with the clock stopped costs about a
twentieth of a clocked one.

CPU seconds of each bench in the CI run above (ourazb/cpu.py, printed after every `make test`; runs
marked wall took the time from their start to their log's last write, one core each):

| Bench | Runs | Seconds in all | Longest run | Kind |
|---|---|---|---|---|
| trim_search | 12 | 33,238 | 3,038 | cpu |
| trim_sweep | 3 | 5,589 | 1,945 | cpu |
| startup | 3 | 2,412 | 829 | cpu |
| ac_buffer | 9 | 2,132 | 251 | cpu |
| decision_polarity | 4 | 2,059 | 528 | cpu |
| buffer_tran | 9 | 1,798 | 254 | wall |
| clock_phases | 3 | 438 | 179 | wall |
| integrator_cm | 3 | 363 | 125 | wall |
| ac_integrator | 3 | 3 | 1 | wall |

The run took 6,472 s on 8 cores (the buffer's spec check 6,189 s, its planted faults 215 s), against
the 60-minute budget and CI's limit of 7,200 s (ci_time in signoff/pending). signoff queues the twelve
trim searches first, so they ran in two waves: tt and ss_cold in 51 to 53 minutes (2,878 to 3,038 CPU s
each), then ff_hot in 37 to 43 minutes (2,291 to 2,457 CPU s) beside the trim sweeps and the shorter
benches, which ended 8 minutes after the last search.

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
and the drawn core first. CI runs `bash .ci/run`, which installs the Debian packages it needs, builds
the environment and the drawn core, and runs `make test` with `make sim VIN=0.85` beside it.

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
