.subckt sample_hold vdd vss in inp out hold holdb ph2 ph3

* START-UP LATCH
* seen powers up low through the two MIMs and is set by the first ph2, never cleared. Until then the path a
* and dummy plates are clamped to vss, so no gate is lifted while out is still undefined. Path b waits for
* ph2 anyway. The path a gate rests near vss on its caps until the first ph3 resets it to out; a reset line
* fed from seenb as well fought the ph3 line through the two pass devices.
Xseen_set seenb ph2 vss vss sg13_hv_nmos w=2u l=0.5u ; overpowers seenb_p
Xseenb_p seenb seen vdd vdd sg13_hv_pmos w=0.5u l=2u ; weak, only holds seenb high
Xseenb_n seenb seen vss vss sg13_hv_nmos w=1u l=0.5u ; holds seenb low once set
Xseen_p seen seenb vdd vdd sg13_hv_pmos w=1u l=0.5u ; min inverter
Xseen_n seen seenb vss vss sg13_hv_nmos w=0.5u l=0.5u ; min inverter
Xseenb_up seenb vdd cap_cmim w=3.65u l=3.65u ; 20 fF, pulls seenb up with vdd
Xseen_down seen vss cap_cmim w=3.65u l=3.65u ; 20 fF, holds seen at vss during the ramp

* PATH A DRIVER
* Conducts while ph3 is low, out of hold and once seen. Each reset line is the leading off-signal passed by
* pmos while the plate is low and clamped to vss by nmos while it is high, so the reset switch opens before
* the plate rises and closes only after it has fallen.
* In the pull-up stack seenb sits at the vdd end and hold in the middle, and plate_a_m1 is emptied to vss in
* hold. With hold at the vdd end the turn-off kick of its 24u device lifted both floating middle nodes 0.1 V
* above vdd at ff_hot, and emptying them through the seenb device kicked seenb 0.15 V below vss.
Xplate_a_n1 plate_a ph3 vss vss sg13_hv_nmos w=4u l=0.5u ; pulls the 240 fF boot plate down in well under 1 ns
Xplate_a_n2 plate_a hold vss vss sg13_hv_nmos w=4u l=0.5u ; as plate_a_n1
Xplate_a_n3 plate_a seenb vss vss sg13_hv_nmos w=2u l=0.5u ; start-up only
Xplate_a_p3 plate_a_m2 seenb vdd vdd sg13_hv_pmos w=24u l=0.5u ; three-stack lifts the boot plate in about 1 ns, static once seen
Xplate_a_p2 plate_a_m1 hold plate_a_m2 vdd sg13_hv_pmos w=24u l=0.5u ; three-stack, off in hold
Xplate_a_p1 plate_a ph3 plate_a_m1 vdd sg13_hv_pmos w=24u l=0.5u ; three-stack, the switching input next to the output
Xplate_a_empty plate_a_m1 hold vss vss sg13_hv_nmos w=1u l=0.5u ; only has to hold the node against the hold edge
Xreset_a_ph3 ph3 plate_a reset_a vdd sg13_hv_pmos w=1u l=0.5u ; passes ph3 while the plate is low
Xreset_a_clamp reset_a plate_a vss vss sg13_hv_nmos w=1u l=0.5u ; holds the reset switch off while lifted
Xreset_a_sw gate_a reset_a out vss sg13_hv_nmos w=1u l=0.5u ; resets the gate in far less than a phase
Xboot_a gate_a plate_a cap_cmim w=12.6u l=12.6u ; 238 fF, sets the lift ratio with park and the gates
Xpark_a gate_a vss cap_cmim w=11.4u l=11.4u ; 195 fF, lift ratio about 0.48

* PATH B DRIVERS
* Conduct while ph2 is high and out of hold. Into hold the sw2_b plate falls with hold and the sw1_b plate
* about 6 ns later through the RC, so the large sw1_b dumps its charge on a middle node already cut off
* from CH. Both reset lines follow ph2b and are clamped while either plate is up.
* hold and hold_late gate the vdd ends of the pull-ups, where their channels stay at vdd. Next to the plate, the
* hold_late device kicked its 100 kOhm node from -0.73 to +0.60 V at every ph2 edge, and in hold plate_b2_m was
* lifted above vdd each time the ph2b device above it turned off.
Xph2b_n ph2b ph2 vss vss sg13_hv_nmos w=6u l=0.5u ; holds ph2b near vss while both plates fall into hold under its pull-ups
Xph2b_p ph2b ph2 vdd vdd sg13_hv_pmos w=6u l=0.5u ; drives the two plate gates in about 1 ns
Xhold_filter hold hold_late vss rppd w=0.5u l=190u ; 100 kOhm, with the cap about 6 ns to the nor trip
Xhold_delay_cap hold_late vss cap_cmim w=8.2u l=8.2u ; 100 fF
Xplate_b2_n1 plate_b2 ph2b vss vss sg13_hv_nmos w=3u l=0.5u ; 60 fF plate down in about 0.3 ns
Xplate_b2_n2 plate_b2 hold vss vss sg13_hv_nmos w=9u l=0.5u ; opens sw2_b first into hold, the sampling edge, 60 fF plate and plate_b2_m in 0.2 ns
Xplate_b2_p2 plate_b2_m hold vdd vdd sg13_hv_pmos w=12u l=0.5u ; two-stack, 60 fF plate up in under 1 ns
Xplate_b2_p1 plate_b2 ph2b plate_b2_m vdd sg13_hv_pmos w=12u l=0.5u ; two-stack, the switching input next to the output
Xplate_b1_n1 plate_b1 ph2b vss vss sg13_hv_nmos w=4u l=0.5u ; 240 fF plate down in under 1 ns
Xplate_b1_n2 plate_b1 hold_late vss vss sg13_hv_nmos w=4u l=0.5u ; opens sw1_b after sw2_b
Xplate_b1_p2 plate_b1_m hold_late vdd vdd sg13_hv_pmos w=20u l=0.5u ; two-stack, 240 fF plate up in about 1 ns
Xplate_b1_p1 plate_b1 ph2b plate_b1_m vdd sg13_hv_pmos w=20u l=0.5u ; two-stack, the switching input next to the output
Xreset_b_p1 ph2b plate_b1 reset_b_m vdd sg13_hv_pmos w=1u l=0.5u ; passes ph2b while both plates are low
Xreset_b_p2 reset_b_m plate_b2 reset_b vdd sg13_hv_pmos w=1u l=0.5u ; passes ph2b while both plates are low
Xreset_b_c1 reset_b plate_b1 vss vss sg13_hv_nmos w=1u l=0.5u ; holds both reset switches off while lifted
Xreset_b_c2 reset_b plate_b2 vss vss sg13_hv_nmos w=1u l=0.5u ; holds both reset switches off while lifted
Xreset_b1_sw gate_b1 reset_b out vss sg13_hv_nmos w=1u l=0.5u ; resets the gate in far less than a phase
Xreset_b2_sw gate_b2 reset_b out vss sg13_hv_nmos w=1u l=0.5u ; resets the gate in far less than a phase
Xboot_b1 gate_b1 plate_b1 cap_cmim w=12.6u l=12.6u ; as path a
Xpark_b1 gate_b1 vss cap_cmim w=11.4u l=11.4u ; as path a
Xboot_b2 gate_b2 plate_b2 cap_cmim w=6.3u l=6.3u ; 60 fF for the small sw2_b
Xpark_b2 gate_b2 vss cap_cmim w=5.5u l=5.5u ; 45 fF, lift ratio about 0.5

* DUMMY DRIVER
* Lifted in hold once seen. The plate follows holdb through a 3 ns RC, so the dummy only forms its channel
* after sw2_b is off and takes all of its charge from CH; retime's holdb leads hold by an inverter.
Xholdb_filter holdb holdb_late vss rppd w=0.5u l=95u ; 50 kOhm, with the cap about 3 ns to the nor trip
Xholdb_delay_cap holdb_late vss cap_cmim w=5.2u l=5.2u ; 40 fF
Xplate_d_n1 plate_d holdb_late vss vss sg13_hv_nmos w=3u l=0.5u ; 60 fF plate down in about 0.3 ns
Xplate_d_n2 plate_d seenb vss vss sg13_hv_nmos w=1u l=0.5u ; start-up only
Xplate_d_p2 plate_d_m seenb vdd vdd sg13_hv_pmos w=12u l=0.5u ; two-stack, 60 fF plate up in under 1 ns
Xplate_d_p1 plate_d holdb_late plate_d_m vdd sg13_hv_pmos w=12u l=0.5u ; two-stack, 60 fF plate up in under 1 ns
Xreset_d_hold holdb plate_d reset_d vdd sg13_hv_pmos w=1u l=0.5u ; passes holdb while the plate is low
Xreset_d_clamp reset_d plate_d vss vss sg13_hv_nmos w=1u l=0.5u ; holds the reset switch off while lifted
Xreset_d_sw gate_d reset_d out vss sg13_hv_nmos w=1u l=0.5u ; resets the gate in far less than a phase
Xboot_d gate_d plate_d cap_cmim w=6.3u l=6.3u ; 60 fF
Xpark_d gate_d vss cap_cmim w=5.5u l=5.5u ; 45 fF, lift ratio about 0.52

* T-SWITCH PATH A
Xsw1_a in gate_a mid vss sg13_hv_nmos w=30u ng=6 l=0.5u ; about 0.2 kOhm at ss_cold, its charge lands on the driven mid node
Xsw2_a mid gate_a inp vss sg13_hv_nmos w=6u l=0.5u ; about 1 kOhm at ss_cold, kept small since its charge reaches CH

* T-SWITCH PATH B
Xsw1_b in gate_b1 mid vss sg13_hv_nmos w=30u ng=6 l=0.5u ; same as path a
Xsw2_b mid gate_b2 inp vss sg13_hv_nmos w=6u l=0.5u ; same as path a, the only switch that opens into hold

* SW2 DUMMY
* Half of sw2_b with both ends on inp takes back the half of its channel charge that a fast edge leaves on CH.
* In hold the sw2_b gate floats about 85 mV below out until ph2 ends and is then reset, which adds 0.1 mV
* on CH through its overlap; the dummy is sized to take that step out as well.
Xdummy inp gate_d inp vss sg13_hv_nmos w=3.15u l=0.5u ; about half of sw2_b, nulls pedestal plus the later reset step at tt

* HOLD DRIVE OF THE MIDDLE NODE
* Gated by the dummy's plate, a full vdd swing: it closes 3 ns before sw1_b opens, which only ties in to out
* briefly. On the dummy's boosted gate, reset to out, it conducted whenever mid fell a threshold below out
* and slowed a 1.3 V falling step from 20 to 110 ns.
Xsw3 mid plate_d out vss sg13_hv_nmos w=2u l=0.5u ; only keeps mid at out, 1.5 V of gate drive at the top of the range

* HOLD CAPACITOR
Xhold_cap inp vss cap_cmim w=36.5u l=36.5u ; CH 2.0 pF

* WIRE LOADS
Xwire_mid mid vss cparasitic c=10f
Xwire_inp inp vss cparasitic c=15f
Xwire_in in vss cparasitic c=10f
Xwire_gate_a gate_a vss cparasitic c=5f
Xwire_gate_b1 gate_b1 vss cparasitic c=5f
Xwire_gate_b2 gate_b2 vss cparasitic c=3f
Xwire_gate_d gate_d vss cparasitic c=5f
Xwire_plate_a plate_a vss cparasitic c=5f
Xwire_plate_b1 plate_b1 vss cparasitic c=5f
Xwire_plate_b2 plate_b2 vss cparasitic c=3f
Xwire_plate_d plate_d vss cparasitic c=3f
Xwire_reset_a reset_a vss cparasitic c=2f
Xwire_reset_b reset_b vss cparasitic c=3f
Xwire_reset_d reset_d vss cparasitic c=2f
Xwire_seenb seenb vss cparasitic c=3f
Xwire_ph2b ph2b vss cparasitic c=5f
.ends sample_hold
