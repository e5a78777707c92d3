HAYROT untrimmed bench
* +50 mV DC, tones, then -50 mV DC at the default code; run with mismatch

* Default trim code
.param code=8

.include $ROOT/spice/hayrot.spice
.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})
vpd pd_source 0 0
* Input
* +50 mV until 11.5 us, then -50 mV; eight tones of 10 mV peak from 4.5 to 11.5 us
.func level(t) {0.05 - 0.1*u(t - 11.5u)}
.func tones(t) {(u(t - 4.5u) - u(t - 11.5u)) * 0.01 * (sin(2*pi*200k*t) + sin(2*pi*400k*t) + sin(2*pi*600k*t) + sin(2*pi*800k*t) + sin(2*pi*1.0Meg*t) + sin(2*pi*1.2Meg*t) + sin(2*pi*1.4Meg*t) + sin(2*pi*10Meg*t))}
binp sigp 0 v = {vdd/2} + 0.5*(level(time) + tones(time))
binn sign 0 v = {vdd/2} - 0.5*(level(time) + tones(time))

.tran 1n 14u 0 2n
.control
save v(holdp) v(holdn) v(sigp) v(sign) v(vdd) v(outp) v(outn)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata untrimmed.dat v(holdp) v(holdn) v(sigp) v(sign) v(vdd) v(outp) v(outn)
.endc
.end
