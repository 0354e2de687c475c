.subckt level_down vdd vlogic vss a y

* FIRST INVERTER AT VLOGIC
* The pmos gate sees up to 2.3 V above its source when a is high; the hv oxide takes it and the pmos is simply off.
Xfirst_n ab a vss vss sg13_hv_nmos w=1u l=0.5u ; full vdd gate drive, min hv length
Xfirst_p ab a vlogic vlogic sg13_hv_pmos w=2u l=0.5u ; on only when a is low

* OUTPUT INVERTER AT VLOGIC
Xout_n y ab vss vss sg13_hv_nmos w=1u l=0.5u ; drives a few standard-cell inputs
Xout_p y ab vlogic vlogic sg13_hv_pmos w=3u l=0.5u ; wider for rise at 1.14 V

* WIRE LOADS
Xwire_ab ab vss cparasitic c=3f
Xwire_y y vss cparasitic c=5f
.ends level_down
