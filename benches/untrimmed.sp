HAYROT untrimmed bench
* Tones on +50 mV DC, then -50 mV DC, default code; run with mismatch

* Default trim code
.param code=8

.include $ROOT/benches/timing.spice
.include $ROOT/spice/hayrot.spice
.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})
vpd pd_source 0 0
* Input
* The tone set on +DC from power-up, then -DC
.func level(t) {dc_level - 2*dc_level*u(t - untrimmed_tone_stop)}
.func tones(t) {u(untrimmed_tone_stop - t) * tone_amplitude * (sin(2*pi*tone1*t) + sin(2*pi*tone2*t) + sin(2*pi*tone3*t) + sin(2*pi*tone4*t) + sin(2*pi*tone5*t) + sin(2*pi*tone6*t) + sin(2*pi*tone7*t) + sin(2*pi*tone8*t))}
binp sigp 0 v = {vdd/2} + 0.5*(level(time) + tones(time))
binn sign 0 v = {vdd/2} - 0.5*(level(time) + tones(time))

.tran 1n {untrimmed_stop} 0 2n
.control
save v(holdp) v(holdn) v(sigp) v(sign) v(vdd) v(outp) v(outn) v(xdut.rst)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata untrimmed.dat v(holdp) v(holdn) v(sigp) v(sign) v(vdd) v(outp) v(outn) v(xdut.rst)
.endc
.end
