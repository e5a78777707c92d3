HAYROT wake-up by stage
* The filter runs from the supply ramp, enters power-down and holds it until
* the level shifters are empty and the array sits at RST, then wakes up.
* Half full scale DC input, default code.

.param code=8

.include $ROOT/benches/timing.spice
.include $ROOT/spice/hayrot.spice
.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})
vpd pd_source 0 pwl(0 0 {wakeup_block_entry} 0 {wakeup_block_entry + 1n} {vdd} {wakeup_block_release} {vdd} {wakeup_block_release + 1n} 0)
vinp sigp 0 {vdd/2 + dc_level/2}
vinn sign 0 {vdd/2 - dc_level/2}

.tran 1n {wakeup_block_stop} 0 2n
.control
save v(holdp) v(holdn) v(sigp) v(sign) v(vdd) v(outp) v(outn) v(xdut.xbias.nres) v(xdut.rst) v(xdut.ch1p) v(xdut.ch1n)
+ v(xdut.xgm_in.xsidep.gn) v(xdut.xgm_in.xsidep.gp) v(xdut.xgm_in.xsiden.gn) v(xdut.xgm_in.xsiden.gp)
+ v(xdut.xgm_fb.gn1) v(xdut.xgm_fb.gp1) v(xdut.xgm_fb.gn2) v(xdut.xgm_fb.gp2)
+ v(xdut.ifbn2) v(xdut.ifbp2) v(xdut.xgm_in.vbn) v(xdut.xgm_in.vbp) v(xdut.xgm_in.mid)
+ v(xdut.xgm_in.xsidep.xlsna.plate_in) v(xdut.xgm_in.xsidep.xlsna.plate_g)
+ v(xdut.xgm_in.xsidep.xlspa.plate_in) v(xdut.xgm_in.xsidep.xlspa.plate_g)
+ v(xdut.xgm_fb.xlsn1a.plate_in) v(xdut.xgm_fb.xlsn1a.plate_g)
+ v(xdut.xgm_fb.xlsp1a.plate_in) v(xdut.xgm_fb.xlsp1a.plate_g)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata wakeup_block.dat v(holdp) v(holdn) v(sigp) v(sign) v(vdd) v(outp) v(outn) v(xdut.xbias.nres) v(xdut.rst) v(xdut.ch1p) v(xdut.ch1n) v(xdut.xgm_in.xsidep.gn) v(xdut.xgm_in.xsidep.gp) v(xdut.xgm_in.xsiden.gn) v(xdut.xgm_in.xsiden.gp) v(xdut.xgm_fb.gn1) v(xdut.xgm_fb.gp1) v(xdut.xgm_fb.gn2) v(xdut.xgm_fb.gp2) v(xdut.ifbn2) v(xdut.ifbp2) v(xdut.xgm_in.vbn) v(xdut.xgm_in.vbp) v(xdut.xgm_in.mid) v(xdut.xgm_in.xsidep.xlsna.plate_in) v(xdut.xgm_in.xsidep.xlsna.plate_g) v(xdut.xgm_in.xsidep.xlspa.plate_in) v(xdut.xgm_in.xsidep.xlspa.plate_g) v(xdut.xgm_fb.xlsn1a.plate_in) v(xdut.xgm_fb.xlsn1a.plate_g) v(xdut.xgm_fb.xlsp1a.plate_in) v(xdut.xgm_fb.xlsp1a.plate_g)
.endc
.end
