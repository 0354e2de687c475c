.subckt offset_amplifier vdd vss a b outp outn ready ph3 nbias pbias
* The integrator's own ph1 switches connect outp and outn, and nbias is left unconnected here.

* INPUT PAIR
xmtail tail pbias vdd vdd sg13_hv_pmos w=64u l=2u ng=8 ; 16 pbias units, 16 uA
xmina drna a tail vdd sg13_hv_pmos w=60u l=0.5u ng=6 ; gm 0.15 mS at 8 uA, short for a 0.1 pF gate, bulk at vdd for 0.2 V in
xminb drnb b tail vdd sg13_hv_pmos w=60u l=0.5u ng=6 ; matched to xmina
xmlda drna drna vss vss sg13_hv_nmos w=8u l=2u ; load diode, VGS 0.8 V keeps the pair saturated at 0.2 V in
xmldb drnb drnb vss vss sg13_hv_nmos w=8u l=2u ; matched to xmlda

* FOLD TO PMOS
xmcpa folda drna vss vss sg13_hv_nmos w=8u l=2u ; 1:1 copy of the a side
xmcpb foldb drnb vss vss sg13_hv_nmos w=8u l=2u ; 1:1 copy of the b side
xmpda folda folda vdd vdd sg13_hv_pmos w=2u l=4u ; high-VSG diode, low gm for the scaled copy
xmpdb foldb foldb vdd vdd sg13_hv_pmos w=2u l=4u ; matched to xmpda

* SCALED OUTPUTS
* The outputs are a pair on its own 45 nA tail rather than plain 1:40 copies, so a slewing OUT in ph1 gives
* the integrator at most about 23 nA a side (11 mV of input) instead of 0.16 uA. Errors of a few mV still
* see the full 4 uS.
xmlimit limit pbias vdd vdd sg13_hv_pmos w=0.5u l=6u ; 45 nA tail sets the clamp
xmoutn outn folda limit vdd sg13_hv_pmos w=3u l=10u ; moderate inversion at 23 nA, same gm as the 1:40 copies
xmoutp outp foldb limit vdd sg13_hv_pmos w=3u l=10u ; matched to xmoutn
xmrestn outn pbias vdd vdd sg13_hv_pmos w=4.4u l=10u ; 0.19 uA restores the standing 0.2 uA for the stored sinks
xmrestp outp pbias vdd vdd sg13_hv_pmos w=4.4u l=10u ; matched to xmrestn

* OUTPUT OFFSET STORAGE
xmstn outn gaten vss vss sg13_hv_nmos w=0.5u l=20u ; stored sink, VGS near 1.05 V at 0.2 uA
xmstp outp gatep vss vss sg13_hv_nmos w=0.5u l=20u ; stored sink, VGS near 1.05 V at 0.2 uA
xswn outn ph3 gaten vss sg13_hv_nmos w=0.5u l=0.5u ; storage switch, minimum charge
xswp outp ph3 gatep vss sg13_hv_nmos w=0.5u l=0.5u ; storage switch, minimum charge
xcsn gaten vss cap_cmim w=58u l=58u ; 5 pF, 5 us with the sink's 1 uS
xcsp gatep vss cap_cmim w=58u l=58u ; 5 pF, 5 us with the sink's 1 uS

* POWER-UP PRESET
* Until ready rises no ph3 has stored the sinks, and a first ph3 from 0 V left their gates about 0.1 V
* short, so the first ph1 dumped the restore current into the integrator's common mode. While ready is
* low each sink is diode-connected: it reaches its stored level in a few us of the 35 us or more of reset.
xrinvn readyb ready vss vss sg13_hv_nmos w=0.5u l=0.5u ; inverter for two minimum gates
xrinvp readyb ready vdd vdd sg13_hv_pmos w=1u l=0.5u ; inverter for two minimum gates
xpresetn outn readyb gaten vss sg13_hv_nmos w=0.5u l=2u ; long: leaks less than the storage switch, 0.5 us on 5 pF
xpresetp outp readyb gatep vss sg13_hv_nmos w=0.5u l=2u ; matched to xpresetn

* WIRE LOADS
xw1 tail vss cparasitic c=10f
xw2 drna vss cparasitic c=5f
xw3 drnb vss cparasitic c=5f
xw4 folda vss cparasitic c=5f
xw5 foldb vss cparasitic c=5f
xw6 outp vss cparasitic c=5f
xw7 outn vss cparasitic c=5f
xw12 limit vss cparasitic c=5f
xw8 gatep vss cparasitic c=3f
xw9 gaten vss cparasitic c=3f
xw10 a vss cparasitic c=3f
xw11 b vss cparasitic c=3f
xw13 readyb vss cparasitic c=3f
.ends offset_amplifier
