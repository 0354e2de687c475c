bias reference power-up with fast and slow supply ramps
.include ../../cells/bias_reference.spice
.param fast=1u slow=1m

* SUPPLIES
vfast supplyfast 0 pwl(0 0 {fast} {vdd})
vslow supplyslow 0 pwl(0 0 {slow} {vdd})
rfast supplyfast vddfast 10
rslow supplyslow vddslow 10
cfast vddfast 0 100p
cslow vddslow 0 100p

* REFERENCES WITH UNIT LOADS
xfast vddfast 0 nbiasfast pbiasfast vreffast readyfast bias_reference
xslow vddslow 0 nbiasslow pbiasslow vrefslow readyslow bias_reference
vsensefast vddfast drainfast dc 0
vsenseslow vddslow drainslow dc 0
xunitfast drainfast nbiasfast 0 0 sg13_hv_nmos w=2u l=2u
xunitslow drainslow nbiasslow 0 0 sg13_hv_nmos w=2u l=2u
cloadfast readyfast 0 20f
cloadslow readyslow 0 20f

.control
save i(vsensefast) i(vsenseslow) readyfast readyslow vddfast vddslow vreffast vrefslow
tran 50n 1.6m 0 200n
let vfast = v(vreffast)
let vfinal = vfast[length(vfast)-1]
let verror = abs(vfast/vfinal - 1)
meas tran vreflast when verror=0.02 cross=last
let vref_fast_us = (vreflast - 1u)*1e6
let ifast = i(vsensefast)
let islow = i(vsenseslow)
let finalfast = ifast[length(ifast)-1]
let finalslow = islow[length(islow)-1]
let errorfast = abs(ifast/finalfast - 1)
let errorslow = abs(islow/finalslow - 1)
meas tran lastfast when errorfast=0.02 cross=last
meas tran lastslow when errorslow=0.02 cross=last
let half = 0.5*v(vddslow)[length(vddslow)-1]
meas tran readyfastat when v(readyfast)=half rise=1
meas tran readyslowat when v(readyslow)=half rise=1
let settle_fast_us = (lastfast - 1u)*1e6
let settle_slow_us = (lastslow - 1m)*1e6
let settle_us = 0
if settle_fast_us > settle_us
  let settle_us = settle_fast_us
end
if settle_slow_us > settle_us
  let settle_us = settle_slow_us
end
let ready_fast_us = (readyfastat - 1u)*1e6
if ready_fast_us > settle_us
  let settle_us = ready_fast_us
end
let ready_slow_us = (readyslowat - 1m)*1e6
if vref_fast_us > settle_us
  let settle_us = vref_fast_us
end
let unit_ua = finalfast*1e6
let vref_v = v(vreffast)[length(vreffast)-1]
echo "settle_us = $&settle_us"
echo "settle_fast_us = $&settle_fast_us"
echo "settle_slow_us = $&settle_slow_us"
echo "vref_fast_us = $&vref_fast_us"
echo "ready_fast_us = $&ready_fast_us"
echo "ready_slow_us = $&ready_slow_us"
echo "unit_ua = $&unit_ua"
echo "vref_v = $&vref_v"
.endc
.end
