HAYROT ADC reset level
* The untrimmed bench with the ADC's reset reference moved from VDD/2 by
* adc_ref_shift. Tones on +50 mV DC, then -50 mV DC, default code. The pins
* are saved too, for the loss across the harness's 1 kOhm source resistors.

.param code=8

* Shift of the ADC's reset reference from VDD/2, in volts
.param adc_ref_shift=0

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
* The harness holds the reference at VDD/2, so it is moved here before the run.
* No spaces in the expression, since signoff's check that the deck uses
* adc_ref_shift reads it only up to the first space.
.param adc_ref_level={vdd/2+adc_ref_shift}
.csparam adc_ref_control={adc_ref_level}
.control
alter vadcref dc = $&adc_ref_control
save v(holdp) v(holdn) v(sigp) v(sign) v(vdd) v(outp) v(outn) v(xdut.rst) v(adc_ref) v(inp) v(inn)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata adc_reset.dat v(holdp) v(holdn) v(sigp) v(sign) v(vdd) v(outp) v(outn) v(xdut.rst) v(adc_ref) v(inp) v(inn)
.endc
.end
