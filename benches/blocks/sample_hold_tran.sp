sample_hold_tran: power-up, tracking with refresh, hold pedestal, droop and terminal voltages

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
.save v(vdd) v(in) v(inp) v(out) v(hold) v(holdb) v(ph2) v(ph3) i(vdd) i(vin_src)
.save v(xsh.gate_a) v(xsh.gate_b1) v(xsh.gate_b2) v(xsh.gate_d) v(xsh.hold_late) v(xsh.holdb_late) v(xsh.mid) v(xsh.ph2b) v(xsh.plate_a) v(xsh.plate_a_m1) v(xsh.plate_a_m2) v(xsh.plate_b1) v(xsh.plate_b1_m) v(xsh.plate_b2) v(xsh.plate_b2_m) v(xsh.plate_d) v(xsh.plate_d_m) v(xsh.reset_a) v(xsh.reset_b) v(xsh.reset_b_m) v(xsh.reset_d) v(xsh.seen) v(xsh.seenb)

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
meas tran lift_b1 find v(xsh.gate_b1) at=1100u

* into hold
* Levels follow the lift, so the edges are found at every input level.
let level_high = out_b + 0.9*(lift_b - out_b)
let level_low = out_b + 0.1*(lift_b - out_b)
meas tran gate_fall_ns trig v(xsh.gate_b2) val=$&level_high fall=1 td=1109u targ v(xsh.gate_b2) val=$&level_low fall=1 td=1109u
let level_b2 = (lift_b + out_b)/2
let level_b1 = (lift_b1 + out_b)/2
meas tran open_b2 when v(xsh.gate_b2)=$&level_b2 fall=1 td=1109u
meas tran open_b1 when v(xsh.gate_b1)=$&level_b1 fall=1 td=1109u

* largest terminal pair
* Every terminal pair of the cell's MOS and MIM devices, vss as ground, during
* power-up (up to 200 us) and in clocked operation after it.
let ground = 0*time
let powerup = time lt 200e-6
let clocked = time ge 200e-6
set pairs = ( )
set pairs = ( $pairs ground hold ground in ground inp ground out ground ph2 ground ph3 )
set pairs = ( $pairs ground xsh.gate_a ground xsh.gate_b1 ground xsh.gate_b2 ground xsh.gate_d ground xsh.hold_late ground xsh.holdb_late )
set pairs = ( $pairs ground xsh.mid ground xsh.ph2b ground xsh.plate_a ground xsh.plate_b1 ground xsh.plate_b2 ground xsh.plate_d )
set pairs = ( $pairs ground xsh.reset_a ground xsh.reset_b ground xsh.reset_d ground xsh.seen ground xsh.seenb hold vdd )
set pairs = ( $pairs hold xsh.plate_a hold xsh.plate_a_m2 hold xsh.plate_b2 hold xsh.plate_b2_m holdb vdd holdb xsh.plate_d )
set pairs = ( $pairs holdb xsh.reset_d in xsh.gate_a in xsh.gate_b1 in xsh.mid inp xsh.gate_a inp xsh.gate_b2 )
set pairs = ( $pairs inp xsh.gate_d inp xsh.mid out xsh.gate_a out xsh.gate_b1 out xsh.gate_b2 out xsh.gate_d )
set pairs = ( $pairs out xsh.mid out xsh.plate_d out xsh.reset_a out xsh.reset_b out xsh.reset_d ph2 vdd )
set pairs = ( $pairs ph2 xsh.ph2b ph2 xsh.seenb ph3 vdd ph3 xsh.plate_a ph3 xsh.plate_a_m1 ph3 xsh.reset_a )
set pairs = ( $pairs vdd xsh.hold_late vdd xsh.holdb_late vdd xsh.ph2b vdd xsh.plate_a vdd xsh.plate_a_m1 vdd xsh.plate_a_m2 )
set pairs = ( $pairs vdd xsh.plate_b1 vdd xsh.plate_b1_m vdd xsh.plate_b2 vdd xsh.plate_b2_m vdd xsh.plate_d vdd xsh.plate_d_m )
set pairs = ( $pairs vdd xsh.reset_a vdd xsh.reset_b vdd xsh.reset_b_m vdd xsh.reset_d vdd xsh.seen vdd xsh.seenb )
set pairs = ( $pairs xsh.gate_a xsh.mid xsh.gate_a xsh.plate_a xsh.gate_a xsh.reset_a xsh.gate_b1 xsh.mid xsh.gate_b1 xsh.plate_b1 xsh.gate_b1 xsh.reset_b )
set pairs = ( $pairs xsh.gate_b2 xsh.mid xsh.gate_b2 xsh.plate_b2 xsh.gate_b2 xsh.reset_b xsh.gate_d xsh.plate_d xsh.gate_d xsh.reset_d xsh.hold_late xsh.plate_b1 )
set pairs = ( $pairs xsh.hold_late xsh.plate_b1_m xsh.holdb_late xsh.plate_d xsh.holdb_late xsh.plate_d_m xsh.mid xsh.plate_d xsh.ph2b xsh.plate_b1 xsh.ph2b xsh.plate_b1_m )
set pairs = ( $pairs xsh.ph2b xsh.plate_b2 xsh.ph2b xsh.plate_b2_m xsh.ph2b xsh.reset_b_m xsh.plate_a xsh.plate_a_m1 xsh.plate_a xsh.reset_a xsh.plate_a xsh.seenb )
set pairs = ( $pairs xsh.plate_a_m1 xsh.plate_a_m2 xsh.plate_a_m1 xsh.seenb xsh.plate_a_m2 xsh.seenb xsh.plate_b1 xsh.plate_b1_m xsh.plate_b1 xsh.reset_b xsh.plate_b1 xsh.reset_b_m )
set pairs = ( $pairs xsh.plate_b2 xsh.plate_b2_m xsh.plate_b2 xsh.reset_b xsh.plate_b2 xsh.reset_b_m xsh.plate_d xsh.plate_d_m xsh.plate_d xsh.reset_d xsh.plate_d xsh.seenb )
set pairs = ( $pairs xsh.plate_d_m xsh.seenb xsh.reset_b xsh.reset_b_m xsh.seen xsh.seenb )
set pairs = ( $pairs hold xsh.plate_a_m1 ground xsh.plate_a_m1 )
let toggle = 0
let terminal_powerup_v = 0
let terminal_clocked_v = 0
foreach node $pairs
  if toggle = 0
    set first = $node
    let toggle = 1
  else
    let across = abs(v($first) - v($node))
    let candidate = vecmax(across*powerup)
    if candidate > terminal_powerup_v
      let terminal_powerup_v = candidate
      set powerup_pair = "$first $node"
    end
    let candidate = vecmax(across)
    if candidate > vecmax(v(vdd)) + 1e-3
      echo "* beyond the supply: $first $node $&candidate"
    end
    let candidate = vecmax(across*clocked)
    if candidate > terminal_clocked_v
      let terminal_clocked_v = candidate
      set clocked_pair = "$first $node"
    end
    let toggle = 0
  end
end
meas tran hold_late_min min v(xsh.hold_late) from=200u to=1500u
meas tran hold_late_max max v(xsh.hold_late) from=200u to=1500u
meas tran holdb_late_min min v(xsh.holdb_late) from=200u to=1500u
meas tran holdb_late_max max v(xsh.holdb_late) from=200u to=1500u
echo "* largest pair in power-up: $powerup_pair"
echo "* largest pair clocked: $clocked_pair"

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
let sw1_b_lag_ns = (open_b1 - open_b2) * 1e9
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
echo "sw1_b_lag_ns = $&sw1_b_lag_ns"
echo "idd_ua = $&idd_ua"
echo "terminal_powerup_v = $&terminal_powerup_v"
echo "terminal_clocked_v = $&terminal_clocked_v"
echo "hold_late_min_v = $&hold_late_min"
echo "hold_late_max_v = $&hold_late_max"
echo "holdb_late_min_v = $&holdb_late_min"
echo "holdb_late_max_v = $&holdb_late_max"
.endc
.end
