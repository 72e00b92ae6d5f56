Ring core alone: frequency and supply currents at one trim code and VREP

.param vrep=0.9
.param code=16
.param rbit=1k
.param fnom=2e9
.param tper={1/fnom}
.param nstart=24
.param nmeas=16
.param nstop={nstart+2*nmeas+8}   ; room for 16 periods down to 0.8 GHz, the slow corners at code 31

* CODE BITS
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* SUPPLIES
vdd vdd 0 {vdd}
vrep vrep_src 0 {vrep}
rrep vrep_src vrep 10
* Stands in for the buffer's VREP decoupling.
crep vrep 0 5p

* ENABLE AND CODE
ven en_src 0 pulse(0 {vdd} {2*tper} 50p 50p 1 2)
ren en_src en 50
vb0 b0_src 0 {bit0*vdd}
vb1 b1_src 0 {bit1*vdd}
vb2 b2_src 0 {bit2*vdd}
vb3 b3_src 0 {bit3*vdd}
vb4 b4_src 0 {bit4*vdd}
rb0 b0_src b0 {rbit}
rb1 b1_src b1 {rbit}
rb2 b2_src b2 {rbit}
rb3 b3_src b3 {rbit}
rb4 b4_src b4 {rbit}

* CORE AND CLOCK BUFFER LOAD
xcore en b0 b1 b2 b3 b4 p3 vdd vrep 0 core
cstub p3 0 8.8f ; P3's route to the clock buffer, as clkbuf carries it
xln1 l1 p3 0 0 sg13_lv_nmos w=0.6u l=0.13u
xlp1 l1 p3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xln2 l2 l1 0 0 sg13_lv_nmos w=1.2u l=0.13u
xlp2 l2 l1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u

.options method=trap reltol=1e-4
.tran 5p {nstop*tper}

* MEASUREMENTS
.csparam half={vdd/2}
.csparam tdelay={nstart*tper}
.csparam periods={nmeas}

.control
set num_threads=1
save v(p3) i(vdd) i(vrep)
run
let crossing = periods + 1
meas tran tstart when v(p3)=$&half rise=1 td=$&tdelay
meas tran tend when v(p3)=$&half rise=$&crossing td=$&tdelay
meas tran idd avg i(vdd) from=$&tstart to=$&tend
meas tran irep avg i(vrep) from=$&tstart to=$&tend
let f_ghz = periods/(tend-tstart)/1e9
let ivdd_ma = -idd*1e3
let ivrep_ma = -irep*1e3
echo "f_ghz = $&f_ghz"
echo "ivdd_ma = $&ivdd_ma"
echo "ivrep_ma = $&ivrep_ma"
.endc
.end
