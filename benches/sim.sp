HAYROT quick response
* Power-up with a tone set on a 250 kHz grid riding on +50 mV DC, default code

* Default trim code
.param code=8

.include $ROOT/benches/timing.spice
.include $ROOT/spice/hayrot.spice
.include $ROOT/benches/adc.spice
.include $ROOT/benches/harness.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})
vpd pd_source 0 0

* Input
.func tones(t) {tone_amplitude * (sin(2*pi*sim_tone1*t) + sin(2*pi*sim_tone2*t) + sin(2*pi*sim_tone3*t) + sin(2*pi*sim_tone4*t) + sin(2*pi*sim_tone5*t) + sin(2*pi*sim_tone6*t) + sin(2*pi*tone8*t))}
binp sigp 0 v = {vdd/2} + 0.5*(dc_level + tones(time))
binn sign 0 v = {vdd/2} - 0.5*(dc_level + tones(time))

.tran 1n {sim_stop} 0 2n
* power window for the control section
.csparam window_start={sim_start}
.csparam window_stop={sim_stop}
.control
save v(holdp) v(holdn) v(sigp) v(sign) v(vdd) vsupply#branch

* Pause every microsecond to report progress
stop when time > 1e-6
run
echo "sim: 1 of 7 us simulated"
foreach mark 2 3 4 5 6
  delete all
  let pause_at = $mark * 1e-6
  stop when time > $&pause_at
  resume
  echo "sim: $mark of 7 us simulated"
end
delete all
resume
echo "sim: 7 of 7 us simulated"
rusage time

let supply_power = -v(vdd)*i(vsupply)
meas tran power avg supply_power from=$&window_start to=$&window_stop
let power_mw = power*1000
print power_mw
set wr_singlescale
set wr_vecnames
wrdata sim.dat v(holdp) v(holdn) v(sigp) v(sign) v(vdd)
.endc
.end
