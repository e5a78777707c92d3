HAYROT response bench
* Power on at +50 mV DC, power-down and wake-up, tones, then -50 mV DC, default code

* Default trim code
.param code=8

.include $ROOT/spice/hayrot.spice
.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})

* Power-down from 5 to 6 us, 1 ns edges
vpd pd_source 0 pwl(0 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0)
* Input
* +50 mV until 17 us, then -50 mV; eight tones of 10 mV peak from 10 to 17 us
.func level(t) {0.05 - 0.1*u(t - 17u)}
.func tones(t) {(u(t - 10u) - u(t - 17u)) * 0.01 * (sin(2*pi*200k*t) + sin(2*pi*400k*t) + sin(2*pi*600k*t) + sin(2*pi*800k*t) + sin(2*pi*1.0Meg*t) + sin(2*pi*1.2Meg*t) + sin(2*pi*1.4Meg*t) + sin(2*pi*10Meg*t))}
binp sigp 0 v = {vdd/2} + 0.5*(level(time) + tones(time))
binn sign 0 v = {vdd/2} - 0.5*(level(time) + tones(time))

.tran 1n 20.5u 0 2n
.control
save v(holdp) v(holdn) v(sigp) v(sign) v(vdd) vsupply#branch
run
rusage time
let supply_power = -v(vdd)*i(vsupply)
meas tran power avg supply_power from=12u to=17u
let power_mw = power*1000
print power_mw
set wr_singlescale
set wr_vecnames
wrdata response.dat v(holdp) v(holdn) v(sigp) v(sign) v(vdd)
.endc
.end
