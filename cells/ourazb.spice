.subckt ourazb vdd vlogic vss in out clk trim4 trim3 trim2 trim1 trim0 hold strobe swap decision

* LOGIC INPUTS
xshift_clk vdd vlogic vss clk clock clockb level_shifter
xshift_trim4 vdd vlogic vss trim4 code4 codeb4 level_shifter
xshift_trim3 vdd vlogic vss trim3 code3 codeb3 level_shifter
xshift_trim2 vdd vlogic vss trim2 code2 codeb2 level_shifter
xshift_trim1 vdd vlogic vss trim1 code1 codeb1 level_shifter
xshift_trim0 vdd vlogic vss trim0 code0 codeb0 level_shifter
xshift_hold vdd vlogic vss hold holdin holdinb level_shifter
xshift_strobe vdd vlogic vss strobe strobein strobeinb level_shifter
xshift_swap vdd vlogic vss swap swapin swapinb level_shifter

* BIAS AND CLOCKS
xbias vdd vss nbias pbias vref ready bias_reference
xclock vdd vss clock ready ph1 ph1b ph2 ph2b ph3 ph3b clock_generator
xretime vdd vss ph2 nbias holdin strobein swapin holdr holdrb stroberet swapr release retime

* INPUT NETWORK
xsample vdd vss in inp out holdr holdrb ph2 ph3 sample_hold
xcore vdd vss inp out a b ph1 ph1b ph2 ph2b ph3 ph3b code4 code3 code2 code1 code0
+ codeb4 codeb3 codeb2 codeb1 codeb0 switch_core

* AMPLIFIERS
xmain vdd vss inp out nullp vref out nbias pbias main_amplifier
xoffset vdd vss a b azp azn ready ph3 nbias pbias offset_amplifier
xintegrator vdd vss azp azn nullp vref ph1 nbias pbias integrator

* DRIFT SENSOR
xcompare vdd vss out in stroberet swapr release pbias decided comparator
xshift_decision vdd vlogic vss decided decision level_down

* WIRE LOADS
xwire_in in vss cparasitic c=40f ; input pin to the sample-and-hold and the comparator's swap gates
xwire_inp inp vss cparasitic c=30f
xwire_out out vss cparasitic c=60f
xwire_a a vss cparasitic c=10f
xwire_b b vss cparasitic c=10f
xwire_nullp nullp vss cparasitic c=15f
xwire_vref vref vss cparasitic c=40f
xwire_nbias nbias vss cparasitic c=40f
xwire_pbias pbias vss cparasitic c=40f
xwire_azp azp vss cparasitic c=5f
xwire_azn azn vss cparasitic c=5f
xwire_clock clock vss cparasitic c=20f
.ends ourazb
