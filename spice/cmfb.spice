* HAYROT common-mode loop

.subckt cmfb VDD VSS CH1P CH1N RST IBIAS ICMN ICMP JOIN JOINB EMPTY EMPTYB

* Detector
* DETECTOR follows the mean of CH1P and CH1N through the sense capacitors,
* and the refresh pair, emptied at RST once per rotation, holds its DC level
* at that mean. The pairs below then see only the common-mode error.
* 80 fF against about 40 fF of gates and wiring on DETECTOR passes about 0.75
* of a step at once and adds 2 % to CH1. The detector's load on CH1 costs the
* model's IM3 at ss, so it is kept small.
xsensecapacitorp CH1P DETECTOR sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xsensecapacitorn CH1N DETECTOR sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2

* Refresh pair
* It joins CH1 and DETECTOR while JOIN is high (P1) and is emptied at RST
* while EMPTY is high (P3), once every five periods, so its load on CH1 is a
* fifth of a refresh every period. 18.6 fF, 22 fF at the high capacitor corner.
xrefreshp PLATEP SHARED sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
xrefreshn PLATEN SHARED sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9

* DC gain
* The shared plate also carries 9.3 fF to VSS, emptied at RST with it, which
* pulls DETECTOR toward RST. That lowers the detector's DC gain to about its
* capacitive division, so a step sees no slow tail after the fast part.
xshare SHARED VSS sky130_fd_pr__cap_mim_m3_1 w=2.01 l=2.01

* Join and empty
xjoinp CH1P PLATEP JOIN JOINB VDD VSS cmfb_gate
xjoinn CH1N PLATEN JOIN JOINB VDD VSS cmfb_gate
xjoin DETECTOR SHARED JOIN JOINB VDD VSS cmfb_gate
xemptyp RST PLATEP EMPTY EMPTYB VDD VSS cmfb_gate
xemptyn RST PLATEN EMPTY EMPTYB VDD VSS cmfb_gate
xempty RST SHARED EMPTY EMPTYB VDD VSS cmfb_gate

* Power-down
* The sequencer holds P1 and P3 on together in power-down and until the second
* clock after the release, so the pair ties DETECTOR and its plates to RST,
* where CH1 also sits. DETECTOR is free before GIN and GFB start, so the
* wake-up's common-mode kick leaves no offset on it. A clamp held until GIN
* and GFB start left one that the slow refresh took 1 us to remove.

* Tail bias
* the bias block sources 2 uA into the diode, each pair's tail takes 1.5 uA
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtaila TAILA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtailb TAILB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Comparison against RST
* Low-threshold devices keep the tails out of triode with RST at 0.81 V at ss.
* W/L = 16 runs them in weak inversion for the most gm at 0.7 uA, which makes up
* for the detector's gain. 4 um2 each keeps DETECTOR's load small; the offset,
* about 3 mV, moves CH1's common mode by about 4 mV.
xsensep SENSE DETECTOR TAILA VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefa REF RST TAILA VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsensen SENSE DETECTOR TAILB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefb REF RST TAILB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Loads
* W=4 L=2 for matching of the copies below, which GFB multiplies by five
xloadsense SENSE SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadref REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sense current to the GFB NMOS tails
* A high common mode raises it, so the NMOS tails sink more from CH1.
xoutn ICMN SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Reference current to the GFB PMOS tails
* A high common mode lowers it, so the PMOS tails source less into CH1.
xturnp TURN REF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xturnn TURN TURN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutp ICMP TURN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cw_detector DETECTOR VSS 5f
cw_shared SHARED VSS 2f
cw_sense SENSE VSS 5f
cw_ref REF VSS 5f
cw_turn TURN VSS 5f
.ends cmfb


.subckt cmfb_gate A B ON ONB VDD VSS
* Minimum low-threshold pair, since a 20 fF plate settles in well under a
* period even at 30 kOhm, and every junction here loads CH1.
xn A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cmfb_gate
