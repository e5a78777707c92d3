# Input transconductor

GIN is a long-channel inverter on each side. It integrates the input current
onto CH1 and the sampling capacitor that sits on CH1. Each gate is AC-coupled
through a pair of 4 pF level-shifter capacitors that swap every clock period:
one drives the gate while the other is refreshed, its gate plate to the bias
reference and its input plate to the midpoint of INP and INN. Input common mode
is therefore differenced away at every refresh. The subcircuit is `gm_in` in
`spice/gm_in.spice`.

## Ports

| Port | Direction | What it does |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | in | Filter inputs. Side P is driven from INN, so OUTP follows INP |
| OUTP, OUTN | out | Currents into CH1P and CH1N |
| IBN | in | 2 uA from the bias block into the NMOS replica stack |
| IBP | in | 2 uA drawn by the bias block from the PMOS replica diode |
| LA, LAB, LB, LBB | in | Level-shifter phases and complements. Capacitor A refreshes in LA, B in LB |
| CLAMP, CLAMPB | in | Gate clamps, NMOS gates to VSS and PMOS gates to VDD |

## Design

| Item | Size | Reason |
|---|---|---|
| Inverter NMOS | 5 fingers of W=2 L=2 | Each finger equals the replica. Four times the area of the first W=1 L=1 fingers at the same W/L, for flicker noise and IM3 (below) |
| Inverter PMOS | 5 fingers of pfet_01v8_lvt W=8 L=2 | Same current density as its replica, and four times the first area. Low threshold, so that VBP sits near 0.9 V at ss, -20 C and its follower leaves the bias sink in saturation |
| Current | 10 uA a side | About 256 uA/V at tt in the model bench's DC sweep (differential current per differential volt at the source, through the 1 kOhm source and the midpoint) |
| Level-shifter capacitors | 4 pF | Gate attenuation near 1 % and small refresh kT/C |
| Midpoint resistors | 2 x 20 kOhm | Recharges the level shifters within about 1 us of power-up. It costs 0.4 dB from a 1 kOhm source |
| References | replica diode, level device and follower on each of VBN and VBP, with a diode load | A diode alone moves its node fast in one direction only, and about 11 pC must flow after power-up. With a follower and a diode load each reference moves fast both ways |
| Level-shifter switches | nfet_01v8_lvt W=2 L=0.15 and pfet_01v8_lvt W=4 L=0.35 on both plates | The plates sit near mid-supply, where only the low-threshold pair conducts at ss. At 0.5 um and 1 um a refresh restored only a few percent of a capacitor's error |
| Followers | nfet_01v8_lvt W=16 L=0.5, pfet_01v8_lvt W=32 L=0.5 | Twice their former area, which halves the offset between VBNR and VBN (and VBP), and the lower VGS keeps the bias outputs' headroom at ss |

In power-down every level-shifter switch is open (LA and LB are both low), so the
capacitors keep their charge and only the gates are clamped. The first refreshed
capacitor goes into use when CLAMP falls.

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
