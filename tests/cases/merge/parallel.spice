* core
.subckt core A B G VDD VSS
X0 A G B VSS sg13_lv_nmos ad=2e-13 pd=2e-06 as=1e-13 ps=1e-06 w=1u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=3e-13 pd=3e-06 as=4e-13 ps=4e-06 w=1u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=2e-13 pd=2e-06 as=1e-13 ps=1e-06 w=2u l=0.13u pre_layout=0
X3 A G VDD VDD sg13_lv_pmos ad=1e-13 pd=1e-06 as=1e-13 ps=1e-06 w=1u l=0.13u pre_layout=0 m=2
X4 A B VSS rhigh l=40u w=0.5u
X5 B A VSS rhigh l=40u w=0.5u m=3
X6 A VSS cap_cmim l=2u w=2u
X7 A VSS cap_cmim l=1u w=4u
X8 VSS A cap_cmim l=2u w=2u
Cw1 A VSS 1f
.ends core
