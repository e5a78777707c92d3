HAYROT power-down bench
* Power-down entered from running, clock on, supply current once the nodes have settled
* PD high from power-on would leave RST and the array to the keeper, which
* takes tens of microseconds to charge them, and the bench would read that charge.

* Default trim code
.param code=8

.include $ROOT/benches/timing.spice
.include $ROOT/spice/hayrot.spice
.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})
vpd pd_source 0 pwl(0 0 {powerdown_entry} 0 {powerdown_entry + 1n} {vdd})
vinp sigp 0 {vdd/2}
vinn sign 0 {vdd/2}

.tran 1n {powerdown_stop} 0 2n
* window for the control section
.csparam window_start={powerdown_start}
.csparam window_stop={powerdown_stop}
.control
save vsupply#branch
run
rusage time
meas tran supply_current avg i(vsupply) from=$&window_start to=$&window_stop
let idd_ua = -supply_current*1e6
print idd_ua
.endc
.end
