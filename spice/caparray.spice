* HAYROT capacitor array

* transmission gate
.subckt caparray_switch a b on onb vdd vss
* Low-threshold pair, since the standard one is off near VDD/2 at ss, -20 C, 1.62 V
* 5 um nfet: 2.0 kOhm worst gate at ss within the sampling node's parasitic budget
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 10 um pfet at the lvt minimum length of 0.35 um
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends caparray_switch

* history capacitor of 4 pF
.subckt caparray_history top vss
* eight 0.5 pF units, 2 fF/um2 * 15.81 * 15.81 each
xunit1 top vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xunit2 top vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xunit3 top vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xunit4 top vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xunit5 top vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xunit6 top vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xunit7 top vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xunit8 top vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends caparray_history

* one side of the array
.subckt caparray_side vdd vss ch1 ch2 ch3 ch4 rst p1 p2 p3 p4 p5 p1b p2b p3b p4b p5b

* history capacitors
xhistory1 ch1 vss caparray_history
xhistory2 ch2 vss caparray_history
xhistory3 ch3 vss caparray_history
xhistory4 ch4 vss caparray_history

* sampling capacitors of one 0.5 pF unit
xsample1 cs1 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsample2 cs2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsample3 cs3 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsample4 cs4 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsample5 cs5 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Sampling capacitor j meets node n (ch1 to ch4, then rst) in phase ((n + j - 1) mod 5) + 1.

* sampling capacitor 1 rotation
xswitch1_ch1 cs1 ch1 p1 p1b vdd vss caparray_switch
xswitch1_ch2 cs1 ch2 p2 p2b vdd vss caparray_switch
xswitch1_ch3 cs1 ch3 p3 p3b vdd vss caparray_switch
xswitch1_ch4 cs1 ch4 p4 p4b vdd vss caparray_switch
xswitch1_rst cs1 rst p5 p5b vdd vss caparray_switch

* sampling capacitor 2 rotation
xswitch2_ch1 cs2 ch1 p2 p2b vdd vss caparray_switch
xswitch2_ch2 cs2 ch2 p3 p3b vdd vss caparray_switch
xswitch2_ch3 cs2 ch3 p4 p4b vdd vss caparray_switch
xswitch2_ch4 cs2 ch4 p5 p5b vdd vss caparray_switch
xswitch2_rst cs2 rst p1 p1b vdd vss caparray_switch

* sampling capacitor 3 rotation
xswitch3_ch1 cs3 ch1 p3 p3b vdd vss caparray_switch
xswitch3_ch2 cs3 ch2 p4 p4b vdd vss caparray_switch
xswitch3_ch3 cs3 ch3 p5 p5b vdd vss caparray_switch
xswitch3_ch4 cs3 ch4 p1 p1b vdd vss caparray_switch
xswitch3_rst cs3 rst p2 p2b vdd vss caparray_switch

* sampling capacitor 4 rotation
xswitch4_ch1 cs4 ch1 p4 p4b vdd vss caparray_switch
xswitch4_ch2 cs4 ch2 p5 p5b vdd vss caparray_switch
xswitch4_ch3 cs4 ch3 p1 p1b vdd vss caparray_switch
xswitch4_ch4 cs4 ch4 p2 p2b vdd vss caparray_switch
xswitch4_rst cs4 rst p3 p3b vdd vss caparray_switch

* sampling capacitor 5 rotation
xswitch5_ch1 cs5 ch1 p5 p5b vdd vss caparray_switch
xswitch5_ch2 cs5 ch2 p1 p1b vdd vss caparray_switch
xswitch5_ch3 cs5 ch3 p2 p2b vdd vss caparray_switch
xswitch5_ch4 cs5 ch4 p3 p3b vdd vss caparray_switch
xswitch5_rst cs5 rst p4 p4b vdd vss caparray_switch
.ends caparray_side

* differential array
.subckt caparray VDD VSS CH1P CH2P CH3P CH4P CH1N CH2N CH3N CH4N RST P1 P2 P3 P4 P5 P1B P2B P3B P4B P5B
xpositive VDD VSS CH1P CH2P CH3P CH4P RST P1 P2 P3 P4 P5 P1B P2B P3B P4B P5B caparray_side
xnegative VDD VSS CH1N CH2N CH3N CH4N RST P1 P2 P3 P4 P5 P1B P2B P3B P4B P5B caparray_side
.ends caparray
