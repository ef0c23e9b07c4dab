* divider run as an operating point
vdd vdd 0 3.3
r1 vdd out 10k
r2 out 0 10k
.control
op
let half = v(out)
print half
.endc
.end
