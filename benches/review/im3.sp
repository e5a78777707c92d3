HAYROT two-tone run
* Two tones of 50 mV peak differential each at 200 and 220 kHz from power-up

* Trim code, set by the bench's trim run
.param code=8

.include $ROOT/benches/timing.spice
.include $ROOT/spice/hayrot.spice
.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

* Supply ramp from 0 V in 1 us
vsupply vdd 0 pwl(0 0 {function_ramp} {vdd})
vpd pd_source 0 0

* Tones about the input common mode incm
.param incm=0.9
.func tones(t) {im3_amplitude * (sin(2*pi*im3_tone1*t) + sin(2*pi*im3_tone2*t))}
binp sigp 0 v = {incm} + 0.5*tones(time)
binn sign 0 v = {incm} - 0.5*tones(time)

.tran 1n {im3_stop} 0 2n
.control
save v(holdp) v(holdn) v(sigp) v(sign) v(outp) v(outn) v(vdd) v(xdut.ch1p) v(xdut.ch1n) v(xdut.rst) v(xdut.ifbn2) v(xdut.ifbp2) v(xdut.xgm_fb.sn1) v(xdut.xgm_fb.sn2) v(xdut.xgm_fb.sp1) v(xdut.xgm_fb.sp2) v(xdut.xgm_fb.gn1) v(xdut.xgm_fb.gn2) v(xdut.xgm_fb.gp1) v(xdut.xgm_fb.gp2)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata im3.dat v(holdp) v(holdn) v(sigp) v(sign) v(outp) v(outn) v(vdd) v(xdut.ch1p) v(xdut.ch1n) v(xdut.rst) v(xdut.ifbn2) v(xdut.ifbp2) v(xdut.xgm_fb.sn1) v(xdut.xgm_fb.sn2) v(xdut.xgm_fb.sp1) v(xdut.xgm_fb.sp2) v(xdut.xgm_fb.gn1) v(xdut.xgm_fb.gn2) v(xdut.xgm_fb.gp1) v(xdut.xgm_fb.gp2)
.endc
.end
