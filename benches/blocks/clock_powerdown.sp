* HAYROT clock generator and sequencer power-down current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/sequencer.spice
.include ../../spice/clockgen.spice
.temp 85

* supplies
* The blocks take VDD through vdd_blocks. The clock pin source is separate,
* so the charge it puts into the gate input is not counted.
.param supply=1.98
vdd_blocks vdd 0 {supply}

* clock pin keeps toggling at 64 MHz
vclk clk_source 0 pulse(0 {supply} 1n 0.2n 0.2n 7.6125n 15.625n)
rclk clk_source clk 50

* power-down held high
vpd pd 0 {supply}

* blocks
xclockgen vdd 0 clk pd clkg q1 q2 q3 q4 q5 qa p1 p2 p3 p4 p5 p1b p2b p3b p4b p5b la lab lb lbb clockgen
xsequencer vdd 0 clkg pd q1 q2 q3 q4 q5 qa clamp clampb sequencer

* switch loads
* Measured on the array, 10 gates and wire per phase line, about 40 small
* transmission gates per level-shifter line.
cload_p1 p1 0 64f
cload_p2 p2 0 64f
cload_p3 p3 0 64f
cload_p4 p4 0 64f
cload_p5 p5 0 64f
cload_p1b p1b 0 70f
cload_p2b p2b 0 70f
cload_p3b p3b 0 70f
cload_p4b p4b 0 70f
cload_p5b p5b 0 70f
cload_la la 0 250f
cload_lab lab 0 250f
cload_lb lb 0 250f
cload_lbb lbb 0 250f
cload_clamp clamp 0 30f
cload_clampb clampb 0 30f

.control
set num_threads=1
save clkg p1 p5b la lab lb lbb qa clamp vdd_blocks#branch
option klu
tran 1n 250n 0 2n

* average over eight clock periods after settling
meas tran powerdown_current avg i(vdd_blocks) from=125n to=250n
let current_drawn = -powerdown_current
meas tran clkg_peak max v(clkg) from=125n to=250n
meas tran p1_level find v(p1) at=250n
meas tran p5b_level find v(p5b) at=250n
meas tran la_level find v(la) at=250n
meas tran lab_level find v(lab) at=250n
meas tran lb_level find v(lb) at=250n
meas tran lbb_level find v(lbb) at=250n
meas tran clamp_level find v(clamp) at=250n
echo
echo RESULT power-down supply current $&current_drawn A
echo RESULT CLKG peak $&clkg_peak V, P1 $&p1_level P5B $&p5b_level LA $&la_level LAB $&lab_level LB $&lb_level LBB $&lbb_level CLAMP $&clamp_level V
rusage trantime
.endc
.end
