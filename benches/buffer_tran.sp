ourazb whole buffer, auto-zero running, settled output error and supply current
.param vin=0.85
.param period=62.5u periods=11
.param tstop={periods*period}
.include ../cells/ourazb.spice

* A settled error of microvolts needs no charge budget, so this run takes looser tolerances than the
* input-current benches, and 1 TOhm from every node to ground against time-step stalls. With ngspice's
* default solver these tolerances stopped the supply ramp at ss_cold with "timestep too small" at node
* in after small changes to the cells; KLU passes those runs, faster than the sign-off's tolerances do.
.option reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 rshunt=1e12 klu

* SUPPLIES
* The run starts from a 1 us supply ramp, so the bias, the ready gating and the loop start as in use.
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
.meas tran error_v avg par('v(out)-v(in)') from={tstop-2*period} to={tstop}
.meas tran error_mv param='abs(error_v)*1000'
.meas tran error_early_v avg par('v(out)-v(in)') from={tstop-2*period} to={tstop-period}
.meas tran error_late_v avg par('v(out)-v(in)') from={tstop-period} to={tstop}
.meas tran drift_uv param='abs(error_late_v-error_early_v)*1e6'
.meas tran error_start_v avg par('v(out)-v(in)') from={8*period} to={9*period}
.meas tran error_start_mv param='error_start_v*1000'
.meas tran supply_a avg i(vsupply) from={tstop-2*period} to={tstop}
.meas tran idd_ma param='-supply_a*1000'
.meas tran null_start_v find par('v(xdut.nullp)-v(xdut.vref)') at={9*period}
.meas tran null_start_mv param='null_start_v*1000'
.meas tran null_v find par('v(xdut.nullp)-v(xdut.vref)') at={tstop-period}
.meas tran null_mv param='null_v*1000'
.end
