.subckt clock_generator vdd vss clk ready ph1 ph1b ph2 ph2b ph3 ph3b

* INPUT
Xclk_n clkb clk vss vss sg13_hv_nmos w=1u l=0.5u ; squares the level shifter's slow edge
Xclk_p clkb clk vdd vdd sg13_hv_pmos w=2u l=0.5u ; twice n width for mobility

* START-UP COUNT
* A charge staircase counts clk periods: the pump cap is emptied while clk is high and shared with the count
* node while clk is low, so count falls by a fixed ratio per period from vdd, where ready low holds it.
* The Schmitt trigger falls at 0.26 vdd over corners, which count passes on the fifth or sixth step, so
* at least four whole periods pass. The share switch has its well on count: with the well at vdd its body
* effect stopped the sharing near 1.3 V.
Xck_n ck clkb vss vss sg13_hv_nmos w=0.5u l=0.5u ; sharp clock for the two pump switches
Xck_p ck clkb vdd vdd sg13_hv_pmos w=1u l=0.5u ; sharp clock for the two pump switches
Xpump_empty pump ck vss vss sg13_hv_nmos w=0.5u l=4u ; weak, limits the overlap charge at the ck edges
Xpump_share count ck pump count sg13_hv_pmos w=0.5u l=4u ; weak, shares in well under a phase
Xcount_reset count ready vdd vdd sg13_hv_pmos w=1u l=0.5u ; holds count at vdd until ready
Xpump_cap pump vss cap_cmim w=7.75u l=7.75u ; 90 fF, 0.76 of the charge stays per step
Xcount_cap count vss cap_cmim w=14u l=14u ; 294 fF, with the Schmitt gates about 300 fF

* ENABLE SCHMITT TRIGGER
Xtrip_p1 trip_p count vdd vdd sg13_hv_pmos w=1u l=1u ; pull-up stack
Xtrip_p2 enable count trip_p vdd sg13_hv_pmos w=1u l=1u ; pull-up stack
Xtrip_n2 enable count trip_n vss sg13_hv_nmos w=1u l=1u ; pull-down stack
Xtrip_n1 trip_n count vss vss sg13_hv_nmos w=1u l=1u ; pull-down stack
Xtrip_pf trip_p enable vss vdd sg13_hv_pmos w=1u l=0.5u ; lowers the falling trip point to 0.26 vdd
Xtrip_nf trip_n enable vdd vss sg13_hv_nmos w=1u l=0.5u ; hysteresis against a step landing on the trip point

* GATED CLOCK
* gclock stays high until enable. enable can only rise while clk is low, so gclock falls at once and the
* first phase out is a whole ph2.
Xgate_na gclock clkb gate_mid vss sg13_hv_nmos w=8u l=0.5u ; stacked, drives about 60 fF of gates
Xgate_nb gate_mid enable vss vss sg13_hv_nmos w=8u l=0.5u ; stacked, drives about 60 fF of gates
Xgate_pa gclock clkb vdd vdd sg13_hv_pmos w=6u l=0.5u ; drives about 60 fF of gates
Xgate_pb gclock enable vdd vdd sg13_hv_pmos w=6u l=0.5u ; drives about 60 fF of gates

* NON-OVERLAP DELAYS
* One long-channel inverter on a MIM per delay; the next inverter squares it. Mobility and threshold move
* the same way with temperature, so the delay spreads little over corners.
Xdelay1_n slow1 gclock vss vss sg13_hv_nmos w=0.5u l=8u ; longer than the pmos to even out the two edges
Xdelay1_p slow1 gclock vdd vdd sg13_hv_pmos w=1u l=6u ; long channel sets the delay
Xdelay1_cap slow1 vss cap_cmim w=7u l=7u ; 74 fF, about 11 ns at tt
Xsquare1_n late1 slow1 vss vss sg13_hv_nmos w=2u l=0.5u ; drives the ph2 driver and the second delay
Xsquare1_p late1 slow1 vdd vdd sg13_hv_pmos w=4u l=0.5u ; drives the ph2 driver and the second delay
Xdelay2_n slow2 late1 vss vss sg13_hv_nmos w=0.5u l=8u ; as delay1
Xdelay2_p slow2 late1 vdd vdd sg13_hv_pmos w=1u l=6u ; as delay1
Xdelay2_cap slow2 vss cap_cmim w=7u l=7u ; as delay1
Xsquare2_n late2 slow2 vss vss sg13_hv_nmos w=3u l=0.5u ; drives the ph1 and ph3 gates
Xsquare2_p late2 slow2 vdd vdd sg13_hv_pmos w=6u l=0.5u ; drives the ph1 and ph3 gates

* PH1
* ph1 = gclock and late2 and enable; enable keeps the held state (all high) from making a ph1. Its copy
* here is 7 ns late, so gclock has fallen before it arrives and the first enable edge makes no ph1 sliver.
Xenable_filter enable enable_late vss rppd w=0.5u l=190u ; 100 kOhm, with the cap about 7 ns
Xenable_cap enable_late vss cap_cmim w=5.8u l=5.8u ; 50 fF plus the 25 fF of gates
Xph1_na ph1b gclock ph1_m1 vss sg13_hv_nmos w=12u l=0.5u ; three-stack, 100 fF in about 1 ns
Xph1_nb ph1_m1 late2 ph1_m2 vss sg13_hv_nmos w=12u l=0.5u ; three-stack, 100 fF in about 1 ns
Xph1_nc ph1_m2 enable_late vss vss sg13_hv_nmos w=12u l=0.5u ; three-stack, 100 fF in about 1 ns
Xph1_pa ph1b gclock vdd vdd sg13_hv_pmos w=8u l=0.5u ; 100 fF in under 1 ns
Xph1_pb ph1b late2 vdd vdd sg13_hv_pmos w=8u l=0.5u ; 100 fF in under 1 ns
Xph1_pc ph1b enable_late vdd vdd sg13_hv_pmos w=8u l=0.5u ; 100 fF in under 1 ns
Xph1_n ph1 ph1b vss vss sg13_hv_nmos w=4u l=0.5u ; 100 fF in about 0.4 ns
Xph1_p ph1 ph1b vdd vdd sg13_hv_pmos w=8u l=0.5u ; 100 fF in about 0.4 ns

* PH2
Xph2_n ph2 late1 vss vss sg13_hv_nmos w=4u l=0.5u ; 100 fF in about 0.4 ns
Xph2_p ph2 late1 vdd vdd sg13_hv_pmos w=8u l=0.5u ; 100 fF in about 0.4 ns
Xph2b_n ph2b ph2 vss vss sg13_hv_nmos w=4u l=0.5u ; 100 fF in about 0.4 ns
Xph2b_p ph2b ph2 vdd vdd sg13_hv_pmos w=8u l=0.5u ; 100 fF in about 0.4 ns

* PH3
* ph3 = not gclock and not late2, so it starts one delay after ph2 and ends one delay before it.
Xph3_na ph3 gclock vss vss sg13_hv_nmos w=4u l=0.5u ; 100 fF in about 0.4 ns
Xph3_nb ph3 late2 vss vss sg13_hv_nmos w=4u l=0.5u ; 100 fF in about 0.4 ns
Xph3_pa ph3_m gclock vdd vdd sg13_hv_pmos w=16u l=0.5u ; two-stack, 100 fF in under 1 ns
Xph3_pb ph3 late2 ph3_m vdd sg13_hv_pmos w=16u l=0.5u ; two-stack, 100 fF in under 1 ns
Xph3b_n ph3b ph3 vss vss sg13_hv_nmos w=4u l=0.5u ; 100 fF in about 0.4 ns
Xph3b_p ph3b ph3 vdd vdd sg13_hv_pmos w=8u l=0.5u ; 100 fF in about 0.4 ns

* WIRE LOADS
Xwire_clkb clkb vss cparasitic c=5f
Xwire_ck ck vss cparasitic c=3f
Xwire_count count vss cparasitic c=3f
Xwire_pump pump vss cparasitic c=2f
Xwire_enable enable vss cparasitic c=5f
Xwire_gclock gclock vss cparasitic c=10f
Xwire_late1 late1 vss cparasitic c=5f
Xwire_late2 late2 vss cparasitic c=5f
Xwire_ph1b ph1b vss cparasitic c=10f
Xwire_ph1 ph1 vss cparasitic c=10f
Xwire_ph2 ph2 vss cparasitic c=10f
Xwire_ph2b ph2b vss cparasitic c=10f
Xwire_ph3 ph3 vss cparasitic c=10f
Xwire_ph3b ph3b vss cparasitic c=10f
.ends clock_generator
