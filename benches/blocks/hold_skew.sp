hold_skew: INP step into hold with HOLD moved -20, 0 and +20 ns against the rising clk edge

.include ../../cells/bias_reference.spice
.include ../../cells/level_shifter.spice
.include ../../cells/clock_generator.spice
.include ../../cells/retime.spice
.include ../../cells/sample_hold.spice
.include ../../cells/switch_core.spice
.include ../../cells/main_amplifier.spice
.include ../../cells/offset_amplifier.spice
.include ../../cells/integrator.spice

.param skew=0
.param period=62.5u
.param hold_at={7*period+2n+skew}

* SUPPLIES
* Supplies ramp from zero; the latches give no operating point at abstol 1e-16.
vdd vdd 0 pwl(0 0 1u {vdd})
vlogic vlogic 0 pwl(0 0 1u {vlogic})

* INPUT THROUGH 1 KOHM
vin in_src 0 0.85
rin in_src in 1k

* CLOCK, HOLD AND CODE 16
* HOLD comes from the trim logic, which changes it on the rising clk edge; skew moves it against that edge.
vclk clk_src 0 pulse(0 {vlogic} 2n 5n 5n 31.245u {period})
rclk clk_src clk 1k
vhold hold_src 0 pwl(0 0 {hold_at} 0 {hold_at+5n} {vlogic})
rhold hold_src hold 1k
vtrim4 trim4_src 0 pwl(0 0 1u {vlogic})
rtrim4 trim4_src trim4 1k
xshift_clk vdd vlogic 0 clk clock clockb level_shifter
xshift_hold vdd vlogic 0 hold holdin holdinb level_shifter
xshift_trim4 vdd vlogic 0 trim4 code4 codeb4 level_shifter
xshift_trim3 vdd vlogic 0 0 code3 codeb3 level_shifter
xshift_trim2 vdd vlogic 0 0 code2 codeb2 level_shifter
xshift_trim1 vdd vlogic 0 0 code1 codeb1 level_shifter
xshift_trim0 vdd vlogic 0 0 code0 codeb0 level_shifter

* BLOCKS
* The null correction is held at zero (the main amplifier's null input on vref), so OUT follows INP with the
* main pair's own offset.
xbias vdd 0 nbias pbias vref ready bias_reference
xclock vdd 0 clock ready ph1 ph1b ph2 ph2b ph3 ph3b clock_generator
xretime vdd 0 ph2 nbias holdin 0 0 holdr holdrb stroberet swapr retime
xsample vdd 0 in inp out holdr holdrb ph2 ph3 sample_hold
xcore vdd 0 inp out a b ph1 ph1b ph2 ph2b ph3 ph3b code4 code3 code2 code1 code0
+ codeb4 codeb3 codeb2 codeb1 codeb0 switch_core
xmain vdd 0 inp out vref vref out nbias pbias main_amplifier

* AUTO-ZERO PATH AS LOAD
* A and B carry the offset amplifier and its integrator, whose output is left off the main amplifier.
xoffset vdd 0 a b azp azn ready ph3 nbias pbias offset_amplifier
xintegrator vdd 0 azp azn nullp vref ph1 nbias pbias integrator

* LOADS
* The strobe and swap lines carry the comparator's gates.
cstroberet stroberet 0 20f
cswapr swapr 0 20f
cout out 0 20p
xwire_inp inp 0 cparasitic c=30f
xwire_out out 0 cparasitic c=60f
xwire_a a 0 cparasitic c=10f
xwire_b b 0 cparasitic c=10f
xwire_vref vref 0 cparasitic c=40f
xwire_nbias nbias 0 cparasitic c=40f
xwire_pbias pbias 0 cparasitic c=40f
xwire_clock clock 0 cparasitic c=20f

.control
let steps = vector(3)
let margins = vector(3)
let requests = vector(3)
let index = 0
let dead = 0

* THREE SKEWS
* Each run must show a live buffer: ready up, INP tracking IN and the retimed hold edge inside ph2.
foreach skew -20n 0 20n
  alterparam skew = $skew
  reset
  save v(vdd) v(in) v(inp) v(ready) v(ph2) v(holdin) v(holdr)
  tran 5n 530u 0 50n uic
  let half = v(vdd)[length(v(vdd))-1] / 2
  * The level shifter's output can cross half of vdd during the supply ramp, so both edges are searched
  * from 100 us, long before HOLD is asked for at 437.5 us.
  meas tran t_request when v(holdin)=$&half rise=1 td=100u
  meas tran t_hold when v(holdr)=$&half rise=1 td=100u
  meas tran t_ph2_rise when v(ph2)=$&half rise=last
  meas tran t_ph2_fall when v(ph2)=$&half fall=last
  meas tran ready_end find v(ready) at=529u
  let t_before = t_hold - 1u
  let t_after = t_hold + 2u
  meas tran inp_before find v(inp) at=$&t_before
  meas tran in_before find v(in) at=$&t_before
  meas tran inp_after find v(inp) at=$&t_after
  if t_hold < t_ph2_rise | t_hold > t_ph2_fall
    echo "Error: HOLD skewed by $skew: the retimed hold edge lies outside ph2"
    let const.dead = 1
  end
  if ready_end < half | abs(inp_before - in_before) > 10m
    echo "Error: HOLD skewed by $skew: the buffer is not running (ready low or INP not tracking IN)"
    let const.dead = 1
  end
  let const.steps[const.index] = (inp_after - inp_before) * 1e3
  let const.requests[const.index] = t_request * 1e9
  let rise_gap = t_hold - t_ph2_rise
  let fall_gap = t_ph2_fall - t_hold
  let const.margins[const.index] = (rise_gap + fall_gap - abs(rise_gap - fall_gap)) / 2 * 1e6
  let const.index = const.index + 1
end

* HELD ERROR AGAINST THE UNSKEWED RUN
setplot const
let step_early_mv = steps[0]
let step_mv = steps[1]
let step_late_mv = steps[2]
let held_error_early_mv = steps[0] - steps[1]
let held_error_late_mv = steps[2] - steps[1]
let held_error_max_mv = (abs(held_error_early_mv) + abs(held_error_late_mv) + abs(abs(held_error_early_mv) - abs(held_error_late_mv))) / 2
let edge_margin_us = vecmin(margins)
let request_early_ns = requests[0] - requests[1]
let request_late_ns = requests[2] - requests[1]

* The skew must reach HOLD behind its level shifter, or the runs compare nothing.
if abs(request_early_ns + 20) > 2 | abs(request_late_ns - 20) > 2
  echo "Error: the level-shifted HOLD did not move by 20 ns"
  let dead = 1
end
if dead > 0
  let held_error_max_mv = 1e3
end
echo "step_early_mv = $&step_early_mv"
echo "step_mv = $&step_mv"
echo "step_late_mv = $&step_late_mv"
echo "held_error_early_mv = $&held_error_early_mv"
echo "held_error_late_mv = $&held_error_late_mv"
echo "held_error_max_mv = $&held_error_max_mv"
echo "edge_margin_us = $&edge_margin_us"
echo "request_early_ns = $&request_early_ns"
echo "request_late_ns = $&request_late_ns"
.endc
.end
