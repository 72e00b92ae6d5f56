.subckt miller_cell IN OUT EN VDD VREP VSS

* MAIN INVERTER
xmp OUT IN VDD VDD sg13_lv_pmos w=11.2u l=0.13u ng=2  ; the whole cell is 1.6 times its first sizing to carry the drawn wiring, as far as the power row allows
xmn OUT IN foot VSS sg13_lv_nmos w=6.4u l=0.13u    ; switching point near VDD / 2
xmf foot EN VSS VSS sg13_lv_nmos w=12.8u l=0.13u ng=2  ; enable foot, twice the NMOS so it adds little to the fall delay
xmh OUT EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u      ; holds OUT high while EN is low

* AUXILIARY INVERTER ON VREP
* The auxiliary inverter shares the input, so its edge runs the same way as the main node's. Through Cc it pushes
* the main node along by a charge that grows with its swing, VREP, so f rises with VREP and also with Cc.
* The PMOS well is on VREP, because with it on VDD the body effect leaves no overdrive at VREP 0.6 V in slow_cold.
xap aux IN VREP VREP sg13_lv_pmos w=35.2u l=0.13u ng=2  ; wide, so the aux node follows VREP from 0.6 V up and f is not flat at the low end
xan aux IN VSS VSS sg13_lv_nmos w=3.52u l=0.13u       ; sets the high end: stronger raised f(1.1) / f(0.9) and the curvature together

* MILLER CAPACITOR
xcc OUT aux cap_cmim w=8.85u l=8.85u  ; 7 um square before the 1.6 times scaling, for f(0.6) / f(0.9) of 0.81 and f(1.1) / f(0.9) of 1.20 at typical
.ends miller_cell
