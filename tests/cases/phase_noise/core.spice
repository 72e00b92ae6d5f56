.subckt core EN B0 B1 B2 B3 B4 P3 VDD VREP VSS
X0 p1 P3 VDD VDD sg13_lv_pmos w=5.6u l=0.13u
X1 p1 P3 VSS VSS sg13_lv_nmos w=3.2u l=0.13u
X2 p1 aux cap_cmim l=8.85u w=8.85u
X3 aux P3 VREP VREP sg13_lv_pmos w=4.4u l=0.13u
X4 p1 na cap_cmim l=1.88u w=1.88u
X5 nb B0 na VSS sg13_lv_nmos w=0.24u l=0.13u
X6 nb VSS cap_cmim l=1.88u w=1.88u
XRA na s0 VSS rhigh l=20u
+ w=0.5u
XRB s0 nb VSS rhigh l=40u w=0.5u
XRDIRECT p1 VSS VSS rppd l=10u w=0.5u
XROTHER VDD mid VSS rhigh l=4u w=0.5u
X7 p2 p1 VDD VDD sg13_lv_pmos w=5.6u l=0.13u
X8 P3 p2 VDD VDD sg13_lv_pmos w=5.6u l=0.13u
.ends core
