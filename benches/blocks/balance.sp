HAYROT transconductor current balance
* Bias, GIN, GFB and the common-mode loop with CH1 and CH4 held at VDD/2, phases from bench sources

.param code=8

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

* input at mid supply through 1 kOhm
vin insrc 0 {vdd/2}
rinp insrc inp 1k
rinn insrc inn 1k

* outputs held at mid supply, CH1 currents measured
vch1p ch1p 0 {vdd/2}
vch1n ch1n 0 {vdd/2}
vch4 ch4 0 {vdd/2}

xbias vdd 0 pd la lab lb lbb iginn iginp ifbn ifbp ifbn2 ifbp2 icm vcm rst por bias
xcmfb vdd 0 ch1p ch1n rst icm icmn icmp la lab lb lbb cmfb
xgin vdd 0 inp inn ch1p ch1n iginn iginp la lab lb lbb clamp clampb gm_in
xgfb vdd 0 ch4 ch4 ch1p ch1n rst ifbn ifbp ifbn2 ifbp2 icmn icmp t0 t1 t2 t3 la lab lb lbb clamp clampb gm_fb

.control
set num_threads=1
option klu
save i(vch1p) i(vch1n) v(rst) v(vcm)
save @m.xgin.xsidep.xn1.msky130_fd_pr__nfet_01v8[id] @m.xgin.xsidep.xp1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xgfb.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xgfb.xmp1.msky130_fd_pr__pfet_01v8[id]
tran 1n 4u 0 2n
meas tran ch1p_ua avg i(vch1p) from=3u to=4u
meas tran ch1n_ua avg i(vch1n) from=3u to=4u
meas tran gin_n avg @m.xgin.xsidep.xn1.msky130_fd_pr__nfet_01v8[id] from=3u to=4u
meas tran gin_p avg @m.xgin.xsidep.xp1.msky130_fd_pr__pfet_01v8_lvt[id] from=3u to=4u
meas tran gfb_n avg @m.xgfb.xmn1.msky130_fd_pr__nfet_01v8[id] from=3u to=4u
meas tran gfb_p avg @m.xgfb.xmp1.msky130_fd_pr__pfet_01v8[id] from=3u to=4u
meas tran rst_v avg v(rst) from=3u to=4u
let gin_n_ua = 5e6*gin_n
let gin_p_ua = -5e6*gin_p
let gfb_n_ua = 1e6*gfb_n
let gfb_p_ua = -1e6*gfb_p
let imbalance_p_ua = 1e6*ch1p_ua
let imbalance_n_ua = 1e6*ch1n_ua
print gin_n_ua gin_p_ua gfb_n_ua gfb_p_ua imbalance_p_ua imbalance_n_ua rst_v
.endc
.end
