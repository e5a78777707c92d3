HAYROT caparray rotation at tt

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

.include ../../spice/caparray.spice

* clock period and phase timing
.param period=15.625n
.param gap=0.5n
.param edge=100p
.param high={period - gap - 2*edge}
.param tone=1meg

vvdd vdd 0 {vdd}

* five non-overlapping phases and their complements
vp1 p1 0 pulse(0 {vdd} {0*period + gap/2} {edge} {edge} {high} {5*period})
vp2 p2 0 pulse(0 {vdd} {1*period + gap/2} {edge} {edge} {high} {5*period})
vp3 p3 0 pulse(0 {vdd} {2*period + gap/2} {edge} {edge} {high} {5*period})
vp4 p4 0 pulse(0 {vdd} {3*period + gap/2} {edge} {edge} {high} {5*period})
vp5 p5 0 pulse(0 {vdd} {4*period + gap/2} {edge} {edge} {high} {5*period})
vp1b p1b 0 pulse({vdd} 0 {0*period + gap/2} {edge} {edge} {high} {5*period})
vp2b p2b 0 pulse({vdd} 0 {1*period + gap/2} {edge} {edge} {high} {5*period})
vp3b p3b 0 pulse({vdd} 0 {2*period + gap/2} {edge} {edge} {high} {5*period})
vp4b p4b 0 pulse({vdd} 0 {3*period + gap/2} {edge} {edge} {high} {5*period})
vp5b p5b 0 pulse({vdd} 0 {4*period + gap/2} {edge} {edge} {high} {5*period})

* reset node held at half the supply through 1 kOhm
.param level={vdd/2}
vreset resetsource 0 {level}
rreset resetsource rst 1k

* differential tone of 1 uA into the first history nodes
iinp 0 ch1p sin(0 1u {tone})
iinn ch1n 0 sin(0 1u {tone})

xarray vdd 0 ch1p ch2p ch3p ch4p ch1n ch2n ch3n ch4n rst p1 p2 p3 p4 p5 p1b p2b p3b p4b p5b caparray

* start every capacitor at the reset level
.ic v(ch1p)={level} v(ch2p)={level} v(ch3p)={level} v(ch4p)={level}
.ic v(ch1n)={level} v(ch2n)={level} v(ch3n)={level} v(ch4n)={level}
.ic v(xarray.xpositive.cs1)={level} v(xarray.xpositive.cs2)={level} v(xarray.xpositive.cs3)={level}
.ic v(xarray.xpositive.cs4)={level} v(xarray.xpositive.cs5)={level}
.ic v(xarray.xnegative.cs1)={level} v(xarray.xnegative.cs2)={level} v(xarray.xnegative.cs3)={level}
.ic v(xarray.xnegative.cs4)={level} v(xarray.xnegative.cs5)={level}

* tone correlators, bench only
bsin1 sin1 0 v = (v(ch1p) - v(ch1n)) * sin(2 * pi * {tone} * time)
bcos1 cos1 0 v = (v(ch1p) - v(ch1n)) * cos(2 * pi * {tone} * time)
bsin4 sin4 0 v = (v(ch4p) - v(ch4n)) * sin(2 * pi * {tone} * time)
bcos4 cos4 0 v = (v(ch4p) - v(ch4n)) * cos(2 * pi * {tone} * time)
bmid mid 0 v = (v(ch1p) + v(ch1n) + v(ch4p) + v(ch4n)) / 4

.save v(vdd) v(ch1p) v(ch1n) v(ch4p) v(ch4n) v(sin1) v(cos1) v(sin4) v(cos4) v(mid) i(vp1) i(vp1b)

.control
set num_threads=1
tran 0.1n 2u

* last full tone period
meas tran s1 integ v(sin1) from=1u to=2u
meas tran c1 integ v(cos1) from=1u to=2u
meas tran s4 integ v(sin4) from=1u to=2u
meas tran c4 integ v(cos4) from=1u to=2u
meas tran common_mode avg v(mid) from=1u to=2u
let ch1_amplitude = 2 * sqrt(s1^2 + c1^2) / 1u
let ch4_amplitude = 2 * sqrt(s4^2 + c4^2) / 1u
let ch4_to_ch1_db = 20 * log10(ch4_amplitude / ch1_amplitude)
* ngspice has no atan2, so the quadrant is fixed by hand
let phase1 = atan(c1 / s1) + pi * (s1 lt 0)
let phase4 = atan(c4 / s4) + pi * (s4 lt 0)
let lag = (phase1 - phase4) * 180 / pi
let ch4_lag_deg = lag + 360 * (lag lt -180) - 360 * (lag gt 180)
echo "ch1_amplitude = $&ch1_amplitude"
echo "ch4_amplitude = $&ch4_amplitude"
echo "ch4_to_ch1_db = $&ch4_to_ch1_db"
echo "ch4_lag_deg = $&ch4_lag_deg"
echo "common_mode = $&common_mode"

* phase line charge per edge, P1 rises and P1B falls at 20 * 5 * period + gap/2
meas tran q_p1_rise integ i(vp1) from=1562.6n to=1564.6n
meas tran q_p1b_fall integ i(vp1b) from=1562.6n to=1564.6n
meas tran q_p1_fall integ i(vp1) from=1577.7n to=1579.7n
meas tran q_p1b_rise integ i(vp1b) from=1577.7n to=1579.7n
meas tran supply avg v(vdd) from=1u to=2u
let c_p1_line = -q_p1_rise / supply
let c_p1b_line = -q_p1b_rise / supply
echo "c_p1_line = $&c_p1_line"
echo "c_p1b_line = $&c_p1b_line"
rusage all
.endc
.end
