HAYROT model GFB clocked
* GFB with its level shifters running, CH4 and CH1 stepped over a coarse grid

.param code=8

* Operating point of the operating deck, and the grid's staircase written by the model bench
.include forced.spice
.include staircase.spice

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

* CH1 and CH4 about RST
* 10 ohm in series, since the sources alone on the nodes stopped the run at ff
* with a time step too small at a swap
bch1p ch1ps 0 v = v(rst) + v(y)
bch1n ch1ns 0 v = v(rst) - v(y)
bch4p ch4ps 0 v = v(rst) + 0.5*v(z)
bch4n ch4ns 0 v = v(rst) - 0.5*v(z)
rch1p ch1ps ch1p 10
rch1n ch1ns ch1n 10
rch4p ch4ps ch4p 10
rch4n ch4ns ch4n 10

* Output current meters
vgfbp gfbp ch1p 0
vgfbn gfbn ch1n 0

xbias vdd 0 pd la lab lb lbb iginn iginp ifbn ifbp ifbn2 ifbp2 icm vcm rst por bias
xcmfb vdd 0 ch1p ch1n rst icm icmn icmp la lab lb lbb cmfb
xgfb vdd 0 ch4p ch4n gfbp gfbn rst ifbn ifbp ifbn2 ifbp2 icmn icmp t0 t1 t2 t3 la lab lb lbb clamp clampb gm_fb

* The swap's kick lasts about 3 ns, so the step is held to 0.5 ns and reltol
* tightened, as in the block two-tone bench
.option reltol=1e-4
.tran 0.1n {staircase_stop} 0 0.5n
.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save i(vgfbp) i(vgfbn) v(z) v(y)
run
rusage time
wrdata gfb_clocked.dat i(vgfbp) i(vgfbn) v(z) v(y)
.endc
.end
