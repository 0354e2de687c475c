.subckt main_amplifier vdd vss inp inn nullp nulln out nbias pbias
* Every current here is a pbias copy, so nbias is left unconnected.

* INPUT STAGE
xmtail tail pbias vdd vdd sg13_hv_pmos w=96u l=2u ng=12 ; 24 pbias units, 24 uA tail
xmin1 first inp tail vdd sg13_hv_pmos w=400u l=4u ng=20 ; gm1 0.18 mS at 12 uA, 1600 um2 for 1/f, bulk at vdd keeps it saturated at 0.2 V in
xmin2 diode inn tail vdd sg13_hv_pmos w=400u l=4u ng=20 ; matched to xmin1
xmld1 diode diode vss vss sg13_hv_nmos w=64u l=16u ng=8 ; mirror diode, 1000 um2 for 1/f, VGS 0.85 V
xmld2 first diode vss vss sg13_hv_nmos w=64u l=16u ng=8 ; mirror output

* NULLING PAIR
xmntail ntail pbias vdd vdd sg13_hv_pmos w=16u l=2u ; four units, 4 uA
xmnul1 first nullp ntail ntail sg13_hv_pmos w=2u l=8u ; k near 1/35, 15 mV within 0.6 V of vref
xmnul2 diode nulln ntail ntail sg13_hv_pmos w=2u l=8u ; matched to xmnul1

* OUTPUT STAGE
xmsrc out pbias vdd vdd sg13_hv_pmos w=368u l=2u ng=16 ; 92 pbias units, 92 uA
xmdrv out first vss vss sg13_hv_nmos w=80u l=1u ng=8 ; gm2 1.2 mS at 92 uA for p2 near 6 MHz
xrz first zero vss rppd w=2u l=16u ; 2.1 kOhm moves the Miller zero into the left half plane
xcc zero out cap_cmim w=100u l=100u ; Cc 15 pF

* WIRE LOADS
xw1 tail vss cparasitic c=20f
xw2 first vss cparasitic c=15f
xw3 diode vss cparasitic c=15f
xw4 ntail vss cparasitic c=5f
xw5 out vss cparasitic c=30f
xw6 zero vss cparasitic c=10f
.ends main_amplifier
