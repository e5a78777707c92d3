HAYROT feedback transconductor reverse isolation
* CH1P driven with a small signal, OUTP loaded by its history capacitor and the
* ADC's, one level-shifter capacitor of each pair in use. Bias currents from
* bench sources at their nominal values.

.param code=15

vdd vdd 0 {vdd}
vclamp clamp 0 0
vclampb clampb 0 {vdd}
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

* phase B high, so capacitor A of every shifter drives its gate
vla la 0 0
vlab lab 0 {vdd}
vlb lb 0 {vdd}
vlbb lbb 0 0

* bias currents and reset level
ibn vdd ibn 4u
ibp ibp 0 4u
ibn2 vdd ibn2 32u
ibp2 ibp2 0 32u
icmn vdd icmn 1.5u
icmp icmp 0 1.5u
vrst rst 0 {vdd/2}

* CH1 driven, CH1N quiet
vch1p ch1p 0 dc {vdd/2} ac 1
vch1n ch1n 0 {vdd/2}

* CH4 of each side: 4.5 pF of history and sampling capacitor and the ADC's 1 pF,
* tied to mid supply through the resets' 31 kOhm
cch4p ch4p 0 5.5p
cch4n ch4n 0 5.5p
rch4p ch4p rst 31k
rch4n ch4n rst 31k

xgfb vdd 0 ch4p ch4n ch1p ch1n rst ibn ibp ibn2 ibp2 icmn icmp t0 t1 t2 t3 la lab lb lbb clamp clampb gm_fb

.control
set num_threads=1
ac dec 10 100k 100meg
meas ac isolation_10m_db find vdb(ch4p) at=10meg
meas ac isolation_1m_db find vdb(ch4p) at=1meg
print isolation_10m_db isolation_1m_db
.endc
.end
