.subckt core EN B0 B1 B2 B3 B4 P3 VDD VREP VSS

* RING
* Only the first stage takes EN. Stages 2 and 3 carry the same enable devices tied on, so the held ring sits
* in one valid state (P1 high, P2 low, P3 high) and starts from one edge instead of a symmetric state.
xstage1 P3 P1 EN VDD VREP VSS miller_cell
xstage2 P1 P2 VDD VDD VREP VSS miller_cell
xstage3 P2 P3 VDD VDD VREP VSS miller_cell

* TRIM BANKS
xbank1 P1 B0 B1 B2 B3 B4 S0 S1 S2 S3 S4 VSS trim_bank
xbank2 P2 B0 B1 B2 B3 B4 S0 S1 S2 S3 S4 VSS trim_bank
xbank3 P3 B0 B1 B2 B3 B4 S0 S1 S2 S3 S4 VSS trim_bank
xbias B0 B1 B2 B3 B4 S0 S1 S2 S3 S4 VDD VSS trim_bias

* DUMMY LOADS
* Copies of the clock buffer's first two inverters, so P1 and P2 carry the same load as P3.
xdn1a d1a P1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xdp1a d1a P1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xdn1b d1b d1a VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xdp1b d1b d1a VDD VDD sg13_lv_pmos w=2.4u l=0.13u
xdn2a d2a P2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xdp2a d2a P2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xdn2b d2b d2a VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xdp2b d2b d2a VDD VDD sg13_lv_pmos w=2.4u l=0.13u
.ends core
