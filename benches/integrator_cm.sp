integrator common-mode loop, settling from power-up and after a common-mode kick down and up
.param vin=0.85
.param period=62.5u periods=48
.param tstop={periods*period}
.param kickdown=26 kickup=37
.param vkick=0.1 tkick=1u ikick={1.6p*vkick/tkick}
.include ../cells/bias_reference.spice
.include ../cells/level_shifter.spice
.include ../cells/clock_generator.spice
.include ../cells/offset_amplifier.spice
.include ../cells/integrator.spice
.include ../cells/main_amplifier.spice

.csparam supply_v={vdd} tstop={tstop} period={period} periods={periods} kickdown={kickdown} kickup={kickup}

.option reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 rshunt=1e12

* SUPPLIES AND BIAS
vsupply vdd 0 pwl(0 0 1u {vdd})
vlogicsupply vlogic 0 pwl(0 0 1u {vlogic})
xbias vdd 0 nbias pbias vref ready bias_reference

* CLOCK
vclock clocksource 0 pulse(0 {vlogic} {period/2} 5n 5n {period/2-5n} {period})
rclock clocksource clk 1k
xshift vdd vlogic 0 clk clock clockb level_shifter
xclock vdd 0 clock ready ph1 ph1b ph2 ph2b ph3 ph3b clock_generator

* OFFSET AMPLIFIER
* A and B both sit at the input level, so only the common mode moves the integrator.
vsource source 0 {vin}
rsourcea source a 1k
rsourceb source b 1k
xoffset vdd 0 a b azp azn ready ph3 nbias pbias offset_amplifier

* INTEGRATOR
xintegrator vdd 0 azp azn nullp vref ph1 nbias pbias integrator

* MAIN AMPLIFIER ON THE INTEGRATOR OUTPUT
vbuffer bufferin 0 {vin}
rbuffer bufferin bufferinp 1k
xmain vdd 0 bufferinp bufferout nullp vref bufferout nbias pbias main_amplifier
cbuffer bufferout 0 20p

* WIRE LOADS
xwire_nullp nullp 0 cparasitic c=15f
xwire_vref vref 0 cparasitic c=40f
xwire_nbias nbias 0 cparasitic c=40f
xwire_pbias pbias 0 cparasitic c=40f
xwire_azp azp 0 cparasitic c=5f
xwire_azn azn 0 cparasitic c=5f

* COMMON-MODE KICKS
* Equal charge into plus and minus in ph2, while the integrator holds, moves both by about vkick.
ikickp 0 xintegrator.plus pwl(0 0 {kickdown*period+period/8} 0 {kickdown*period+period/8+1n} {-ikick}
+ {kickdown*period+period/8+tkick} {-ikick} {kickdown*period+period/8+tkick+1n} 0
+ {kickup*period+period/8} 0 {kickup*period+period/8+1n} {ikick}
+ {kickup*period+period/8+tkick} {ikick} {kickup*period+period/8+tkick+1n} 0)
ikickn 0 xintegrator.minus pwl(0 0 {kickdown*period+period/8} 0 {kickdown*period+period/8+1n} {-ikick}
+ {kickdown*period+period/8+tkick} {-ikick} {kickdown*period+period/8+tkick+1n} 0
+ {kickup*period+period/8} 0 {kickup*period+period/8+1n} {ikick}
+ {kickup*period+period/8+tkick} {ikick} {kickup*period+period/8+tkick+1n} 0)

.control
save ready ph1 vref nullp xintegrator.plus xintegrator.minus xintegrator.xamp.tail
tran 0.5u $&tstop uic
let cm = (v(xintegrator.plus) + v(xintegrator.minus))/2 - v(vref)
let tail = v(xintegrator.xamp.tail)
let null = v(nullp) - v(vref)
let half = supply_v/2

* READY AND FIRST PH1
* A failed measure keeps the value set here, and no figure is printed then.
let ready_s = -1
let start_s = -1
meas tran ready_s when v(ready)=$&half rise=1
meas tran start_s when v(ph1)=$&half rise=1

* ONE SAMPLE A PERIOD, MID PH2
let count = 0
let samples = vector(periods)
while count < periods
  let instant = count*period + period/4
  meas tran sample find cm at=$&instant
  let samples[count] = sample
  let count = count + 1
end
let kick_before = kickdown*period + period/16
let kick_after = kickdown*period + period/4
meas tran down_before find cm at=$&kick_before
meas tran down_after find cm at=$&kick_after
let kick_before = kickup*period + period/16
let kick_after = kickup*period + period/4
meas tran up_before find cm at=$&kick_before
meas tran up_after find cm at=$&kick_after
meas tran tail_end find tail at=$&tstop
meas tran null_end find null at=$&tstop

* SETTLING
* Each stretch settles towards its last sample, from power-up to the first kick and from each kick to the
* next. A period counts as settled once it and every later one of the stretch lie within 1 mV.
let first = 0
if start_s > 0
  let first = ceil((start_s - period/4)/period)
end
let bounds = vector(4)
let bounds[0] = first
let bounds[1] = kickdown
let bounds[2] = kickup
let bounds[3] = periods
let settle = vector(3)
let ratio_min = 1e3
let ratio_max = -1e3
let stretch = 0
while stretch < 3
  let begin = bounds[stretch]
  let last = bounds[stretch + 1] - 1
  let target = samples[last]
  let index = last
  while index > begin
    if abs(samples[index - 1] - target) > 1e-3
      break
    end
    let index = index - 1
  end
  let settle[stretch] = index - begin
  let index = begin
  while index < last - 1
    if abs(samples[index] - target) > 1e-3
      let ratio = (samples[index + 1] - target)/(samples[index] - target)
      if ratio < ratio_min
        let ratio_min = ratio
      end
      if ratio > ratio_max
        let ratio_max = ratio
      end
    end
    let index = index + 1
  end
  let stretch = stretch + 1
end

* FIGURES
let ready_us = ready_s*1e6
let start_us = start_s*1e6
let powerup_mv = samples[first]*1e3
let kick_down_mv = (down_after - down_before)*1e3
let kick_up_mv = (up_after - up_before)*1e3
let settle_start_periods = settle[0]
let settle_down_periods = settle[1]
let settle_up_periods = settle[2]
let cm_error_mv = samples[periods - 1]*1e3
let cm_error_abs_mv = abs(cm_error_mv)
let cm_drift_mv = (samples[periods - 1] - samples[periods - 2])*1e3
let tail_v = tail_end
let null_mv = null_end*1e3
if ready_s > 0
if start_s > 0
  echo "ready_us = $&ready_us"
  echo "start_us = $&start_us"
  echo "powerup_mv = $&powerup_mv"
  echo "kick_down_mv = $&kick_down_mv"
  echo "kick_up_mv = $&kick_up_mv"
  echo "settle_start_periods = $&settle_start_periods"
  echo "settle_down_periods = $&settle_down_periods"
  echo "settle_up_periods = $&settle_up_periods"
  echo "ratio_min = $&ratio_min"
  echo "ratio_max = $&ratio_max"
  echo "cm_error_mv = $&cm_error_mv"
  echo "cm_error_abs_mv = $&cm_error_abs_mv"
  echo "cm_drift_mv = $&cm_drift_mv"
  echo "tail_v = $&tail_v"
  echo "null_mv = $&null_mv"
end
end
.endc
.end
