.subckt retime vdd vss ph2 nbias hold strobe swap holdr holdrb stroberet swapr release

* RAMP FROM THE START OF PH2
Xprecharge ramp ph2 vdd vdd sg13_hv_pmos w=2u l=0.5u ; holds the ramp at vdd outside ph2
Xsink ramp nbias vss vss sg13_hv_nmos w=0.5u l=8u ; about 60 nA, a sixteenth of the unit
Xramp_cap ramp vss cap_cmim w=18u l=18u ; 0.49 pF, trips about 15 us into ph2

* TICK
* The ramp crosses an inverter near half of vdd and two squaring inverters sharpen its slow edge. A
* regenerative device on the ramp, and a long-channel detector, each stalled the time step there.
Xdetect_n sense ramp vss vss sg13_hv_nmos w=0.5u l=0.5u ; short channel: a long one stalled the time step on the slow ramp
Xdetect_p sense ramp vdd vdd sg13_hv_pmos w=1u l=0.5u ; short channel, crowbar about 1 us a period
Xsquare1_n senseb sense vss vss sg13_hv_nmos w=0.5u l=1u ; first squaring stage, small crowbar
Xsquare1_p senseb sense vdd vdd sg13_hv_pmos w=1u l=1u ; first squaring stage, small crowbar
Xsquare2_n tick senseb vss vss sg13_hv_nmos w=1u l=0.5u ; drives the three flops
Xsquare2_p tick senseb vdd vdd sg13_hv_pmos w=2u l=0.5u ; drives the three flops
Xtickb_n tickb tick vss vss sg13_hv_nmos w=1u l=0.5u ; complement for the flip-flops
Xtickb_p tickb tick vdd vdd sg13_hv_pmos w=2u l=0.5u ; complement for the flip-flops

* RETIMING FLIP-FLOPS
Xhold_flop hold holdq tick tickb vdd vss retime_flop
Xstrobe_flop strobe stroberet tick tickb vdd vss retime_flop
Xswap_flop swap swapr tick tickb vdd vss retime_flop

* RELEASE COUNT
* A chain of eight flops, each gated by holdr, rises at the eighth tick after hold and clears at the tick
* after hold falls, whatever the length of the hold. The chain hangs on the static holdr: its gates on the
* dynamic holdq lifted it at power-up, and the hold buffers then drew 166 uA until the first tick.
Xcount1 holdr holdr count1 tick tickb vdd vss retime_gated_flop
Xcount2 count1 holdr count2 tick tickb vdd vss retime_gated_flop
Xcount3 count2 holdr count3 tick tickb vdd vss retime_gated_flop
Xcount4 count3 holdr count4 tick tickb vdd vss retime_gated_flop
Xcount5 count4 holdr count5 tick tickb vdd vss retime_gated_flop
Xcount6 count5 holdr count6 tick tickb vdd vss retime_gated_flop
Xcount7 count6 holdr count7 tick tickb vdd vss retime_gated_flop
Xcount8 count7 holdr release tick tickb vdd vss retime_gated_flop
Xrelease_power_up release vss cap_cmim w=3.65u l=3.65u ; 20 fF, release comes up low like the other flops

* HOLD BUFFERS
* hold drives the sample-and-hold plates, so both of its polarities are static and strong. The extra
* power-up cap keeps holdq below the nmos threshold until the first tick; with the flop's 20 fF alone the
* well coupling left it at 0.9 V and the buffers drew 30 uA through the start-up gating.
Xhold_power_up holdq vss cap_cmim w=5.2u l=5.2u ; 40 fF more on holdq
Xholdb_n holdrb holdq vss vss sg13_hv_nmos w=2u l=0.5u ; about 100 fF of plate-driver gates
Xholdb_p holdrb holdq vdd vdd sg13_hv_pmos w=4u l=0.5u ; about 100 fF of plate-driver gates
Xhold_n holdr holdrb vss vss sg13_hv_nmos w=2u l=0.5u ; about 100 fF of plate-driver gates
Xhold_p holdr holdrb vdd vdd sg13_hv_pmos w=4u l=0.5u ; about 100 fF of plate-driver gates

* WIRE LOADS
Xwire_ramp ramp vss cparasitic c=5f
Xwire_sense sense vss cparasitic c=3f
Xwire_senseb senseb vss cparasitic c=3f
Xwire_tick tick vss cparasitic c=10f
Xwire_tickb tickb vss cparasitic c=10f
Xwire_holdq holdq vss cparasitic c=3f
Xwire_holdr holdr vss cparasitic c=10f
Xwire_holdrb holdrb vss cparasitic c=10f
Xwire_stroberet stroberet vss cparasitic c=10f
Xwire_swapr swapr vss cparasitic c=10f
Xwire_release release vss cparasitic c=10f
.ends retime

* Clocked-CMOS master-slave flip-flop, rising edge of tick. q is dynamic while tick is low (about 45 us)
* and is rewritten every period; the inputs only change at clk edges, microseconds away from both tick edges.
* Until the first tick q only has its power-up charge; the MIM keeps it near vss, so hold, strobe and swap
* come up low and the buffers draw no crowbar current through the start-up gating.
.subckt retime_flop d q tick tickb vdd vss
Xmaster_pd master_p d vdd vdd sg13_hv_pmos w=1u l=0.5u ; master, open while tick low
Xmaster_pc master tick master_p vdd sg13_hv_pmos w=1u l=0.5u ; master, open while tick low
Xmaster_nc master tickb master_n vss sg13_hv_nmos w=1u l=0.5u ; master, open while tick low
Xmaster_nd master_n d vss vss sg13_hv_nmos w=1u l=0.5u ; master, open while tick low
Xslave_pd slave_p master vdd vdd sg13_hv_pmos w=2u l=0.5u ; slave, drives about 50 fF
Xslave_pc q tickb slave_p vdd sg13_hv_pmos w=2u l=0.5u ; slave, drives about 50 fF
Xslave_nc q tick slave_n vss sg13_hv_nmos w=1u l=0.5u ; slave, drives about 50 fF
Xslave_nd slave_n master vss vss sg13_hv_nmos w=1u l=0.5u ; slave, drives about 50 fF
Xpower_up q vss cap_cmim w=3.65u l=3.65u ; 20 fF against the well and junction coupling at power-up
Xwire_master master vss cparasitic c=3f
.ends retime_flop

* The same flop with its master a clocked NAND of d and enable, so q clears at the next tick once enable is low.
.subckt retime_gated_flop d enable q tick tickb vdd vss
Xmaster_pd master_p d vdd vdd sg13_hv_pmos w=1u l=0.5u ; master, open while tick low
Xmaster_pe master_p enable vdd vdd sg13_hv_pmos w=1u l=0.5u ; master, open while tick low
Xmaster_pc master tick master_p vdd sg13_hv_pmos w=1u l=0.5u ; master, open while tick low
Xmaster_nc master tickb master_n vss sg13_hv_nmos w=1u l=0.5u ; master, open while tick low
Xmaster_nd master_n d master_e vss sg13_hv_nmos w=1u l=0.5u ; master, open while tick low
Xmaster_ne master_e enable vss vss sg13_hv_nmos w=1u l=0.5u ; master, open while tick low
Xslave_pd slave_p master vdd vdd sg13_hv_pmos w=1u l=0.5u ; slave, drives the next flop
Xslave_pc q tickb slave_p vdd sg13_hv_pmos w=1u l=0.5u ; slave, drives the next flop
Xslave_nc q tick slave_n vss sg13_hv_nmos w=1u l=0.5u ; slave, drives the next flop
Xslave_nd slave_n master vss vss sg13_hv_nmos w=1u l=0.5u ; slave, drives the next flop
Xwire_master master vss cparasitic c=3f
Xwire_q q vss cparasitic c=3f
.ends retime_gated_flop
