* TAP supply current between its rails
xtap vdd 0 TAP
vdd vdd 0 {vdd}
.control
op
let supply_pa = abs(i(vdd)) * 1e12
print supply_pa
.endc
.end
