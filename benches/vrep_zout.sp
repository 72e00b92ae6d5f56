VREP source impedance: the buffer path closed on VREP, the ring stood in for by the current it returns

.include $ROOT/cells/vbuf.spice

.param vctrl=0.9
.param iring=0.3m

* SUPPLIES AND PINS
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
Ven en 0 {vdd}
Vtf tf 0 0
Vctrl vctrl 0 {vctrl}
Vforce vforce 0 0.9

* BUFFER PATH
Xshift_en en enh enhb vdd vddh 0 lshift
Xshift_force tf sel selb vdd vddh 0 lshift
Xmux vctrl vforce sel selb vin vddh 0 vmux
Xbias enh enhb vbp vbs vddh 0 bias
Xbuffer vin vrep vrep enh enhb vbp vbs vddh 0 vbuf

* RING LOAD AND PROBE
* The core alone draws 0.30 mA from VREP at 0.9 V, code 0 and typical (a core_trim deck run to 120 ns), which the
* follower carries on top of its sink.
Iring vrep 0 dc {iring}
Iprobe 0 vrep dc 0 ac 1

.nodeset v(vbp)={vddh-0.9} v(vbs)={vddh-1.0}

.control
set num_threads=1
op
ac dec 40 100k 10g
* Admittance of the source: its real part is the follower's output conductance, and what the loop adds below its
* unity-gain frequency reads as a shunt inductance.
let y = 1 / v(vrep)
let g = real(y)
let b = imag(y)
meas ac g_ring find g at=2e9
meas ac g_mid find g at=200e6
meas ac b_high find b at=2e9
meas ac b_low find b at=1e6
let c_out_pf = 1e12 * b_high / (2 * pi * 2e9)
let b_loop = b_low - 2 * pi * 1e6 * c_out_pf * 1e-12
let l_out_nh = -1e9 / (2 * pi * 1e6 * b_loop)
let r_out_ohm = 1 / g_ring
let r_mid_ohm = 1 / g_mid
print r_out_ohm r_mid_ohm c_out_pf l_out_nh
.endc
.end
