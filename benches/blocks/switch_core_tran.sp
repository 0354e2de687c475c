switch_core input current behind the sample-and-hold, phases from the clock generator
.include ../../cells/switch_core.spice
.include ../../cells/bias_reference.spice
.include ../../cells/level_shifter.spice
.include ../../cells/clock_generator.spice
.include ../../cells/sample_hold.spice

.param code=16 vin=0.85
.param period=62.5u
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* SUPPLIES AND BIAS
* The supplies ramp from zero, so ready and the start-up count gate the phases as in the buffer.
vsupply vdd 0 pwl(0 0 1u {vdd})
vlogic vlogic 0 pwl(0 0 1u {vlogic})
xbias vdd 0 nbias pbias vref ready bias_reference

* INPUT
vsrc source 0 {vin}
rsource source in 1k
xwire_in in 0 cparasitic c=40f
xsample vdd 0 in inp out hold holdb ph2 ph3 sample_hold
rhold 0 hold 1k
rholdb vdd holdb 1k
camplifier_inp inp 0 0.3p ; main amplifier input and wiring
xwire_inp inp 0 cparasitic c=30f

* OUTPUT
* Stands in for the buffer output at block level only.
vbuffer buffer 0 {vin}
rbuffer buffer out 50
cload out 0 20p
camplifier_a a 0 0.15p
camplifier_b b 0 0.15p

* CLOCK
* The control block stops the clock low after 11 periods, so the phases rest in ph2 with ph3.
vclock clocksource 0 pulse(0 {vlogic} {period/2} 5n 5n {period/2-5n} {period})
rclock clocksource clk 1k
xshift_clk vdd vlogic 0 clk clock clockb level_shifter
xclock vdd 0 clock ready ph1 ph1b ph2 ph2b ph3 ph3b clock_generator

* TRIM CODE
* Driven through the level shifters of the top cell. Their drive sets how far
* the bit gates kick the code lines at each clock edge, and with it the DAC's
* untrimmed charge at the top of the input range.
vtrim4 trim4_source 0 {vlogic*bit4}
vtrim3 trim3_source 0 {vlogic*bit3}
vtrim2 trim2_source 0 {vlogic*bit2}
vtrim1 trim1_source 0 {vlogic*bit1}
vtrim0 trim0_source 0 {vlogic*bit0}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
xshift_trim4 vdd vlogic 0 trim4 code4 codeb4 level_shifter
xshift_trim3 vdd vlogic 0 trim3 code3 codeb3 level_shifter
xshift_trim2 vdd vlogic 0 trim2 code2 codeb2 level_shifter
xshift_trim1 vdd vlogic 0 trim1 code1 codeb1 level_shifter
xshift_trim0 vdd vlogic 0 trim0 code0 codeb0 level_shifter

xcore vdd 0 inp out a b ph1 ph1b ph2 ph2b ph3 ph3b code4 code3 code2 code1 code0 codeb4 codeb3 codeb2 codeb1 codeb0 switch_core

* CHARGE METER
* Integrates the IN current on 1 pF with the simulator's own integration
* rule, so 1 V stands for 1 pC and the meter shares the circuit's error.
fmeter 0 charge vsrc 1
cmeter charge 0 1p
rmeter charge 0 1e18
.ic v(charge)=0

.control
* The phases start at the falling clock edge of period 5. Both windows begin mid ph2, three periods
* after the phases start and three periods after the clock stops.
let period = 62.5e-6
let first = 8.25*period
let last = first + 2*period
let halt = 11*period + 1e-6
let still_first = 14.25*period
let still_last = still_first + 2*period
let stop = still_last + 0.1*period
set gate_nodes = ( xcore.gate1 xcore.gate2 xcore.gate3 xcore.gate_dummy1 xcore.gate_dummy2 )

* terminal pairs of every MOS and MIM device, vss as ground
set pairs = ( )
set pairs = ( $pairs a b a ground a inp a xcore.gate1 a xcore.gate3 a xcore.gate_dummy1 )
set pairs = ( $pairs b ground b out b xcore.gate2 b xcore.gate3 b xcore.gate_dummy2 code0 ground )
set pairs = ( $pairs code0 vdd code0 xcore.plate2_0 code0 xcore.xbit2_gate0.middle code1 ground code1 vdd code1 xcore.plate2_1 )
set pairs = ( $pairs code1 xcore.xbit2_gate1.middle code2 ground code2 vdd code2 xcore.plate2_2 code2 xcore.xbit2_gate2.middle code3 ground )
set pairs = ( $pairs code3 vdd code3 xcore.plate2_3 code3 xcore.xbit2_gate3.middle code4 ground code4 vdd code4 xcore.plate2_4 )
set pairs = ( $pairs code4 xcore.xbit2_gate4.middle codeb0 ground codeb0 vdd codeb0 xcore.plate1_0 codeb0 xcore.xbit1_gate0.middle codeb1 ground )
set pairs = ( $pairs codeb1 vdd codeb1 xcore.plate1_1 codeb1 xcore.xbit1_gate1.middle codeb2 ground codeb2 vdd codeb2 xcore.plate1_2 )
set pairs = ( $pairs codeb2 xcore.xbit1_gate2.middle codeb3 ground codeb3 vdd codeb3 xcore.plate1_3 codeb3 xcore.xbit1_gate3.middle codeb4 ground )
set pairs = ( $pairs codeb4 vdd codeb4 xcore.plate1_4 codeb4 xcore.xbit1_gate4.middle ground inp ground out ground ph1 )
set pairs = ( $pairs ground ph2 ground ph3 ground vdd ground xcore.clock1 ground xcore.clock1_inverted ground xcore.clock2 )
set pairs = ( $pairs ground xcore.clock2_inverted ground xcore.clock3 ground xcore.clock3_inverted ground xcore.gate1 ground xcore.gate2 ground xcore.gate3 )
set pairs = ( $pairs ground xcore.gate_dummy1 ground xcore.gate_dummy2 ground xcore.load0 ground xcore.load1 ground xcore.load2 ground xcore.load3 )
set pairs = ( $pairs ground xcore.load4 ground xcore.load_idle0 ground xcore.load_idle1 ground xcore.load_idle2 ground xcore.load_idle3 ground xcore.load_idle4 )
set pairs = ( $pairs ground xcore.ph1_inverted ground xcore.ph1_local ground xcore.ph2_inverted ground xcore.ph2_local ground xcore.ph3_inverted ground xcore.ph3_local )
set pairs = ( $pairs ground xcore.plate1_0 ground xcore.plate1_1 ground xcore.plate1_2 ground xcore.plate1_3 ground xcore.plate1_4 ground xcore.plate2_0 )
set pairs = ( $pairs ground xcore.plate2_1 ground xcore.plate2_2 ground xcore.plate2_3 ground xcore.plate2_4 ground xcore.xdriver1.reset ground xcore.xdriver2.reset )
set pairs = ( $pairs ground xcore.xdriver3.reset ground xcore.xdriver_dummy1.reset ground xcore.xdriver_dummy2.reset ground xcore.xload_gate0.middle ground xcore.xload_gate1.middle ground xcore.xload_gate2.middle )
set pairs = ( $pairs ground xcore.xload_gate3.middle ground xcore.xload_gate4.middle inp xcore.gate1 out xcore.gate1 out xcore.gate2 out xcore.gate3 )
set pairs = ( $pairs out xcore.gate_dummy1 out xcore.gate_dummy2 out xcore.xdriver1.reset out xcore.xdriver2.reset out xcore.xdriver3.reset out xcore.xdriver_dummy1.reset )
set pairs = ( $pairs out xcore.xdriver_dummy2.reset ph1 vdd ph1 xcore.ph1_inverted ph2 vdd ph2 xcore.ph2_inverted ph3 vdd )
set pairs = ( $pairs ph3 xcore.ph3_inverted vdd xcore.clock1 vdd xcore.clock1_inverted vdd xcore.clock2 vdd xcore.clock2_inverted vdd xcore.clock3 )
set pairs = ( $pairs vdd xcore.clock3_inverted vdd xcore.load0 vdd xcore.load1 vdd xcore.load2 vdd xcore.load3 vdd xcore.load4 )
set pairs = ( $pairs vdd xcore.load_idle0 vdd xcore.load_idle1 vdd xcore.load_idle2 vdd xcore.load_idle3 vdd xcore.load_idle4 vdd xcore.ph1_inverted )
set pairs = ( $pairs vdd xcore.ph1_local vdd xcore.ph2_inverted vdd xcore.ph2_local vdd xcore.ph3_inverted vdd xcore.ph3_local vdd xcore.plate1_0 )
set pairs = ( $pairs vdd xcore.plate1_1 vdd xcore.plate1_2 vdd xcore.plate1_3 vdd xcore.plate1_4 vdd xcore.plate2_0 vdd xcore.plate2_1 )
set pairs = ( $pairs vdd xcore.plate2_2 vdd xcore.plate2_3 vdd xcore.plate2_4 vdd xcore.xbit1_gate0.middle vdd xcore.xbit1_gate1.middle vdd xcore.xbit1_gate2.middle )
set pairs = ( $pairs vdd xcore.xbit1_gate3.middle vdd xcore.xbit1_gate4.middle vdd xcore.xbit2_gate0.middle vdd xcore.xbit2_gate1.middle vdd xcore.xbit2_gate2.middle vdd xcore.xbit2_gate3.middle )
set pairs = ( $pairs vdd xcore.xbit2_gate4.middle vdd xcore.xdriver1.reset vdd xcore.xdriver1.xreset_gate.middle vdd xcore.xdriver2.reset vdd xcore.xdriver2.xreset_gate.middle vdd xcore.xdriver3.reset )
set pairs = ( $pairs vdd xcore.xdriver3.xreset_gate.middle vdd xcore.xdriver_dummy1.reset vdd xcore.xdriver_dummy1.xreset_gate.middle vdd xcore.xdriver_dummy2.reset vdd xcore.xdriver_dummy2.xreset_gate.middle vdd xcore.xload_gate0.middle )
set pairs = ( $pairs vdd xcore.xload_gate1.middle vdd xcore.xload_gate2.middle vdd xcore.xload_gate3.middle vdd xcore.xload_gate4.middle vdd xcore.xload_idle0.middle vdd xcore.xload_idle1.middle )
set pairs = ( $pairs vdd xcore.xload_idle2.middle vdd xcore.xload_idle3.middle vdd xcore.xload_idle4.middle xcore.clock1 xcore.clock1_inverted xcore.clock1 xcore.gate1 xcore.clock1 xcore.gate2 )
set pairs = ( $pairs xcore.clock1 xcore.xdriver1.reset xcore.clock1 xcore.xdriver1.xreset_gate.middle xcore.clock1 xcore.xdriver2.reset xcore.clock1 xcore.xdriver2.xreset_gate.middle xcore.clock1_inverted xcore.load0 xcore.clock1_inverted xcore.load1 )
set pairs = ( $pairs xcore.clock1_inverted xcore.load2 xcore.clock1_inverted xcore.load3 xcore.clock1_inverted xcore.load4 xcore.clock1_inverted xcore.load_idle0 xcore.clock1_inverted xcore.load_idle1 xcore.clock1_inverted xcore.load_idle2 )
set pairs = ( $pairs xcore.clock1_inverted xcore.load_idle3 xcore.clock1_inverted xcore.load_idle4 xcore.clock1_inverted xcore.ph1_local xcore.clock1_inverted xcore.xload_gate0.middle xcore.clock1_inverted xcore.xload_gate1.middle xcore.clock1_inverted xcore.xload_gate2.middle )
set pairs = ( $pairs xcore.clock1_inverted xcore.xload_gate3.middle xcore.clock1_inverted xcore.xload_gate4.middle xcore.clock1_inverted xcore.xload_idle0.middle xcore.clock1_inverted xcore.xload_idle1.middle xcore.clock1_inverted xcore.xload_idle2.middle xcore.clock1_inverted xcore.xload_idle3.middle )
set pairs = ( $pairs xcore.clock1_inverted xcore.xload_idle4.middle xcore.clock2 xcore.clock2_inverted xcore.clock2 xcore.gate_dummy1 xcore.clock2 xcore.gate_dummy2 xcore.clock2 xcore.xdriver_dummy1.reset xcore.clock2 xcore.xdriver_dummy1.xreset_gate.middle )
set pairs = ( $pairs xcore.clock2 xcore.xdriver_dummy2.reset xcore.clock2 xcore.xdriver_dummy2.xreset_gate.middle xcore.clock2_inverted xcore.ph2_local xcore.clock2_inverted xcore.plate1_0 xcore.clock2_inverted xcore.plate1_1 xcore.clock2_inverted xcore.plate1_2 )
set pairs = ( $pairs xcore.clock2_inverted xcore.plate1_3 xcore.clock2_inverted xcore.plate1_4 xcore.clock2_inverted xcore.plate2_0 xcore.clock2_inverted xcore.plate2_1 xcore.clock2_inverted xcore.plate2_2 xcore.clock2_inverted xcore.plate2_3 )
set pairs = ( $pairs xcore.clock2_inverted xcore.plate2_4 xcore.clock2_inverted xcore.xbit1_gate0.middle xcore.clock2_inverted xcore.xbit1_gate1.middle xcore.clock2_inverted xcore.xbit1_gate2.middle xcore.clock2_inverted xcore.xbit1_gate3.middle xcore.clock2_inverted xcore.xbit1_gate4.middle )
set pairs = ( $pairs xcore.clock2_inverted xcore.xbit2_gate0.middle xcore.clock2_inverted xcore.xbit2_gate1.middle xcore.clock2_inverted xcore.xbit2_gate2.middle xcore.clock2_inverted xcore.xbit2_gate3.middle xcore.clock2_inverted xcore.xbit2_gate4.middle xcore.clock3 xcore.clock3_inverted )
set pairs = ( $pairs xcore.clock3 xcore.gate3 xcore.clock3 xcore.xdriver3.reset xcore.clock3 xcore.xdriver3.xreset_gate.middle xcore.clock3_inverted xcore.ph3_local xcore.gate1 xcore.xdriver1.reset xcore.gate2 xcore.xdriver2.reset )
set pairs = ( $pairs xcore.gate3 xcore.xdriver3.reset xcore.gate_dummy1 xcore.plate1_0 xcore.gate_dummy1 xcore.plate1_1 xcore.gate_dummy1 xcore.plate1_2 xcore.gate_dummy1 xcore.plate1_3 xcore.gate_dummy1 xcore.plate1_4 )
set pairs = ( $pairs xcore.gate_dummy1 xcore.xdriver_dummy1.reset xcore.gate_dummy2 xcore.plate2_0 xcore.gate_dummy2 xcore.plate2_1 xcore.gate_dummy2 xcore.plate2_2 xcore.gate_dummy2 xcore.plate2_3 xcore.gate_dummy2 xcore.plate2_4 )
set pairs = ( $pairs xcore.gate_dummy2 xcore.xdriver_dummy2.reset xcore.load0 xcore.xload_gate0.middle xcore.load1 xcore.xload_gate1.middle xcore.load2 xcore.xload_gate2.middle xcore.load3 xcore.xload_gate3.middle xcore.load4 xcore.xload_gate4.middle )
set pairs = ( $pairs xcore.load_idle0 xcore.xload_idle0.middle xcore.load_idle1 xcore.xload_idle1.middle xcore.load_idle2 xcore.xload_idle2.middle xcore.load_idle3 xcore.xload_idle3.middle xcore.load_idle4 xcore.xload_idle4.middle xcore.ph1_inverted xcore.ph1_local )
set pairs = ( $pairs xcore.ph1_local xcore.xdriver1.reset xcore.ph1_local xcore.xdriver1.xreset_gate.middle xcore.ph1_local xcore.xdriver2.reset xcore.ph1_local xcore.xdriver2.xreset_gate.middle xcore.ph2_inverted xcore.ph2_local xcore.ph2_local xcore.xdriver_dummy1.reset )
set pairs = ( $pairs xcore.ph2_local xcore.xdriver_dummy1.xreset_gate.middle xcore.ph2_local xcore.xdriver_dummy2.reset xcore.ph2_local xcore.xdriver_dummy2.xreset_gate.middle xcore.ph3_inverted xcore.ph3_local xcore.ph3_local xcore.xdriver3.reset xcore.ph3_local xcore.xdriver3.xreset_gate.middle )
set pairs = ( $pairs xcore.plate1_0 xcore.xbit1_gate0.middle xcore.plate1_1 xcore.xbit1_gate1.middle xcore.plate1_2 xcore.xbit1_gate2.middle xcore.plate1_3 xcore.xbit1_gate3.middle xcore.plate1_4 xcore.xbit1_gate4.middle xcore.plate2_0 xcore.xbit2_gate0.middle )
set pairs = ( $pairs xcore.plate2_1 xcore.xbit2_gate1.middle xcore.plate2_2 xcore.xbit2_gate2.middle xcore.plate2_3 xcore.xbit2_gate3.middle xcore.plate2_4 xcore.xbit2_gate4.middle xcore.xdriver1.reset xcore.xdriver1.xreset_gate.middle xcore.xdriver2.reset xcore.xdriver2.xreset_gate.middle )
set pairs = ( $pairs xcore.xdriver3.reset xcore.xdriver3.xreset_gate.middle xcore.xdriver_dummy1.reset xcore.xdriver_dummy1.xreset_gate.middle xcore.xdriver_dummy2.reset xcore.xdriver_dummy2.xreset_gate.middle )
set pairs = ( $pairs ground xcore.xbit1_gate0.middle ground xcore.xbit1_gate1.middle ground xcore.xbit1_gate2.middle ground xcore.xbit1_gate3.middle ground xcore.xbit1_gate4.middle ground xcore.xbit2_gate0.middle )
set pairs = ( $pairs ground xcore.xbit2_gate1.middle ground xcore.xbit2_gate2.middle ground xcore.xbit2_gate3.middle ground xcore.xbit2_gate4.middle ground xcore.xload_idle0.middle ground xcore.xload_idle1.middle )
set pairs = ( $pairs ground xcore.xload_idle2.middle ground xcore.xload_idle3.middle ground xcore.xload_idle4.middle ground xcore.xdriver1.xreset_gate.middle ground xcore.xdriver2.xreset_gate.middle ground xcore.xdriver3.xreset_gate.middle )
set pairs = ( $pairs ground xcore.xdriver_dummy1.xreset_gate.middle ground xcore.xdriver_dummy2.xreset_gate.middle )

* saved nodes
save v(vdd) i(vsrc) v(charge) v(inp) v(out) v(a) v(b) v(ph1) v(ph2) v(ph3)
save v(code4) v(code3) v(code2) v(code1) v(code0) v(codeb4) v(codeb3) v(codeb2) v(codeb1) v(codeb0)
foreach node xcore.clock1 xcore.clock1_inverted xcore.clock2 xcore.clock2_inverted xcore.clock3 xcore.clock3_inverted xcore.gate1 xcore.gate2 xcore.gate3 xcore.gate_dummy1 xcore.gate_dummy2 xcore.load0 xcore.load1 xcore.load2 xcore.load3 xcore.load4 xcore.load_idle0 xcore.load_idle1 xcore.load_idle2 xcore.load_idle3 xcore.load_idle4 xcore.ph1_inverted xcore.ph1_local xcore.ph2_inverted xcore.ph2_local xcore.ph3_inverted xcore.ph3_local xcore.plate1_0 xcore.plate1_1 xcore.plate1_2 xcore.plate1_3 xcore.plate1_4 xcore.plate2_0 xcore.plate2_1 xcore.plate2_2 xcore.plate2_3 xcore.plate2_4 xcore.xbit1_gate0.middle xcore.xbit1_gate1.middle xcore.xbit1_gate2.middle xcore.xbit1_gate3.middle xcore.xbit1_gate4.middle xcore.xbit2_gate0.middle xcore.xbit2_gate1.middle xcore.xbit2_gate2.middle xcore.xbit2_gate3.middle xcore.xbit2_gate4.middle xcore.xdriver1.reset xcore.xdriver1.xreset_gate.middle xcore.xdriver2.reset xcore.xdriver2.xreset_gate.middle xcore.xdriver3.reset xcore.xdriver3.xreset_gate.middle xcore.xdriver_dummy1.reset xcore.xdriver_dummy1.xreset_gate.middle xcore.xdriver_dummy2.reset xcore.xdriver_dummy2.xreset_gate.middle xcore.xload_gate0.middle xcore.xload_gate1.middle xcore.xload_gate2.middle xcore.xload_gate3.middle xcore.xload_gate4.middle xcore.xload_idle0.middle xcore.xload_idle1.middle xcore.xload_idle2.middle xcore.xload_idle3.middle xcore.xload_idle4.middle
  save v($node)
end
stop when time > $&halt
tran 50n $&stop uic
delete all
alter @vclock[pulse] = [ 0 0 0 5n 5n 1u 62.5u ]
resume
rusage trantime
* A measure keeps seven digits, and the meter holds about 2 pC from charging CH at power-up, so each
* step is measured from the meter less its reading at the window's start.
meas tran charge_meter_on find v(charge) at=$&first
let charge_clocked = v(charge) - charge_meter_on
meas tran charge_step find charge_clocked at=$&last
meas tran still_meter_on find v(charge) at=$&still_first
let charge_stopped = v(charge) - still_meter_on
meas tran still_step find charge_stopped at=$&still_last
let window = last - first
let still_window = still_last - still_first
set charge_step = "$&charge_step"
set window = "$&window"

* largest terminal pair
* Boosted gates against the nodes they face (vss, their reset gate, clock
* line and DAC plates), then every terminal pair of the core's devices.
let gate_peak_v = 0
foreach node $gate_nodes
  let candidate = vecmax(v($node))
  if candidate > gate_peak_v
    let gate_peak_v = candidate
    set gate_peak_node = $node
  end
end
let gate_pairs = vector(16)
let gate_pairs[0] = vecmax(v(xcore.gate1) - v(xcore.xdriver1.reset))
let gate_pairs[1] = vecmax(v(xcore.gate2) - v(xcore.xdriver2.reset))
let gate_pairs[2] = vecmax(v(xcore.gate3) - v(xcore.xdriver3.reset))
let gate_pairs[3] = vecmax(v(xcore.gate_dummy1) - v(xcore.xdriver_dummy1.reset))
let gate_pairs[4] = vecmax(v(xcore.gate_dummy2) - v(xcore.xdriver_dummy2.reset))
let gate_pairs[5] = vecmax(abs(v(xcore.gate1) - v(xcore.clock1)))
let gate_pairs[6] = vecmax(abs(v(xcore.gate3) - v(xcore.clock3)))
let gate_pairs[7] = vecmax(abs(v(xcore.gate_dummy1) - v(xcore.clock2)))
let gate_pairs[8] = vecmax(abs(v(xcore.gate_dummy2) - v(xcore.clock2)))
let gate_pairs[9] = vecmax(abs(v(xcore.gate_dummy1) - v(xcore.plate1_4)))
let gate_pairs[10] = vecmax(abs(v(xcore.gate_dummy1) - v(xcore.plate1_0)))
let gate_pairs[11] = vecmax(abs(v(xcore.gate_dummy2) - v(xcore.plate2_4)))
let gate_pairs[12] = vecmax(abs(v(xcore.gate_dummy2) - v(xcore.plate2_0)))
let gate_pairs[13] = vecmax(v(xcore.gate1) - v(a))
let gate_pairs[14] = vecmax(v(xcore.gate2) - v(b))
let gate_pairs[15] = vecmax(abs(v(xcore.gate1) - v(xcore.gate2)))
let max_boosted_v = max(gate_peak_v, vecmax(gate_pairs))

let ground = 0*time
let toggle = 0
let max_terminal_v = 0
foreach node $pairs
  if toggle = 0
    set first = $node
    let toggle = 1
  else
    let candidate = vecmax(abs(v($first) - v($node)))
    if candidate > max_terminal_v
      let max_terminal_v = candidate
      set terminal_pair = "$first $node"
    end
    if candidate > vecmax(v(vdd)) + 1e-3
      echo "* beyond the supply: $first $node $&candidate"
    end
    let toggle = 0
  end
end
echo "* highest gate: $gate_peak_node"
echo "* largest terminal pair: $terminal_pair"
print gate_peak_v max_boosted_v max_terminal_v

* s1 gate edge
* Read at the ph1 edges inside the clocked window, where the time step is a few ps.
let ph1_rise = first + 0.25*period
let before_rise = ph1_rise - 1e-6
let after_rise = ph1_rise + 5e-6
meas tran gate_base find v(xcore.gate1) at=$&before_rise
meas tran gate_top find v(xcore.gate1) at=$&after_rise
let level10 = gate_base + 0.1*(gate_top - gate_base)
let level90 = gate_base + 0.9*(gate_top - gate_base)
meas tran gate_rise trig v(xcore.gate1) val=$&level10 rise=1 td=$&before_rise targ v(xcore.gate1) val=$&level90 rise=1 td=$&before_rise
meas tran gate_fall trig v(xcore.gate1) val=$&level90 fall=1 td=$&after_rise targ v(xcore.gate1) val=$&level10 fall=1 td=$&after_rise
let gate_rise_ns = gate_rise*1e9
let gate_fall_ns = gate_fall*1e9
let gate_lift_ratio = (gate_top - gate_base)/vecmax(v(vdd))
print gate_rise_ns gate_fall_ns gate_lift_ratio

* current with the clock stopped
let still_pa = -still_step/still_window
let iin_pa = -charge_step/window - still_pa
let charge_fc = -charge_step/2*1e3
let clocked_charge_ac = iin_pa*62.5e-6*1e6
print still_pa iin_pa charge_fc clocked_charge_ac
.endc
.end
