* HAYROT sequencer phase table from the routed netlist through d_cosim
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* The cell names its Icarus image under $ROOT, which ngspice does not expand.
* Run it with signoff sim benches/blocks/blocks.toml sequencer_cosim, or as
* tests/test_sequencer.py does, with the cell inlined and the path written out.
.include ../../spice/sequencer.spice

* supply
* signoff sets vdd after the deck; this value is for the test's run at tt.
.param vdd=1.8
vsupply vdd 0 {vdd}

* gated clock, 64 MHz, rising edges cross half supply at 1.05 ns + k 15.625 ns
vclkg clkg 0 pulse(0 {vdd} 1n 0.1n 0.1n 7.7125n 15.625n)

* power-down, released at 100 ns, high again from 600 ns to 700 ns
vpd pd 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 600n 0 600.2n {vdd} 700n {vdd} 700.2n 0)

* power-on detector, high for the first 50 ns
vpor por 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)

xsequencer vdd 0 clkg pd por q1 q2 q3 q4 q5 qa clamp clampb sequencer

* loads as in the clock generator
cload_q1 q1 0 5f
cload_q2 q2 0 5f
cload_q3 q3 0 5f
cload_q4 q4 0 5f
cload_q5 q5 0 5f
cload_qa qa 0 10f
cload_clamp clamp 0 30f
cload_clampb clampb 0 30f

.control
set num_threads=1
* Keep the default trtol, which XSPICE devices would otherwise cut to 1.
set xtrtol=7
save vdd clkg pd por q1 q2 q3 q4 q5 qa clamp clampb xsequencer.q1_gate
tran 0.01n 1000n 0 0.05n

* supply and thresholds
meas tran supply_v find v(vdd) at=10n
let half = supply_v/2
let edge_low = 0.1*supply_v
let edge_high = 0.9*supply_v

* clock to output at the first edges that move each line
meas tran q1_rise trig v(clkg) val=half rise=9 targ v(q1) val=half rise=1
meas tran q1_fall trig v(clkg) val=half rise=10 targ v(q1) val=half fall=1
meas tran qa_rise trig v(clkg) val=half rise=10 targ v(qa) val=half rise=1
meas tran clampb_rise trig v(clkg) val=half rise=11 targ v(clampb) val=half rise=1
meas tran clamp_fall trig v(clkg) val=half rise=11 targ v(clamp) val=half fall=1
meas tran q1_slew trig v(q1) val=edge_low rise=1 targ v(q1) val=edge_high rise=1

* output levels of Q1 and its output stage's gate
meas tran gate_high_v max v(xsequencer.q1_gate) from=0 to=1000n
meas tran gate_low_v min v(xsequencer.q1_gate) from=0 to=1000n
meas tran q1_high_v max v(q1) from=100n to=600n
meas tran q1_low_v min v(q1) from=100n to=600n
let gate_above_supply_mv = (gate_high_v - supply_v)*1e3

* phase table
* One row a clock edge, from the last edge before the first release, each
* line sampled 10 ns after the edge and read against half supply.
set table = sequencer_cosim_table.txt
echo "# made by benches/blocks/sequencer_cosim.sp (sequencer image through d_cosim, supply $&supply_v V)" > $table
echo "edge time_ns pd q1 q2 q3 q4 q5 qa clamp clampb" >> $table
let edge = 6
while edge <= 63
  let sample = 1.05e-9 + edge*15.625e-9 + 10e-9
  meas tran v_pd find v(pd) at=sample
  meas tran v_q1 find v(q1) at=sample
  meas tran v_q2 find v(q2) at=sample
  meas tran v_q3 find v(q3) at=sample
  meas tran v_q4 find v(q4) at=sample
  meas tran v_q5 find v(q5) at=sample
  meas tran v_qa find v(qa) at=sample
  meas tran v_clamp find v(clamp) at=sample
  meas tran v_clampb find v(clampb) at=sample
  let b_pd = v_pd gt half
  let b_q1 = v_q1 gt half
  let b_q2 = v_q2 gt half
  let b_q3 = v_q3 gt half
  let b_q4 = v_q4 gt half
  let b_q5 = v_q5 gt half
  let b_qa = v_qa gt half
  let b_clamp = v_clamp gt half
  let b_clampb = v_clampb gt half
  let time_ns = sample*1e9
  echo $&edge $&time_ns $&b_pd $&b_q1 $&b_q2 $&b_q3 $&b_q4 $&b_q5 $&b_qa $&b_clamp $&b_clampb >> $table
  let edge = edge + 1
end

echo RESULT clock to Q1 rise $&q1_rise s, fall $&q1_fall s, QA rise $&qa_rise s, CLAMPB rise $&clampb_rise s, CLAMP fall $&clamp_fall s
echo RESULT Q1 rise 10 to 90 percent $&q1_slew s
echo RESULT Q1 gate from $&gate_low_v V to $&gate_high_v V, Q1 from $&q1_low_v V to $&q1_high_v V, supply $&supply_v V
echo gate_above_supply_mv = $&gate_above_supply_mv
rusage trantime totcputime
.endc
.end
