VCTRL buffer budget: supply current, loop gain with the core stopped, and VREP noise at 1 MHz

.include $ROOT/cells/vbuf.spice

.param vctrl=0.9
* The ring's mean current from VREP, 0.3 mA at 0.9 V and typical. A return is negative.
.param iring=0.3m

* SUPPLIES
* Each copy has its own VDDH source, so that the closed copy's current is the buffer path's alone.
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
Vnddh nvddh 0 {vddh}

* LOOP-GAIN COPY
* The core is stopped with its EN low, and the ring's mean current is drawn from VREP beside it. The loop is
* opened at the OTA's sense input, a gate, so voltage injection alone gives the loop gain.
Vlen len 0 {vdd}
Vltf ltf 0 0
Vlctrl lctrl 0 {vctrl}
Vlforce lforce 0 0.9
Xlshift_en len lenh lenhb vdd vddh 0 lshift
Xlshift_force ltf lsel lselb vdd vddh 0 lshift
Xlmux lctrl lforce lsel lselb lvin vddh 0 vmux
Xlbias lenh lenhb lvbp lvbs vddh 0 bias
Xlbuffer lvin lvfb lvrep lenh lenhb lvbp lvbs vddh 0 vbuf
Vinj lvfb lvrep dc 0 ac 1
Xlcore 0 0 0 0 0 0 lp3 vdd lvrep 0 core
Ilring lvrep 0 dc {iring}

* CLOSED COPY
* As the phase-noise estimate wires it: VCTRL selected from an ideal source and the ring as its mean current.
Vnen nen 0 {vdd}
Vntf ntf 0 0
Vnctrl nctrl 0 dc {vctrl} ac 1
Vnforce nforce 0 0.9
Xnshift_en nen nenh nenhb vdd nvddh 0 lshift
Xnshift_force ntf nsel nselb vdd nvddh 0 lshift
Xnmux nctrl nforce nsel nselb nvin nvddh 0 vmux
Xnbias nenh nenhb nvbp nvbs nvddh 0 bias
Xnbuffer nvin nvrep nvrep nenh nenhb nvbp nvbs nvddh 0 vbuf
Inring nvrep 0 dc {iring}

.nodeset v(lvbp)={vddh-0.9} v(lvbs)={vddh-1.0} v(nvbp)={vddh-0.9} v(nvbs)={vddh-1.0}

* KLU breaks .noise
.options sparse

.control
set num_threads=1

* CURRENTS
op
let vrep_v = v(nvrep)
let vddh_ua = -1e6 * i(vnddh)
let power_mw = 1e3 * vddh * (-i(vnddh))
let follower_ua = 1e6 * @n.xnbuffer.xnfol.nsg13_hv_nmos[ids]
let sink_ua = 1e6 * @n.xnbuffer.xnsink.nsg13_lv_nmos[ids]
let tail_ua = -1e6 * @n.xnbuffer.xota.xptail.nsg13_hv_pmos[ids]
let gm_pair_ms = 1e3 * @n.xnbuffer.xota.xpin1.nsg13_hv_pmos[gm]
let gm_follower_ms = 1e3 * @n.xnbuffer.xnfol.nsg13_hv_nmos[gm]
print vrep_v vddh_ua power_mw follower_ua sink_ua tail_ua gm_pair_ms gm_follower_ms

* LOOP GAIN
ac dec 40 10k 10g
let loop = -v(lvrep) / v(lvfb)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=$&f_unity
let pm_loop_deg = 180 + phase_unity
let f_unity_mhz = f_unity / 1e6
let dc_gain_db = loop_db[0]
* Gain margin over every point past the unity crossing whose phase is behind -180 degrees. It reads 200 dB
* when the phase stays ahead of -180 degrees up to 10 GHz.
let behind = (real(frequency) gt f_unity) * (real(loop_phase) le -180)
let gm_loop_db = -vecmax(real(loop_db) * behind - 200 * (1 - behind))
print dc_gain_db f_unity_mhz pm_loop_deg gm_loop_db

* VREP NOISE
noise v(nvrep) vnctrl lin 2 1e6 1e7 1
setplot noise1
let vrep_noise_nv = 1e9 * onoise_spectrum[0]
print vrep_noise_nv
.endc
.end
