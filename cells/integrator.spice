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
xcint out minus cap_cmim w=32.5u l=32.5u ; Cint 1.6 pF, G 0.89 a period at tt in the whole buffer
xcref plus vref cap_cmim w=32.5u l=32.5u ; matches Cint, the plus side integrates outp

* COMMON-MODE SENSE
* The sense gates follow plus and minus in ph1 and sit at vref otherwise. The offset amplifier stores its
* sinks in ph3 against the loop's current at zero error, so only the error in ph1 moves the common mode
* and the loop's own standing current and mismatch are stored away with the sinks.
xinvp ph1b ph1 vdd vdd sg13_hv_pmos w=1u l=0.5u
xinvn ph1b ph1 vss vss sg13_hv_nmos w=0.5u l=0.5u
xsensep plus ph1 sensep vss sg13_hv_nmos w=0.5u l=0.5u ; minimum charge
xsensen minus ph1 sensen vss sg13_hv_nmos w=0.5u l=0.5u
xrestp vref ph1b sensep vss sg13_hv_nmos w=0.5u l=0.5u
xrestn vref ph1b sensen vss sg13_hv_nmos w=0.5u l=0.5u

* COMMON-MODE AMPLIFIER
xmcmtail cmtail pbias vdd vdd sg13_hv_pmos w=4u l=2u ; one pbias unit, 1 uA
xmsensep cmdump sensep cmtail vdd sg13_hv_pmos w=4u l=1u ; PMOS pair keeps headroom at vref 0.98 V
xmsensen cmdump sensen cmtail vdd sg13_hv_pmos w=4u l=1u ; plus and minus sensed alike
xmrefp cmcontrol vref cmtail vdd sg13_hv_pmos w=4u l=1u
xmrefn cmcontrol vref cmtail vdd sg13_hv_pmos w=4u l=1u
xmdump cmdump cmdump vss vss sg13_hv_nmos w=2u l=4u ; matches xmcontrol
xmcontrol cmcontrol cmcontrol vss vss sg13_hv_nmos w=2u l=4u

* COMMON-MODE SINKS
* Both sinks sit beside the offset amplifier's stored sinks, 1:57 from xmcontrol, so about 8 nA each
* and about 0.07 uS per side. The loop acts only in ph1, so on 1.6 pF it removes most of a common-mode
* error each period.
xmsinkp inp cmcontrol vss vss sg13_hv_nmos w=0.5u l=57u ; 1:57
xmsinkn inn cmcontrol vss vss sg13_hv_nmos w=0.5u l=57u

* WIRE LOADS
xw1 plus vss cparasitic c=10f
xw2 minus vss cparasitic c=10f
xw3 out vss cparasitic c=10f
xw4 sensep vss cparasitic c=3f
xw5 sensen vss cparasitic c=3f
xw6 cmtail vss cparasitic c=5f
xw7 cmdump vss cparasitic c=3f
xw8 cmcontrol vss cparasitic c=5f
xw9 ph1b vss cparasitic c=3f
.ends integrator
