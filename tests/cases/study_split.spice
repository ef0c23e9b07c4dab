* case: AOI221_SPLIT_X1 in the form that signoff extract writes, one device a transistor and three wiring capacitors
.subckt AOI221_SPLIT_X1 A B C D E Y VDD VSS
X0 p1 B VDD VDD sg13_hv_pmos ad=0.3311p pd=1.97u as=0.3311p ps=1.97u w=3.08u l=0.4u pre_layout=0
X1 VSS E Y VSS sg13_hv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.45u pre_layout=0
X2 Y E VSS VSS sg13_hv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.45u pre_layout=0
X3 p2 D Y VDD sg13_hv_pmos ad=0.3311p pd=1.97u as=0.3311p ps=1.97u w=3.08u l=0.4u pre_layout=0
X4 n1 A Y VSS sg13_hv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.6u l=0.45u pre_layout=0
X5 p1 A VDD VDD sg13_hv_pmos ad=0.3311p pd=1.97u as=0.5621p ps=3.81u w=1.54u l=0.4u pre_layout=0
X6 n2 C Y VSS sg13_hv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.6u l=0.45u pre_layout=0
X7 p1 E p2 VDD sg13_hv_pmos ad=0.3311p pd=1.97u as=0.3311p ps=1.97u w=1.54u l=0.4u pre_layout=0
X8 n2 D VSS VSS sg13_hv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.6u l=0.45u pre_layout=0
X9 p2 E p1 VDD sg13_hv_pmos ad=0.3311p pd=1.97u as=0.3311p ps=1.97u w=1.54u l=0.4u pre_layout=0
X10 n1 B VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.6u l=0.45u pre_layout=0
X11 Y C p2 VDD sg13_hv_pmos ad=0.3311p pd=1.97u as=0.3311p ps=1.97u w=3.08u l=0.4u pre_layout=0
Cw0 A B 9.4e-17
Cw1 B E 1.04e-15
Cw2 E Y 2.1e-16
.ends AOI221_SPLIT_X1
