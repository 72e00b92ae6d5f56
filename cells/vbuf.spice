* VFB is the sense input, tied to VREP at the load.
.subckt vbuf VIN VFB VREP ENH ENHB VBP VBS VDDH VSS

* AMPLIFIER AND FOLLOWER
Xota VIN VFB gate VBP VDDH VSS ota
XNfol VDDH gate VREP VSS sg13_hv_nmos w=100u l=0.45u ng=10 ; wide for gm at the lowest running current
XCg gate VSS cap_cmim w=55u l=55u ; dominant pole, about 4.5 pF
XCrep VREP VSS cap_cmim w=57u l=57u ; about 5 pF

* SINK
* Mirrored from the threshold-referenced loop, so it does not fall in the cold. The lv devices see at most VREP.
XPsref sref VBS VDDH VDDH sg13_hv_pmos w=20u l=1u ng=2 ; 40 uA
XNsref sref sref VSS VSS sg13_lv_nmos w=4u l=1u
XNsink VREP sref VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ; about 0.16 mA, three times the 51 uA that the ring returns at VCTRL 0.6 V

* STANDBY CLAMPS
XNgoff gate ENHB VSS VSS sg13_hv_nmos w=1u l=0.45u
XNroff VREP ENHB VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends vbuf
