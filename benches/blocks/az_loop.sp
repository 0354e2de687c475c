auto-zero loop nulling a 5 mV offset at the main amplifier input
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
voffset shifted inp dc 5m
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
xoffset vdd 0 a b azp azn ph1 ph3 nbias pbias offset_amplifier
xintegrator vdd 0 azp azn nullp vref ph1 nbias pbias integrator

* START AT VREF
* The integrator and storage nodes float in the operating point, so they are pinned there once.
.ic v(nullp)=1.1 v(xintegrator.plus)=1.1 v(xintegrator.minus)=1.1 v(xoffset.gatep)=1.06 v(xoffset.gaten)=1.06

.control
save out inp nullp vref ph1 ph3 a b azp azn
tran 20n 2.53m 0 100n
let error = v(out) - v(inp)
let count = 0
let samples = vector(40)
while count < 40
  let instant = 78.125u + count*62.5u
  meas tran sample find error at=$&instant
  let samples[count] = sample
  let count = count + 1
end
let gain_first = 1 - samples[3]/samples[2]
let gain_second = 1 - samples[6]/samples[5]
let loop_gain = (gain_first + gain_second)/2
let error_uv = samples[39]*1e6
let nullp_mv = (v(nullp)[length(nullp)-1] - v(vref)[length(vref)-1])*1e3
echo "loop_gain = $&loop_gain"
echo "error_uv = $&error_uv"
echo "nullp_offset_mv = $&nullp_mv"
print samples
.endc
.end
