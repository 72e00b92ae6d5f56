Bias start-up: supplies ramp from zero, then EN is cycled with the supplies up

.include $ROOT/cells/vbuf.spice

.param tsettle=2u
.param toff={ramp+tsettle}
.param ton={toff+500n}
.param tstop={ton+tsettle}
.csparam toff={toff}
.csparam ton={ton}
.csparam tstop={tstop}
.csparam enh_half={vddh/2}

* SUPPLIES AND PINS
* The dc values hold only in the operating point, and the transient starts from zero on every source.
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vddh vddh 0 dc {vddh} pwl(0 0 {ramp} {vddh})
Ven en_src 0 dc {vdd} pwl(0 0 {ramp} {vdd} {toff} {vdd} {toff+50p} 0 {ton} 0 {ton+50p} {vdd})
Ren en_src en 50
Vtf tf_src 0 0
Rtf tf_src tf 50
Vctrl vctrl_src 0 dc 0.9 pwl(0 0 {ramp} 0.9)
Rctrl vctrl_src vctrl 1k
Vforce vforce_src 0 dc 0.9 pwl(0 0 {ramp} 0.9)
Rforce vforce_src vforce 50

* BUFFER GROUP
Xshift_en en enh enhb vdd vddh 0 lshift
Xshift_force tf sel selb vdd vddh 0 lshift
Xmux vctrl vforce sel selb vin vddh 0 vmux
Xbias enh enhb vbp vbs vddh 0 bias
Xbuffer vin vrep vrep enh enhb vbp vbs vddh 0 vbuf

* LIVE OPERATING POINT
* The loops also have a zero-current solution, so the reference point is steered to the live one and checked
* against the 10 uA design current.
.nodeset v(vbp)={vddh-0.9} v(vbs)={vddh-1.0} v(xbias.nsrc)=0.1 v(xbias.tsrc)=0.74

.options method=gear reltol=1e-4
.tran 1n {tstop}

.control
set num_threads=1
save enh vbp vbs vrep @n.xbias.xrg.nr1[ibody] @n.xbias.xrt.nr1[ibody]
+ @n.xbias.xngs.nsg13_hv_nmos[ids] @n.xbias.xnts.nsg13_hv_nmos[ids]
+ enhb xbias.gsense xbias.gkick xbias.tsense xbias.tkick xbias.ngate xbias.tgate vdd vddh

* OPERATING POINT
op
let gm_op = -@n.xbias.xrg.nr1[ibody]
let th_op = -@n.xbias.xrt.nr1[ibody]
let standing = 1e6 * (@n.xbias.xngs.nsg13_hv_nmos[ids] + @n.xbias.xnts.nsg13_hv_nmos[ids])
print gm_op th_op v(vbp) v(vbs) v(vrep) standing

* RAMP AND ENABLE CYCLE
run
let gm = -@n.xbias.xrg.nr1[ibody]
let th = -@n.xbias.xrt.nr1[ibody]
let tend = tstop - 1n
meas tran gm_ramp find gm at=$&toff
meas tran th_ramp find th at=$&toff
meas tran gm_cycle find gm at=$&tend
meas tran th_cycle find th at=$&tend
let toff_end = ton - 1n
meas tran gm_off find gm at=$&toff_end
meas tran th_off find th at=$&toff_end

* RESTART TIME
let gm_90 = 0.9 * op1.gm_op
let th_90 = 0.9 * op1.th_op
meas tran enh_rise when v(enh)=$&enh_half rise=1 td=$&ton
let late = time gt enh_rise
let gm_t90 = vecmin(time + 1 - late * (gm ge gm_90))
let th_t90 = vecmin(time + 1 - late * (th ge th_90))
let restart_gm_ns = 1e9 * (gm_t90 - enh_rise)
let restart_th_ns = 1e9 * (th_t90 - enh_rise)

* WORST RATIO
let ratios = vector(4)
let ratios[0] = gm_ramp / op1.gm_op
let ratios[1] = th_ramp / op1.th_op
let ratios[2] = gm_cycle / op1.gm_op
let ratios[3] = th_cycle / op1.th_op
let worst = abs(ratios - 1)
let pick = 0
let k = 1
while k < 4
  if worst[k] > worst[pick]
    let pick = k
  end
  let k = k + 1
end
let ibias_ratio = ratios[pick]
let ratio_gm_ramp = ratios[0]
let ratio_th_ramp = ratios[1]
let ratio_gm_cycle = ratios[2]
let ratio_th_cycle = ratios[3]
let design_ratio_gm = op1.gm_op / 10u
let design_ratio_th = op1.th_op / 10u
let startup_standing_ua = op1.standing
let off_gm_ua = 1e6 * gm_off
let off_th_ua = 1e6 * th_off
print ratio_gm_ramp ratio_th_ramp ratio_gm_cycle ratio_th_cycle restart_gm_ns restart_th_ns
print design_ratio_gm design_ratio_th startup_standing_ua off_gm_ua off_th_ua ibias_ratio
.endc
.end
