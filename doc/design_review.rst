HAYROT design review
====================

The plan was reviewed before design began, by reading it against the
specification and working concrete cases by hand and with the plan's charge
equations. A second review added cases S1 to S4, a review of the first
circuit and of the revised plan added T1 to T10, and a review of the first
complete design added U1 to U14 and V1 to V5. Each finding below names its
failing case, how severe it is, what was done about it, and the test or run that
covers it. Runs are on the schematic unless they say otherwise.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 26 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A feedback transconductor built as one inverter with a tail on each
       source and the trim resistor between them delivers I_tailP - I_tailN
       and no transconductance. TRIM does nothing, DC gain is 15.6 dB and the
       bandwidth 0.55 MHz.
     - Blocks gain_dc, bandwidth, function
     - Complementary degenerated differential pairs spanning the two sides,
       a tail per source, the trim resistor between the sources, drains to
       CH1 of the same side (spice/gm_fb.spice).
     - function row at tt (met); the untrimmed bench at codes 0, 8 and 15
       (recorded below, peaking rises with the code)
   * - R2
     - 5 uA tails cannot carry the 4.2 to 7.1 uA feedback current at full
       scale, so IM3 reaches -44 dBc at tt.
     - Blocks im3
     - Tails of 20 uA, more than 4 times the peak feedback current at code
       15 and full scale.
     - im3 row on the model at tt, ss and ff (CI run); GFB sweep at code 15
       at tt, ss and ff (recorded below): 2.9 times, not 4, so listed as
       pending (gfb_linear_range)
   * - R3
     - Level shifters referenced to VCM pass input common-mode error at the
       full DC gain and can latch the array to a rail.
     - Risks every transistor row
     - The input transconductor's level shifters refresh their input plates
       from the midpoint of INP and INN, so it rejects input common mode.
     - function bench at input common mode 0.7 V and 1.1 V (recorded below:
       0.04 dB apart at ss and 0.03 dB at ff on the second circuit)
   * - R4
     - With VCM off in power-down, 37 pF must slew 0.9 V at wake-up, which
       takes 2.4 to 3.5 us.
     - Risks wakeup
     - Every phase is on in power-down, so all capacitors join the reset
       node, which a keeper holds at VDD/2.
     - wakeup row at every corner (met, 1.70 to 1.95 us in the CI run of
       commit b622e46); a run that enters power-down from negative full scale
       and stays there 50 us (recorded below, first circuit)
   * - R5
     - Power-down left bias charge on the transconductor gates, so about 25
       uA kept flowing at ff.
     - Minor (stretch row)
     - Gates clamped to the rails in power-down, released when the first
       refreshed level-shifter capacitor goes into use.
     - pd_current row at ff (stretch, reported); the power-down bench now
       enters power-down from a running filter (doc/failures.md)
   * - R6
     - A tester file with the two gains swapped trims a slow part to code 0
       without an error.
     - Minor in CI, a silent mis-trim in production
     - Gains read by frequency label; out-of-window ratios and codes stop
       the procedure.
     - hayrot/trim.py and tests/test_trim.py (swapped columns, inverted and
       doubled ratios, missing and garbled files, no 800 kHz row)
   * - R7
     - The noise budget left out the level shifters' kT/C and the feedback
       tails, which make 23 to 26 nV/rtHz.
     - Risks noise
     - 4 pF level-shifter capacitors and long, low-gm/I feedback tails.
     - noise row on the model at ss and 85 C (CI run): the estimate misses
       25 nV/rtHz after three recorded attempts (doc/failures.md), listed;
       the level shifters' kT/C is about 6 nV/rtHz of it and GFB with its
       tails the largest share
   * - R8
     - The first bench plan simulated 358 us per CI run, about 2 hours on 2
       cores.
     - Risks every row through the CI time limit
     - Tone windows of 5 us; start-up inside function, wake-up inside
       response.
     - CPU time of each bench measured in CI, tabled in the README
   * - R9
     - With the capacitors 12 % high and 50 fF on the sampling node, 4 kOhm
       gives only 6.3 time constants at ss.
     - Minor (IM3 margin)
     - Switch R_on at most 3.6 kOhm from 0.35 to 1.25 V at ss, -20 C, 1.62 V.
     - Conductance sweep in doc/blocks/caparray.md: with the low-threshold
       pair (T1) the gate reads at most 2.10 kOhm at ss, -20 C, 1.62 V
   * - R10
     - The ADC load puts CH1 at 1.9 times CH4 near 0.8 MHz, a swing of
       plus or minus 0.42 V at full scale.
     - Risks im3 and gain at ss
     - CH1 budgeted at plus or minus 0.42 V, switch sweep widened to 0.35 to
       1.25 V.
     - Full-scale 0.8 MHz tone with node extremes and distortion (recorded
       below at tt on the first circuit, at ss and ff on the second)
   * - R11
     - At ff, code 15 leaves a pole radius of 0.967, so a step judged 2 us
       later reads up to 2.7 % for a stable part.
     - Risks stability
     - One differential step, judged 4 to 5 us after it.
     - stability row at every corner
   * - R12
     - DC gain from one DC level carries the output offset, up to 0.4 dB in
       a mismatch sample.
     - Minor (reported rows)
     - DC input of plus and minus 50 mV in two windows.
     - response and untrimmed benches
   * - S1
     - Trimming each corner at its own temperature and supply hides the
       drift that a part trimmed once at the tester carries into the field.
     - Risks peaking after trim
     - The trim run is to be made at 27 C and 1.8 V for each process corner,
       and the code held at the corner's own temperature and supply, with a
       drift line in the trim budget.
     - The response bench trims each process corner at 27 C and 1.8 V and
       judges it at its own temperature and supply with that code (CI run).
       The drift line of the trim budget (README) gives GFB's drift from a
       block bench; the output conductance's share is not separated
       (trim_drift_budget, pending).
   * - S2
     - A high-impedance VCM divider cannot hold the array's common mode
       against the resets, so 1 uA of imbalance moves the array by 61 mV.
     - Risks headroom at ss
     - The reset node RST is driven by its own buffer of VCM (1.3 kOhm at
       1 MHz at tt, 40 uA class-A sink), separate from the VCM pin.
     - The untrimmed bench prints the array common mode in each mismatch
       sample. The first circuit's six samples ranged from -31 to +131 mV; with
       the common-mode loop (T2) the second circuit's range from -10.4 to
       +18.5 mV, within the project's row array_cm_mismatch of plus or minus
       30 mV (CI run).
   * - S3
     - If the level-shifter capacitors lose their bias in power-down, the
       100 kOhm midpoint needs 3.2 us to recharge them after wake-up.
     - Risks wakeup
     - The level-shifter switches are all open in power-down, so each
       capacitor keeps its charge and only the gates are clamped. After
       power-up, where the capacitors start empty, the midpoint is 2 x 20 kOhm
       and the NMOS reference has a follower.
     - wakeup row at every corner (met, CI run) and the 50 us power-down
       run (recorded below, first circuit)
   * - S4
     - Tones 100 kHz apart cannot be separated in a 6 us window, so the fit
       is ill-conditioned.
     - Risks peaking and bandwidth
     - Tones on a 200 kHz grid up to 1.4 MHz plus 10 MHz, fitted over exactly
       5 us; the fit refuses a condition number above 1e6; peak and -3 dB
       point interpolated by a spline.
     - tests/test_measure.py
   * - T1
     - At ss, -20 C, 1.62 V a gate of nfet_01v8 and pfet_01v8 reads 92.6 kOhm
       near 0.9 V, so the array and both transconductors' level shifters stop
       passing signal: gain -1.78 dB, peaking 8.8 dB at ss.
     - Blocks every row at ss
     - Every switch whose node passes 0.7 to 1.1 V is a gate of the
       low-threshold pair, the ADC model's too (README, Low-threshold switches).
     - Switch sweep in doc/blocks/caparray.md (2.10 kOhm at worst at ss);
       function row at ss (met)
   * - T2
     - Six mismatch samples move the array from -31 to +131 mV and the DC gain
       from 7.8 to 13.0 dB: NMOS-PMOS imbalance through 31 kOhm per side.
     - Risks gain_dc, function
     - Common-mode loop on CH1 (spice/cmfb.spice), replicas and mirrors sized
       for matching.
     - Untrimmed bench rows array_cm_mismatch, gain_dc_mismatch and
       offset_mismatch (CI run); benches/blocks/cmfb_step.sp (recorded below)
   * - T3
     - After release the output settled with a time constant near 1.2 us and
       the reference started 3.3 us late at ss.
     - Blocks wakeup, startup at ss
     - Start-up pull-up against a copy of the reference diode, followers on
       both GIN references, larger level-shifter switches, the common-mode
       loop.
     - startup and wakeup rows; benches/review/wakeup_block.sp (recorded
       below, from empty level shifters the stages miss 0.25 us, listed)
   * - T4
     - The standard-cell sequencer is about 40 % of the simulation cost.
     - Risks the CI time
     - rtl/sequencer.sv through d_cosim, with xtrtol kept at 7; its routed
       netlist from the stock OpenROAD flow runs there now.
     - CPU table in the README (CI run); CI's own total is within its budget
       (U7).
       tests/test_sequencer.py compares the RTL and the routed images, alone
       and through d_cosim, with the old cell netlist's phase table edge for
       edge; the flow bench checks that the image is built from the routed
       netlist
   * - T5
     - make test fails without an install step, make sim runs 19 minutes and
       prints nothing.
     - The product's main job fails
     - Both install .venv themselves, check their tools and kit, and make sim
       runs its own 7 us deck at tt and the default code, reports its progress
       every microsecond, and prints and plots the response.
     - A fresh clone of commit 5d5744b with an empty HOME, 2026-12-21: make
       test passed (150 tests), and make sim printed its progress and the
       response and wrote its plot in 130 CPU s, within its 6 CPU minutes
   * - T6
     - The response bench's +DC window lay on the wake-up tail, and bench times
       were written twice.
     - Misreads peaking and gain_dc
     - One timing file (benches/timing.spice) for decks and measurements; the
       tones ride on +DC so no step precedes their window.
     - tests/test_measure.py and tests/test_trim.py read the same timing; the
       response and untrimmed benches
   * - T7
     - With PD low from time zero the RTL sequencer never leaves its unknown
       state.
     - Blocks function, startup, stability
     - A power-on detector in the bias block clears the sequencer with PD.
     - function row at every corner (the ring rotates after the ramp); the
       Icarus reset test (logic_reset row) runs one copy with PD pulsed and
       one with PD low from time zero and POR alone, and finds no unknown
       output (CI run)
   * - T8
     - The wake-up budget summed to 2.9 us, and the level shifters restore at
       8 % a refresh through the midpoint.
     - Blocks wakeup
     - 0.25 + 0.25 + 1.9 us; stiff references and larger switches.
     - wakeup row; benches/review/wakeup_block.sp (recorded below)
   * - T9
     - The CPU budget assumed a fast machine.
     - Risks the CI time
     - A relative budget and the RTL sequencer.
     - CPU table in the README and .ci/run's own total (CI run of commit
       0600d66: 127.8 CPU minutes, within 180)
   * - T10
     - A loop of plus or minus 4 uA saturates in 9 % of parts, and at ss the
       first bias left 7.7 uA per side.
     - Risks function and gain_dc at ss
     - Loop range plus or minus 15 uA, bias outputs matched at ss, matching
       sizes.
     - benches/blocks/balance.sp at every corner and 16 mismatch samples
       (recorded below); the 0.7 uA sigma is missed and listed
   * - U1
     - GFB's split tails pass 92 % of their noise power to CH1
       differentially; the NMOS tails and their W=1 L=1 steering copies
       give 30 of GFB's 32.5 nV/rtHz at ss and 85 C, so the estimate reads
       40.1 nV/rtHz.
     - Blocks noise
     - Not built yet: resistor-degenerated NMOS tails on a gate line that
       carries the loop's current, long PMOS tails, GIN raised to 12 dB.
     - noise row on the model at ss and 85 C (missed, listed in
       signoff/pending)
   * - U2
     - The noise estimate leaves out the shifters' switches while they drive
       the gates and the bias and loop lines made differential by mismatch,
       and mislabels GIN's thermal and flicker parts.
     - Understates noise
     - Not built yet: block .noise with the shifters and the loop in place.
     - noise row (listed in signoff/pending with this finding)
   * - U3
     - The model reads low at 1 MHz at every corner. Its ADC is an ideal
       1 pF with no channel charge (about +0.14 dB), and the rest was not
       split.
     - Blocks model_agreement at ss
     - The agreement is now read on the response bench's judged run at its
       own code. The ADC's read gain and the bisection are not built yet.
     - model_agreement row on the response bench at tt, ss and ff (CI run;
       listed in signoff/pending while missed)
   * - U4
     - In power-down the shifter capacitors float, and GFB's PMOS capacitor
       drifts further from its running value than an empty one.
     - Risks wakeup in duty-cycled use
     - Each shifter capacitor of GIN and GFB has a low-threshold gate across
       its own plates on CLAMP, so it is empty at every release and the
       shorted pair floats.
     - ``wakeup_long`` at ff and at ss with 85 C (100 us of power-down) and
       ``wakeup_block`` at tt, ss and ff, each recording the shifters'
       voltage at the release (Runs of the third circuit); the response
       bench prints the largest shifter voltage at its release
   * - U5
     - The wakeup row is judged after 0.5 us of power-down with the shifters
       charged; from empty shifters at ss the output takes 3.08 us.
     - Blocks wakeup at ss under the specification's wording
     - The response bench holds power-down for 1 us after running, until the
       shifters are empty and the array sits at RST, and reads the final
       value 5 to 6 us after the release. GIN's midpoint is bypassed for
       about 0.3 us after each release, GIN's references run at 12 uA with
       2 pF, GFB's gate-bias lines at 32 uA, and the reference's gate
       capacitors are gone.
     - wakeup row on the response bench at tt, ss and ff (1.58 us at each
       in the CI run of commit 0600d66); ``wakeup_block`` per stage at tt,
       ss and ff (Runs of the third circuit); the stages that still miss
       are listed (wakeup_stages)
   * - U6
     - The common-mode sense loses its transconductance over CH1's swing
       (0.32 uA/V at 0.4 V of half-swing at tt), so the loop is open most of
       each full-scale cycle.
     - Risks headroom and distortion at full scale
     - A switched-capacitor detector: 80 fF sense capacitors to a common
       node, one refresh pair emptied at RST once per rotation.
     - ``cmfb_sense`` at tt, ss and ff (within 0.5 % of rest up to 0.45 V);
       the ch1_common_mode row on the function bench at tt, ss and ff (7.1,
       3.1 and 10.4 mV in the CI run of commit 0600d66); ``fullscale`` at ss
       and ff (Runs of the third circuit)
   * - U7
     - CI took 284.6 CPU minutes, about 142 minutes on 2 cores, over CI's
       120.
     - Blocks every landing on a smaller machine
     - The agreement on the response bench's judged run, so the model bench
       and the GIN fault run no whole filter; the flow once, in make rtl;
       chgtol at ten times its default, about a third off the cost per
       microsecond (doc/cpu.md).
     - .ci/run prints its own CPU total (ci_cpu_minutes) beside the CPU
       table: 71.7 CPU minutes and 13.8 minutes on 8 cores in the CI run of
       commit f26c0fd, the longest simulation 301 s; 127.8 CPU minutes and
       23.4 minutes in the CI run of commit 0600d66, with the longer response
       bench; the figures before and after the tolerance in doc/cpu.md
   * - U8
     - The trim accepted gains in V/V and a negative frequency, refused a
       byte-order mark and read a 160 MB file whole.
     - A silent mis-trim in production
     - Gains at the trim frequencies within 6 to 18 dB, frequencies above
       0 Hz, the byte-order mark accepted, the file read line by line up to
       10,000 lines, the path quoted in make trim.
     - tests/test_trim.py: a case for each, and the README's example file
       (tests/cases/tester_example.csv, code 9)
   * - U9
     - The datasheet gave no input impedance, logic levels, clock rules,
       TRIM rule, VCM drive, output common mode or offset, and gave the gain
       as 12 dB.
     - An integrator cannot use the macro
     - Sections for each in doc/datasheet.md, with the run behind each
       figure.
     - doc/datasheet.md
   * - U10
     - The P side's sampling capacitors sat on the left and the N side's on
       the right.
     - Risks offset and common-mode rejection
     - Interleaved with a common centroid on a 13-column grid, with a centre
       dummy column (layout/caparray.py).
     - signoff/caparray.toml (DRC, LVS, extraction and the rotation row);
       per-side extracted capacitance and clock coupling in
       doc/blocks/caparray.md; every whole-filter row met on the new
       extraction in the CI run of commit f26c0fd
   * - U11
     - The power-on detector is not run with supply ramps slower than 1 us
       or with a dip.
     - Risks start-up with a slow supply
     - A level detector: a pfet pull-up against a long nfet sink, so POR
       stays high until the supply carries both thresholds, with hysteresis.
       The capacitor timer is gone.
     - ``power_on`` at ss and ff over 1 us to 1 ms ramps and a dip to 0.8 V
       (doc/blocks/bias.md, section Power-on)
   * - U12
     - The bench ADC resets to VDD/2, equal to RST, so a real ADC's kick on
       CH4 is never seen.
     - Risks common mode and offset in a system
     - The datasheet states the reset level the ADC must use.
     - benches/review/adc_reset.sp at tt with the reset 100 mV above and
       below VDD/2 (doc/datasheet.md)
   * - U13
     - The sequencer's output bridges drove 1.98 V at every corner.
     - Minor
     - High level at the deck's own supply; one delay at every corner,
       bounded in doc/blocks/sequencer.md by the flow's slow and fast timing.
     - benches/blocks/sequencer_cosim.sp at ss and ff (doc/blocks/sequencer.md);
       tests/test_sequencer.py checks that no gate rises above the supply
   * - U14
     - At ss and code 15 GFB's NMOS input devices are in triode at full
       scale, and the only transistor distortion figure is HD3 of -51.5 dBc.
     - Risks im3 at ss
     - Margins recorded; the -46 dBc miss at ss came from the ADC model's
       reset, now low-threshold. The model adds GFB's level-shifter swap from a
       clocked block run. Wider GFB margins read worse IM3 (doc/failures.md).
     - make im3 (ss -66.6 dBc); benches/model/gfb_clocked.sp;
       benches/blocks/gm_fb_headroom.sp; ff in signoff/pending
   * - V1
     - The NMOS stack at ss and full scale has 0.20 V too little headroom
       for a 0.13 V tail resistor, so every GFB device cannot stay saturated.
     - Risks im3 at ss
     - No tail resistor was added; see U14.
     - As U14
   * - V2
     - The recomputed noise budget comes to 27 nV/rtHz.
     - Blocks noise
     - Not built yet: each term from a simulated review copy, 8 pF shifters,
       GIN's NMOS at four times the area.
     - noise row (listed in signoff/pending)
   * - V3
     - With the lengths the measurement rules need, CI comes to 227 to 251
       CPU minutes.
     - Blocks landing on a 2-core machine
     - As U7. The bench lengths are unchanged.
     - .ci/run's own CPU total
   * - V4
     - No transistor pair senses common mode linearly over plus or minus
       0.45 V at ss.
     - Blocks the common-mode fix
     - As U6. The detector's load on CH1 is 0.17 of 5 % of CS f, and its
       kT/C is counted in the model's resets.
     - ``cmfb_sense`` at tt, ss and ff (doc/blocks/cmfb.md); model bench
       noise
   * - V5
     - Shifter plates pinned in power-down leave about 1 V across each off
       low-threshold switch.
     - Risks pd_current and RST in power-down
     - Each capacitor shorted across its own plates, as U4. GIN's use
       switch on the PMOS gate side is an hvt pfet, since a low-threshold one
       held the floating pair at VDD and leaked 0.4 uA a shifter.
     - pd_current row at ff (0.55 uA in the CI run of commit 0600d66)

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that signoff applies to a copy
of the project. In the CI run of commit 0600d66 every one was caught.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Fault
     - Caught by
     - Figure with the fault
   * - GFB's outputs crossed to the other side (gfb_crossed.patch)
     - function row at tt
     - 16.50 dB against 9 to 15
   * - GIN's inverter devices at minimum length (gin_min_length.patch)
     - im3 row on the model
     - -41.2 to -36.1 dBc over tt, ss and ff against -60
   * - The ring reset to two hot states (ring_two_hot.patch)
     - logic_bench row
     - 333 failed checks
   * - One CH1 unit wired to CH2 in the array (caparray_ch1_unit.patch)
     - LVS of the caparray configuration
     - netgen mismatch

Recorded runs
-------------

Each run below is on the schematic at tt (1.8 V, 27 C), made with ``signoff
sim`` on 2026-12-20. The benches fit tones by least squares to the held ADC
samples.

R1, untrimmed bench at three codes
    ``signoff sim signoff/hayrot.toml untrimmed --corner tt --at code=0,8,15
    --samples 0``. Peaking rises with the code, so the feedback transconductor
    works and TRIM steers it.

    .. list-table::
       :header-rows: 1

       * - Code
         - DC gain (dB)
         - Peaking (dB)
         - -3 dB (MHz)
         - Rejection at 10 MHz (dB)
         - Array common mode less VDD/2 (mV)
       * - 0
         - 11.61
         - 0.00
         - 0.912
         - 69.1
         - 29.5
       * - 8
         - 10.95
         - 0.07
         - 0.999
         - 69.4
         - 41.7
       * - 15
         - 9.82
         - 0.84
         - 1.130
         - 79.1
         - 29.8

R3, function bench at two input common modes
    ``signoff sim benches/review/review.toml function --corner tt --at
    incm=0.7,1.1``. The gain at 200 kHz is 11.52 dB at 0.7 V and 11.28 dB at
    1.1 V, against 11.09 dB at 0.9 V in the sign-off run, so it moves by up to
    0.43 dB. The fit window starts at 3 us while the output common mode is still
    settling from power-up, which may account for part of the spread. The
    review asks for 0.3 dB at ss and ff, which has not been run. Open.

R10, full-scale tone at 0.8 MHz
    ``signoff sim benches/review/review.toml fullscale --corner tt``, 100 mV
    peak differential. Gain 10.01 dB, HD2 -41.8 dBc, HD3 -47.7 dBc from the held
    samples over 3 to 8 us. CH1 spans 0.580 to 1.273 V and CH4 0.727 to 1.164 V
    (both sides together). The fit window again overlaps the end of power-up
    settling, and the distortion has not been separated from that drift. ss is
    not run yet. Open.

R4 and S3, power-down entered from negative full scale for 50 us
    ``signoff sim benches/review/review.toml wakeup_long --corner tt``. Before
    power-down the held output reads -0.356 V. At the end of the 50 us the
    keeper holds RST and both outputs at VDD/2 + 0.8 mV with no differential,
    so every capacitor has joined the reset node as planned. After release the
    held output rises with a time constant near 1.2 us and reads 0.171 V at 5.7
    us against about 0.172 V, so it is not within 1 % by the end of the run and
    the wake-up figure fails. The output common mode dips to about 0.76 V 1 us
    after release and returns to 0.88 V only after 5.9 us, which points at the
    transconductors' bias around the clamp release as the next place to look.
    Open; the wakeup row is pending.


Runs of the second circuit
--------------------------

These runs were made on 2026-12-21 on the schematic (the array extracted where
the run says so), with ``signoff sim`` under ``benches/blocks/blocks.toml`` or
``benches/review/review.toml`` unless noted. Plain block decks have no resistor
or MIM shifts of their own, and the configuration's corners supply them.

T2 and T10, common-mode loop step
    ``cmfb_step`` steps 5 uA per side into CH1 at 3 us. CH1's common mode less
    RST, from five-period means, before and with the step (mV): tt +8.9 and
    +38.5 (169 uA/V, 8 % overshoot, from a run outside the tool), ss -6.3 and
    +23.1, ff +22.8 and +57.5, ff at -20 C +14.1 and +48.6, ff at 1.62 V and
    85 C +14.6 and +51.1, ss at 1.98 V +5.1 and +31.9, ff with high R and C
    +16.2 and +47.0, ss with low R and C -4.8 and +34.6. The loop is stable
    at every one, and the step settles within about 100 ns. After the
    matching sizes the loop reads 160, 174 and 140 uA/V with 4.4, 6.2 and
    4.9 % overshoot at tt, ss and ff.

T10, current balance and mismatch
    ``balance`` holds CH1 and CH4 at VDD/2 and reads the net current that the
    loop absorbs per side. Without mismatch: ff at -20 C +1.95 uA, ff at 1.62 V
    and 85 C +2.17, ff with high R and C +4.14, ss at 1.98 V +0.73, ss at 85 C
    +0.02, ss with low R and C -0.81 (first sizes); +1.55, -0.52 and +3.56 uA at
    tt, ss and ff with the matching sizes. Sixteen mismatch samples at tt
    (``--samples 16``) give a sigma of 3.40 and 3.17 uA per side with the first
    sizes and 1.96 and 1.73 uA with the matching sizes, against 0.7 uA. Open.

R2, GFB range at code 15
    ``gm_fb_range`` ramps CH4 to plus and minus 0.23 V a side with CH1 held.
    Small-signal GFB 30.3, 26.9 and 33.3 uA/V per side at tt, ss and ff; peak
    current 6.83, 6.49 and 7.72 uA; compression 3.4, 1.1 and 1.9 %. The tails
    carry about 19.5 uA at tt, 2.9 times the peak, not the planned 4. Open.

GFB reverse isolation
    ``gm_fb_isolation``, an AC run with one level-shifter capacitor of each
    pair in use and CH4 loaded by 5.5 pF: CH1 to CH4 through GFB reads -69.9,
    -70.1 and -69.9 dB at 10 MHz at tt, ss and ff, below the -55 dB budget.

T3 and T8, wake-up from empty level shifters
    ``signoff sim benches/review/review.toml wakeup_block --corner tt --at
    bypass_time=0,0.5u``, with the deck of that time (it now starts from the
    power-down state and has no ideal bypass), ramps the supply with PD high, so every level-shifter
    capacitor is empty, and releases PD at 1.5 us (schematic array). Without
    the bypass, from the release: reference within 2 % after 0.41 us, RST
    within 1 % after 1.12 us, GIN's gates after 2.29 and 2.13 us, GFB's after
    2.68 and 3.30 us, CH1's common mode after 2.60 us, and the held output
    within 1 % after 2.45 us. The per-stage budget of 0.25 us is missed, and
    listed (wakeup_from_empty).

    With ``bypass_time=0.5u`` an ideal copy of the input common mode drives
    GIN's midpoint through 200 ohm for 0.5 us after the release, to size what a midpoint bypass would give. GIN's gates then settle
    after 1.04 and 1.20 us, RST after 0.34 us, the common mode after 1.66 us and
    the output after 1.95 us; GFB's PMOS gate still takes 3.30 us. So a bypass
    of the midpoint would take about 0.5 us off the first power-up, and GIN's
    gate plates (charged from the followers) and GFB's gate-bias stacks would
    still miss the per-stage budget. No bypass is built (midpoint_buffer,
    pending).

R3, function bench at two input common modes, ss and ff
    ``signoff sim benches/review/review.toml function --corner ss,ff --at
    incm=0.7,1.1`` (schematic array). The gain at 200 kHz reads 11.64 dB at
    0.7 V and 11.60 dB at 1.1 V at ss, and 11.12 and 11.15 dB at ff, so it
    moves by 0.04 dB at most, within the review's 0.3 dB. Start-up is the same
    at both common modes (1.11 us at ss, 0.45 us at ff).

R10, full-scale tone at 0.8 MHz, ss and ff
    ``signoff sim benches/review/review.toml fullscale --corner ss,ff``
    (schematic array, default code), 100 mV peak differential, held samples
    over 3 to 8 us. At ss: gain 9.29 dB, HD2 -72.3 dBc, HD3 -51.5 dBc, CH1
    from 0.527 to 1.082 V and CH4 from 0.654 to 0.962 V (VDD/2 = 0.81 V). At
    ff: gain 10.93 dB, HD2 -70.6 dBc, HD3 -64.8 dBc, CH1 from 0.712 to 1.421 V
    and CH4 from 0.863 to 1.229 V (VDD/2 = 0.99 V). CH1 swings 0.28 V below and
    up to 0.43 V above VDD/2, at the edge of the plus or minus 0.42 V budget at
    ff. The array's switch sweep covers 0.35 to 1.25 V at ss only, where the
    gate is weakest; no sweep was made at ff. The distortion at full scale
    and 0.8 MHz is not a row; the im3 row waits for the model.

T2, common-mode loop against the differential response
    ``signoff sim benches/review/review.toml function function_open_cm
    --corner tt`` (schematic array). With the loop the gain at 200 kHz reads
    11.14 dB; with the loop removed and its two outputs replaced by fixed
    1.5 uA sources (benches/review/function_open_cm.sp) it reads 11.10 dB, with the array's common mode then 34.6 mV above
    RST. The loop moves the differential gain by 0.03 dB.

Power-down current, entered from a running filter
    ``signoff sim signoff/hayrot.toml powerdown --corner ff`` (extracted
    array): 0.905 uA averaged 1 to 2 us after entry, against 3.22 uA with PD
    high from power-on (doc/failures.md). In quarter-microsecond windows it
    falls from 0.967 to 0.875 uA across that window, so the part's settled
    current is lower than the figure.

Crossed corners, block benches
    The crossings were ss at 85 C, ff at -20 C, ff at 1.62 V and 85 C, ss at
    1.98 V, ff with high R and C and ss with low R and C. The bias block starts
    within 0.25 us at every one (0 to 0.25 us) with RST within 1.9 mV of VDD/2
    and at most 22.6 mV of switching ripple. The clock generator keeps its
    phases in order with at least 0.214 ns of non-overlap (ff at -20 C). The
    array's gate stays below 1.33 kOhm (ss at 85 C, from edited copies of
    ``caparray_tg_sweep.sp``). The loop and the balance are given above.
    Nothing stopped working or missed a budget at the crossings.


Runs of the third circuit
-------------------------

These runs were made on 2026-12-22 on the schematic with the defined
power-down state, the switched-capacitor common-mode detector and the level
power-on detector, with ``signoff sim`` under ``benches/review/review.toml`` or
``benches/blocks/blocks.toml``. The array is the schematic one in these
configurations.

U4, U5 and V5, wake-up by stage from the power-down state
    ``signoff sim benches/review/review.toml wakeup_block --corner tt,ss,ff
    --samples 0``. The filter runs from the supply ramp with half full scale
    at its input, enters power-down at 2.5 us and is released at 3.5 us. Each
    stage is the time from the release until its two-period mean stays within
    its band of the final mean (8.5 to 9.5 us): the reference within 2 %, RST
    within 1 %, each level shifter's voltage within 1 % of the bias that it
    sets on its gate, and CH1's common mode within 1 % of VDD/2 of its final
    offset from RST.

    .. list-table::
       :header-rows: 1

       * - Stage (us after release)
         - tt
         - ss
         - ff
       * - Reference (plan: 0.25)
         - 0.20
         - 0.23
         - 0.27
       * - RST (plan: 0.5)
         - 0.27
         - 0.27
         - 0.23
       * - GIN NMOS and PMOS shifters (plan: 0.5)
         - 0.23, 0.30
         - 0.36, 0.23
         - 0.23, 0.33
       * - GFB NMOS and PMOS shifters (plan: 0.5)
         - 0.27, 0.33
         - 0.27, 0.39
         - 0.27, 0.36
       * - CH1 common mode (plan: 0.5)
         - 0.76
         - 0.29
         - 0.60
       * - Held output within 1 % (plan: 2.4, limit 3)
         - 1.58
         - 1.58
         - 1.95
       * - Largest shifter voltage at the release (mV)
         - 0.004
         - 0.0002
         - 0.23
       * - Worst excursion of a watched node beyond a rail (V)
         - 0.008
         - 0.111
         - 0.010

    The watched nodes are the gates of GIN and GFB, their bias lines, GIN's
    midpoint, CH1, CH4 and the plates of one shifter of each kind; none passes
    a rail by 0.3 V. The reference misses its 0.25 us at ff by 0.02 us, and
    the common mode misses 0.5 us at tt and ff; both are listed
    (wakeup_stages) with their attempts in doc/failures.md.

U4 and V5, 100 us of power-down
    ``signoff sim benches/review/review.toml wakeup_long --corner ff,ss_hot
    --samples 0``. The filter runs at negative full scale, enters power-down
    at 4 us, the input steps to +50 mV at 5 us, and PD is released at 104 us.

    .. list-table::
       :header-rows: 1

       * - Figure
         - ff (1.98 V, 85 C)
         - ss (1.62 V, 85 C)
       * - GIN NMOS and PMOS shifter at entry (mV)
         - +348, -543
         - +110, -188
       * - GFB NMOS and PMOS shifter at entry (mV)
         - -338, +376
         - -631, +684
       * - Largest shifter voltage at the release (mV)
         - 0.28
         - 0.004
       * - RST less VDD/2 over the last microsecond of power-down (mV)
         - +13.7
         - -0.1
       * - Held output within 1 % after the release (us)
         - 1.95
         - 1.58

    Every shifter is empty at the release, and the wake-up takes the same
    time as after the wake-up block bench's 1 us of power-down at the same
    process corner (1.95 us at ff, 1.58 us at ss), so the length of
    power-down no longer matters. Before the shorts, GFB's PMOS shifter
    drifted from -0.355 V to +0.372 V over 1 ms at ff and 85 C.

GIN's wake-up and switch noise
    ``gm_in_wakeup`` and ``gm_in_noise`` (doc/blocks/gm_in.md). GIN's gates
    are within 1 % 0.40, 0.43 and 0.41 us after the release at tt, ss and ff;
    its shifters restore 28 to 43 % of their error per refresh, against the
    plan's 44 %. The shifter switches add 5.14 nV/rtHz to GIN's input-referred
    noise at ss and 85 C and 3.02 at tt, against 9.51 and about 5.8 before.

U6 and V4, common-mode detector
    ``cmfb_sense``, ``cmfb_step`` and ``cmfb_clamp`` at tt, ss and ff
    (doc/blocks/cmfb.md). The loop's common-mode transconductance is 117.9,
    117.6 and 107.1 uA/V per side at rest and within 0.5 % of that up to
    0.45 V of half-swing at every corner. The refresh load is 0.27, 0.31 and
    0.23 uS per side, 0.16 to 0.17 of 5 % of CS f. The step overshoots by
    0.7, 0.1 and 1.3 %.

T2, common-mode loop against the differential response
    ``signoff sim benches/review/review.toml function function_open_cm
    --corner tt --samples 0``. With the loop the gain at 200 kHz reads 11.48 dB
    and CH1's common mode sits 7.6 mV above RST; with the loop removed and its
    outputs replaced by fixed 1.5 uA sources it reads 11.50 dB, with the array
    19.1 mV above RST. The loop with its detector moves the differential gain
    by 0.03 dB.

R10, full-scale tone at 0.8 MHz, ss and ff
    ``signoff sim benches/review/review.toml fullscale --corner ss,ff
    --samples 0``, 100 mV peak differential, held samples over 3 to 8 us. CH1's
    common mode less RST over that window reads 3.8 mV at ss and 14.9 mV at ff,
    against 77 mV at ff with the earlier loop. At ss: gain 9.79 dB, HD2 -88.9
    dBc, HD3 -50.0 dBc, CH1 from 0.520 to 1.103 V and CH4 from 0.655 to 0.971
    V. At ff: gain 11.10 dB, HD2 -98.8 dBc, HD3 -65.6 dBc, CH1 from 0.648 to
    1.364 V and CH4 from 0.817 to 1.187 V. HD3 at full scale and 0.8 MHz at ss
    is 1.5 dB below the earlier -51.5 dBc; the transistor two-tone run is not
    made yet (transistor_im3).

U11, power-on detector
    ``power_on`` at ss and ff over ramps of 1 us, 10 us, 100 us and 1 ms and
    a dip to 0.8 V (doc/blocks/bias.md, section Power-on). POR fires in every
    case, with the supply at 1.00 V or more at its fall in the bench's cases,
    and the ring starts one-hot after every ramp. On the dip at ff the ring's
    clearing was read once as missed and once as met, a race between POR and
    a ring edge; it is listed (power_on_dip_ff).

Power-down current
    ``signoff sim signoff/hayrot.toml powerdown --corner ff --samples 0``:
    0.55 uA, against 0.89 uA before the shorts. A first version of the new
    GIN read 3.09 uA (doc/failures.md, Power-down current of the new GIN).

Model's IM3 with the detector
    ``signoff sim signoff/hayrot.toml model --corner ss --samples 0``: -61.1
    dBc at ss, against -61.8 before the detector and -59.7 with its first
    sizes (doc/failures.md, Detector load that cost IM3 at ss).
