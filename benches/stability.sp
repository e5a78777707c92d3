HAYROT stability bench
* Differential step from -50 mV to +50 mV at code 15

* Code 15, the least stability margin
.param code=15

.include $ROOT/benches/timing.spice
.include $ROOT/spice/hayrot.spice
.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})
vpd pd_source 0 0
* Step with a 1 ns edge
vinp sigp 0 pwl(0 {vdd/2 - dc_level/2} {stability_step} {vdd/2 - dc_level/2} {stability_step + 1n} {vdd/2 + dc_level/2})
vinn sign 0 pwl(0 {vdd/2 + dc_level/2} {stability_step} {vdd/2 + dc_level/2} {stability_step + 1n} {vdd/2 - dc_level/2})

.tran 1n {stability_stop} 0 2n
.control
save v(holdp) v(holdn) v(sigp) v(sign)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata stability.dat v(holdp) v(holdn) v(sigp) v(sign)
.endc
.end
