.subckt comparator vdd vss inp inn strobe swap q

* CONTROL INVERTERS
Xswap_n swapb swap vss vss sg13_hv_nmos w=1u l=0.5u ; min hv length
Xswap_p swapb swap vdd vdd sg13_hv_pmos w=2u l=0.5u ; twice n width for mobility
Xstrobe_n strobeb strobe vss vss sg13_hv_nmos w=1u l=0.5u ; min hv length
Xstrobe_p strobeb strobe vdd vdd sg13_hv_pmos w=2u l=0.5u ; twice n width for mobility

* INPUT SWAP
* swap low puts inp on the left gate and inn on the right gate; swap high crosses them. NMOS alone passes
* 1.5 V with its gate at 3.0 V; its tens of kOhm add to the 100 kOhm filter resistor on both sides alike.
Xpass_pl inp swapb left vss sg13_hv_nmos w=2u l=0.5u ; inp to left, swap low
Xpass_nr inn swapb right vss sg13_hv_nmos w=2u l=0.5u ; inn to right, swap low
Xpass_nl inn swap left vss sg13_hv_nmos w=2u l=0.5u ; inn to left, swap high
Xpass_pr inp swap right vss sg13_hv_nmos w=2u l=0.5u ; inp to right, swap high

* INPUT FILTERS
* The latch kicks tens of fC into each gate at the strobe edge. Equal 0.4 us filters inside the cell take
* that charge on their own caps, so a stiff OUT against a 1 kOhm IN no longer turns the kick into an offset.
Xfilter_rl left left_gate vss rppd w=0.5u l=190u ; 100 kOhm, 0.4 us with the 4 pF cap
Xfilter_rr right right_gate vss rppd w=0.5u l=190u ; matches filter_rl
Xfilter_cl left_gate vss cap_cmim w=52u l=52u ; 4 pF, kT/C 32 uV per side
Xfilter_cr right_gate vss cap_cmim w=52u l=52u ; matches filter_cl

* STRONGARM LATCH
* PMOS input pair so that inputs down to 0.2 V keep the pair on; the reset pulls every internal node to vss.
Xtail tail strobeb vdd vdd sg13_hv_pmos w=1u l=16u ; about 10 uA, keeps the pair near weak inversion so its channel charge and kickback stay small
* Between strobes the tail is parked at vss. Left floating, it rested a threshold above the inputs, and
* after a step of IN it relaxed through the pair's subthreshold current for tens of periods, drawing a
* slowly falling current from IN through the gates.
Xtail_park tail strobeb vss vss sg13_hv_nmos w=1u l=0.5u ; parks the tail so the pair is off with fixed terminals
Xinput_l xl left_gate tail vdd sg13_hv_pmos w=100u ng=10 l=4u ; 400 um2 for 0.3 mV pair sigma
Xinput_r xr right_gate tail vdd sg13_hv_pmos w=100u ng=10 l=4u ; matches input_l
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
Xwire_left left vss cparasitic c=10f
Xwire_right right vss cparasitic c=10f
Xwire_left_gate left_gate vss cparasitic c=5f
Xwire_right_gate right_gate vss cparasitic c=5f
Xwire_tail tail vss cparasitic c=10f
Xwire_xl xl vss cparasitic c=5f
Xwire_xr xr vss cparasitic c=5f
Xwire_outl outl vss cparasitic c=5f
Xwire_outr outr vss cparasitic c=5f
Xwire_q q vss cparasitic c=5f
Xwire_qb qb vss cparasitic c=3f
.ends comparator
