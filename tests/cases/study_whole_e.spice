* case: AOI221_X1's devices in the form that signoff extract writes, under the name AOI221_SPLIT_X1, so that E has one whole pull-down
.subckt AOI221_SPLIT_X1 A B C D E Y VDD VSS
X0 VDD A p1 VDD sg13_hv_pmos ad=0.3311p pd=1.97u as=0.3311p ps=1.97u w=1.54u l=0.4u pre_layout=0
X1 Y C n2 VSS sg13_hv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.45u pre_layout=0
X2 VSS B n1 VSS sg13_hv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.45u pre_layout=0
X3 p1 C p2 VDD sg13_hv_pmos ad=0.3311p pd=1.97u as=0.5621p ps=3.81u w=1.54u l=0.4u pre_layout=0
X4 p1 D p2 VDD sg13_hv_pmos ad=0.3311p pd=1.97u as=0.3311p ps=1.97u w=1.54u l=0.4u pre_layout=0
X5 p2 E Y VDD sg13_hv_pmos ad=0.5621p pd=3.81u as=0.3311p ps=1.97u w=1.54u l=0.4u pre_layout=0
X6 p2 C p1 VDD sg13_hv_pmos ad=0.3311p pd=1.97u as=0.3311p ps=1.97u w=1.54u l=0.4u pre_layout=0
X7 Y A n1 VSS sg13_hv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X8 VSS D n2 VSS sg13_hv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.45u pre_layout=0
X9 p1 B VDD VDD sg13_hv_pmos ad=0.3311p pd=1.97u as=0.3311p ps=1.97u w=1.54u l=0.4u pre_layout=0
X10 VSS E Y VSS sg13_hv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.45u pre_layout=0
X11 n1 B VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.45u pre_layout=0
X12 n1 A Y VSS sg13_hv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.45u pre_layout=0
X13 p2 D p1 VDD sg13_hv_pmos ad=0.3311p pd=1.97u as=0.3311p ps=1.97u w=1.54u l=0.4u pre_layout=0
X14 p1 A VDD VDD sg13_hv_pmos ad=0.3311p pd=1.97u as=0.5621p ps=3.81u w=1.54u l=0.4u pre_layout=0
X15 n2 C Y VSS sg13_hv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X16 n2 D VSS VSS sg13_hv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.45u pre_layout=0
X17 Y E p2 VDD sg13_hv_pmos ad=0.3311p pd=1.97u as=0.3311p ps=1.97u w=1.54u l=0.4u pre_layout=0
X18 VDD B p1 VDD sg13_hv_pmos ad=0.5621p pd=3.81u as=0.3311p ps=1.97u w=1.54u l=0.4u pre_layout=0
.ends AOI221_SPLIT_X1
