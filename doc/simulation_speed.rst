Whole-circuit simulation time
=============================

The whole-circuit benches run the readout at transistor level with the
canceller in d_cosim. The coarse_lock deck of the first cut held 594 MOS
devices (526 in the readout and 68 in the kit cells of the bench and of the
canceller's outputs), and the two cuts taken below remove 44 of them.
Almost all of the CPU time is spent evaluating these devices at every Newton
iteration. The cost of a clock cycle is therefore set by the number of time
points, by the Newton iterations that each of them takes and by the device
count. The budget is 8 s of one core a cycle at tt. The first cut's deck
took 12.9 s, and the present one takes 11.4 s (Full runs of the third
attempt).

Time points
-----------

Each clock edge sets off five bursts of short time steps within 30 ns: the
bench clock with the canceller's input events, the early phase turning off,
the late phase turning off, the early phase turning on and the late phase
turning on. A half cycle takes about 490 time points, 360 of them in the
first 30 ns after the edge with steps of 5 to 45 ps, and about 90 at the
5 ns maximum step in the settled part of the phase.

The number of steps in a burst is set by the charge tolerance of the
truncation error test and not by the speed of the phase edges. Drivers four
times weaker in clkgen stretched every burst in time, and the number of time
points fell by 2 % only (run R7 below). A looser charge floor (chgtol)
shortens the bursts.

Settings
--------

The coarse_lock deck uses these simulator settings.

============  =====  ==============================================
Setting       Value  Reason
============  =====  ==============================================
method        gear   convergence of the SG13G2 MOS at every corner
reltol        1e-4   reltol 1e-3 stopped at ss_hot and ff_cold
chgtol        1e-14  coarser values let runs stop (run R17)
solver        KLU    matrix factorisation
xtrtol        7      puts back the default trtol with XSPICE present
maximum step  20 ns  settled part of each phase (run R18)
============  =====  ==============================================

The default chgtol together with reltol 1e-4 sets a floor of 1e-18 C on the
charge error allowed at each step, far below the charge that any switch
moves. Raising chgtol to 1e-13 saves a third of the Newton iterations and
moves the front-end samples by less than 0.1 mV (run R3).

Stops on the phase-1 edge
-------------------------

Three full runs stopped with "timestep too small" and a step of 6.25e-21 s,
each on a rising edge of phase 1, where the comparator is strobed and the
first integrator starts its charge transfer.

========  =========  ===========================================  ===========
Corner    Stop       Deck                                         Newton
                                                                  iterations
========  =========  ===========================================  ===========
tt        6.527 us   chgtol 1e-13                                 45128
ss_hot    31.54 us   chgtol 1e-13 and rshunt 1e12                 --
ff_cold   49.52 us   first cut's settings, circuit of R5 and R6   478568
========  =========  ===========================================  ===========

The stop at ff_cold comes with the first cut's settings, so it is not caused
by chgtol. Every change of settings or circuit moves the run onto another
trajectory, and some trajectories meet the stop. At tt a larger itl4, and a
separate bit bridge with thresholds at 30 % and 70 % of vddd, left the run
unchanged iteration for iteration up to the stop, and so did gmin 1e-10.
With rshunt 1e12, or with xtrtol 5, the tt run went past the stop. The deck
and the circuit therefore stay as in the first cut, which went through at
every corner in sign-off, until the cause of the stop is found.

Candidate changes
-----------------

Two changes remove 44 transistors without changing a function. They were
withdrawn at first, because the run at ff_cold stopped with them, and are
taken since the cause of the stops is known (Cause of the stops).

=====================  =======  =====  ===================================
Cell                   Before   After  Change
=====================  =======  =====  ===================================
int_net, int_net2      50 each  42     the n side's feedback steering uses
                                       the p side's NAND gates, since
                                       NAND(bitb, pi) and NAND(bit, pi) are
                                       the same signals with bit and bitb
                                       swapped
canceller outputs      56       28     kit inverters (sg13g2_inv_1 and, on
                                       int_rst, sg13g2_inv_2) driven from
                                       complemented bridges replace the
                                       buffers, whose output stages are the
                                       same devices
=====================  =======  =====  ===================================

Timing runs
-----------

Timing runs are the coarse_lock deck at tt cut to 12 us (supply ramp, four
cycles of reset and eight cycles of the first search window), run on one
thread with ``rusage all``. A 100 nA current into the second integrator's
positive output fixes the sign of the decisions taken while both integrators
are held in reset, which otherwise follow numerical noise and give each run
its own bit history. Front-end samples are the differential front-end output
at the end of each phase 2 (the rising edge of the bench clock), and
integrator samples are the differential output of the first integrator at
the end of phase 1 and of the second at the end of phase 2. Integrator
updates are the changes of those outputs over one cycle, leaving out the
cycles that start or end in reset. Differences are the largest over all
cycles against run R2. CPU times on the shared machine vary by about 10 %
between runs, and the iteration counts are exact.

====  ===============================  ======  ==========  ===========  ========  ========  ========
Run   Deck                             CPU, s  Newton      Accepted,    Front     Integ-    Integ-
                                               iterations  rejected     end, mV   rator     rator
                                                           points                 outputs,  updates,
                                                                                  mV        mV
====  ===============================  ======  ==========  ===========  ========  ========  ========
R2    first cut                        168.4   54157       11845, 3913  --        --        --
R3    chgtol 1e-13                     100.2   36728       6771, 1675   0.079     0.077     0.025
R4    maximum step 20 ns               165.2   51869       10574, 3934  0.043     0.089     0.022
R5    shared steering gates            165.9   53916       11820, 3904  0.020     0.039     0.010
R6    canceller output inverters       161.7   54104       11855, 3891  0.023     0.008     0.003
R7    clkgen drivers four times        164.6   53905       11641, 3846  0.342     0.788     0.226
      weaker
R8    comparator latch without its     167.0   53321       11720, 3842  0.012     a bit     a bit
      inverters (-8 MOS)                                                          differs   differs
R9    chgtol 3e-13                     96.9    30011       5013, 1062   2.472     6.631     1.683
R13   two-stage gap chains in clkgen   152.8   51127       11158, 3662  0.221     0.485     0.117
      (-8 MOS)
R10   R13 with the complement drivers  147.3   48779       10806, 3582  10.1      a bit     a bit
      fed from the chain taps                                                     differs   differs
R14   R3, R5 and R6 together           98.4    36582       6795, 1697   0.066     0.083     0.023
R15   R14 with a 20 ns maximum step    92.1    34330       5449, 1766   0.110     0.231     0.059
====  ===============================  ======  ==========  ===========  ========  ========  ========

R5 and R6 are the candidate changes above. R8 decided low on a +4.5 mV
input after three low decisions, and R10 decided differently from cycle 11
on. The comparator's inverter pairs keep the state-dependent input
capacitance of the NAND latch off the regenerating nodes, so they stay. A
front-end shift of a few tenths of a millivolt is integrated by the first
integrator, so every change of the clock edges shows up in the integrator
samples. The gap chains of R13 were
sized (L = 3 um and 2.9 um) to keep the non-overlap gap at 6.33 ns at
ff_cold (6.25 ns before) and the early lead at 4.25 ns at tt (4.22 ns
before), and still moved the front-end output, so clkgen is left as it is.

Full runs
---------

The full coarse_lock bench (70 us) ran through ``signoff sim
signoff/readout.toml coarse_lock --corner CORNER``, one corner or two at
once. The candidate column is the circuit of R5 and R6 with the first cut's
settings. The first cut's codes at ss_hot, ss_cold and ff_cold are those of
the sign-off run of commit 95c431f, whose circuit and deck are the ones
kept. The first cut's runs at every corner were also made with the
same command on the kept circuit and gave the same codes. CPU a cycle is the
bench's cpu_s over its 70 cycles, on a machine shared with other runs.

========  =================  =================  ===========  ===========
Corner    First cut          Candidate          CPU a cycle  CPU a cycle
                                                first cut    candidate
========  =================  =================  ===========  ===========
tt        code 5, 64 cycles  code 5, 64 cycles  12.9 s       11.9 s
ss_hot    code 5, 64 cycles  code 5, 64 cycles  12.7 s       11.9 s
ss_cold   code 5, 64 cycles  code 5, 64 cycles  12.6 s       13.0 s
ff_cold   code 7, 64 cycles  stopped at         14.5 s       --
                             49.52 us
========  =================  =================  ===========  ===========

At tt the two full runs took 315508 and 314530 Newton iterations, with
68805 and 68747 accepted and 22777 and 22727 rejected time points. All 69
bit decisions agree. The front-end samples differ by at most 0.038 mV and
the integrator updates by at most 0.028 mV (56 updates). The integrator
outputs differ by up to 0.24 mV late in a search window, where 15 updates
have added up.

With chgtol 1e-13 and rshunt 1e12 the full run at tt took 214504 Newton
iterations and 9.1 s a cycle, with code 5 in 64 cycles, while other runs
loaded the machine. With chgtol 1e-13 alone the full run at ss_cold took
7.5 s a cycle, with code 5 in 64 cycles, on the candidate circuit.

The budget of 8 s a cycle at tt is not met. The candidate circuit saves
about 8 % of the CPU time and chgtol 1e-13 about a third, and neither is
taken while a run can stop on the phase-1 edge.

Cause of the stops
------------------

The tt deck of the second attempt (chgtol 1e-13, the netlist with the
schematic OTA core) still stops at 6.527 us after 55 s of CPU, and served as
the reproduction. The present netlist, with the extracted OTA core, runs past
7 us with the same setting. With ``set ngdebug`` ngspice reports every failed
iteration of the stop as "non-convergence, node ibias is nan". The solution
vector is NaN, and the convergence test returns on a NaN without naming a
node, which is why the stop reads "cause unrecorded".

Two preload libraries were used on the reproduction outside the project. The
first traps floating-point exceptions. The first overflow and the first
invalid operation of the whole run both occur at the stop, inside the PSP
model's evaluation (psp103.osdi), on terminal voltages of 1.8e83 V. The
second wraps the model's evaluation and logs the largest terminal voltage
of every Newton iteration.

=====================  ==========  ========================  ==============
Step                   Newton      Largest terminal voltage  Result
                       iterations
=====================  ==========  ========================  ==============
6.52703 to 6.52788 us  37          7.5 V at first, then      converged,
(0.853 ns)                         within the supplies       rejected by
                                                             the truncation
                                                             test
6.52703 to 6.52716 us  100         1.2 V, 1.2 V, 1.4 V,      NaN
(0.138 ns)                         8.7 kV, 49 kV, 1.4 MV,
                                   then NaN
shorter steps down to  100 each    NaN                       NaN
6.25e-21 s
=====================  ==========  ========================  ==============

Within the rejected 0.853 ns step, phase 1 rose to 1.09 V and the comparator
decided (bit fell from 1.2 V to 0.07 V). ngspice starts the Newton
iterations of a retried step from the last solution it computed. Its
built-in device models then predict their terminal voltages from the
accepted time points, but the PSP model, loaded as an OSDI library, is
evaluated at that solution. The retry thus starts from the state after the
phase-1 edge and the comparator decision, with the charges of 0.853 ns
earlier and a step six times shorter. The comparator's buffer nodes (bp and
bn), the inner nodes of its set-reset latch and the steering NAND gates of
both integrators take Newton steps of kilovolts, and since PSP has no voltage
limiting the fourth such iteration overflows. The NaN stays in the solution
from which every further retry starts, so no step length recovers.

The trigger is a truncation rejection of a step that spans the phase-1 edge.
The nodes that start the edge (the fast inverters after the delay chains of
clkgen) and the comparator's nodes each hold far less than 1e-13 C, so
chgtol 1e-13 relaxes the truncation test on all of them. The step is then
cut only after phase 1 and the comparator have moved.

The startup bench met the same stop at ff_cold, at 12.52 us on a phase-1
edge, in the CI run of commit 1a24fb0, after C_A's driver was widened
(doc/design_notes.rst, Steps of either sign); the circuit before had run
through. Its deck now holds a breakpoint 15 ns after each rising clock edge,
between the fall of phase 2 (10 to 15 ns after the edge) and the rise of
phase 1 (16 to 24 ns), so the run meets the phase-1 edge in short steps. With
it startup runs through at every corner and gives the same settle_us as
before, 3.56 us at ff_cold and 4.563 to 4.569 us elsewhere (`signoff sim
signoff/readout.toml startup --corner CORNER`). A 10 ns maximum step in place
of 20 ns also ran through at ff_cold, with 3.56 us.

Near misses
-----------

Because the stop grows out of Newton iterations far outside the supplies,
timing runs count, from 1 us to the end, the iterations whose largest PSP
terminal voltage exceeds 10 V and 100 V. They sit 27.3 ns after the rising
bench clock edge (phase 1 rises and the comparator is strobed), 513.4 ns
(phase 1 falls) and 528.4 ns (phase 2 rises), on the nodes named above.

The runs below are the timing runs of the present netlist (extracted OTA
core, 12 us, tt), with differences taken against R16 as described under
Timing runs.

====  ==========================  ======  ==========  ============  ========  ========  ========  ========  =======
Run   Deck                        CPU, s  Newton      Accepted,     Above     Above     Front     Integ-    Integ-
                                          iterations  rejected      10 V      100 V     end, mV   rator     rator
                                                      points                                      outputs,  updates,
                                                                                                  mV        mV
====  ==========================  ======  ==========  ============  ========  ========  ========  ========  =======
R16   first cut                   189.0   52650       11601, 3761   3         0         --        --        --
R17   chgtol 1e-13                137.2   37142       6747, 1678    138       11        0.023     0.080     0.022
R18   R5, R6 and a 20 ns          164.8   50548       10317, 3782   2         0         0.023     0.046     0.011
      maximum step
R19   R18 with chgtol 3e-14       116.3   41522       7665, 2711    41        1         0.114     0.276     0.073
R20   R18 with chgtol 5e-14       103.7   37674       6599, 2247    101       4         0.099     0.248     0.064
R21   R18 with chgtol 1e-13 and   106.5   34153       5411, 1737    124       13        0.049     0.126     0.034
      wire loads in cmp
====  ==========================  ======  ==========  ============  ========  ========  ========  ========  =======

The largest terminal voltages were 85 V in R16, 544 V in R17, 47 V in R18,
104 V in R19, 176 V in R20 and 1.9 kV in R21. R21 adds 5 fF to the
comparator's buffer nodes (bp, bn, sp, sn) and 1 fF to the inner nodes of its
latch. A regenerating node would need tens of femtofarads before its
capacitance outweighs the transconductance of its gates over a step of
0.1 ns, and wire loads of this size left the near misses as they were.

The cause lies in the simulator, which restarts a rejected step from the
rejected solution and evaluates PSP there without limiting, so neither the
design nor the deck can remove it. Its rate falls with the step taken across
the phase-1 edge, and only chgtol 1e-14 keeps the near misses at the first
cut's level. The deck therefore keeps chgtol 1e-14 and takes the two device
cuts and the 20 ns maximum step, which left the near misses unchanged (R18).
The stop at ff_cold of the second attempt, with chgtol 1e-14, shows that the
rate is low but not zero.

Full runs of the third attempt
------------------------------

The full coarse_lock bench of commit 272c6e4 (chgtol 1e-14, R5, R6 and a
20 ns maximum step) ran through ``signoff sim signoff/readout.toml
coarse_lock --corner CORNER --out build/signoff/cl_CORNER``, two corners at
once on the shared machine. The first cut's deck on the present netlist took
907.6 s at tt (306771 Newton iterations, 67588 accepted and 21853 rejected
time points, code 5 in 64 cycles).

========  =================  ======  ==========  ============  ===========
Corner    Result             CPU, s  Newton      Accepted,     CPU a cycle
                                     iterations  rejected
                                                 points
========  =================  ======  ==========  ============  ===========
tt        code 5, 64 cycles  797.4   292565      59759, 21887  11.4 s
ss_hot    code 5, 64 cycles  764.8   276417      56534, 20838  10.9 s
ss_cold   code 5, 64 cycles  714.3   292559      59087, 22212  10.2 s
ff_cold   code 7, 64 cycles  762.4   313164      63350, 24390  10.9 s
========  =================  ======  ==========  ============  ===========

Every corner gives the code and the cycle count of the first cut. At tt all
bit decisions up to cycle 66 agree with the first cut's run, and they
differ from cycle 67 on, after the code is taken. Over those cycles the
integrator updates differ by at most 0.092 mV, leaving out the cycles that
start or end in reset. The front-end samples differ by at most 0.12 mV
except at the first cycle of a search window (0.85 mV at cycle 20, 0.15 mV
at cycle 52), where the sampling edge is the one on which the coarse code
changes.

The budget of 8 s a cycle at tt is not met, with 11.4 s the best figure
that keeps the first cut's rate of stops. The remaining cost is the Newton
iterations of the five bursts at every clock edge. Only a coarser charge
tolerance shortens those bursts, and it lets runs stop on the phase-1 edge
until ngspice restarts a rejected step from a predicted solution for OSDI
models, or the PSP model limits its voltages.

The shared steering gates also moved the power bench, which then ran with
reltol 1e-3, onto the same stop at 6.527 us at tt ("timestep too small",
step 6.25e-21 s). With reltol 1e-4, the setting of the other whole-circuit
benches, it runs through at every corner.

========  ===========  ======
Corner    Analog       CPU, s
          power, mW
========  ===========  ======
tt        0.801        105.1
ss_hot    0.671        101.2
ss_cold   0.621        112.5
ff_cold   0.962        117.2
========  ===========  ======

Bench costs
-----------

The CPU budget of a sign-off run is counted in whole-circuit cycles, because
CPU time differs about twofold between machines. A run's CPU (user and
system, from bash's time) is divided by the mean CPU of one coarse_lock cycle
at the four corners of the same run, which is coarse_lock's cpu_s over its
70 cycles. ``make test`` prints this count for each sign-off run with the CPU
in core-minutes and the wall time (bench/common/budget.tcl), and fails when a
corner's coarse_lock figure is missing. The sign-off run in the CI run of
commit 7ab24f7 took about 820 cycles.

Icarus and OpenROAD time does not scale with ngspice's between machines, so
the canceller's benches (every bench named logic_*, their reruns under
planted faults included) print their own cpu_s, through
bench/common/timed.tcl or the flow script, and ``make test`` counts them apart
in seconds and leaves them out of the cycles. A bench named logic_* without
its cpu_s fails the count. In the CI run of commit 622e92d they took 256 s:
160 s for the flow, 47 s for the testbench around the model, 1 s for the
reset test and 48 s for the two logic faults' reruns.

The benches below were cut without changing what they measure. Each ran at
tt through ``signoff sim signoff/readout.toml BENCH --corner tt`` on the
extracted OTA core, before and after the change, on the shared machine. The
CPU per Newton iteration varies with the load of the machine (the new
fe_signal deck took 132.8 s and 161.3 s in two runs of the same 61711
iterations), so the iteration counts are the firmer measure. The old
fe_signal deck printed no CPU, so its CPU and iterations come from a run of
its deck by hand with ``rusage all`` after each transient.

===========  ====================================  ===============  =============  ==============================
Bench        Change                                Newton           CPU, s         Figures at tt,
                                                   iterations,      before,        before and after
                                                   before, after    after
===========  ====================================  ===============  =============  ==============================
startup      20 ns maximum step, run ends at       132290, 89269    377.8, 277.8   settle_us 4.563 and 4.563
             21.1 us in place of 30.5 us
fe_signal    the three sensor values in one        73982, 61711     170.0, 132.8   see below
             transient
vctrl_kick   codes 0 and 255 in one transient      61125, 56863     142.4, 141.2   kick_mv 0.1955 and 0.1947
power        figure in the post, run ends at       44031, 44677     111.7, 130.3   analog_mw 0.80128 and 0.80128
             10.01 us in place of 10 us
coarse_lock  shared bench surroundings             292565, 293793   797.4, 866.5   code 5 in 64 cycles, both
===========  ====================================  ===============  =============  ==============================

The coarse_lock figures before are those of the third attempt (Full runs of
the third attempt). The start-up run ends past the phase-1 end at 21 us, so a
start-up just inside the 20 us limit is still followed by settled phase ends,
and the post fails a run whose last phase end lies within 20 us of the
supply's 90 % point. In vctrl_kick, Vctrl lies within 0.1 uV of its final
value from 1 us after the start of the supply ramp, and the clock is held low
again for 3 us after the codes change. The cost of this bench lies in its
ten clock bursts and its 2 ns maximum step, which sets where the end of
phase 1 is sampled, so neither is changed. The power bench runs 10 ns past the clock's fall at 10 us, so that
the post can average over four whole cycles from the fall after 6 us.

The old fe_signal deck read each point five cycles after the supply ramp.
The differential output then still lay 0.48 mV from its settled value and
the common mode 0.24 mV at tt, and less than a quarter of the error is left
after each further cycle. These errors nearly cancel in the figures, since
every point carries them. The one-transient deck reads its first point (2 pF)
after eight cycles and the other two three cycles after each change of the
sensor. A run of the old deck with ten cycles a point serves as the settled
reference. At tt and at ff_cold the 2 pF and 4 pF outputs of the new deck lie
within 0.007 mV of it and its common modes within 0.006 mV, while its 3 pF
output reads 0.012 to 0.013 mV lower.

================  ========  =========  ========  ========  =========  ========
Figure            tt, old   tt, ten    tt, one   ff_cold,  ff_cold,   ff_cold,
                  deck      cycles     trans-    old deck  ten        one
                                       ient                cycles     transient
================  ========  =========  ========  ========  =========  ========
hd2_db            -66.54    -66.46     -66.72    -72.99    -72.01     -72.48
gain_v_per_pf     0.4922    0.4922     0.4922    0.6058    0.6058     0.6058
cm_even_mv        0.0598    0.0576     0.0609    0.0818    0.0871     0.0931
vcm_fe_signal_mv  1.465     1.471      1.465     1.451     1.455      1.451
================  ========  =========  ========  ========  =========  ========

The second difference behind hd2_db is 0.4636, 0.4677 and 0.4541 mV at tt,
and 0.2717, 0.3040 and 0.2881 mV at ff_cold, in the order of the table.
Against the settled reference, hd2_db of the new deck is 0.26 dB lower at tt
and 0.47 dB lower at ff_cold, where the old deck read 0.98 dB lower.

The moved benches were also run at other corners. coarse_lock gave code 5 in
64 cycles at ss_hot and ss_cold and code 7 in 64 cycles at ff_cold, as
before, and its Newton iterations lie within 0.5 % of those of the third
attempt at every corner. startup gave settle_us 4.565 at ss_cold. vctrl_kick at ss_cold gave kick_mv
0.0479 with the old deck and 0.0457 in one transient, and the kicks of single
windows differ by up to 0.017 mV between the two runs. The value printed as
p1 falls (release_code0_mv and release_code255_mv) changes by up to 0.55 mV
from one window to the next at ss_cold, in both decks, since it is read while
the charge of the summing-node reset still moves Vctrl. No row uses it.

The transients that only build an operating point for a loop gain now run
at a coarser maximum step, since the tie check guards the point they leave:
5 ns in int_loop and in fe_settle's 1.5 pF run, and 2 ns in cmfb_loop, which
stopped with "timestep too small" at 4.53 us at 5 ns. fe_settle's 6 pF run
kept 0.5 ns then. At tt fe_settle went
from 256.7 s to 246.6 s with the same figures (settle_ns 279.21, pm_deg
94.56). int_loop's transient went from about 146 s to 93 s, but the bench as a
whole went from 152.2 s to 162.9 s, because the thirty operating points of its
tie check take about 1.3 s each in gmin stepping, and cmfb_loop likewise from
154.9 s to 160.4 s. Their margins moved by at most 0.05 degree. The long
final phases that the tie check later needed at ss_cold (doc/design_notes.rst,
Tie check of the loop benches) cost little, since nothing switches in them.

fe_settle now runs every split of both signs of its step, up to four steps
in one 23.6 us transient, and its cpu_s over the four corners grew to 1780 s
(143 cycles of 12.48 s in the CI run of commit 1a24fb0). Its 6 pF run
now takes a 1 ns maximum step in place of 0.5 ns: at tt and ss_hot the
Newton iterations fell by 21 % (204742 to 161608 and 158824 to 126024), the
steps' settling moved by at most 0.68 ns, the phase margins not at all, and
cm_350_mv, a figure of hundredths of a millivolt, by at most 0.007 mV
(`signoff sim signoff/readout.toml fe_settle --corner CORNER` with each step,
on the circuit of commit 1a24fb0). In the CI run of commit 5ed34ee every
step's settling lay within 0.70 ns of the CI run of commit 1a24fb0, cm_350_mv
at ff_cold rose from 0.0602 to 0.0725 mV, and fe_settle took 1593 s over the
four corners, 114 cycles of 13.98 s, in a sign-off run of 797 cycles.

The whole sign-off run of the CI run of commit d8e7031 took 10626 s of CPU
(175.4 core-minutes) and 22 min 49 s of wall time on eight cores, with every
bench running side by side. Its coarse_lock cycle cost 13.48 s (cpu_s of 939.1,
898.6, 937.6 and 998.8 s over 70 cycles at tt, ss_hot, ss_cold and ff_cold),
so the run came to 781 whole-circuit cycles, against about 820 in the CI run
of commit 7ab24f7. The benches' own cpu_s, summed over their corners, share
it out as follows.

===========  ======  ======
Bench        CPU, s  Cycles
===========  ======  ======
coarse_lock  3774    280
startup      1167    87
fe_settle    1029    76
cmfb_loop    830     62
int_loop     765     57
fe_autozero  625     46
fe_signal    600     45
vctrl_kick   587     44
power        159     12
the rest     1090    81
===========  ======  ======

The rest holds the 30 mismatch samples of ota_dc, the short block benches, the
logic benches, the planted fault and the time that ngspice spends outside its
analyses. int_loop and cmfb_loop each gained about 30 operating points for
their tie check (doc/design_notes.rst, Tie check of the loop benches), and
fe_autozero and cmfb_loop on the opened extraction are new in this run.
