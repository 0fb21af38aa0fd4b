Design notes
============

Each entry is a failure met while the first transistor-level cut was built,
with its cause and the fix now in the design.

Modulator scaling
-----------------

One integrator network used twice could not keep the first integrator inside
the OTA's +-0.25 V swing. With the same ratios in both stages the second
integrator's feedback equals its input coefficient, and the ideal
second-order noise transfer then needs a first-stage coefficient of one. A
behavioural run with a -6 dBFS tone gave first-integrator peaks of 0.8 of full
scale for any common coefficient. The second integrator is therefore its own
cell (int_net2) with a2 = 0.5 and a feedback of a1 a2 = 0.1, and the first
keeps a1 = 0.2. Both integrator outputs then peak near 0.45 of full scale
(+-0.22 V a side at 1.2 V) with an ideal (1 - z^-1)^2 noise transfer.

Operating point of the switched-capacitor circuit
-------------------------------------------------

The operating point of the front end with its clocks failed gmin and source
stepping and fell back to ngspice's transient operating point, which took
54 s before the first time step. The floating plates of the CDS, CMFB and
sampling capacitors have no DC path. The whole-circuit benches now ramp the
supplies from zero over 0.5 us with uic, and hold the canceller in reset for
four cycles while the references and common-mode loops settle.

Whole-circuit run time
----------------------

The first whole-circuit run cost 30 to 45 s of CPU a cycle against the plan's
4.8 s. Of 961 transistors, 588 sat in the fine DAC, 554 of them in its
standard-cell decoders, and every one of them is evaluated at every time
point although the code is static for 16 cycles or more. The decoders are now
binary switch trees driven from the code bits and their complements, and the
fine DAC holds 92 transistors.

The output tree first used 1 um switches. Half of them are on at any code,
and each leaked about 0.47 nA of gate current into the 120 kohm nodes of the
second string, which bent the steps by about 0.37 mV at ff_cold. The tree now
uses 0.3 um switches, which also settle faster.

The switch-tree cut still costs 12.9 s a cycle at tt against a budget of 8 s.
Sharing the feedback steering gates between the two sides of each
integrator network, and driving the canceller outputs through kit inverters
from complemented bridges, removed 44 of 594 transistors and brought the
coarse-lock run at tt to 11.9 s a cycle with the same code, but the run at
ff_cold then stopped on a phase-1 edge (next section), so both changes were
withdrawn (Whole-circuit simulation time).

Whole-circuit convergence and measures
--------------------------------------

With reltol 1e-3, KLU and xtrtol = 7, the coarse-lock run stopped with
"timestep too small" at 12 to 18 us at ss_hot and ff_cold, in ordinary
modulator cycles. The same run at reltol 1e-4 (or with trtol left at 1)
finished, at about the same cost, so the whole-circuit benches use
reltol 1e-4.

A .tran card together with a run command in .control ran the analysis twice.
With the analysis started from .control alone, ngspice evaluates the .meas
cards twice, and the second evaluation of every param measure fails. The
coarse-lock deck therefore measures only times and levels, and its post
script counts the edges and forms the code error.

The coarse-lock run stopped with "timestep too small" (a step of
6.25e-21 s) on a rising edge of phase 1 in three runs: at tt with chgtol
1e-13 (6.527 us), at ss_hot with chgtol 1e-13 and rshunt 1e12 (31.54 us),
and at ff_cold with the first cut's settings and the 44 transistors above
removed (49.52 us). A larger itl4, or a bit bridge with hysteresis, left the
tt run unchanged up to the stop. The cause is not found. The first cut's
deck and circuit, which went through at every corner in sign-off, are kept.

Double-injection loop gain
--------------------------

The first cut of the loop-gain script took the current ratio with the wrong
sign, which gave 16.7 degrees of margin on a test loop whose closed form is
12.2 degrees. The test on a known transconductor loop caught it. The driven
side's current is now written by ngspice itself, because the ratio formed
from a printed 1 - i(vinj) lost every digit where almost all of the injected
current returned through the probe.

OTA gain and common-mode control
--------------------------------

Without a cascode on the input pair, the NMOS output resistance (an Early
voltage of about 1.4 V at these lengths) held the folded cascode near 56 dB,
too close to the 55 dB row for mismatch and the slow corner. The input pair
now has an NMOS cascode whose gate comes from a narrow diode on the tail node,
which keeps about 0.2 V across the pair at any input common mode, and the gain
at ss_hot is 63.4 to 64.5 dB over 30 mismatch samples.

The first CMFB acted on the NMOS sinks, where any error in the PMOS folding
current returned about four times larger in the cascode current. The CMFB now
drives a quarter of the PMOS folding sources, and its reference is pbias from
a cascoded diode mirror.

Full transmission gates on the CMFB's vctl and pbias plates, about 0.4 V below
vdda, injected enough charge to move the output common mode by up to -14 mV.
Those two positions are PMOS-only switches (0.5 um / 0.5 um), and the plates on
the output and vcm side keep transmission gates with L = 0.5 um.

Comparator hysteresis
---------------------

With the NAND SR latch hung directly on the StrongARM outputs, the latch's
state loaded the two nodes unequally, so a +-1 mV input always gave q = 1.
Each output now drives the latch through two inverters, so both nodes see
equal loads.

Logic co-simulation
-------------------

With the canceller at a timescale of 1 ns/1 ps, the d_cosim shim reported
time reversals at ss_cold, which void a run. A timescale of 1 ns/1 ns removes
them, because ngspice never steps back by a whole tick.

d_cosim starts its inputs at zero without an event, so a reset held from time
zero acts only at the first clock edge. The benches hold rst_n low across
several rising edges.

Two bridge thresholds give an unknown level between them, and 0 to X to 1 is
two rising edges in Verilog. The input bridges use one threshold at half the
logic supply.

Fine DAC buffer
---------------

The buffer's copy of iref at 10 um / 2 um sat in weak inversion with 0.75 V
on its drain against 0.3 V on the diode, and gave 6.45 uA for 5 uA, so the
buffer drew 51.5 uA. A 2 um / 8 um copy in strong inversion gives 5.1 uA.

The phase margin taken from the follower's closed-loop response,
H/(1 - H), was 81 degrees where a true loop break gave 45. The input pair's
gate-to-tail capacitance, with the well on the source, closes a second loop
through the string's tap impedance of up to 480 kohm. The pair was cut from
160 um / 1 um to 80 um / 0.5 um, the Miller capacitor raised from 1.5 to
2.5 pF and its nulling resistor from 5 to 10 kohm. With the buffer fed from the
bias cell, dac_buf_loop gives 94.3 degrees at ss_hot and 97.7 to
111.0 degrees at tt, ss_cold and ff_cold (`signoff sim signoff/readout.toml
dac_buf_loop --corner CORNER` at commit 8375589).

In an ngspice let, a < is a file redirection, so the bench's convergence
check first never ran. The decks use lt and gt. The check now sits in the post
script, and a code counts only when both string ends lie within half a segment
of their taps, the tap voltage lies between them and Vctrl lies within 5 mV of
it.

Sensor-side feedback
--------------------

The first cut fed back on both summing nodes, so half of the signal charge
moved both nodes together and the front end's second harmonic came to -33 dB
at -6 dBFS. C_F (2.4 pF) now sits on sum_p alone, outn drives a 2.4 pF load
capacitor, and sum_n holds its phase-1 value on 10 pF. The fe_signal run at tt
after the change gives -66.7 dB, an even shift of the output common mode of
0.07 mV and 1.47 mV of vcm_fe movement.

With every bottom plate driven by a 0.13 um switch, the C_C and C_A plates
lifted sum_p by 0.32 V within a few nanoseconds at 6 pF, before the sensor's
charge arrived through its 2 kohm lead. The drivers are now 0.5/0.6 um a unit
(C_A 0.5/0.5 um then, 1.0/0.5 um since: Steps of either sign), and sum_p
moved by 2 to 15 mV. Slower drivers overshoot the
other way: with 1 um lengths the output rose 130 mV past its final value at
ss_hot and took 386 ns to settle, and 0.6 um left 172 to 270 ns there.

A pull-down as strong as the pull-up would carry 90 uA in each NMOS cascode
branch. This kit's lv NMOS keeps an output conductance of about 0.55 times its
current per volt at any length from 2 to 4 um and any drain voltage up to
0.5 V (an Early voltage near 2 V), so the NMOS side's output resistance falls
with the square of its current. At 80 uA a branch the OTA gave 53.5 dB at
ss_hot, under the 55 dB row. The sinks carry 30 uA (twice the first cut), the
gain is 62.8 dB at ss_hot at zero output and 58.3 dB at 0.25 V a side, and the
phase-2 common-mode kick is left small by the slowed bottom plates instead.
The CMFB's controlled share of the folding source grew from a quarter to 40 of
116 fingers, which lets the loop pull the outputs down by more than the sinks
alone.

The switched-capacitor CMFB corrected its common mode by a third a cycle with
Cs at half of Cc, so the front-end output still drifted by several
millivolts a cycle after seven cycles. Cs is now four times Cc (1.2 pF against
0.3 pF) and the drift after five cycles is under 0.05 mV.

The output common mode in phase 2 differs from its phase-1 value by 4 to 8 mV,
from the charge of the CMFB's vctl switch amplified by the small share of Cc in
vctl's capacitance, and sum_n keeps up to 1 mV of its reset switch's charge.
Both count twice in the differential output, so a step aimed at 0.3 V from the
charge alone came out 3 to 10 % large depending on the corner. The offset is
static, so the canceller absorbs it at lock. fe_settle measures the step of its
fifth cycle and moves the fine code by that error before the cycles it
judges.

Mid-rail switch resistance
--------------------------

The switch bench (switch_ron) holds each switch of cv_net, cc_bank and ota on
through its own phase inputs, forces its two terminals 5 mV apart and sweeps
them together from vssa to vdda. Every transmission gate peaks near 0.63 V at
ss_cold, where the NMOS side is nearly off and the PMOS side has little gate
drive. The
sense switch is a row of its own (at most 1 kohm). The others are listed below
with the capacitance that each one charges and the time constant at its worst
point, against a phase of about 490 ns (`signoff sim signoff/readout.toml
switch_ron --corner ss_cold` at commit 820159b).

.. list-table::
   :header-rows: 1

   * - Switch
     - Worst (kohm)
     - Capacitance (pF)
     - Time constant (ns)
   * - sense (XMscn, XMscp), with the 2 kohm lead
     - 0.84
     - 6.5
     - 18
   * - sum_p and sum_n resets (XMrpn/XMrpp, XMrnn/XMrnp)
     - 1.67
     - 17.2 (sum_p at 6 pF), 10 (sum_n)
     - 29, 17
   * - C_F reset (XMfrpn, XMfrpp)
     - 7.35
     - 2.4
     - 18
   * - C_F output switch (XMfopn, XMfopp)
     - 3.45
     - 2.4
     - 8.3
   * - C_C bottoms to vcm_fe, 1, 2, 4 and 8 units
     - 15.3, 7.35, 3.41, 1.60
     - 0.4, 0.8, 1.6, 3.2
     - 6.1, 5.9, 5.5, 5.1
   * - CDS (MAZ1, MAZ2)
     - 1.69
     - 2.2 (C_CDS)
     - 3.7
   * - CMFB plates to outp, outn and vcm (MS0, MS2, MS4, MS6)
     - 15.9
     - 0.15
     - 2.4
   * - CMFB plates to vctl and pbias, PMOS only (MS1P, MS3P, MS5P, MS7P)
     - 280 at 0.54 V, 76 at 0.63 V
     - 0.15
     - 42, 11

The C_F output switch sits inside the phase-2 loop, so its 8.3 ns adds a pole
near 19 MHz to the feedback path that the front-end margin must carry. The
PMOS-only CMFB switches are judged over the upper half of the sweep, since
vctl and pbias sit there, and they are the slowest switches of the circuit at
0.54 V.

Loops of the modulator and the common mode
------------------------------------------

Injection at the OTA's output pins left every common-mode loop closed, so the
measured loop gain never reached unity (at most 0.23, cmfb_loop at tt),
because the CMFB capacitors sense the pins inside the ota cell. The common-mode
bench therefore simulates a copy of the run's own ota netlist (ota_open,
written by bench/common/open_ota.tcl) whose output drains are apart from the
CMFB capacitors, the switches and the network, with the injection sources
between them.

The fixtures' table written after the operating point was refused by wrdata
under wr_singlescale, since the operating point's plot has a one-point scale.
The loop benches write it from a plot of their own.

Every clock edge moves the OTAs' output common mode by up to 65 mV for a few
nanoseconds, in every cycle (startup at tt), so a start-up judged on the continuous waveform
never settles. The start-up bench judges the common mode at the end of each
phase, where the next stage takes its sample.

At the end of phase 1, p1e opens the summing-node reset a few nanoseconds
before p1 releases C_A from Vctrl, and the reset's charge reaches Vctrl
through C_A. The Vctrl kick is read as p1e falls, and the value as p1 falls is
printed beside it (release_code0_mv, release_code255_mv).
The charge that C_A delivers is fixed as p1e isolates sum_p, so the value
as p1e falls is the one that the charge equation sees. What Vctrl does after
that only moves the floating sum_p, which the loop returns to its reset level
in phase 2 with the same charge. The value as p1 falls (0.25 to 0.90 mV) is
therefore printed and not judged.

Drawn OTA core
--------------

The first drawing placed vctl's spine beside outn's, which coupled 16.3 fF from
outn into the CMFB's sense node against 1.4 fF from outp. The CMFB then held a
weighted common mode, and on the extracted core the true output common mode
followed the signal by 5.7 mV per pF (fe_signal at tt), which cut the gain to
0.471 V/pF and the second harmonic to -59.2 dB. vctl's spine now lies between
the two outputs' spines (16.2 fF to each), and the output common mode moves by
under 0.2 mV over +-1 pF. The second harmonic on the extracted core stayed at
-58.9 dB at tt against -66.7 dB on the schematic, with an even term of 1.1 mV
against 0.46 mV and a gain 2 % low (0.4825 V/pF against 0.4923 V/pF).

Removing the extracted wiring capacitors of the core in groups located both
losses in three capacitors alone, about 4.6 fF from each CDS switch's input
side to its output (inn to outp, inp to outn). They are the drain-to-source
coupling of the switches' own contact columns, and disappear when the
switches are left out of the drawing. Once the switch opens, the OTA input is
a node floating on C_CDS, so the output swing pushes a charge C_x dVout into
it and the loop moves sum_p by dVout C_x/C_CDS (1.5e-3 of the output). The
sensor's charge C_S (vcm_fe + dsum_p) then holds a product of the signal with
itself. Without those three capacitors the extracted core gave -66.8 dB and
0.4922 V/pF.

Each CDS switch now shares its input contact with an off twin of the same
size (gate on its own rail) whose drain goes to the other output. Each input
then sees 5.2 and 5.1 fF to the two outputs, and the outputs move in
opposite directions, so the charges cancel. On the new extraction fe_signal
gives -66.5 dB at tt, -62.8 dB at ss_hot, -65.5 dB at ss_cold and -73.0 dB at
ff_cold, and fe_settle still settles within 229.7 to 287.8 ns (the CI run of
commit 7ab24f7).

Integrator loops
----------------

The resized front-end OTA, run by the integrators at a quarter of its current,
left integrator 2 with 59.3 degrees in phase 2 at ff_cold (unity gain at
52.8 MHz), because its larger folding sources load the folding nodes. A
0.3 pF MIM on each output of int_net2 moves the crossing to 42.7 MHz and gives
63.9 degrees there (`signoff sim signoff/readout.toml int_loop --corner
ff_cold`).

Stops on the phase-1 edge
-------------------------

The stops with "timestep too small" on a rising edge of phase 1 (Whole-circuit
convergence and measures) come from the simulator. A step across the edge,
in which phase 1 rises and the comparator decides, converges but fails the
truncation test. ngspice starts the retried, shorter step from the rejected
solution, and the PSP model, an OSDI library, is evaluated there instead of
at predicted voltages. The comparator's buffer and latch nodes and the
integrators' steering gates then take Newton steps of kilovolts, PSP has no
voltage limiting, its evaluation overflows, and the NaN it returns stays in
the solution of every later retry. Coarser charge tolerances let the step
grow across the edge and make the stop more likely. Wire loads on the
comparator's nodes did not change it. The coarse-lock deck keeps chgtol
1e-14, under which iterates outside the supplies are as rare as in the first
cut, and the two transistor cuts withdrawn above are taken back with a 20 ns
maximum step (Whole-circuit simulation time, Cause of the stops). The power
bench, which met the same stop once the gates were shared, now uses reltol
1e-4 like the other whole-circuit benches.

Operating points of ota_dc and clkgen_gap
-----------------------------------------

Both benches judge a settled transient, but their operating points failed gmin
and source stepping at every corner and were reached only by ngspice's
transient fallback. In ota_dc both phases started low, so every switch around
the OTA was open and its inputs and CMFB plates hung on rshunt alone, with
the outputs free to sit at a rail. Phase 1 now starts high, with the OTA in
unity-gain feedback through its CDS switches, and the phases keep the same
edges from the first cycle on. In clkgen_gap the twelve-stage delay chains
defeated gmin stepping, so the eight phases get nodesets at their phase-2
levels, which the low clock at time zero selects. Both points now converge by
dynamic gmin stepping, with the same figures as before (`signoff sim
signoff/readout.toml ota_dc --corner ss_hot --samples 0`, 62.80 dB and
0.271 V; clkgen_gap at ss_cold and ff_cold, 7.661 ns and 5.194 ns).

Phase-1 autozero loop
---------------------

In phase 1 each CDS switch closes an OTA output onto the opposite input, and
that input's C_CDS goes to the summing node under reset, so the switches form
a feedback loop of their own. The bench fe_autozero breaks it between the
switches and the input pair's gates of the merged extraction
(bench/common/open_ota.tcl moves the gates to new ports) and measures it by
double injection, at the 3.0 pF lock codes and with the whole C_C bank off
and on. The three codes differ by under 0.05 degrees, because in phase 1
every C_C unit sits on vcm_fe whatever the code.

With 8/0.5 um NMOS and 16/0.5 um PMOS switches (1.69 kohm at mid-rail at
ss_cold in switch_ron), the switch and C_CDS, in series with the summing
node's own reset switch and capacitors, put a pole near 55 MHz against a
crossing at 57 to 93 MHz. The loop then had 58.64 degrees at ss_cold, 62.16
at tt, 61.47 at ss_hot and 61.70 at ff_cold.

The switches and their off twins were doubled to 16/0.5 um and 32/0.5 um,
two fingers each, so the twins still cancel the input-to-output coupling
(8.43 and 8.37 fF from inn, 8.03 and 7.95 fF from inp, to outn and outp).
fe_autozero on the new extraction gives 65.16 degrees at ss_cold, 66.52 at
tt, 67.20 at ss_hot and 65.23 at ff_cold (crossing at 57.1 to 89.9 MHz).

With the larger switches the other benches, run at all four corners on the
new extraction (`signoff sim` of signoff/readout.toml), give fe_settle 232.83
to 291.77 ns and 94.45 to 95.29 degrees, fe_signal -62.58 to -71.43 dB of
second harmonic, 0.0535 to 0.0803 mV of even common-mode shift and 1.431 to
1.465 mV of vcm_fe movement, int_loop 65.34 to 75.81 degrees and cmfb_loop
67.87 to 76.82 degrees. The power bench gives 0.8014 mW at tt and startup
4.565 us at ss_cold, and ota_dc's 30 mismatch samples at ss_hot give 62.58 to
63.09 dB and 0.2665 to 0.2724 V of swing. The drawn core keeps its size, and
its gain row gives 62.81 to 68.58 dB.

cmfb_loop now opens the run's own ota netlist in the same way (the output
devices' drains to new ports), in place of its hand copy of the schematic.
On the former core it gives 67.93 degrees at ff_cold and 69.37 at tt, against
69.36 and 70.09 with the hand copy, so the extraction's coupling from the
outputs to vctl costs about 1.4 degrees and the larger switches under 0.1.

Tie check of the loop benches
-----------------------------

Once the 1 GH ties were judged by their currents, int_loop and cmfb_loop
failed at ss_cold. The integrator outputs' ties gave 60 mV in phase 1 and
24 mV in phase 2 against 10 mV (`signoff sim` at ss_cold). The integrators
settle with a tail of about 90 ns there, so the end of a 0.5 us phase leaves
their inputs some 40 uV from equilibrium, and an open-loop output resistance
of about 3.5 Mohm turns that into tens of millivolts at a tie. Both benches
now hold the clock high from 5.6 us to 7.5 us and low to 9.0 us, and take the
tie values at the end of each long phase. At ss_cold int_loop then gives
2.09 mV and 0.57 mV with margins of 86.25 and 72.37 degrees (86.26 and 72.46
before), and cmfb_loop 1.85 mV and 0.68 mV with the same margins to within
0.1 degree. fe_settle keeps its ties at the end of the measured phase 2,
since its settling figure is read against that phase's own final value. It
gives 7.35 mV at ss_cold and 6.84 mV at ss_hot with a 6 pF sensor.

In fe_autozero the outputs and the input pair's gates are tied as well as
the CMFB nodes. With the CMFB nodes alone, or with nodesets on the outputs,
the phase-1 operating point failed gmin and source stepping and the transient
fallback ended a volt off the transient, which the tie check caught. Each
output reaches its held gate through a CDS switch of about 1 kohm, so its
tie figure is small by nature (0.012 mV at ss_cold), and the untied nodes and
the CMFB drift carry the check there.

Test-mode fine lock
-------------------

The first canceller testbench around the model expected test-mode fine locks
within one code of the balance and missed at all five planned points, by 7
to 24 codes (3.0 pF typ ended on 77 against 85.0, 1.5 pF at x1.1 on 96
against 119.8). A test-mode window counts 13 decisions of a modulator that
starts from reset, and its majority carries the start-up of both integrators
as well as the input. Below about 0.03 of full scale the start decides the
majority, so the search settles where the count of 13 changes sign rather
than at the balance. ``make lock-sweep`` runs test-mode locks of the model
from 1.5 to 6 pF in 0.01 pF steps at MIM scales of 0.9, 1.0 and 1.1 (1353
locks with its nominal parameters). On the commit that adds this note every
search locked, with fine codes within 25.8 codes of the balance on both sides
(the worst at 3.13 pF, typ).

No change to the logic removes this within 16-cycle windows. A tester reads
the capacitance from the forced codes and a count of the raw bitstream over
512 cycles, which resolves the remainder, so the test-mode fine code only has
to keep that remainder well inside full scale. The testbench therefore holds
test-mode locks to the ideal coarse code and to within one first step of the
fine search (32 codes, 75 fF) of the balance, and normal-mode locks to within
3.5 codes, the reach of the five-MSB rule (2^-8 of full scale is 3.3 codes).

A window of the canceller testbench that gives its ones as a block (all the
ones, then all the zeros) saturates the 13-bit accumulator twice and ends on
the wrong sign. The modulator spreads its ones, so the patterned windows
spread them evenly too.

Leakage in phase 2
------------------

The front end missed its settling row at ff and 85 C: fe_settle at the
crossings gave 424.90 ns at 1.08 V with typical passives, 440.60 ns at
1.32 V with bcs passives and 422.58 ns at 1.32 V with wcs passives (`signoff
sim bench/crossings.toml fe_settle` on the circuit of commit d7b4a54). The
differential output ramped through the end of phase 2 while the summing nodes
held still. The sense reset switch, one 4/0.13 um NMOS from sense to vssa,
sees the summing node's 0.66 V across it in phase 2 with its gate at vssa, and
an operating point of that device alone gives 6.46 nA at ff, 1.32 V and
85 C (0.06 nA at -20 C). That current leaves sum_p and is integrated on C_F,
and the tie check saw it as a drift of 1.08 to 1.19 mV a phase on sum_p. In
this kit a longer NMOS leaks more, so a longer switch was no fix.

The reset is now two 4/0.13 um NMOS in series, both on p1, and their middle
node is tied to vcm_fe by a small transmission gate on p2 alone, so the clock
gap keeps the tie from ever meeting the reset. The tie charges the middle
node in about 2 ns even at ss_cold. In phase 2 the upper device has only the
summing node's few millivolts from vcm_fe across it, with its gate at vssa
more than half a volt below its source, and the lower device's leakage comes
from vcm_fe's 2.5 kohm source, a DC shift of about 16 uV. With 4/0.13 um
halves the three cases settle in 280.05, 325.12 and 248.90 ns. A
first cut with 8/0.13 um halves settled in 277.05, 324.16 and 246.46 ns, but
it raised fe_settle's output tie at ss_cold, 6 pF, from 7.17 mV to 9.99 mV
against the bench's 10 mV; the 4/0.13 um halves give 9.09 mV (6 pF) and
7.43 mV (1.5 pF) there (`signoff sim signoff/readout.toml fe_settle --corner
ss_cold` on each circuit).

The rest of the ramp follows the output common mode, which falls 0.61 to
0.74 mV/us through phase 2 at ff and 85 C. vctl floats in phase 2 on Cc
alone, and the gate current of the CMFB-controlled folding sources MPXP and
MPXN (0.26 nA each at ff and 85 C, 0.11 nA at -20 C, by the same kind of
operating point) flows into it, so the common-mode loop ramps the outputs at
the leakage over 2 Cc. The charge on C_F pins outp, so the whole
common-mode movement lands on outn and the differential output moves by
twice it, 1.35 mV/us against a band of 0.3 mV. Taking that ramp out of the
recorded waveforms left 289, 245 and 226 ns for the first cut. One attempt
at this drift failed: Cc at 0.6 pF (20 um MIMs) halved the ramp, gave
322.3 ns at 1.32 V with bcs passives and met every row at ten crossings
(`make crossings` at commit fce1768), but fe_settle's output tie at ss_cold
with the 1.5 pF sensor rose to 11.85 mV against 10 mV in the CI run of
commit 9bbfffa, and to 10.85 mV with 4/0.13 um reset halves. Cc stays
0.3 pF, and the drift is on signoff/pending.

Steps of either sign
--------------------

The settling row names no sign, and the front end carries both signs of the
sensor's change. fe_settle ran one +0.3 V step, with the fine code high in its
range, which at ss_hot is the fastest split. It now runs in one transient
every split that reaches +0.3 V and -0.3 V at 6 pF: the coarse code under
which the fine code lies in the upper part of its range, and the coarse code
below it with the fine code 171 lower where that stays in range. No code
reaches -0.3 V at ff_cold, where C_C and C_A at full scale hold less charge
than the sensor, its pad and the step. On the circuit of commit ebcd2f1 the
-0.3 V step at ss_hot (codes 13 and 107) settled in 358.22 ns, and the +0.3 V
step with the fine code low (codes 9 and 12) in 343.45 ns, against 270.93 ns
for the split that the bench had run (`signoff sim signoff/readout.toml
fe_settle --corner ss_hot` with the bench of commit 1a24fb0 on that
circuit).

A run of the deck by hand at ss_hot, codes held at 13 and 107, shows the
cause. In the gap before phase 2 the OTA runs open loop and its output drifts
to -0.2 V. As p2 rises, the sensor pad (0.5 pF, reset to vssa) reaches sum_p
through the sense switch within 2 ns and pulls it down by 90 mV. The C_C
plates rise with the sensor's charge through its lead (each about half-way at
10 ns), but C_A's plate, pulled up by a 0.5/0.5 um PMOS, rose with a time
constant of about 25 ns. Both early errors push the output up, to +0.11 V at
6 ns, 0.41 V from a -0.3 V final value. The phase-2 loop then settles with a
time constant of about 47 ns at ss_hot, slower than its 4.7 MHz crossover
gives; a first-order model of the loop puts that down to the lead and the
plate drivers, which hide their capacitance above about 10 MHz. A rising step
starts from the same excursion, close to its final value, and so hid the
miss.

C_A's driver is now 1.0/0.5 um, so its plate rises nearly with the bank's, and
the early error of a rising and a falling step is about even. A faster plate
helps falling steps and slows rising ones, most at ff and 85 C, where the PMOS
is strongest. Two stronger drivers were left out, because each slowed the
rising step at ff, 1.08 V, 85 C by more than a tenth against the 280.05 ns of
the circuit before, whose bench ran the same rising split at commit c8340ae
(`signoff sim bench/crossings.toml fe_settle --corner ff_hot_low` on each
circuit, with the bench of commit 1a24fb0 for the new drivers):

.. list-table::
   :header-rows: 1

   * - C_A driver
     - Worst at ss_hot (ns)
     - Worst over the lock (ns)
     - Rising, ff, 1.08 V, 85 C (ns)
   * - 0.5/0.5 um (before)
     - 358.22
     - 358.22, tt not run
     - 280.05
   * - 1.5/0.5 um
     - 284.87
     - 285.45
     - 311.39
   * - 1.25/0.5 um
     - 296.30
     - not run
     - 309.87
   * - 1.0/0.5 um (kept)
     - 310.20
     - 310.20
     - 307.27

With 1.0/0.5 um the splits settle in 256.37 to 283.29 ns at tt, 255.00 to
310.20 ns at ss_hot, 239.11 to 250.50 ns at ss_cold and 284.00 to 285.53 ns at
ff_cold, and at the other ff, 85 C crossings in 325.46 to 327.83 ns (1.32 V,
bcs passives; 325.12 ns before) and 250.60 to 271.37 ns (1.32 V, wcs
passives; 248.90 ns before) (`signoff sim signoff/readout.toml fe_settle
--corner CORNER` and `signoff sim bench/crossings.toml fe_settle --corner
CROSSING` at commit 1a24fb0, whose bench took a 0.5 ns maximum step; the
bench's 1 ns step since moves them by under 1 ns, doc/simulation_speed.rst).
