* inverter whose second measurement asks for an edge that never comes
.lib cornerMOShv.lib mos_tt
.temp 25
vdd vdd 0 3.3
vin in 0 pulse(0 3.3 0.2n 10p 10p 1n 2n)
XMN out in 0 0 sg13_hv_nmos w=0.30u l=0.45u
XMP out in vdd vdd sg13_hv_pmos w=0.78u l=0.40u
cl out 0 5f
.control
tran 1p 2n
meas tran tphl trig v(in) val=1.65 rise=1 targ v(out) val=1.65 fall=1
meas tran tlate trig v(in) val=1.65 rise=5 targ v(out) val=1.65 fall=5
let tlast = time[length(time)-1]
print tlast
.endc
.end
