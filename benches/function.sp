HAYROT function bench
* Supply ramp with the clock running, then 200 kHz at half full scale, default code

* Default trim code
.param code=8

.include $ROOT/benches/timing.spice
.include $ROOT/spice/hayrot.spice
.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

* Supply ramp from 0 V in 1 us
vsupply vdd 0 pwl(0 0 {function_ramp} {vdd})

* Power-down low
vpd pd_source 0 0
* Half full scale at the function tone, common mode incm
.param incm={vdd/2}
vinp sigp 0 sin({incm} {function_amplitude/2} {function_tone})
vinn sign 0 sin({incm} {-function_amplitude/2} {function_tone})

.tran 1n {function_stop} 0 2n
.control
save v(holdp) v(holdn) v(sigp) v(sign) v(xdut.xbias.nres) v(vdd) v(xdut.ch1p) v(xdut.ch1n) v(xdut.rst)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata function.dat v(holdp) v(holdn) v(sigp) v(sign) v(xdut.xbias.nres) v(vdd) v(xdut.ch1p) v(xdut.ch1n) v(xdut.rst)
.endc
.end
