HAYROT wake-up by stage
* The supply rises with PD high, so every level-shifter capacitor is empty at
* the release. Half full scale DC input, default code.

.param code=8

* Time for which an ideal copy of the input common mode drives GIN's midpoint
* through 200 ohm after release, to size a midpoint bypass; 0 for none
.param bypass_time=0

.include $ROOT/benches/timing.spice
.include $ROOT/spice/hayrot.spice
.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})
vpd pd_source 0 pwl(0 {vdd} {wakeup_block_release} {vdd} {wakeup_block_release + 1n} 0)
vinp sigp 0 {vdd/2 + dc_level/2}
vinn sign 0 {vdd/2 - dc_level/2}

* Ideal midpoint bypass
.param bypass_level={bypass_time > 0 ? 1 : 0}
vcmref cmref 0 {vdd/2}
vbypass bypass_on 0 pwl(0 {bypass_level} {wakeup_block_release + bypass_time} {bypass_level} {wakeup_block_release + bypass_time + 1n} 0)
sbypass xdut.xgm_in.mid cmref bypass_on 0 bypass_switch
.model bypass_switch sw vt=0.5 vh=0.1 ron=200 roff=1e12

.tran 1n {wakeup_block_stop} 0 2n
.control
save v(holdp) v(holdn) v(sigp) v(sign) v(vdd) v(xdut.xbias.nres) v(xdut.rst) v(xdut.ch1p) v(xdut.ch1n)
+ v(xdut.xgm_in.xsidep.gn) v(xdut.xgm_in.xsidep.gp) v(xdut.xgm_fb.gn1) v(xdut.xgm_fb.gp1)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata wakeup_block.dat v(holdp) v(holdn) v(sigp) v(sign) v(vdd) v(xdut.xbias.nres) v(xdut.rst) v(xdut.ch1p) v(xdut.ch1n) v(xdut.xgm_in.xsidep.gn) v(xdut.xgm_in.xsidep.gp) v(xdut.xgm_fb.gn1) v(xdut.xgm_fb.gp1)
.endc
.end
