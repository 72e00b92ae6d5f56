* core
.subckt core A B G VSS
X0 A G B VSS sg13_lv_nmos ad=2e-13 pd=2e-06 w=1u l=0.13u pre_layout
.ends core
