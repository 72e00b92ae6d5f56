* VFB is the sense input, tied to VREP at the load.
.subckt vbuf VIN VFB VREP ENH ENHB VBP VBS VDDH VSS

* AMPLIFIER AND FOLLOWER
Xota VIN VFB gate VBP VDDH VSS ota
XNfol VDDH gate VREP VSS sg13_hv_nmos w=100u l=0.45u ng=10 ; wide for gm at the lowest running current
XCg gate_rc VSS cap_cmim w=40u l=40u ; dominant pole, about 2.4 pF
XRc gate gate_rc VSS rppd w=2u l=5u ; about 0.65 kohm, a zero near 100 MHz for margin at the follower's lowest current
XCrep VREP VSS cap_cmim w=57u l=57u ; about 5 pF

* SINK
* Mirrored from the threshold-referenced loop, so it does not fall in the cold. The lv devices see at most VREP.
XPsref sref VBS VDDH VDDH sg13_hv_pmos w=5u l=1u ; 5 uA, half the loop's
XNsref sref sref VSS VSS sg13_lv_nmos w=1u l=2u ; long, for matching at a small area
XNsink VREP sref VSS VSS sg13_lv_nmos w=20u l=2u ng=10 ; 0.11 mA, 91 uA at slow_hot, 1.35 times the ring's worst return of 67 uA at VCTRL 0.6 V

* STANDBY CLAMPS
XNgoff gate ENHB VSS VSS sg13_hv_nmos w=1u l=0.45u
XNroff VREP ENHB VSS VSS sg13_hv_nmos w=2u l=0.45u

* WIRE LOADS
* Estimated routes at 0.22 fF/um, the drawn core's P3 line (43.6 fF over 196 um). They go when the block is drawn.
Cwire_vrep VREP VSS 35.2f ; 160 um at 0.22 fF/um, core's VREP port to the follower and on to Crep
Cwire_vfb VFB VSS 30.8f ; 140 um at 0.22 fF/um, sense line from the core's VREP port to the OTA
Cwire_gate gate VSS 27.5f ; 125 um at 0.22 fF/um, OTA output to the follower and Cg
.ends vbuf
