* bias block RST output impedance bench

* corner
* For ss use ".lib ... ss", vsup=1.62 and temp=-20. For ff use ".lib ... ff", vsup=1.98 and temp=85.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsup=1.8
.temp 27
.option method=gear

.include ../../spice/bias.spice

* supplies
* VDD ramps from 0 in 1 us, the outside loads have their own supply
Vdd vdd 0 PWL(0 0 1u {vsup})
Vss vss 0 0
Vload vload 0 PWL(0 0 1u {vsup})
* PD stays low
Vpd pdraw 0 0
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

* RST test current
* 2 uA peak at 1 MHz from 2 us
Irsttest 0 rst SIN(0 2u 1meg 2u)

.control
set num_threads=1
save v(rst) v(vdd)
tran 0.05n 5u 0 0.2n
rusage time
* 1 MHz part of v(rst) over two whole periods
let phase = 2*pi*1e6*(time-2u)
let vsine = v(rst)*sin(phase)
let vcosine = v(rst)*cos(phase)
meas tran insine integ vsine from=3u to=5u
meas tran incosine integ vcosine from=3u to=5u
let amplitude = sqrt(insine^2+incosine^2)/1u
let zout = amplitude/2u
print amplitude zout
.endc
.end
