* HAYROT clock generator and sequencer power-down current
.include $ROOT/spice/sequencer.spice

* supplies
* The blocks take VDD through vdd_blocks. The clock pin source is separate,
* so the charge it puts into the gate input is not counted.
vdd_blocks vdd 0 {vdd}

* clock pin keeps toggling at 64 MHz
vclk clk_source 0 pulse(0 {vdd} 1n 0.2n 0.2n 7.6125n 15.625n)
rclk clk_source clk 50

* power-down held high
vpd pd 0 {vdd}

* blocks
xclockgen vdd 0 clk pd clkg q1 q2 q3 q4 q5 qa p1 p2 p3 p4 p5 p1b p2b p3b p4b p5b la lab lb lbb clockgen
* power-on reset low, the supply is steady
vpor por 0 0
xsequencer vdd 0 clkg pd por q1 q2 q3 q4 q5 qa clamp clampb sequencer

* switch loads
* The extracted array's line loads at tt, and the level-shifter lines' 16 GIN
* and 16 GFB gates each.
cload_p1 p1 0 83f
cload_p2 p2 0 83f
cload_p3 p3 0 83f
cload_p4 p4 0 83f
cload_p5 p5 0 83f
cload_p1b p1b 0 143f
cload_p2b p2b 0 143f
cload_p3b p3b 0 143f
cload_p4b p4b 0 143f
cload_p5b p5b 0 143f
cload_la la 0 120f
cload_lab lab 0 320f
cload_lb lb 0 120f
cload_lbb lbb 0 320f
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
