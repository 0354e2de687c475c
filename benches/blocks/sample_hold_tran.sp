sample_hold_tran: power-up, tracking with refresh, hold pedestal and droop

.include ../../cells/sample_hold.spice

* SUPPLY
* vdd ramps from zero because the drivers' latches give no operating point at abstol 1e-16.
vdd vdd 0 pwl(0 0 1u {vdd})

* INPUT THROUGH 1 KOHM
* 1.5 V from power-up, then 0.2 V, 1.5 V and 0.85 V steps inside ph1.
vin_src in_src 0 pwl(0 1.5 510u 1.5 510.005u 0.2 760u 0.2 760.005u 1.5 900u 1.5 900.005u 0.85)
rin in_src in 1k

* BUFFER STAND-IN ON OUT
* Unity gain from inp with a 160 ns pole and a stiff output, standing in for the main amplifier.
ebuffer buffer_x 0 inp 0 1
rbuffer buffer_x buffer_y 1k
cbuffer buffer_y 0 160p
edrive buffer_z 0 buffer_y 0 1
rdrive buffer_z out 10
cout out 0 20p

* PHASES
* Held low for the first period as after the clock generator's start-up; ph3 15 ns inside ph2.
vph2 ph2_src 0 pulse(0 {vdd} 93.765u 2n 2n 31.22u 62.5u)
rph2 ph2_src ph2 100
vph3 ph3_src 0 pulse(0 {vdd} 93.78u 2n 2n 31.19u 62.5u)
rph3 ph3_src ph3 100

* HOLD FOR FOUR PERIODS, EDGES IN THE MIDDLE OF PH2
vhold hold_src 0 pwl(0 0 1109.35u 0 1109.352u {vdd} 1359.35u {vdd} 1359.352u 0)
rhold hold_src hold 100
vholdb holdb_src 0 pwl(0 {vdd} 1109.35u {vdd} 1109.352u 0 1359.35u 0 1359.352u {vdd})
rholdb holdb_src holdb 100

* DEVICE UNDER TEST
xsh vdd 0 in inp out hold holdb ph2 ph3 sample_hold

.tran 5n 1500u 0 100n uic
.save v(vdd) v(in) v(inp) v(out) v(xsh.mid) v(xsh.gate_a) v(xsh.gate_b1) v(xsh.gate_b2) v(xsh.gate_d) v(hold) i(vdd) i(vin_src)

.control
run
* power-up and steps
meas tran t_up when v(inp)=1.499 rise=1
meas tran t_down when v(inp)=0.201 fall=1 td=510u
meas tran t_rise when v(inp)=1.499 rise=1 td=760u
* hold
meas tran in_sample find v(in) at=1109.3u
meas tran inp_sample find v(inp) at=1109.3u
meas tran inp_held find v(inp) at=1110.35u
meas tran inp_end find v(inp) at=1359.3u
meas tran inp_hold_max max v(inp) from=1112u to=1359u
meas tran inp_hold_min min v(inp) from=1112u to=1359u
* gates
meas tran gate_max_v max v(xsh.gate_a) from=2u to=1500u
meas tran gate_b1_max_v max v(xsh.gate_b1) from=2u to=1500u
meas tran gate_b_max_v max v(xsh.gate_b2) from=2u to=1500u
meas tran gate_d_max_v max v(xsh.gate_d) from=2u to=1500u
meas tran lift_b find v(xsh.gate_b2) at=1100u
meas tran out_b find v(out) at=1100u
meas tran lift_a find v(xsh.gate_a) at=1080u
meas tran out_a find v(out) at=1080u
meas tran lift_d find v(xsh.gate_d) at=1200u
meas tran out_d find v(out) at=1200u
meas tran gate_fall_ns trig v(xsh.gate_b2) val=2.5 fall=1 td=1109u targ v(xsh.gate_b2) val=1.3 fall=1 td=1109u
* supply
meas tran idd_avg avg i(vdd) from=937.5u to=1000u
let powerup_periods = (t_up - 93.765e-6) / 62.5e-6
let settle_down_us = (t_down - 510e-6) * 1e6
let settle_up_us = (t_rise - 760e-6) * 1e6
let track_error_mv = (inp_sample - in_sample) * 1e3
let pedestal_mv = (inp_held - inp_sample) * 1e3
let droop_uv = (inp_end - inp_held) * 1e6
let hold_ripple_uv = (inp_hold_max - inp_hold_min) * 1e6
let lift_ratio_b = (lift_b - out_b) / v(vdd)[length(v(vdd))-1]
let lift_ratio_a = (lift_a - out_a) / v(vdd)[length(v(vdd))-1]
let lift_ratio_d = (lift_d - out_d) / v(vdd)[length(v(vdd))-1]
let gate_fall_ns = gate_fall_ns * 1e9
let idd_ua = -idd_avg * 1e6
echo "powerup_periods = $&powerup_periods"
echo "settle_down_us = $&settle_down_us"
echo "settle_up_us = $&settle_up_us"
echo "track_error_mv = $&track_error_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "droop_uv = $&droop_uv"
echo "hold_ripple_uv = $&hold_ripple_uv"
echo "gate_max_v = $&gate_max_v"
echo "gate_b1_max_v = $&gate_b1_max_v"
echo "gate_b_max_v = $&gate_b_max_v"
echo "gate_d_max_v = $&gate_d_max_v"
echo "lift_ratio_a = $&lift_ratio_a"
echo "lift_ratio_b = $&lift_ratio_b"
echo "lift_ratio_d = $&lift_ratio_d"
echo "gate_fall_ns = $&gate_fall_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
