HAYROT full-scale tone
* 100 mV peak differential at 0.8 MHz, node extremes and distortion

* Default trim code
.param code=8

.include $ROOT/benches/timing.spice
.include $ROOT/spice/hayrot.spice
.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})
vpd pd_source 0 0
vinp sigp 0 sin({vdd/2} 50m {fullscale_tone})
vinn sign 0 sin({vdd/2} -50m {fullscale_tone})

.tran 1n {fullscale_stop} 0 2n
.control
save v(holdp) v(holdn) v(sigp) v(sign) v(outp) v(outn) v(xdut.ch1p) v(xdut.ch1n) v(xdut.rst)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata fullscale.dat v(holdp) v(holdn) v(sigp) v(sign) v(outp) v(outn) v(xdut.ch1p) v(xdut.ch1n) v(xdut.rst)
.endc
.end
