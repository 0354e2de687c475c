ourazb whole buffer, non-overlap and nesting gaps of the three phases on their loads
.param vin=0.85
.param period=62.5u periods=9.5
.param tstop={periods*period}
.param half={vdd/2}
.include ../cells/ourazb.spice

* The gaps are nanoseconds at the clock edges, so the voltage benches' tolerances are enough. With
* ngspice's default solver they stopped the nesting fault's supply ramp at ss_cold with "timestep too
* small" at node in; KLU runs it through.
.option reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 rshunt=1e12 klu

* SUPPLIES
vsupply vdd 0 pwl(0 0 1u {vdd})
vlogicsupply vlogic 0 pwl(0 0 1u {vlogic})

* INPUT AND LOAD
vsource source 0 {vin}
rsource source in 1k
cload out 0 20p

* CLOCK AND LOGIC
vclock clocksource 0 pulse(0 {vlogic} {period/2} 5n 5n {period/2-5n} {period})
rclock clocksource clk 1k
rtrim4 vlogic trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
rhold 0 hold 1k
rstrobe 0 strobe 1k
rswap 0 swap 1k
cdecision decision 0 50f

xdut vdd vlogic 0 in out clk trim4 trim3 trim2 trim1 trim0 hold strobe swap decision ourazb

.tran 0.5u {tstop} uic
.save v(xdut.ready) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(out) v(in)

* READY AND FIRST PHASE
* Every gap below counts its edges from the first ph2, so a dead bias or a ready that stays low leaves
* them unmeasured and voids the run.
.meas tran ready_s when v(xdut.ready)={half} rise=1
.meas tran ready_us param='ready_s*1e6'
.meas tran start_s when v(xdut.ph2)={half} rise=1
.meas tran start_periods param='(start_s-ready_s)/period'

* EDGES OF THREE CLOCKED PERIODS
.meas tran ph2_rise1 when v(xdut.ph2)={half} rise=1
.meas tran ph2_rise2 when v(xdut.ph2)={half} rise=2
.meas tran ph2_rise3 when v(xdut.ph2)={half} rise=3
.meas tran ph2_rise4 when v(xdut.ph2)={half} rise=4
.meas tran ph2_fall1 when v(xdut.ph2)={half} fall=1
.meas tran ph2_fall2 when v(xdut.ph2)={half} fall=2
.meas tran ph2_fall3 when v(xdut.ph2)={half} fall=3
.meas tran ph3_rise1 when v(xdut.ph3)={half} rise=1
.meas tran ph3_rise2 when v(xdut.ph3)={half} rise=2
.meas tran ph3_rise3 when v(xdut.ph3)={half} rise=3
.meas tran ph3_fall1 when v(xdut.ph3)={half} fall=1
.meas tran ph3_fall2 when v(xdut.ph3)={half} fall=2
.meas tran ph3_fall3 when v(xdut.ph3)={half} fall=3
.meas tran ph1_rise1 when v(xdut.ph1)={half} rise=1
.meas tran ph1_rise2 when v(xdut.ph1)={half} rise=2
.meas tran ph1_rise3 when v(xdut.ph1)={half} rise=3
.meas tran ph1_fall1 when v(xdut.ph1)={half} fall=1
.meas tran ph1_fall2 when v(xdut.ph1)={half} fall=2
.meas tran ph1_fall3 when v(xdut.ph1)={half} fall=3

* NON-OVERLAP, PH1 FALLS TO PH2 RISES
.meas tran gap_12_ns param='min(min(ph2_rise2-ph1_fall1, ph2_rise3-ph1_fall2), ph2_rise4-ph1_fall3)*1e9'

* NON-OVERLAP, PH2 FALLS TO PH1 RISES
.meas tran gap_21_ns param='min(min(ph1_rise1-ph2_fall1, ph1_rise2-ph2_fall2), ph1_rise3-ph2_fall3)*1e9'

* NESTING, PH2 RISES TO PH3 RISES
.meas tran gap_23_ns param='min(min(ph3_rise1-ph2_rise1, ph3_rise2-ph2_rise2), ph3_rise3-ph2_rise3)*1e9'

* NESTING, PH3 FALLS TO PH2 FALLS
.meas tran gap_32_ns param='min(min(ph2_fall1-ph3_fall1, ph2_fall2-ph3_fall2), ph2_fall3-ph3_fall3)*1e9'

.meas tran gap_min_ns param='min(min(gap_12_ns, gap_21_ns), min(gap_23_ns, gap_32_ns))'
.end
