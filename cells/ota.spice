.subckt ota INP INN OUT VBP VDDH VSS

* TAIL AND INPUT PAIR
* The pair is wide so that it runs near weak inversion, about 0.5 mS each at 20 uA, which sets the buffer noise.
XPtail tail VBP VDDH VDDH sg13_hv_pmos w=40u l=1u ng=4 ; four times the 10 uA reference
XPin1 fold1 INP tail VDDH sg13_hv_pmos w=480u l=0.5u ng=48
XPin2 fold2 INN tail VDDH sg13_hv_pmos w=480u l=0.5u ng=48

* FOLDED CASCODE
* Each sink carries more than the whole tail, so that neither cascode cuts off and leaves its fold node to
* recover while the ring starts or VREP steps.
XNsink1 fold1 vbn VSS VSS sg13_hv_nmos w=4.5u l=4u ; 47 uA, long for low noise
XNsink2 fold2 vbn VSS VSS sg13_hv_nmos w=4.5u l=4u
XNcas1 mirror vcn fold1 VSS sg13_hv_nmos w=10u l=0.45u
XNcas2 OUT vcn fold2 VSS sg13_hv_nmos w=10u l=0.45u
XPcas1 mirror vcp top1 VDDH sg13_hv_pmos w=20u l=0.45u ng=2
XPcas2 OUT vcp top2 VDDH sg13_hv_pmos w=20u l=0.45u ng=2
XPtop1 top1 mirror VDDH VDDH sg13_hv_pmos w=15u l=1u ng=2 ; 27 uA, what the sink leaves beside half the tail
XPtop2 top2 mirror VDDH VDDH sg13_hv_pmos w=15u l=1u ng=2

* CASCODE BIASES
XPbn vbn VBP VDDH VDDH sg13_hv_pmos w=5u l=1u ; 5 uA, half the reference
XNbn vbn vbn VSS VSS sg13_hv_nmos w=0.5u l=4u ; a ninth of each sink
XPbc vcn VBP VDDH VDDH sg13_hv_pmos w=5u l=1u ; 5 uA
XNbc vcn vcn VSS VSS sg13_hv_nmos w=0.5u l=7u ; Vgs plus a saturation margin for the long sinks
XNbp vcp vbn VSS VSS sg13_hv_nmos w=0.5u l=4u ; 5 uA, a copy of Nbn
XPbp vcp vcp VDDH VDDH sg13_hv_pmos w=1.25u l=2u ; leaves about 0.4 V across the top devices

* WIRE LOADS
* Estimated routes at 0.22 fF/um, the drawn core's P3 line (43.6 fF over 196 um). They go when the block is drawn.
Cwire_tail tail VSS 16.5f ; 75 um at 0.22 fF/um, along the input pair
Cwire_fold1 fold1 VSS 18.7f ; 85 um at 0.22 fF/um, along the input pair to the fold
Cwire_fold2 fold2 VSS 18.7f ; 85 um at 0.22 fF/um, along the input pair to the fold
Cwire_mirror mirror VSS 5.5f ; 25 um at 0.22 fF/um, top mirror
Cwire_vbn vbn VSS 6.6f ; 30 um at 0.22 fF/um, to both sinks
Cwire_vcn vcn VSS 6.6f ; 30 um at 0.22 fF/um, to both NMOS cascodes
Cwire_vcp vcp VSS 6.6f ; 30 um at 0.22 fF/um, to both PMOS cascodes
.ends ota
