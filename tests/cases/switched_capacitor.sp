* Capacitor switched between IN and a level below IN, a known f*C*V per period
.param step=0.3m source=1k
vsrc src 0 0.85
rsrc src in {source}
chold in 0 2p
vlow low 0 {0.85-step}

* SWITCHED CAPACITOR
* Both capacitors are ideal so that the known answer is exact; the switches are the kit's HV NMOS.
cswitched plate 0 1p
xtake in phase_a plate 0 sg13_hv_nmos w=1u l=0.5u
xgive plate phase_b low 0 sg13_hv_nmos w=1u l=0.5u
vclock_a clock_a 0 pulse(0 3.3 1u 2n 2n 29.25u 62.5u)
vclock_b clock_b 0 pulse(0 3.3 32.25u 2n 2n 29.25u 62.5u)
rclock_a clock_a phase_a 1k
rclock_b clock_b phase_b 1k

* CHARGE METER
fmeter qm 0 vsrc 1
cmeter qm 0 1p
rmeter qm 0 1e15
.ic v(qm)=0

.control
save v(qm)
tran 0.5u 1000u
wrdata meter.txt v(qm)
.endc
.end
