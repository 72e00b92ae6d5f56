.subckt clkbuf IN CLK CLKI VDD VSS

* TAP INVERTERS
xn1 n1 IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xp1 n1 IN VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xn2 CLKI n1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xp2 CLKI n1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u

* SKEW STAGE
xn3 n3 CLKI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp3 n3 CLKI VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xn3a n3 CLKI n3n VSS sg13_lv_nmos w=1.2u l=0.13u
xn3b n3n vc VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xp3a n3 CLKI n3p VDD sg13_lv_pmos w=2.4u l=0.13u
xp3b n3p vc VDD VDD sg13_lv_pmos w=2.4u l=0.13u

* OUTPUT DRIVERS
xn4 n4 n3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xp4 n4 n3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u
xn5 CLK n4 VSS VSS sg13_lv_nmos w=2.4u l=0.13u
xp5 CLK n4 VDD VDD sg13_lv_pmos w=4.8u l=0.13u

* DUTY SENSE
xr1 CLK fb VSS rhigh w=1u l=73u
xr2 VDD fb VSS rhigh w=1u l=73u
xcf fb VSS cap_cmim w=5u l=5u
xr3 VDD ref VSS rhigh w=1u l=73u
xr4 ref r45 VSS rhigh w=1u l=73u
xr5 r45 r56 VSS rhigh w=1u l=73u
xr6 r56 VSS VSS rhigh w=1u l=73u
xcr ref VSS cap_cmim w=5u l=5u

* ERROR AMPLIFIER
xrb VDD nb VSS rhigh w=0.5u l=48u
xnb nb nb VSS VSS sg13_lv_nmos w=1u l=1u
xnt tail nb VSS VSS sg13_lv_nmos w=1u l=1u
xna md fb tail VSS sg13_lv_nmos w=2u l=0.5u
xnr vc ref tail VSS sg13_lv_nmos w=2u l=0.5u
xpm md md VDD VDD sg13_lv_pmos w=1u l=0.5u
xpo vc md VDD VDD sg13_lv_pmos w=1u l=0.5u
xcc vc VSS cap_cmim w=12u l=12u ; dominant pole, well below the sense filter's, for 60 deg at fast_cold

* WIRE LOADS
* Estimated routes at 0.22 fF/um, the drawn core's P3 line (43.6 fF over 196 um). They go when the block is drawn.
Cwire_in IN VSS 8.8f ; 40 um at 0.22 fF/um, P3 from the core's edge to the first inverter
Cwire_clki CLKI VSS 6.6f ; 30 um at 0.22 fF/um, tap to the divider
Cwire_clk CLK VSS 9.9f ; 45 um at 0.22 fF/um, drivers to the pin and the sense resistor
Cwire_vc vc VSS 8.8f ; 40 um at 0.22 fF/um, error amplifier to the skew stage
.ends clkbuf
