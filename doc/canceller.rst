Offset canceller
================

The canceller (``rtl/canceller.sv``) finds the coarse code of the C_C bank and
the fine code of the Vctrl DAC from the comparator's decisions, and then
freezes both. It runs on vddd from the 1 MHz sampling clock and is reset
asynchronously by rst_n. The comparator bit and the force pin are called
``decision`` and ``force_codes`` in the RTL, because ``bit`` and ``force`` are
SystemVerilog keywords.

Ports
-----

============== ===== ==========================================================
Port           Dir   Function
============== ===== ==========================================================
clk            in    sampling clock, phase 1 while high
rst_n          in    asynchronous reset, active low
test_mode      in    16-cycle windows, raw bitstream on pdm
scan_en        in    shifts the shadow register from scan_in to scan_out
scan_in        in    serial input of the shadow register
force_codes    in    the shadow register drives both codes
decision       in    comparator bit (``bit`` of the readout)
coarse[3:0]    out   C_C code
fine[7:0]      out   Vctrl code
int_rst        out   resets both integrators for one whole cycle
pdm            out   output bitstream
coarse_lock    out   coarse search finished
fine_lock      out   fine search finished, both codes frozen
scan_out       out   serial output of the shadow register (its MSB)
============== ===== ==========================================================

Windows
-------

The search works in windows that each hold one code. A window's first cycle
is an int_rst cycle, in which both integrators are reset and the codes may
change. A decision is registered three rising edges after the edge that set
its code, so the decisions registered on the first three edges of a window
belong to the previous code and to the reset cycle, and they are discarded.
The rest are counted.

========================== ==================== ==========================
Setting                    Normal mode          Test mode
========================== ==================== ==========================
coarse window              2^14 cycles          16 cycles
fine window                2^16 cycles          16 cycles
counted decisions          window minus 3       13
coarse majority            ones counter MSB     ones counter MSB
fine majority              accumulator sign     ones counter MSB
lock on five equal MSBs    yes                  no
pdm before fine lock       1, 0, 1, 0 ...       raw bit
pdm after fine lock        raw bit              raw bit
========================== ==================== ==========================

The ones counter is 14 bits wide and is preset to one, so that its MSB (bit 13,
or bit 3 in test mode) marks a strict majority of ones among the odd number of
counted decisions. A 2^16 fine window would wrap it, so the fine direction in
normal mode is the sign of a 13-bit saturating accumulator that adds +1 for
every counted one and -1 for every counted zero.

Search
------

The coarse search is a successive approximation over the four C_C bits, MSB
first, starting at code 8. Each window sets the bit under test and keeps it
when the decisions hold a majority of ones, which means that the sensor charge
is still under-cancelled. The fine code is held at 213 during the coarse
search. coarse_lock rises after the fourth window.

The fine search then starts at code 128 with a step of 32 codes. A majority of
ones lowers the fine code and a majority of zeros raises it. The step halves
at each reversal of direction. fine_lock rises, and the codes stay as they
are, on a reversal at a step of one code, or in normal mode on a window whose
accumulator has five equal MSBs (a mean below 2^-8 of full scale). A move that
would take the fine code past 255 lowers the coarse code by one, and one past
0 raises it, and the fine search restarts at 128 with a step of 32. At coarse
code 0 or 15 a carry past that end is not taken, and the fine code stays at
its own end instead, so a stuck decision cannot cycle the bank.

int_rst stops once fine lock is reached, and no reset cycle is given at the
lock itself, since the codes do not change there.

Shadow register and forced codes
--------------------------------

The 12-bit shadow register holds {coarse, fine}. With scan_en low and
force_codes low it captures the live codes on every clock. With scan_en high
it shifts toward scan_out, which is its MSB (coarse[3] comes out first). It
does not capture while force_codes is high.

On the first rising edge that sees force_codes high, the shadow register's
value is loaded into a separate forced-code register, which drives both codes,
and int_rst is high for that one cycle. The search then stops and int_rst
stays low for as long as force_codes is high, whatever the shadow register
does, so a shift never reaches the codes. On the first edge that sees
force_codes low again, the codes return to the search's and int_rst is high
for that cycle. An unfinished search restarts its window there, and a locked
one stays frozen with int_rst low.

A tester forces codes as follows:

1. Shift the 12 bits in with scan_en high, MSB first.
2. On the same falling edge, raise force_codes and lower scan_en.
3. To load other codes, lower force_codes, shift them in, and raise
   force_codes again.

scan_en must not fall before force_codes rises, because the shadow register
captures the live codes on the first clock with both low.

Verification
------------

``tb/canceller_tb.sv`` runs the canceller around the real-number model
(``model/readout_model.sv``) at its nominal parameters, with the decisions
that a window must discard driven as X, so that a canceller which counts one
of them ends on unknown codes. Every code change of every case is checked to
land on an edge that starts an int_rst cycle. It prints ``failures = N``
(row logic_bench) and runs in about 45 s of one core.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Case
     - Expected
   * - Test-mode locks, 1.5 pF (x1.1, x0.9), 3.0 pF, 6.0 pF (x1.1, x0.9)
     - Coarse code of the plan, coarse lock after 64 edges, fine code within 32 codes of the balance
   * - Normal-mode locks, 1.5 pF (x1.1), 3.0 pF, 6.0 pF (x0.9)
     - Coarse code of the plan, fine code within 3.5 codes of the balance
   * - Carry from coarse 6 and 4 at 3.0 pF and at 2.55 pF (x0.9), test mode
     - Coarse code 5 at the end
   * - Decision stuck high and low, both modes
     - Codes 15 and 0, or 0 and 255, and no fine lock
   * - 6 and 7 ones of 13 at code 128, test mode
     - Fine 160 and 96, no lock
   * - 33,423 and 32,110 ones of 65,533, normal mode
     - Fine 96 and 160, no lock
   * - 8,191 ones of 16,381 in each coarse window
     - Coarse code as patterned
   * - Scan out after a lock
     - Both codes, MSB first
   * - Force after a lock, a shift while forced, force lowered, new forced codes
     - One int_rst cycle at each force edge and none in between
   * - Force raised and lowered mid-window
     - Search held while forced, then a lock

The test-mode fine tolerance and its cause are in the design notes
(Test-mode fine lock). ``tb/canceller_reset_tb.sv`` starts two cancellers, one
in each mode, with every input X, asserts rst_n and counts the X or Z output
bits on every clock edge of the two windows after release (row logic_reset).
Its mutant, the ones counter left out of the reset, is a planted fault of
the sign-off, as is the carry in the wrong direction, which the testbench
catches.

The logic is taken through the kit's stock OpenROAD flow by
``flow/run.tcl`` (config, SDC and track settings in ``flow/``), which stops
at the routed, filled design and then times it at the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners, one corner loaded at a time, with a
5 % derate and the flow's extracted parasitics. ``flow/report.tcl`` reads the
worst setup and hold slack and the routing, DRC and antenna violations. In
the CI run of commit 622e92d the routed canceller gave 398.21 ns of setup
slack, 0.116 ns of hold slack and no violation, in 160 s of CPU.
