Real-number model
=================

The real-number model (model/readout_model.sv) stands in for the analog macro
in Icarus. It computes the front end's charge equation, both integrators and
the comparator once per clock edge, with real variables and no time steps
inside a phase, so that a normal-mode lock of about a million cycles runs in
seconds. model/readout_top.sv joins it to the canceller (rtl/canceller.sv) at
the boundary of the IP.

Equations
---------

In phase 1 the sense pin sits at vssa, the selected C_C bottom plates at
vcm_fe and the C_A bottom plate at Vctrl. In phase 2 the sense pin joins the
summing node, which the front end holds at the vcm_fe of phase 1, and both
bottom plates step to vdda. The charge left on C_F is

    Q = (C_S + ΔC + C_pad) V_cm − s n C_unit (VDD − V_cm) − s C_A (VDD − Vctrl)

with n the coarse code, s the MIM scale (C_S and the pad do not scale),
Vctrl = VDD (0.15 + 0.30 m/255) for the fine code m, and
V_cm = vcm_fe_ratio VDD + vcm_fe_per_pf ΔC. outp moves by Q/(s C_F) and outn
by as much the other way, so the differential sample is

    x = 2 Q/(s C_F) (1 − fe_gain_error)(1 − fe_settle_error) − 2 e (Q/V_cm)² + fe_offset_v

where e is fe_even_cm_v, the even shift of the output common mode for 1 pF of
residual charge, which reaches the difference twice because only outp is held
by feedback. The sample is clipped at twice fe_clip_v. A positive sample means
that the sensor's charge is under-cancelled.

Each integrator follows the charge balance at its OTA input with the
capacitors of its cell (a = Cs/Ci, f = Cf/Ci) and the OTA gain A:

    y' = (y (1 + 1/A) + a x − f r) / (1 + (1 + a + f)/A)

where r is +VDD for a one (p-side feedback plate to vdda, n side to vssa) and
−VDD for a zero, and y' is clipped at twice the per-side swing. The drawn
ratios are a1 = 0.1995 and f1 = 0.1667 (full scale 0.836 VDD) in int_net,
and a2 = 0.4993 and f2 = 0.0832 in int_net2. The comparator gives a one when
integrator 2's output exceeds its offset, moved by half the hysteresis
towards the last decision and by its noise.

Timing
------

=====================  =====================================================
Edge                   Work
=====================  =====================================================
rising (phase 1)       The comparator decides on integrator 2, and decision
                       follows after latch_delay_ns. Integrator 1 integrates
                       its sample with that decision, and integrator 2
                       samples it.
falling (phase 2)      Integrator 2 integrates with the same decision. The
                       front end forms its sample from the codes and sensor
                       values of that moment, and integrator 1 samples it.
=====================  =====================================================

A code that changes on rising edge k is used in phase 2 of cycle k, and the
canceller registers its first decision on edge k+3. int_rst is read on the
falling edge, because the canceller raises it on a rising edge for exactly one
cycle. Its switches short both integrating capacitors through both phases,
so both outputs are zero at the end of that cycle and the comparator decides
on zero. Integrator 1's sample of that cycle's phase 2 is kept. The bench
must change the sensor values away from the falling edge.

Ports
-----

====================  =====  ================================================
Port                  Dir    Description
====================  =====  ================================================
clk                   in     sampling clock, phase 1 while high
coarse[3:0]           in     C_C code
fine[7:0]             in     fine DAC code
int_rst               in     integrator reset
cs_static_pf          in     static sensor capacitance C_S, real, pF
cs_signal_pf          in     signal ΔC, real, pF
decision              out    latched comparator decision (bit)
====================  =====  ================================================

readout_top has clk, rst_n, test_mode, scan_en, scan_in, force_codes (force),
cs_static_pf and cs_signal_pf as inputs and scan_out, pdm, coarse_lock and
fine_lock as outputs.

Parameters
----------

Every parameter can be set at run time from a file named by
+model_params=FILE. Each line holds a name and a value, and '#' starts a
comment. An unknown name or a line that does not parse stops the run. The
nominal values are the plan's, and where the plan gives only a limit, they
are that limit.

=======================  ==========  ======================================
Name                     Nominal     Meaning
=======================  ==========  ======================================
supply                   1.2         VDD, V
mim_scale                1.0         MIM scale s of C_C, C_A and C_F
vcm_fe_ratio             0.5         vcm_fe over VDD without signal
vcm_fe_per_pf            2.0e-3      vcm_fe movement per pF of ΔC, V
vctrl_low                0.15        Vctrl at code 0 over VDD
vctrl_span               0.30        Vctrl span over VDD
pad_pf                   0.5         pad capacitance, pF
cc_unit_pf               0.4         C_C unit, pF
ca_pf                    1.0         C_A, pF
cf_pf                    2.4         C_F, pF
fe_gain_error            0           static gain loss of the front end
fe_settle_error          1.0e-3      step not settled at the end of phase 2
fe_even_cm_v             0.5e-3      even output common-mode shift at 1 pF, V
fe_offset_v              0           differential output offset, V
fe_clip_v                0.25        front-end swing each side, V
int1_sample_pf           0.39869     Cs of int_net, pF
int1_feedback_pf         0.33316     Cf of int_net, pF
int1_integrate_pf        1.99874     Ci of int_net, pF
int1_gain_db             55          OTA gain of integrator 1, dB
int1_clip_v              0.25        integrator 1 swing each side, V
int2_sample_pf           0.49977     Cs of int_net2, pF
int2_feedback_pf         0.08332     Cf of int_net2, pF
int2_integrate_pf        1.00104     Ci of int_net2, pF
int2_gain_db             55          OTA gain of integrator 2, dB
int2_clip_v              0.25        integrator 2 swing each side, V
comparator_offset_v      0           comparator input offset, V
comparator_hysteresis_v  0           comparator hysteresis, V
latch_delay_ns           20          rising edge to decision, ns
noise                    1           0 turns every noise term off
noise_seed               1           seed of $dist_normal
fe_ktc_noise_v           0.28e-3     front-end kT/C at the output, V rms
ota_noise_v              0.80e-3     OTA with CDS at the output, V rms
int_ktc_noise_v          0.225e-3    sampling kT/C at each integrator, V rms
comparator_noise_v       0.5e-3      comparator input noise, V rms
=======================  ==========  ======================================

The integrator capacitors are those drawn in int_net and int_net2 at the
kit's typical MIM density, with their perimeter term. Only their ratios
enter. The noise terms are white and counted once per sample. The nominal
front-end and integrator terms spread the in-band budgets at 3 pF (-86, -77
and -88 dBFS) over the Nyquist band at OSR 64. ngspice has no periodic noise
analysis, so the kT/C terms are computed and the OTA term is an estimate from
.noise. The comparator's nominal noise is an estimate, and it is shaped by
the whole loop. The agreement with the transistors runs with noise 0.

Runs
----

`make model` runs two testbenches in Icarus. model/equations_tb.sv holds the
codes at 5 and 85 with 3.0 pF, noise off and vcm_fe fixed
(model/equations.params), and fails where the front end's sample per pF, the
first integrator's mean step for each decision or the ones density is more
than 1 % from the plan's numbers (0.25 V per pF each side at 1.2 V, a1 = 0.2,
full scale 5/6 VDD). It then switches the codes from an overload to zeros to
an overload to ones on an edge with int_rst, and fails unless the decisions
of the next four edges are 0, 0, 1, 1 (the old code's, the reset
integrator's, then the new code's from the third edge). It also checks that
a file with an unknown name and one with an unparsed line each stop the
model. model/lock_tb.sv then locks the
model with the canceller in normal mode at 3.0 pF from reset, prints the
cycles to each lock flag, both codes and the CPU of the run, and fails
without a fine lock within 2^21 cycles or away from codes 5 and 85 (three
fine codes either side).

Locks
-----

The lock testbench takes the sensor and the expected codes from plusargs
(+cs_pf, +coarse_expected, +fine_expected, +fine_tolerance, +limit) and the
MIM scale from a parameter file. The table gives the normal-mode locks of
commit 06443d3 with every other parameter nominal. Balance is the fine code
at which the charge equation gives zero, for the locked coarse code. The
five-MSB rule ends a fine search once the window's mean lies within 2^-8 of
full scale, which is 3.3 fine codes, so a lock up to three codes from balance
is expected.

=======  =====  ======  ====  =======  =======  ===========  =====
C_S      s      coarse  fine  balance  planned  fine lock    CPU
=======  =====  ======  ====  =======  =======  ===========  =====
3.0 pF   1.0    5       88    85.00    5, 85    458,752      7.7 s
1.5 pF   1.1    1       120   119.27   1, 120   393,216      6.6 s
1.5 pF   0.9    2       120   118.06   2, 119   393,216      6.3 s
6.0 pF   1.1    11      80    81.14    11, 81   327,680      5.5 s
6.0 pF   0.9    15      200   203.07   15, 204  524,288      8.9 s
=======  =====  ======  ====  =======  =======  ===========  =====

Fine lock is counted in rising edges from reset release, and coarse lock came
at edge 65,536 in every case. The lock at 3.0 pF is the same with noise off
and with seeds 2, 3 and 12345. The planned fine codes at 1.5 pF (×0.9) and
6.0 pF (×0.9) lie about one code above the balance, so the lock at 6.0 pF
(×0.9) falls outside three codes of the plan's 204 while it is 3.07 codes
from its balance.

`make lock-sweep` (model/lock_sweep_tb.sv) runs test-mode locks from reset
at 451 static values from 1.5 to 6 pF at MIM scales of 0.9, 1.0 and 1.1, and
prints the worst distance of a locked fine code from its balance. It fails
when a search does not lock within 4096 edges. The design notes (Test-mode
fine lock) give its result.

Not modelled
------------

The model holds no settling within a phase other than the front end's
fraction left at the end of phase 2, no Vctrl settling after a code change,
no movement of vcm_fe between the two phases (so the unselected C_C units
carry no charge), no static drop of vcm_fe with the C_A current other than
through vcm_fe_ratio, no OTA offsets of the integrators, no slewing or soft
saturation (swings are hard clips), no charge injection, no flicker noise
and no supply or temperature dependence beyond the parameters.
