HAYROT model operating point
* Bias, common-mode loop, GIN and GFB with CH1 and CH4 held at RST, phases from bench sources,
* then a step of the input and of CH4

.param code=8

* Level shifters charge from empty for 3 us, then the input and CH4 step
.param step_time=3u vid_step=0.1 ch4_step=0.2

vdd vdd 0 {vdd}
vpd pd 0 0
vclamp clamp 0 0
vclampb clampb 0 {vdd}
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

* Level-shifter phases, 32 MHz each, through 200 ohm
vla lasrc 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 15.025n 31.25n)
vlb lbsrc 0 pulse(0 {vdd} 15.925n 0.1n 0.1n 15.025n 31.25n)
vlab labsrc 0 pulse({vdd} 0 0.3n 0.1n 0.1n 15.025n 31.25n)
vlbb lbbsrc 0 pulse({vdd} 0 15.925n 0.1n 0.1n 15.025n 31.25n)
rla lasrc la 200
rlb lbsrc lb 200
rlab labsrc lab 200
rlbb lbbsrc lbb 200

* Input through 1 kOhm per side, as in the whole-filter benches
binp sigp 0 v = {vdd/2} + 0.5*v(vid)
binn sign 0 v = {vdd/2} - 0.5*v(vid)
rinp sigp inp 1k
rinn sign inn 1k
cinp inp 0 100f
cinn inn 0 100f

* Input and CH4 steps
vvid vid 0 pwl(0 0 {step_time} 0 {step_time + 1n} {vid_step})
vzch4 zch4 0 pwl(0 0 {step_time} 0 {step_time + 1n} {ch4_step})

* CH1 and CH4 held about RST
bch1p ch1p 0 v = v(rst)
bch1n ch1n 0 v = v(rst)
bch4p ch4p 0 v = v(rst) + 0.5*v(zch4)
bch4n ch4n 0 v = v(rst) - 0.5*v(zch4)

* Current meters
vloadp ch4p loadp 0
vloadn ch4n loadn 0

xbias vdd 0 pd la lab lb lbb iginn iginp ifbn ifbp ifbn2 ifbp2 icm vcm rst por bias
xcmfb vdd 0 ch1p ch1n rst icm icmn icmp la lab lb lbb cmfb
xgin vdd 0 inp inn ch1p ch1n iginn iginp la lab lb lbb clamp clampb gm_in
xgfb vdd 0 loadp loadn ch1p ch1n rst ifbn ifbp ifbn2 ifbp2 icmn icmp t0 t1 t2 t3 la lab lb lbb clamp clampb gm_fb

.tran 1n 3.5u 0 1n
.control
set num_threads=1
option klu
save v(rst) v(vcm) v(icm) v(iginn) v(iginp) v(ifbn) v(ifbp) v(ifbn2) v(ifbp2) v(icmn) v(icmp)
save v(xgin.xsidep.gn) v(xgin.xsidep.gp) v(xgin.xsiden.gn) v(xgin.xsiden.gp) v(xgfb.gn1) v(xgfb.gn2) v(xgfb.gp1) v(xgfb.gp2) i(vloadp) i(vloadn)
run
rusage time

* Operating point over the six level-shifter cycles before the step
meas tran rst_v avg v(rst) from=2.8125u to=3u
meas tran vcm_v avg v(vcm) from=2.8125u to=3u
meas tran iginn_v avg v(iginn) from=2.8125u to=3u
meas tran iginp_v avg v(iginp) from=2.8125u to=3u
meas tran ifbn_v avg v(ifbn) from=2.8125u to=3u
meas tran ifbp_v avg v(ifbp) from=2.8125u to=3u
meas tran ifbn2_v avg v(ifbn2) from=2.8125u to=3u
meas tran ifbp2_v avg v(ifbp2) from=2.8125u to=3u
meas tran icmn_v avg v(icmn) from=2.8125u to=3u
meas tran icmp_v avg v(icmp) from=2.8125u to=3u
meas tran icm_v avg v(icm) from=2.8125u to=3u
meas tran gin_gn_p avg v(xgin.xsidep.gn) from=2.8125u to=3u
meas tran gin_gp_p avg v(xgin.xsidep.gp) from=2.8125u to=3u
meas tran gin_gn_n avg v(xgin.xsiden.gn) from=2.8125u to=3u
meas tran gin_gp_n avg v(xgin.xsiden.gp) from=2.8125u to=3u
meas tran gfb_gn1 avg v(xgfb.gn1) from=2.8125u to=3u
meas tran gfb_gn2 avg v(xgfb.gn2) from=2.8125u to=3u
meas tran gfb_gp1 avg v(xgfb.gp1) from=2.8125u to=3u
meas tran gfb_gp2 avg v(xgfb.gp2) from=2.8125u to=3u
meas tran load_p avg i(vloadp) from=2.8125u to=3u
meas tran load_n avg i(vloadn) from=2.8125u to=3u

* The same after the step has settled
meas tran gin_gn_p_step avg v(xgin.xsidep.gn) from=3.3125u to=3.5u
meas tran gin_gp_p_step avg v(xgin.xsidep.gp) from=3.3125u to=3.5u
meas tran gin_gn_n_step avg v(xgin.xsiden.gn) from=3.3125u to=3.5u
meas tran gin_gp_n_step avg v(xgin.xsiden.gp) from=3.3125u to=3.5u
meas tran gfb_gn1_step avg v(xgfb.gn1) from=3.3125u to=3.5u
meas tran gfb_gn2_step avg v(xgfb.gn2) from=3.3125u to=3.5u
meas tran gfb_gp1_step avg v(xgfb.gp1) from=3.3125u to=3.5u
meas tran gfb_gp2_step avg v(xgfb.gp2) from=3.3125u to=3.5u
meas tran load_p_step avg i(vloadp) from=3.3125u to=3.5u
meas tran load_n_step avg i(vloadn) from=3.3125u to=3.5u
.endc
.end
