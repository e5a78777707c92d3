HAYROT function bench
* Supply ramp with the clock running, then 200 kHz at half full scale, default code

* Default trim code
.param code=8

.include $ROOT/spice/hayrot.spice
.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

* Supply ramp from 0 V in 1 us
vsupply vdd 0 pwl(0 0 1u {vdd})

* Power-down low
vpd pd_source 0 0
* 50 mV peak differential at 200 kHz, common mode incm
.param incm={vdd/2}
vinp sigp 0 sin({incm} 25m 200k)
vinn sign 0 sin({incm} -25m 200k)

.tran 1n 8u 0 2n
.control
save v(holdp) v(holdn) v(sigp) v(sign) v(xdut.xbias.nres) v(vdd)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata function.dat v(holdp) v(holdn) v(sigp) v(sign) v(xdut.xbias.nres) v(vdd)
.endc
.end
