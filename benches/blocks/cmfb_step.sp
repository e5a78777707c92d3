HAYROT common-mode loop step
* Bias, GIN, GFB, the loop and the array at one corner, with phases and the
* ADC load from bench sources. A common-mode current steps into both CH1 nodes.

.param code=8 step=5u

.include $ROOT/benches/adc.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vclamp clamp 0 0
vclampb clampb 0 {vdd}
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

* array phases, 0.5 ns gaps and 100 ps edges, through 200 ohm
.param period=15.625n gap=0.5n edge=100p
.param high={period - gap - 2*edge}
vp1 p1s 0 pulse(0 {vdd} {0*period + gap/2} {edge} {edge} {high} {5*period})
vp2 p2s 0 pulse(0 {vdd} {1*period + gap/2} {edge} {edge} {high} {5*period})
vp3 p3s 0 pulse(0 {vdd} {2*period + gap/2} {edge} {edge} {high} {5*period})
vp4 p4s 0 pulse(0 {vdd} {3*period + gap/2} {edge} {edge} {high} {5*period})
vp5 p5s 0 pulse(0 {vdd} {4*period + gap/2} {edge} {edge} {high} {5*period})
vp1b p1bs 0 pulse({vdd} 0 {0*period + gap/2} {edge} {edge} {high} {5*period})
vp2b p2bs 0 pulse({vdd} 0 {1*period + gap/2} {edge} {edge} {high} {5*period})
vp3b p3bs 0 pulse({vdd} 0 {2*period + gap/2} {edge} {edge} {high} {5*period})
vp4b p4bs 0 pulse({vdd} 0 {3*period + gap/2} {edge} {edge} {high} {5*period})
vp5b p5bs 0 pulse({vdd} 0 {4*period + gap/2} {edge} {edge} {high} {5*period})
rp1 p1s p1 200
rp2 p2s p2 200
rp3 p3s p3 200
rp4 p4s p4 200
rp5 p5s p5 200
rp1b p1bs p1b 200
rp2b p2bs p2b 200
rp3b p3bs p3b 200
rp4b p4bs p4b 200
rp5b p5bs p5b 200

* level-shifter phases, 32 MHz each, through 200 ohm
vla lasrc 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 15.025n 31.25n)
vlb lbsrc 0 pulse(0 {vdd} 15.925n 0.1n 0.1n 15.025n 31.25n)
vlab labsrc 0 pulse({vdd} 0 0.3n 0.1n 0.1n 15.025n 31.25n)
vlbb lbbsrc 0 pulse({vdd} 0 15.925n 0.1n 0.1n 15.025n 31.25n)
rla lasrc la 200
rlb lbsrc lb 200
rlab labsrc lab 200
rlbb lbbsrc lbb 200

* ADC on each output
vreset reset 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 14.825n 125n)
vresetb resetb 0 pulse({vdd} 0 0.2n 0.1n 0.1n 14.825n 125n)
vtrack track 0 pulse(0 {vdd} 15.625n 0.1n 0.1n 61.4n 125n)
vtrackb trackb 0 pulse({vdd} 0 15.625n 0.1n 0.1n 61.4n 125n)
vadcref adc_ref 0 {vdd/2}
xadcp vdd 0 ch4p track trackb reset resetb adc_ref holdp adc_load
xadcn vdd 0 ch4n track trackb reset resetb adc_ref holdn adc_load

* input at mid supply through 1 kOhm
vin insrc 0 {vdd/2}
rinp insrc inp 1k
rinn insrc inn 1k

* common-mode current step into CH1, up at 3 us and back down at 5 us
istepp 0 ch1p pwl(0 0 3u 0 3.01u {step} 5u {step} 5.01u 0)
istepn 0 ch1n pwl(0 0 3u 0 3.01u {step} 5u {step} 5.01u 0)

xbias vdd 0 pd la lab lb lbb iginn iginp ifbn ifbp ifbn2 ifbp2 icm vcm rst por bias
xgin vdd 0 inp inn ch1p ch1n iginn iginp la lab lb lbb clamp clampb gm_in
xgfb vdd 0 ch4p ch4n ch1p ch1n rst ifbn ifbp ifbn2 ifbp2 icmn icmp t0 t1 t2 t3 la lab lb lbb clamp clampb gm_fb
xcmfb vdd 0 ch1p ch1n rst icm icmn icmp p1 p1b p3 p3b cmfb
xarray vdd 0 ch1p ch2p ch3p ch4p ch1n ch2n ch3n ch4n rst p1 p2 p3 p4 p5 p1b p2b p3b p4b p5b caparray

* common mode of CH1 and of the output against RST
bcm1 cm1 0 v = (v(ch1p) + v(ch1n))/2 - v(rst)
bcm4 cm4 0 v = (v(ch4p) + v(ch4n))/2 - v(rst)

.control
set num_threads=1
option klu
save v(cm1) v(cm4) v(rst) @m.xgfb.xsteern1.msky130_fd_pr__nfet_01v8[id] @m.xgfb.xsteerp1.msky130_fd_pr__pfet_01v8[id]
tran 1n 7u 0 2n
* windows of eight periods
meas tran cm1_before avg v(cm1) from=2.5u to=3u
meas tran cm4_before avg v(cm4) from=2.5u to=3u
meas tran cm1_step avg v(cm1) from=4.5u to=5u
meas tran cm4_step avg v(cm4) from=4.5u to=5u
meas tran cm1_after avg v(cm1) from=6.5u to=7u
meas tran cm1_peak max v(cm1) from=3u to=5u
meas tran steer_n avg @m.xgfb.xsteern1.msky130_fd_pr__nfet_01v8[id] from=2.5u to=3u
meas tran steer_p avg @m.xgfb.xsteerp1.msky130_fd_pr__pfet_01v8[id] from=2.5u to=3u
let cm1_before_mv = 1e3*cm1_before
let cm4_before_mv = 1e3*cm4_before
let cm1_step_mv = 1e3*cm1_step
let cm4_step_mv = 1e3*cm4_step
let cm1_after_mv = 1e3*cm1_after
let cm1_peak_mv = 1e3*cm1_peak
let steer_n_ua = 1e6*steer_n
let steer_p_ua = 1e6*abs(steer_p)
print cm1_before_mv cm4_before_mv cm1_step_mv cm4_step_mv cm1_after_mv cm1_peak_mv steer_n_ua steer_p_ua
* per side, the 5 uA step over the common-mode change, with the array's resets
let step_gm_ua_per_v = 5/(cm1_step - cm1_before)
print step_gm_ua_per_v
set wr_singlescale
set wr_vecnames
wrdata cmfb_step.dat v(cm1) v(cm4)

* Overshoot
* highest five-period mean after the step, on a 1 ns grid
set step_level = "$&cm1_step"
set before_level = "$&cm1_before"
linearize v(cm1)
let highest = -1
let k = 0
while k < 25
  let first = 3000 + floor(78.125*k)
  let last = first + 77
  let window = mean(v(cm1)[first,last])
  if window > highest
    let highest = window
  end
  let k = k + 1
end
let overshoot_pct = 100*(highest - $step_level)/($step_level - $before_level)
print overshoot_pct
.endc
.end
