* HAYROT common-mode loop

.subckt cmfb VDD VSS CH1P CH1N RST IBIAS ICMN ICMP

* Tail bias
* the bias block sources 2 uA into the diode, each pair's tail takes 1.5 uA
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtaila TAILA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtailb TAILB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Differential-difference input
* CH1P and CH1N each against RST, so the sensed common mode loads neither node.
* Low-threshold devices keep the tails out of triode with RST at 0.81 V at ss.
* W/L = 1 gives the loop about 160 uA/V per side, two thirds of the error a
* period. W=4 L=4 holds the offset near 1.4 mV, since every millivolt steers
* about 0.16 uA per side.
xsensep SENSE CH1P TAILA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefa REF RST TAILA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsensen SENSE CH1N TAILB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefb REF RST TAILB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
cw_sense SENSE VSS 5f
cw_ref REF VSS 5f
cw_turn TURN VSS 5f
.ends cmfb
