* Clocked capacitor network with a known input current
.param inject=0 clocked=1
vsrc src 0 0.85
rsrc src in 1k
xhold in 0 cap_cmim w=36u l=36u
xcouple in node cap_cmim w=10u l=10u
xload node 0 cap_cmim w=10u l=10u
vclock clock 0 pulse(0 {3.3*clocked} 10u 1n 1n 31.25u 62.5u)
rclock clock node 1k
xwire in 0 cparasitic c=20f
iinject in 0 dc {inject}

* CHARGE METER
fmeter qm 0 vsrc 1
cmeter qm 0 1p
rmeter qm 0 1e15
.ic v(qm)=0

.control
save v(qm)
tran 5n 660u
wrdata meter.txt v(qm)
.endc
.end
