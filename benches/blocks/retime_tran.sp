retime_tran: tick position inside ph2 at nominal and +-30 % bias current, and the release count

.include ../../cells/retime.spice

* SUPPLY
* vdd ramps from zero because the flip-flops give no operating point at abstol 1e-16.
vdd vdd 0 pwl(0 0 1u {vdd})

* BIAS STAND-INS
vbias vbias 0 pwl(0 0 1u {vdd})
inom vbias nbias_nom 1u
xdiode_nom nbias_nom nbias_nom 0 0 sg13_hv_nmos w=2u l=2u ; unit diode of bias_reference
ilow vbias nbias_low 0.7u
xdiode_low nbias_low nbias_low 0 0 sg13_hv_nmos w=2u l=2u ; unit diode at -30 %
ihigh vbias nbias_high 1.3u
xdiode_high nbias_high nbias_high 0 0 sg13_hv_nmos w=2u l=2u ; unit diode at +30 %

* PHASES
* ph2 while clk is low, ph3 15 ns inside it, as the clock generator makes them.
vph2 ph2_src 0 pulse(0 {vdd} 31.265u 2n 2n 31.22u 62.5u)
rph2 ph2_src ph2 100
vph3 ph3_src 0 pulse(0 {vdd} 31.28u 2n 2n 31.19u 62.5u)
rph3 ph3_src ph3 100

* LOGIC INPUTS
* All low through the first tick, which clears the flip-flops' power-up state; then one per period. hold
* falls again after the release so that the release's clear is seen too.
vhold hold_src 0 pwl(0 0 70u 0 70.005u {vdd} 650u {vdd} 650.005u 0)
rhold hold_src hold 1k
vstrobe strobe_src 0 pwl(0 0 130u 0 130.005u {vdd})
rstrobe strobe_src strobe 1k
vswap swap_src 0 pwl(0 0 190u 0 190.005u {vdd})
rswap swap_src swap 1k

* DEVICES UNDER TEST
xretime vdd 0 ph2 nbias_nom hold strobe swap holdr holdrb stroberet swapr release retime
xretime_low vdd 0 ph2 nbias_low hold strobe swap holdr_low holdrb_low stroberet_low swapr_low release_low retime
xretime_high vdd 0 ph2 nbias_high hold strobe swap holdr_high holdrb_high stroberet_high swapr_high release_high retime
choldr holdr 0 50f
cholrb holdrb 0 50f
cstroberet stroberet 0 50f
cswapr swapr 0 50f
* the comparator's release inverter
crelease release 0 5f
crelease_low release_low 0 5f
crelease_high release_high 0 5f

.tran 5n 800u 0 50n uic
.save v(vdd) v(ph2) v(ph3) v(holdr) v(holdrb) v(stroberet) v(swapr) v(holdr_low) v(holdr_high) v(xretime.ramp) i(vdd)
+ v(release) v(release_low) v(release_high)

.control
run
let half = v(vdd)[length(v(vdd))-1] / 2
meas tran t_ph2_rise when v(ph2)=$&half rise=2
meas tran t_ph3_rise when v(ph3)=$&half rise=2
meas tran t_ph3_fall when v(ph3)=$&half fall=2
meas tran t_ph2_fall when v(ph2)=$&half fall=2
meas tran t_hold when v(holdr)=$&half rise=1 td=70u
meas tran t_hold_low when v(holdr_low)=$&half rise=1 td=70u
meas tran t_hold_high when v(holdr_high)=$&half rise=1 td=70u
meas tran t_holdb when v(holdrb)=$&half fall=1 td=70u
meas tran t_strobe when v(stroberet)=$&half rise=1 td=70u
meas tran t_swap when v(swapr)=$&half rise=1 td=70u
meas tran idd_avg avg i(vdd) from=125u to=187.5u
meas tran idd_idle avg i(vdd) from=20u to=30u
meas tran strobe_glitch_v max v(stroberet) from=60u to=125u
* release count
meas tran release_early_v max v(release) from=60u to=560u
meas tran t_release when v(release)=$&half rise=1
meas tran t_release_low when v(release_low)=$&half rise=1
meas tran t_release_high when v(release_high)=$&half rise=1
meas tran t_hold_fall when v(holdr)=$&half fall=1 td=600u
meas tran t_release_fall when v(release)=$&half fall=1 td=600u
let tick_us = (t_hold - t_ph2_rise) * 1e6
let tick_low_us = (t_hold_low - t_ph2_rise) * 1e6
let tick_high_us = (t_hold_high - t_ph2_rise) * 1e6
let ph2_us = (t_ph2_fall - t_ph2_rise) * 1e6
let margin_nom_us = ((t_hold - t_ph3_rise) + (t_ph3_fall - t_hold) - abs((t_hold - t_ph3_rise) - (t_ph3_fall - t_hold))) / 2 * 1e6
let margin_low_us = ((t_hold_low - t_ph3_rise) + (t_ph3_fall - t_hold_low) - abs((t_hold_low - t_ph3_rise) - (t_ph3_fall - t_hold_low))) / 2 * 1e6
let margin_high_us = ((t_hold_high - t_ph3_rise) + (t_ph3_fall - t_hold_high) - abs((t_hold_high - t_ph3_rise) - (t_ph3_fall - t_hold_high))) / 2 * 1e6
let margin_a = (margin_nom_us + margin_low_us - abs(margin_nom_us - margin_low_us)) / 2
let margin_min_us = (margin_a + margin_high_us - abs(margin_a - margin_high_us)) / 2
let strobe_tick_us = (t_strobe - t_ph2_rise) * 1e6 - 62.5
let swap_tick_us = (t_swap - t_ph2_rise) * 1e6 - 125
let holdb_skew_ns = (t_holdb - t_hold) * 1e9
let idd_ua = -idd_avg * 1e6 / 3
let release_ticks = (t_release - t_hold) / 62.5u
let release_ticks_low = (t_release_low - t_hold_low) / 62.5u
let release_ticks_high = (t_release_high - t_hold_high) / 62.5u
let release_clear_ticks = (t_release_fall - t_hold_fall) / 62.5u
let idd_idle_ua = -idd_idle * 1e6 / 3
echo "tick_us = $&tick_us"
echo "tick_low_us = $&tick_low_us"
echo "tick_high_us = $&tick_high_us"
echo "ph2_us = $&ph2_us"
echo "margin_nom_us = $&margin_nom_us"
echo "margin_low_us = $&margin_low_us"
echo "margin_high_us = $&margin_high_us"
echo "margin_min_us = $&margin_min_us"
echo "strobe_tick_us = $&strobe_tick_us"
echo "swap_tick_us = $&swap_tick_us"
echo "holdb_skew_ns = $&holdb_skew_ns"
echo "idd_ua = $&idd_ua"
echo "idd_idle_ua = $&idd_idle_ua"
echo "strobe_glitch_v = $&strobe_glitch_v"
echo "release_ticks = $&release_ticks"
echo "release_ticks_low = $&release_ticks_low"
echo "release_ticks_high = $&release_ticks_high"
echo "release_clear_ticks = $&release_clear_ticks"
echo "release_early_v = $&release_early_v"
.endc
.end
