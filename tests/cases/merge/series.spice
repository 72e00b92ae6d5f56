* Resistor segments in series, with inner nodes that must and must not merge
.subckt top A B P VSS
X0 A n1 VSS rhigh l=10u w=0.5u
X1 n1 n2 VSS rhigh l=10u w=0.5u
X2 B n2 VSS rhigh l=10u w=0.5u
X3 B n3 VSS rhigh l=10u w=0.5u
X4 n3 A n3 VSS sg13_lv_nmos w=1u l=0.13u
X5 n3 c1 VSS rhigh l=10u w=1u
X6 c1 A VSS rhigh l=20u w=0.5u
X7 A P VSS rhigh l=5u w=0.5u
X8 P B VSS rhigh l=5u w=0.5u
C1 n1 VSS 2f
C2 n2 A 4f
.ends top
