# Design failures

Each entry gives what failed, the cause and the fix. Runs are on the schematic.

## PMOS feedback pair in triode

The first feedback transconductor put its PMOS pair's sources at 0.98 V, so the
PMOS input devices had 80 mV across them and the pair gave a third of its
transconductance (block bench, tt). The replica that sets the pair's gate bias
stacked a PMOS diode head on a PMOS input replica. With |Vth| near 1 V and the
body on VDD, the head alone dropped 0.93 V and the replica could not reach its
current. The fix puts each PMOS input device and its replica in its own well
with the body on the source, and makes the head a 215 kOhm res_high_po (0.43 V
at 2 uA, later 54 kOhm at 8 uA). In benches/blocks/gm_fb_gm.sp at tt the PMOS
sources now sit at VDD - 0.42 V, and GFB measures 15.17, 20.27 and 29.16 uA/V
per side at codes 0, 8 and 15.

## Replica current read too early

The same bench first read the feedback bias 0.85 us after start and found the
replica carrying 0.9 of its 2 uA. The level-shifter capacitors were still
charging from the replica node. The block bench now settles for 4 us before it
measures. The whole-filter benches give the level shifters the same time.

## Inverter bias replica narrower than the inverter

With a 0.5 um replica for a 3 um input inverter, the inverter's NMOS and PMOS
currents differed by 5.4 uA at tt, which would move the array's common mode by
more than 0.1 V. Narrow-width effects in the model shifted the replica's
threshold. The inverter is now five 1 um fingers (NMOS) and five 4 um fingers
(PMOS), each the replica's own size, and the imbalance is 0.3 uA.

## Transmission gates dead at the slow corner

At ss, -20 C and 1.62 V, nfet_01v8/pfet_01v8 transmission gates of any size
that fits the sampling node's 50 fF budget have a dead zone around VDD/2 (97.7
kOhm at 0.89 V for 5 um and 8 um). The review rule asks for 3.6 kOhm. The
sweep and the options (wider gates, pfet body on source, low-threshold devices)
are in doc/blocks/caparray.md. Not fixed yet; listed as pending.

## Whole-filter simulation too slow

The first whole-filter run took about 270 CPU s per simulated microsecond. Two
causes: the logic held 890 of the 1249 transistors (every standard-cell finger
is an instance), and `.tran 0.1n` capped the internal step at 0.1 ns, forcing
10,000 points per microsecond. The decks now use `.tran 1n STOP 0 2n` (the
step is limited by truncation error, up to 2 ns), KLU is selected in the sign-off
configuration, and the clock blocks are being cut to a few hundred transistors.

## Slow power-up of the whole filter

In the first whole-filter run at tt the outputs sat near 1.6 V instead of VDD/2
and the gain read -5.7 dB. After power-up every level-shifter capacitor must
take about 3 pC, and the charge came through the 100 kOhm input midpoint and
through the NMOS replica diode, which sources only its 2 uA. For microseconds
the input inverters' PMOS devices were far on and pushed tens of uA into CH1.
The midpoint became 2 x 20 kOhm, the NMOS reference got a replica-biased
follower, the feedback gate-bias stacks went from 2 uA to 8 uA, and the reset
buffer's class-A sink from 12 uA to 40 uA. The same run then gave 11.09 dB at
tt, with the output common mode at 1.0 V by 4 us and 0.9 V by 5.5 us.

## Slow corner

The function bench fails at ss (-1.78 dB). The reference does not start until
about 4.3 us into the run, so start-up reads 3.30 us against 3 us, and the array
then settles near 1.1 V against VDD/2 = 0.81 V. The stability bench reads 1.88 %
at ss against 1 %. Both runs are in the sign-off run of this version (schematic).
Not fixed yet; listed as pending together with the switch dead zone.

## Slow wake-up

In the response bench (schematic, tt) the held output starts to rise about
0.6 us after PD falls, once the reference has restarted, and then settles with a
time constant near 1.2 us. At 4 us after release it is at 0.159 V against
0.178 V before power-down, so the wake-up measurement fails and `signoff`
voids the whole run, including the power figure (0.353 mW, met). The +50 mV
window (8.5 to 10 us) sits on the tail of this settling, so the bench's DC gain
reads 10.13 dB where the untrimmed bench, without a power-down, reads 10.95 dB.
The tones at 0.2 to 0.6 MHz read 10.85 to 11.09 dB in both, so the low DC gain
is what makes this bench report 0.95 dB of peaking against 0.07 dB. Its 10 MHz
tone also reads -40.7 dB against -58.5 dB, giving 50.8 dB of rejection against
69.4 dB; that is not explained by the DC gain, and a drift still present in the
tone window is the first suspect.
The cause is not found yet. The 50 us power-down review run shows the output
common mode dipping to about 0.76 V 1 us after release and taking about 5 us to
return, so the transconductors' bias around the clamp release is the first
suspect. Not fixed; the response rows are pending.

## Reference start-up late at the slow corner

At ss, -20 C and 1.62 V the reference started 3.3 to 3.4 us after the end of the
supply ramp (function bench and `benches/blocks/bias_function.sp`). The start-up
pull-up had its gate on VCM, so it ran in weak inversion and charged the sense
node far too slowly, and while the kick stayed on the PMOS outputs sourced 40%
more than the NMOS outputs sank. The pull-up is now an always-on long PMOS
(W=0.42 L=12) against a sense device that copies the reference diode, so the
sense node falls as soon as the reference carries current. The block bench
reads a start-up of 0.25, 0.09 and 0.00 us at ss, tt and ff, and the sourced and
sunk outputs agree within 5% at ss.

## GIN PMOS starved by its own reference

With the standard PMOS in the inverter, the PMOS replica's gate sat at 0.61 V at
ss, -20 C, and the new VBP follower stacked a second VSG below it, which left
the bias sink at 5 mV and the GIN PMOS at 0.2 uA against 8.2 uA in the NMOS
(`benches/blocks/balance.sp`). The inverter's PMOS, its replica and the VBP
follower pair are now pfet_01v8_lvt, and the NMOS follower pair nfet_01v8_lvt.
The same bench then reads 8.23 uA (NMOS) and 8.34 uA (PMOS) at ss.

## Level shifters refreshed too slowly

The GIN level-shifter switches of 0.5 um and 1 um restored only a few percent
of a capacitor's error per refresh, and VBP could sink only the bias block's
2 uA. After power-up the gates lagged their references by 16 mV at 4 us at tt
and VBP was still drifting at ff, so the inverter currents read 11.6 and 5.4 uA.
The switches are now 2 um and 4 um low-threshold gates and VBP has a follower of
its own, so both references move fast in both directions.

## Steering copies that did not copy

The first common-mode steering used one 5 um NMOS and one 20 um PMOS against
1 um and 4 um diodes. At ss the NMOS copy carried 6.8 times its diode
(narrow-width effect) and the PMOS copy 3.5 times, so the loop started 2.5 uA
off balance. Each copy is now five fingers of the diode's own size, which
carry 4.9 and 4.8 times at ss.

## d_cosim hangs with .ic

A whole-filter deck with .ic lines on the level-shifter plates stopped in a
futex wait after 3 s of CPU with the sequencer in d_cosim. The wake-up bench
starts its level shifters empty by ramping the supply with PD high instead,
which leaves every plate at 0 V without .ic.

## Imbalance sigma above the plan's 0.7 uA

Sixteen mismatch samples of `benches/blocks/balance.sp` at tt gave each side's
NMOS-less-PMOS current a sigma of 3.40 and 3.17 uA with the first sizes. The
bias block's single small mirror units, GIN's one-finger replicas and followers,
and the common-mode loop's pairs and mirrors each took about a third. Three
attempts are recorded:

| Attempt | Change | Sigma per side (uA) |
|---|---|---|
| 1 | first sizes, unit mirrors of W=0.5 L=1 and W=2 L=1 | 3.40 / 3.17 |
| 2 | every bias unit at four times its area and the same W/L, GIN followers twice as wide, loop pairs W=4 L=4 and mirrors at L=2 | 1.96 / 1.73 |
| 3 | attempt 2 with five-finger GIN replicas at 10 uA and L=1 followers | 1.80 / 1.57, but GIN's PMOS fell to 7.1 uA and the imbalance to -4.2 uA at ss |

Attempt 2 is what the netlists hold. What remains is mostly GIN's single-finger
replicas, and a larger replica needs a bias buffer with a lower VGS than the
followers give at ss, -20 C. The loop absorbs the imbalance within its plus or
minus 15 uA, so the row stays listed as unmet with 1.96 uA.

## 100 kHz gain biased by a step before its window

The first trim run stepped the input from +50 mV to zero DC 2 us before its tone
window. The filter's tail was still in the window, and the 100 kHz tone, fitted
over half its period, took it up: 100 kHz read 0.69 dB above DC while 200 kHz
read 0.18 dB below, and the trim chose code 12 at tt. The tones now ride on +DC
from the start and -DC follows the window. The next run read 100 kHz 0.08 dB
above DC and a ratio of -1.04 dB, code 9. A drift term cannot be fitted beside a
half-period tone, so the bench checks the 100 kHz gain against the DC gain
instead.

## Parameters inside .control

ngspice does not substitute `{param}` inside `.control`, so a measurement window
taken from the timing file found nothing and voided the power-down run. The
decks now pass such values with `.csparam`.

## Sequencer silent in a command bench

signoff fills in `$ROOT` only along a deck's includes. Listed as a cell, the
sequencer's d_cosim model looked for `$root/build/sequencer.vvp`, ngspice printed
"Unable to open input file", held every output low and exited 0. The top level
now includes the sequencer, and the response command bench inlines the
includes itself and links the Icarus image into its run folder.

## XSPICE cuts trtol

Any XSPICE device makes ngspice set trtol to 1 for the whole circuit, which
doubled the whole filter's CPU time per simulated microsecond. The
configurations set `xtrtol=7` in their start-up lines.

## Trim tones fitted over half a 100 kHz period

With the tones fitted over 5 us, half a period of 100 kHz, the 100 kHz and
200 kHz gains of one trim run at ss and ff swung by up to 0.8 dB with the
window's start, although the fit's residual was 0.04 mV rms, and the bench
refused to trim both corners (CI run of commit cabb8a7). Over 7 to 8 us they
agreed with the DC gain within 0.1 dB. The trim run now fits its tones over
10 us, one whole 100 kHz period, on 5 mV tones, and the CI run of commit
b147cbd trimmed all three corners with the 100 kHz gain within 0.04 dB of DC.

## Power-down current read while the keeper charged the array

The power-down bench held PD high from power-on and read the supply current 1 to
2 us later: 3.22 uA at ff against 1.45 uA in the first circuit. A run with every
transistor's current printed (ff, 2026-12-21) showed RST at 0.63 V at 2 us and
still rising, with the keeper's upper diode passing 1.07 uA into RST and the
array joined to it. The bench was reading the charge that the keeper puts on
the array after power-on, which takes tens of microseconds, not the current of
a part in power-down. The bench now runs the filter for 2.5 us, enters
power-down from there, as a duty-cycled receiver does, and reads the current
1 to 2 us after entry.

## CI run over its time and CPU budget

The CI run of commit b147cbd took 62.7 minutes and 348 CPU minutes against
30 minutes and 3 CPU hours. The whole filter ran at 78 to 93 CPU s per
simulated microsecond in CI's table, and the CI run simulated 251.5 us of circuit.
Three attempts are recorded:

| Attempt | Change | Result |
|---|---|---|
| 1 | The sequencer as RTL through d_cosim, and xtrtol kept at 7 (previous landing) | 78 to 93 CPU s per us in CI against 112 to 158 for the first circuit |
| 2 | Solver settings on 3 us of the function bench at tt, four runs at once: KLU with a 2 ns step limit, no step limit, the default solver, gear | KLU 230 CPU s, no step limit 234 s; the default solver and gear were slower (2.74 and 2.58 us simulated when KLU finished). Device evaluation took 151 s of the 230 and factoring 36 s. About half of the time points lie within 2.5 ns after a rising clock edge, with a median step of 21 ps, so the step is set by the switching itself. |
| 3 | Shorter benches: the response and untrimmed tones ride on +DC from power-up, so the tone window's mean is that level and one -DC window follows; the response bench enters power-down after its tone window and reads the wake-up into the -DC window; the stability step at 3 us; the trim run's -DC window halved | 215.5 us of circuit per CI run for the same benches instead of 251.5 us |

After attempt 3 the CI runs of commits b5d5eb2 and bac3f4f took 46.5 and 48.7
minutes and 272 and 281 CPU minutes for 218 us of circuit (the power-down bench grew to 4.5 us in the
same change), at 68 to 88 CPU s per microsecond in the first of them. The budget is not met, and
ci_time stays listed. What remains is the whole filter's cost per microsecond,
which only a smaller circuit or fewer whole-filter runs would cut, and the
response bench's chain of a 16 us trim run and a 12.5 us judged run, which sets
the wall time on 8 cores.

A fourth attempt met the budget. The model's agreement moved onto the response
bench's judged run, so the model bench and the GIN fault run no whole filter,
the flow runs once, and the sign-off runs take chgtol of 3e-14 and trtol of 10,
about a third less CPU per microsecond with the trim run's ratio moved by
0.001 dB (doc/cpu.md). The CI run of commit f26c0fd took 13.8 minutes and 71.7
CPU minutes by its own count, at 16.9 to 19.3 CPU s per simulated microsecond
for 253 us of circuit, and ci_time left the pending list. A second CI run of
the same work on the same machine took 20.6 minutes and 112.4 CPU minutes, so
the margin to 180 is smaller than the first run suggests.

## Model sweep as a stepped transient

The first model bench stepped the input, CH1 and CH4 through 45 levels in one
transient of bias, GIN, GFB and the common-mode loop with their level shifters
switching, 12 us with a 0.5 ns step limit. It ran at about 100 CPU s per
simulated microsecond, as slow as the whole filter, and was stopped after 20
CPU minutes. The switched level shifters have no DC operating point, so a .dc
sweep of the blocks as they stand cannot converge to the running state. The
bench now runs one 3.5 us transient (benches/model/operating.sp, about 60 CPU s
at tt) for the operating point and for each level shifter's gain from a step,
then forces the gates and bias lines to those values in
benches/model/transconductors.sp, where the DC sweeps, the CH1 loads and .noise
take seconds.

## Model polynomial fitted beyond the swing

The first fit spanned CH4 from -0.6 to +0.6 V differential and CH1 from -0.4 to
+0.4 V per side with every term to fourth order. GFB's slope grows by half
between 0.45 and 0.6 V at ss, beyond the full-scale swing, and the global
polynomial carried that into its cubic term and into its linear one: IM3 read
-54.9 dBc at tt and GFB 16.0 uA/V at ss, where its slope at rest is 19.2 uA/V.
The model then missed the transistors at 1 MHz by 0.98 dB at ss. The sweeps now
span the full-scale node swing (CH4 -0.5 to +0.5 V differential, CH1 -0.45 to
+0.45 V, the input -0.2 to +0.2 V), the polynomial runs to fifth order in the
input and third in CH1, and its linear terms are the slopes at the operating
point from the points either side of it. IM3 on the same block runs then read
-66.9 dBc at tt, -59.6 dBc at ss and -63.8 dBc at ff (build/explore runs of
2026-12-21, schematic blocks with the extracted array).

## Noise estimate over its limit

The first model runs put the input-referred noise at 48.8 nV/rtHz at ss and
85 C against 25 (45.0 at tt). GFB gave 33.7, GIN's flicker noise 25.8 and GIN's
white noise 22.0; the kT/C of the resets and level shifters gave 7.8 and 6.0.
The check in benches/model/transconductors.sp found res_high_po's .noise within
0.01 % of 4kTR, so the poly resistors do make noise. Three attempts on copies of
the blocks (build/explore, model bench's block runs at ss and 85 C, 2026-12-21):

| Attempt | Change | Noise (nV/rtHz) | GFB | GIN flicker | GIN white |
|---|---|---|---|---|---|
| 1 | GFB's tails, replicas and steering copies at four times the channel length and width | 42.2 | 23.1 | 25.8 | 22.0 |
| 2 | Attempt 1 and GIN's fingers and replicas at W=2 L=2 (four times the area) | 32.5 | 22.3 | 12.1 | 17.9 |
| 3 | Attempt 2 with GFB's tails at eight times the first length | 32.0 | 21.6 | 12.1 | 17.9 |

GIN's part of attempt 2 is in the product (40.1 nV/rtHz at ss and 85 C on the
same block runs). GFB's longer devices are not: they put about 6.5 pF on each
tail bias line and sixteen times the area on the common-mode loop's steering
diodes, and no whole-filter row has run with them. Even attempt 3 misses the
limit: what is left is GIN's white noise, set by its transconductance and the
kit's noise model, and the thermal noise of GFB's four tail sources, which
carry the current that GFB's linear range needs. The noise row stays listed.

## Model against the transistors

With the first model bench, the model's gain at 1 MHz read 0.36, 0.98 and
0.29 dB below the whole-filter transistor run at tt, ss and ff (default code,
2026-12-21), against 0.5 dB. Three attempts:

| Attempt | Change | Gap at ss (dB) |
|---|---|---|
| 1 | Sweeps over the full-scale node swing, not beyond it (above) | 0.75 at ss with attempt 2, 0.33 at tt and 0.35 at ff |
| 2 | Linear terms taken as the slopes at the operating point, not from the global fit | as attempt 1 |
| 3 | Output conductance measured in the running blocks by a CH1 step, with the level shifters switching, in place of the forced sweep's | no change: GIN's read -2.46 and -3.37 uA/V on the two sides against -2.92 forced, the same on average |

The model reads low at every corner, by about 0.35 dB at DC at tt (10.26 dB
against 10.73 dB in make sim at code 8). The output conductance and the load of
GFB's level shifters on CH4 cost the model 0.46 and 0.25 dB at DC, and both were
measured twice. One effect that the model leaves out is the channel charge of
the array's 50 gates: the AC run counts the channel as part of each sampling
capacitor (0.616 pF at tt for a 0.5 pF unit and its wiring), while at turn-off
that charge splits between the two sides. This has not been checked. The
agreement row stays listed where it is unmet.

## IM3 at the slow corner

With the fit over the full-scale swing, IM3 on the model read -66.9 dBc at tt,
-59.6 at ss and -63.8 at ff against -60. Turning terms off in the model showed
GIN's cubic term to be the cause at ss (-66.6 dBc with GIN linear) and GFB's at
ff (-72.4 with GFB linear). GIN at two and four times its current, with fingers
of twice and four times the length, raised the gain by 2.5 and 5 dB and gave
-54.7 and -42.2 dBc at tt. GIN's fingers at W=2 L=2, four times the area at the
same W/L and current, gave -69.0, -61.8 and -62.6 dBc at tt, ss and ff, and are
in the product (block runs of 2026-12-21).

## Sequencer bridges timed for the old cells

When the routed netlist replaced the RTL in d_cosim, the bridges still carried
the clock-to-output of the standard-cell netlist (0.25 ns and d_cosim's 0.1 ns)
and its pin loads (14 fF on the clock for eight flip-flops). The routed
netlist's timing report gives 0.81 ns at tt (clock tree, dfrtp_1 and the buf_2
on every port), and its clock pin drives one clkbuf_8. The co-simulation delay
is now 0.69 ns, the pins and output stages are those of clkbuf_8 and buf_2, and
benches/blocks/sequencer_cosim.sp through the routed image reads 0.81 ns rising
and 0.85 ns falling at tt (doc/blocks/sequencer.md).

## Charge tolerance that moved the trim code

The first tolerance tried for the CPU budget, chgtol of 1e-13 (ten times the
default), cut the function bench's CPU by a third and moved its held samples
by 0.18 % rms, so it looked safe. On the response bench at tt it moved the trim
run's 100 kHz gain by +0.038 dB and the ratio G(800k)/G(100k) from -0.902 to
-0.959 dB, past the boundary between codes 8 and 9 at -0.915 dB, so the part
was trimmed to code 9 and its peaking after trim rose from 0.16 to 0.22 dB
(2026-12-21, schematic with the extracted array). The trim ratio is the figure
most sensitive to the solver, so the tolerances were then chosen on the trim
run itself: chgtol of 3e-14 with trtol of 10 moves the ratio by 0.001 dB for
32 % less CPU (doc/cpu.md).

## Command bench runner without its reader

When the command benches' ngspice runner moved into its own module
(hayrot/runner.py), the import of the waveform reader stayed behind. The unit
tests replaced the simulation with a stub, so they passed, and the first
response runs at tt and ss stopped with a NameError after their 16 us trim
runs. The runner now imports the reader, and tests/test_model.py runs it
against a stand-in ngspice that writes, fails or writes nothing.

## Level shifters that floated in power-down

In power-down every switch of the level shifters was off, so each capacitor
floated between off low-threshold switches and drifted. At ff and 85 C GFB's
PMOS shifter moved from -0.355 V at entry to +0.372 V after 1 ms, further from
its running value than an empty capacitor, so the wake-up depended on how long
power-down had lasted. Each shifter capacitor of GIN and GFB now has a small
low-threshold gate across its own plates on CLAMP, so it is empty at every
release and the shorted pair floats. Pinning the plates to a driven node
instead would have left about 1 V across every off switch.

## Shifter switches closed on shorted capacitors

LB rises as soon as PD falls, about 50 ns before CLAMP falls, so for that time a
shifter's refresh or drive switches closed while its plates were still
shorted. In GIN that tied the gates to the input. GIN's shifters now take their
phases from local drivers that hold every switch open while CLAMP is high.

## Gate lines of the reference that slowed its wake-up

From the power-down state the reference overshot by 50 to 150 % after release
and relaxed with a time constant near 110 ns, so it came within 2 % only 0.4 us
after release at tt, ss and ff against 0.25 us. Its gate capacitors of 0.22 pF
and 0.16 pF set that time constant. Without them the gates carry only the
mirrors' 0.3 pF, the reference settles in about 0.23 us, and the ripple on vn
grows from 1.6 to 2.4 mV peak to peak (bias block deck at ss, plain phases).
A weaker start-up kick lowered the overshoot but settled later (0.55 us).

## Feedback gate references too weak for empty shifters

The empty GFB shifters draw about 0.55 pC each from IBN2 and IBP2 after a
release, but those nodes were fed by 8 uA and held by diode stacks that act
only in the other direction. IBP2 took 1.4 us to come back at tt. Holding each
line at its far rail in power-down (with the stacks cut) made it worse, since
the empty capacitors then restored to the wrong level first. Raising the
sources to 32 uA with sixteen unit devices on the reference's gate lines brought
the shifters to 0.5 to 0.8 us but slowed the reference to 0.6 us through the
added gate area. The sources are now 32 uA from half-length devices with the
gate area of the old four units, and the stacks are four times wider, so the
shifters settle in 0.37 to 0.52 us from release and the reference keeps its
0.23 us.

## Wake-up stages read on the gates

The wake-up block bench read each level-shifter stage on the gate it drives.
GFB's gates carry the output, so they settle with the filter and not with the
shifter: GFB's PMOS gate read 1.4 us where its shifter had settled. The stages
are now read on the shifter capacitors' voltage.

## Input midpoint too weak for empty shifters

GIN's shifters refresh their input plates from the input midpoint, 2 x 20 kOhm
from the pins, which restores about 8 % of a capacitor's error per refresh
from a 1 kOhm source. From empty shifters GIN's gates took 0.74 to 1.0 us at
ss (GIN wake-up block bench, previous netlist). For about 0.3 us after each
release, gates now short the two midpoint resistors, so the shifters see the
source through about 1 kOhm. A timer of switched capacitors ends the bypass
after about nine LA periods. Its first share switch was a pfet alone, which
stopped passing near 0.85 V at ss, -20 C, so the bypass never ended; it is now
a low-threshold gate.

## GIN's references too weak for the refresh charge

With the midpoint bypassed, the VBN and VBP followers at 2 uA (and at 8 uA in
a trial) still let the gates settle 0.48 us after release at ss. They now run
at 12 uA each with 2 pF reservoirs, and the gates settle within 0.37 us at tt,
ss and ff (GIN wake-up block bench).

## Floating shifter pairs and the operating point

With every shifter pair shorted and floating in power-down, the GIN wake-up
bench's operating point did not converge. The bench sets rshunt=1e12, which
gives each floating pair a path to ground far above any device's leakage.

## Common-mode sense that lost its gain over the swing

The first loop sensed CH1P and CH1N against RST with differential-difference
pairs on 1.5 uA tails. Their common-mode transconductance fell from 128 uA/V
at rest to 9.4 at 0.2 V and 0.32 at 0.4 V of CH1 half-swing at tt, so the
loop was open over most of a full-scale cycle and CH1's midpoint sat 77 mV
above RST at ff. No transistor pair stays linear over plus or minus 0.45 V at
ss. The sense is now a switched-capacitor detector: capacitors from CH1P and
CH1N to a common node, whose DC level a refresh pair sets against RST, so the
comparison pairs see only the common-mode error. Its transconductance stays
within 0.4 % of rest up to 0.45 V of half-swing (common-mode loop notes).

## Detector step with a slow tail

The first detector (100 fF sense capacitors, 20 fF refresh capacitors) gave a
step overshoot of 16 % at tt, mostly a slow tail over about 20 periods. Its
capacitors passed 0.72 of a step at once while the refresh held the DC gain at
0.90, since the shared plates' parasitics pull toward RST. A 9.3 fF capacitor
from the shared plate to VSS brings the DC gain down to the fast share.

## Detector load that cost IM3 at ss

With 150 fF sense capacitors and a refresh pair joined every period, the
model's IM3 at ss fell from -61.8 to -59.7 dBc, past the -60 dBc limit. The
refresh load (1.3 uS per side) cost about 1.2 dB and the sense capacitors about
0.9 dB, from the model with each load swapped in and out. One refresh pair now
joins CH1 in P1 and is emptied in P3, once every five periods (0.27 uS per
side), and the sense capacitors are 80 fF with smaller comparison devices. The
model reads -61.1 dBc at ss.

## Gate-bias head shortened with its current

Raising GFB's gate-bias stacks from 8 to 32 uA with a quarter-length head
resistor put IBP2 47 mV low at tt, since the resistor's contacts do not scale
with its length. The PMOS tails lost that much headroom, and the model's IM3
at tt fell from -69.0 to -65.8 dBc. The head is now 11.85 um long, which puts
IBP2 within 8 mV of its old level.

## Power-on detector that missed slow ramps and dips

The first detector charged 1 pF behind the supply through a weak pfet and held
POR until the capacitor passed an inverter's threshold. On a dip to 0.8 V at
ss and ff it gave no pulse, since the capacitor stayed charged when the supply
fell, and on a 1 ms ramp at ff POR ended with the supply at 0.79 V, since the
capacitor followed the slow supply (power-on block bench). A supply monitor
built on the start-up's sense node did not work either: the start-up kick
makes the reference diode beat the pull-up at any supply, so the node stays
low down to 0.8 V. The detector is now a level detector, a pfet pull-up
against a long nfet sink with hysteresis. Its first version leaked 57 nA at ff
and 85 C through a standard pfet off in power-down, now hvt, and released
early on fast ramps from coupling through the first inverter's gate, now held
by 32 fF on the flag.

## Power-down current of the new GIN

With the new GIN the power-down current at ff and 85 C read 3.09 uA against
0.89 uA before (power-down bench, schematic), of which GIN drew 2.63 uA
(per-block supply sources in a scratch copy). The six-times followers of
low-threshold devices leaked with their gates at VSS, the phase drivers' and
the bypass logic's standard pfets were off with the full supply across them,
and the low-threshold pfet of each PMOS-side use switch held its floating
shifter pair at VDD, where the input plate's pfets leaked 0.4 uA a shifter.
The followers now have high-threshold switches in their drains, the pfets off
in power-down are hvt, and the PMOS-side use switch is an hvt pfet beside a
wider low-threshold nfet. The bench now reads 0.55 uA.

## Wake-up stages

The plan gives the reference 0.25 us after a power-down release, and the level
shifters, RST and the common-mode loop 0.25 us more. From the power-down state
the wake-up block bench (schematic, runs of 2026-12-22) has every shifter and
RST settled by 0.39 us at tt, ss and ff, but two stages miss.

The reference settles within 2 % 0.20, 0.23 and 0.27 us after the release at
tt, ss and ff, 0.02 us late at ff. Attempts, in a deck of the bias block with
plain phases: removing the 0.22 and 0.16 pF gate capacitors (0.40 us to
0.23 us at ss, the design), a weaker start-up kick of L=2 and L=4 (0.48 and
0.55 us at ss, less overshoot but a slower start), and a sense device of two
and four times the width (0.24 us at ff but 0.32 us at ss). The overshoot that
the kick leaves, 50 to 150 %, relaxes with the reference's own loop.

CH1's common mode comes within 1 % of VDD/2 of its final offset 0.76, 0.29 and
0.60 us after the release. When the clamps release GIN and GFB, their currents
push CH1's common mode up by 0.17 to 0.54 V (tt to ff), since GFB's PMOS gate
line starts high and overshoots, and the loop pulls it back at the limit of
its range. Attempts: two refresh pairs every period (0.60, 0.29 and 0.60 us,
but the model's IM3 at ss fell to -59.7 dBc), one pair once per rotation with
the detector tied to RST until CLAMP fell (0.99 us at ss and 1.62 us at ff,
since the kick's first part stayed on the detector as an offset), and the
design, with the detector free from the end of the all-on state. The held
output is within 1 % after 1.58, 1.58 and 1.95 us, inside the 2.4 us budget.

## IM3 on transistors at ss: the ADC model's reset

The first two-tone run on transistors (make im3, 2026-12-22, ss at code 12)
read -46.4 dBc on the held samples against -60, where the model read -57.2 at
the same corner and code. GFB's NMOS input devices came down to 0.07 V of
drain-source at the low extremes, so GFB's headroom was taken for the cause.

Attempts on GFB, each judged by the same run at ss:

1. A res_high_po head on the NMOS gate-bias stack in place of the diode
   (the pair's sources from 0.62 to 0.48 V), and a low-threshold PMOS pair and
   replica with a longer head. Every input device and tail kept at least
   0.17 V over saturation, and GFB's slope moved by 3.2 % over a full-scale
   in-phase swing against 14.9 % before (benches/blocks/gm_fb_headroom.sp).
   The run read -49.9 dBc.
2. The same run with GFB replaced by an ideal transconductor read -51.1 dBc,
   and with GIN replaced by one -47.7 dBc. The third-order product grew from
   -62 dBc of the tone at CH1 to -50 dBc at CH4, so the array's output side
   made it, not either transconductor.
3. The cause: the bench's ADC model reset its 1 pF through a standard gate
   (nfet W=2, pfet W=4). At ss, -20 C and 1.62 V that gate is below threshold
   near VDD/2, and the reset left up to 160 mV of the last sample (7 mV at
   tt). That memory, through a conduction that depends on the held level,
   entered CH4 at every tracking. The reset gate is now the sampling switch's
   low-threshold pair, so the load resets as the specification describes.

With the ADC reset working, today's GFB reads (make im3 runs of 2026-12-22,
schematic with the extracted array) -66.6 dBc at ss (code 12),
-83.8 dBc at tt (code 9) and -59.7 dBc at ff (code 4). Attempt 1 read -56.6
dBc at ss, and its NMOS head alone -59.9 dBc, so neither was kept. GFB is
unchanged, and its NMOS input devices still come to 0.06 V of drain-source at
ss. The DC gain at ss fell by about 0.8 dB with the working reset, since the
ADC now takes its full charge from CH4 every frame.

## Model IM3 from polynomials over a knee

The model's IM3 at tt, code 9 read -67.5 dBc, with its GIN term dominant,
against -80 dBc on transistors. GFB's current has a sharp knee in CH1: its
pairs near triode from about 0.15 V of swing, and its output conductance rises
from 0.35 to about 9 uA/V by 0.45 V. A polynomial of third order in CH1,
fitted over the whole sweep, could not follow it, and refits over other ranges
scattered by 10 dB. In block two-tone runs (benches/blocks/gm_two_tone.sp, tt,
code 9, CH1 and CH4 driven as in the filter) GFB's product read 4.93 nA on
transistors and 1.57 nA from the polynomial. The model now interpolates the
DC sweeps, taken in 20 and 25 mV steps, with a bicubic curve (5.29 nA there),
and reads -72.9 dBc at tt (model on block runs, 2026-12-22). It still does not
follow the whole filter: -77.4 on the model against -66.6 dBc on transistors
at ss, code 12, where GIN's and GFB's terms nearly cancel in
the model.

## Model stopped beyond its sweep

The first interpolated model refused any point outside its DC sweep. The
planted GIN fault at minimum length drives CH4 past the 0.5 V of GFB's sweep,
so the model bench stopped with an error at every corner and the fault was
not caught (CI run of commit 7b0fb93, SIGNOFF FAIL). Beyond the sweep the
current now goes on along the edge's slope, and the CI run of commit 9bb066c
reads the fault's IM3 at -42.1 to -37.8 dBc, which the row catches.

## Model IM3 without GFB's level-shifter swap

At ss the model's GIN and GFB terms of IM3 nearly cancel (-58.2 and -58.4 dBc
alone, in opposite phase, at code 12), so each must be right to a fraction of
a dB. The model read -77.4 dBc there against -66.6 dBc on transistors (make
im3). A block two-tone run (benches/blocks/gm_two_tone.sp at ss, code 12, CH1
and CH4 driven with the swings of that transistor run, 2026-12-23) read GIN's
third-order product at 14.97 nA against 15.35 nA from its sweep, but GFB's at
27.6 nA against 18.6 nA. Read at one instant of each level-shifter half period,
GFB's product followed the sweep from 3.5 ns after each swap (17.4 to 19.7 nA).
The difference is the swap itself. The opening use switch leaves about 0.1 V
on GFB's floating gate, and the next shifter's input plate takes about 2 ns to
follow CH4.

The model bench now runs GFB with its shifters clocked over a coarse grid of
CH4 and CH1 (benches/model/gfb_clocked.sp) and adds the difference from the
sweep. The model then reads GFB's block product at 28.0 nA and the filter's
IM3 at -62.0 dBc at ss, code 12 (model bench, 2026-12-23). A transistor run at
tight tolerances (reltol 1e-4, trtol 1, 0.5 ns steps) read -64.9 dBc there,
against -66.6 dBc with the sign-off tolerances. The clocked run first stopped
at ff with a time step too small at a swap. 10 ohm in series with its sources
and a CH4 staircase that runs back and forth mended that.

Attempt, not kept: GFB's gate-side use switches at the smallest size (0.42 um,
a standard pfet in place of the low-threshold one) and its input-side use
switches four times wider. GFB's block product at ss fell from 27.6 to
20.3 nA on transistors (the block two-tone run above), and the model read
-67.1 dBc at ss, code 8 (against -60.3) and -74.3 dBc at code 12, but the
transistor run of the whole filter at ss, code 12 read -66.1 dBc against
-66.6 dBc. The model would have overstated the circuit by
8 dB, so something else in the whole filter holds IM3 near -66 dBc at ss, and
the change was not kept.
