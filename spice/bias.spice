* HAYROT bias generator

.subckt bias VDD VSS PD LA LAB LB LBB IGINN IGINP IFBN IFBP IFBN2 IFBP2 ICM VCM RST POR

* power-down inverter
Xpdinvp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference diode
* W=1 L=2 keeps the W/L of 0.5 with four times the area, so every nmos copy
* of it matches to about 3 mV
Xrefdiode vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference wide device
* four units of the diode give K=4 and about 0.1 V across the resistor
* separate instances, since their mismatch adds straight to that 0.1 V
Xrefwide1 vp vn nres VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrefwide2 vp vn nres VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrefwide3 vp vn nres VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrefwide4 vp vn nres VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference pmos mirror
* W=4 L=2 is the unit of every pmos current output
* The nmos outputs copy refpmosn's current and the pmos outputs copy
* refpmosp's, so this pair's mismatch splits the nmos and pmos halves of GIN
* and GFB. Four times the area of W=2 L=1 at the same W/L.
Xrefpmosn vn vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrefpmosp vp vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switched-capacitor resistor
* two capacitors take turns, so nres sees one transfer per CLK period, R = 1/(C 64 MHz)
* 0.317 pF each sets 2 uA in the reference diode
Xswitcha nres LA capa VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdumpa capa LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half-area dummy takes back the charge of the switch
Xdummya nres LAB nres VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcapa capa VSS sky130_fd_pr__cap_mim_m3_1 w=12.44 l=12.44
Xswitchb nres LB capb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdumpb capb LA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdummyb nres LBB nres VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcapb capb VSS sky130_fd_pr__cap_mim_m3_1 w=12.44 l=12.44

* hold capacitor
* A large hold capacitor makes the reference relax. The gates carry only the
* mirrors' 0.3 pF, so the reference settles within 2 % about 0.23 us after
* power-down release at ss and ff; extra gate capacitors of 0.22 and 0.16 pF
* stretched that to 0.4 us for 1 mV less ripple on vn.
Xhold nres VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* reference power-down
Xpdvp vp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpdvn vn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* The pull-up is on while PD is low, and the sense device is a copy of the reference
* diode, which sinks 2 uA against it once the reference runs. A pull-up with
* its gate on VCM was too weak at ss, -20 C and started the reference 3.4 us late.
Xstartenable startsupply PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 0.3 uA at tt
Xstartpull sense VSS startsupply VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstartsense sense vn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstartkick vp sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstartpd sense PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror gate wires
* wire estimate
Cw_vn vn VSS 10f
* wire estimate
Cw_vp vp VDD 10f

* IGINN source 2 uA
Xginn IGINN vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ICM source 2 uA
Xcm ICM vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IFBN source 4 uA
Xfbn1 IFBN vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfbn2 IFBN vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IFBN2 source 32 uA
* The feedback level shifters draw about 2 pC from IFBN2 after power-down,
* which this source must deliver within 0.1 us. Half-length units carry about
* 5 uA each for a unit's gate area, since more area on vp slowed the
* reference's wake-up from 0.23 to 0.6 us; the stack needs no precise current.
Xfbntwo IFBN2 vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=7

* IGINP sink 2 uA
Xginp IGINP vn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IFBP sink 4 uA
Xfbp1 IFBP vn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfbp2 IFBP vn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IFBP2 sink 32 uA
* half-length units of about 2.9 uA, as IFBN2
Xfbptwo IFBP2 vn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=11

* VCM divider
* 2 x 600 kOhm draws 1.5 uA
* the pmos switch is five times wider than the nmos one, so both add about the same resistance
Xvcmtop vcmtop PD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xvcmrtop vcmtop VCM VSS sky130_fd_pr__res_high_po w=0.35 l=640
Xvcmrbot VCM vcmbot VSS sky130_fd_pr__res_high_po w=0.35 l=640
Xvcmbot vcmbot pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate
Cw_vcm VCM VSS 10f

* RST buffer input stage
* tail is one reference unit, 2 uA
Xbuftail buftail vn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide pair in weak inversion for gm
* W=8 L=2 and loads of W=7.5 L=1.5 hold the offset near 2 mV. The loop
* steers about 160 uA/V per side from any error of RST.
Xbufinrst bufdiode RST buftail VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbufinvcm bufgate VCM buftail VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbufloadd bufdiode bufdiode VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xbufloadg bufgate bufdiode VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58

* RST buffer output stage
* six units at 2 uA give about 150 uA/V, enough to keep RST below 2 kOhm at 1 MHz
Xbufout1 RST bufgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbufout2 RST bufgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbufout3 RST bufgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbufout4 RST bufgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbufout5 RST bufgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbufout6 RST bufgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 40 uA sink, five devices of four units (W=4 L=2)
* The array's power-up charge (about 20 pC) leaves through the resets into RST,
* so the class-A sink sets how fast the common mode recovers.
Xbufsink1 RST vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbufsink2 RST vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbufsink3 RST vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbufsink4 RST vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbufsink5 RST vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RST buffer compensation
* 0.43 pF Miller capacitor, set by gm of the input pair over the output pole
* the 29 kOhm resistor moves the zero into the left half plane
Xbufrz bufgate bufzero VSS sky130_fd_pr__res_high_po w=0.35 l=30
* The switch opens the Miller path in power-down.
* Without it the gate clamp kicks RST by about 0.1 V, which the weak keeper takes microseconds to undo.
Xbufccswitch bufzero pdb bufcc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbufcc bufcc RST sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* RST buffer power-down
Xbufpd bufgate pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RST decoupling
* 2 pF
Xrstdecouple RST VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
* wire estimate
Cw_rst RST VSS 20f

* power-down keeper
* Two equal pmos diodes, each with its body on its source, split VDD in half.
* W=0.5 L=4 passes about 14 nA at tt and 0.14 uA at ff.
Xkeephigh RST RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkeeplow VSS VSS RST RST sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VCM to RST in power-down
Xvcmlinkn VCM PD RST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvcmlinkp VCM pdb RST VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-on detector
* A pfet with its gate on VSS pulls the flag up against a long nfet with its
* gate on the supply. Below the pfet's threshold the nfet wins, since the kit's
* nfet threshold is 0.4 V lower, so the flag stays low from the first volts of
* the ramp and after any dip, whatever the slope. PD turns the sink off.
* 18 um of pfet length sets the rising trip near 1.4 V at ss and 1.15 V at ff
Xporlevel1 porlevela VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xporlevel2 porlevelb VSS porlevela VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xporlevel3 porgood VSS porlevelb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* shorts one third of the pull-up once the supply is good, for hysteresis
Xporhold porlevela porbad VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sink, 192 um in all, about 0.36 uA at ff and 1.98 V while PD is low
Xporsink1 porgood pdb porsink1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xporsink2 porsink1 pdb porsink2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xporsink3 porsink2 pdb porsink3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xporsink4 porsink3 pdb porsink4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xporsink5 porsink4 pdb porsink5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xporsink6 porsink5 pdb porsink6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xporsink7 porsink6 pdb porsink7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xporsink8 porsink7 pdb porsink8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xporsink9 porsink8 pdb porsink9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xporsink10 porsink9 pdb porsink10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xporsink11 porsink10 pdb porsink11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xporsink12 porsink11 pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the flag against the pull-up's coupling during a fast ramp
Xporgoodcap porgood VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* the long nfet raises the first threshold toward half the supply
* The pfets that are off in power-down are hvt, since pfet_01v8 with the
* full supply across it leaks about 57 nA/um at ff and 85 C.
Xporinv1p porbad porgood VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xporinv1n porbad porgood VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xporinv2p porgoodb porbad VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xporinv2n porgoodb porbad VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xporinv3p POR porgoodb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xporinv3n POR porgoodb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
