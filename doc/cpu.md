# Simulation cost

CI must finish within 3 CPU hours in its own total, on a machine that may have
only 2 cores, and no single simulation may take more than 15 CPU minutes. This
note records where the cost of a CI run was cut and what each cut did to the
figures. .ci/run prints its own total at the end (`ci_cpu_minutes`), from the
shell's account of itself and every child, and the README tables the CPU of
each simulation of that run.

## What was cut

| Change | Saving per CI run |
|---|---|
| The model's agreement is read on the response bench's judged run, so the model bench runs no whole filter, at its three corners and again under the GIN fault | six whole-filter runs of 5.5 us |
| The flow bench judges the flow that make rtl ran in build/flow, so the flow runs once | one run of the flow, about 2 to 4 CPU minutes |
| chgtol of 3e-14 (three times the default) and trtol of 10 (the default is 7) in the sign-off configuration | about a third of the CPU of every whole-filter run |

The bench lengths and windows are unchanged. The block and review
configurations (benches/blocks/, benches/review/) keep ngspice's default
tolerances.

## Choosing the tolerance

Device evaluation takes about three quarters of the time, and half of all time
points lie within 2.5 ns after a rising clock edge, so the step is set by the
switching (design failures, section "CI run over its time and CPU budget").
Loosening the truncation-error tolerances lets ngspice take longer steps
between those edges. The candidates were run on two decks at tt, four to seven
runs at once on this 8-core machine, and the CPU time is each run's user time
from `/usr/bin/time`:

- the first 4 us of the function bench, judged by how far the held output
  samples from 1.5 to 4 us move from the default run's, in rms per cent of the
  signal;
- the response bench's 16 us trim run at 27 C and 1.8 V, judged by the ratio
  G(800k)/G(100k) that sets the trim code. A code step moves it by 0.186 dB,
  and the default run's ratio lies 0.013 dB from the boundary between codes 8
  and 9.

| Setting (with KLU and a 2 ns step limit) | Function, 4 us: CPU against the default | Held samples moved | Trim run: CPU against the default | Trim ratio moved |
|---|---|---|---|---|
| Default (chgtol 1e-14, reltol 1e-3, trtol 7) | 1 | 0 | 1 (412 s) | 0 (-0.902 dB) |
| Device bypass | 0.80 | 1.23 % | | |
| reltol 2e-3 | 0.82 | 0.11 % | 0.74 (other run set) | -0.013 dB |
| trtol 10 | | | 0.84 (other run set) | -0.011 dB |
| chgtol 3e-14 | 0.80 | 0.07 % | 0.77 (analysis time, beside a default run) | -0.007 dB |
| chgtol 5e-14 | | | 0.64 (other run set) | -0.021 dB |
| chgtol 1e-13 | 0.68 | 0.18 % | 0.62 (analysis time, other run set) | -0.057 dB, code 9 |
| chgtol 1e-12 | 0.53 | 0.58 % | | |
| chgtol 3e-14 and trtol 10 | | | 0.68 | -0.001 dB |
| chgtol 3e-14 and reltol 2e-3 | | | 0.63 | -0.010 dB |
| chgtol 3e-14, reltol 2e-3 and trtol 10 | | | 0.58 | -0.063 dB, code 9 |
| chgtol 1e-13 and reltol 2e-3 | 0.57 | 0.55 % | | |
| chgtol 1e-13 and trtol 10 | 0.59 | 0.27 % | | |

Figures marked "other run set" come from runs made beside other candidates
and are scaled by the default run of another set, so they are rougher. chgtol of 1e-13 first looked
best on the function deck, but it moved the trim run's 100 kHz gain by
+0.038 dB and its ratio by -0.057 dB, so the trim chose code 9 at tt where the
default chooses 8, and the peaking after trim moved by 0.06 dB, more than 5 %
of its window. chgtol of 3e-14 with trtol of 10 moves the ratio by 0.001 dB for
32 % less CPU, and the sign-off configuration takes it.

## Figures before and after

Each bench was run once at tt and at ss with the chosen tolerances (`signoff
sim signoff/hayrot.toml BENCH --corner tt,ss`, the untrimmed bench with two
mismatch samples at tt, the power-down bench at ff, on a copy of commit 9112a2d
with this change's benches, 2026-12-21, schematic with the extracted array).
The figures before come from the CI run of commit b622e46, which simulated the
same circuit with the default tolerances, and, where more digits were needed,
from a response run at tt with the default tolerances on the same copy. A
figure may move by at most 5 % of its row's window: 0.3 dB for a gain, 0.05 dB
for peaking, 0.0175 MHz for the bandwidth, 0.15 us for start-up and wake-up,
0.05 % for the stability residual, 0.04 mW for power, 0.05 uA for the
power-down current, 3 mV for the common mode and 4 mV for the offset. The
rejection row has no upper limit, and its 50 dB bound is used as the width
(2.5 dB).

| Bench, figure | Corner | Before | After | Moved | Allowed |
|---|---|---|---|---|---|
| function, gain at 200 kHz (dB) | tt | 11.260 | 11.269 | +0.009 | 0.3 |
| function, gain at 200 kHz (dB) | ss | 11.60 | 11.601 | 0.00 | 0.3 |
| function, start-up (us) | tt | 0.578 | 0.578 | 0.000 | 0.15 |
| function, start-up (us) | ss | 1.11 | 1.109 | 0.00 | 0.15 |
| response, trim ratio at code 8 (dB) | tt | -0.902 | -0.903 | -0.001 | |
| response, trim code | tt | 8 | 8 | 0 | |
| response, trim code | ss | 12 | 12 | 0 | |
| response, peaking before trim (dB) | tt | 0.155 | 0.155 | 0.000 | reported |
| response, DC gain after trim (dB) | tt | 11.202 | 11.212 | +0.010 | 0.3 |
| response, DC gain after trim (dB) | ss | 11.11 | 11.108 | 0.00 | 0.3 |
| response, peaking after trim (dB) | tt | 0.160 | 0.159 | -0.001 | 0.05 |
| response, peaking after trim (dB) | ss | 0.04 | 0.043 | 0.00 | 0.05 |
| response, -3 dB bandwidth (MHz) | tt | 1.0164 | 1.0155 | -0.0009 | 0.0175 |
| response, -3 dB bandwidth (MHz) | ss | 0.970 | 0.969 | -0.001 | 0.0175 |
| response, rejection at 10 MHz (dB) | tt | 62.46 | 62.27 | -0.19 | 2.5 |
| response, rejection at 10 MHz (dB) | ss | 60.3 | 59.2 | -1.1 | 2.5 |
| response, wake-up (us) | tt | 1.703 | 1.703 | 0.000 | 0.15 |
| response, wake-up (us) | ss | 1.95 | 1.953 | 0.00 | 0.15 |
| response, power (mW) | tt | 0.3921 | 0.3930 | +0.0009 | 0.04 |
| response, model against the transistors at 1 MHz (dB) | tt | 0.329 | 0.331 | +0.002 | 0.025 |
| untrimmed sample 1, DC gain (dB) | tt | 11.41 | 11.415 | 0.00 | 0.3 |
| untrimmed sample 1, rejection (dB) | tt | 61.8 | 62.1 | +0.3 | 2.5 |
| untrimmed sample 1, common mode less RST (mV) | tt | 15.5 | 15.0 | -0.5 | 3 |
| untrimmed sample 1, offset (mV) | tt | 6.8 | 6.83 | 0.0 | 4 |
| untrimmed sample 2, DC gain (dB) | tt | 10.83 | 10.838 | +0.01 | 0.3 |
| untrimmed sample 2, rejection (dB) | tt | 61.1 | 60.1 | -1.0 | 2.5 |
| untrimmed sample 2, common mode less RST (mV) | tt | -1.6 | -2.1 | -0.5 | 3 |
| untrimmed sample 2, offset (mV) | tt | -1.8 | -1.73 | +0.1 | 4 |
| stability, residual (%) | tt | 0.029 | 0.026 | -0.003 | 0.05 |
| stability, residual (%) | ss | 0.023 | 0.019 | -0.004 | 0.05 |
| powerdown, supply current (uA) | ff | 0.89 | 0.889 | 0.00 | 0.05 |
| model, noise at ss and 85 C (nV/rtHz) | ss | 40.14 | 40.14 | 0.00 | |
| model, IM3 (dBc) | tt | -69.02 | -69.02 | 0.00 | |
| model, IM3 (dBc) | ss | -61.8 | -61.80 | 0.00 | |

Figures before with three or more decimals at tt come from the response run
with the default tolerances; the rest come from the CI run of commit b622e46,
whose README gives two or three digits. The model bench's own figures do not
move at all, since its operating transient is short and its other runs are DC,
AC and noise analyses. Every figure moved by less than its allowance. The
largest moves are the rejection's, about 1 dB at ss and in the second mismatch
sample. The 10 MHz tone's output is about 18 uV there, and the mismatch samples
already spread it over 4 dB. The model's agreement row is a magnitude with a
limit of 0.5 dB, so 5 % of it is 0.025 dB.

The analysis times of these runs, with up to nine runs at once on the 8-core
machine, were 163 to 177 s for the 8 us function and stability runs, 320 to
326 s for the 16 us trim runs and 228 to 236 s for the 11 us untrimmed runs,
about 20 s of analysis time per simulated microsecond. The same function run at tt with the
default tolerances took 524 s beside six other runs, so the figure depends on
how busy the machine is, and the CI run's own total is the one that counts.
