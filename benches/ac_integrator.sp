integrator amplifier loop gain in ph1 with Cint, the offset amplifier and the nulling-pair load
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
vphase phasesource 0 {vdd}
rphase phasesource ph1 100
xintegrator vdd 0 azp azn out vref ph1 nbias pbias integrator

* DC PATH
* Cint leaves the amplifier without DC feedback. The 1 GH choke from out to azn closes it through the
* closed ph1 switch for the operating point only.
lbias out azn 1g

* NULLING-PAIR LOAD
vbuffer bufferin 0 0.85
rbuffer bufferin bufferinp 1k
xmain vdd 0 bufferinp bufferout out vref bufferout nbias pbias main_amplifier
cbuffer bufferout 0 20p

* PROBES
* The loop stays closed. A test current goes into out and then into the amplifier's minus input, and the
* two responses give the two-port of out and minus. Its non-reciprocal part is the amplifier's
* transadmittance, and the return ratio against it is the loop gain at the minus gate.
iout 0 out dc 0 ac 1
iminus 0 xintegrator.minus dc 0 ac 0

.control
save out xintegrator.minus xintegrator.plus
op
print v(out) v(xintegrator.plus) v(xintegrator.minus)
ac dec 40 1 1g
let outout = v(out)
let minusout = v(xintegrator.minus)
alter iout acmag=0
alter iminus acmag=1
ac dec 40 1 1g
let outminus = v(out)
let minusminus = v(xintegrator.minus)
let outout = ac1.outout
let minusout = ac1.minusout

* TWO-PORT
let det = outout*minusminus - outminus*minusout
let y11 = minusminus/det
let y12 = -outminus/det
let y21 = -minusout/det
let y22 = outout/det
let loop = (y12 - y21)*(-y21)/(y11*y22 - y21*y21)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* MARGIN
* Below about 100 Hz the offset amplifier's 1 MOhm outputs take over from Cint, so the gain rises through
* unity once on its way up. The margin is read where it first falls through unity.
meas ac crossing when loop_db=0 fall=1
meas ac phase find loop_phase when loop_db=0 fall=1
meas ac gain_db find loop_db at=10k
* cph unwraps from the lowest frequency, where the phase sits near +-180 deg, so it may start a turn off;
* the margin is taken into (-180, 180].
let margin = 180 + phase
let pm_deg = margin - 360*floor((margin + 180)/360)
echo "pm_deg = $&pm_deg"
.endc
.end
