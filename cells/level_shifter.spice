.subckt level_shifter vdd vlogic vss a y yb

* INPUT INVERTER AT VLOGIC
Xinput_n ab a vss vss sg13_hv_nmos w=1u l=0.5u ; min hv length, fast at 1.14 V
Xinput_p ab a vlogic vlogic sg13_hv_pmos w=2u l=0.5u ; twice n width for mobility

* CROSS-COUPLED CORE
* y and yb are the core nodes themselves; the loads are a few gates, and the clock generator squares clk.
Xpull_y yb a vss vss sg13_hv_nmos w=6u ng=2 l=0.5u ; overpowers the latch pmos with only 1.14 V of gate drive at ss_cold
Xpull_yb y ab vss vss sg13_hv_nmos w=6u ng=2 l=0.5u ; mirror of pull_y
Xlatch_y y yb vdd vdd sg13_hv_pmos w=1u l=2u ; rises 30 fF in under 20 ns, still weak against the pull-down
Xlatch_yb yb y vdd vdd sg13_hv_pmos w=1u l=2u ; mirror of latch_y

* POWER-UP STATE
* Below about 0.55 V of vlogic neither pull-down conducts, and the latch pmos gates couple to vdd, so y
* rose with vdd whatever a was. With a low y then flipped late in the 1 ms ramp (HOLD, STROBE and SWAP seen
* high through most of power-up). The two capacitors divide vdd so that y starts low and yb high, the
* state of a low input, at any ramp rate; a high input flips it once vlogic passes a threshold.
Xpreset_y y vss cap_cmim w=3.6u l=3.6u ; 20 fF, about the node's own load, holds y low as vdd rises
Xpreset_yb yb vdd cap_cmim w=3.6u l=3.6u ; 20 fF, lifts yb with vdd; the pair slows the rise of y from 3.0 to 4.1 ns at tt

* WIRE LOADS
Xwire_ab ab vss cparasitic c=3f
Xwire_y y vss cparasitic c=5f
Xwire_yb yb vss cparasitic c=5f
.ends level_shifter
