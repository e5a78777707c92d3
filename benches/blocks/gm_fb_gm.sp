GFB transconductance at codes 0, 8 and 15
* Block bench at tt; bias currents from bench sources, CH1 held at VDD/2

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/gm_fb.spice
.param vdd=1.8 code=8 step=0.1
.temp 27

vdd vdd 0 {vdd}
vrst rst 0 {vdd/2}
ibn vdd ibn 4u
ibp ibp 0 4u
ibn2 vdd ibn2 8u
ibp2 ibp2 0 8u
* common-mode loop at balance
icmn vdd icmn 1.5u
icmp icmp 0 1.5u
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

* Level-shifter phases, 32 MHz each
vla la 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 15.025n 31.25n)
vlb lb 0 pulse(0 {vdd} 15.925n 0.1n 0.1n 15.025n 31.25n)
vlab lab 0 pulse({vdd} 0 0.3n 0.1n 0.1n 15.025n 31.25n)
vlbb lbb 0 pulse({vdd} 0 15.925n 0.1n 0.1n 15.025n 31.25n)
vclamp clamp 0 0
vclampb clampb 0 {vdd}

* Differential step of the outputs at 4 us
voutp outp 0 pwl(0 {vdd/2} 4u {vdd/2} 4.01u {vdd/2 + step/2})
voutn outn 0 pwl(0 {vdd/2} 4u {vdd/2} 4.01u {vdd/2 - step/2})
vch1p ch1p 0 {vdd/2}
vch1n ch1n 0 {vdd/2}

xdut vdd 0 outp outn ch1p ch1n rst ibn ibp ibn2 ibp2 icmn icmp t0 t1 t2 t3 la lab lb lbb clamp clampb gm_fb

.tran 1n 5u 0 2n
.control
set num_threads=1
option klu
foreach c 0 8 15
  alterparam code=$c
  reset
  run
  meas tran before avg i(vch1p) from=3.5u to=3.99u
  meas tran after avg i(vch1p) from=4.5u to=4.99u
  meas tran source_n avg v(xdut.sn1) from=3.5u to=3.99u
  meas tran source_p avg v(xdut.sp1) from=3.5u to=3.99u
  * current out of CH1P per volt of OUTP, half-circuit
  let gfb_ua_per_v = 1e6*(before - after)/0.05
  echo "code $c"
  print gfb_ua_per_v
end
.endc
.end
