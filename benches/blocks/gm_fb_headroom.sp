HAYROT feedback transconductor headroom
* Bias, GFB and the common-mode loop at a code, CH1 and CH4 held about RST. At
* each operating point CH4 steps by 20 mV differential to read GFB and each
* pair's share, and every input device and tail's margin over its saturation
* voltage is read.

.param code=15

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

* Operating points, 2 us each from 2 us: CH1 and CH4 differential offsets
* rest; CH1 +0.15 V; CH1 +0.3 V; CH4 +0.36 V; CH4 +0.36 V with CH1 -0.3 V
* (CH1 low under a high gate, the NMOS pair's worst case); CH4 +0.36 V with
* CH1 +0.4 V, in phase as at 200 kHz
vd1 d1 0 pwl(0 0 4u 0 4.01u 0.15 6u 0.15 6.01u 0.3 8u 0.3 8.01u 0 10u 0 10.01u -0.3 12u -0.3 12.01u 0.4)
vd4 d4 0 pwl(0 0 8u 0 8.01u 0.36 14u 0.36)
* the 20 mV differential step in the second half of each point
vstep s4 0 pulse(-0.01 0.01 3u 10n 10n 0.99u 2u)

* CH1 and CH4 about RST
bch1p ch1p_src 0 v = v(rst) + 0.5*v(d1)
bch1n ch1n_src 0 v = v(rst) - 0.5*v(d1)
vmp ch1p_src ch1p 0
vmn ch1n_src ch1n 0
bch4p ch4p 0 v = v(rst) + 0.5*(v(d4) + v(s4))
bch4n ch4n 0 v = v(rst) - 0.5*(v(d4) + v(s4))

xbias vdd 0 pd la lab lb lbb iginn iginp ifbn ifbp ifbn2 ifbp2 icm vcm rst por bias
xcmfb vdd 0 ch1p ch1n rst icm icmn icmp la lab lb lbb cmfb
xgfb vdd 0 ch4p ch4n ch1p ch1n rst ifbn ifbp ifbn2 ifbp2 icmn icmp t0 t1 t2 t3 la lab lb lbb clamp clampb gm_fb

* GIN replica loads keep the bias block's outputs in compliance
xloadginn iginn iginn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xloadginp iginp iginp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
option klu
save i(vmp) i(vmn) v(vdd) v(rst) v(ifbn2) v(ifbp2) v(ch1p) v(ch1n)
+ v(xgfb.sn1) v(xgfb.sn2) v(xgfb.sp1) v(xgfb.sp2) v(xgfb.gn1)
+ @m.xgfb.xmn1.msky130_fd_pr__nfet_01v8[vdsat] @m.xgfb.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xgfb.xmp1.msky130_fd_pr__pfet_01v8[vdsat] @m.xgfb.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xgfb.xtailn1.x1.msky130_fd_pr__nfet_01v8[vdsat] @m.xgfb.xtailn2.x1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xgfb.xtailp1.x1.msky130_fd_pr__pfet_01v8[vdsat] @m.xgfb.xtailp2.x1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xgfb.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xgfb.xmn2.msky130_fd_pr__nfet_01v8[id]
+ @m.xgfb.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xgfb.xmp2.msky130_fd_pr__pfet_01v8[id]
tran 1n 14u 0 2n

* Differential currents, GFB and each pair
let total = i(vmn) - i(vmp)
let npair = @m.xgfb.xmn1.msky130_fd_pr__nfet_01v8[id] - @m.xgfb.xmn2.msky130_fd_pr__nfet_01v8[id]
let ppair = @m.xgfb.xmp1.msky130_fd_pr__pfet_01v8[id] - @m.xgfb.xmp2.msky130_fd_pr__pfet_01v8[id]

* Margins over saturation, the smaller side of each
let in1 = v(ch1p) - v(xgfb.sn1) - @m.xgfb.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let in2 = v(ch1n) - v(xgfb.sn2) - @m.xgfb.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let ip1 = v(xgfb.sp1) - v(ch1p) - abs(@m.xgfb.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let ip2 = v(xgfb.sp2) - v(ch1n) - abs(@m.xgfb.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let tn1 = v(xgfb.sn1) - @m.xgfb.xtailn1.x1.msky130_fd_pr__nfet_01v8[vdsat]
let tn2 = v(xgfb.sn2) - @m.xgfb.xtailn2.x1.msky130_fd_pr__nfet_01v8[vdsat]
let tp1 = v(vdd) - v(xgfb.sp1) - abs(@m.xgfb.xtailp1.x1.msky130_fd_pr__pfet_01v8[vdsat])
let tp2 = v(vdd) - v(xgfb.sp2) - abs(@m.xgfb.xtailp2.x1.msky130_fd_pr__pfet_01v8[vdsat])
let input_n = (in1 lt in2)*in1 + (in1 ge in2)*in2
let input_p = (ip1 lt ip2)*ip1 + (ip1 ge ip2)*ip2
let tail_n = (tn1 lt tn2)*tn1 + (tn1 ge tn2)*tn2
let tail_p = (tp1 lt tp2)*tp1 + (tp1 ge tp2)*tp2

* Each point over the last 8 phase periods of each half
foreach point 0 1 2 3 4 5
  let low_from = 2.75e-6 + 2e-6*$point
  let low_to = low_from + 0.25e-6
  let high_from = low_from + 1e-6
  let high_to = high_from + 0.25e-6
  foreach name total npair ppair
    meas tran low_{$name} avg {$name} from=$&low_from to=$&low_to
    meas tran high_{$name} avg {$name} from=$&high_from to=$&high_to
    let {$name}_ua_per_v_{$point} = 1e6*(high_{$name} - low_{$name})/0.02
  end
  foreach name input_n input_p tail_n tail_p
    meas tran {$name}_margin_v_{$point} avg {$name} from=$&high_from to=$&high_to
  end
end
print total_ua_per_v_0 total_ua_per_v_1 total_ua_per_v_2 total_ua_per_v_3 total_ua_per_v_4 total_ua_per_v_5
print npair_ua_per_v_0 npair_ua_per_v_1 npair_ua_per_v_2 npair_ua_per_v_3 npair_ua_per_v_4 npair_ua_per_v_5
print ppair_ua_per_v_0 ppair_ua_per_v_1 ppair_ua_per_v_2 ppair_ua_per_v_3 ppair_ua_per_v_4 ppair_ua_per_v_5
meas tran ifbn2_v avg v(ifbn2) from=2.75u to=3u
meas tran ifbp2_v avg v(ifbp2) from=2.75u to=3u
.endc
.end
