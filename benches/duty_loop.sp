Clock buffer duty loop stability: loop gain from the clock path's transient gain and the sense path's AC response, and the settling of the running loop after a step

.include $ROOT/cells/vbuf.spice
.include $ROOT/cells/addro.spice

.param tstep=50n
.param tstop=120n
.param dvc=20m
.param istep=1u   ; moves the mean of CLK by more than 2 % of VDD at every corner and crossing
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam half={vdd/2}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* RUNNING MACRO
Ven en_src 0 {vdd}
Ren en_src en 50
Vtf tf_src 0 0
Rtf tf_src tf 50
Vctrl vctrl_src 0 0.9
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

* STEP
* A current step into the sense node moves the duty target, so the averaged CLK follows the closed-loop
* response T / (1 + T) that the overshoot conversion assumes. A step at CLKI or VDD would enter after the
* amplifier and give the disturbance response 1 / (1 + T) instead.
Istep 0 xdut.xclock.fb pwl(0 0 {tstep} 0 {tstep+100p} {istep})

* OPEN-LOOP CLOCK PATHS
* Two copies of the clock buffer see the running macro's own CLKI from an ideal copy, so the real ring and the
* divider's load shape their input. Their vc is held dvc above and below the running loop's vc.
Eclki clki_copy 0 xdut.clki 0 1
Ep3 p3_copy 0 xdut.p3 0 1
Xhigh p3_copy clk_high clki_copy vdd 0 clkbuf
Xlow p3_copy clk_low clki_copy vdd 0 clkbuf
Chigh clk_high 0 30f
Clow clk_low 0 30f
Bvc_high xhigh.vc 0 v=v(xdut.xclock.vc)+{dvc}
Bvc_low xlow.vc 0 v=v(xdut.xclock.vc)-{dvc}

* SENSE PATH FOR AC
* The clock path is replaced by its transient gain, so the operating point lands where the running loop
* sits. The inductor and the 1 F capacitor close that path at DC only, so the AC response runs from the
* source at CLK through the sense filter and the amplifier to vc with the loop open.
Xsense 0 clk_ac clki_ac vdd 0 clkbuf
Vsense clk_ac clk_dc dc 0 ac 1
Eclock clk_dc offset vc_held 0 -0.5
Voffset offset 0 {vdd}
Lhold xsense.vc vc_held 1e6
Chold vc_held 0 1

* START
* vc and the sense node start near where the loop runs at every corner, so the loop settles before the step.
.ic v(xdut.xcore.p1)=0 v(xdut.xclock.vc)=0.64 v(xdut.xclock.fb)={0.75*vdd}

.options method=trap

.control
set num_threads=1

* STEP WITH THE RING RUNNING
save v(clk) v(div8) v(clk_high) v(clk_low) v(xdut.xcore.p1) v(xdut.xclock.fb) v(xdut.xclock.vc) v(xhigh.vc) v(xlow.vc) v(xsense.vc) v(clk_ac)
tran 20p $&tstop 0 20p
wrdata duty_loop.dat v(clk) v(div8)
* ngspice ignores an .ic on a missing node, so the post step fails unless each node started where the .ic
* holds it.
meas tran p1_start find v(xdut.xcore.p1) at=0
meas tran vc_start find v(xdut.xclock.vc) at=0
meas tran fb_start find v(xdut.xclock.fb) at=0
print p1_start vc_start fb_start

* CLOCK PATH GAIN
* Read over exactly 16 periods, two DIV8 cycles, that end before the step.
let gain_from = tstep - 14n
meas tran t_first when v(clk)=$&half rise=1 td=$&gain_from
meas tran t_last when v(clk)=$&half rise=17 td=$&gain_from
meas tran clk_mean avg v(clk) from=$&t_first to=$&t_last
meas tran clk_high_mean avg v(clk_high) from=$&t_first to=$&t_last
meas tran clk_low_mean avg v(clk_low) from=$&t_first to=$&t_last
meas tran vc_mean avg v(xdut.xclock.vc) from=$&t_first to=$&t_last
meas tran vc_high_mean avg v(xhigh.vc) from=$&t_first to=$&t_last
meas tran vc_low_mean avg v(xlow.vc) from=$&t_first to=$&t_last
let clock_gain = (clk_high_mean - clk_low_mean) / (vc_high_mean - vc_low_mean)
let gain_end_ns = 1e9 * t_last
let step_at_ns = 1e9 * tstep
print clk_mean vc_mean clk_high_mean clk_low_mean vc_high_mean vc_low_mean clock_gain gain_end_ns step_at_ns

* SENSE PATH
alter eclock gain = $&clock_gain
let offset_dc = clk_mean - clock_gain * vc_mean
alter voffset dc = $&offset_dc
op
let vc_op = v(xsense.vc)
let clk_op = v(clk_ac)
print vc_op clk_op
ac dec 40 100k 20g
let loop = -tran1.clock_gain * v(xsense.vc) / v(clk_ac)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_dc = real(loop[0])
let dc_gain_db = loop_db[0]
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=$&f_unity
let pm_loop_deg = 180 + phase_unity
let f_unity_mhz = f_unity / 1e6
print loop_dc dc_gain_db f_unity_mhz pm_loop_deg
.endc
.end
