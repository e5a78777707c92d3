* HAYROT input transconductor

.subckt gm_in VDD VSS INP INN OUTP OUTN IBN IBP LA LAB LB LBB CLAMP CLAMPB

* Bias replicas
* one finger of the inverter device each, so narrow-width effects match
xrepn VBNR VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepp VBPR VBPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS reference buffer
* The follower copies VBNR with the level device's VGS, sources strongly, and
* its diode load sinks. Both are low-threshold, since two standard VGS do not
* fit under 1.62 V at ss, -20 C.
* W=16 at 2 uA keeps the pair's offset near 2 mV
xlevel IBN IBN VBNR VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* six times the level device at six times its current, so VBN equals VBNR
xfollow FOLLOWD IBN VBN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=6
* Power-down cut
* The wide low-threshold follower leaked about 1 uA at ff and 85 C with its
* gate at VSS. A high-threshold switch in its drain opens in power-down and
* drops about 10 mV at 12 uA while running.
xfollowcut FOLLOWD CLAMP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Six replica fingers, 12 uA. The follower's gm then carries the shifters'
* charge fast enough for a refresh every period; at 8 uA the gates settled
* 0.06 us later at ss.
xload VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6

* PMOS reference buffer
* The same with the pair flipped, so VBP also moves fast both ways.
* W=32 at 2 uA, as above
xlevelp IBP IBP VBPR VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* six times the level device at six times its current
xfollowp FOLLOWPD IBP VBP VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=6
* power-down cut, as above
xfollowpcut FOLLOWPD CLAMPB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* six replica fingers, 12 uA
xloadp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6

* Reservoirs for the refresh charge
* 2 pF each, a quarter of the two shifter capacitors that refresh from each
xdecn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xdecp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Input midpoint
* 2 x 20 kOhm cost 0.4 dB of gain from a 1 kOhm source
xrmidp INP MID VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
xrmidn MID INN VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
cw_mid MID VSS 20f

* Midpoint bypass
* While the shifters charge after a release, the midpoint cannot deliver
* their charge through 10 kOhm. These gates short the two resistors, so the
* shifters see the midpoint through about 1 kOhm and the inputs are shorted
* for that time. Their mismatch moves the midpoint by well under 1 mV.
* n 8 um and p 16 um, about 1.5 kOhm over 0.7 to 1.1 V at ss
xbypn_p INP BYPASS MID VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbypp_p INP BYPASSB MID VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbypn_n INN BYPASS MID VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbypp_n INN BYPASSB MID VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Bypass timer
* TIMER is held at VDD while CLAMP is high. Each LA then shares it with an
* emptied step capacitor, so it falls by a fixed ratio per period and
* crosses the inverter threshold after about nine LA periods, 0.3 us after
* the release, at every corner.
xtreset TIMER CLAMPB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a low-threshold gate, since a pfet alone stops passing near 0.85 V at ss
xtshare_n TIMER LA STEP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtshare_p TIMER LAB STEP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtdump STEP LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.5 pF and 40 fF, a step of 8 %
xtimer TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xtstep STEP VSS sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xtsense_n EXPIRED TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsense_p EXPIRED TIMER VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BYPASS, NOR of CLAMP and EXPIRED
* The pfets that are off in power-down are hvt, since pfet_01v8 with the full
* supply across it leaks about 57 nA/um at ff and 85 C.
xbnor_pa BNOR_MID CLAMP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnor_pb BYPASS EXPIRED BNOR_MID VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnor_na BYPASS CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbnor_nb BYPASS EXPIRED VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbinv_p BYPASSB BYPASS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbinv_n BYPASSB BYPASS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Shifter phases
* Local drivers carry the switches' gates, and they hold every switch open
* while CLAMP is high, because LB rises as soon as PD falls, while the
* shifters are still shorted.
xdrva VDD VSS LA CLAMPB SA gm_in_and
xdrvab VDD VSS LAB CLAMP SAB gm_in_or
xdrvb VDD VSS LB CLAMPB SB gm_in_and
xdrvbb VDD VSS LBB CLAMP SBB gm_in_or

* Side P, driven from INN so OUTP follows INP
xsidep VDD VSS INN MID OUTP VBN VBP SA SAB SB SBB CLAMP CLAMPB gm_in_side

* Side N
xsiden VDD VSS INP MID OUTN VBN VBP SA SAB SB SBB CLAMP CLAMPB gm_in_side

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
xlsna VDD VSS IN MID GN VBN LB LBB LA LAB CLAMP CLAMPB gm_in_shift_n
xlsnb VDD VSS IN MID GN VBN LA LAB LB LBB CLAMP CLAMPB gm_in_shift_n
xlspa VDD VSS IN MID GP VBP LB LBB LA LAB CLAMP CLAMPB gm_in_shift_p
xlspb VDD VSS IN MID GP VBP LA LAB LB LBB CLAMP CLAMPB gm_in_shift_p

* Power-down clamps
xclampn GN CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclampp GP CLAMPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_gn GN VSS 5f
cw_gp GP VSS 5f
.ends gm_in_side


* Level shifter of an NMOS gate
.subckt gm_in_shift_n VDD VSS IN MID GATE VREF USE USEB REFRESH REFRESHB CLAMP CLAMPB
* 4 pF keeps the gate attenuation near 1 % and the refresh kT/C small
xcap PLATE_IN PLATE_G sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* Input plate
* The plate passes 0.7 to 1.1 V, where only the low-threshold pair conducts
* at ss. n 8 um and p 16 um, about 1.5 kOhm at worst there, for the refresh
* rate and the series noise.
xuin_n IN USE PLATE_IN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xuin_p IN USEB PLATE_IN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrin_n MID REFRESH PLATE_IN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrin_p MID REFRESHB PLATE_IN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Gate plate
* VBN stays below 0.8 V, where an nfet alone conducts well; 8 um, about 0.7 kOhm at ss
xug_n GATE USE PLATE_G VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrg_n VREF REFRESH PLATE_G VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Power-down short
* Holds the capacitor empty and lets the pair float, so no off switch sees a
* driven node across it for long. Low-threshold, since the plates may float
* near mid-supply.
xshort_n PLATE_IN CLAMP PLATE_G VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort_p PLATE_IN CLAMPB PLATE_G VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_plate_in PLATE_IN VSS 10f
cw_plate_g PLATE_G VSS 10f
.ends gm_in_shift_n


* Level shifter of a PMOS gate
.subckt gm_in_shift_p VDD VSS IN MID GATE VREF USE USEB REFRESH REFRESHB CLAMP CLAMPB
xcap PLATE_IN PLATE_G sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* Input plate, as in the NMOS shifter
xuin_n IN USE PLATE_IN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xuin_p IN USEB PLATE_IN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrin_n MID REFRESH PLATE_IN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrin_p MID REFRESHB PLATE_IN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Gate plate
* VBP sits at 0.86 V at ss, -20 C, where the nfet carries it, and near 1.2 to
* 1.5 V elsewhere, where the pfet does. The use switch's pfet is hvt: in
* power-down the gate is clamped to VDD, and a low-threshold pfet there held
* the floating pair at VDD and leaked 0.4 uA a shifter at ff and 85 C through
* the input plate's switches. W=32 L=0.15 keeps about the channel area of
* the low-threshold W=16 L=0.35, so the charge it leaves on the plates, which
* shifted the midpoint by 10 mV at W=16, and its series noise (5.2 nV/rtHz of
* GIN's input at ss and 85 C with the other switches) stay near that gate's.
xug_n GATE USE PLATE_G VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xug_p GATE USEB PLATE_G VDD sky130_fd_pr__pfet_01v8_hvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrg_n VREF REFRESH PLATE_G VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrg_p VREF REFRESHB PLATE_G VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Power-down short, as in the NMOS shifter
xshort_n PLATE_IN CLAMP PLATE_G VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort_p PLATE_IN CLAMPB PLATE_G VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_plate_in PLATE_IN VSS 10f
cw_plate_g PLATE_G VSS 10f
.ends gm_in_shift_p


* Phase driver, high while PHASE is high and ENABLE is high
.subckt gm_in_and VDD VSS PHASE ENABLE OUT
xnand_pa MID PHASE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_pb MID ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_na MID PHASE STACK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_nb STACK ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 0.2 pF of nfet gates, 0.3 ns edges; hvt, since it is off in power-down
xout_p OUT MID VDD VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xout_n OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_out OUT VSS 20f
.ends gm_in_and


* Phase driver, high while PHASE is high or FORCE is high
.subckt gm_in_or VDD VSS PHASE FORCE OUT
xnor_pa STACK FORCE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnor_pb MID PHASE STACK VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnor_na MID PHASE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_nb MID FORCE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 0.65 pF of pfet gates, 0.3 ns edges
xout_p OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout_n OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_out OUT VSS 20f
.ends gm_in_or
