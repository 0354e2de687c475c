supply level of the crossing
.include ../supply_load.spice
vsupply vdd 0 {vdd}
xload vdd 0 supply_load
.control
op
let supply = v(vdd)
let current_ua = -i(vsupply)*1e6
echo "supply = $&supply"
echo "current_ua = $&current_ua"
.endc
.end
