* inverter with a weak pull-up, so its output rises far slower than it falls
.SUBCKT INV_X1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=3u l=0.45u
XMP Y A VDD VDD sg13_hv_pmos w=0.3u l=0.4u
.ENDS INV_X1
