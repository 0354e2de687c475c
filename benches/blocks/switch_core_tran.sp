switch_core input current, trim and gate drive
.include ../../cells/switch_core.spice

.param code=16 vin=0.85
.param period=62.5u start=1u
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* SUPPLY AND SIGNAL
vsupply vdd 0 {vdd}
vsrc in 0 {vin}
rsource in inp 1k
chold inp 0 2.3p
* Stands in for the buffer output at block level only.
vbuffer buffer 0 {vin}
rbuffer buffer out 50
cload out 0 20p
camplifier_a a 0 0.15p
camplifier_b b 0 0.15p

* PHASES
* 2 ns edges, 5 ns non-overlap, ph3 nested 10 ns inside ph2.
vph1 ph1_source 0 pulse(0 {vdd} {start+1.25n} 2.5n 2.5n {period/2-7.5n} {period})
vph1b ph1b_source 0 pulse({vdd} 0 {start+1.25n} 2.5n 2.5n {period/2-7.5n} {period})
vph2 ph2_source 0 pulse(0 {vdd} {start+period/2+1.25n} 2.5n 2.5n {period/2-7.5n} {period})
vph2b ph2b_source 0 pulse({vdd} 0 {start+period/2+1.25n} 2.5n 2.5n {period/2-7.5n} {period})
vph3 ph3_source 0 pulse(0 {vdd} {start+period/2+11.25n} 2.5n 2.5n {period/2-27.5n} {period})
vph3b ph3b_source 0 pulse({vdd} 0 {start+period/2+11.25n} 2.5n 2.5n {period/2-27.5n} {period})
rph1 ph1_source ph1 1k
rph1b ph1b_source ph1b 1k
rph2 ph2_source ph2 1k
rph2b ph2b_source ph2b 1k
rph3 ph3_source ph3 1k
rph3b ph3b_source ph3b 1k

* TRIM CODE
vcode4 code4_source 0 {vdd*bit4}
vcode3 code3_source 0 {vdd*bit3}
vcode2 code2_source 0 {vdd*bit2}
vcode1 code1_source 0 {vdd*bit1}
vcode0 code0_source 0 {vdd*bit0}
vcodeb4 codeb4_source 0 {vdd*(1-bit4)}
vcodeb3 codeb3_source 0 {vdd*(1-bit3)}
vcodeb2 codeb2_source 0 {vdd*(1-bit2)}
vcodeb1 codeb1_source 0 {vdd*(1-bit1)}
vcodeb0 codeb0_source 0 {vdd*(1-bit0)}
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
rcodeb4 codeb4_source codeb4 1k
rcodeb3 codeb3_source codeb3 1k
rcodeb2 codeb2_source codeb2 1k
rcodeb1 codeb1_source codeb1 1k
rcodeb0 codeb0_source codeb0 1k

xcore vdd 0 inp out a b ph1 ph1b ph2 ph2b ph3 ph3b code4 code3 code2 code1 code0 codeb4 codeb3 codeb2 codeb1 codeb0 switch_core

* CHARGE METER
* Integrates the IN current on 1 pF with the simulator's own integration
* rule, so 1 V stands for 1 pC and the meter shares the circuit's error.
fmeter 0 charge vsrc 1
cmeter charge 0 1p
rmeter charge 0 1e18
.ic v(charge)=0

.control
let period = 62.5e-6
let first = 1e-6 + 2.75*period
let last = first + 2*period
let stop = last + 0.1*period
set logic_nodes = ( xcore.clock1 xcore.clock2 xcore.clock3 xcore.clock1_inverted xcore.clock2_inverted xcore.clock3_inverted xcore.xdriver1.reset xcore.xdriver2.reset xcore.xdriver3.reset xcore.xdriver_dummy1.reset xcore.xdriver_dummy2.reset xcore.plate1_4 xcore.plate1_3 xcore.plate1_2 xcore.plate1_1 xcore.plate1_0 xcore.plate2_4 xcore.plate2_3 xcore.plate2_2 xcore.plate2_1 xcore.plate2_0 xcore.load4 xcore.load0 )
set gate_nodes = ( xcore.gate1 xcore.gate2 xcore.gate3 xcore.gate_dummy1 xcore.gate_dummy2 )
save v(vdd) i(vsrc) v(charge) v(inp) v(out) v(a) v(b)
foreach node $logic_nodes $gate_nodes
  save v($node)
end
tran 50n $&stop
rusage trantime
meas tran charge_meter_on find v(charge) at=$&first
meas tran charge_meter_off find v(charge) at=$&last
let charge_step = charge_meter_off - charge_meter_on
let window = last - first
set charge_step = "$&charge_step"
set window = "$&window"

* largest terminal pair
* Boosted gates are checked against every node they face: vss, their reset
* gate, clock line and DAC plates; logic nodes against both rails.
let boosted = 0
foreach node $gate_nodes
  let candidate = vecmax(v($node))
  if candidate > boosted
    let boosted = candidate
  end
end
let pairs = vector(16)
let pairs[0] = vecmax(v(xcore.gate1) - v(xcore.xdriver1.reset))
let pairs[1] = vecmax(v(xcore.gate2) - v(xcore.xdriver2.reset))
let pairs[2] = vecmax(v(xcore.gate3) - v(xcore.xdriver3.reset))
let pairs[3] = vecmax(v(xcore.gate_dummy1) - v(xcore.xdriver_dummy1.reset))
let pairs[4] = vecmax(v(xcore.gate_dummy2) - v(xcore.xdriver_dummy2.reset))
let pairs[5] = vecmax(abs(v(xcore.gate1) - v(xcore.clock1)))
let pairs[6] = vecmax(abs(v(xcore.gate3) - v(xcore.clock3)))
let pairs[7] = vecmax(abs(v(xcore.gate_dummy1) - v(xcore.clock2)))
let pairs[8] = vecmax(abs(v(xcore.gate_dummy2) - v(xcore.clock2)))
let pairs[9] = vecmax(abs(v(xcore.gate_dummy1) - v(xcore.plate1_4)))
let pairs[10] = vecmax(abs(v(xcore.gate_dummy1) - v(xcore.plate1_0)))
let pairs[11] = vecmax(abs(v(xcore.gate_dummy2) - v(xcore.plate2_4)))
let pairs[12] = vecmax(abs(v(xcore.gate_dummy2) - v(xcore.plate2_0)))
let pairs[13] = vecmax(v(xcore.gate1) - v(a))
let pairs[14] = vecmax(v(xcore.gate2) - v(b))
let pairs[15] = vecmax(abs(v(xcore.gate1) - v(xcore.gate2)))
if vecmax(pairs) > boosted
  let boosted = vecmax(pairs)
end
let rails = vecmax(v(vdd))
foreach node $logic_nodes
  let candidate = vecmax(v($node))
  if candidate > rails
    let rails = candidate
  end
  let candidate = vecmax(v(vdd)) - vecmin(v($node))
  if candidate > rails
    let rails = candidate
  end
end
let max_boosted_v = boosted
let max_terminal_v = max(boosted, rails)
print max_boosted_v max_terminal_v

* s1 gate edge
* A short fast-clocked run with 20 ps steps resolves the edge; the gate
* waveform depends on the drivers only, not on the clock rate.
alterparam period=300n
alterparam start=20n
reset
tran 20p 330n 0 20p
meas tran gate_base find v(xcore.gate1) at=20n
meas tran gate_top find v(xcore.gate1) at=120n
let level10 = gate_base + 0.1*(gate_top - gate_base)
let level90 = gate_base + 0.9*(gate_top - gate_base)
meas tran rise10 when v(xcore.gate1)=$&level10 rise=1 td=20n
meas tran rise90 when v(xcore.gate1)=$&level90 rise=1 td=20n
meas tran fall90 when v(xcore.gate1)=$&level90 fall=1 td=150n
meas tran fall10 when v(xcore.gate1)=$&level10 fall=1 td=150n
let gate_rise_ns = (rise90 - rise10)*1e9
let gate_fall_ns = (fall10 - fall90)*1e9
let gate_lift_ratio = (gate_top - gate_base)/vecmax(v(vdd))
print gate_rise_ns gate_fall_ns gate_lift_ratio

* leakage with the clock stopped
* The stopped state is the operating point with every phase low. Its
* floating a-b island makes Newton miss abstol 1e-16, so this one solve
* runs at 1e-12.
alterparam period=62.5u
alterparam start=1
reset
option abstol=1e-12
op
let still_pa = -i(vsrc)*1e12
let iin_pa = -$charge_step/$window - still_pa
print still_pa iin_pa
.endc
.end
