* ADC sampling load for the benches

.subckt adc_load VDD VSS IN TRACK TRACKB RESET RESETB REF HOLD
* Sampling switch
* the array's low-threshold gate, since a real ADC must also track at ss, 1.62 V
xsn IN TRACK HOLD VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsp IN TRACKB HOLD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Sampling capacitor, 1 pF
xcap HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Reset to the ADC's own common mode
* The sampling switch's low-threshold gate again. A standard gate is below
* threshold near VDD/2 at ss, -20 C, 1.62 V, and left up to 160 mV of the
* last sample on the capacitor, a memory that set IM3 near -46 dBc there.
xrn HOLD RESET REF VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrp HOLD RESETB REF VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_hold HOLD VSS 10f
.ends adc_load
