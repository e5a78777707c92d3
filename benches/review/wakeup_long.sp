HAYROT long power-down wake-up
* Negative full scale, 100 us of power-down, release at half full scale

* Default trim code
.param code=8

.include $ROOT/benches/timing.spice
.include $ROOT/spice/hayrot.spice
.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})

* Power-down to the release
vpd pd_source 0 pwl(0 0 {wakeup_long_entry} 0 {wakeup_long_entry + 1n} {vdd} {wakeup_long_release} {vdd} {wakeup_long_release + 1n} 0)

* -100 mV until 5 us, then +50 mV
vinp sigp 0 pwl(0 {vdd/2 - 0.05} 5u {vdd/2 - 0.05} 5.001u {vdd/2 + 0.025})
vinn sign 0 pwl(0 {vdd/2 + 0.05} 5u {vdd/2 + 0.05} 5.001u {vdd/2 - 0.025})

.tran 1n {wakeup_long_stop} 0 2n
.control
save v(holdp) v(holdn) v(sigp) v(sign) v(outp) v(outn) v(xdut.rst) v(vdd)
+ v(xdut.xgm_in.xsidep.xlsna.plate_in) v(xdut.xgm_in.xsidep.xlsna.plate_g) v(xdut.xgm_in.xsidep.xlspa.plate_in) v(xdut.xgm_in.xsidep.xlspa.plate_g) v(xdut.xgm_fb.xlsn1a.plate_in) v(xdut.xgm_fb.xlsn1a.plate_g) v(xdut.xgm_fb.xlsp1a.plate_in) v(xdut.xgm_fb.xlsp1a.plate_g)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata wakeup_long.dat v(holdp) v(holdn) v(sigp) v(sign) v(outp) v(outn) v(xdut.rst) v(vdd) v(xdut.xgm_in.xsidep.xlsna.plate_in) v(xdut.xgm_in.xsidep.xlsna.plate_g) v(xdut.xgm_in.xsidep.xlspa.plate_in) v(xdut.xgm_in.xsidep.xlspa.plate_g) v(xdut.xgm_fb.xlsn1a.plate_in) v(xdut.xgm_fb.xlsn1a.plate_g) v(xdut.xgm_fb.xlsp1a.plate_in) v(xdut.xgm_fb.xlsp1a.plate_g)
.endc
.end
