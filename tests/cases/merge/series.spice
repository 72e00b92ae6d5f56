* Resistor segments in series: chains that must and must not join
.subckt top A B P VSS
X0 A n1 VSS rhigh l=10u w=0.5u
X1 n1 B VSS rhigh l=10u w=0.5u
X2 B n2 VSS rhigh l=10u w=0.5u
X3 n2 A VSS rhigh l=10u w=0.5u
X4 A n3 VSS rhigh l=5u w=0.5u
X5 n3 B VSS rhigh l=15u w=0.5u
X6 A n4 VSS rhigh l=10u w=0.5u
X7 n4 B VSS rhigh l=10u w=0.5u
X8 n4 A n4 VSS sg13_lv_nmos w=1u l=0.13u
X9 A P VSS rhigh l=10u w=0.5u
X10 P B VSS rhigh l=10u w=0.5u
C1 n2 VSS 2f
.ends top
