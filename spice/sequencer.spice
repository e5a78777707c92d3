* HAYROT sequencer
* The logic is the routed gate-level netlist of rtl/sequencer.sv from the
* stock OpenROAD flow on sky130hd, with the kit's functional cell models, run
* by Icarus through d_cosim. Build the image with make rtl before any
* simulation. Every nfet body is VSS and every pfet body is VDD.

.subckt sequencer VDD VSS CLKG PD POR Q1 Q2 Q3 Q4 Q5 QA CLAMP CLAMPB

* input pins
* The bridges read each input against half of the actual supply, so the
* logic follows VDD through the power-up ramp.
ehalf half VSS VDD VSS 0.5
ain [%vd(CLKG half) %vd(PD half) %vd(POR half)] [clkg_in pd_in por_in] sequencer_in
.model sequencer_in adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
* clkbuf_8 input of the routed clock tree
cpin_clkg CLKG VSS 3.9f
* buf_2 input each
cpin_pd PD VSS 1.7f
cpin_por POR VSS 1.7f

* logic
* Outputs are inverted here because each output stage inverts again. The
* cell models switch 1 ps after the clock, so the bridges carry the delay.
acore [clkg_in pd_in por_in] [~q1_b ~q2_b ~q3_b ~q4_b ~q5_b ~qa_b ~clamp_b ~clampb_b] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=690p

* output bridges
* The high level is the deck's supply parameter vdd, and an unknown output
* drives its gate high, so its line stays low. The delay of 0.69 ns and the
* edges below give the routed netlist's 0.81 ns clock-to-output at tt (clock
* tree 0.27, dfrtp_1 0.40, buf_2 0.14) at every corner, since a deck cannot
* tell its process corner (doc/blocks/sequencer.md has the bound).
aout [q1_b q2_b q3_b q4_b q5_b qa_b clamp_b clampb_b] [q1_gate q2_gate q3_gate q4_gate q5_gate qa_gate clamp_gate clampb_gate] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=170p t_fall=60p

* output stages, sized as the buf_2 output of the routed netlist
Xq1_p Q1 q1_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Xq1_n Q1 q1_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2
Xq2_p Q2 q2_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Xq2_n Q2 q2_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2
Xq3_p Q3 q3_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Xq3_n Q3 q3_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2
Xq4_p Q4 q4_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Xq4_n Q4 q4_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2
Xq5_p Q5 q5_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Xq5_n Q5 q5_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2
Xqa_p QA qa_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Xqa_n QA qa_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2
Xclamp_p CLAMP clamp_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Xclamp_n CLAMP clamp_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2
Xclampb_p CLAMPB clampb_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Xclampb_n CLAMPB clampb_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2

* wire estimate
cw_clamp CLAMP VSS 10f
* wire estimate
cw_clampb CLAMPB VSS 10f

.ends sequencer
