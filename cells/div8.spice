.subckt tspc_div2 CK QB EN ENB VDD VSS
xp1 a1 QB VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xp2 A CK a1 VDD sg13_lv_pmos w=0.8u l=0.13u
xn3 A QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xp4 B CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xp5 B EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn6 B A b1 VSS sg13_lv_nmos w=0.8u l=0.13u
xn7 b1 CK b2 VSS sg13_lv_nmos w=0.8u l=0.13u
xn8 b2 EN VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xp9 QB B VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xn10 QB B c1 VSS sg13_lv_nmos w=0.6u l=0.13u
xn11 c1 CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xn12 QB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends tspc_div2

.subckt div8 IN EN DIV8 VDD VSS
xne ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpe ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
x1 IN q1 EN ENB VDD VSS tspc_div2
x2 q1 q2 EN ENB VDD VSS tspc_div2
x3 q2 q3 EN ENB VDD VSS tspc_div2
xn13 o1 q3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp13 o1 q3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xn14 DIV8 o1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xp14 DIV8 o1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* WIRE LOADS
* Estimated routes at 0.22 fF/um, the drawn core's P3 line (43.6 fF over 196 um). They go when the block is drawn.
Cwire_en EN VSS 68.2f ; 310 um at 0.22 fF/um, from the control pins past the core's EN port, then along the three stages
Cwire_enb ENB VSS 5.5f ; 25 um at 0.22 fF/um, along the three stages
Cwire_div8 DIV8 VSS 26.4f ; 120 um at 0.22 fF/um, to the search logic and the pin
.ends div8
