HAYROT feedback transconductor range and isolation
* Bias, GFB and the common-mode loop at code 15, CH1 held at VDD/2. The outputs
* ramp apart to plus and minus 0.23 V a side (full scale with 1 dB of peaking),
* and an AC run reads CH1 to CH4 through GFB into the history capacitance.

.param code=15 swing=0.23

vdd vdd 0 {vdd}
vpd pd 0 0
vclamp clamp 0 0
vclampb clampb 0 {vdd}
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

* level-shifter phases, 32 MHz each, through 200 ohm
vla lasrc 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 15.025n 31.25n)
vlb lbsrc 0 pulse(0 {vdd} 15.925n 0.1n 0.1n 15.025n 31.25n)
vlab labsrc 0 pulse({vdd} 0 0.3n 0.1n 0.1n 15.025n 31.25n)
vlbb lbbsrc 0 pulse({vdd} 0 15.925n 0.1n 0.1n 15.025n 31.25n)
rla lasrc la 200
rlb lbsrc lb 200
rlab labsrc lab 200
rlbb lbbsrc lbb 200

* outputs ramp apart from 2 us to 6 us, through 1 kOhm
vop opsrc 0 pwl(0 {vdd/2 - swing} 2u {vdd/2 - swing} 6u {vdd/2 + swing})
von onsrc 0 pwl(0 {vdd/2 + swing} 2u {vdd/2 + swing} 6u {vdd/2 - swing})
rop opsrc ch4p 1k
ron onsrc ch4n 1k

* CH1 held at mid supply, currents measured
vch1p ch1p 0 {vdd/2}
vch1n ch1n 0 {vdd/2}

xbias vdd 0 pd la lab lb lbb iginn iginp ifbn ifbp ifbn2 ifbp2 icm vcm rst por bias
xcmfb vdd 0 ch1p ch1n rst icm icmn icmp la lab lb lbb cmfb
xgfb vdd 0 ch4p ch4n ch1p ch1n rst ifbn ifbp ifbn2 ifbp2 icmn icmp t0 t1 t2 t3 la lab lb lbb clamp clampb gm_fb

* GIN replica loads keep the bias block's outputs in compliance
xloadginn iginn iginn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xloadginp iginp iginp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
option klu
save i(vch1p) v(ch4p) v(ch4n)
tran 1n 6u 0 2n
* current out of CH1P at three points of the ramp, window of 10 periods
meas tran i_low avg i(vch1p) from=2.0u to=2.156u
meas tran i_mid avg i(vch1p) from=3.922u to=4.078u
meas tran i_high avg i(vch1p) from=5.844u to=6u
meas tran i_q1 avg i(vch1p) from=2.922u to=3.078u
meas tran i_q3 avg i(vch1p) from=4.922u to=5.078u
* per side, current change per volt of OUTP over each part of the ramp
let gfb_low_ua_per_v = 1e6*(i_mid - i_low)/0.23
let gfb_high_ua_per_v = 1e6*(i_high - i_mid)/0.23
let gfb_small_ua_per_v = 1e6*(i_q3 - i_q1)/0.23
let peak_current_ua = 1e6*max(abs(i_high - i_mid), abs(i_mid - i_low))
let compression_pct = 100*(1 - 0.5*(gfb_low_ua_per_v + gfb_high_ua_per_v)/gfb_small_ua_per_v)
print gfb_small_ua_per_v gfb_low_ua_per_v gfb_high_ua_per_v peak_current_ua compression_pct
.endc
.end
