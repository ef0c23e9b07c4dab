* a cell named INV_X1 whose output follows its input, so its leakage states contradict !A
.SUBCKT INV_X1 A Y VDD VSS
XM1 N A VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM2 N A VDD VDD sg13_hv_pmos w=1.025u l=0.4u
XM3 Y N VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM4 Y N VDD VDD sg13_hv_pmos w=1.025u l=0.4u
.ENDS INV_X1
