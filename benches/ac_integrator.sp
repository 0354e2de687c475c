integrator amplifier loop gain with Cint and the nulling-pair load
.include ../cells/bias_reference.spice
.include ../cells/main_amplifier.spice
.include ../cells/offset_amplifier.spice
.include ../cells/integrator.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias vref ready bias_reference

* DRIVING OFFSET AMPLIFIER
* ph3 stays high so its storage nodes have a DC path, the outputs then look like 1 MOhm instead of open.
vsource source 0 0.85
rsource source inputs 1k
xoffset vdd 0 inputs inputs azp azn vdd vdd nbias pbias offset_amplifier

* INTEGRATOR IN PH1
xswp azp vdd plus 0 sg13_hv_nmos w=1u l=0.5u
xswn azn vdd minus 0 sg13_hv_nmos w=1u l=0.5u
xcref plus vref cap_cmim w=90u l=90u
xcint out minus cap_cmim w=90u l=90u
xamp vdd 0 plus gate out nbias pbias integrator_amplifier

* LOOP BREAK
* The 1 GH chokes close the loop for the operating point only and the 1 F cap feeds the test signal to the gate.
lbias out minus 1g
lbreak minus gate 1g
cinject test gate 1
vtest test 0 dc 0 ac 1

* NULLING-PAIR LOAD
vbuffer bufferin 0 0.85
rbuffer bufferin bufferinp 1k
xmain vdd 0 bufferinp bufferout out vref bufferout nbias pbias main_amplifier
cbuffer bufferout 0 20p

.control
op
print v(out) v(plus) v(minus)
ac dec 40 1 1g
let loop = -v(minus)/v(gate)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossing when loop_db=0 cross=last
meas ac phase find loop_phase when loop_db=0 cross=last
meas ac gain_db find loop_db at=10k
let pm_deg = 180 + phase
echo "pm_deg = $&pm_deg"
.endc
.end
