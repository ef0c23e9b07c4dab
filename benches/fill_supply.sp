* FILL1 supply current between its rails
xfill vdd 0 FILL1
vdd vdd 0 {vdd}
.control
op
let supply_pa = abs(i(vdd)) * 1e12
print supply_pa
.endc
.end
