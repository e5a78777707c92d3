# Input transconductor

GIN is a long-channel inverter on each side. It integrates the input current
onto CH1 and the sampling capacitor that sits on CH1. Each gate is AC-coupled
through a pair of 4 pF level-shifter capacitors that swap every clock period:
one drives the gate while the other is refreshed, its gate plate to the bias
reference and its input plate to the midpoint of INP and INN. Input common mode
is therefore differenced away at every refresh. In power-down each shifter
capacitor is held empty by a switch across its own plates, and after the
release a timed bypass and stiffer references restore them within 0.4 us. The
subcircuit is `gm_in` in `spice/gm_in.spice`.

## Ports

| Port | Direction | What it does |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | in | Filter inputs. Side P is driven from INN, so OUTP follows INP |
| OUTP, OUTN | out | Currents into CH1P and CH1N |
| IBN | in | 2 uA from the bias block into the NMOS replica stack |
| IBP | in | 2 uA drawn by the bias block from the PMOS replica diode |
| LA, LAB, LB, LBB | in | Level-shifter phases and complements. Capacitor A refreshes in LA, B in LB |
| CLAMP, CLAMPB | in | High from power-down until the fourth clock after the release. Clamps the NMOS gates to VSS and the PMOS gates to VDD, shorts every shifter capacitor, holds every shifter switch open and resets the bypass timer |

## Design

| Item | Size | Reason |
|---|---|---|
| Inverter NMOS | 5 fingers of W=2 L=2 | Each finger equals the replica. Four times the area of the first W=1 L=1 fingers at the same W/L, for flicker noise and IM3 (below) |
| Inverter PMOS | 5 fingers of pfet_01v8_lvt W=8 L=2 | Same current density as its replica, and four times the first area. Low threshold, so that VBP sits near 0.9 V at ss, -20 C and its follower leaves the bias sink in saturation |
| Current | 10 uA a side | About 256 uA/V at tt in the model bench's DC sweep (differential current per differential volt at the source, through the 1 kOhm source and the midpoint) |
| Level-shifter capacitors | 4 pF | Gate attenuation near 1 % and small refresh kT/C |
| Midpoint resistors | 2 x 20 kOhm | It costs 0.4 dB from a 1 kOhm source |
| Midpoint bypass | nfet_01v8_lvt W=8 L=0.15 and pfet_01v8_lvt W=16 L=0.35 across each resistor | Through 10 kOhm a refresh restores only about 8% of a capacitor's error. While the bypass is on, the shifters see the midpoint through about 1.5 kOhm over 0.7 to 1.1 V at ss |
| Bypass timer | 0.5 pF held at VDD under CLAMP, shared each LA period with an emptied 40 fF step capacitor through a low-threshold gate, and a minimum inverter | The timer falls by a fixed ratio per period, so the bypass ends about nine LA periods after CLAMP falls at every corner (about 0.31 us after the release at ss and 0.35 us at tt and ff in the wake-up runs). A pfet alone stopped passing near 0.85 V at ss and held the bypass on |
| References | replica diode, level device and follower on each of VBN and VBP, with a diode load | A diode alone moves its node fast in one direction only |
| Followers | nfet_01v8_lvt 6 x W=16 L=0.5 and pfet_01v8_lvt 6 x W=32 L=0.5, each six times its level device | 12 uA each from loads of six replica fingers, so VBN and VBP equal their replicas while the follower's gm carries the shifters' charge. At 8 uA the gates settled 0.06 us later at ss |
| Follower cuts | pfet_01v8_hvt W=4 in the NMOS follower's drain on CLAMP, nfet_01v8 W=2 in the PMOS follower's drain on CLAMPB | The wide low-threshold followers leaked about 1 uA at ff and 85 C in power-down. About 10 mV at 12 uA while running |
| Level devices | nfet_01v8_lvt W=16 L=0.5, pfet_01v8_lvt W=32 L=0.5 at 2 uA | Large area, since the offset between replica and reference moves GIN's NMOS and PMOS currents apart |
| Reservoirs | 2 pF MIM on each of VBN and VBP | A quarter of the two shifter capacitors that refresh from each reference at a time |
| Shifter switches, input plate | nfet_01v8_lvt W=8 L=0.15 and pfet_01v8_lvt W=16 L=0.35, for use and refresh | The plate passes 0.7 to 1.1 V, where only the low-threshold pair conducts at ss. Four times the first widths halves the switches' series noise |
| Shifter switches, NMOS gate plate | nfet_01v8_lvt W=8 L=0.15 alone | VBN stays below 0.8 V, where an nfet alone gives about 0.7 kOhm at ss and a pfet adds almost nothing |
| Shifter switches, PMOS gate plate | refresh: nfet_01v8_lvt W=4 L=0.15 and pfet_01v8_lvt W=16 L=0.35; use: nfet_01v8_lvt W=4 L=0.15 and pfet_01v8_hvt W=32 L=0.15 | VBP sits at 0.86 V at ss, -20 C, where the nfet carries it, and near 1.2 to 1.5 V elsewhere, where the pfet does. In power-down the gate is clamped to VDD, and a low-threshold use pfet held the floating pair at VDD, where the input plate's pfets leaked 0.4 uA a shifter at ff and 85 C. The hvt use pfet has about the channel area of the low-threshold one, so it leaves about the same charge; at W=16 the midpoint moved by 10 mV |
| Power-down short | nfet_01v8_lvt W=1 L=0.15 and pfet_01v8_lvt W=1 L=0.35 across each capacitor, on CLAMP | Holds the capacitor empty and leaves the pair floating, so no off switch keeps a driven node across it. Low-threshold, since the plates may float near mid-supply |
| Phase drivers | NAND or NOR with CLAMP, then an inverter of W=12/4 (LA, LB) or W=20/10 (LAB, LBB) | LB rises as soon as PD falls, while the capacitors are still shorted, so every switch is held open until CLAMP falls. The drivers also carry the wider switches' gates, which the clock generator's lines would not switch in 0.3 ns. Every pfet that is off in power-down with the full supply across it is hvt, as in the bypass logic |

In power-down CLAMP shorts every shifter capacitor and opens every shifter
switch, so each capacitor is empty whatever the power-down lasted. When CLAMP
falls, LB is high: capacitors B refresh while capacitors A, still empty, drive
the gates for one period. The bypass comes on with the release of CLAMP and
ends when the timer expires. From then on the midpoint resistors alone set the
refresh level, and the inputs see 2 x 20 kOhm again. While the bypass is on,
the inputs are shorted through the source resistance and the switches, so GIN
sees only part of the differential input, and the filter settles to the whole
of it from the end of the bypass.

## Results

The whole-filter figures are in the README. The inverter's transconductance and
balance come from a DC sweep with ideal gate drive at tt (schematic): 316 uA/V
and 0.3 uA of imbalance for six fingers at 12 uA, which set the five-finger
choice. `benches/blocks/balance.sp` reads GIN's NMOS and PMOS currents with CH1 held at VDD/2: 8.23 and 8.34 uA at ss (first sizes of the references, before the matching sizes), and within about 2 uA of each other at the crossed corners (doc/design_review.rst).

The model bench (hayrot/model_bench.py) sweeps GIN with its gates forced to
the running operating point. With the first fingers of W=1 L=1, GIN's flicker
noise was the second largest source of the noise estimate (25.8 nV/rtHz of
48.8 at ss and 85 C) and its cubic term set IM3 at ss (-59.6 dBc against
-60). Fingers of W=2 L=2 at the same current bring these to 12.1 nV/rtHz and
-61.8 dBc, and the output conductance at CH1 falls from 3.3 to 2.0 uA/V at tt, which
lifts the DC gain by about 0.4 dB (block runs of 2026-12-21, schematic with the
extracted array). Raising GIN's current instead, at two and four times with
longer fingers, raised the gain and made IM3 worse (-54.7 and -42.2 dBc at
tt). doc/failures.md records the attempts.

The spread of GIN's currents under mismatch and its share of the NMOS-PMOS
imbalance are in the Matching section of the common-mode loop notes. GIN's
replicas are still single fingers at 2 uA, and with the followers they are
the largest part of what is left.

### Wake-up

`benches/blocks/gm_in_wakeup.sp` runs the bias block and GIN with bench phases
in the sequencer's order (LB from the release, LA from the third clock, CLAMP
falling on the fourth). The input is half full scale, 25 mV a side through
1 kOhm from VDD/2, and each output has 4.5 pF to ground and 31 kOhm to VDD/2.
GIN runs for 1.85 us, stays in power-down for 1 us and is released. The
settling time is the end of the last five-period window of a gate's mean that
is more than 1% from the mean of the last ten periods, 2.2 us after the
release. The restore fraction is the mean over the first eight refreshes of a
capacitor A from empty, its error being its voltage at the end of a refresh
less that at the end of the run. GIN's power is read on its own supply and
includes its phase drivers. All runs are schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst gate within 1%, from the release | 0.398 us | 0.430 us | 0.414 us |
| Restore per refresh, NMOS shifters | 39.9% | 27.8% | 38.8% |
| Restore per refresh, PMOS shifters | 41.7% | 32.7% | 43.3% |
| Largest excursion above VDD, power-down entry on | 21.1 mV | 21.5 mV | 25.3 mV |
| Largest excursion below VSS | 10.1 mV | 17.7 mV | 26.9 mV |
| GIN's power with its phase drivers | 191 uW | 139 uW | 251 uW |

The table is from the runs of 2026-12-22 with the final switches (`signoff sim
benches/blocks/blocks.toml gm_in_wakeup --corner tt,ss,ff --samples 0 -j 1`).
The excursions are on the phase drivers' outputs and the bypass line. The
largest voltage left on a shifter capacitor at the end of the power-down was
0.05 mV (ff). The shifters miss a restore of 44% per refresh, most of all at
ss, where the bias block's own current is still settling after 0.25 us and VBN
follows it, and where the PMOS side's use pfet, an hvt device, barely
conducts; the gates still reach 1% inside 0.5 us at every corner. The previous design took
0.82 to 0.91 us at tt and 0.74 to 1.01 us at ss on the same bench, with
capacitors that floated through the power-down.

### Noise

`benches/blocks/gm_in_noise.sp` holds LA high and CLAMP low, so capacitor B
drives each gate through its closed use switches while capacitor A refreshes.
Each gate is tied to its reference at DC through a 1 MH inductor, the bias
currents are ideal and the 1 kOhm source resistors noiseless. The output is
the differential output current. Every density is averaged in power over
100 kHz to 1 MHz and referred to the input by dividing by GIN's gm, the
output current per volt at the differential source. The thermal and flicker
parts of the inverter are separated on the model's own noise generators:
the flicker part is the sum of the inverter devices' `1overf` sources, and the
thermal part is the rest of their noise (channel `id` and the terminal and
body resistances).

| Figure | tt | ss, 85 C |
|---|---|---|
| GIN's gm | 248.6 uA/V | 223.5 uA/V |
| Shifter switches | 2.97 nV/rtHz | 4.65 nV/rtHz |
| Inverter, thermal | 15.30 nV/rtHz | 17.80 nV/rtHz |
| Inverter, flicker | 14.11 nV/rtHz | 14.23 nV/rtHz |
| Everything else in GIN | 1.29 nV/rtHz | 1.43 nV/rtHz |
| Total | 21.07 nV/rtHz | 23.31 nV/rtHz |

The same bench on the previous netlist gave 9.51 nV/rtHz from the switches at
ss and 85 C, 17.67 thermal, 14.13 flicker and a gm of 225.1 uA/V. The wider
switches' capacitance on the gates lowers gm by 0.7% there. The current moved
from 2 uA to 12 uA in each follower, 20 uA more for GIN in all.

The table above was made before the PMOS-side use switch became an hvt pfet
and the followers got their cuts. With those, the same bench reads the
switches at 5.14 nV/rtHz at ss and 85 C and 3.02 nV/rtHz at tt, GIN's gm at
223.0 and 248.1 uA/V, and GIN's total at 23.44 and 21.11 nV/rtHz (runs of
2026-12-22, schematic). An hvt use pfet of W=16 L=0.35 read 13.9 nV/rtHz from
the switches at ss and 85 C, and one of W=16 L=0.15 moved the midpoint by
10 mV at ff.

### Power-down current

With the shorts, the wider switches and the six-times followers, GIN drew
2.63 uA of the macro's 3.09 uA in power-down at ff and 85 C (power-down bench
with a supply source per block, scratch copy). The followers' cuts, hvt pfets
wherever a pfet is off in power-down with the supply across it, and the hvt
use pfet on the PMOS gate side bring GIN to 0.12 uA in a DC operating point of
GIN alone in power-down at that corner, and the macro to 0.55 uA in the
power-down bench.
