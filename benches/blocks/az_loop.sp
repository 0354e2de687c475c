auto-zero loop nulling a 5 mV and then a 10 mV offset at the main amplifier input
.include ../../cells/bias_reference.spice
.include ../../cells/main_amplifier.spice
.include ../../cells/offset_amplifier.spice
.include ../../cells/integrator.spice
.param vin=0.85 period=62.5u

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias vref ready bias_reference

* INPUT AND HOLD CAPACITOR
vsource source 0 {vin}
rsource source inp 1k
xhold inp 0 cap_cmim w=36.5u l=36.5u

* BUFFER WITH PLANTED OFFSET
* The offset steps from 5 to 10 mV at 10 ms, so the loop gain is taken again once the common mode has settled.
voffset shifted inp pwl(0 5m 10.001m 5m 10.002m 10m)
xmain vdd 0 shifted out nullp vref out nbias pbias main_amplifier
cload out 0 20p

* PHASES
* ph1 falls 2 ns before a 5 ns gap, then ph2 and ph3 nested with 5 ns each side.
vclk1 clk1 0 pulse(0 {vdd} 31.25u 2n 2n 31.24u {period})
vclk3 clk3 0 pulse(0 {vdd} 14n 2n 2n 31.222u {period})
rclk1 clk1 ph1 100
rclk3 clk3 ph3 100

* STAND-IN INPUT SWITCHES
xs1 inp ph1 a 0 sg13_hv_nmos w=2u l=0.5u
xs2 out ph1 b 0 sg13_hv_nmos w=2u l=0.5u
xs3 a ph3 b 0 sg13_hv_nmos w=2u l=0.5u

* AUTO-ZERO PATH
xoffset vdd 0 a b azp azn ready ph3 nbias pbias offset_amplifier
xintegrator vdd 0 azp azn nullp vref ph1 nbias pbias integrator

* START AT VREF
* The integrator and storage nodes float in the operating point, so they are pinned there once.
.ic v(nullp)=1.1 v(xintegrator.plus)=1.1 v(xintegrator.minus)=1.1 v(xoffset.gatep)=1.06 v(xoffset.gaten)=1.06

.control
save out inp nullp vref ph1 ph3 a b azp azn ready xintegrator.plus xintegrator.minus xintegrator.xamp.tail
tran 20n 20.03m 0 100n
let error = v(out) - v(inp)
let plus = v(xintegrator.plus)
let minus = v(xintegrator.minus)
let tail = v(xintegrator.xamp.tail)

* NULLING
let count = 0
let samples = vector(320)
while count < 320
  let instant = 78.125u + count*62.5u
  meas tran sample find error at=$&instant
  let samples[count] = sample
  let count = count + 1
end
let gain_first = 1 - samples[3]/samples[2]
let gain_second = 1 - samples[6]/samples[5]
let loop_gain = (gain_first + gain_second)/2
let late_first = 1 - (samples[162] - samples[319])/(samples[161] - samples[319])
let late_second = 1 - (samples[165] - samples[319])/(samples[164] - samples[319])
let loop_gain_late = (late_first + late_second)/2
let error_uv = samples[39]*1e6
let error_end_uv = samples[319]*1e6
let nullp_mv = (v(nullp)[length(nullp)-1] - v(vref)[length(vref)-1])*1e3
echo "loop_gain = $&loop_gain"
echo "loop_gain_late = $&loop_gain_late"
echo "error_uv = $&error_uv"
echo "error_end_uv = $&error_end_uv"
echo "nullp_offset_mv = $&nullp_mv"

* NULLING TIME
* Periods until the error stays within 50 uV of where it ends, from power-up and from the offset step.
* Sample 159 is the first one after the step.
let count = 0
let start_last = 0
let step_last = 159
while count < 320
  if count < 159
    if abs(samples[count] - samples[158]) > 50e-6
      let start_last = count + 1
    end
  else
    if abs(samples[count] - samples[319]) > 50e-6
      let step_last = count + 1
    end
  end
  let count = count + 1
end
let step_periods = step_last - 159
echo "null_start_periods = $&start_last"
echo "null_step_periods = $&step_periods"

* COMMON MODE
* Plus is printed just before each ph1 for 16 periods after power-up and after the offset step, when the
* integration moves plus by half of the move of nullp and the common-mode loop pulls it back to vref.
let count = 0
let start = vector(16)
let step = vector(16)
while count < 16
  let instant = 93.7u + count*62.5u
  meas tran level find plus at=$&instant
  let start[count] = level
  let instant = 10.0312m + count*62.5u
  meas tran level find plus at=$&instant
  let step[count] = level
  let count = count + 1
end
print start step
foreach instant 1m 5m 10m 20m
  meas tran plus_v find plus at=$instant
  meas tran minus_v find minus at=$instant
  meas tran vref_v find v(vref) at=$instant
  meas tran tail_v find tail at=$instant
  echo "at $instant plus = $&plus_v minus = $&minus_v vref = $&vref_v tail = $&tail_v"
end
meas tran tail_min min tail from=1m to=20m
meas tran ready_min min v(ready) from=1m to=20m
let common_mv = (plus_v - vref_v)*1e3
echo "common_mode_error_mv = $&common_mv"
echo "tail_min_v = $&tail_min"
echo "ready_min_v = $&ready_min"
.endc
.end
