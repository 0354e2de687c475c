.subckt integrator_amplifier vdd vss plus minus out nbias pbias
xmtail tail nbias vss vss sg13_hv_nmos w=8u l=2u ; four nbias units, 4 uA
xmplus mirror plus tail vss sg13_hv_nmos w=8u l=2u ; pair, inputs near vref
xmminus out minus tail vss sg13_hv_nmos w=8u l=2u ; matched to xmplus
xmdiode mirror mirror vdd vdd sg13_hv_pmos w=4u l=4u ; mirror diode
xmload out mirror vdd vdd sg13_hv_pmos w=4u l=4u ; mirror output
xw1 tail vss cparasitic c=5f
xw2 mirror vss cparasitic c=5f
.ends integrator_amplifier

.subckt integrator vdd vss inp inn out vref ph1 nbias pbias

* INPUT SWITCHES
xswp inp ph1 plus vss sg13_hv_nmos w=1u l=0.5u ; on in ph1, matched pair so the kicks cancel
xswn inn ph1 minus vss sg13_hv_nmos w=1u l=0.5u ; on in ph1

* INTEGRATOR
xamp vdd vss plus minus out nbias pbias integrator_amplifier
xcint out minus cap_cmim w=90u l=90u ; Cint 12 pF, G = 0.25 with the offset amplifier's 4 uS
xcref plus vref cap_cmim w=90u l=90u ; matches Cint, the plus side integrates outp

* WIRE LOADS
xw1 plus vss cparasitic c=10f
xw2 minus vss cparasitic c=10f
xw3 out vss cparasitic c=10f
.ends integrator
