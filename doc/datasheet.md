# HAYROT datasheet

HAYROT is a SKY130 hard macro for the channel-select filter of a receive
baseband. It is a differential fourth-order passive charge-rotating
switched-capacitor low-pass filter, 1 MHz wide at 64 MS/s with about 11 dB of
gain, and it drives the 1 pF sampling capacitor of an 8 MS/s ADC directly. A
4-bit code on pins trims its feedback after production test, so that the
response keeps its shape over process.

## Block diagram

```
            +--------+    CH1     +--------------------------+    CH4
 INP/INN -->|  GIN   |---------->|  capacitor array          |------> OUTP/OUTN --> ADC (1 pF)
            +--------+     ^ ^   |  4 x CH (4 pF), 5 x CS    |    |
                           | |   |  (0.5 pF), 5 phases       |    |
                           | |   +--------------------------+    |
                           | |          +--------+               |
                           | +----------|  GFB   |<--------------+
                           |            +--------+   TRIM[3:0]
                           |                ^ tails
                           |   CMFB --------+  (CH1 against RST)
 CLK, PD --> clock generator and sequencer (routed netlist) --> P1..P5, LA/LB, CLAMP
         --> bias (constant-gm, switched-capacitor resistor, power-on reset)
             --> currents, VCM, RST
```

The input transconductor GIN converts the input into a current that it
integrates on the first history capacitor CH1 of each side. Five sampling
capacitors per side rotate through CH1 to CH4 and a reset, one step per clock
period, and CH4 is the output. The feedback transconductor GFB returns a current
from CH4 to CH1, which makes the poles complex, and TRIM selects its
degeneration. A common-mode loop holds CH1 at the reset level RST. The
sequencer is logic from the stock OpenROAD flow, and a power-on detector clears
it while the supply ramps.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | Full scale 100 mV peak differential, common mode 0.7 to 1.1 V |
| OUTP, OUTN | analog out | CH4 of each side, 0.4 V peak differential at full scale, loaded by the ADC |
| VCM | analog out | VDD/2 from a high-impedance divider, for the driver's common mode |
| CLK | digital in | 64 MHz, one filter step per period |
| PD | digital in | High for power-down |
| TRIM0 to TRIM3 | digital in | Feedback code, 0 = least feedback, default 8 |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Clock | 64 MHz |
| Input source | 1 kOhm per side, as in every bench |
| Load | the ADC's transmission gate and 1 pF per side, tracking 4 of every 8 clock periods |

The macro is signed off at three corners: tt (1.8 V, 27 C), ss (1.62 V, -20 C,
high resistance and capacitance) and ff (1.98 V, 85 C, low resistance and
capacitance). The noise estimate is taken at ss and 85 C.

## Results

Every figure below comes from the CI run of commit b622e46 on 2026-12-21. The
transistor rows are simulated on the schematic of each block with the drawn
capacitor array extracted and the sequencer's routed netlist; no other block is
drawn. Each corner is trimmed at 27 C and 1.8 V and then judged at its own
temperature and supply with that code, as a part trimmed on the tester would be.
The noise and IM3 rows are estimates from the model.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Gain at 200 kHz, half full scale, default code | 9 to 15 dB | 11.26 | 11.60 | 11.09 | schematic |
| DC gain after trim | 9 to 15 dB | 11.20 | 11.11 | 11.52 | schematic |
| Peaking after trim, DC to 0.8 MHz | 0 to 1 dB | 0.16 | 0.04 | 0.11 | schematic |
| -3 dB bandwidth after trim | 0.85 to 1.2 MHz | 1.016 | 0.970 | 1.033 | schematic |
| Rejection at 10 MHz after trim | at least 50 dB | 62.5 | 60.3 | 63.9 | schematic |
| Start-up after the supply ramp | at most 3 us | 0.58 | 1.11 | 0.45 | schematic |
| Wake-up from power-down | at most 3 us | 1.70 | 1.95 | 1.70 | schematic |
| Residual 4 to 5 us after a step at code 15 | at most 1 % | 0.029 | 0.023 | 0.043 | schematic |
| Active power | at most 0.8 mW at tt | 0.392 | 0.327 | 0.457 | schematic |
| Power-down current (stretch) | at most 1 uA at ff | | | 0.89 | schematic |
| IM3, 2 x 50 mV peak at 200 and 220 kHz | at most -60 dBc | -69.0 | -61.8 | -62.6 | model |
| Input-referred noise, 100 kHz to 1 MHz, ss at 85 C | at most 25 nV/rtHz | | 40.1 | | model |
| Model against transistors at 1 MHz | at most 0.5 dB | 0.36 | 0.71 | 0.39 | model and schematic |

Two rows are not met: the noise estimate, by 15 nV/rtHz, and the model's
agreement with the transistors at ss. The README's Status section and
signoff/pending give the reasons and the attempts.

![Trimmed response at the three corners](response_corners.png)

## Noise and IM3

Both figures are estimates from the model, hayrot/model.py. The model steps the
charge equations period by period with GIN and GFB as polynomials fitted to DC
sweeps of the blocks at the corner, the array's node capacitances from AC runs
of its extraction, and the loads on CH1 and CH4. For the noise it runs the same
equations, linearised, with the transconductors' output current densities from
.noise and the kT/C of every reset, transfer and level-shifter refresh, and
divides by the signal's gain. The kit's res_high_po makes thermal noise in
.noise (within 0.01 % of 4kTR), so GFB's degeneration is counted.

| Source (nV/rtHz, 100 kHz to 1 MHz) | tt, 27 C | ss, -20 C | ss, 85 C | ff, 85 C |
|---|---|---|---|---|
| GFB and its tails | 29.8 | 29.5 | 32.5 | 31.2 |
| GIN, white | 16.5 | 15.2 | 17.9 | 18.7 |
| GIN, flicker | 11.3 | 11.5 | 12.1 | 11.4 |
| Resets and transfers (kT/C) | 6.8 | 6.6 | 7.4 | 7.5 |
| Level-shifter refreshes (kT/C) | 5.8 | 5.0 | 6.0 | 6.7 |
| Total | 37.0 | 36.1 | 40.1 | 39.4 |

The estimate misses the specification's 25 nV/rtHz. Most of it is the thermal
noise of GFB's four tail sources, which carry the current that GFB's linear
range needs, and GIN's white noise, which its transconductance and the kit's
noise model set. In the model, the ADC's own sampling noise belongs to the ADC;
the charge its reset leaves is counted here.

![Noise sources at ss and 85 C](noise_breakdown.png)

IM3 is read from a two-tone run of the model's charge equations, 50 mV peak
differential at 200 and 220 kHz, on the held samples over one 50 us period of
the tones' difference. It meets -60 dBc at every corner, but not the -70 dBc
stretch limit.

## Trim

Each part is trimmed once, at the tester's 27 C and 1.8 V, and keeps its code
over temperature and supply. The tester measures the differential gain from the
input to the ADC's held samples at 100 kHz and 800 kHz with the part at the
default code 8 and writes a CSV file with a header line:

| Column | Unit | Description |
|---|---|---|
| code | | TRIM code of the measurement, 0 to 15; code 8 must be present |
| frequency_hz | Hz | 100000 or 800000 |
| gain_db | dB | Differential gain to the held samples |

    code,frequency_hz,gain_db
    8,100000,12.116
    8,800000,11.156

`make trim MEAS=run.csv` prints `trim_code = N`. The procedure picks the code
whose predicted ratio G(800k)/G(100k) lies closest to -0.82 dB, the ratio of the
nominal filter. It stops with an error and no code for a missing or garbled
file, a missing row, a ratio outside the window that the corners can produce,
or a code outside 0 to 15, and never clamps. The README's Trim section gives the
details, and the response bench applies the same procedure to every simulated
corner.

The codes that the procedure chose at the three process corners, and the
peaking before and after trim, are plotted below.

![Trim codes and peaking](trim_codes.png)

## Power-down and wake-up

PD high gates the clock, switches off the reference, the VCM divider, the
common-mode loop, GIN and GFB, and holds every phase on, so every capacitor of
both sides joins RST, which a keeper holds at VDD/2. Wake-up therefore starts
from zero differential and from the right common mode however long power-down
lasted.

After PD falls, the reference starts, the level shifters refresh from stiff
references, the common-mode loop settles and the filter settles at its trimmed
code. In the response bench the held output is within 1 % of its final value
1.70 to 1.95 us after PD falls, against 3 us.

![Wake-up from power-down](wakeup.png)

The very first power-up starts with the level shifters empty and takes longer
(2.45 us to within 1 % at tt in the wake-up block bench, benches/review,
schematic), which is outside the wakeup row since that row starts from
power-down.

## Low-threshold switches

The specification names nfet_01v8 and pfet_01v8 for the array's transmission
gates. At ss, -20 C and 1.62 V that pair is below threshold near mid-supply (a
gate of 5 um and 8 um reads 97.7 kOhm at 0.89 V), and the array needs at most
3.6 kOhm. Every switch whose node passes between 0.7 and 1.1 V is therefore a
gate of nfet_01v8_lvt and pfet_01v8_lvt: the 50 gates of the array (5 um at
0.15 um and 10 um at 0.35 um, at most 2.10 kOhm from 0.35 to 1.25 V at that
corner), the level-shifter switches of GIN and GFB, and the ADC model's sampling
switch. Logic, switches near a rail and power-down switches stay standard or
high-threshold.

## Layout

The capacitor array with its 50 gates is drawn by layout/caparray.py in a
common-centroid placement of 0.5 pF cap_mim_m3_1 units with a ring of dummies,
the P and N sides mirrored. Magic checks it (no DRC errors) and extracts its
capacitance, netgen matches it against spice/caparray.spice, and every
whole-filter bench simulates that extraction. No other block is drawn yet.
The sequencer's standard cells are placed and routed by the stock OpenROAD
flow on sky130hd (60 um by 60 um, eight flip-flops), with 1.06 ns of setup and
0.19 ns of hold slack at the slow and fast corners with a 5 % derate, and no
routing, DRC or antenna violation.

![Capacitor array](caparray_layout.png)
