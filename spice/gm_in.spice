* HAYROT input transconductor

.subckt gm_in VDD VSS INP INN OUTP OUTN IBN IBP LA LAB LB LBB CLAMP CLAMPB

* Bias replicas
* one finger of the inverter device each, so narrow-width effects match
xrepn VBNR VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepp VBPR VBPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS reference buffer
* The level-shifter capacitors draw about 11 pC after power-up, which a 2 uA
* diode cannot give in time. The follower copies VBNR with the level device's
* VGS and sources strongly, and its own diode load sinks strongly. Both
* followers are low-threshold, since two standard VGS do not fit under 1.62 V
* at ss, -20 C.
* W=16 halves the pair's offset, and the lower VGS keeps the headroom at ss
xlevel IBN IBN VBNR VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfollow VDD IBN VBN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS reference buffer
* The same with the pair flipped, so VBP also moves fast both ways.
* W=32, as above
xlevelp IBP IBP VBPR VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfollowp VSS IBP VBP VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 1 pF reservoirs for the level-shifter refresh charge
xdecn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdecp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Input midpoint
* 2 x 20 kOhm, so the level shifters recharge within about 1 us after power-up;
* it costs 0.4 dB of gain from a 1 kOhm source
xrmidp INP MID VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
xrmidn MID INN VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
cw_mid MID VSS 20f

* Side P, driven from INN so OUTP follows INP
xsidep VDD VSS INN MID OUTP VBN VBP LA LAB LB LBB CLAMP CLAMPB gm_in_side

* Side N
xsiden VDD VSS INP MID OUTN VBN VBP LA LAB LB LBB CLAMP CLAMPB gm_in_side

cw_outp OUTP VSS 30f
cw_outn OUTN VSS 30f
.ends gm_in


.subckt gm_in_side VDD VSS IN MID OUT VBN VBP LA LAB LB LBB CLAMP CLAMPB

* Inverter, five fingers a device
* W=2 L=2 at 10 uA, about 256 uA/V. Four times the area of W=1 L=1 at the same
* W/L cuts the flicker noise by half and lifts IM3 at ss from -59.6 to
* -61.8 dBc on the model.
* The PMOS is low-threshold, so that VBP sits near 1 V at ss, -20 C and its
* buffer keeps the bias sink out of triode.
xn1 OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5 OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp5 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Level shifters
* capacitor A refreshes in LA and drives the gate in LB, capacitor B the other way round
xlsna VDD VSS IN MID GN VBN LB LBB LA LAB gm_in_shift
xlsnb VDD VSS IN MID GN VBN LA LAB LB LBB gm_in_shift
xlspa VDD VSS IN MID GP VBP LB LBB LA LAB gm_in_shift
xlspb VDD VSS IN MID GP VBP LA LAB LB LBB gm_in_shift

* Power-down clamps
xclampn GN CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclampp GP CLAMPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_gn GN VSS 5f
cw_gp GP VSS 5f
.ends gm_in_side


.subckt gm_in_shift VDD VSS IN MID GATE VREF USE USEB REFRESH REFRESHB
* 4 pF keeps the gate attenuation near 1 % and the refresh kT/C small
xcap PLATE_IN PLATE_G sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* Every switch is of the low-threshold pair, since the plates pass near VDD/2,
* where the standard pair is off at ss, -20 C, 1.62 V. At 2 um and 4 um a
* refresh restores about a quarter of a capacitor's error at ss.

* Input plate
xuin_n IN USE PLATE_IN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuin_p IN USEB PLATE_IN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrin_n MID REFRESH PLATE_IN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrin_p MID REFRESHB PLATE_IN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gate plate
* a full gate, since either device alone is near threshold at ss for one of VBN and VBP
xug_n GATE USE PLATE_G VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xug_p GATE USEB PLATE_G VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrg_n VREF REFRESH PLATE_G VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrg_p VREF REFRESHB PLATE_G VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_plate_in PLATE_IN VSS 10f
cw_plate_g PLATE_G VSS 10f
.ends gm_in_shift

