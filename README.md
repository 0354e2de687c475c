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

Every figure comes from schematic simulation (no layout is drawn yet), from one `signoff run` of
signoff/ourazb.toml in a fresh clone at commit "Run voltage benches with a node shunt, fix the trim
search's source changes, record the first results" (tt: 3.3 V, 27 C; ss_cold: 3.0 V, 0 C; ff_hot: 3.6 V,
85 C), unless a line below says otherwise. `make test` rewrites the whole table
in spec/table.md. Rows that are missed or not built stand, with their reasons, in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, function (settled OUT minus IN, 0.2 / 0.85 / 1.5 V) | 0.2 mV max | 0.050 / 0.015 / 0.016 | 0.013 / 0.017 / 0.017 | 0.010 / 8.47 / 0.010 | met at tt; missed at ff_hot, 0.85 V |
| supply_current | 0.4 mA max | 0.173 | | | met |
| bandwidth (lowest of ph1 and ph2) | 1 MHz min | 2.30 to 2.32 | 1.83 to 1.87 | 2.39 to 2.43 | met |
| phase_margin (lowest of ph1 and ph2) | 50 deg min | 60.3 to 62.9 | 62.9 to 64.6 | 56.8 to 58.5 | met |
| integrator_phase_margin | 50 deg min | 102.0 | 103.1 | 102.9 | met |
| startup (bias settled after the 1 us and 1 ms ramps) | 100 us max | 1.0 | 1.3 | 406 | missed at ff_hot |
| terminal_voltage | 3.6 V max | 4.04 | 3.57 | 4.54 | missed |
| sensor_resolution (sensor_model, run per corner by hand after a fix) | 0.1 pA max | 0.22 | | 1.5 | missed |
| decision_polarity (project row) | 0 errors | 0 | | | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | met |
| step recovery after 0.2 to 1.5 V in ph1 (`make step`) | none | | 688 us | | reported |

The phase margins above were computed from that run's saved traces after the crossing fix of the same
day (the run itself took the last unity crossing and reported noise near 25 MHz). The trim sweep, trim search and
sensor rows are described below the table.

The trim sweep (trim_sweep, 0.85 V, normal mode, 1 kOhm source, same run) gives:

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| step_min_pa, step_max_pa | 0.1 to 0.4 | 0.187, 0.207 | 0.168, 0.175 | -6.62, 0.236 |
| iin_untrimmed_pa (code 16) | reported | 0.071 | 0.071 | 0.213 |
| range_margin_pa | 0 min | 3.09 | 2.68 | -21.4 |

At tt and ss_cold the current is monotonic over all 32 codes, from -3.11 to +3.09 pA and from -2.69 to
+2.68 pA. At ff_hot the current at the low codes was still settling from power-up when the sweep reached
them (21 pA at code 0, falling by about e every 2.5 periods, linear from code 11 on), which is the
reason for the negative figures there. The rows on these figures are judged on the extracted core, which
is not drawn yet. The trim search (trim_search) was stopped in this run to free the cores for the other
benches, so the trimmed current has no figure yet.

## CPU time

The whole buffer has 396 MOS and takes about 11 CPU seconds per clock period at the voltage benches'
tolerances (buffer_tran at tt: 160 s for 14 periods, power-up included) and about 30 wall seconds per period at the
input-current benches' tolerances with all 8 cores loaded (trim_sweep: 64 periods in about 33 minutes;
buffer_tran took 19 s per period under the same load). Every bench's period count is sized from these figures: each run
spends about ten periods on power-up, the start-up gating and the first loop periods, and then one period
per code or condition.

The one CI run of this work did not finish: its twelve trim_search runs were stopped to let the other
benches finish within the session, so there is no measured CI wall time yet. From the per-period costs
above, a whole run with trim_search takes an estimated 80 to 90 minutes on 8 cores, over the CI budget of
60 minutes and far from its aim of 30; the twelve trim searches (three corners, four samples) are about
two thirds of it.

## Commands

| Command | What it does |
|---|---|
| `make sim` | Whole-buffer transient (buffer_tran) at one corner: `make sim CORNER=ss TEMP=0 VDD=3.0` |
| `make test` | pytest, the trim logic's Icarus bench, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

Both set up their own Python environment (.venv) from requirements.txt. CI runs `bash .ci/run`, which
installs the Debian packages it needs and runs `make test`.

`make mc`, `make layout`, `make pex`, `make trim`, `make model` and `make datasheet` are not built yet.
They exit with an error and stand in signoff/pending.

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
| benches/blocks/ | development benches of single blocks, run with the kit by hand |
| ourazb/ | Python: charge measurement, stimulus schedules, step response, sensor and SAR model |
| tests/ | pytest cases; tests/cases holds the decks they run, tests/faults the planted faults |
| signoff/ | the configuration, the locked limits (a copy) and the pending list |
| doc/ | design review table and design notes |
