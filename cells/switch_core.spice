.subckt switch_core vdd vss inp out a b ph1 ph1b ph2 ph2b ph3 ph3b code4 code3 code2 code1 code0 codeb4 codeb3 codeb2 codeb1 codeb0
* The complementary phase inputs are left unused. Each driver derives its reset
* gate from its own clock line, so reset and boost can never overlap.
* The core is drawn, so its wire loads come from the extracted layout and are
* not estimated here.

* INPUT SWITCHES
xs1 inp gate1 a vss sg13_hv_nmos w=1u l=0.5u ; 5.4 kOhm at VGS 1.5 V with 1.5 V body bias, 2 fC channel
xs2 out gate2 b vss sg13_hv_nmos w=1u l=0.5u ; matches s1
xs3 a gate3 b vss sg13_hv_nmos w=1u l=0.5u ; same as s1, a and b settle in 1 ns

* DUMMY SWITCHES
xdummy1 a gate_dummy1 a vss sg13_hv_nmos w=0.5u l=0.5u ; half of s1, 1.26 fF dQ/dVg when on
xdummy2 b gate_dummy2 b vss sg13_hv_nmos w=0.5u l=0.5u ; half of s2

* PH1 CLOCK LINE
xph1_buffer1 ph1 ph1_inverted vdd vss switch_core_inverter wn=1u wp=2.5u ; light load on the phase input
xph1_buffer2 ph1_inverted ph1_local vdd vss switch_core_inverter wn=2u wp=5u ; fan-out 2
xph1_buffer3 ph1_local clock1_inverted vdd vss switch_core_inverter wn=3u wp=7.5u ; fan-out 3 into the output stage and ten bit gates
xph1_buffer4 clock1_inverted clock1 vdd vss switch_core_inverter wn=8u wp=20u ; 0.4 ns gate edge at tt, kept slow enough to limit rail bounce

* PH1 DRIVERS
xdriver1 clock1 ph1_local out gate1 vdd vss switch_core_boost side_boost=11.5u side_ground=11.35u ; r 0.50
xdriver2 clock1 ph1_local out gate2 vdd vss switch_core_boost side_boost=11.5u side_ground=11.35u ; r 0.50

* PH1 DAC DUMMY LOAD
* Copies the ten bit gates of the ph2 line, five of them enabled into 31
* units to vss, so the ph1 line carries the same DAC load as the ph2 line.
xload_gate4 clock1_inverted vss load4 vdd vss switch_core_nor wn=4u wp=10u ; as the bit gates
xload_gate3 clock1_inverted vss load3 vdd vss switch_core_nor wn=2u wp=5u
xload_gate2 clock1_inverted vss load2 vdd vss switch_core_nor wn=1u wp=5u
xload_gate1 clock1_inverted vss load1 vdd vss switch_core_nor wn=1u wp=5u
xload_gate0 clock1_inverted vss load0 vdd vss switch_core_nor wn=1u wp=5u
xload_idle4 clock1_inverted vdd load_idle4 vdd vss switch_core_nor wn=4u wp=10u ; input load of the idle bit gates
xload_idle3 clock1_inverted vdd load_idle3 vdd vss switch_core_nor wn=2u wp=5u
xload_idle2 clock1_inverted vdd load_idle2 vdd vss switch_core_nor wn=1u wp=5u
xload_idle1 clock1_inverted vdd load_idle1 vdd vss switch_core_nor wn=1u wp=5u
xload_idle0 clock1_inverted vdd load_idle0 vdd vss switch_core_nor wn=1u wp=5u
xload_cap4 load4 vss cap_cmim w=19.2u l=1.2u ; 16 units
xload_cap3 load3 vss cap_cmim w=9.6u l=1.2u ; 8 units
xload_cap2 load2 vss cap_cmim w=4.8u l=1.2u ; 4 units
xload_cap1 load1 vss cap_cmim w=2.4u l=1.2u ; 2 units
xload_cap0 load0 vss cap_cmim w=1.2u l=1.2u ; 1 unit

* PH2 CLOCK LINE
xph2_buffer1 ph2 ph2_inverted vdd vss switch_core_inverter wn=1u wp=2.5u ; as ph1
xph2_buffer2 ph2_inverted ph2_local vdd vss switch_core_inverter wn=2u wp=5u ; as ph1
xph2_buffer3 ph2_local clock2_inverted vdd vss switch_core_inverter wn=3u wp=7.5u ; as ph1
xph2_buffer4 clock2_inverted clock2 vdd vss switch_core_inverter wn=8u wp=20u ; as ph1, equal delay keeps ph3 nested

* DUMMY DRIVERS
* Boost and ground capacitors are set so that r is 0.50 at mid code with the
* 31 DAC units added, and one unit moves the dummy gate by vdd/634. They are
* about twice what the schematic alone needs because the drawn core couples
* each dummy gate to its switch node by 1 fF, which nearly doubles the charge
* a unit moves.
xdriver_dummy1 clock2 ph2_local out gate_dummy1 vdd vss switch_core_boost side_boost=21.68u side_ground=21.61u ; CB 709 fF, CP 704 fF
xdriver_dummy2 clock2 ph2_local out gate_dummy2 vdd vss switch_core_boost side_boost=21.68u side_ground=21.61u ; as dummy1

* DUMMY1 TRIM DAC
* Bit k lifts its plate with clock2 when code k is set and holds it at vss
* otherwise, so no plate floats.
xbit1_gate4 clock2_inverted codeb4 plate1_4 vdd vss switch_core_nor wn=4u wp=10u ; holds the 38 fF plate within 0.1 V of vss against the gate edge
xbit1_gate3 clock2_inverted codeb3 plate1_3 vdd vss switch_core_nor wn=2u wp=5u ; half of bit 4
xbit1_gate2 clock2_inverted codeb2 plate1_2 vdd vss switch_core_nor wn=1u wp=5u ; smallest useful gate for 9 fF and below
xbit1_gate1 clock2_inverted codeb1 plate1_1 vdd vss switch_core_nor wn=1u wp=5u
xbit1_gate0 clock2_inverted codeb0 plate1_0 vdd vss switch_core_nor wn=1u wp=5u
xunit1_4a gate_dummy1 plate1_4 cap_cmim w=1.2u l=1.2u ; unit 2.35 fF, 5.2 mV and 6.5 aC of dummy charge
xunit1_4b gate_dummy1 plate1_4 cap_cmim w=1.2u l=1.2u
xunit1_4c gate_dummy1 plate1_4 cap_cmim w=1.2u l=1.2u
xunit1_4d gate_dummy1 plate1_4 cap_cmim w=1.2u l=1.2u
xunit1_4e gate_dummy1 plate1_4 cap_cmim w=1.2u l=1.2u
xunit1_4f gate_dummy1 plate1_4 cap_cmim w=1.2u l=1.2u
xunit1_4g gate_dummy1 plate1_4 cap_cmim w=1.2u l=1.2u
xunit1_4h gate_dummy1 plate1_4 cap_cmim w=1.2u l=1.2u
xunit1_4i gate_dummy1 plate1_4 cap_cmim w=1.2u l=1.2u
xunit1_4j gate_dummy1 plate1_4 cap_cmim w=1.2u l=1.2u
xunit1_4k gate_dummy1 plate1_4 cap_cmim w=1.2u l=1.2u
xunit1_4l gate_dummy1 plate1_4 cap_cmim w=1.2u l=1.2u
xunit1_4m gate_dummy1 plate1_4 cap_cmim w=1.2u l=1.2u
xunit1_4n gate_dummy1 plate1_4 cap_cmim w=1.2u l=1.2u
xunit1_4o gate_dummy1 plate1_4 cap_cmim w=1.2u l=1.2u
xunit1_4p gate_dummy1 plate1_4 cap_cmim w=1.2u l=1.2u
xunit1_3a gate_dummy1 plate1_3 cap_cmim w=1.2u l=1.2u
xunit1_3b gate_dummy1 plate1_3 cap_cmim w=1.2u l=1.2u
xunit1_3c gate_dummy1 plate1_3 cap_cmim w=1.2u l=1.2u
xunit1_3d gate_dummy1 plate1_3 cap_cmim w=1.2u l=1.2u
xunit1_3e gate_dummy1 plate1_3 cap_cmim w=1.2u l=1.2u
xunit1_3f gate_dummy1 plate1_3 cap_cmim w=1.2u l=1.2u
xunit1_3g gate_dummy1 plate1_3 cap_cmim w=1.2u l=1.2u
xunit1_3h gate_dummy1 plate1_3 cap_cmim w=1.2u l=1.2u
xunit1_2a gate_dummy1 plate1_2 cap_cmim w=1.2u l=1.2u
xunit1_2b gate_dummy1 plate1_2 cap_cmim w=1.2u l=1.2u
xunit1_2c gate_dummy1 plate1_2 cap_cmim w=1.2u l=1.2u
xunit1_2d gate_dummy1 plate1_2 cap_cmim w=1.2u l=1.2u
xunit1_1a gate_dummy1 plate1_1 cap_cmim w=1.2u l=1.2u
xunit1_1b gate_dummy1 plate1_1 cap_cmim w=1.2u l=1.2u
xunit1_0a gate_dummy1 plate1_0 cap_cmim w=1.2u l=1.2u

* DUMMY2 TRIM DAC
* Takes the complement code, so the sum of lifted units on clock2 stays 31.
xbit2_gate4 clock2_inverted code4 plate2_4 vdd vss switch_core_nor wn=4u wp=10u ; as dummy1
xbit2_gate3 clock2_inverted code3 plate2_3 vdd vss switch_core_nor wn=2u wp=5u
xbit2_gate2 clock2_inverted code2 plate2_2 vdd vss switch_core_nor wn=1u wp=5u
xbit2_gate1 clock2_inverted code1 plate2_1 vdd vss switch_core_nor wn=1u wp=5u
xbit2_gate0 clock2_inverted code0 plate2_0 vdd vss switch_core_nor wn=1u wp=5u
xunit2_4a gate_dummy2 plate2_4 cap_cmim w=1.2u l=1.2u ; as dummy1
xunit2_4b gate_dummy2 plate2_4 cap_cmim w=1.2u l=1.2u
xunit2_4c gate_dummy2 plate2_4 cap_cmim w=1.2u l=1.2u
xunit2_4d gate_dummy2 plate2_4 cap_cmim w=1.2u l=1.2u
xunit2_4e gate_dummy2 plate2_4 cap_cmim w=1.2u l=1.2u
xunit2_4f gate_dummy2 plate2_4 cap_cmim w=1.2u l=1.2u
xunit2_4g gate_dummy2 plate2_4 cap_cmim w=1.2u l=1.2u
xunit2_4h gate_dummy2 plate2_4 cap_cmim w=1.2u l=1.2u
xunit2_4i gate_dummy2 plate2_4 cap_cmim w=1.2u l=1.2u
xunit2_4j gate_dummy2 plate2_4 cap_cmim w=1.2u l=1.2u
xunit2_4k gate_dummy2 plate2_4 cap_cmim w=1.2u l=1.2u
xunit2_4l gate_dummy2 plate2_4 cap_cmim w=1.2u l=1.2u
xunit2_4m gate_dummy2 plate2_4 cap_cmim w=1.2u l=1.2u
xunit2_4n gate_dummy2 plate2_4 cap_cmim w=1.2u l=1.2u
xunit2_4o gate_dummy2 plate2_4 cap_cmim w=1.2u l=1.2u
xunit2_4p gate_dummy2 plate2_4 cap_cmim w=1.2u l=1.2u
xunit2_3a gate_dummy2 plate2_3 cap_cmim w=1.2u l=1.2u
xunit2_3b gate_dummy2 plate2_3 cap_cmim w=1.2u l=1.2u
xunit2_3c gate_dummy2 plate2_3 cap_cmim w=1.2u l=1.2u
xunit2_3d gate_dummy2 plate2_3 cap_cmim w=1.2u l=1.2u
xunit2_3e gate_dummy2 plate2_3 cap_cmim w=1.2u l=1.2u
xunit2_3f gate_dummy2 plate2_3 cap_cmim w=1.2u l=1.2u
xunit2_3g gate_dummy2 plate2_3 cap_cmim w=1.2u l=1.2u
xunit2_3h gate_dummy2 plate2_3 cap_cmim w=1.2u l=1.2u
xunit2_2a gate_dummy2 plate2_2 cap_cmim w=1.2u l=1.2u
xunit2_2b gate_dummy2 plate2_2 cap_cmim w=1.2u l=1.2u
xunit2_2c gate_dummy2 plate2_2 cap_cmim w=1.2u l=1.2u
xunit2_2d gate_dummy2 plate2_2 cap_cmim w=1.2u l=1.2u
xunit2_1a gate_dummy2 plate2_1 cap_cmim w=1.2u l=1.2u
xunit2_1b gate_dummy2 plate2_1 cap_cmim w=1.2u l=1.2u
xunit2_0a gate_dummy2 plate2_0 cap_cmim w=1.2u l=1.2u

* PH3 CLOCK LINE
xph3_buffer1 ph3 ph3_inverted vdd vss switch_core_inverter wn=1u wp=2.5u ; as ph1
xph3_buffer2 ph3_inverted ph3_local vdd vss switch_core_inverter wn=2u wp=5u ; as ph1
xph3_buffer3 ph3_local clock3_inverted vdd vss switch_core_inverter wn=3u wp=7.5u ; as ph1
xph3_buffer4 clock3_inverted clock3 vdd vss switch_core_inverter wn=8u wp=20u ; as ph1, same delay as the dummy line

* PH3 DRIVER
xdriver3 clock3 ph3_local out gate3 vdd vss switch_core_boost side_boost=11.5u side_ground=11.35u ; as s1
.ends switch_core

.subckt switch_core_boost clock enable out gate vdd vss side_boost=11.5u side_ground=11.35u
* The gate rests at out while the phase is low and is lifted by r*vdd through
* the boost capacitor. The reset gate opens only when both the phase and the
* clock line are low, so the lifted charge is never shorted to out.
xboost gate clock cap_cmim w={side_boost} l={side_boost} ; set by the caller
xground gate vss cap_cmim w={side_ground} l={side_ground} ; set by the caller
xreset_gate enable clock reset vdd vss switch_core_nor wn=2u wp=5u ; break before make, holds reset low against the gate kick
xreset gate reset out vss sg13_hv_nmos w=0.5u l=0.5u ; resets in ns, adds 0.5 fF to the gate node
.ends switch_core_boost

.subckt switch_core_inverter in out vdd vss wn=1u wp=2.5u
xn out in vss vss sg13_hv_nmos w={wn} l=0.5u ; set by the caller
xp out in vdd vdd sg13_hv_pmos w={wp} l=0.5u ; set by the caller
.ends switch_core_inverter

.subckt switch_core_nor in1 in2 out vdd vss wn=1u wp=5u
xn1 out in1 vss vss sg13_hv_nmos w={wn} l=0.5u ; set by the caller
xn2 out in2 vss vss sg13_hv_nmos w={wn} l=0.5u ; set by the caller
xp1 middle in1 vdd vdd sg13_hv_pmos w={wp} l=0.5u ; set by the caller
xp2 out in2 middle vdd sg13_hv_pmos w={wp} l=0.5u ; set by the caller
* With in2 high the stack node floated, and the turn-off kick of xp1 lifted it
* 0.23 V above vdd at ff_hot. It is emptied to vss whenever in1 holds xp1 off.
xempty middle in1 vss vss sg13_hv_nmos w=0.5u l=0.5u ; no path from vdd, xp1 is off whenever it conducts
.ends switch_core_nor
