* HAYROT clock generator and sequencer function
.include $ROOT/spice/sequencer.spice

* supplies
* The blocks take VDD through vdd_blocks, so its current is theirs alone.
vdd_blocks vdd 0 {vdd}

* clock pin, 64 MHz with 200 ps edges through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 1n 0.2n 0.2n 7.6125n 15.625n)
rclk clk_source clk 50

* power-down, released at 200 ns
vpd pd 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)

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
save vdd clkg q1 q2 q3 q4 q5 qa clamp p1 p2 p3 p4 p5 p1b p2b p3b p4b p5b la lab lb lbb vdd_blocks#branch
option klu
tran 1n 600n 0 2n

* supply and thresholds
meas tran supply_level find v(vdd) at=100n
let low_level = 0.2*supply_level
let high_level = 0.8*supply_level

* switch conduction indicators
* Each is positive while the line is above 20% or its complement below 80%.
let a = v(p1) - low_level
let b = high_level - v(p1b)
let on_1 = (a + b + abs(a - b))/2
let a = v(p2) - low_level
let b = high_level - v(p2b)
let on_2 = (a + b + abs(a - b))/2
let a = v(p3) - low_level
let b = high_level - v(p3b)
let on_3 = (a + b + abs(a - b))/2
let a = v(p4) - low_level
let b = high_level - v(p4b)
let on_4 = (a + b + abs(a - b))/2
let a = v(p5) - low_level
let b = high_level - v(p5b)
let on_5 = (a + b + abs(a - b))/2
let a = v(la) - low_level
let b = high_level - v(lab)
let on_a = (a + b + abs(a - b))/2
let a = v(lb) - low_level
let b = high_level - v(lbb)
let on_b = (a + b + abs(a - b))/2

* release timing
meas tran edge_2 when v(clkg)=0.9 rise=2 td=200n
meas tran ring_start when v(q2)=0.9 rise=1 td=200n
let start_delay = ring_start - 1n
meas tran clamp_fall when v(clamp)=0.9 fall=1 td=200n
let state_time = edge_2 + 7.8n
meas tran state_1 find v(q1) at=state_time
meas tran state_2 find v(q2) at=state_time
meas tran state_3 find v(q3) at=state_time
meas tran state_4 find v(q4) at=state_time
meas tran state_5 find v(q5) at=state_time
meas tran state_qa find v(qa) at=state_time

* all-on state after PD falls
* Every line stays on until the second edge, and P1 stays on through it.
meas tran hold_1 min v(p1) from=201n to=230n
meas tran hold_2 min v(p2) from=201n to=edge_2
meas tran hold_3 min v(p3) from=201n to=edge_2
meas tran hold_4 min v(p4) from=201n to=edge_2
meas tran hold_5 min v(p5) from=201n to=edge_2

* first rise of each level-shifter phase after PD falls
meas tran lb_start when v(lb)=0.9 rise=1 td=200n
meas tran la_start when v(la)=0.9 rise=1 td=200n

* phase order, first rise of each line after the ring starts
meas tran first_rise_2 when on_2=0 rise=1 td=start_delay
meas tran first_rise_3 when on_3=0 rise=1 td=start_delay
meas tran first_rise_4 when on_4=0 rise=1 td=start_delay
meas tran first_rise_5 when on_5=0 rise=1 td=start_delay
meas tran first_rise_1 when on_1=0 rise=1 td=start_delay

* non-overlap gaps over four rotations
let gap_min = 1
* pairs 1 to 5 are P5 to P1, P1 to P2 and so on, 6 is LB to LA, 7 is LA to LB
foreach pair 1 2 3 4 5 6 7
  if $pair = 1
    let leaving = on_5
    let entering = on_1
  end
  if $pair = 2
    let leaving = on_1
    let entering = on_2
  end
  if $pair = 3
    let leaving = on_2
    let entering = on_3
  end
  if $pair = 4
    let leaving = on_3
    let entering = on_4
  end
  if $pair = 5
    let leaving = on_4
    let entering = on_5
  end
  if $pair = 6
    let leaving = on_b
    let entering = on_a
  end
  if $pair = 7
    let leaving = on_a
    let entering = on_b
  end
  let pair_min = 1
  let count = 1
  while count <= 4
    * A failed measurement leaves these, so it shows as a negative gap.
    let off_time = 1
    let on_time = -1
    meas tran off_time when leaving=0 fall=$&count td=start_delay
    meas tran on_time when entering=0 rise=$&count td=start_delay
    let gap = on_time - off_time
    if gap < pair_min
      let pair_min = gap
    end
    let count = count + 1
  end
  echo RESULT gap of pair $pair minimum $&pair_min s
  if pair_min < gap_min
    let gap_min = pair_min
  end
end

* edges at the switches, 10% to 90%
let edge_low = 0.1*supply_level
let edge_high = 0.9*supply_level
meas tran p1_rise trig v(p1) val=edge_low rise=1 td=start_delay targ v(p1) val=edge_high rise=1 td=start_delay
meas tran p1_fall trig v(p1) val=edge_high fall=1 td=start_delay targ v(p1) val=edge_low fall=1 td=start_delay
meas tran p1b_rise trig v(p1b) val=edge_low rise=1 td=start_delay targ v(p1b) val=edge_high rise=1 td=start_delay
meas tran p1b_fall trig v(p1b) val=edge_high fall=1 td=start_delay targ v(p1b) val=edge_low fall=1 td=start_delay
meas tran la_rise trig v(la) val=edge_low rise=1 td=start_delay targ v(la) val=edge_high rise=1 td=start_delay
meas tran la_fall trig v(la) val=edge_high fall=1 td=start_delay targ v(la) val=edge_low fall=1 td=start_delay
meas tran lab_rise trig v(lab) val=edge_low rise=1 td=start_delay targ v(lab) val=edge_high rise=1 td=start_delay
meas tran lab_fall trig v(lab) val=edge_high fall=1 td=start_delay targ v(lab) val=edge_low fall=1 td=start_delay

* full-on windows
* A switch is fully on while its line is above 80% and its complement below
* 20%. The window is the time between the end of one turn-on and the start
* of the next turn-off, for P2, LA and LB after the ring starts.
meas tran p2_on when v(p2)=high_level rise=1 td=start_delay
meas tran p2b_on when v(p2b)=low_level fall=1 td=start_delay
meas tran p2_off when v(p2)=high_level fall=1 td=p2_on
meas tran p2b_off when v(p2b)=low_level rise=1 td=p2_on
let window_p2 = (p2_off + p2b_off - abs(p2_off - p2b_off))/2 - (p2_on + p2b_on + abs(p2_on - p2b_on))/2
meas tran la_on when v(la)=high_level rise=1 td=start_delay
meas tran lab_on when v(lab)=low_level fall=1 td=start_delay
meas tran la_off when v(la)=high_level fall=1 td=la_on
meas tran lab_off when v(lab)=low_level rise=1 td=la_on
let window_la = (la_off + lab_off - abs(la_off - lab_off))/2 - (la_on + lab_on + abs(la_on - lab_on))/2
meas tran lb_on when v(lb)=high_level rise=1 td=start_delay
meas tran lbb_on when v(lbb)=low_level fall=1 td=start_delay
meas tran lb_off when v(lb)=high_level fall=1 td=lb_on
meas tran lbb_off when v(lbb)=low_level rise=1 td=lb_on
let window_lb = (lb_off + lbb_off - abs(lb_off - lbb_off))/2 - (lb_on + lbb_on + abs(lb_on - lbb_on))/2

* supply current over ten periods in steady state
meas tran supply_current avg i(vdd_blocks) from=350n to=506.25n
let supply_power = -supply_current*supply_level

echo
echo RESULT minimum non-overlap gap $&gap_min s
echo RESULT phase order rise times P2 $&first_rise_2 P3 $&first_rise_3 P4 $&first_rise_4 P5 $&first_rise_5 P1 $&first_rise_1
echo RESULT state after release Q1..Q5 $&state_1 $&state_2 $&state_3 $&state_4 $&state_5 QA $&state_qa V
echo RESULT second edge $&edge_2 s, CLAMP falls $&clamp_fall s
echo RESULT all-on hold minimum P1 $&hold_1 P2 $&hold_2 P3 $&hold_3 P4 $&hold_4 P5 $&hold_5 V
echo RESULT level-shifter start LB $&lb_start s, LA $&la_start s
echo RESULT full-on window P2 $&window_p2 s, LA $&window_la s, LB $&window_lb s
echo RESULT supply power $&supply_power W
rusage trantime totcputime
.endc
.end
