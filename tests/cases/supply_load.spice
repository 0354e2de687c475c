.subckt supply_load vdd vss
xr vdd vss vss rppd w=0.5u l=20u
.ends supply_load
