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
2.5 pF and its nulling resistor from 5 to 10 kohm, which leaves at least 102
degrees in place.

In an ngspice let, a < is a file redirection, so the bench's convergence
check first never ran. The decks use lt and gt, and a code counts only when
exactly one output tap and two segment taps are on and Vctrl lies within
5 mV of the tap voltage.

Loops of the modulator and the common mode
------------------------------------------

Injection at the OTA's output pins left every common-mode loop closed, so the
measured loop gain never reached unity (at most 0.23, cmfb_loop at tt),
because the CMFB capacitors sense the pins inside the ota cell. The common-mode bench therefore holds a
copy of the cell (ota_open) whose output drains are apart from the CMFB
capacitors, the switches and the network, with the injection sources between
them. Its post script compares the copy with the run's ota cell device by
device and fails on any difference.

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
