comparator_tran: decisions at +-0.5 mV, both swap levels, three common modes

.include ../../cells/comparator.spice

* SUPPLY
* vdd ramps from zero because the latches give no operating point at abstol 1e-16.
vdd vdd 0 pwl(0 0 1u {vdd})

* INPUTS
* OUT comes from the buffer with its 20 pF load, IN from a 1 kOhm source.
vout_src out_src 0 pwl(0.0000u 0.85 4.0000u 0.85 4.0200u 0.84975 12.0000u 0.84975 12.0200u 0.85025 20.0000u 0.85025
+ 20.0200u 0.85025 28.0000u 0.85025 28.0200u 0.84975 36.0000u 0.84975 36.0200u 0.19975 44.0000u 0.19975
+ 44.0200u 0.20025 52.0000u 0.20025 52.0200u 0.20025 60.0000u 0.20025 60.0200u 0.19975 68.0000u 0.19975
+ 68.0200u 1.49975 76.0000u 1.49975 76.0200u 1.50025 84.0000u 1.50025 84.0200u 1.50025 92.0000u 1.50025
+ 92.0200u 1.49975 100.0000u 1.49975 100.0200u 0.85)
vin_src in_src 0 pwl(0.0000u 0.85 4.0000u 0.85 4.0200u 0.85025 12.0000u 0.85025 12.0200u 0.84975 20.0000u 0.84975
+ 20.0200u 0.84975 28.0000u 0.84975 28.0200u 0.85025 36.0000u 0.85025 36.0200u 0.20025 44.0000u 0.20025
+ 44.0200u 0.19975 52.0000u 0.19975 52.0200u 0.19975 60.0000u 0.19975 60.0200u 0.20025 68.0000u 0.20025
+ 68.0200u 1.50025 76.0000u 1.50025 76.0200u 1.49975 84.0000u 1.49975 84.0200u 1.49975 92.0000u 1.49975
+ 92.0200u 1.50025 100.0000u 1.50025 100.0200u 0.85 104.0000u 0.85 108.0000u 0.95 111.0000u 0.95
+ 115.0000u 0.85)
vswap swap_src 0 pwl(0.0000u 0 4.0000u 0 4.0050u 0 12.0000u 0 12.0050u 0 20.0000u 0
+ 20.0050u {vdd} 28.0000u {vdd} 28.0050u {vdd} 36.0000u {vdd} 36.0050u 0 44.0000u 0
+ 44.0050u 0 52.0000u 0 52.0050u {vdd} 60.0000u {vdd} 60.0050u {vdd} 68.0000u {vdd}
+ 68.0050u 0 76.0000u 0 76.0050u 0 84.0000u 0 84.0050u {vdd} 92.0000u {vdd}
+ 92.0050u {vdd} 100.0000u {vdd} 100.0050u 0)
vstrobe strobe_src 0 pwl(0.0000u 0 10.0000u 0 10.0050u {vdd} 11.0000u {vdd} 11.0050u 0 18.0000u 0
+ 18.0050u {vdd} 19.0000u {vdd} 19.0050u 0 26.0000u 0 26.0050u {vdd} 27.0000u {vdd}
+ 27.0050u 0 34.0000u 0 34.0050u {vdd} 35.0000u {vdd} 35.0050u 0 42.0000u 0
+ 42.0050u {vdd} 43.0000u {vdd} 43.0050u 0 50.0000u 0 50.0050u {vdd} 51.0000u {vdd}
+ 51.0050u 0 58.0000u 0 58.0050u {vdd} 59.0000u {vdd} 59.0050u 0 66.0000u 0
+ 66.0050u {vdd} 67.0000u {vdd} 67.0050u 0 74.0000u 0 74.0050u {vdd} 75.0000u {vdd}
+ 75.0050u 0 82.0000u 0 82.0050u {vdd} 83.0000u {vdd} 83.0050u 0 90.0000u 0
+ 90.0050u {vdd} 91.0000u {vdd} 91.0050u 0 98.0000u 0 98.0050u {vdd} 99.0000u {vdd}
+ 99.0050u 0 110.0000u 0 110.0050u {vdd} 116.0000u {vdd} 116.0050u 0)
rout out_src out 100
cout out 0 20p
rin in_src in 1k
rstrobe strobe_src strobe 200
rswap swap_src swap 200

* DEVICE UNDER TEST
xcomp vdd 0 out in strobe swap q comparator
cq q 0 20f

.tran 1n 117u 0 5n uic
.save v(vdd) v(q) v(strobe) v(in) v(out) v(swap) i(vin_src) i(vdd)

.control
run
let half = v(vdd)[length(v(vdd))-1] / 2
* decisions at the end of each strobe
meas tran q_cm085_1 find v(q) at=10.9u
meas tran q_cm085_2 find v(q) at=18.9u
meas tran q_cm085_3 find v(q) at=26.9u
meas tran q_cm085_4 find v(q) at=34.9u
meas tran q_cm020_1 find v(q) at=42.9u
meas tran q_cm020_2 find v(q) at=50.9u
meas tran q_cm020_3 find v(q) at=58.9u
meas tran q_cm020_4 find v(q) at=66.9u
meas tran q_cm150_1 find v(q) at=74.9u
meas tran q_cm150_2 find v(q) at=82.9u
meas tran q_cm150_3 find v(q) at=90.9u
meas tran q_cm150_4 find v(q) at=98.9u
* delay from strobe to q
meas tran t_strobe2 when v(strobe)=$&half rise=2
meas tran t_q2 when v(q)=$&half cross=1 td=18.0u
meas tran t_strobe3 when v(strobe)=$&half rise=3
meas tran t_q3 when v(q)=$&half cross=1 td=26.0u
meas tran t_strobe6 when v(strobe)=$&half rise=6
meas tran t_q6 when v(q)=$&half cross=1 td=50.0u
meas tran t_strobe10 when v(strobe)=$&half rise=10
meas tran t_q10 when v(q)=$&half cross=1 td=82.0u
* kickback on in
meas tran in_before avg v(in) from=17.80u to=17.99u
meas tran in_max max v(in) from=17.99u to=18.90u
meas tran in_min min v(in) from=17.99u to=18.90u
meas tran kick_q integ i(vin_src) from=17.99u to=18.99u
meas tran kick_q_all integ i(vin_src) from=17.99u to=23.50u
* input capacitance on in, reset then evaluated
meas tran i_reset avg i(vin_src) from=106.0u to=107.8u
meas tran i_eval avg i(vin_src) from=113.0u to=114.8u
* supply charge
meas tran q_supply integ i(vdd) from=17.9u to=25.9u
meas tran i_static avg i(vdd) from=16.5u to=17.5u

let d1 = (q_cm085_1 gt 1.65) + 2*(q_cm085_2 gt 1.65) + 4*(q_cm085_3 gt 1.65) + 8*(q_cm085_4 gt 1.65)
let d2 = (q_cm020_1 gt 1.65) + 2*(q_cm020_2 gt 1.65) + 4*(q_cm020_3 gt 1.65) + 8*(q_cm020_4 gt 1.65)
let d3 = (q_cm150_1 gt 1.65) + 2*(q_cm150_2 gt 1.65) + 4*(q_cm150_3 gt 1.65) + 8*(q_cm150_4 gt 1.65)
let polarity_ok = (d1 eq 10) * (d2 eq 10) * (d3 eq 10)
let delay_a = ((t_q2 - t_strobe2) + (t_q3 - t_strobe3) + abs((t_q2 - t_strobe2) - (t_q3 - t_strobe3))) / 2
let delay_b = ((t_q6 - t_strobe6) + (t_q10 - t_strobe10) + abs((t_q6 - t_strobe6) - (t_q10 - t_strobe10))) / 2
let delay_ns = 1e9 * (delay_a + delay_b + abs(delay_a - delay_b)) / 2
let kick_mv = 1e3 * ((in_max - in_before) + (in_before - in_min) + abs((in_max - in_before) - (in_before - in_min))) / 2
let kick_fc = -1e15 * kick_q
let kick_cycle_fc = -1e15 * kick_q_all
let cin_reset_ff = -1e15 * i_reset / 2.5e4
let cin_eval_ff = 1e15 * i_eval / 2.5e4
let supply_pc_per_strobe = -1e12 * q_supply
let idd_static_na = -1e9 * i_static
echo "decision_cm085 = $&d1"
echo "decision_cm020 = $&d2"
echo "decision_cm150 = $&d3"
echo "polarity_ok = $&polarity_ok"
echo "delay_ns = $&delay_ns"
echo "kick_mv = $&kick_mv"
echo "kick_fc = $&kick_fc"
echo "kick_cycle_fc = $&kick_cycle_fc"
echo "cin_reset_ff = $&cin_reset_ff"
echo "cin_eval_ff = $&cin_eval_ff"
echo "supply_pc_per_strobe = $&supply_pc_per_strobe"
echo "idd_static_na = $&idd_static_na"
.endc
.end
