HAYROT input transconductor wake-up
* Bias and GIN with bench phases in the sequencer's order. GIN runs, enters
* power-down, and wakes into half full scale, 25 mV a side.

.param period=15.625n
* releases fall half a period before the first CLK edge after them
.param release1={9.5*period} powerdown={128.5*period} release2={193.5*period}
.param stop={release2 + 2.2u}
.csparam stop={stop} period={period} release2={release2} powerdown_time={powerdown}

* edges after each release: LA first on the third, CLAMP falls on the fourth
.param third1={release1 + 2.5*period} fourth1={release1 + 3.5*period}
.param third2={release2 + 2.5*period} fourth2={release2 + 3.5*period}

vdd vdd 0 {vdd}
* GIN alone on this supply, for its power
vddgin vddgin 0 {vdd}
vhalf half 0 {vdd/2}

* power-down
vpdraw pdraw 0 pwl(0 1 {release1} 1 {release1+0.1n} 0 {powerdown} 0 {powerdown+0.1n} 1
+ {release2} 1 {release2+0.1n} 0)
bpd pd 0 v=v(pdraw)*v(vdd)

* phase windows: QA running, LB held from release to the third edge, clamp released
vqa qa 0 pwl(0 0 {third1-0.2n} 0 {third1-0.1n} 1 {powerdown} 1 {powerdown+0.1n} 0
+ {third2-0.2n} 0 {third2-0.1n} 1)
vhold hold 0 pwl(0 0 {release1} 0 {release1+0.1n} 1 {third1-0.2n} 1 {third1-0.1n} 0
+ {release2} 0 {release2+0.1n} 1 {third2-0.2n} 1 {third2-0.1n} 0)
vfree free 0 pwl(0 0 {fourth1+0.5n} 0 {fourth1+0.8n} 1 {powerdown} 1 {powerdown+0.1n} 0
+ {fourth2+0.5n} 0 {fourth2+0.8n} 1)

* level-shifter phases, 32 MHz each, 0.5 ns gaps, through 200 ohm
vlapat lapat 0 pulse(0 1 0.3n 0.1n 0.1n 15.025n 31.25n)
vlbpat lbpat 0 pulse(0 1 15.925n 0.1n 0.1n 15.025n 31.25n)
bla lasrc 0 v=v(vdd)*v(lapat)*v(qa)
blab labsrc 0 v=v(vdd)*(1-v(lapat)*v(qa))
blb lbsrc 0 v=v(vdd)*max(v(lbpat)*v(qa), v(hold))
blbb lbbsrc 0 v=v(vdd)*(1-max(v(lbpat)*v(qa), v(hold)))
rla lasrc la 200
rlab labsrc lab 200
rlb lbsrc lb 200
rlbb lbbsrc lbb 200
bclamp clampsrc 0 v=v(vdd)*(1-v(free))
bclampb clampbsrc 0 v=v(vdd)*v(free)
rclamp clampsrc clamp 200
rclampb clampbsrc clampb 200

* input at half full scale through 1 kOhm a side
vinp insrcp 0 {vdd/2 + 25m}
vinn insrcn 0 {vdd/2 - 25m}
rinp insrcp inp 1k
rinn insrcn inn 1k

* outputs: CH1 with its sampling capacitor, and the reset path to VDD/2
coutp outp 0 4.5p
coutn outn 0 4.5p
routp outp half 31k
routn outn half 31k

xbias vdd 0 pd la lab lb lbb iginn iginp ifbn ifbp ifbn2 ifbp2 icm vcm rst por bias
xgin vddgin 0 inp inn outp outn iginn iginp la lab lb lbb clamp clampb gm_in

* other bias outputs held in compliance
vifbn ifbn 0 0.6
vifbn2 ifbn2 0 0.6
vicm icm 0 0.6
vifbp ifbp 0 {vdd-0.6}
vifbp2 ifbp2 0 {vdd-0.6}

.control
set num_threads=1
option klu
* The shorted shifter pairs float in power-down, where the operating point
* starts. 1 TOhm from every node gives them a DC solution and leaks 1 pA.
option rshunt=1e12
save v(vdd) v(clamp) i(vddgin)
save v(xgin.xsidep.gn) v(xgin.xsidep.gp) v(xgin.xsiden.gn) v(xgin.xsiden.gp)
save v(xgin.mid) v(xgin.vbn) v(xgin.vbp) v(xgin.vbnr) v(xgin.vbpr) v(iginn) v(iginp)
save v(xgin.timer) v(xgin.bypass) v(xgin.sa) v(xgin.sab) v(xgin.sb) v(xgin.sbb) v(outp) v(outn) v(inp) v(inn)
save v(xgin.xsidep.xlsna.plate_in) v(xgin.xsidep.xlsna.plate_g) v(xgin.xsidep.xlsnb.plate_in) v(xgin.xsidep.xlsnb.plate_g)
save v(xgin.xsidep.xlspa.plate_in) v(xgin.xsidep.xlspa.plate_g) v(xgin.xsidep.xlspb.plate_in) v(xgin.xsidep.xlspb.plate_g)
save v(xgin.xsiden.xlsna.plate_in) v(xgin.xsiden.xlsna.plate_g) v(xgin.xsiden.xlsnb.plate_in) v(xgin.xsiden.xlsnb.plate_g)
save v(xgin.xsiden.xlspa.plate_in) v(xgin.xsiden.xlspa.plate_g) v(xgin.xsiden.xlspb.plate_in) v(xgin.xsiden.xlspb.plate_g)
tran 0.125n $&stop 0 0.1n

* Uniform grid, 125 points a period
linearize v(vdd) i(vddgin) v(xgin.xsidep.gn) v(xgin.xsidep.gp) v(xgin.xsiden.gn) v(xgin.xsiden.gp) v(xgin.mid) v(xgin.vbn) v(xgin.vbp) v(xgin.timer) v(xgin.bypass) v(xgin.sa) v(xgin.sab) v(xgin.sb) v(xgin.sbb) v(outp) v(outn) v(inp) v(inn) v(xgin.xsidep.xlsna.plate_in) v(xgin.xsidep.xlsna.plate_g) v(xgin.xsidep.xlsnb.plate_in) v(xgin.xsidep.xlsnb.plate_g) v(xgin.xsidep.xlspa.plate_in) v(xgin.xsidep.xlspa.plate_g) v(xgin.xsidep.xlspb.plate_in) v(xgin.xsidep.xlspb.plate_g) v(xgin.xsiden.xlsna.plate_in) v(xgin.xsiden.xlsna.plate_g) v(xgin.xsiden.xlsnb.plate_in) v(xgin.xsiden.xlsnb.plate_g) v(xgin.xsiden.xlspa.plate_in) v(xgin.xsiden.xlspa.plate_g) v(xgin.xsiden.xlspb.plate_in) v(xgin.xsiden.xlspb.plate_g)
let points = 125
let first = 194
let last = floor(stop/period) - 1
let count = last - first + 1
let entry = floor(powerdown_time/period)*points
let end = length(time) - 1

* GIN's power over the last microsecond
let settled = end - 64*points
let gin_power_uw = -1e6*mean(i(vddgin)[settled, end])*v(vdd)[0]

* Excursion beyond the rails from the power-down entry on
let rail_above_mv = -1e3
let rail_below_mv = -1e3
foreach node xgin.xsidep.gn xgin.xsidep.gp xgin.xsiden.gn xgin.xsiden.gp xgin.mid xgin.vbn xgin.vbp xgin.timer xgin.bypass xgin.sa xgin.sab xgin.sb xgin.sbb outp outn inp inn xgin.xsidep.xlsna.plate_in xgin.xsidep.xlsna.plate_g xgin.xsidep.xlsnb.plate_in xgin.xsidep.xlsnb.plate_g xgin.xsidep.xlspa.plate_in xgin.xsidep.xlspa.plate_g xgin.xsidep.xlspb.plate_in xgin.xsidep.xlspb.plate_g xgin.xsiden.xlsna.plate_in xgin.xsiden.xlsna.plate_g xgin.xsiden.xlsnb.plate_in xgin.xsiden.xlsnb.plate_g xgin.xsiden.xlspa.plate_in xgin.xsiden.xlspa.plate_g xgin.xsiden.xlspb.plate_in xgin.xsiden.xlspb.plate_g
let wave = v($node)
let above = 1e3*(vecmax(wave[entry, end]) - v(vdd)[0])
let below = -1e3*vecmin(wave[entry, end])
echo excursion_mv $node above $&above below $&below
if above > rail_above_mv
let rail_above_mv = above
end
if below > rail_below_mv
let rail_below_mv = below
end
end

* Charge left in the shifters at the end of the power-down
let before = 193*points
let empty_mv = 0
foreach cap xgin.xsidep.xlsna xgin.xsidep.xlsnb xgin.xsidep.xlspa xgin.xsidep.xlspb xgin.xsiden.xlsna xgin.xsiden.xlsnb xgin.xsiden.xlspa xgin.xsiden.xlspb
let left = 1e3*abs(v({$cap}.plate_g)[before] - v({$cap}.plate_in)[before])
if left > empty_mv
let empty_mv = left
end
end

* Gate settling
* Each gate's mean over one period, then over five, against the mean of the
* last ten periods. The settling time is the end of the last five-period
* window off by more than 1 %, from the release.
let settle = vector(4)
let index = 0
foreach gate v(xgin.xsidep.gn) v(xgin.xsidep.gp) v(xgin.xsiden.gn) v(xgin.xsiden.gp)
let wave = $gate
let means = vector(count)
let k = 0
while k < count
let start = (first + k)*points
let means[k] = mean(wave[start, start + points - 1])
let k = k + 1
end
let final = mean(means[count - 10, count - 1])
let latest = 0
let k = 4
while k < count
let window = mean(means[k - 4, k])
if abs(window - final) > 0.01*abs(final)
let latest = (first + k + 1)*period - release2
end
let k = k + 1
end
let settle[index] = 1e6*latest
let index = index + 1
end
let settle_pn_us = settle[0]
let settle_pp_us = settle[1]
let settle_nn_us = settle[2]
let settle_np_us = settle[3]
let settle_us = vecmax(settle)

* Restore per refresh
* Capacitor A refreshes in the even periods from period 198, the first after
* CLAMP falls. Its error is its voltage at the end of a refresh less that at
* the end of the run; it starts empty. The fraction is the mean over the
* first eight refreshes, which the wake-up budget allows.
let restore = vector(4)
let index = 0
foreach cap xgin.xsidep.xlsna xgin.xsidep.xlspa xgin.xsiden.xlsna xgin.xsiden.xlspa
let held = v({$cap}.plate_g) - v({$cap}.plate_in)
let last_even = last - 1 - (last - 1 - 2*floor((last - 1)/2))
let final = held[(last_even + 1)*points - 4]
let eighth = held[(198 + 14 + 1)*points - 4]
let restore[index] = 1 - (abs(eighth - final)/abs(final))^(1/8)
let index = index + 1
end
let restore_pn = restore[0]
let restore_pp = restore[1]
let restore_nn = restore[2]
let restore_np = restore[3]
let restore_min = vecmin(restore)
print settle_pn_us settle_pp_us settle_nn_us settle_np_us settle_us
print restore_pn restore_pp restore_nn restore_np restore_min
print empty_mv rail_above_mv rail_below_mv gin_power_uw
.endc
.end
