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
All figures below come from schematic simulations (no layout is drawn yet) at the typical corner
(3.3 V, 27 C), each from one `signoff sim signoff/ourazb.toml BENCH --corner tt` run on the commit
that added them. The full table over the three corners is written by `make test` to spec/table.md.

| Row | Limit | Figure at tt | Bench |
|---|---|---|---|
| function_tt (settled OUT minus IN) | 0.2 mV max | 0.051 mV at 0.2 V, 0.016 mV at 0.85 V, 0.016 mV at 1.5 V | buffer_tran |
| supply_current | 0.4 mA max | 0.173 mA | buffer_tran |
| bandwidth | 1 MHz min | 2.32 MHz at 0.2 V, 2.39 MHz at 0.85 V | ac_buffer |
| phase_margin | 50 deg min | 62.9 deg at 0.2 V, 63.0 deg at 0.85 V | ac_buffer |
| integrator_phase_margin | 50 deg min | 102 deg | ac_integrator |
| decision_polarity (project row) | 0 errors | 0 | decision_polarity |
| logic_bench, logic_reset | 0, 0 | 0, 0 | sar_bench |
| step recovery (reported) | none | 688 us to 50 uV after 0.2 to 1.5 V inside ph1 | buffer_step |

The trim sweep on the whole buffer gave 0.15 to 0.21 pA per code and +0.13 pA at the reset code, with
zero current 2.9 pA inside the span (schematic, tt, from a trim_sweep run that started the sweep nine
periods after power-up; the bench now waits fourteen). Rows that are not met or not built are listed,
with their reasons, in signoff/pending.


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
