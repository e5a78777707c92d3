* HAYROT feedback transconductor

.subckt gm_fb VDD VSS OUTP OUTN CH1P CH1N RST IBN IBP IBN2 IBP2 ICMN ICMP TRIM0 TRIM1 TRIM2 TRIM3 LA LAB LB LBB CLAMP CLAMPB

* Tail bias replicas
* one tail finger at 4 uA, so each 3-finger tail carries 12 uA
xreptn IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreptp IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Common-mode steering
* The loop's currents (1.5 uA each at balance) land in these diodes, and each
* tail gets five times that on top: 7.5 uA at balance, 0 to 15 uA over the range.
* The copies are fingers of the diode's own width, since narrow-width effects
* made a single 5 um device carry 6.8 times its 1 um diode at ss.
xsteerdn ICMN ICMN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteerdp ICMP ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pair gate bias
* An input device at the pair's current density stacked on a head, which
* leaves about 0.45 V across each tail. 32 uA, so the level shifters are
* restored within 0.25 us of power-down release.
xrepin IBN2 IBN2 HEADN VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=4
xheadn HEADN HEADN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=4
* a PMOS diode would drop 1 V here, so the PMOS head is about 13.5 kOhm with its
* contacts, 0.43 V at 32 uA
xrepip IBP2 IBP2 HEADP HEADP sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=11.18 ps=11.18 m=4
xheadp VDD HEADP VSS sky130_fd_pr__res_high_po w=0.35 l=11.85
xdecfn IBN2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdecfp IBP2 VDD sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* NMOS pair
* W/L = 8 at 20 uA: 2/gm near 8 kOhm, small against the degeneration
xmn1 CH1P GN1 SN1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 CH1N GN2 SN2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailn1 SN1 IBN VSS VSS gm_fb_tail_n
xtailn2 SN2 IBN VSS VSS gm_fb_tail_n
xsteern1 SN1 ICMN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xsteern2 SN2 ICMN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xdegn SN1 SN2 VSS TRIM0 TRIM1 TRIM2 TRIM3 gm_fb_degen_n

* PMOS pair
* each device in its own well, body on source, so the replica above matches it
xmp1 CH1P GP1 SP1 SP1 sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2 CH1N GP2 SP2 SP2 sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailp1 SP1 IBP VDD VDD gm_fb_tail_p
xtailp2 SP2 IBP VDD VDD gm_fb_tail_p
xsteerp1 SP1 ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xsteerp2 SP2 ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xdegp SP1 SP2 VDD VSS TRIMB0 TRIMB1 TRIMB2 TRIMB3 gm_fb_degen_p

* Trim inverters
xinv0 TRIMB0 TRIM0 VDD VSS gm_fb_inverter
xinv1 TRIMB1 TRIM1 VDD VSS gm_fb_inverter
xinv2 TRIMB2 TRIM2 VDD VSS gm_fb_inverter
xinv3 TRIMB3 TRIM3 VDD VSS gm_fb_inverter

* Level shifters, refreshed from the reset node
xlsn1a VDD VSS OUTP RST GN1 IBN2 LB LBB LA LAB CLAMP CLAMPB gm_fb_shift
xlsn1b VDD VSS OUTP RST GN1 IBN2 LA LAB LB LBB CLAMP CLAMPB gm_fb_shift
xlsn2a VDD VSS OUTN RST GN2 IBN2 LB LBB LA LAB CLAMP CLAMPB gm_fb_shift
xlsn2b VDD VSS OUTN RST GN2 IBN2 LA LAB LB LBB CLAMP CLAMPB gm_fb_shift
xlsp1a VDD VSS OUTP RST GP1 IBP2 LB LBB LA LAB CLAMP CLAMPB gm_fb_shift
xlsp1b VDD VSS OUTP RST GP1 IBP2 LA LAB LB LBB CLAMP CLAMPB gm_fb_shift
xlsp2a VDD VSS OUTN RST GP2 IBP2 LB LBB LA LAB CLAMP CLAMPB gm_fb_shift
xlsp2b VDD VSS OUTN RST GP2 IBP2 LA LAB LB LBB CLAMP CLAMPB gm_fb_shift

* Power-down clamps
xclampn1 GN1 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclampn2 GN2 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclampp1 GP1 CLAMPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampp2 GP2 CLAMPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimates
* the outputs run across the array to CH1
cw_ch1p CH1P VSS 40f
cw_ch1n CH1N VSS 40f
cw_gn1 GN1 VSS 5f
cw_gn2 GN2 VSS 5f
cw_gp1 GP1 VSS 5f
cw_gp2 GP2 VSS 5f
.ends gm_fb


.subckt gm_fb_tail_n D G S B
* three fingers of the replica, L = 2 for low gm/I and low noise current
x1 D G S B sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
x2 D G S B sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
x3 D G S B sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends gm_fb_tail_n


.subckt gm_fb_tail_p D G S B
x1 D G S B sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
x2 D G S B sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
x3 D G S B sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends gm_fb_tail_p


.subckt gm_fb_degen_n A B SUB T0 T1 T2 T3
* Trimmed degeneration
* code 15 leaves 2 x 58 kOhm, each cleared bit adds 9.35 kOhm of its weight,
* which keeps every step of GFB under 8 %
xfixa A M0 SUB sky130_fd_pr__res_high_po w=0.35 l=57.32
xseg0 M0 M1 SUB sky130_fd_pr__res_high_po w=0.35 l=8.43
xseg1 M1 M2 SUB sky130_fd_pr__res_high_po w=0.35 l=17.83
xseg2 M2 M3 SUB sky130_fd_pr__res_high_po w=0.35 l=36.62
xseg3 M3 M4 SUB sky130_fd_pr__res_high_po w=0.35 l=74.21
xfixb M4 B SUB sky130_fd_pr__res_high_po w=0.35 l=57.32

* Bypass switches
* a few hundred ohms on, well under the 9.35 kOhm step
xsw0 M0 T0 M1 SUB sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1 M1 T1 M2 SUB sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2 M2 T2 M3 SUB sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw3 M3 T3 M4 SUB sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gm_fb_degen_n


.subckt gm_fb_degen_p A B WELL SUB T0B T1B T2B T3B
xfixa A M0 SUB sky130_fd_pr__res_high_po w=0.35 l=57.32
xseg0 M0 M1 SUB sky130_fd_pr__res_high_po w=0.35 l=8.43
xseg1 M1 M2 SUB sky130_fd_pr__res_high_po w=0.35 l=17.83
xseg2 M2 M3 SUB sky130_fd_pr__res_high_po w=0.35 l=36.62
xseg3 M3 M4 SUB sky130_fd_pr__res_high_po w=0.35 l=74.21
xfixb M4 B SUB sky130_fd_pr__res_high_po w=0.35 l=57.32

* Bypass switches
* the PMOS pair's sources sit near VDD - 0.5 V, where a PMOS switch conducts well
xsw0 M0 T0B M1 WELL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw1 M1 T1B M2 WELL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2 M2 T2B M3 WELL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw3 M3 T3B M4 WELL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends gm_fb_degen_p


.subckt gm_fb_inverter Y A VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends gm_fb_inverter


.subckt gm_fb_shift VDD VSS IN REF GATE VREF USE USEB REFRESH REFRESHB CLAMP CLAMPB
* 1 pF is 50 times the pair's gate capacitance
xcap PLATE_IN PLATE_G sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Every switch is of the low-threshold pair, since the plates pass near VDD/2,
* where the standard pair is off at ss, -20 C, 1.62 V.

* Input plate
xuin_n IN USE PLATE_IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuin_p IN USEB PLATE_IN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrin_n REF REFRESH PLATE_IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrin_p REF REFRESHB PLATE_IN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate plate
xug_n GATE USE PLATE_G VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xug_p GATE USEB PLATE_G VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrg_n VREF REFRESH PLATE_G VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrg_p VREF REFRESHB PLATE_G VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Power-down short
* holds the capacitor empty, so every wake-up starts from the same charge
* whatever the length of power-down; the shorted pair floats
xshort_n PLATE_IN CLAMP PLATE_G VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xshort_p PLATE_IN CLAMPB PLATE_G VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_plate_in PLATE_IN VSS 5f
cw_plate_g PLATE_G VSS 5f
.ends gm_fb_shift
