HAYROT model transconductors
* GIN and GFB with their gates and bias lines forced to the running filter's: DC sweeps,
* loads on CH1 and noise

.param code=8

* Operating point and level-shifter gains from the operating deck, written by the model bench
.include forced.spice

vdd vdd 0 {vdd}
vclamp clamp 0 0
vclampb clampb 0 {vdd}
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

* Phases held, shifter A driving and shifter B refreshing
vla la 0 {vdd}
vlab lab 0 0
vlb lb 0 0
vlbb lbb 0 {vdd}

* Input at the common mode, the noise analysis's nominal source
vinp inp 0 {vdd/2} ac 1
vinn inn 0 {vdd/2}

* Swept differential input, CH1 and CH4 levels
vx x 0 0
vy y 0 0 ac 0
vz z 0 0

* Bias lines
vrst rst 0 {rst_v}
viginn iginn 0 {iginn_v}
viginp iginp 0 {iginp_v}
vifbn ifbn 0 {ifbn_v}
vifbp ifbp 0 {ifbp_v}
vifbn2 ifbn2 0 {ifbn2_v}
vifbp2 ifbp2 0 {ifbp2_v}
vicmn icmn 0 {icmn_v}
vicmp icmp 0 {icmp_v}
* loop outputs held, so that it only loads CH1
vicmn_open icmn_open 0 {icmn_v}
vicmp_open icmp_open 0 {icmp_v}

* Gates, which the level shifters set in operation, moved by the input and CH4
* with each shifter's measured gain
bgin_gn_p xgin.xsidep.gn 0 v = {gin_gn_p} + {gain_gin_gn_p}*v(x)
bgin_gp_p xgin.xsidep.gp 0 v = {gin_gp_p} + {gain_gin_gp_p}*v(x)
bgin_gn_n xgin.xsiden.gn 0 v = {gin_gn_n} + {gain_gin_gn_n}*v(x)
bgin_gp_n xgin.xsiden.gp 0 v = {gin_gp_n} + {gain_gin_gp_n}*v(x)
bgfb_gn1 xgfb.gn1 0 v = {gfb_gn1} + {gain_gfb_gn1}*v(z)
bgfb_gn2 xgfb.gn2 0 v = {gfb_gn2} + {gain_gfb_gn2}*v(z)
bgfb_gp1 xgfb.gp1 0 v = {gfb_gp1} + {gain_gfb_gp1}*v(z)
bgfb_gp2 xgfb.gp2 0 v = {gfb_gp2} + {gain_gfb_gp2}*v(z)

* CH1 held about RST, CH4 at RST; output currents sensed without noise
bch1p ch1p 0 v = {rst_v} + v(y)
bch1n ch1n 0 v = {rst_v} - v(y)
vch4 ch4 0 {rst_v}
vginp ginp ch1p 0
vginn ginn ch1n 0
vgfbp gfbp ch1p 0
vgfbn gfbn ch1n 0
vcmp cmp ch1p 0
vcmn cmn ch1n 0
hginp gin_sense_p 0 vginp 1
hginn gin_sense_n 0 vginn 1
hgfbp gfb_sense_p 0 vgfbp 1
hgfbn gfb_sense_n 0 vgfbn 1

xgin vdd 0 inp inn ginp ginn iginn iginp la lab lb lbb clamp clampb gm_in
* The loop's refresh pair on phases of its own: joined first, then parted, so
* the difference is the capacitance that a refresh empties
xcmfb vdd 0 cmp cmn rst icmbias icmn_open icmp_open cmjoin cmjoinb cmempty cmemptyb cmfb
vcmjoin cmjoin 0 {vdd}
vcmjoinb cmjoinb 0 0
vcmempty cmempty 0 0
vcmemptyb cmemptyb 0 {vdd}
vicmbias icmbias 0 {icm_v}
xgfb vdd 0 ch4 ch4 gfbp gfbn rst ifbn ifbp ifbn2 ifbp2 icmn icmp t0 t1 t2 t3 la lab lb lbb clamp clampb gm_fb

* Lone poly resistor, to check that res_high_po makes thermal noise
* 1 uA gives its resistance from the operating point
xrcheck rcheck 0 0 sky130_fd_pr__res_high_po w=0.35 l=20
icheck 0 rcheck 1u

* supply for the control section
.csparam supply={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Noise of the output currents first, since ngspice numbers the plots of every analysis in one series
noise v(gin_sense_p, gin_sense_n) vinp dec 10 10k 100meg
setplot noise1
wrdata gin_noise.dat onoise_spectrum
noise v(gfb_sense_p, gfb_sense_n) vinp dec 10 10k 100meg
setplot noise3
wrdata gfb_noise.dat onoise_spectrum
noise v(rcheck) vinp lin 1 100k 100k
setplot noise5
let rcheck_density = mean(onoise_spectrum)
print rcheck_density

op
let rcheck_ohm = v(rcheck)/1u
print rcheck_ohm

* GIN over the input and CH1, GFB over CH4 and CH1
* The model interpolates these grids. GFB's pairs near triode from about 0.15 V
* either side of RST at tt, and that knee sets GFB's share of IM3, so CH1 steps
* by 25 mV; steps of 0.15 V put that share 1.2 dB high.
dc vx -0.2 0.2 0.02 vy -0.45 0.45 0.025
wrdata gin_sweep.dat i(vginp) i(vginn) v(x) v(y)
dc vz -0.5 0.5 0.02 vy -0.45 0.45 0.025
wrdata gfb_sweep.dat i(vgfbp) i(vgfbn) v(z) v(y)

* Capacitance on CH1 from GIN, GFB and the loop, driven differentially
alter vy acmag=1
ac lin 1 1meg 1meg
let ch1_load_gin = -(imag(i(vginp)) - imag(i(vginn)))/(2*2*pi*1e6)
let ch1_load_gfb = -(imag(i(vgfbp)) - imag(i(vgfbn)))/(2*2*pi*1e6)
let ch1_load_cm_joined = -(imag(i(vcmp)) - imag(i(vcmn)))/(2*2*pi*1e6)
print ch1_load_gin ch1_load_gfb ch1_load_cm_joined
alter vcmjoin dc=0
alter vcmjoinb dc=$&supply
ac lin 1 1meg 1meg
let ch1_load_cm = -(imag(i(vcmp)) - imag(i(vcmn)))/(2*2*pi*1e6)
print ch1_load_cm
.endc
.end
