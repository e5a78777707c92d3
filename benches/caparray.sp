HAYROT capacitor array rotation
* The array alone: five phases and complements from resistive drivers, RST
* through 1 kOhm, a differential 1 uA tone into CH1, CH4 relative to CH1

* Phase timing
.param period=15.625n
.param gap=0.5n
.param edge=0.2n
.param high={period - gap - edge}
.param start=100n
.param tone=1meg

* Every phase is on until the rotation starts, as in power-down, so the whole
* array starts from RST and no internal node needs an initial condition.
* Each line is driven through 1 kOhm, about the clock generator's line driver
* (0.3 ns edges into 64 fF).
.param driver=1k

vvdd vdd 0 {vdd}

* All-on window, shared by the phase sources, ending one gap before P1
vall_on all_on 0 pulse({vdd} 0 {start - gap/2 - edge} {edge} {edge} 1 2)
vall_off all_off 0 pulse({-vdd} 0 {start - gap/2 - edge} {edge} {edge} 1 2)

* Phases and complements
vp1 p1_source all_on pulse(0 {vdd} {start + 0*period + gap/2} {edge} {edge} {high} {5*period})
vp2 p2_source all_on pulse(0 {vdd} {start + 1*period + gap/2} {edge} {edge} {high} {5*period})
vp3 p3_source all_on pulse(0 {vdd} {start + 2*period + gap/2} {edge} {edge} {high} {5*period})
vp4 p4_source all_on pulse(0 {vdd} {start + 3*period + gap/2} {edge} {edge} {high} {5*period})
vp5 p5_source all_on pulse(0 {vdd} {start + 4*period + gap/2} {edge} {edge} {high} {5*period})
vp1b p1b_source all_off pulse({vdd} 0 {start + 0*period + gap/2} {edge} {edge} {high} {5*period})
vp2b p2b_source all_off pulse({vdd} 0 {start + 1*period + gap/2} {edge} {edge} {high} {5*period})
vp3b p3b_source all_off pulse({vdd} 0 {start + 2*period + gap/2} {edge} {edge} {high} {5*period})
vp4b p4b_source all_off pulse({vdd} 0 {start + 3*period + gap/2} {edge} {edge} {high} {5*period})
vp5b p5b_source all_off pulse({vdd} 0 {start + 4*period + gap/2} {edge} {edge} {high} {5*period})
rp1 p1_source p1 {driver}
rp2 p2_source p2 {driver}
rp3 p3_source p3 {driver}
rp4 p4_source p4 {driver}
rp5 p5_source p5 {driver}
rp1b p1b_source p1b {driver}
rp2b p2b_source p2b {driver}
rp3b p3b_source p3b {driver}
rp4b p4b_source p4b {driver}
rp5b p5b_source p5b {driver}

* Reset node at half the supply through 1 kOhm
vreset reset_source 0 {vdd/2}
rreset reset_source rst 1k

* Differential tone into the first history nodes
iinp 0 ch1p sin(0 1u {tone})
iinn ch1n 0 sin(0 1u {tone})

xarray vdd 0 ch1p ch2p ch3p ch4p ch1n ch2n ch3n ch4n rst p1 p2 p3 p4 p5 p1b p2b p3b p4b p5b caparray

* Tone correlators, outside the array
bsin1 sin1 0 v = (v(ch1p) - v(ch1n)) * sin(2 * pi * {tone} * time)
bcos1 cos1 0 v = (v(ch1p) - v(ch1n)) * cos(2 * pi * {tone} * time)
bsin4 sin4 0 v = (v(ch4p) - v(ch4n)) * sin(2 * pi * {tone} * time)
bcos4 cos4 0 v = (v(ch4p) - v(ch4n)) * cos(2 * pi * {tone} * time)
bmid mid 0 v = (v(ch1p) + v(ch1n) + v(ch4p) + v(ch4n)) / 4

.save v(vdd) v(sin1) v(cos1) v(sin4) v(cos4) v(mid) v(reset_source) i(vp1) i(vp1b)
.tran 0.1n 2u

.control
run
rusage time

* Fit the last whole tone period
meas tran s1 integ v(sin1) from=1u to=2u
meas tran c1 integ v(cos1) from=1u to=2u
meas tran s4 integ v(sin4) from=1u to=2u
meas tran c4 integ v(cos4) from=1u to=2u
meas tran common_mode avg v(mid) from=1u to=2u
meas tran reset_level avg v(reset_source) from=1u to=2u
let ch1_mv = 2e3 * sqrt(s1^2 + c1^2) / 1u
let ch4_mv = 2e3 * sqrt(s4^2 + c4^2) / 1u
let ch4_to_ch1_db = 20 * log10(ch4_mv / ch1_mv)

* ngspice has no atan2, so the quadrant is fixed by hand
let phase1 = atan(c1 / s1) + pi * (s1 lt 0)
let phase4 = atan(c4 / s4) + pi * (s4 lt 0)
let lag = (phase1 - phase4) * 180 / pi
let ch4_lag_deg = lag + 360 * (lag lt -180) - 360 * (lag gt 180)
let common_mode_mv = 1e3 * (common_mode - reset_level)
print ch1_mv ch4_mv ch4_to_ch1_db ch4_lag_deg common_mode_mv

* Line loads from the charge of one edge, 50 periods after the start
* (start + 50 period + gap/2, from the .param lines above)
let rise = 100n + 50 * 15.625n + 0.25n
let fall = rise + 15.625n - 0.5n
meas tran q_p1_rise integ i(vp1) from=$&rise to=$&rise+2n
meas tran q_p1b_rise integ i(vp1b) from=$&fall to=$&fall+2n
meas tran supply avg v(vdd) from=1u to=2u
let p1_line_ff = -1e15 * q_p1_rise / supply
let p1b_line_ff = -1e15 * q_p1b_rise / supply
print p1_line_ff p1b_line_ff
.endc
.end
