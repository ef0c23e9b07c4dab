* rc step whose transient halts at a breakpoint before the stop time
vin in 0 pulse(0 3.3 0.2n 10p 10p 1n 2n)
r1 in out 1k
c1 out 0 10f
.control
stop when time > 1n
tran 1p 2n
let tlast = time[length(time)-1]
print tlast
.endc
.end
