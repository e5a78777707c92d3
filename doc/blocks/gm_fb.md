# Feedback transconductor

GFB returns current from CH4 to CH1 of the same side and makes the filter's
poles complex. It is a pair of complementary degenerated differential pairs
spanning the two sides. The NMOS pair and the PMOS pair each have a tail on every
source and a trimmed res_high_po between their sources. The drains of the NMOS
and PMOS devices driven from OUTP meet at CH1P, so each side acts as an inverter
and the loop is negative for the differential signal. The pairs' gates are
driven through 1 pF switched-capacitor level shifters refreshed from the reset
node RST. The subcircuit is `gm_fb` in `spice/gm_fb.spice`.

## Ports

| Port | Direction | What it does |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| OUTP, OUTN | in | CH4 of each side, the filter outputs |
| CH1P, CH1N | out | Feedback currents into CH1 |
| RST | in | Reset node at VDD/2, the level shifters' input reference |
| IBN, IBP | in | 4 uA into the NMOS tail replica, 4 uA drawn from the PMOS tail replica |
| IBN2, IBP2 | in | 8 uA into the NMOS gate-bias stack, 8 uA drawn from the PMOS stack |
| TRIM0 to TRIM3 | in | Feedback code, 0 = least feedback |
| LA, LAB, LB, LBB | in | Level-shifter phases |
| CLAMP, CLAMPB | in | Gate clamps for power-down |

## Design

| Item | Size | Reason |
|---|---|---|
| Tails | 5 fingers of W=4 L=2 (NMOS), W=12 L=2 (PMOS), 20 uA each | Low gm/I for noise, more than 4 times the peak feedback current |
| Input devices | W=4 L=0.5 (NMOS), W=12 L=0.5 (PMOS) | 2/gm near 8 kOhm, small against the degeneration |
| PMOS devices | body on source, own well | The gate-bias replica then matches without body effect |
| Degeneration | 2 x 58 kOhm fixed plus 9.35, 18.7, 37.4 and 74.8 kOhm segments | Each cleared bit adds its segment, which is designed to give steps under 8 % (7.5 % at code 15, by hand) |
| Trim switches | NMOS W=2 on the NMOS string, PMOS W=4 on the PMOS string | A few hundred ohms against a 9.35 kOhm step |
| Level shifters | 1 pF | 50 times the pair's gate capacitance |

No output cascodes are used. At ss, with CH1 swinging from 0.39 to 1.23 V, the
stack of tail, input device and cascode does not fit. The reverse isolation from
CH1 to CH4 therefore rests on the input devices' gate-drain capacitance and is
not measured yet.

## Results

`benches/blocks/gm_fb_gm.sp` steps OUTP and OUTN apart by 100 mV at tt with the
bias currents from bench sources and CH1 held at VDD/2, and reads the change of
the current out of CH1P (schematic).

| Code | GFB per side (uA/V) | Relative to code 8 |
|---|---|---|
| 0 | 15.17 | 0.75 |
| 8 | 20.27 | 1.00 |
| 15 | 29.16 | 1.44 |

The plan's nominal is 21 uA/V. Only codes 0, 8 and 15 were run, so monotonicity
and the step size between neighbouring codes are not measured yet. In the same
bench the NMOS pair's sources sit at 0.575 V and the PMOS pair's at
1.383 V (VDD - 0.42 V).
