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

* WIRE LOADS
Xwire_ab ab vss cparasitic c=3f
Xwire_y y vss cparasitic c=5f
Xwire_yb yb vss cparasitic c=5f
.ends level_shifter
