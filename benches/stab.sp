VCTRL buffer stability: loop gain with the core stopped, and the step response with the ring running

.include $ROOT/cells/vbuf.spice
.include $ROOT/cells/addro.spice

.param step={vctrl > 0.85 ? -0.05 : 0.05}
.param tstep=40n
.param tstop=80n
.csparam tstop={tstop}
.csparam step_at={tstep}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* LOOP-GAIN COPY
* The core is held stopped with its EN low while the buffer runs, and the loop is opened at the OTA's
* sense input. The sense input is a gate, so voltage injection alone gives the loop gain.
Vlen len_src 0 {vdd}
Rlen len_src len 50
Vltf ltf_src 0 0
Rltf ltf_src ltf 50
Vlctrl lctrl_src 0 dc {vctrl}
Rlctrl lctrl_src lctrl 1k
Vlforce lforce_src 0 0.9
Rlforce lforce_src lforce 50
Xlshift_en len lenh lenhb vdd vddh 0 lshift
Xlshift_force ltf lsel lselb vdd vddh 0 lshift
Xlmux lctrl lforce lsel lselb lvin vddh 0 vmux
Xlbias lenh lenhb lvbp lvbs vddh 0 bias
Xlbuffer lvin lvfb lvrep lenh lenhb lvbp lvbs vddh 0 vbuf
Vinj lvfb lvrep dc 0 ac 1
Xlcore 0 0 0 0 0 0 lp3 vdd lvrep 0 core
Xlclock lp3 lclk lclki vdd 0 clkbuf
Clclk lclk 0 30f

* RUNNING COPY
Ven en_src 0 {vdd}
Ren en_src en 50
Vtf tf_src 0 0
Rtf tf_src tf 50
Vctrl vctrl_src 0 pwl(0 {vctrl} {tstep} {vctrl} {tstep+100p} {vctrl+step})
Rctrl vctrl_src vctrl 1k
Vforce vforce_src 0 0.9
Rforce vforce_src vforce 50
Vb0 b0_src 0 0
Vb1 b1_src 0 0
Vb2 b2_src 0 0
Vb3 b3_src 0 0
Vb4 b4_src 0 {vdd}
Rb0 b0_src b0 50
Rb1 b1_src b1 50
Rb2 b2_src b2 50
Rb3 b3_src b3 50
Rb4 b4_src b4 50
Xdut vctrl vforce tf en b0 b1 b2 b3 b4 clk div8 vdd vddh 0 addro
Cclk clk 0 30f
Cdiv8 div8 0 28f ; the search logic's DIV8 net as routed (27.8 fF in the flow bench)

.nodeset v(lvbp)={vddh-0.9} v(lvbs)={vddh-1.0} v(xdut.vbp)={vddh-0.9} v(xdut.vbs)={vddh-1.0}
.ic v(xdut.xcore.p1)=0

.options method=trap

.control
set num_threads=1

* LOOP GAIN
op
let lvrep_op = v(lvrep)
print lvrep_op
ac dec 40 10k 10g
let loop = -v(lvrep) / v(lvfb)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=$&f_unity
let pm_loop_deg = 180 + phase_unity
let f_unity_mhz = f_unity / 1e6
let dc_gain_db = loop_db[0]
let step_at_ns = step_at * 1e9
print dc_gain_db f_unity_mhz pm_loop_deg step_at_ns

* STEP WITH THE RING RUNNING
save v(clk) v(xdut.vrep) v(xdut.xbuffer.gate) v(xdut.xcore.p1)
tran 20p $&tstop 0 20p
wrdata step.dat v(clk) v(xdut.vrep)
* ngspice ignores an .ic on a missing node, so the post step fails unless P1 started where the .ic holds it.
meas tran p1_start find v(xdut.xcore.p1) at=0
print p1_start
.endc
.end
