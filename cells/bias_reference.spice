.subckt bias_reference vdd vss nbias pbias vref ready

* CONSTANT-GM CORE
xmp1 nbias pbias vdd vdd sg13_hv_pmos w=16u l=2u ; four pbias units at 4 uA
xmp2 pbias pbias vdd vdd sg13_hv_pmos w=16u l=2u ; pbias diode, four units at 4 uA
xmn1 nbias nbias vss vss sg13_hv_nmos w=8u l=2u ; nbias diode, four units at 4 uA
xmn2 pbias nbias degen vss sg13_hv_nmos w=32u l=2u ; K = 4 against xmn1
xrcore degen vss vss rppd w=0.5u l=40u ; 21 kOhm sets 4 uA from the K = 4 gate step

* START-UP
xmsp kick vss vdd vdd sg13_hv_pmos w=0.5u l=80u ; weak pull-up, well under 1 uA
xmsn kick nbias vss vss sg13_hv_nmos w=4u l=2u ; sinks 2 uA once the core runs
xmsk pbias kick vss vss sg13_hv_nmos w=1u l=1u ; pulls pbias low while the core is off

* VREF
xmpv vtap pbias vdd vdd sg13_hv_pmos w=16u l=2u ; four units, 4 uA into the tap
xrv vtap vss vss rppd w=0.5u l=553u ; 14 times the core resistor, 1.10 V at tt
xcv vtap vss cap_cmim w=100u l=100u ; 15 pF, 4.4 us with xrv: OUT slewing kicks pbias and the tap current
xmbt btail nbias vss vss sg13_hv_nmos w=4u l=2u ; 2 uA buffer tail
xmba bmir vtap btail vss sg13_hv_nmos w=4u l=2u ; buffer pair
xmbb vref vref btail vss sg13_hv_nmos w=4u l=2u ; buffer pair, unity feedback
xmbc bmir bmir vdd vdd sg13_hv_pmos w=4u l=4u ; mirror diode
xmbd vref bmir vdd vdd sg13_hv_pmos w=4u l=4u ; mirror output
xcvr vref vss cap_cmim w=40u l=40u ; 2.4 pF holds vref against switch kicks

* READY
xmd1 chain1 chain1 vdd vdd sg13_hv_pmos w=2u l=2u ; first diode of the supply sense
xmd2 chain2 chain2 chain1 chain1 sg13_hv_pmos w=2u l=2u ; second diode
xmds chain2 nbias vss vss sg13_hv_nmos w=1u l=2u ; 0.5 uA through the diodes
xmlo lowsupply chain2 vss vss sg13_hv_nmos w=2u l=2u ; on once vdd clears two VSG plus a VT
xmlp lowsupply pbias vdd vdd sg13_hv_pmos w=4u l=8u ; 0.25 uA pull-up
xmdc delay pbias vdd vdd sg13_hv_pmos w=0.5u l=8u ; 30 nA charges the delay
xmdr delay lowsupply vss vss sg13_hv_nmos w=1u l=1u ; holds the delay empty at low supply
xcd delay vss cap_cmim w=26u l=26u ; 1 pF, about 45 us at tt, well past vref's settling
xmi1n readyb delay vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter
xmi1p readyb delay vdd vdd sg13_hv_pmos w=2u l=0.5u ; logic inverter
xmi2n ready readyb vss vss sg13_hv_nmos w=1u l=0.5u ; output inverter
xmi2p ready readyb vdd vdd sg13_hv_pmos w=2u l=0.5u ; output inverter

* WIRE LOADS
xw1 nbias vss cparasitic c=20f
xw2 pbias vss cparasitic c=20f
xw3 degen vss cparasitic c=5f
xw4 vref vss cparasitic c=20f
xw5 vtap vss cparasitic c=5f
xw6 kick vss cparasitic c=2f
xw7 delay vss cparasitic c=3f
xw8 ready vss cparasitic c=10f
.ends bias_reference
