HAYROT function bench without the common-mode loop
* The function bench with the loop's two currents replaced by fixed 1.5 uA
* sources, so that the gain at 200 kHz can be compared with the loop closed.

* Default trim code
.param code=8

.include $ROOT/benches/timing.spice
.include $ROOT/spice/sequencer.spice

* top level as spice/hayrot.spice, with the loop opened
.subckt hayrot VDD VSS INP INN OUTP OUTN VCM CLK PD TRIM0 TRIM1 TRIM2 TRIM3
xclockgen VDD VSS CLK PD CLKG Q1 Q2 Q3 Q4 Q5 QA P1 P2 P3 P4 P5 P1B P2B P3B P4B P5B LA LAB LB LBB clockgen
xsequencer VDD VSS CLKG PD POR Q1 Q2 Q3 Q4 Q5 QA CLAMP CLAMPB sequencer
xbias VDD VSS PD LA LAB LB LBB IGINN IGINP IFBN IFBP IFBN2 IFBP2 ICM VCM RST POR bias
xgm_in VDD VSS INP INN CH1P CH1N IGINN IGINP LA LAB LB LBB CLAMP CLAMPB gm_in
xgm_fb VDD VSS OUTP OUTN CH1P CH1N RST IFBN IFBP IFBN2 IFBP2 ICMN ICMP TRIM0 TRIM1 TRIM2 TRIM3 LA LAB LB LBB CLAMP CLAMPB gm_fb
* the loop's balance currents, fixed
iopen_n VDD ICMN 1.5u
iopen_p ICMP VSS 1.5u
* the bias block's loop output into a diode
xicm ICM ICM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcaparray VDD VSS CH1P CH2P CH3P OUTP CH1N CH2N CH3N OUTN RST P1 P2 P3 P4 P5 P1B P2B P3B P4B P5B caparray
.ends hayrot

.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

vsupply vdd 0 pwl(0 0 {function_ramp} {vdd})
vpd pd_source 0 0
.param incm={vdd/2}
vinp sigp 0 sin({incm} {function_amplitude/2} {function_tone})
vinn sign 0 sin({incm} {-function_amplitude/2} {function_tone})

.tran 1n {function_stop} 0 2n
.control
save v(holdp) v(holdn) v(sigp) v(sign) v(xdut.xbias.nres) v(vdd) v(outp) v(outn) v(xdut.rst)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata function_open_cm.dat v(holdp) v(holdn) v(sigp) v(sign) v(xdut.xbias.nres) v(vdd) v(outp) v(outn) v(xdut.rst)
.endc
.end
