Addro whole circuit: EN rises at code 16 and VCTRL 0.9 V, four REFCLK periods counted in d_cosim, EN falls

.include $ROOT/cells/vbuf.spice
.include $ROOT/cells/addro.spice

.param tref=20n
.param ten_on=2n
.param ten_off=380n
.param tstop=406n

* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* PINS
Ven en_src 0 pwl(0 0 {ten_on} 0 {ten_on+50p} {vdd} {ten_off} {vdd} {ten_off+50p} 0)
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
Vref ref_src 0 pulse(0 {vdd} 10n 100p 100p {tref/2-100p} {tref})
Rref ref_src refclk 50
Cref refclk 0 5f

* MACRO
Xdut vctrl vforce tf en b0 b1 b2 b3 b4 clk div8 vdd vddh 0 addro
Cclk clk 0 30f
Cdiv8 div8 0 28f ; the search logic's DIV8 net as routed (27.8 fF in the flow bench)

* COUNTER
* Bridge delays are set to 1 ps, because the XSPICE default of 1 ns would shift the window against DIV8.
Abridge [en refclk div8] [en_d refclk_d div8_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Acount [en_d refclk_d div8_d] [done_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] counter
.model counter d_cosim simulation="$ROOT/build/rtl/counter_run.so" delay=1p
Aout [done_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] [done q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)

.options method=trap
.tran 20p {tstop} 0 20p

.control
set num_threads=1
save v(clk) v(refclk) v(xdut.vrep) v(done) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vdd) i(vddh) v(vdd) v(vddh)
run
let half = v(vdd)[0] / 2

* COUNT
* The counter waits 12 REFCLK periods after EN for VREP to settle (about 180 ns at typical, more in the cold), so the
* window opens on the thirteenth REFCLK rise and closes four periods later.
meas tran t_open when v(refclk)=$&half rise=13
meas tran t_close when v(refclk)=$&half rise=17
meas tran t_done when v(done)=0.5 rise=1
let t_read = t_done + 1n
let count = 0
let weight = 1
foreach bit q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
  meas tran level find v($bit) at=$&t_read
  if level > 0.5
    let count = count + weight
  end
  let weight = weight * 2
end

* FREQUENCY OVER THE WINDOW
meas tran c_first when v(clk)=$&half rise=1 td=$&t_open
meas tran c_last when v(clk)=$&half rise=101 td=$&t_open
let f_ghz = 100 / (c_last - c_first) / 1e9
let count_expected = f_ghz * 1e9 * (t_close - t_open) / 8
let count_err = abs(count - count_expected)

* POWER OVER WHOLE PERIODS
meas tran i_vdd avg i(vdd) from=$&c_first to=$&c_last
meas tran i_vddh avg i(vddh) from=$&c_first to=$&c_last
let power_mw = -1000 * (v(vdd)[0] * i_vdd + v(vddh)[0] * i_vddh)
let i_vddh_ma = -1000 * i_vddh

* CLOCK AND VREP
meas tran c_fall when v(clk)=$&half fall=1 td=$&c_first
meas tran c_next when v(clk)=$&half rise=2 td=$&t_open
let duty_pct = 100 * (c_fall - c_first) / (c_next - c_first)
meas tran vrep_window avg v(xdut.vrep) from=$&t_open to=$&t_close
let vrep_err_mv = 1000 * abs(vrep_window - 0.9)
meas tran vrep_standby_v find v(xdut.vrep) at=405n

print count count_expected count_err f_ghz power_mw i_vddh_ma duty_pct vrep_err_mv vrep_standby_v
.endc
.end
