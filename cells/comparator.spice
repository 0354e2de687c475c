.subckt comparator vdd vss inp inn strobe swap release pbias q

* CONTROL INVERTERS
Xswap_n swapb swap vss vss sg13_hv_nmos w=1u l=0.5u ; min hv length
Xswap_p swapb swap vdd vdd sg13_hv_pmos w=2u l=0.5u ; twice n width for mobility
Xstrobe_n strobeb strobe vss vss sg13_hv_nmos w=1u l=0.5u ; min hv length
Xstrobe_p strobeb strobe vdd vdd sg13_hv_pmos w=2u l=0.5u ; twice n width for mobility
Xrelease_n releaseb release vss vss sg13_hv_nmos w=1u l=0.5u ; min hv length
Xrelease_p releaseb release vdd vdd sg13_hv_pmos w=2u l=0.5u ; twice n width for mobility

* INPUT SWAP
* swap low puts inp on the left gate and inn on the right gate; swap high crosses them. NMOS alone passes
* 1.5 V with its gate at 3.0 V. Swap only changes while the preamplifier is in reset.
Xpass_pl inp swapb left vss sg13_hv_nmos w=2u l=0.5u ; inp to left, swap low
Xpass_nr inn swapb right vss sg13_hv_nmos w=2u l=0.5u ; inn to right, swap low
Xpass_nl inn swap left vss sg13_hv_nmos w=2u l=0.5u ; inn to left, swap high
Xpass_pr inp swap right vss sg13_hv_nmos w=2u l=0.5u ; inp to right, swap high

* PREAMPLIFIER
* The PMOS pair inverts, so the output of the left input drives the right latch gate.
Xpreamp vdd vss left right releaseb pbias right_gate left_gate store_l store_r comparator_preamp

* STRONGARM LATCH
* PMOS input pair so that the preamplifier's outputs near 1 V keep the pair on; the reset pulls every
* internal node to vss.
Xtail tail strobeb vdd vdd sg13_hv_pmos w=1u l=16u ; about 10 uA, a slow tail edge keeps the kick into the preamplifier small
Xinput_l xl left_gate tail vdd sg13_hv_pmos w=4u l=1u ; small gate for a small kick, its offset divides by the preamplifier's gain
Xinput_r xr right_gate tail vdd sg13_hv_pmos w=4u l=1u ; matches input_l
Xlatch_pl outl outr xl vdd sg13_hv_pmos w=4u l=1u ; cascode of the regenerative pair, longer for matching
Xlatch_pr outr outl xr vdd sg13_hv_pmos w=4u l=1u ; matches latch_pl
Xlatch_nl outl outr vss vss sg13_hv_nmos w=4u l=1u ; regenerative pair, longer for matching
Xlatch_nr outr outl vss vss sg13_hv_nmos w=4u l=1u ; matches latch_nl
Xreset_xl xl strobeb vss vss sg13_hv_nmos w=1u l=0.5u ; clears the integration node during reset
Xreset_xr xr strobeb vss vss sg13_hv_nmos w=1u l=0.5u ; clears the integration node during reset
Xreset_ol outl strobeb vss vss sg13_hv_nmos w=1u l=0.5u ; clears the output during reset
Xreset_or outr strobeb vss vss sg13_hv_nmos w=1u l=0.5u ; clears the output during reset

* SR LATCH
* NOR pair straight on the latch outputs, which rest low in reset. The right output rises when the right
* gate is lower, which sets q.
Xq_na q outl vss vss sg13_hv_nmos w=1u l=0.5u ; same input load on both latch outputs
Xq_nb q qb vss vss sg13_hv_nmos w=1u l=0.5u ; holds q low
Xq_pa q_m outl vdd vdd sg13_hv_pmos w=4u l=0.5u ; stacked pair at twice the inverter width
Xq_pb q qb q_m vdd sg13_hv_pmos w=4u l=0.5u ; stacked pair at twice the inverter width
Xqb_na qb outr vss vss sg13_hv_nmos w=1u l=0.5u ; same input load on both latch outputs
Xqb_nb qb q vss vss sg13_hv_nmos w=1u l=0.5u ; holds qb low
Xqb_pa qb_m outr vdd vdd sg13_hv_pmos w=4u l=0.5u ; stacked pair at twice the inverter width
Xqb_pb qb q qb_m vdd sg13_hv_pmos w=4u l=0.5u ; stacked pair at twice the inverter width

* WIRE LOADS
Xwire_left left vss cparasitic c=5f
Xwire_right right vss cparasitic c=5f
Xwire_left_gate left_gate vss cparasitic c=5f
Xwire_right_gate right_gate vss cparasitic c=5f
Xwire_releaseb releaseb vss cparasitic c=5f
Xwire_tail tail vss cparasitic c=10f
Xwire_xl xl vss cparasitic c=5f
Xwire_xr xr vss cparasitic c=5f
Xwire_outl outl vss cparasitic c=5f
Xwire_outr outr vss cparasitic c=5f
Xwire_q q vss cparasitic c=5f
Xwire_qb qb vss cparasitic c=3f
.ends comparator

* Preamplifier with output offset storage. The pair works into a mirror, so outr is a diode and outl is the
* high-impedance output; a small stored sink beside each mirror device takes up every mismatch. While
* releaseb is high the stored sinks are diodes, so the pair, the mirror and OUT - IN are balanced at once.
* After releaseb falls, the change of the inputs is amplified by gm times ro at outl. The stored nodes are
* ports only so that a noise bench can hold them.
.subckt comparator_preamp vdd vss left right releaseb pbias outl outr store_l store_r

* INPUT PAIR
Xtail tail pbias vdd vdd sg13_hv_pmos w=4u l=2u ; one pbias unit, 1 uA
Xinput_l outl left tail vdd sg13_hv_pmos w=10u l=8u ; 80 um2 for its 1/f noise, narrow for a small drain overlap to IN
Xinput_r outr right tail vdd sg13_hv_pmos w=10u l=8u ; matches input_l

* MIRROR
Xmirror_r outr outr vss vss sg13_hv_nmos w=1u l=20u ; 0.4 uA, VGS near 1.0 V keeps the pair's drains below its tail
Xmirror_l outl outr vss vss sg13_hv_nmos w=1u l=20u ; matches mirror_r

* STORED SINKS
* A quarter of the mirror's W/L at a fifth of its current, so a stored sink as a diode sits near outr's
* voltage and its gm, about an eleventh of the pair's, divides the release charge and kT/C at the input.
* Equal charge on both stores cancels through the mirror.
Xsink_l outl store_l vss vss sg13_hv_nmos w=0.5u l=40u ; 0.1 uA
Xsink_r outr store_r vss vss sg13_hv_nmos w=0.5u l=40u ; matches sink_l
Xreset_l outl releaseb store_l vss sg13_hv_nmos w=0.5u l=0.5u ; diode switch, minimum charge
Xreset_r outr releaseb store_r vss sg13_hv_nmos w=0.5u l=0.5u ; matches reset_l
Xstore_cl store_l vss cap_cmim w=36.8u l=36.8u ; 2 pF, kT/C 45 uV before the gm ratio
Xstore_cr store_r vss cap_cmim w=36.8u l=36.8u ; matches store_cl

* BANDWIDTH
* 1 pF on each output keeps the amplifying bandwidth below 1 kHz for noise, and takes the latch's kick alike
* on both sides.
Xband_cl outl vss cap_cmim w=26u l=26u ; 1 pF
Xband_cr outr vss cap_cmim w=26u l=26u ; matches band_cl

* WIRE LOADS
Xwire_tail tail vss cparasitic c=10f
Xwire_outl outl vss cparasitic c=5f
Xwire_outr outr vss cparasitic c=5f
Xwire_store_l store_l vss cparasitic c=3f
Xwire_store_r store_r vss cparasitic c=3f
.ends comparator_preamp
