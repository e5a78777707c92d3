HAYROT input transconductor noise
* GIN with LA held high and CLAMP low: capacitor B drives each gate through
* its closed use switches while capacitor A refreshes. Bias currents from
* ideal sources, the 1 kOhm source resistors noiseless, outputs held at
* VDD/2. The output is the differential output current through unit
* transresistances, so the input-referred density is that current over GIN's gm.

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* phases held
vla la 0 {vdd}
vlab lab 0 0
vlb lb 0 0
vlbb lbb 0 {vdd}
vclamp clamp 0 0
vclampb clampb 0 {vdd}

* bias currents, the bias block's 2 uA
iginn vdd iginn 2u
iginp iginp 0 2u

* differential input through 1 kOhm a side
vdiff diff 0 dc 0 ac 1
einp insrcp cm diff 0 0.5
einn insrcn cm diff 0 -0.5
rinp insrcp inp 1k noisy=0
rinn insrcn inn 1k noisy=0

* outputs held at mid supply, currents read as voltages
vop outp opheld 0
von outn onheld 0
vopheld opheld 0 {vdd/2}
vonheld onheld 0 {vdd/2}
hop op 0 vop 1
hon on 0 von 1

xgin vdd 0 inp inn outp outn iginn iginp la lab lb lbb clamp clampb gm_in

* Driving capacitors at their running charge
* A floating gate has no DC solution, and the off switches' leakage moves it
* far through any resistor that is large against the capacitor at 100 kHz.
* A 1 MH inductor, noiseless, ties each gate to its reference at DC and is
* open at the analysis frequencies.
lbiaspn xgin.xsidep.gn xgin.vbn 1e6
lbiaspp xgin.xsidep.gp xgin.vbp 1e6
lbiasnn xgin.xsiden.gn xgin.vbn 1e6
lbiasnp xgin.xsiden.gp xgin.vbp 1e6
* the bypass timer as it is after a wake-up, expired
ltimer xgin.timer 0 1e6

.control
set num_threads=1
* noise is not supported with KLU
option sparse
op
noise v(op,on) vdiff lin 91 100k 1meg 1
setplot noise1
let gm = onoise_spectrum/inoise_spectrum
let zero = 0*onoise_spectrum

* level-shifter switches, the closed use switches of the driving capacitors among them
let switches = zero
foreach side xsidep xsiden
foreach shift xlsna xlsnb xlspa xlspb
foreach dev xuin_n xrin_n xug_n xrg_n xshort_n
let switches = switches + onoise.m.xgin.{$side}.{$shift}.{$dev}.msky130_fd_pr__nfet_01v8_lvt^2
end
foreach dev xuin_p xrin_p xshort_p
let switches = switches + onoise.m.xgin.{$side}.{$shift}.{$dev}.msky130_fd_pr__pfet_01v8_lvt^2
end
end
foreach shift xlspa xlspb
let switches = switches + onoise.m.xgin.{$side}.{$shift}.xug_p.msky130_fd_pr__pfet_01v8_hvt^2
let switches = switches + onoise.m.xgin.{$side}.{$shift}.xrg_p.msky130_fd_pr__pfet_01v8_lvt^2
end
end

* inverter devices, flicker and the rest
let inverter = zero
let flicker = zero
foreach side xsidep xsiden
foreach dev xn1 xn2 xn3 xn4 xn5
let inverter = inverter + onoise.m.xgin.{$side}.{$dev}.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xgin.{$side}.{$dev}.msky130_fd_pr__nfet_01v8.1overf^2
end
foreach dev xp1 xp2 xp3 xp4 xp5
let inverter = inverter + onoise.m.xgin.{$side}.{$dev}.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xgin.{$side}.{$dev}.msky130_fd_pr__pfet_01v8_lvt.1overf^2
end
end

* densities averaged in power over 100 kHz to 1 MHz, input-referred through gm
let gm_ua_v = 1e6*mean(gm)
let total_nv = 1e9*sqrt(mean(onoise_spectrum^2/gm^2))
let switch_nv = 1e9*sqrt(mean(switches/gm^2))
let gin_thermal_nv = 1e9*sqrt(mean((inverter - flicker)/gm^2))
let gin_flicker_nv = 1e9*sqrt(mean(flicker/gm^2))
let rest_nv = 1e9*sqrt(mean((onoise_spectrum^2 - switches - inverter)/gm^2))
print gm_ua_v total_nv switch_nv gin_thermal_nv gin_flicker_nv rest_nv
.endc
.end
