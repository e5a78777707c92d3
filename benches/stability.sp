HAYROT stability bench
* Differential step from -50 mV to +50 mV at code 15

* Code 15, the least stability margin
.param code=15

.include $ROOT/spice/hayrot.spice
.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})
vpd pd_source 0 0
* Step at 4 us with a 1 ns edge
vinp sigp 0 pwl(0 {vdd/2 - 0.025} 4u {vdd/2 - 0.025} 4.001u {vdd/2 + 0.025})
vinn sign 0 pwl(0 {vdd/2 + 0.025} 4u {vdd/2 + 0.025} 4.001u {vdd/2 - 0.025})

.tran 1n 9u 0 2n
.control
save v(holdp) v(holdn) v(sigp) v(sign)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata stability.dat v(holdp) v(holdn) v(sigp) v(sign)
.endc
.end
