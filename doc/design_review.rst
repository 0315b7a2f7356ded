Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and worked only from the
requirements and the plan. They worked concrete cases through it by hand and with small recurrences of the loop
logic, and reported each fault with its failing case. A second read of the plan and the specification added the
cases C1 to C4. Nothing in either read was simulated. The table keeps the outcome and says which test or run
covers each case today, or which part will cover it once it is built. Parts that are not built yet are on the
list of open items, ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Lock on a window free of long decision runs, and loss of lock on 16 equal decisions. In tracking the
       phase error stays correlated for 4 to 20 cycles, so such runs are routine: lock would take 1 to 30 us
       and loss of lock would fire while tracking, kicking a running tile clock.
     - Lock when the integrator stays within 2 LSB of its mean for 64 tracking cycles. Loss of lock on
       integrator slew or on the 256-cycle decision sum, armed only after lock.
     - ``tests/test_rtl_lockdet.py`` drives ``nc_lockdet`` from a noisy recurrence for 100,000 tracking
       cycles and reports the false-alarm rate and the delay from settling to lock. The model bench's
       long-run figure at every corner comes with the model (open item ``bench-model``).
   * - R2
     - serious
     - Band search with one-cycle trials. The MMD restart adds up to one DCO period, so near N = 16 a trial
       that is 5% fast reads slow often enough to end the search outside the fine range.
     - Each trial restarts the ring and the MMD on one reference edge, two redundant trials at the end, and a
       railed acquisition re-banks before cal_fail.
     - Band search (open item ``logic-band-search``) and the model's cold start at every ratio and corner.
   * - R3
     - serious
     - Gear shift on a count of sign changes. A kick-held loop with one cycle of delay settles into
       +++---, so the shift comes late or by chance, with the integrator 10 to 40 LSB off.
     - A gear ladder that steps down on integrator settling, with the integrator corrected by the kick times
       the mean decision.
     - ``tests/test_rtl_gears.py`` runs the RTL on a noiseless and a noisy recurrence through the ladder.
   * - R4
     - serious
     - An 80-cycle all-transistor run cannot show lock, which needs 160 to 600 cycles to acquire and qualify,
       at 60 to 225 CPU minutes a corner.
     - The split loop bench: a settling run with behavioural DCO and MMD fitted at the corner, then 20 cycles
       on transistors started in lock.
     - Loop bench (``nookclock/loopbench.py``), run by signoff at every corner.
   * - R5
     - serious
     - The benches' CPU time summed to more than 100 minutes before the faults.
     - One transient that steps the oscillator codes, fits only where a bench needs them, and every bench
       printing its CPU seconds.
     - The loop bench prints ``cpu_s``. ``.ci/run`` prints its wall time.
   * - R6
     - serious
     - A table of absolute codes goes stale with temperature, so a repeated step up breaks the 97% rule.
     - Each step is predicted from the present codes and the local period per band code, rounded to the slow
       side for a step up.
     - Ratio-step sequence (open item ``logic-ratio-step``) and the model's steps after a temperature ramp.
   * - R7
     - serious
     - The fine code kept only 32 LSB of headroom, while a predicted step can need a whole band step.
     - A fine window with 1.3 measured band steps of headroom at each end, re-banking in acquisition too.
     - Re-banking (open item ``logic-rebanking``) and the model's steps from both window edges.
   * - R8
     - moderate
     - Re-banking moved the fine code by a design value of the band step, which varies about four times over
       codes and corners.
     - The move uses the band step measured at this corner.
     - Re-banking (open item ``logic-rebanking``) and a logic bench temperature ramp.
   * - R9
     - serious
     - Relock by the flag took at least 136 cycles, the flag was undefined during a step, and a realign added
       up to one DCO period of phase error.
     - Lock stays asserted through a commanded step with settling set. The band jump and the new modulus are
       applied together at the end of an MMD cycle.
     - The RTL keeps lock and sets settling on a ratio write (``tests/test_rtl_regs.py``). The relock figure
       waits for the model (open item ``bench-model``).
   * - R10
     - moderate
     - An unsigned 3-bit prop code gives only 3.5 units about its mean, so the bandwidth falls under 2 MHz.
     - Signed prop of 1 to 7 units about a thermometer resting at 8 units.
     - ``tests/test_rtl_gears.py`` sees prop at 8 + k and 8 - k. The loop bench's transistor run checks the
       kick's sign after a 5 ps phase step.
   * - R11
     - moderate
     - The plan took a fine LSB to be smaller than the tracking kick, and the noiseless pattern as ++--.
     - The sigma-delta bounds the fine LSB's phase error, and the limit cycle is 3 kicks plus that wobble.
     - Loop bench ``limit_cycle_pp_ps``.
   * - C1
     - serious
     - Locked at N = 24, a fast supply drop slows the ring 5%. fb then slips about 200 ps a cycle, the
       decisions split evenly over each 20-cycle beat, the integrator hardly moves and neither loss-of-lock
       test fires, while the lock test still passes.
     - A Gray-coded fb cycle counter, synchronised into the reference domain and compared with a reference
       count. A slip blocks lock and fires loss of lock.
     - ``tests/test_rtl_lockdet.py`` applies a fast 5% frequency shift in lock.
   * - C2
     - serious
     - First band-search trials with W = 4. At code 128 of a 3.8 to 6.3 GHz bank the ring runs at 4.74 GHz,
       its fourth fb edge at N = 24 comes at 20.3 ns, and the detector samples at 16 ns while fb is still
       high from the third edge. The slow ring reads fast and the MSB is lost.
     - Trial windows W = 1, 2, 4, 4, 8, 8, 16, 16 so the largest remaining error cannot alias, and a model
       detector that samples the fb level at the reference edge as the StrongARM does.
     - Band search (open item ``logic-band-search``). The rule is written at the stub in ``rtl/nc_seq.sv``.
       It replaces the W of at least 4 of R2, which assumed a restart that adds up to one DCO period. With
       the asynchronous hold of C3 the restart latency is fixed, so a short first trial is safe.
   * - C3
     - serious
     - A synchronous MMD hold cannot set the count while the ring is stopped, so after a restart the first fb
       edge can be off by up to N DCO periods.
     - ``hold`` of ``nc_div23`` is an asynchronous, static reset of every storage node, released with the ring.
     - ``benches/mmd_restart.sp`` restarts three MMDs from different states and prints the spread of their
       first fb edges.
   * - C4
     - serious
     - The tracking kick was chosen per corner, but a tile does not know its corner. With the plan's spreads of
       gain and detector noise, two units give 1.5 MHz at the slow corner and three give 11.4 MHz at the fast
       one, so no single value holds 2 to 10 MHz.
     - One kick for every corner, with a narrower gain spread, or a kick that adapts from decision statistics,
       run in every row.
     - The model bench (open item ``logic-kick-over-corners``).
   * - B1
     - moderate
     - Found while building the logic. In tracking the integral gain is 1/32 LSB a decision, so the integrator
       moves at most 8 LSB in 256 cycles and the 16 LSB slew test of R1 can never fire there.
     - None yet. In tracking the decision-sum test and the slip counter of C1 carry loss of lock. The slew and
       decision-sum limits are parameters of ``nc_ctrl``, to be set from the noisy model at every corner.
     - ``tests/test_rtl_slip.py`` shows a 5% shift caught by the slip counter alone. Setting the limits waits
       for the model (open item ``bench-model``).
