* HAYROT sequencer
* Standard cells only. VNB is tied to VSS and VPB to VDD.

.subckt sequencer VDD VSS CLKG PD Q1 Q2 Q3 Q4 Q5 QA CLAMP CLAMPB

* power-down inversion
Xpd_inverter PD VSS VSS VDD VDD pd_b sky130_fd_sc_hd__inv_1

* release synchroniser, first stage
* It is cleared while PD is high and samples a constant high. Its output is
* the reset of every other flip-flop, so they all leave reset together.
Xsync_first CLKG VDD pd_b VSS VSS VDD VDD sync_first sky130_fd_sc_hd__dfrtp_1

* ring
* The ring is empty while sync_first is low. Ring stage 1 is the second
* synchroniser stage and loads state 1 on the second edge after PD falls.
* Stage 1 takes the NOR of Q1 to Q4, so any illegal state returns to one-hot
* within five clocks, and the empty state can only occur before the start.
Xring_nor Q1 Q2 Q3 Q4 VSS VSS VDD VDD ring_nor sky130_fd_sc_hd__nor4_1
Xring_1 CLKG ring_nor sync_first VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfrtp_1
Xring_2 CLKG Q1 sync_first VSS VSS VDD VDD Q2 sky130_fd_sc_hd__dfrtp_1
Xring_3 CLKG Q2 sync_first VSS VSS VDD VDD Q3 sky130_fd_sc_hd__dfrtp_1
Xring_4 CLKG Q3 sync_first VSS VSS VDD VDD Q4 sky130_fd_sc_hd__dfrtp_1
Xring_5 CLKG Q4 sync_first VSS VSS VDD VDD Q5 sky130_fd_sc_hd__dfrtp_1

* divide by two
* QA holds 0 while the ring is empty, that is through the second edge, and
* toggles from the third edge on. The ring is empty when ring_nor is high and
* Q5 is low.
Xlast_inverter Q5 VSS VSS VDD VDD q5_b sky130_fd_sc_hd__inv_1
Xhalf_next ring_nor q5_b QA VSS VSS VDD VDD half_next sky130_fd_sc_hd__a21oi_1
Xhalf CLKG half_next sync_first VSS VSS VDD VDD QA sky130_fd_sc_hd__dfrtp_1

* clamp release
* The flip-flop holds CLAMPB. It rises on the first edge that samples QA
* high, the fourth edge, which is the second QA transition after the ring
* starts, and then holds itself until the next power-down.
Xclamp_next CLAMPB QA VSS VSS VDD VDD clamp_next sky130_fd_sc_hd__or2_1
Xclamp CLKG clamp_next sync_first VSS VSS VDD VDD CLAMPB sky130_fd_sc_hd__dfrtp_1
Xclamp_inverter CLAMPB VSS VSS VDD VDD CLAMP sky130_fd_sc_hd__inv_1

* wire estimate
cw_clamp CLAMP VSS 10f
* wire estimate
cw_clampb CLAMPB VSS 10f

.ends sequencer
