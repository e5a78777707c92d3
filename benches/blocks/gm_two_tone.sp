HAYROT transconductors under two tones
* GIN and GFB as the model's operating deck places them, with the bias block,
* the common-mode loop and the level shifters running. GIN takes the filter's
* two-tone input, and CH1 and CH4 move about RST as they do in the filter.

.param code=8

* Two tones of 50 mV peak differential
.param tone1=200k tone2=220k amplitude=50m

* Swings of CH1 and CH4 per side and their phases against the input, in degrees
* The model's linear response at tt, code 9 gives these; ch1_swing=0 or
* ch4_swing=0 holds that node at RST.
.param ch1_swing=108.6m ch1_phase1=1.2 ch1_phase2=1.2
.param ch4_swing=84.0m ch4_phase1=-24.4 ch4_phase2=-26.9

* Level shifters charge for 4 us, then one period of the tones' spacing is read
.param start=4u window=50u

* Tight tolerances and a 0.5 ns step
* At the default reltol and a 1 ns step, the integration error alone put a
* product of -57 dBc of the tone on GIN's current, of the opposite sign to
* the real one.
.option reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-16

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
.func tones(t) {amplitude*(sin(2*pi*tone1*t) + sin(2*pi*tone2*t))}
binp sigp 0 v = {vdd/2} + 0.5*tones(time)
binn sign 0 v = {vdd/2} - 0.5*tones(time)
rinp sigp inp 1k
rinn sign inn 1k
cinp inp 0 100f
cinn inn 0 100f

* CH1 and CH4 about RST
.func ch1(t) {ch1_swing*(sin(2*pi*tone1*t + ch1_phase1*pi/180) + sin(2*pi*tone2*t + ch1_phase2*pi/180))}
.func ch4(t) {ch4_swing*(sin(2*pi*tone1*t + ch4_phase1*pi/180) + sin(2*pi*tone2*t + ch4_phase2*pi/180))}
bch1p ch1p 0 v = v(rst) + ch1(time)
bch1n ch1n 0 v = v(rst) - ch1(time)
bch4p ch4p 0 v = v(rst) + ch4(time)
bch4n ch4n 0 v = v(rst) - ch4(time)

* Output currents into CH1, one meter each
vginp ginp ch1p 0
vginn ginn ch1n 0
vgfbp gfbp ch1p 0
vgfbn gfbn ch1n 0

xbias vdd 0 pd la lab lb lbb iginn iginp ifbn ifbp ifbn2 ifbp2 icm vcm rst por bias
xcmfb vdd 0 ch1p ch1n rst icm icmn icmp la lab lb lbb cmfb
xgin vdd 0 inp inn ginp ginn iginn iginp la lab lb lbb clamp clampb gm_in
xgfb vdd 0 ch4p ch4n gfbp gfbn rst ifbn ifbp ifbn2 ifbp2 icmn icmp t0 t1 t2 t3 la lab lb lbb clamp clampb gm_fb

.csparam start={start}
.csparam stop={start + window}
.csparam window={window}
.csparam tone1={tone1}
.csparam tone2={tone2}
.tran 0.5n {start + window} 0 0.5n
.control
set num_threads=1
option klu
save i(vginp) i(vginn) i(vgfbp) i(vgfbn)
run
rusage time

* Differential output currents
let gin = i(vginp) - i(vginn)
let gfb = i(vgfbp) - i(vgfbn)

* Quadratures of each current at the tones and the products, integrated over the window
let w200 = 2*pi*tone1
let w220 = 2*pi*tone2
let w180 = 2*w200 - w220
let w240 = 2*w220 - w200
let scale = 2e6/window
foreach f 180 200 220 240
  let cosine = cos(w$f*time)
  let sine = sin(w$f*time)
  let product = gin*cosine
  meas tran gin_c$f integ product from=$&start to=$&stop
  let product = gin*sine
  meas tran gin_s$f integ product from=$&start to=$&stop
  let product = gfb*cosine
  meas tran gfb_c$f integ product from=$&start to=$&stop
  let product = gfb*sine
  meas tran gfb_s$f integ product from=$&start to=$&stop
end

* Phasors in uA, a cos(wt) - b sin(wt) read as a + jb
foreach f 180 200 220 240
  let gin_re$f = scale*gin_c$f
  let gin_im$f = -scale*gin_s$f
  let gfb_re$f = scale*gfb_c$f
  let gfb_im$f = -scale*gfb_s$f
  let gin_mag$f = sqrt(gin_re$f^2 + gin_im$f^2)
  let gfb_mag$f = sqrt(gfb_re$f^2 + gfb_im$f^2)
  print gin_re$f gin_im$f gfb_re$f gfb_im$f
end

* Larger product against the weaker tone
compose gin_tones values $&gin_mag200 $&gin_mag220
compose gin_products values $&gin_mag180 $&gin_mag240
compose gfb_tones values $&gfb_mag200 $&gfb_mag220
compose gfb_products values $&gfb_mag180 $&gfb_mag240
let gin_im3_dbc = db(vecmax(gin_products)/vecmin(gin_tones))
let gfb_im3_dbc = db(vecmax(gfb_products)/vecmin(gfb_tones))
print gin_im3_dbc gfb_im3_dbc
.endc
.end
