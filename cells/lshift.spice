.subckt lshift IN OUT OUTB VDD VDDH VSS

* INPUT INVERTER
XMinn inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMinp inb IN VDD VDD sg13_lv_pmos w=1u l=0.13u

* LATCH
* The pull-downs see only VDD on their gates, so they are wide against a weak, long latch to flip at 1.14 V in slow_cold.
XMn1 latb IN VSS VSS sg13_hv_nmos w=4u l=0.45u
XMn2 lat inb VSS VSS sg13_hv_nmos w=4u l=0.45u
XMp1 latb lat VDDH VDDH sg13_hv_pmos w=0.5u l=1u
XMp2 lat latb VDDH VDDH sg13_hv_pmos w=0.5u l=1u

* OUTPUT INVERTERS
XMon OUT latb VSS VSS sg13_hv_nmos w=1u l=0.45u
XMop OUT latb VDDH VDDH sg13_hv_pmos w=2u l=0.45u
XMobn OUTB lat VSS VSS sg13_hv_nmos w=1u l=0.45u
XMobp OUTB lat VDDH VDDH sg13_hv_pmos w=2u l=0.45u

* WIRE LOADS
* Estimated routes at 0.22 fF/um, the drawn core's P3 line (43.6 fF over 196 um). They go when the block is drawn.
* Both instances carry the EN shifter's routes, although SEL and SELB reach the mux in about 20 um.
Cwire_in IN VSS 2.2f ; 10 um at 0.22 fF/um, from the pin
Cwire_out OUT VSS 13.2f ; 60 um at 0.22 fF/um, ENH to the bias block
Cwire_outb OUTB VSS 22.0f ; 100 um at 0.22 fF/um, ENHB to the bias block and the buffer's clamps
.ends lshift
