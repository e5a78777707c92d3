HAYROT common-mode detector transconductance
* Bias, the loop and GFB with phases from bench sources. CH1 carries a 0.8 MHz
* differential tone around RST and a common-mode error, each side through
* 1 kOhm into 4 pF. A second loop sees CH1 held apart and reads its load.

.param tone=0.8e6 error=10m held=0.3
* two tone periods a segment, the second one measured
.param segment=2.5u start=2.5u

vdd vdd 0 {vdd}
vpd pd 0 0
vclamp clamp 0 0
vclampb clampb 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}

* refresh phases P1 and P3, once every five periods, 0.5 ns gaps and 100 ps edges, through 200 ohm
.param period=15.625n gap=0.5n edge=100p
.param high={period - gap - 2*edge}
vp1 p1s 0 pulse(0 {vdd} {0*period + gap/2} {edge} {edge} {high} {5*period})
vp3 p3s 0 pulse(0 {vdd} {2*period + gap/2} {edge} {edge} {high} {5*period})
vp1b p1bs 0 pulse({vdd} 0 {0*period + gap/2} {edge} {edge} {high} {5*period})
vp3b p3bs 0 pulse({vdd} 0 {2*period + gap/2} {edge} {edge} {high} {5*period})
rp1 p1s p1 200
rp3 p3s p3 200
rp1b p1bs p1b 200
rp3b p3bs p3b 200

* level-shifter phases, 32 MHz each, through 200 ohm
vla lasrc 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 15.025n 31.25n)
vlb lbsrc 0 pulse(0 {vdd} 15.925n 0.1n 0.1n 15.025n 31.25n)
vlab labsrc 0 pulse({vdd} 0 0.3n 0.1n 0.1n 15.025n 31.25n)
vlbb lbbsrc 0 pulse({vdd} 0 15.925n 0.1n 0.1n 15.025n 31.25n)
rla lasrc la 200
rlb lbsrc lb 200
rlab labsrc lab 200
rlbb lbbsrc lbb 200

* Tone and error
* Half-swing 0, 0.2, 0.3 and 0.45 V, each with the error low and then high.
* Every change falls on a zero of the tone.
.param s1={start + segment} s2={start + 2*segment} s3={start + 3*segment}
.param s4={start + 4*segment} s5={start + 5*segment} s6={start + 6*segment}
.param s7={start + 7*segment} ramp=10n
vamp amp 0 pwl(0 0 {s2} 0 {s2+ramp} 0.2 {s4} 0.2 {s4+ramp} 0.3 {s6} 0.3 {s6+ramp} 0.45)
verr err 0 pwl(0 {-error} {s1} {-error} {s1+ramp} {error} {s2} {error} {s2+ramp} {-error}
+ {s3} {-error} {s3+ramp} {error} {s4} {error} {s4+ramp} {-error} {s5} {-error} {s5+ramp} {error}
+ {s6} {error} {s6+ramp} {-error} {s7} {-error} {s7+ramp} {error})
bsrcp srcp 0 v = v(rst) + v(err) + v(amp)*sin(2*pi*{tone}*time)
bsrcn srcn 0 v = v(rst) + v(err) - v(amp)*sin(2*pi*{tone}*time)
vmeasp srcp drvp 0
vmeasn srcn drvn 0
rdrvp drvp ch1p 1k
rdrvn drvn ch1n 1k
chistp ch1p 0 4p
chistn ch1n 0 4p

* GFB at rest, its outputs at RST
eoutp ch4p 0 rst 0 1
eoutn ch4n 0 rst 0 1

xbias vdd 0 pd la lab lb lbb iginn iginp ifbn ifbp ifbn2 ifbp2 icm vcm rst por bias
vsupply vdd vddloop 0
xcmfb vddloop 0 ch1p ch1n rst icm icmn icmp p1 p1b p3 p3b cmfb
xgfb vdd 0 ch4p ch4n ch1p ch1n rst ifbn ifbp ifbn2 ifbp2 icmn icmp t0 t1 t2 t3 la lab lb lbb clamp clampb gm_fb

* GIN replica loads keep the bias block's outputs in compliance
xloadginn iginn iginn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xloadginp iginp iginp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load on CH1
* A second loop with CH1 held 0.3 V either side of RST and its outputs into
* copies of the GFB steering diodes. Its bias is a bench source.
bheldp heldp 0 v = v(rst) + {held}
bheldn heldn 0 v = v(rst) - {held}
vloadp heldp loadp 0
vloadn heldn loadn 0
iloadbias vdd icmload 2u
xload vdd 0 loadp loadn rst icmload icmnload icmpload p1 p1b p3 p3b cmfb
xloaddn icmnload icmnload 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloaddp icmpload icmpload vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* one array unit on a 0.1 V/us ramp, for CS at the corner
vunit unit 0 pwl(0 0 22.5u 2.25)
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* CH1 common mode against RST
bcm cm 0 v = (v(ch1p) + v(ch1n))/2 - v(rst)
bdetector detector 0 v = v(xcmfb.detector) - v(rst)

.control
set num_threads=1
option klu
save v(cm) v(detector) i(vmeasp) i(vmeasn) i(vsupply) i(vloadp) i(vloadn) i(vunit)
tran 1n 22.5u 0 2n

* one tone period at the end of each segment
meas tran cm_rest_low avg v(cm) from=3.75u to=5u
meas tran ip_rest_low avg i(vmeasp) from=3.75u to=5u
meas tran in_rest_low avg i(vmeasn) from=3.75u to=5u
meas tran detector_rest_low avg v(detector) from=3.75u to=5u
meas tran cm_rest_high avg v(cm) from=6.25u to=7.5u
meas tran ip_rest_high avg i(vmeasp) from=6.25u to=7.5u
meas tran in_rest_high avg i(vmeasn) from=6.25u to=7.5u
meas tran detector_rest_high avg v(detector) from=6.25u to=7.5u
meas tran cm_200mv_low avg v(cm) from=8.75u to=10u
meas tran ip_200mv_low avg i(vmeasp) from=8.75u to=10u
meas tran in_200mv_low avg i(vmeasn) from=8.75u to=10u
meas tran detector_200mv_low avg v(detector) from=8.75u to=10u
meas tran cm_200mv_high avg v(cm) from=11.25u to=12.5u
meas tran ip_200mv_high avg i(vmeasp) from=11.25u to=12.5u
meas tran in_200mv_high avg i(vmeasn) from=11.25u to=12.5u
meas tran detector_200mv_high avg v(detector) from=11.25u to=12.5u
meas tran cm_300mv_low avg v(cm) from=13.75u to=15u
meas tran ip_300mv_low avg i(vmeasp) from=13.75u to=15u
meas tran in_300mv_low avg i(vmeasn) from=13.75u to=15u
meas tran detector_300mv_low avg v(detector) from=13.75u to=15u
meas tran cm_300mv_high avg v(cm) from=16.25u to=17.5u
meas tran ip_300mv_high avg i(vmeasp) from=16.25u to=17.5u
meas tran in_300mv_high avg i(vmeasn) from=16.25u to=17.5u
meas tran detector_300mv_high avg v(detector) from=16.25u to=17.5u
meas tran cm_450mv_low avg v(cm) from=18.75u to=20u
meas tran ip_450mv_low avg i(vmeasp) from=18.75u to=20u
meas tran in_450mv_low avg i(vmeasn) from=18.75u to=20u
meas tran detector_450mv_low avg v(detector) from=18.75u to=20u
meas tran cm_450mv_high avg v(cm) from=21.25u to=22.5u
meas tran ip_450mv_high avg i(vmeasp) from=21.25u to=22.5u
meas tran in_450mv_high avg i(vmeasn) from=21.25u to=22.5u
meas tran detector_450mv_high avg v(detector) from=21.25u to=22.5u

* per side, current drawn from CH1 per volt of common-mode error
let gm_rest_ua_per_v = 0.5e6*(ip_rest_high - ip_rest_low + in_rest_high - in_rest_low)/(cm_rest_high - cm_rest_low)
let gm_200mv_ua_per_v = 0.5e6*(ip_200mv_high - ip_200mv_low + in_200mv_high - in_200mv_low)/(cm_200mv_high - cm_200mv_low)
let gm_300mv_ua_per_v = 0.5e6*(ip_300mv_high - ip_300mv_low + in_300mv_high - in_300mv_low)/(cm_300mv_high - cm_300mv_low)
let gm_450mv_ua_per_v = 0.5e6*(ip_450mv_high - ip_450mv_low + in_450mv_high - in_450mv_low)/(cm_450mv_high - cm_450mv_low)
let ratio_200mv = gm_200mv_ua_per_v/gm_rest_ua_per_v
let ratio_300mv = gm_300mv_ua_per_v/gm_rest_ua_per_v
let ratio_450mv = gm_450mv_ua_per_v/gm_rest_ua_per_v
print gm_rest_ua_per_v gm_200mv_ua_per_v gm_300mv_ua_per_v gm_450mv_ua_per_v
print ratio_200mv ratio_300mv ratio_450mv

* detector gain and offset, against RST
let detector_gain_rest = (detector_rest_high - detector_rest_low)/(cm_rest_high - cm_rest_low)
let detector_offset_rest_mv = 1e3*(detector_rest_low - detector_gain_rest*cm_rest_low)
let detector_gain_200mv = (detector_200mv_high - detector_200mv_low)/(cm_200mv_high - cm_200mv_low)
let detector_offset_200mv_mv = 1e3*(detector_200mv_low - detector_gain_200mv*cm_200mv_low)
let detector_gain_300mv = (detector_300mv_high - detector_300mv_low)/(cm_300mv_high - cm_300mv_low)
let detector_offset_300mv_mv = 1e3*(detector_300mv_low - detector_gain_300mv*cm_300mv_low)
let detector_gain_450mv = (detector_450mv_high - detector_450mv_low)/(cm_450mv_high - cm_450mv_low)
let detector_offset_450mv_mv = 1e3*(detector_450mv_low - detector_gain_450mv*cm_450mv_low)
print detector_gain_rest detector_gain_200mv detector_gain_300mv detector_gain_450mv
print detector_offset_rest_mv detector_offset_200mv_mv detector_offset_300mv_mv detector_offset_450mv_mv

* the load's currents, ten periods at the end
meas tran iloadp avg i(vloadp) from=21.875u to=22.5u
meas tran iloadn avg i(vloadn) from=21.875u to=22.5u
let load_conductance_us = 1e6*0.5*(iloadp - iloadn)/0.3
* against 5 % of CS f at 64 MHz
meas tran iunit avg i(vunit) from=21.875u to=22.5u
let unit_ff = -1e10*iunit
let load_budget_us = 0.05*unit_ff*1e-15*64e6*1e6
let load_share_of_budget = load_conductance_us/load_budget_us
print load_conductance_us unit_ff load_budget_us load_share_of_budget

meas tran isupply avg i(vsupply) from=21.875u to=22.5u
let loop_supply_ua = 1e6*isupply
print loop_supply_ua
.endc
.end
