HAYROT common-mode detector through power-down
* Bias and the loop with phases, PD and CLAMP from bench sources. CH1 is held
* apart and off RST until power-down ties it to RST, as the array does.

.param held=0.3 error=30m edge=100p
.param enter=3u leave=6u release={leave + 4*15.625n}

vdd vdd 0 {vdd}
vpd pd 0 pwl(0 0 {enter} 0 {enter+edge} {vdd} {leave} {vdd} {leave+edge} 0)
vclamp clamp 0 pwl(0 0 {enter} 0 {enter+edge} {vdd} {release} {vdd} {release+edge} 0)
vclampb clampb 0 pwl(0 {vdd} {enter} {vdd} {enter+edge} 0 {release} 0 {release+edge} {vdd})

* refresh phases P1 and P3, once every five periods, both on in power-down as
* the sequencer holds them, through 200 ohm
.param period=15.625n gap=0.5n
.param high={period - gap - 2*edge}
vp1 p1free 0 pulse(0 {vdd} {0*period + gap/2} {edge} {edge} {high} {5*period})
vp3 p3free 0 pulse(0 {vdd} {2*period + gap/2} {edge} {edge} {high} {5*period})
bp1 p1s 0 v = max(v(p1free), v(pd))
bp3 p3s 0 v = max(v(p3free), v(pd))
bp1b p1bs 0 v = {vdd} - v(p1s)
bp3b p3bs 0 v = {vdd} - v(p3s)
rp1 p1s p1 200
rp3 p3s p3 200
rp1b p1bs p1b 200
rp3b p3bs p3b 200

* level-shifter phases, 32 MHz each, both low in power-down, through 200 ohm
vla lasrc 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 15.025n 31.25n)
vlb lbsrc 0 pulse(0 {vdd} 15.925n 0.1n 0.1n 15.025n 31.25n)
blagated lagated 0 v = v(lasrc)*(1 - v(pd)/{vdd})
blbgated lbgated 0 v = v(lbsrc)*(1 - v(pd)/{vdd})
blabgated labgated 0 v = {vdd} - v(lagated)
blbbgated lbbgated 0 v = {vdd} - v(lbgated)
rla lagated la 200
rlb lbgated lb 200
rlab labgated lab 200
rlbb lbbgated lbb 200

* CH1 held apart and off RST while running, at RST from power-down on
bsrcp srcp 0 v = v(rst) + ({error} + {held})*(time < {enter} ? 1 : 0)
bsrcn srcn 0 v = v(rst) + ({error} - {held})*(time < {enter} ? 1 : 0)
rdrvp srcp ch1p 1k
rdrvn srcn ch1n 1k
chistp ch1p 0 4p
chistn ch1n 0 4p

xbias vdd 0 pd la lab lb lbb iginn iginp ifbn ifbp ifbn2 ifbp2 icm vcm rst por bias
xcmfb vdd 0 ch1p ch1n rst icm icmn icmp p1 p1b p3 p3b cmfb

* bias outputs and the loop's currents into copies of their loads
xloadginn iginn iginn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xloadginp iginp iginp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadfbn ifbn ifbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadfbp ifbp ifbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xloadfbn2 ifbn2 ifbn2 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
xloadfbp2 ifbp2 ifbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=11.18 ps=11.18
xloaddn icmn icmn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloaddp icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector and plates against RST
bdetector detector 0 v = v(xcmfb.detector) - v(rst)
bplate plate 0 v = max(max(abs(v(xcmfb.platep) - v(rst)), abs(v(xcmfb.platen) - v(rst))),
+ abs(v(xcmfb.shared) - v(rst)))
bcm cm 0 v = (v(ch1p) + v(ch1n))/2 - v(rst)

.control
set num_threads=1
option klu
save v(detector) v(plate) v(cm) v(rst)
tran 1n 8u 0 2n
* running, in power-down, and after wake-up
meas tran detector_running avg v(detector) from=2.5u to=3u
meas tran detector_down avg v(detector) from=5.5u to=6u
meas tran plate_down max v(plate) from=5.5u to=6u
meas tran detector_woken avg v(detector) from=7.5u to=8u
meas tran cm_woken avg v(cm) from=7.5u to=8u
let detector_running_mv = 1e3*detector_running
let detector_down_mv = 1e3*detector_down
let plate_down_mv = 1e3*plate_down
let detector_woken_mv = 1e3*(detector_woken - cm_woken)
print detector_running_mv detector_down_mv plate_down_mv detector_woken_mv
.endc
.end
