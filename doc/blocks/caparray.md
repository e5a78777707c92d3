# Capacitor array

The array holds, for each side, four history capacitors of 4 pF (CH1 to CH4) and five sampling capacitors of 0.5 pF (CS1 to CS5), all built from separate 0.5 pF cap_mim_m3_1 units with the top plate on the signal and the bottom plate on VSS. Each sampling capacitor has five transmission gates, to CH1, CH2, CH3, CH4 and RST, so the array holds 50 gates in all. You find the schematic in `spice/caparray.spice` as subcircuit `caparray` and the layout generator in `layout/caparray.py`.

In phase k, sampling capacitor j sits on node n (0 to 3 for CH1 to CH4, 4 for RST) when k = ((n + j - 1) mod 5) + 1. In P1, CS1 is on CH1, CS5 on CH2, CS4 on CH3, CS3 on CH4 and CS2 on RST, and every sampling capacitor moves one node on per clock period.

The schematic carries no wire loads of its own. The extracted layout replaces them, and the whole-filter configuration simulates that extraction once it names the layout.

## Ports

`.subckt caparray VDD VSS CH1P CH2P CH3P CH4P CH1N CH2N CH3N CH4N RST P1 P2 P3 P4 P5 P1B P2B P3B P4B P5B`

| Port | Use |
|---|---|
| VDD | pfet bodies |
| VSS | bottom plates and nfet bodies |
| CH1P to CH4P | history nodes of the P side. GIN and GFB drive CH1P, and CH4P is OUTP with the ADC on it |
| CH1N to CH4N | the same for the N side |
| RST | reset node shared by both sides. Drive it from a low-impedance VDD/2 buffer |
| P1 to P5 | non-overlapping phases, high for almost one period each, on the nfet gates |
| P1B to P5B | complements of P1 to P5, on the pfet gates |

## Switches

Each gate is a sky130_fd_pr__nfet_01v8_lvt of 5 um at L = 0.15 um and a sky130_fd_pr__pfet_01v8_lvt of 10 um at L = 0.35 um, the shortest length the kit allows for that pfet. The specification names nfet_01v8 and pfet_01v8. That pair is below threshold near mid-supply at ss, -20 C and 1.62 V, where a gate of 5 um and 8 um read 97.7 kOhm at 0.89 V against the 3.6 kOhm rule. The low-threshold pair meets the rule at almost the same size, which is why every switch whose node passes mid-supply uses it (HAYROT architecture, section Switches).

The table comes from `benches/blocks/caparray_tg_sweep.sp` on the schematic. It gives R_on of one gate with 1 mV across it and its gates at full swing. The bench runs at ss as written. For tt and ff, change its `.lib` section, `.temp` and `vdd` to tt, 27, 1.8 and ff, 85, 1.98. These are plain model sections, without the resistor and MIM shifts of the sign-off corners.

| Signal level (V) | R_on ss (kOhm) | R_on tt (kOhm) | R_on ff (kOhm) |
|---|---|---|---|
| 0.35 | 0.21 | 0.18 | 0.17 |
| 0.40 | 0.23 | 0.19 | 0.17 |
| 0.45 | 0.25 | 0.20 | 0.18 |
| 0.50 | 0.29 | 0.21 | 0.18 |
| 0.55 | 0.33 | 0.23 | 0.19 |
| 0.60 | 0.40 | 0.24 | 0.19 |
| 0.65 | 0.50 | 0.26 | 0.20 |
| 0.70 | 0.67 | 0.28 | 0.21 |
| 0.75 | 0.98 | 0.31 | 0.21 |
| 0.80 | 1.52 | 0.34 | 0.22 |
| 0.85 | 2.04 | 0.38 | 0.24 |
| 0.90 | 2.01 | 0.44 | 0.25 |
| 0.95 | 1.67 | 0.52 | 0.27 |
| 1.00 | 1.36 | 0.62 | 0.28 |
| 1.05 | 1.14 | 0.72 | 0.31 |
| 1.10 | 0.99 | 0.76 | 0.34 |
| 1.15 | 0.87 | 0.75 | 0.38 |
| 1.20 | 0.78 | 0.71 | 0.42 |
| 1.25 | 0.71 | 0.66 | 0.47 |

| Figure, same bench at 10 mV steps, schematic | ss | tt | ff |
|---|---|---|---|
| Largest R_on from 0.35 to 1.25 V (kOhm) | 2.10 at 0.87 V | 0.76 at 1.11 V | 0.47 at 1.25 V |
| Band above 3.6 kOhm | none | none | none |
| Five gates off at the sampling node (fF) | 39.4 | 36.7 | 33.7 |
| One gate on, far end open (fF) | 33.0 | 48.7 | 49.9 |
| Sampling node, 0.8 of five off plus one on (fF) | 64.5 | 78.1 | 76.9 |

The last row reads a little high, because the open far end of the on gate adds its far junction.

## Rotation

`benches/caparray.sp` runs the array alone for 2 us. Every phase line is driven through 1 kOhm with 0.2 ns edges, about what the clock generator's line drivers give into their loads, and all lines stay on for the first 100 ns so that the array starts from RST, as it does after power-down. RST is held at VDD/2 through 1 kOhm, and a differential tone of 1 uA peak at 1 MHz flows into CH1P and CH1N. The bench fits the tone on CH1 and CH4 over the whole period from 1 to 2 us.

The row `rotation` of `signoff/caparray.toml` judges CH4 relative to CH1 at every corner. The ideal charge equations give three stages of (1 - a) z^-1 / (1 - a z^-1) with a = CH / (CH + CS). With the drawn 4 pF and 0.5 pF and no parasitics that is -6.86 dB, and parasitics on the sampling node only raise it, so the row's lower limit is -6.9 dB. Its upper limit of -5.0 dB is an effective CS/CH of 0.154, 23% above the drawn ratio, which would move the plan's 0.98 MHz corner to the 1.2 MHz limit of the bandwidth row.

| Figure, benches/caparray.sp | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| CH1 differential amplitude (mV) | 42.5 | 39.6 | 38.7 | 36.3 | 48.0 | 44.4 |
| CH4 differential amplitude (mV) | 22.3 | 21.4 | 19.6 | 19.0 | 25.4 | 24.3 |
| CH4 relative to CH1 (dB), row limit -6.9 to -5.0 | -5.62 | -5.34 | -5.90 | -5.62 | -5.53 | -5.25 |
| CH4 phase lag behind CH1 (degrees) | 118.9 | 115.9 | 120.8 | 117.9 | 118.3 | 115.2 |
| Effective CS/CH from the charge equations | 0.143 | 0.148 | 0.138 | 0.143 | 0.144 | 0.149 |

The schematic columns are `signoff sim signoff/caparray.toml caparray --schematic`, and the extracted columns are the sign-off run below. The extraction raises the effective ratio by about 3.5% at every corner (0.28 dB on the figure), mostly through the 29 fF of wiring on each sampling node. `benches/blocks/caparray_settle.sp` is the older form of this bench, with ideal phase edges and initial conditions on the schematic's internal nodes. It cannot run on the extracted netlist.

## Layout

`layout/caparray.py` draws the array from layers with klayout.db and writes `build/layout/caparray.gds`. Run it with a Python that has the klayout module:

    $PYTHON_EXE layout/caparray.py
    signoff extract signoff/caparray.toml caparray
    signoff run signoff/caparray.toml

The extract command matches the layout in a few seconds and writes `build/extracted/caparray.spice`. `layout/caparray_png.py` draws `doc/caparray.png` from the GDS.

![Capacitor array layout](../caparray.png)

The 0.5 pF units sit on a grid of 12 by 11 at a pitch of 18.66 um. The outer ring, and the two columns beside the history block, are dummies whose top plates are tied to the bottom-plate sheet, so LVS drops them as shorted. The 64 history units fill an 8 by 8 block in four quadrants. The P side holds the top-left and bottom-right quadrants, the N side the other two, and each quadrant row is one history capacitor, so CH1 to CH4 of both sides have their centroid exactly at the centre of the array (the script prints every centroid). The ten sampling units fill the row below the block, P on the left and N mirrored on the right, and each one sits straight above its five gates. A single unit cannot share the centroid, so a vertical gradient shifts every CS against the CH by the same amount. The N half is the mirror image of the P half, routing included.

Each top plate is contacted by a 2 um met4 stripe, because Magic counts met4 over a capm as coupling to the bottom plate although the capm shields it. A full pad added 20 fF per unit to the extraction. Stripes join met4 straps in the channel above each row, the straps run out to met3 trunks on both sides of the array, and the trunks come down to met4 buses across the switch banks. Only the two sides of one stage or neighbouring stages of one side run next to each other, because at 10 MHz CH1 carries about 54 dB more signal than CH4. The bottom plates share one met3 sheet, which is tied to VSS at the centre. The gates use met2 rails for P1 to P5, P1B to P5B, VDD and VSS. Every port is labelled on its own metal in the top cell.

| Figure, `signoff run signoff/caparray.toml`, extracted | Value |
|---|---|
| Size, prBoundary (um) | 248.5 x 249.1 |
| Area (um2) | 61,896 |
| Units | 74 active, 58 dummies |
| DRC, kit's KLayout deck and Magic's full rules | no violation |
| LVS, Magic and netgen | 174 devices and 21 ports match |
| Wiring capacitance, whole array (fF) | 2012 |
| Wiring on each history node (fF) | 188 to 203, of which 108 to 125 to VSS |
| Coupling CH1 to CH4, either side (fF) | 0.3 to 0.5 |
| Wiring on each sampling node (fF) | 28.9 |
| Wiring on RST (fF) | 81 |
| Rotation row, tt, ss, ff (dB) | -5.34, -5.62, -5.25 |
| Planted fault: one CH1 unit wired to CH2 | caught by LVS |

The wiring figures come from the same run's extraction (`build/signoff/caparray/netlists/caparray.spice`).

## Loads on other blocks

| Load | tt | ss | ff |
|---|---|---|---|
| One Pk line, 10 nfet gates, schematic (fF) | 43.2 | 40.3 | 46.2 |
| The same, extracted (fF) | 83.1 | 80.2 | 86.4 |
| One PkB line, 10 pfet gates, schematic (fF) | 92.1 | 70.7 | 119.0 |
| The same, extracted (fF) | 143.4 | 122.3 | 170.0 |

Each CH node carries its 4 pF of MIM, five gates and about 200 fF of wiring, and RST carries two sampling capacitors at a time, ten in turn, and 81 fF of wiring. The line loads come from the caparray bench, as the charge of the P1 and P1B rising edges over VDD, in the schematic runs and the sign-off run above. They are measured while the complement moves the other way, as the clock generator drives them. Note that the clock generator was sized for 64 fF on each Pk line and 70 fF on each PkB line, which the low-threshold gates and the drawn wiring now exceed.

## Simulation cost

In the sign-off run the caparray bench took 39.5 s, 38.4 s and 34.1 s of transient time for 2 us on the extracted array at tt, ss and ff, with other runs sharing the machine. That whole run of `signoff/caparray.toml` (DRC, LVS, extraction, three corners and the planted fault, two cores) took about two minutes.

## Open items

- The clock generator's Pk and PkB drivers are sized for lighter lines than the array now presents (table above).
- The sampling units do not share the history capacitors' centroid.
- No mismatch runs of the drawn array have been made.
- The charge injection of the switches was not measured separately.
