HAYROT bias block function

.option method=gear

* supplies
* VDD ramps from 0 in 1 us, the outside loads have their own supply
Vdd vdd 0 PWL(0 0 1u {vdd})
Vss vss 0 0
Vload vload 0 PWL(0 0 1u {vdd})
* PD rises at 6.6 us
Vpd pdraw 0 PWL(0 0 6.6u 0 6.7u 1)
Bpd pd 0 V=v(pdraw)*v(vdd)

* bias resistor phases
* 32 MHz each, 100 ps edges, 0.5 ns gaps, scaled to the supply
Vlaraw laraw 0 PULSE(0 1 0.25n 0.1n 0.1n 14.925n 31.25n)
Vlbraw lbraw 0 PULSE(0 1 15.875n 0.1n 0.1n 14.925n 31.25n)
Bla la 0 V=v(laraw)*v(vdd)
Blab lab 0 V=(1-v(laraw))*v(vdd)
Blb lb 0 V=v(lbraw)*v(vdd)
Blbb lbb 0 V=(1-v(lbraw))*v(vdd)

Xbias vdd vss pd la lab lb lbb iginn iginp ifbn ifbp ifbn2 ifbp2 icm vcm rst por bias

* IGINN into a diode nfet W=0.5 L=1
Vmginn iginn ginnd 0
Xloadginn ginnd ginnd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* IGINP from a diode pfet W=2 L=1
Vmginp ginpd iginp 0
Xloadginp ginpd ginpd vload vload sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IFBN into a diode nfet tail replica W=1 L=2
Vmfbn ifbn fbnd 0
Xloadfbn fbnd fbnd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IFBP from a diode pfet W=4 L=1
Vmfbp fbpd ifbp 0
Xloadfbp fbpd fbpd vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IFBN2 into a stack top held at 1.2 V, its worst compliance
Vmfbntwo ifbn2 0 1.2
* IFBP2 from a stack bottom held at 0.5 V, its worst compliance
Vmfbptwo ifbp2 0 0.5

* RST switched load
* two 0.5 pF capacitors precharged 50 mV above VDD/2, each on RST for 7.6 ns of every 15.625 ns
* In power-down they stay on RST, as the array does.
.model loadswitch sw vt=0.5 vh=0.1 ron=200 roff=1e12
Vsrcphase srcphase 0 PULSE(0 1 0 0.1n 0.1n 6.9n 15.625n)
Vrstphase rstphase 0 PULSE(0 1 7.5n 0.1n 0.1n 7.4n 15.625n)
Bsrcctl srcctl 0 V=v(srcphase)*(1-v(pdraw))
Brstctl rstctl 0 V=max(v(rstphase),v(pdraw))
Bprecharge precharge 0 V=v(vdd)/2+0.05
Cloadp loadp 0 0.5p
Sloadpsrc loadp precharge srcctl 0 loadswitch
Sloadprst loadp rst rstctl 0 loadswitch
Cloadn loadn 0 0.5p
Sloadnsrc loadn precharge srcctl 0 loadswitch
Sloadnrst loadn rst rstctl 0 loadswitch

* RST DC load
* +3 uA into RST from 4.5 us, -3 uA from 5.5 us, none from 6.5 us
Irstload 0 rst PWL(0 0 4.5u 0 4.52u 3u 5.5u 3u 5.52u -3u 6.5u -3u 6.52u 0)

.control
set num_threads=1
save @m.xloadginn.msky130_fd_pr__nfet_01v8[gm] v(vdd) v(vcm) v(rst) v(xbias.nres) v(xbias.vn) i(vdd) i(vmginn) i(vmginp) i(vmfbn) i(vmfbp) i(vmfbntwo) i(vmfbptwo)
+ v(iginn) v(iginp) v(ifbn) v(ifbp)
tran 0.05n 8u 0 0.2n
rusage time
* start-up: average nres per 31.25 ns window, last window outside 2 percent of the final value
meas tran nresfinal avg v(xbias.nres) from=3.5u to=4.5u
let tw = 1u
let tstart = 1u
let tlast = 1u
while tw < 4.4u
  let t1 = tw
  let t2 = tw + 31.25n
  meas tran nreswin avg v(xbias.nres) from=$&t1 to=$&t2
  if abs(nreswin - nresfinal) > 0.02*nresfinal
    let tlast = t2
  end
  let tw = tw + 31.25n
end
let startup = tlast - tstart
echo
print nresfinal startup
* steady window
meas tran cur_ginn avg i(vmginn) from=3.5u to=4.5u
meas tran cur_ginp avg i(vmginp) from=3.5u to=4.5u
meas tran cur_fbn avg i(vmfbn) from=3.5u to=4.5u
meas tran cur_fbp avg i(vmfbp) from=3.5u to=4.5u
meas tran cur_fbntwo avg i(vmfbntwo) from=3.5u to=4.5u
meas tran cur_fbptwo avg i(vmfbptwo) from=3.5u to=4.5u
meas tran pin_ginn avg v(iginn) from=3.5u to=4.5u
meas tran pin_ginp avg v(iginp) from=3.5u to=4.5u
meas tran pin_fbn avg v(ifbn) from=3.5u to=4.5u
meas tran pin_fbp avg v(ifbp) from=3.5u to=4.5u
meas tran vcmavg avg v(vcm) from=3.5u to=4.5u
meas tran rstavg avg v(rst) from=3.5u to=4.5u
meas tran idd avg i(vdd) from=3.5u to=4.5u
* gm of the IGINN diode, which runs at the density of the input transconductor
meas tran gm_ginn avg @m.xloadginn.msky130_fd_pr__nfet_01v8[gm] from=3.5u to=4.5u
meas tran vddavg avg v(vdd) from=3.5u to=4.5u
let ivdd = -idd
* sunk outputs come from the outside supply, so they are added for the total
let itotal = ivdd + cur_ginp + cur_fbp - cur_fbptwo
let vhalf = vddavg/2
let vcmerr = vcmavg - vhalf
let rsterr = rstavg - vhalf
print cur_ginn cur_ginp cur_fbn cur_fbp cur_fbntwo cur_fbptwo
print pin_ginn pin_ginp pin_fbn pin_fbp
print vhalf vcmavg vcmerr rstavg rsterr
print ivdd itotal gm_ginn
* RST under DC load
meas tran rstplus avg v(rst) from=5u to=5.5u
meas tran rstminus avg v(rst) from=6u to=6.5u
meas tran rstripple pp v(rst) from=4u to=4.5u
let shiftplus = rstplus - rstavg
let shiftminus = rstminus - rstavg
let errplus = rstplus - vhalf
let errminus = rstminus - vhalf
print shiftplus shiftminus errplus errminus rstripple
* power-down
meas tran idd_pd avg i(vdd) from=7.5u to=8u
meas tran rst_pd avg v(rst) from=7.5u to=8u
meas tran vcm_pd avg v(vcm) from=7.5u to=8u
let ipd = -idd_pd
let rstpderr = rst_pd - vhalf
print ipd rst_pd rstpderr vcm_pd
.endc
.end
