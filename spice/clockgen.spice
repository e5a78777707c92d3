* HAYROT clock generator
* Single transistors. Every nfet body is VSS and every pfet body is VDD.
* A pfet that is off in power-down with the full supply across it is
* pfet_01v8_hvt, because pfet_01v8 leaks about 57 nA/um at ff and 85 C.

* one phase line with its complement
* The line may rise only once the complement of the previous line is high at
* the switches. Each complement is driven from its own line, so it rises only
* after that line has fallen. ALL_ON forces the line on.
.subckt clockgen_phase VDD VSS STATE ALL_ON PREVIOUSB LINE LINEB
* enable, low while the line should be on
* The long, narrow stack makes the enable fall slowly. That slow edge is the
* delay that sets the non-overlap gap, 0.32 ns at ff.
Xenable_n_all enable_b ALL_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenable_n_state enable_b STATE enable_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenable_n_previous enable_stack PREVIOUSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two in series for a fast turn-off
Xenable_p_all enable_pull ALL_ON VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xenable_p_state enable_b STATE enable_pull VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xenable_p_previous enable_b PREVIOUSB enable_pull VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* two inverters restore the slow enable edge
Xrestore_first_p enable enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrestore_first_n enable enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drives the line driver's 6 um of gate
Xrestore_second_p drive_b enable VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xrestore_second_n drive_b enable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* line driver, about 90 fF with the complement driver's gate, rise 0.3 ns at tt
Xline_p LINE drive_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xline_n LINE drive_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* complement driver, about 85 fF, the wider hvt pfet keeps the rise near 0.3 ns
Xlineb_p LINEB LINE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlineb_n LINEB LINE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimate
cw_line LINE VSS 10f
* wire estimate
cw_lineb LINEB VSS 10f
.ends clockgen_phase

* first phase line
* Same as clockgen_phase, and the line also holds itself while STATE is high.
* That keeps P1 on when the all-on state ends, because Q1 rising ends it
* while P5 is still on.
.subckt clockgen_phase_first VDD VSS STATE ALL_ON PREVIOUSB LINE LINEB
* enable, low while the line should be on
Xenable_n_all enable_b ALL_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenable_n_state enable_b STATE enable_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenable_n_previous enable_stack PREVIOUSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenable_n_hold enable_stack LINE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two in series for a fast turn-off
Xenable_p_all enable_pull ALL_ON VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xenable_p_state enable_b STATE enable_pull VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xenable_p_previous hold_pull PREVIOUSB enable_pull VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xenable_p_hold enable_b LINE hold_pull VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* two inverters restore the slow enable edge
Xrestore_first_p enable enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrestore_first_n enable enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drives the line driver's 6 um of gate
Xrestore_second_p drive_b enable VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xrestore_second_n drive_b enable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* line driver, about 90 fF with the complement driver's gate, rise 0.3 ns at tt
Xline_p LINE drive_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xline_n LINE drive_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* complement driver, about 85 fF, the wider hvt pfet keeps the rise near 0.3 ns
Xlineb_p LINEB LINE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlineb_n LINEB LINE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimate
cw_line LINE VSS 10f
* wire estimate
cw_lineb LINEB VSS 10f
.ends clockgen_phase_first

.subckt clockgen VDD VSS CLK PD CLKG Q1 Q2 Q3 Q4 Q5 QA P1 P2 P3 P4 P5 P1B P2B P3B P4B P5B LA LAB LB LBB

* power-down inversion
Xpd_p pd_b PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpd_n pd_b PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gated clock
* CLK drives the upper nfet of the NAND stack, so a toggling pin draws almost
* no supply current while pd_b is low.
Xgate_p_clock clock_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_p_enable clock_b pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_n_clock clock_b CLK gate_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_n_enable gate_stack pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* eight flip-flop clock pins and the wire, about 40 fF
Xclock_p CLKG clock_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclock_n CLKG clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate
cw_clkg CLKG VSS 20f

* all-on latch
* PD sets it and the first rise of Q1 after the release clears it. The
* sequencer holds Q1 to Q5 low until then, and the latch keeps every phase
* line on over that time. Speed does not matter here.
Xall_off_p_pd all_off_pull PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xall_off_p_loop all_off all_on all_off_pull VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xall_off_n_pd all_off PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xall_off_n_loop all_off all_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xall_on_p_state all_on_pull Q1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xall_on_p_loop all_on all_off all_on_pull VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xall_on_n_state all_on Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xall_on_n_loop all_on all_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire estimate
cw_all_on all_on VSS 10f

* sampling phases
Xphase_1 VDD VSS Q1 all_on P5B P1 P1B clockgen_phase_first
Xphase_2 VDD VSS Q2 all_on P1B P2 P2B clockgen_phase
Xphase_3 VDD VSS Q3 all_on P2B P3 P3B clockgen_phase
Xphase_4 VDD VSS Q4 all_on P3B P4 P4B clockgen_phase
Xphase_5 VDD VSS Q5 all_on P4B P5 P5B clockgen_phase

* level-shifter phases
* LA is on while QA is 1 and LB while QA is 0. The two sides switch in
* opposite order, so each senses the other's last edge with a single gate.
* LAB moves before LA, and B waits for LA low. LB moves before LBB, and A
* waits for LBB high. While PD is high the sequencer holds QA at 0, which
* keeps LA off, and PD keeps LB off.

* A enable, NAND of QA and LBB
* The long stack is the delay that sets the gap from LB to LA.
Xa_p_half a_enable_b QA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa_p_other a_enable_b LBB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa_n_other a_enable_b LBB a_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=1.1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa_n_half a_stack QA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* restores the slow edge and drives 15 um of gate
Xa_restore_p a_enable a_enable_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa_restore_n a_enable a_enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* LAB driver, about 290 fF with the LA driver's gate
Xlab_p LAB a_enable VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xlab_n LAB a_enable VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* LA driver, about 280 fF, the wide hvt pfet gives a 0.3 ns rise at tt
Xla_p LA LAB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xla_n LA LAB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* B enable, NOR of PD, QA and LA
* The longer pfets set the gap from LA to LB.
Xb_p_pd b_pull_upper PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb_p_half b_pull_lower QA b_pull_upper VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb_p_other b_enable LA b_pull_lower VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb_n_pd b_enable PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb_n_half b_enable QA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb_n_other b_enable LA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* restores the slow edge and drives 21 um of gate
Xb_restore_p b_enable_b b_enable VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb_restore_n b_enable_b b_enable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* LB driver, about 280 fF with the LBB driver's gate
Xlb_p LB b_enable_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xlb_n LB b_enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* LBB driver, about 260 fF
Xlbb_p LBB LB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xlbb_n LBB LB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire estimate
cw_la LA VSS 10f
* wire estimate
cw_lab LAB VSS 10f
* wire estimate
cw_lb LB VSS 10f
* wire estimate
cw_lbb LBB VSS 10f

.ends clockgen
