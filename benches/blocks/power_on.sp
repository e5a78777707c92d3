* HAYROT power-on detector with the sequencer
.include $ROOT/spice/sequencer.spice

* case
* ramp is the rise time of the supply from 0 V. With dip=1 the supply later
* falls to dip_level in 1 us, stays there 1 us and returns in 1 us. With
* pdcycle=1 and dip=0, PD is high for 2 us once the supply has settled.
* Run one case per ngspice process, since the co-simulated logic does not
* start again from unknown states after a reset.
.param ramp=1u
.param dip=0
.param dip_level=0.8
.param dip_edge=1u
.param dip_hold=1u
.param pdcycle=0
.param pd_hold=2u
* Ramps slower than 15.6 us take a slower clock, a thousandth of the ramp.
* The logic counts edges only, so the ring check is the same at any period.
.param clock={max(15.625n, ramp/1000)}
.param settle={2u + 40*clock}
.param dip_start={ramp + settle}
.param pd_release={ramp + settle + pd_hold}
.param stop={ramp + settle + dip*(2*dip_edge + dip_hold + settle) + pdcycle*(pd_hold + settle)}

* supply
vsupply vdd 0 pwl(0 0 {ramp} {vdd} {dip_start} {vdd}
+ {dip_start + dip_edge} {vdd - dip*(vdd - dip_level)}
+ {dip_start + dip_edge + dip_hold} {vdd - dip*(vdd - dip_level)}
+ {dip_start + 2*dip_edge + dip_hold} {vdd} {stop} {vdd})

* clock pin through 50 ohm, from the first nanosecond
vclk clk_source 0 pulse(0 {vdd} 1n 0.2n 0.2n {clock/2 - 0.2n} {clock})
rclk clk_source clk 50

* power-down low from time zero, high for pd_hold in the pdcycle case
vpd pd 0 pwl(0 0 {dip_start} 0 {dip_start + 1n} {pdcycle*vdd} {pd_release} {pdcycle*vdd}
+ {pd_release + 1n} 0)

* case values for the measurements below
vcase_clock case_clock 0 {clock}
vcase_start case_start 0 {dip*dip_start}
vcase_stop case_stop 0 {stop}
vcase_release case_release 0 {pdcycle*pd_release}

.tran {clock/2} {stop} 0 {clock/2}

* blocks
xbias vdd 0 pd la lab lb lbb loadn loadp loadn loadp loadn loadp loadn vcm rst por bias
xclockgen vdd 0 clk pd clkg q1 q2 q3 q4 q5 qa p1 p2 p3 p4 p5 p1b p2b p3b p4b p5b la lab lb lbb clockgen
xsequencer vdd 0 clkg pd por q1 q2 q3 q4 q5 qa clamp clampb sequencer

* bias output loads
* Sourced outputs go into loadn and sunk ones come from loadp, both held at
* half the supply, so every mirror has headroom during the ramp.
eloadn loadn 0 vdd 0 0.5
eloadp loadp 0 vdd 0 0.5

* switch loads as in the clock generator's bench
cload_p1 p1 0 83f
cload_p2 p2 0 83f
cload_p3 p3 0 83f
cload_p4 p4 0 83f
cload_p5 p5 0 83f
cload_p1b p1b 0 143f
cload_p2b p2b 0 143f
cload_p3b p3b 0 143f
cload_p4b p4b 0 143f
cload_p5b p5b 0 143f
cload_la la 0 120f
cload_lab lab 0 320f
cload_lb lb 0 120f
cload_lbb lbb 0 320f
cload_clamp clamp 0 30f
cload_clampb clampb 0 30f

.control
set num_threads=1
set xtrtol=7
save vdd por clkg q1 q2 q3 q4 q5 case_clock case_start case_stop case_release
run
let clock = v(case_clock)[0]
let stop = v(case_stop)[0]

* window of the case
* The ramp case reads from time zero, the dip case from the dip on.
let window_start = v(case_start)[0]
let window_end = stop
let logic_level = 0.9
let half = v(vdd)/2
let por_up = (v(por) gt half)*(v(vdd) gt logic_level)
meas tran por_high integ por_up from=$&window_start to=$&window_end
let por_width_us = por_high*1e6
meas tran por_peak_v max v(por) from=$&window_start to=$&window_end
let por_over = v(por) - half
* The ring checks run whenever POR crossed half the supply at all, even
* below logic_level, since the bridges then still clear the logic.
let por_seen = (v(por) gt half)*(v(vdd) gt 0.3)
meas tran por_seen_time integ por_seen from=$&window_start to=$&window_end
let por_fall_supply_v = 0
let ring_ok = 0
let ring_cleared = 0
if por_seen_time gt 0
  meas tran por_fall_time when por_over=0 fall=last from=$&window_start to=$&window_end
  meas tran por_fall_supply_v find v(vdd) at=por_fall_time

  * ring after POR falls
  * One sample per clock period from the sixth period after POR falls, each
  * line read against half the supply. The ring is one-hot when every sample
  * has exactly one line high and that line moves on by one each period.
  let ring_ok = 1
  let sample = por_fall_time + 5.5*clock
  let previous = 0
  let k = 0
  while k < 10
    meas tran s_vdd find v(vdd) at=sample
    meas tran s_q1 find v(q1) at=sample
    meas tran s_q2 find v(q2) at=sample
    meas tran s_q3 find v(q3) at=sample
    meas tran s_q4 find v(q4) at=sample
    meas tran s_q5 find v(q5) at=sample
    let h = s_vdd/2
    let b1 = s_q1 gt h
    let b2 = s_q2 gt h
    let b3 = s_q3 gt h
    let b4 = s_q4 gt h
    let b5 = s_q5 gt h
    let hot = b1 + 2*b2 + 3*b3 + 4*b4 + 5*b5
    if (b1 + b2 + b3 + b4 + b5) ne 1
      let ring_ok = 0
    end
    if previous gt 0
      if hot ne (previous - 5*floor(previous/5) + 1)
        let ring_ok = 0
      end
    end
    let previous = hot
    let sample = sample + clock
    let k = k + 1
  end

  * ring cleared by POR
  * With POR high every line of the ring must be low, which shows that POR
  * reached the logic. Read where POR peaks.
  meas tran por_peak_time when por_over=0 rise=last from=$&window_start to=$&window_end
  let cleared_at = por_peak_time + 2*clock
  meas tran c_q1 find v(q1) at=cleared_at
  meas tran c_q2 find v(q2) at=cleared_at
  meas tran c_q3 find v(q3) at=cleared_at
  meas tran c_q4 find v(q4) at=cleared_at
  meas tran c_q5 find v(q5) at=cleared_at
  meas tran c_vdd find v(vdd) at=cleared_at
  let ring_cleared = (c_q1 + c_q2 + c_q3 + c_q4 + c_q5) lt c_vdd/2
end

* POR after a power-down release
* Time with POR above half the supply from the release to the end.
let por_after_pd_us = 0
let release = v(case_release)[0]
if release gt 0
  let por_late = v(por) gt half
  meas tran por_late_time integ por_late from=$&release to=$&window_end
  let por_after_pd_us = por_late_time*1e6
end

echo por_width_us = $&por_width_us
echo por_peak_v = $&por_peak_v
echo por_fall_supply_v = $&por_fall_supply_v
echo ring_onehot = $&ring_ok
echo ring_cleared = $&ring_cleared
echo por_after_pd_us = $&por_after_pd_us
rusage totcputime
.endc
.end
