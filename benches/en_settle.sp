Addro EN to VREP settling: TEST_FORCE high and VFORCE at 0.9 V, EN rises at code 16, VREP watched until it settles

.include $ROOT/cells/vbuf.spice
.include $ROOT/cells/addro.spice

.param ten_on=2n
.param tstop=1000n

* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* PINS
Ven en_src 0 pwl(0 0 {ten_on} 0 {ten_on+50p} {vdd})
Ren en_src en 50
Vtf tf_src 0 {vdd}
Rtf tf_src tf 50
Vctrl vctrl_src 0 0.6
Rctrl vctrl_src vctrl 1k
Vforce vforce_src 0 0.9
Rforce vforce_src vforce 50
Vb0 b0_src 0 0
Vb1 b1_src 0 0
Vb2 b2_src 0 0
Vb3 b3_src 0 0
Vb4 b4_src 0 {vdd}
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rb3 b3_src b3 1k
Rb4 b4_src b4 1k

* MACRO
Xdut vctrl vforce tf en b0 b1 b2 b3 b4 clk div8 vdd vddh 0 addro
Cclk clk 0 30f
Cdiv8 div8 0 28f ; the search logic's DIV8 net as routed (27.8 fF in the flow bench)

* Measurement filter, 1 ns, so that the ring's ripple on VREP does not count as unsettled.
Bprobe vsense 0 v=v(xdut.vrep)
Rfilt vsense vfilt 1k
Cfilt vfilt 0 1p

.options method=trap
.tran 20p {tstop} 0 20p

.control
set num_threads=1
save v(vfilt) v(clk)
run
meas tran vfinal avg v(vfilt) from=900n to=1000n
let band = 0.003
let low = vfinal - band
* VREP rises into the band from below; an overshoot past its top would show in overshoot_mv.
meas tran t_low when v(vfilt)=$&low cross=LAST
meas tran vpeak max v(vfilt) from=$&t_low to=1000n
let settle_ns = (t_low - 2n) * 1e9
let overshoot_mv = (vpeak - vfinal) * 1000
print vfinal settle_ns overshoot_mv
.endc
.end
