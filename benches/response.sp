HAYROT response bench
* Tones on +50 mV DC from power-up, then power-down, -50 mV DC and wake-up
* Power-down lasts until the level shifters are empty and the array sits at
* RST, the state that any longer power-down also ends in.

* Trim code, the default unless the response command sets it
.param code=8

.include $ROOT/benches/timing.spice
.include $ROOT/spice/hayrot.spice
.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})

* Power-down pulse, 1 ns edges
vpd pd_source 0 pwl(0 0 {response_pd_start} 0 {response_pd_start + 1n} {vdd} {response_pd_stop} {vdd} {response_pd_stop + 1n} 0)
* Input
* The tone set on +DC until power-down, -DC from then on
.func level(t) {dc_level - 2*dc_level*u(t - response_pd_start)}
.func tones(t) {u(response_pd_start - t) * tone_amplitude * (sin(2*pi*tone1*t) + sin(2*pi*tone2*t) + sin(2*pi*tone3*t) + sin(2*pi*tone4*t) + sin(2*pi*tone5*t) + sin(2*pi*tone6*t) + sin(2*pi*tone7*t) + sin(2*pi*tone8*t))}
binp sigp 0 v = {vdd/2} + 0.5*(level(time) + tones(time))
binn sign 0 v = {vdd/2} - 0.5*(level(time) + tones(time))


.tran 1n {response_stop} 0 2n
* power window for the control section
.csparam window_start={response_tone_start}
.csparam window_stop={response_tone_stop}
.control
save v(holdp) v(holdn) v(sigp) v(sign) v(vdd) vsupply#branch
+ v(outp) v(outn) v(xdut.rst) v(xdut.xgm_in.xsidep.xlsna.plate_in) v(xdut.xgm_in.xsidep.xlsna.plate_g) v(xdut.xgm_in.xsidep.xlspa.plate_in) v(xdut.xgm_in.xsidep.xlspa.plate_g) v(xdut.xgm_fb.xlsn1a.plate_in) v(xdut.xgm_fb.xlsn1a.plate_g) v(xdut.xgm_fb.xlsp1a.plate_in) v(xdut.xgm_fb.xlsp1a.plate_g)
run
rusage time
let supply_power = -v(vdd)*i(vsupply)
meas tran power avg supply_power from=$&window_start to=$&window_stop
let power_mw = power*1000
print power_mw
set wr_singlescale
set wr_vecnames
wrdata response.dat v(holdp) v(holdn) v(sigp) v(sign) v(vdd) v(outp) v(outn) v(xdut.rst) v(xdut.xgm_in.xsidep.xlsna.plate_in) v(xdut.xgm_in.xsidep.xlsna.plate_g) v(xdut.xgm_in.xsidep.xlspa.plate_in) v(xdut.xgm_in.xsidep.xlspa.plate_g) v(xdut.xgm_fb.xlsn1a.plate_in) v(xdut.xgm_fb.xlsn1a.plate_g) v(xdut.xgm_fb.xlsp1a.plate_in) v(xdut.xgm_fb.xlsp1a.plate_g)
.endc
.end
