* HAYROT top level

* The sequencer runs its RTL through d_cosim. It is included here rather than
* listed as a cell, since signoff fills in $ROOT only along the deck's includes.
.include sequencer.spice

.subckt hayrot VDD VSS INP INN OUTP OUTN VCM CLK PD TRIM0 TRIM1 TRIM2 TRIM3

* Clocks and sequence
xclockgen VDD VSS CLK PD CLKG Q1 Q2 Q3 Q4 Q5 QA P1 P2 P3 P4 P5 P1B P2B P3B P4B P5B LA LAB LB LBB clockgen
xsequencer VDD VSS CLKG PD POR Q1 Q2 Q3 Q4 Q5 QA CLAMP CLAMPB sequencer

* Bias
xbias VDD VSS PD LA LAB LB LBB IGINN IGINP IFBN IFBP IFBN2 IFBP2 ICM VCM RST POR bias

* Input transconductor into CH1
xgm_in VDD VSS INP INN CH1P CH1N IGINN IGINP LA LAB LB LBB CLAMP CLAMPB gm_in

* Feedback transconductor, CH4 back to CH1
xgm_fb VDD VSS OUTP OUTN CH1P CH1N RST IFBN IFBP IFBN2 IFBP2 ICMN ICMP TRIM0 TRIM1 TRIM2 TRIM3 LA LAB LB LBB CLAMP CLAMPB gm_fb

* Common-mode loop on CH1
xcmfb VDD VSS CH1P CH1N RST ICM ICMN ICMP P1 P1B P3 P3B cmfb

* Capacitor array, CH4 is the output
xcaparray VDD VSS CH1P CH2P CH3P OUTP CH1N CH2N CH3N OUTN RST P1 P2 P3 P4 P5 P1B P2B P3B P4B P5B caparray
.ends hayrot
