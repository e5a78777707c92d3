* HAYROT sequencer phase table from the routed netlist through d_cosim
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* The cell names its Icarus image under $ROOT, which ngspice does not expand.
* tests/test_sequencer.py runs this deck with the cell inlined and the path
* written out, as signoff does.
.include ../../spice/sequencer.spice
.temp 27

* supply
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
save clkg pd por q1 q2 q3 q4 q5 qa clamp clampb
tran 0.01n 1000n 0 0.05n

* clock to output at the first edges that move each line
meas tran q1_rise trig v(clkg) val=0.9 rise=9 targ v(q1) val=0.9 rise=1
meas tran q1_fall trig v(clkg) val=0.9 rise=10 targ v(q1) val=0.9 fall=1
meas tran qa_rise trig v(clkg) val=0.9 rise=10 targ v(qa) val=0.9 rise=1
meas tran clampb_rise trig v(clkg) val=0.9 rise=11 targ v(clampb) val=0.9 rise=1
meas tran clamp_fall trig v(clkg) val=0.9 rise=11 targ v(clamp) val=0.9 fall=1
meas tran q1_slew trig v(q1) val=0.18 rise=1 targ v(q1) val=1.62 rise=1

* phase table
* One row a clock edge, from the last edge before the first release, each
* line sampled 10 ns after the edge and read against half supply.
set table = sequencer_cosim_tt.txt
echo "# made by benches/blocks/sequencer_cosim.sp (sequencer image through d_cosim, tt, 1.8 V, 27 C)" > $table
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
  let b_pd = v_pd gt 0.9
  let b_q1 = v_q1 gt 0.9
  let b_q2 = v_q2 gt 0.9
  let b_q3 = v_q3 gt 0.9
  let b_q4 = v_q4 gt 0.9
  let b_q5 = v_q5 gt 0.9
  let b_qa = v_qa gt 0.9
  let b_clamp = v_clamp gt 0.9
  let b_clampb = v_clampb gt 0.9
  let time_ns = sample*1e9
  echo $&edge $&time_ns $&b_pd $&b_q1 $&b_q2 $&b_q3 $&b_q4 $&b_q5 $&b_qa $&b_clamp $&b_clampb >> $table
  let edge = edge + 1
end

echo RESULT clock to Q1 rise $&q1_rise s, fall $&q1_fall s, QA rise $&qa_rise s, CLAMPB rise $&clampb_rise s, CLAMP fall $&clamp_fall s
echo RESULT Q1 rise 10 to 90 percent $&q1_slew s
rusage trantime totcputime
.endc
.end
