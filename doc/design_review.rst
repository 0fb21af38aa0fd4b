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
     - None yet: the fine search is not built.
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
     - fe_settle at every corner, printing beta and gbw_mhz beside settle_ns.
   * - R5
     - Short-channel transmission gates with 0.54 V on both sides were off
       at ss_cold, so the sensor alone needed 780 ns to settle.
     - serious
     - Mid-rail switches use L of 0.3 um or more. The sense switch is
       0.55 kohm at ss_cold.
     - fe_settle at ss_cold with the real sense switch. No switch sweep
       bench yet.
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
     - None yet: the fine search is not built.
   * - R8
     - Each window counted the decisions of the reset cycle and of the
       previous code, which could move a result by 0.5 pF in test mode.
     - minor
     - The first three decisions of a window are discarded and the ones
       counter is preset so that its MSB marks a majority of those counted.
     - Canceller testbench (discarded decisions driven as X); coarse_lock.
