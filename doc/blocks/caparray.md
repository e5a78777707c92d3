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

The picture shows the GDS that the sign-off run below checked, with the size of its boundary in micrometres.

The 0.5 pF units sit on a grid of 13 by 11 at a pitch of 18.66 um. The outer ring, the two columns beside the history block and the centre column are dummies whose top plates are tied to the bottom-plate sheet, so LVS drops them as shorted. The 64 history units fill an 8 by 8 block in four quadrants, split by the centre column. The P side holds the top-left and bottom-right quadrants, the N side the other two, and each quadrant row is one history capacitor, so CH1 to CH4 of both sides have their centroid exactly at the centre of the array (the script prints every centroid).

The ten sampling units fill the row below the block, with the two sides interleaved, and each one sits straight above its five gates:

| Column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Unit | CS1P | CS1N | CS2N | CS2P | CS3N | dummy | CS3P | CS4P | CS4N | CS5P | CS5N |

Each CS sits next to its twin of the other side, CS3 across the centre dummy, and the five columns of each side average to the centre column, so the five sampling units of either side have their centroid at the centre of the row (the script prints these as SP and SN). A linear gradient across the array therefore changes both sides' sampling capacitance alike. Five and five units in a row of ten cannot share a centroid, since each side's columns would have to add up to 22.5, which is why the grid has an odd width with a dummy in the middle. A gradient that curves across the row is not cancelled: no pattern of five and five in this row cancels it together with the linear one, and this pattern leaves the least (the squared distances from the centre add up to 50 pitches squared on P and 60 on N). The sampling row still lies below the history block, so a vertical gradient shifts every CS against the CH by the same amount, on both sides alike.

Every switch bank is drawn the same way round, and each sampling node comes down the gap on the left of its unit, so the ten sampling nodes have the same wiring; a P bank and an N bank differ only in which buses their history terminals reach. The history straps and trunks of the N side are the mirror image of those of the P side.

Each top plate is contacted by a 2 um met4 stripe, because Magic counts met4 over a capm as coupling to the bottom plate although the capm shields it. A full pad added 20 fF per unit to the extraction. Stripes join met4 straps in the channel above each row, the straps run out to met3 trunks on both sides of the array, and the trunks come down to met4 buses across the switch banks. Only the two sides of one stage or neighbouring stages of one side run next to each other, because at 10 MHz CH1 carries about 54 dB more signal than CH4. The bottom plates share one met3 sheet, which is tied to VSS at the centre. The gates use met2 rails for P1 to P5, P1B to P5B, VDD and VSS. Every port is labelled on its own metal in the top cell.

| Figure, `signoff run signoff/caparray.toml`, extracted | Value |
|---|---|
| Size, prBoundary (um) | 267.2 x 249.1 |
| Area (um2) | 66,544 |
| Units | 74 active, 69 dummies |
| DRC, kit's KLayout deck and Magic's full rules | no violation |
| LVS, Magic and netgen | 174 devices and 21 ports match |
| Wiring capacitance, whole array (fF) | 2045 |
| Wiring on each history node (fF) | 190 to 206, of which 108 to 126 to VSS |
| Coupling CH1 to CH4, either side (fF) | 0.3 to 0.5 |
| Wiring on each sampling node (fF) | 29.2 |
| Wiring on RST (fF) | 84 |
| Rotation row, tt, ss, ff (dB) | -5.34, -5.62, -5.25 |
| Planted fault: one CH1 unit wired to CH2 | caught by LVS |

The table comes from `signoff run signoff/caparray.toml` on 2026-12-21 (SIGNOFF PASS), and its wiring figures from that run's extraction of the layout (`build/signoff/caparray/netlists/caparray.spice`, Magic, capacitance only).

## Parasitics per side

The table below reads the extracted layout node by node, from the same run of `signoff run signoff/caparray.toml` on 2026-12-21 and the same file, `build/signoff/caparray/netlists/caparray.spice`. Wiring is the sum of every extracted capacitor on the node; the MIM units (4 pF on each CH, 0.5 pF on each CS) and the transistors' own capacitances are not in it, since the device models carry them. Clock coupling is the part of the wiring that goes to the phase lines P1 to P5 and P1B to P5B.

| Node | Wiring, P (fF) | Wiring, N (fF) | Clock coupling, P (fF) | Clock coupling, N (fF) |
|---|---|---|---|---|
| CH1 | 200.62 | 201.04 | 3.375 | 3.372 |
| CH2 | 200.82 | 202.19 | 3.417 | 3.410 |
| CH3 | 204.22 | 206.44 | 3.421 | 3.410 |
| CH4 | 190.41 | 192.41 | 4.722 | 3.410 |
| CS1 | 29.25 | 29.24 | 2.776 | 2.776 |
| CS2 | 29.25 | 29.24 | 2.776 | 2.776 |
| CS3 | 29.25 | 29.24 | 2.776 | 2.776 |
| CS4 | 29.25 | 29.24 | 2.776 | 2.776 |
| CS5 | 29.25 | 29.24 | 2.776 | 2.776 |
| Sum over the side | 942.3 | 948.3 | 28.82 | 27.48 |

The sampling nodes of the two sides agree within 0.02 fF, and the history nodes within 2.3 fF, the N side being the higher. The clock coupling differs by more than 0.02 fF only on CH4: CH4P couples 1.31 fF more than CH4N, mostly to the PkB lines (P5B 1.13 fF against 0.70 fF), because its bus is the lowest of the stack over the switch banks, next to the PkB rails. The sum over a side counts a coupling between two nodes of the same side twice.

## Loads on other blocks

| Load | tt | ss | ff |
|---|---|---|---|
| One Pk line, 10 nfet gates, schematic (fF) | 43.2 | 40.3 | 46.2 |
| The same, extracted (fF) | 86.0 | 83.1 | 89.3 |
| One PkB line, 10 pfet gates, schematic (fF) | 92.1 | 70.7 | 119.0 |
| The same, extracted (fF) | 147.0 | 125.9 | 173.6 |

Each CH node carries its 4 pF of MIM, five gates and about 200 fF of wiring, and RST carries two sampling capacitors at a time, ten in turn, and 84 fF of wiring. The line loads come from the caparray bench, as the charge of the P1 and P1B rising edges over VDD, in the schematic runs and the sign-off run above. They are measured while the complement moves the other way, as the clock generator drives them. Note that the clock generator was sized for 64 fF on each Pk line and 70 fF on each PkB line, which the low-threshold gates and the drawn wiring now exceed.

## Simulation cost

The caparray bench takes 17 to 40 s of analysis time for 2 us on the extracted array at each corner: 16.8 s, 17.3 s and 19.2 s at tt, ss and ff in one sign-off run on 2026-12-21, and 37.4 s, 36.9 s and 39.8 s in a second one that day with more runs sharing the machine. The first whole run of `signoff/caparray.toml` (DRC, LVS, extraction, three corners and the planted fault) took 26 s of wall time and 69 CPU s. Both runs gave the same figures.

## Open items

- The clock generator's Pk and PkB drivers are sized for lighter lines than the array now presents (table above).
- The sampling units share the history capacitors' centroid across the array but not up it, since they sit in the row below the block.
- CH4P couples 1.31 fF more to the phase lines than CH4N (Parasitics per side).
- No mismatch runs of the drawn array have been made.
- The charge injection of the switches was not measured separately.
