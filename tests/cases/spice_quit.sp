* divider whose control block quits with status 5
vdd vdd 0 3.3
r1 vdd out 10k
r2 out 0 10k
.control
op
print v(out)
quit 5
.endc
.end
