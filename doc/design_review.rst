Design review
=============

The plan was reviewed twice before transistor design, by hand calculation
only. Each finding below is a failing case worked through the plan, with the
fix that the design now carries and the run or test that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt with 3.0 pF, the C_C and C_A bottom plates fell from vdda in
       phase 2 and added 2.1 pC to the sensor's 2.1 pC, so every window gave
       the same density and the search ended on code 0 or 15.
     - serious
     - Selected C_C bottoms sit at vcm_fe and the C_A bottom at Vctrl in
       phase 1, and both rise to vdda in phase 2.
     - fe_code_step review run (below); coarse_lock at tt.
   * - R2
     - At ff_cold with 2.55 pF and the coarse code one high, the fine code
       passed 255, the coarse code rose and the search ran away to 15.
     - serious
     - Passing 255 lowers the coarse code, passing 0 raises it, and the
       fine code returns to 128. A majority of ones lowers the fine code.
     - Canceller testbench: test-mode searches started one coarse code high
       and one low at 3.0 pF typ and at 2.55 pF with the MIMs at x0.9 end
       on coarse code 5; a planted fault with the carry reversed fails it.
   * - R3
     - At ss_cold and 1.08 V a PMOS pair with about 0.50 V of gate drive
       left the buffer tail 40 mV at code 255, so the top codes came out flat.
     - serious
     - Fine range 0.15 to 0.45 VDD, hold code 213, and a long-L input pair
       in weak inversion with its n-well on its source.
     - fine_dac bench at every corner (step_min_mv, tail_vsd).
   * - R4
     - With a feedback factor of 0.068 to 0.076, a 46 MHz OTA settled in
       about 359 ns at ss_hot, over the 350 ns limit.
     - serious
     - GBW of at least 55 MHz into 2.2 pF (front-end OTA at 280 uA),
       C_CDS at least ten times the OTA input, lead and switch in the budget.
     - fe_settle at every corner, which prints the feedback factor (beta)
       and GBW (gbw_mhz) of its phase-2 loop gain beside settle_ns: beta
       0.057 to 0.063 and 77 to 140 MHz at 6 pF, settling in 225 to 279 ns
       on the extracted core (CI run of commit 9858d45).
   * - R5
     - Short-channel transmission gates with 0.54 V on both sides were off
       at ss_cold, so the sensor alone needed 780 ns to settle.
     - serious
     - Mid-rail switches use L of 0.3 um or more. The sense switch is at
       most 0.84 kohm from vssa to vdda at ss_cold.
     - switch_ron at ss_cold (own row sense_switch, the other switches in
       the design notes); fe_settle at ss_cold with the real sense switch.
   * - R6
     - About 600 PSP devices at 2.7 ms an iteration gave 18 minutes for 100
       cycles, and the planned CI runs came to 165 minutes.
     - serious
     - Maximum step 5 ns with breakpoints on the clock edges, at most nine
       whole-circuit runs in CI, side by side.
     - Timed run of the whole circuit (below); every whole-circuit bench
       prints cpu_s.
   * - R7
     - In test mode an odd count of 15 decisions made the five-MSB rule lock
       on any window with seven ones.
     - minor
     - The five-MSB rule acts in normal mode only.
     - Canceller testbench: six ones of 13 counted decisions at fine code
       128 raise the code to 160 and leave fine_lock low.
   * - R8
     - Each window counted the decisions of the reset cycle and of the
       previous code, which could move a result by 0.5 pF in test mode.
     - minor
     - The first three decisions of a window are discarded and the ones
       counter is preset so that its MSB marks a majority of those counted.
     - Canceller testbench (discarded decisions driven as X); coarse_lock.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With 3 pF static and +-1.0 pF of signal, the signal charge enters
       sum_p alone, so the output swing drags both summing nodes by
       -VCM dC / (2 (C_F + C_n)). The sensor's own dC multiplies that shift,
       which bends the transfer by dC / (2 (C_F + C_n)): about -33 dB of
       second harmonic at -6 dBFS.
     - serious
     - Feedback on the sensor side alone (S1 to S4 below): C_F on sum_p,
       a load capacitor on outn, sum_n held on its own 10 pF.
     - fe_signal at every corner (own rows fe_second_harmonic and
       fe_output_cm_even): -62.8 to -73.0 dB and an even common-mode
       shift of 0.054 to 0.082 mV on the extracted core, once each CDS
       switch has its off twin (design notes, Drawn OTA core; the CI run
       of commit 7ab24f7).
   * - C2
     - With 20 kohm of source resistance, the sensor's signal charge moved
       vcm_fe by about +-9 mV at 1 kHz, and VCM multiplies C_S, which gave
       about -42 dB of second harmonic.
     - serious
     - vcm_fe comes from a 5 kohm / 5 kohm rppd divider (2.5 kohm source,
       120 uA) with 40 pF of MIM decoupling. The model's share of the term
       is vcm_fe_per_pf in the model (2 mV per pF until the block runs set it).
     - fe_signal at every corner (own row vcm_fe_signal): 1.47 mV at tt
       with the sensor-side front end.

Review of the sensor-side front end
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - An input common-mode loop at ss_hot, 6 pF, left 0.18 mV of common
       mode at 350 ns, which the summing nodes' capacitance imbalance turned
       into 0.44 mV of differential error.
     - serious
     - No input common-mode loop. C_F sits on the sensor side alone and
       sum_n receives no charge in phase 2.
     - fe_signal (second harmonic) and fe_settle at 6 pF, every corner.
   * - S2
     - sum_n tied hard to vcm_fe made vcm_fe's kick a differential input
       with a gain of 11.5.
     - serious
     - sum_n is reset by a switch matched to sum_p's and holds on 10 pF.
     - fe_settle at 6 pF at every corner (settle_ns, and each step's
       drift).
   * - S3
     - The settling budget kept the first cut's load, so 0.86 mS settled in
       about 410 ns.
     - serious
     - Front-end OTA gm of 1.85 mS at ss_hot (180 uA tail), C_CDS 3 pF.
     - fe_settle and its pm_deg at every corner, on the schematic and on
       the extracted core.
   * - S4
     - The bottom plates lifted sum_p by 0.35 V within 2 ns, and outn
       returned through a 15 uA sink and a 30 to 40 ns common-mode loop.
     - serious
     - Bottom-plate drivers slowed to the lead's time constant, a larger
       CMFB-controlled share of the folding source, Cs four times Cc. The
       sinks carry 30 uA, not a full pull-down (design notes, sensor-side
       feedback).
     - fe_settle's cm_350_mv (own row fe_output_cm_settle) and fe_signal's
       cm_even_mv (own row fe_output_cm_even).
   * - S5
     - A phase-2 operating point left the high-gain outputs at a rail.
     - serious
     - Floating and high-gain nodes tied through 1 GH to their transient
       values. The ties were first checked by their voltage, which cannot
       fail (T2), and are now judged by their currents (T12).
     - fe_settle (ties_6pf_output_mv and the other tie figures); the
       small-step check below.
   * - S6
     - 730 whole-circuit cycles at 25 s a cycle did not fit a 2-core CI.
     - serious
     - Whole-circuit cycles timed against 8 s of one core.
     - doc/simulation_speed.rst; cpu_s of coarse_lock and power. The 8 s
       budget is not met (signoff/pending).
   * - S7
     - The folding sources gave 82 uA against 85 uA, so the output common
       mode sat 8 mV low and the differential output 16 mV off.
     - moderate
     - Folding sources sized to the folding current (vctl within 2.4 mV of
       pbias at tt), matched sum_n reset.
     - fe_settle's step from the autozeroed output (design notes); the
       tester's reading of C waits for the scan.

Review of the drawn core at every corner
----------------------------------------

This review read the landed circuit, benches and layout at every corner,
re-ran the phase-1 loop on the extracted core, tried mutants of the measuring
code and repeated a whole sign-off run on a clean clone. T6 to T11 concern
the canceller and the behavioural model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - In phase 1 each CDS switch closes an OTA output onto the opposite
       input, whose 3.0 pF C_CDS goes to the reset summing node. About
       1.7 kohm of switch at mid-rail put a pole near 31 MHz inside a
       60 to 93 MHz loop, which had 51.7 degrees at ss_cold. No bench
       measured this loop.
     - serious
     - fe_autozero, with the summing node's own reset switch and
       capacitors in the loop, gave 58.64 degrees at ss_cold on that core.
       The CDS switches and their off twins were doubled to 16/0.5 um NMOS
       and 32/0.5 um PMOS in two fingers each, and the core was drawn and
       extracted again.
     - fe_autozero at every corner on the extracted core (own row
       fe_autozero_margin, at least 60 degrees), worst of the 3.0 pF lock
       codes and the empty and full C_C bank: 65.18 to 67.21 degrees in
       the CI run of commit d8e7031.
   * - T2
     - A 1 GH tie is a short at DC, so a tied node equals its source in the
       operating point whatever the circuit wants. The ties' voltage check
       read 0.000 to 0.001 mV at every corner and could not fail.
     - serious
     - Each tie is judged by its current (T12), and the untied nodes of the
       operating point are compared with the transient.
     - fe_settle, int_loop and cmfb_loop (ties_*_output_mv, _drift_mv,
       _untied_mv), at most 7.17 mV at an output in the CI run of commit
       d8e7031; tests of the ties procedure with a 50 mV-off output and a
       node drifting 5 mV a phase, both failing.
   * - T3
     - Five mutants of the figure code passed all 114 tests: the better of
       the two front-end margins, a step gate ten times wider, the even
       shift taken as a difference, vcm_fe movement doubled, and the common
       mode read at 175 ns.
     - serious
     - Known-answer cases for each figure behind a binding row.
     - make check (tests/measure.test, tests/layout.test), each mutant
       failing at least one case.
   * - T4
     - The crossings record named blocks that never ran at a crossing, and
       ota_dc had run before the off twins changed the core.
     - serious
     - The front end, both integrators, the common-mode loops, the autozero
       loop and start-up run at every crossing on the present core.
     - make crossings, recorded below with its commit.
   * - T5
     - The same circuits took 148 core-minutes in one sign-off run and 314
       in another, on another machine, so an absolute CPU budget could not
       hold.
     - serious
     - CPU is counted in whole-circuit cycles (a run's CPU over the mean
       coarse_lock cycle of the same run). Start-up, the operating-point
       transients of the loop benches, fe_signal and vctrl_kick were made
       shorter.
     - make test prints each sign-off run in core-minutes and in
       whole-circuit cycles: 781 cycles in the CI run of commit d8e7031,
       recorded in the README.
   * - T6
     - A model far below the transistors would pass an agreement row with
       only a maximum, and 0.03 in density over 96 cycles is coarse.
     - serious
     - The agreement is an absolute difference with the model's noise off,
       with the front end's sample per pF and the first integrator's step
       within 2 % each.
     - None yet: the model is built (model/readout_model.sv), its
       agreement bench is not.
   * - T7
     - With force high, shifting the shadow register or raising force
       mid-window changed the codes with no integrator reset.
     - serious
     - Codes take the shadow register only in a cycle that begins with
       int_rst, and shifting never reaches them while forced.
     - Canceller testbench: force raised mid-window, a shift while forced,
       and every code change of every case checked against int_rst.
   * - T8
     - Decisions stuck at one made the carry cycle the coarse bank for ever,
       and a 2^14 fine window could lock at -37.8 dBFS.
     - moderate
     - The coarse code saturates at 0 and 15, fine windows are 2^16 cycles,
       and the model's lock run fails after 2^21 cycles.
     - Canceller testbench: decisions stuck high and low end on codes 15
       and 0, and 0 and 255, with fine_lock low; normal-mode locks at 3.0 pF
       end on fine code 88 after 458,752 cycles (make model).
   * - T9
     - A 14-bit ones counter wraps in a 2^16 fine window, which inverts the
       majority over the whole fine range.
     - serious
     - In normal mode the fine direction is the sign of the signed
       accumulator.
     - Canceller testbench: 33,423 ones of 65,533 lower the fine code, and
       normal-mode locks around the model at 1.5, 3 and 6 pF.
   * - T10
     - Codes change only in an int_rst cycle, and int_rst stays low once
       codes are frozen or forced, so forced codes never loaded.
     - serious
     - Each rise and fall of force gives exactly one int_rst cycle, in which
       the codes change.
     - Canceller testbench: force raised after a fine lock and lowered
       again, each with one int_rst cycle.
   * - T11
     - C_C, C_A and C_F are all MIM, so a tester reads (C_S + C_pad)/s, and
       a plain count of 509 decisions resolves only 7.9 fF.
     - serious
     - The read is judged in the die's MIM units, with the decisions
       weighted triangularly.
     - None yet: the tester's read is not built.
   * - T12
     - At a floating node a tie's current times the node's resistance is
       only its distance from a leakage equilibrium, and a closed-loop
       output resistance let a 50 mV-off tie pass at 0.24 mV.
     - serious
     - OTA outputs by current times the open-loop output resistance with
       every other tie held (10 mV), floating nodes by the drift their tie
       current gives over one phase (1 mV), tie values with ten or more
       significant digits.
     - As T2.
   * - T13
     - The 1200-cycle budget did not close once the model, the agreement
       and the flow were counted, and its unit depended on the corner.
     - serious
     - The unit is the mean coarse_lock cycle over the four corners, the
       budget 1300 cycles, with the model's and the flow's CPU printed apart.
     - make test's print, with the logic benches' and the flow's CPU apart
       in seconds.
   * - T14
     - At ff, 85 C the sense reset drained 6.5 nA from sum_p, and gate
       leakage ramped vctl: 422.6 to 440.6 ns.
     - serious
     - Sense reset split, its middle tied to vcm_fe in phase 2.
     - fe_settle, ff hot crossings.
   * - T15
     - fe_settle ran one rising split; at ss_hot a -0.3 V step took
       358.22 ns, as the pad's charge led and C_A's plate lagged.
     - serious
     - C_A driver 1.0/0.5 um; both signs and every split judged.
     - fe_settle_rise and fe_settle_fall rows.

Minor findings of the same review:

* cmfb_loop broke a hand copy of the schematic OTA, so the extraction's
  16 fF from each output to vctl was outside its margin. cmfb_loop now opens a copy of
  the run's own ota netlist (bench/common/open_ota.tcl), which costs about
  1.4 degrees against the hand copy.
* ota_dc's mismatch samples run on the merged extraction, which the README
  called schematic. The README's table now says so.
* The second harmonic rests on a second difference of 0.2 to 0.7 mV at
  reltol 1e-4. fe_signal was repeated at reltol 1e-5 at ss_hot, its worst
  corner (`make review`, bench fe_signal_fine, at commit d8e7031). It gave
  -62.91 dB and an even shift of 0.0599 mV, against -63.06 dB and 0.0619 mV
  at reltol 1e-4 in the CI run of the same commit, with the same gain
  (0.3981 V/pF) and vcm_fe movement (1.452 mV). The second harmonic moves by
  0.15 dB.
* Nothing tested the input pair's centroids in the layout script.
  tests/layout.test takes the finger order from the procedure that draws the
  row and fails on a swapped order.
* A tester's read that waits for the test-mode fine lock takes 0.70 to
  0.88 ms, and about 0.59 ms if it counts right after the coarse lock. Not
  built yet.

Review runs
-----------

**R1, coarse code against the front-end output.** The front end alone, with
integrator 1 as its load, 3.0 pF through 2 kohm with the 0.5 pF pad and the
fine code at 213, was run at tt for each coarse code from a supply ramp, and
the differential output was read at the end of the fourth phase 2
(`make review`, bench fe_code_step). The output changes sign between codes 5
and 6 as planned, and vcm_fe stays within 4.4 mV of VDD/2.

======  ===========  ===========
Code    Output (V)   vcm_fe (V)
======  ===========  ===========
0       1.053        0.5956
1       0.928        0.5961
2       0.749        0.5966
3       0.558        0.5970
4       0.367        0.5975
5       0.175        0.5979
6       -0.016       0.5983
7       -0.207       0.5987
8       -0.398       0.5991
9       -0.589       0.5994
10      -0.779       0.5997
11      -0.953       0.6000
======  ===========  ===========

Codes 12 to 15 were not reached in that run, which stopped at the bench's
30-minute limit. The step is 0.19 V a code against 0.20 V for an ideal
charge amplifier, because the summing nodes share a common-mode shift (case
C1). The vcm_fe figure at 6 pF, code 15 and ss_hot has not been run.

**S5, loop margin against a small step.** The front end of fe_settle, without
its fixtures, settled for five cycles and then took 2 fC (1 uA for 2 ns) into
sum_p 230 ns into the sixth phase 2 (`signoff sim bench/review.toml
fe_small_step --corner ff_cold`, the corner of the highest feedback factor).
The differential output moved to its peak without overshoot or ringing,
-1.21 mV at 84 ns with 6 pF and -1.66 mV at 53 ns with 1.5 pF, and then
relaxed by 0.13 and 0.37 mV over the next 150 ns while the common-mode loop
recentred the outputs. A loop with 60 degrees of margin would overshoot by
about 9 %, so the run agrees with the 95 to 106 degrees that fe_settle takes
from its fixtures.

**R6, run time of the whole circuit.** Ten-cycle runs of the whole readout
with the canceller in d_cosim were timed on one core of a loaded machine. With
the fine DAC's first standard-cell decoders they cost 54 s a cycle at
trtol 1, which ngspice forces once XSPICE devices are present, and 30 s a
cycle with xtrtol = 7 and KLU at the same answers (front-end samples within
1.6 mV, integrator updates within 0.2 mV). The decoders were then replaced by
switch trees, which removed 496 of 961 transistors. The coarse_lock run of 85
cycles then cost 2139 s of CPU at tt with reltol 1e-4 (25 s a cycle, four
corners side by side on eight cores), against the plan's 4.8 s a cycle, so
the plan's budget of 100 cycles in 8 minutes is missed by a factor of five.
The bench now stops at 70 us, 65 edges after reset release.

Mismatch runs
-------------

`make mc` runs 30 fixed-seed mismatch samples at ss_cold through its own
configuration (bench/mc.toml), outside CI. The runs below were made on
2026-12-22.

.. list-table::
   :header-rows: 1

   * - Figure
     - Over 30 samples
     - Row
     - Run
   * - fine_dac.step_min_mv
     - 1.090 to 1.195 mV
     - above 0 mV, met
     - fine_dac at commit b982c29
   * - fine_dac.tail_vsd
     - 0.182 to 0.198 V
     - at least 0.1 V (plan), met
     - fine_dac at commit b982c29
   * - cmp_offset.offset_mv
     - -10.04 to +9.33 mV, sigma 4.37 mV
     - at most 25 mV either way (stretch), met
     - cmp_offset at commit b982c29
   * - cmp_decision.latch_1mv_ns
     - 1.23 to 3.20 ns
     - at most 20 ns, met
     - cmp_decision at commit 9f26ac3

The comparator's decision is timed at its latch's set and reset inputs, which
move in every decision. In 23 of the 30 samples the offset exceeded 1 mV, so
both 1 mV inputs were decided the same way and q did not toggle. In the other
7 samples q followed the 1 mV inputs within 3.35 to 5.08 ns
(cmp_decision.decision_1mv_ns).

Crossings
---------

The blocks' benches were run at the crossings of process, supply,
temperature and passives that the specification's ranges allow (`make
crossings`, configuration bench/crossings.toml, at commit fce1768 on
2026-12-24). Every bench ran at all ten crossings on the drawn core's merged
extraction: ota_dc, fine_dac, cmp_decision, clkgen_gap, dac_buf_loop,
fe_settle (6 pF and 1.5 pF), int_loop, cmfb_loop, fe_autozero and startup,
and every row was met. The passives are typical except where named. That
circuit differs from the present one: its Cc was 0.6 pF, its sense reset
halves 8/0.13 um (design notes, Leakage in phase 2) and C_A's driver 0.5/0.5
um (design notes, Steps of either sign), and its fe_settle ran one rising
step alone, so the tables below are of commit fce1768. On the present circuit fe_settle alone was run at the
three ff, 85 C crossings, in the table after them; the other benches were not
rerun at the crossings, and signoff/pending says so. On the circuit of commit
d7b4a54, fe_settle gave 440.60 ns at ff, 1.32 V and 85 C with bcs passives,
422.58 ns with wcs passives and 424.90 ns at 1.08 V, and the loop benches'
ties failed at ff, 1.08 V and 85 C. int_loop at fs, 1.08 V and 85 C, whose
control script stopped without a figure in the run at commit d8e7031, ran
there at commit fce1768; the cause of that stop was not found.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA gain (dB)
     - OTA swing (V)
     - DAC step (mV)
     - Buffer tail (V)
     - Buffer margin (deg)
     - Strict gap (ns)
     - Decision, 1 mV (ns)
   * - ss, 1.08 V, -20 C
     - 65.4
     - 0.343
     - 1.227
     - 0.192
     - 100.1
     - 7.74
     - 3.21
   * - sf, 1.08 V, -20 C
     - 65.8
     - 0.342
     - 1.231
     - 0.261
     - 101.1
     - 7.04
     - 2.41
   * - fs, 1.08 V, -20 C
     - 65.7
     - 0.342
     - 1.224
     - 0.215
     - 102.6
     - 6.93
     - 2.31
   * - ff, 1.08 V, 85 C
     - 63.8
     - 0.270
     - 1.155
     - 0.371
     - 92.0
     - 8.65
     - 1.70
   * - fs, 1.08 V, 85 C
     - 63.3
     - 0.271
     - 1.199
     - 0.299
     - 91.4
     - 9.19
     - 2.18
   * - sf, 1.08 V, 85 C
     - 63.2
     - 0.271
     - 1.216
     - 0.347
     - 90.0
     - 9.20
     - 2.28
   * - ff, 1.32 V, 85 C, res and cap bcs
     - 66.1
     - 0.390
     - 1.358
     - 0.496
     - 89.0
     - 7.06
     - 1.08
   * - ff, 1.32 V, 85 C, res and cap wcs
     - 66.1
     - 0.390
     - 1.199
     - 0.505
     - 99.1
     - 6.94
     - 1.21
   * - ss, 1.08 V, 85 C, res and cap bcs
     - 62.8
     - 0.271
     - 1.217
     - 0.271
     - 83.9
     - 10.26
     - 2.79
   * - ff, 1.32 V, -20 C, res and cap wcs
     - 68.5
     - 0.456
     - 1.326
     - 0.419
     - 104.0
     - 5.08
     - 1.15
   * - Row
     - 55
     - 0.25
     - above 0
     - 0.1
     - 60
     - 5
     - 20

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling, 6 pF (ns)
     - Front-end margin (deg)
     - Output CM at 350 ns (mV)
     - Integrator margin (deg)
     - CMFB margin (deg)
     - Autozero margin (deg)
     - Start-up (us)
   * - ss, 1.08 V, -20 C
     - 260.2
     - 93.0
     - 0.033
     - 76.9
     - 79.8
     - 62.8
     - 4.57
   * - sf, 1.08 V, -20 C
     - 276.1
     - 93.4
     - 0.008
     - 76.5
     - 77.0
     - 64.6
     - 4.56
   * - fs, 1.08 V, -20 C
     - 237.6
     - 91.5
     - 0.005
     - 75.6
     - 76.5
     - 64.9
     - 4.56
   * - ff, 1.08 V, 85 C
     - 285.8
     - 93.5
     - 0.039
     - 74.4
     - 73.5
     - 68.1
     - 4.57
   * - fs, 1.08 V, 85 C
     - 201.4
     - 93.2
     - 0.012
     - 75.4
     - 74.7
     - 66.8
     - 4.57
   * - sf, 1.08 V, 85 C
     - 301.0
     - 93.7
     - 0.009
     - 76.0
     - 75.3
     - 67.0
     - 3.57
   * - ff, 1.32 V, 85 C, res and cap bcs
     - 322.3
     - 93.4
     - 0.048
     - 69.9
     - 71.2
     - 67.6
     - 3.56
   * - ff, 1.32 V, 85 C, res and cap wcs
     - 264.1
     - 93.5
     - 0.072
     - 72.8
     - 72.4
     - 70.8
     - 4.56
   * - ss, 1.08 V, 85 C, res and cap bcs
     - 303.2
     - 93.5
     - 0.017
     - 75.6
     - 76.3
     - 63.5
     - 3.57
   * - ff, 1.32 V, -20 C, res and cap wcs
     - 241.1
     - 93.1
     - 0.047
     - 71.6
     - 72.2
     - 69.3
     - 4.56
   * - Row
     - 350
     - 60
     - 0.15
     - 60
     - 60
     - 60
     - 20

The strict clock gap has the least margin among the short benches, 5.08 ns
against 5 ns at ff with wcs passives. The buffer's margin falls to 83.9
degrees with bcs passives at ss and 85 C. At commit fce1768 the front end
settled slowest at ff, 1.32 V and 85 C with bcs passives, 322.3 ns, and the
phase-1 autozero loop had the least margin, 62.8 degrees at ss, 1.08 V and
-20 C.

fe_settle on the present circuit (`signoff sim bench/crossings.toml fe_settle
--corner CORNER` at commit 1a24fb0), worst of its steps of either sign and every coarse and
fine split that reaches them; no code reaches -0.3 V with bcs passives at
1.32 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling, 6 pF, worst step (ns)
     - Front-end margin (deg)
     - Output CM at 350 ns (mV)
   * - ff, 1.08 V, 85 C
     - 307.3 (+0.3 V)
     - 93.6
     - 0.093
   * - ff, 1.32 V, 85 C, res and cap bcs
     - 327.8 (+0.3 V)
     - 93.9
     - 0.097
   * - ff, 1.32 V, 85 C, res and cap wcs
     - 271.4 (+0.3 V)
     - 94.0
     - 0.097
   * - Row
     - 350
     - 60
     - 0.15
