.subckt vmux VCTRL VFORCE SEL SELB OUT VDDH VSS

* The NMOS carries the 0.6 to 1.1 V range alone with 2 V or more of gate drive, and the PMOS only trims the resistance near 1.1 V.

* FORCE PATH
XMfn OUT SEL VFORCE VSS sg13_hv_nmos w=2u l=0.45u
XMfp OUT SELB VFORCE VDDH sg13_hv_pmos w=2u l=0.45u

* CONTROL PATH
XMcn OUT SELB VCTRL VSS sg13_hv_nmos w=2u l=0.45u
XMcp OUT SEL VCTRL VDDH sg13_hv_pmos w=2u l=0.45u

* WIRE LOADS
* Estimated routes at 0.22 fF/um, the drawn core's P3 line (43.6 fF over 196 um). They go when the block is drawn.
Cwire_vctrl VCTRL VSS 3.3f ; 15 um at 0.22 fF/um, from the pin
Cwire_vforce VFORCE VSS 3.3f ; 15 um at 0.22 fF/um, from the pin
Cwire_out OUT VSS 29.7f ; 135 um at 0.22 fF/um, to the OTA's input pair
.ends vmux
