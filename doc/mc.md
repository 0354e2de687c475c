# Mismatch run at tt

`make mc SEEDS=8` runs buffer_tran at 0.85 V and the code-16 input current (the untrimmed bench) over
eight fixed mismatch seeds at tt (3.3 V, 27 C), on the schematic. The figures below come from one run,
`CORES=3 make mc`, on the cells of commit "Let make mc take a core count" (the first-cut sample-and-hold
and integrator). The table is `ourazb/mc.py`'s output, copied here by hand.

| Sample | error_start_mv | null_start_mv | error_mv | null_mv | iin_code16_pa |
|---|---|---|---|---|---|
| 1 | 0.1791 | -4.0179 | 0.0429 | -8.1650 | 0.6116 |
| 2 | -0.3463 | 1.4242 | 0.0944 | 9.0517 | 0.3056 |
| 3 | 0.1051 | -2.2124 | 0.0346 | -4.3144 | -0.0395 |
| 4 | -0.1198 | 7.0074 | 0.0251 | 9.8805 | 0.0121 |
| 5 | -0.0877 | 7.1707 | 0.0214 | 9.1889 | 0.1795 |
| 6 | 0.3755 | -7.2131 | 0.1152 | -15.0645 | 0.0521 |
| 7 | 0.0570 | 9.7162 | 0.0111 | 8.2786 | 0.1889 |
| 8 | 0.0075 | 20.2991 | 0.0001 | 19.9917 | -0.0676 |

- error_start_mv is OUT minus IN averaged over period 8, the second or third period after the phases
  start, and error_mv is the average over the last two of 14 periods. null_start_mv and null_mv are the
  null correction (nullp minus vref) at the end of period 9 and at the end of the run.
- The loop is seen acting in every seed: the null correction moves by up to 7.9 mV (seed 6) between the
  two points while the error falls. Seed 6 is still settling at 14 periods (0.115 mV, within the 0.2 mV
  limit). Every seed meets the function limit at 0.85 V.
- iin_code16_pa is the clock-related current (clocked minus clock stopped) at code 16 from 1 kOhm, read
  from two periods that agreed within 0.005 pA after 26 periods. Every seed settled, and the spread is
  -0.07 to +0.61 pA. The clock-stopped leakage was 0.052 to 0.059 pA.
- No seed failed. The untrimmed bench of seeds 1 to 6 also printed an OUT minus IN figure averaged over
  time points rather than time (about 1.1 mV, set by the edges' dense points); the bench was corrected
  before seeds 7 and 8 ran (-0.006 and -0.003 mV), and that figure is not in the table.
