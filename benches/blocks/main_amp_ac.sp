main amplifier in unity gain, 20 pF plus 8 pF of driver load
.include ../../cells/bias_reference.spice
.include ../../cells/main_amplifier.spice
.param vin=0.85

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vddmain vddmain 0 {vdd}
xbias vdd 0 nbias pbias vref ready bias_reference

* CLOSED LOOP
vsource source 0 {vin} ac 1
rsource source inp 1k
xclosed vddmain 0 inp out vref vref out nbias pbias main_amplifier
cload out 0 20p
cdriver out 0 8p

* LOOP GAIN
* The test source sits between the low-impedance output and the gate of inn, so it breaks the loop exactly.
rsource2 source inp2 1k
xopen vdd 0 inp2 return vref vref forward nbias pbias main_amplifier
vtest return forward dc 0 ac 0
cload2 forward 0 20p
cdriver2 forward 0 8p

.control
op
let idd_ua = -i(vddmain)*1e6
echo "idd_ua = $&idd_ua"
ac dec 40 1 1g
meas ac bw when vdb(out)=-3
let bw_mhz = bw/1e6
echo "bw_mhz = $&bw_mhz"
alter vsource ac=0
alter vtest ac=1
ac dec 40 1 1g
let loop = -v(forward)/v(return)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossing when loop_db=0
meas ac phase find loop_phase when loop_db=0
let pm_deg = 180 + phase
echo "pm_deg = $&pm_deg"
.endc
.end
