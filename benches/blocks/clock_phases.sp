clock_phases: three-phase generator behind the clk level shifter

.include ../../cells/level_shifter.spice
.include ../../cells/clock_generator.spice

* SUPPLIES
* Supplies ramp from zero; the operating point of this many latches does not converge at abstol 1e-16.
vdd vdd 0 pwl(0 0 2u {vdd})
vlogic vlogic 0 pwl(0 0 2u {vlogic})

* CLOCK AND READY
vclk clk_src 0 pulse(0 {vlogic} 5u 5n 5n 31.245u 62.5u)
rclk clk_src clk_pin 1k
vready ready_src 0 pwl(0 0 20u 0 20.1u {vdd})
rready ready_src ready 10k

* DEVICE UNDER TEST
xshift vdd vlogic 0 clk_pin clk clkb level_shifter
xclock vdd 0 clk ready ph1 ph1b ph2 ph2b ph3 ph3b clock_generator

* LOADS
cph1 ph1 0 100f
cph1b ph1b 0 100f
cph2 ph2 0 100f
cph2b ph2b 0 100f
cph3 ph3 0 100f
cph3b ph3b 0 100f

.tran 2n 450u 0 50n uic
.save v(vdd) v(clk) v(ready) v(ph1) v(ph1b) v(ph2) v(ph2b) v(ph3) v(ph3b) i(vdd)

.control
run
let half = v(vdd)[length(v(vdd))-1] / 2
let low10 = half / 5
let high90 = half * 9 / 5
* gaps in the last full period
meas tran t_ph1_fall when v(ph1)=$&half fall=last
meas tran t_ph2_rise when v(ph2)=$&half rise=last
meas tran t_ph2_fall when v(ph2)=$&half fall=last
meas tran t_ph1_rise when v(ph1)=$&half rise=last
meas tran t_ph3_rise when v(ph3)=$&half rise=last
meas tran t_ph3_fall when v(ph3)=$&half fall=last
meas tran t_ph1b_rise when v(ph1b)=$&half rise=last
meas tran t_ph2b_fall when v(ph2b)=$&half fall=last
meas tran t_ph2b_rise when v(ph2b)=$&half rise=last
meas tran t_ph1b_fall when v(ph1b)=$&half fall=last
meas tran t_first_ph1 when v(ph1)=$&half rise=1
meas tran t_first_ph2 when v(ph2)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran ph_max_before_v max v(ph2) from=2u to=280u
meas tran ph1_width_us trig v(ph1) val=$&half rise=2 targ v(ph1) val=$&half fall=2
meas tran ph2_width_us trig v(ph2) val=$&half rise=3 targ v(ph2) val=$&half fall=3
meas tran ph3_width_us trig v(ph3) val=$&half rise=3 targ v(ph3) val=$&half fall=3
meas tran tr_ph1_ns trig v(ph1) val=$&low10 rise=last targ v(ph1) val=$&high90 rise=last
meas tran idd_avg avg i(vdd) from=387.5u to=450u
let gap_12_ns = (t_ph2_rise - t_ph1_fall) * 1e9
let gap_21_ns = (t_ph1_rise - t_ph2_fall) * 1e9
let gap_23_ns = (t_ph3_rise - t_ph2_rise) * 1e9
let gap_32_ns = (t_ph2_fall - t_ph3_fall) * 1e9
let gap_b12_ns = (t_ph2b_fall - t_ph1b_rise) * 1e9
let gap_b21_ns = (t_ph1b_fall - t_ph2b_rise) * 1e9
let gap_min_a = (gap_12_ns + gap_21_ns - abs(gap_12_ns - gap_21_ns)) / 2
let gap_min_b = (gap_23_ns + gap_32_ns - abs(gap_23_ns - gap_32_ns)) / 2
let gap_min_ns = (gap_min_a + gap_min_b - abs(gap_min_a - gap_min_b)) / 2
let periods_to_ph1 = (t_first_ph1 - t_ready) / 62.5e-6
let periods_to_ph2 = (t_first_ph2 - t_ready) / 62.5e-6
let idd_ua = -idd_avg * 1e6
let ph1_width_us = ph1_width_us * 1e6
let ph2_width_us = ph2_width_us * 1e6
let ph3_width_us = ph3_width_us * 1e6
let tr_ph1_ns = tr_ph1_ns * 1e9
echo "gap_12_ns = $&gap_12_ns"
echo "gap_21_ns = $&gap_21_ns"
echo "gap_23_ns = $&gap_23_ns"
echo "gap_32_ns = $&gap_32_ns"
echo "gap_b12_ns = $&gap_b12_ns"
echo "gap_b21_ns = $&gap_b21_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "periods_to_ph1 = $&periods_to_ph1"
echo "periods_to_ph2 = $&periods_to_ph2"
echo "ph_max_before_v = $&ph_max_before_v"
echo "ph1_width_us = $&ph1_width_us"
echo "ph2_width_us = $&ph2_width_us"
echo "ph3_width_us = $&ph3_width_us"
echo "tr_ph1_ns = $&tr_ph1_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
