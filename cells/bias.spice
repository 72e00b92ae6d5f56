.subckt bias ENH ENHB VBP VBS VDDH VSS

* CONSTANT-GM LOOP FOR THE OTA
XPg1 VBP VBP VDDH VDDH sg13_hv_pmos w=10u l=1u
XPg2 ngate VBP VDDH VDDH sg13_hv_pmos w=10u l=1u
XNg1 ngate ngate VSS VSS sg13_hv_nmos w=5u l=1u
XNg2 VBP ngate nsrc VSS sg13_hv_nmos w=20u l=1u ng=4 ; four times Ng1
XRg nsrc VSS VSS rppd w=1u l=39.5u ; about 10.3 kohm, 10 uA at typical

* THRESHOLD-REFERENCED LOOP FOR THE SINK
* Vgs of Nt1 across rppd sets the current, and it rises in the cold because the threshold does.
XPt1 VBS VBS VDDH VDDH sg13_hv_pmos w=10u l=1u
XPt2 tgate VBS VDDH VDDH sg13_hv_pmos w=10u l=1u
XNt1 tgate tsrc VSS VSS sg13_hv_nmos w=20u l=1u ng=2 ; near weak inversion at 10 uA, so its Vgs is mostly threshold
XNt2 VBS tgate tsrc VSS sg13_hv_nmos w=4u l=1u
XRt tsrc VSS VSS rppd w=0.5u l=133u ; about 67 kohm, 10 uA at typical
XCt tgate VSS cap_cmim w=5u l=5u ; loop stability

* START-UP
* Each loop has its own sense mirror and kick device. A kick stays on while ENH is high and its sense node is low,
* so a loop that was stopped by ENH restarts with the supplies already up.
XPgs gsense VBP VDDH VDDH sg13_hv_pmos w=2u l=1u
XNgs gsense ENH VSS VSS sg13_hv_nmos w=0.3u l=100u
XPgk1 gkick_m ENHB VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XPgk2 gkick gsense gkick_m VDDH sg13_hv_pmos w=1u l=0.45u
XNgk1 gkick gsense VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XNgk2 gkick ENHB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XNgkick VBP gkick VSS VSS sg13_hv_nmos w=0.5u l=2u

XPts tsense VBS VDDH VDDH sg13_hv_pmos w=2u l=1u
XNts tsense ENH VSS VSS sg13_hv_nmos w=0.3u l=100u
XPtk1 tkick_m ENHB VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XPtk2 tkick tsense tkick_m VDDH sg13_hv_pmos w=1u l=0.45u
XNtk1 tkick tsense VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XNtk2 tkick ENHB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XNtkick VBS tkick VSS VSS sg13_hv_nmos w=0.5u l=2u

* DISABLE
XPgoff VBP ENH VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XNgoff ngate ENHB VSS VSS sg13_hv_nmos w=1u l=0.45u
XPtoff VBS ENH VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XNtoff tgate ENHB VSS VSS sg13_hv_nmos w=1u l=0.45u

* WIRE LOADS
* Estimated routes at 0.22 fF/um, the drawn core's P3 line (43.6 fF over 196 um). They go when the block is drawn.
Cwire_vbp VBP VSS 16.5f ; 75 um at 0.22 fF/um, to the OTA's tail and cascode biases
Cwire_vbs VBS VSS 6.6f ; 30 um at 0.22 fF/um, to the sink's reference
.ends bias
