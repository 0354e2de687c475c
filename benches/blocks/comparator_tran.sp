comparator_tran: offset storage, decisions at +-0.1 mV after release, both swap levels, three common modes

.include ../../cells/bias_reference.spice
.include ../../cells/comparator.spice

* SUPPLY AND BIAS
* vdd ramps from zero because the latches give no operating point at abstol 1e-16.
vdd vdd 0 pwl(0 0 1u {vdd})
xbias vdd 0 nbias pbias vref ready bias_reference

* INPUTS
* OUT comes from the buffer with its 20 pF load and sits 1 mV above IN at every release, so the storage
* has a difference to remove; only OUT moves after the release. IN comes from 10 MOhm and carries nothing
* but the comparator, so its kick and load are read at their worst.
* A long window at 0.85 V gives the residual offset, the gain and the kick; twelve short ones then decide.
vout_src out_src 0 pwl(0.00u 0.85100 1650.00u 0.85100 1650.01u 0.85110 3195.00u 0.85110 3195.01u 0.85100 3390.00u 0.85100
+ 3390.01u 0.85110 3655.00u 0.85110 3655.01u 0.85100 3850.00u 0.85100 3850.01u 0.85090 4115.00u 0.85090
+ 4115.01u 0.85100 4310.00u 0.85100 4310.01u 0.85110 4575.00u 0.85110 4575.01u 0.85100 4770.00u 0.85100
+ 4770.01u 0.85090 5035.00u 0.85090 5035.01u 0.20100 5230.00u 0.20100 5230.01u 0.20110 5495.00u 0.20110
+ 5495.01u 0.20100 5690.00u 0.20100 5690.01u 0.20090 5955.00u 0.20090 5955.01u 0.20100 6150.00u 0.20100
+ 6150.01u 0.20110 6415.00u 0.20110 6415.01u 0.20100 6610.00u 0.20100 6610.01u 0.20090 6875.00u 0.20090
+ 6875.01u 1.50100 7070.00u 1.50100 7070.01u 1.50110 7335.00u 1.50110 7335.01u 1.50100 7530.00u 1.50100
+ 7530.01u 1.50090 7795.00u 1.50090 7795.01u 1.50100 7990.00u 1.50100 7990.01u 1.50110 8255.00u 1.50110
+ 8255.01u 1.50100 8450.00u 1.50100 8450.01u 1.50090)
vin_src in_src 0 pwl(0.00u 0.85000 20.00u 0.85000 40.00u 0.87000 60.00u 0.87000 80.00u 0.85000 3195.00u 0.85000
+ 3195.01u 0.85000 3655.00u 0.85000 3655.01u 0.85000 4115.00u 0.85000 4115.01u 0.85000 4575.00u 0.85000
+ 4575.01u 0.85000 5035.00u 0.85000 5035.01u 0.20000 5495.00u 0.20000 5495.01u 0.20000 5955.00u 0.20000
+ 5955.01u 0.20000 6415.00u 0.20000 6415.01u 0.20000 6875.00u 0.20000 6875.01u 1.50000 7335.00u 1.50000
+ 7335.01u 1.50000 7795.00u 1.50000 7795.01u 1.50000 8255.00u 1.50000 8255.01u 1.50000)
vswap swap_src 0 pwl(0.00u 0.00000 3195.00u 0.00000 3195.01u 0.00000 3655.00u 0.00000 3655.01u 0.00000 4115.00u 0.00000
+ 4115.01u {vdd} 4575.00u {vdd} 4575.01u {vdd} 5035.00u {vdd} 5035.01u 0.00000 5495.00u 0.00000
+ 5495.01u 0.00000 5955.00u 0.00000 5955.01u {vdd} 6415.00u {vdd} 6415.01u {vdd} 6875.00u {vdd}
+ 6875.01u 0.00000 7335.00u 0.00000 7335.01u 0.00000 7795.00u 0.00000 7795.01u {vdd} 8255.00u {vdd}
+ 8255.01u {vdd})
vrelease release_src 0 pwl(0.00u 0.00000 150.00u 0.00000 150.01u {vdd} 3170.00u {vdd} 3170.01u 0.00000 3350.00u 0.00000
+ 3350.01u {vdd} 3630.00u {vdd} 3630.01u 0.00000 3810.00u 0.00000 3810.01u {vdd} 4090.00u {vdd}
+ 4090.01u 0.00000 4270.00u 0.00000 4270.01u {vdd} 4550.00u {vdd} 4550.01u 0.00000 4730.00u 0.00000
+ 4730.01u {vdd} 5010.00u {vdd} 5010.01u 0.00000 5190.00u 0.00000 5190.01u {vdd} 5470.00u {vdd}
+ 5470.01u 0.00000 5650.00u 0.00000 5650.01u {vdd} 5930.00u {vdd} 5930.01u 0.00000 6110.00u 0.00000
+ 6110.01u {vdd} 6390.00u {vdd} 6390.01u 0.00000 6570.00u 0.00000 6570.01u {vdd} 6850.00u {vdd}
+ 6850.01u 0.00000 7030.00u 0.00000 7030.01u {vdd} 7310.00u {vdd} 7310.01u 0.00000 7490.00u 0.00000
+ 7490.01u {vdd} 7770.00u {vdd} 7770.01u 0.00000 7950.00u 0.00000 7950.01u {vdd} 8230.00u {vdd}
+ 8230.01u 0.00000 8410.00u 0.00000 8410.01u {vdd} 8690.00u {vdd} 8690.01u 0.00000)
vstrobe strobe_src 0 pwl(0.00u 0.00000 3150.00u 0.00000 3150.01u {vdd} 3155.00u {vdd} 3155.01u 0.00000 3590.00u 0.00000
+ 3590.01u {vdd} 3595.00u {vdd} 3595.01u 0.00000 4050.00u 0.00000 4050.01u {vdd} 4055.00u {vdd}
+ 4055.01u 0.00000 4510.00u 0.00000 4510.01u {vdd} 4515.00u {vdd} 4515.01u 0.00000 4970.00u 0.00000
+ 4970.01u {vdd} 4975.00u {vdd} 4975.01u 0.00000 5430.00u 0.00000 5430.01u {vdd} 5435.00u {vdd}
+ 5435.01u 0.00000 5890.00u 0.00000 5890.01u {vdd} 5895.00u {vdd} 5895.01u 0.00000 6350.00u 0.00000
+ 6350.01u {vdd} 6355.00u {vdd} 6355.01u 0.00000 6810.00u 0.00000 6810.01u {vdd} 6815.00u {vdd}
+ 6815.01u 0.00000 7270.00u 0.00000 7270.01u {vdd} 7275.00u {vdd} 7275.01u 0.00000 7730.00u 0.00000
+ 7730.01u {vdd} 7735.00u {vdd} 7735.01u 0.00000 8190.00u 0.00000 8190.01u {vdd} 8195.00u {vdd}
+ 8195.01u 0.00000 8650.00u 0.00000 8650.01u {vdd} 8655.00u {vdd} 8655.01u 0.00000)
rout out_src out 100
cout out 0 20p
rin in_src in 10meg
rswap swap_src swap 200
rrelease release_src release 200
rstrobe strobe_src strobe 200

* DEVICE UNDER TEST
xcomp vdd 0 out in strobe swap release pbias q comparator
cq q 0 20f

.tran 0.1u 8710u 0 0.5u uic
.save v(vdd) v(q) v(strobe) v(release) v(in) v(out) v(ready) v(xcomp.left_gate) v(xcomp.right_gate) i(vin_src)

.control
run
let half = v(vdd)[length(v(vdd))-1] / 2
let diff = v(xcomp.left_gate) - v(xcomp.right_gate)
let common = (v(xcomp.left_gate) + v(xcomp.right_gate)) / 2

* bias and preamplifier alive
meas tran ready_v find v(ready) at=140u
meas tran common_reset find common at=140u

* input capacitance in reset, IN ramped at 1 kV/s through 10 MOhm
meas tran i_ramp avg i(vin_src) from=28u to=38u

* release
meas tran in_before_release avg v(in) from=140u to=149.9u
meas tran in_release_max max v(in) from=150u to=170u
meas tran in_release_min min v(in) from=150u to=170u
meas tran common_released find common at=300u

* residual offset and gain, 1.5 ms from release and from a 0.1 mV step of OUT
meas tran diff_stored find diff at=1649u
meas tran diff_stepped find diff at=3149u

* kick on IN at the strobe
meas tran in_before avg v(in) from=3140u to=3149.9u
meas tran in_max max v(in) from=3150u to=3170u
meas tran in_min min v(in) from=3150u to=3170u
meas tran kick_q integ i(vin_src) from=3149.9u to=3169.9u
meas tran q_long find v(q) at=3154u
meas tran t_strobe when v(strobe)=$&half rise=1
meas tran t_q when v(q)=$&half cross=1 td=3150u

* decisions of the short cycles
meas tran q_cm085_1 find v(q) at=3594u
meas tran q_cm085_2 find v(q) at=4054u
meas tran q_cm085_3 find v(q) at=4514u
meas tran q_cm085_4 find v(q) at=4974u
meas tran q_cm020_1 find v(q) at=5434u
meas tran q_cm020_2 find v(q) at=5894u
meas tran q_cm020_3 find v(q) at=6354u
meas tran q_cm020_4 find v(q) at=6814u
meas tran q_cm150_1 find v(q) at=7274u
meas tran q_cm150_2 find v(q) at=7734u
meas tran q_cm150_3 find v(q) at=8194u
meas tran q_cm150_4 find v(q) at=8654u

let bias_ok = (ready_v gt half) * (common_reset gt 0.4) * (common_reset lt 1.6)
let gain = (diff_stepped - diff_stored) / 0.1m
let residual_offset_mv = 1e3 * diff_stored / gain
let cin_reset_ff = -1e15 * i_ramp / 1e3
let release_step_in_uv = 1e6 * ((in_release_max - in_before_release) + (in_before_release - in_release_min) + abs((in_release_max - in_before_release) - (in_before_release - in_release_min))) / 2
let release_step_common_mv = 1e3 * (common_released - common_reset)
let kick_mv = 1e3 * ((in_max - in_before) + (in_before - in_min) + abs((in_max - in_before) - (in_before - in_min))) / 2
let kick_fc = -1e15 * kick_q
let delay_ns = 1e9 * (t_q - t_strobe)
let d1 = (q_cm085_1 gt half) + 2*(q_cm085_2 gt half) + 4*(q_cm085_3 gt half) + 8*(q_cm085_4 gt half)
let d2 = (q_cm020_1 gt half) + 2*(q_cm020_2 gt half) + 4*(q_cm020_3 gt half) + 8*(q_cm020_4 gt half)
let d3 = (q_cm150_1 gt half) + 2*(q_cm150_2 gt half) + 4*(q_cm150_3 gt half) + 8*(q_cm150_4 gt half)
let polarity_ok = bias_ok * (q_long gt half) * (d1 eq 9) * (d2 eq 9) * (d3 eq 9)
echo "bias_ok = $&bias_ok"
echo "common_reset_v = $&common_reset"
echo "decision_cm085 = $&d1"
echo "decision_cm020 = $&d2"
echo "decision_cm150 = $&d3"
echo "polarity_ok = $&polarity_ok"
echo "gain = $&gain"
echo "residual_offset_mv = $&residual_offset_mv"
echo "release_step_in_uv = $&release_step_in_uv"
echo "release_step_common_mv = $&release_step_common_mv"
echo "kick_mv = $&kick_mv"
echo "kick_fc = $&kick_fc"
echo "cin_reset_ff = $&cin_reset_ff"
echo "delay_ns = $&delay_ns"
.endc
.end
