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

RESULTS

## Noise and IM3

NOISE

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

TRIMPLOT

## Power-down and wake-up

PD high gates the clock, switches off the reference, the VCM divider, the
common-mode loop, GIN and GFB, and holds every phase on, so every capacitor of
both sides joins RST, which a keeper holds at VDD/2. Wake-up therefore starts
from zero differential and from the right common mode however long power-down
lasted.

WAKEUP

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

![Capacitor array](caparray_layout.png)
