HAYROT model agreement run
* Supply from power-up, then 1 MHz at half full scale, default code

* Default trim code
.param code=8

.include $ROOT/benches/timing.spice
.include $ROOT/spice/hayrot.spice
.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})
vpd pd_source 0 0
vinp sigp 0 sin({vdd/2} {model_amplitude/2} {model_tone})
vinn sign 0 sin({vdd/2} {-model_amplitude/2} {model_tone})

.tran 1n {model_stop} 0 2n
.control
save v(holdp) v(holdn) v(sigp) v(sign) v(vdd)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata agreement.dat v(holdp) v(holdn) v(sigp) v(sign) v(vdd)
.endc
.end
