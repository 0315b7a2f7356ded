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

Review of the first landed loop
-------------------------------

A second review read the first landing: the eleven leaves, the RTL and the split loop bench, with a profile of
the transistor deck and a try of the README on a fresh clone. Each case was shown by a short simulation or a
worked case. A read of the revised plan added E1 to E7, worked by hand and with small recurrences.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - The whole transistor top cost 58 to 106 CPU s per simulated ns, 77 to 82% of it in an MMD built around
       eight kit flops with their parasitic networks, so ten reference cycles took 40 to 70 CPU minutes.
     - A lean MMD of our own TSPC cells (218 devices against 666, no kit cell), a fine DAC of 82 devices
       against 179, KLU, fits on the DCO with its loads and the MMD held where the fits do not need it, and a
       transistor run started from node voltages.
     - The loop bench prints ``top_cpu_s_per_ns`` from its transistor run and ``cpu_s`` for the whole bench.
   * - D2
     - serious
     - At ss and ff the whole top had no operating point.
     - ``rshunt=1e10`` in every loop deck with a ring or an MMD, and a first operating point at the looser
       tolerance that the transient then pins.
     - Loop bench at ss and ff.
   * - D3
     - serious
     - nc_iref had a second stable state that a supply dip, a slow ramp or a cold enable could leave it in.
     - A new core with headroom and a start-up that only pulls the core's diode, and a bias check after every
       loop deck's operating point.
     - iref bench rows ``iref_bias_error``, ``iref_settle``, ``iref_unit_current_p`` and
       ``iref_unit_current_n`` at every corner; ``check_bias`` in ``nookclock/loopbench.py``.
   * - D4
     - serious
     - nc_fine_load stepped the wrong way at every x15 to x16 and x31 to x32 code.
     - One source a bit or unit, each switch scaled with its source, a unit of 32 fins against bit 0's one.
     - dac bench row ``dac_monotonic`` at every corner. Under mismatch the DAC is not monotonic yet (open
       item ``dac-mismatch``).
   * - D5
     - serious
     - The transistor run's checks could not fail: the reference sat at zero phase while the detector flips at
       +9.8 ps, so every decision read early.
     - The transistor run places the reference at the settling run's phase, requires sign changes before its
       steps, steps the reference late and then early across the flip point, and checks from the waveform that
       the DCO answers a prop unit with the fitted sign and size.
     - Loop bench transistor run; ``tests/test_loopbench.py`` for its measurements.
   * - D6
     - serious
     - The detector's flip point lay about 10 ps from its reference input.
     - fb is weighed against the clock edge itself through matched ramps inside nc_strongarm, so the
       StrongARM's sampling delay drops out (doc/notes/pd-sampling-delay.md). The offset is the flip point at
       nc_bbpd's own pins, systematic part included.
     - pd bench row ``pd_offset`` at every corner, which prints ``systematic_ps``, ``mismatch_ps`` (worst of 32
       fixed seeds) and ``metastable_ps``; the planted fault of swapped StrongARM inputs.
   * - D7
     - serious
     - A 1.0 to 1.7% frequency error in lock was never flagged, since the slip window was re-based every 64
       cycles.
     - Net slips counted from the moment of lock.
     - ``tests/test_rtl_relock.py`` shift sweep from 0.5 to 3% of both signs.
   * - D8
     - serious
     - After loss of lock the loop did not re-acquire.
     - Re-acquisition with the sign of the failed test, no step down across a slip, and a watchdog that counts
       failures into cal_fail.
     - ``tests/test_rtl_relock.py`` at 0.8, 2 and 5% shifts.
   * - D9
     - serious
     - Half a band step took 353 to 369 cycles to lock.
     - The integrator is corrected by kick times mean decision at the end of every acquisition window.
     - ``tests/test_rtl_acquire.py``: 148 to 180 cycles. Under 150 every time is a listed miss (open item
       ``logic-acquire-150``).
   * - D10
     - serious
     - A shift of 0 kept the step-down test from ever passing.
     - A settling spread that scales with the gear's gain, and bad_write for unusable register values.
     - ``tests/test_rtl_acquire.py`` (``test_gear_ladder_settles_with_a_shift_of_zero``), ``tests/rtl/bench_regs.py``.
   * - D11
     - serious
     - The lock-detector tests passed on a stub that locks after any 64 slip-free cycles.
     - Cases with a slow ramp without slips and a 0.8% shift.
     - ``tests/test_rtl_lockdet.py`` (slow ramp) and ``tests/test_rtl_relock.py`` (0.8% shift).
   * - D12
     - moderate
     - Bursts of ratio writes kept loss of lock disarmed.
     - The disarmed time is bounded from the first write of a burst, and acquisition finishes before a step.
     - ``tests/test_rtl_steps.py``.
   * - D13
     - moderate
     - The settling run drove fb through 100 ohm, and the transistor run started from a rounded fine code.
     - The transistor run takes the integrator with its fraction, corrected from the period measured on
       transistors. Driving the settling run's fb through the MMD's output stage made the run stall or back up
       across d_cosim (``doc/notes/loop-settle-fb-stage.md``).
     - Loop bench transistor run. The output stage in the settling run is open item ``loop-settle-fb-stage``.
   * - D14
     - moderate
     - The off band capacitors' floating bottom plates drifted the period over tens of ns after a start.
     - A PMOS beside each capacitor ties the bottom plate of an off capacitor to the ring node (doc/notes/dco-band-plate-settling.md).
     - osc bench at every corner, which prints ``drift_ppm`` (period 18 to 20 ns after a start against 2 to
       4 ns) and ``band_settle_max_ppm``.
   * - E1
     - serious
     - A band search that reads its sign from the detector aliases.
     - Each trial's sign from the fb cycle count.
     - Band search (open item ``logic-band-search``).
   * - E2
     - serious
     - A ratio step that predicts only the band leaves up to a band step to the intermediate gear.
     - Band and fine predicted together, the step started in the gear that holds the remaining error.
     - Ratio steps (open item ``logic-ratio-step``).
   * - E3
     - serious
     - The integrator-slew test of loss of lock fired on the sequencer's own re-banks.
     - Slew measured on the frequency word, both windows restarted on re-arm.
     - ``tests/test_rtl_steps.py`` (``test_rebank_in_lock_leaves_loss_of_lock_quiet``).
   * - E4
     - serious
     - Lock could not fail in tracking.
     - Lock also needs the 64-cycle decision sum inside a bound and no slip.
     - ``tests/test_rtl_lockdet.py`` (``test_lock_waits_for_the_phase``, ``test_watchdog_counts_failed_attempts_into_cal_fail``).
   * - E5
     - serious
     - The CPU table was mis-added and did not fit CI on two cores.
     - A budget of about 200 CPU minutes with the faults' reruns.
     - Every bench prints ``cpu_s``; ``.ci/run`` prints its wall time.
   * - E6
     - moderate
     - A rounded hand-over code leaves more frequency error than a tracking kick holds.
     - The period is measured on transistors at the handed-over codes and the fine code and fraction are
       corrected from it.
     - Loop bench transistor run (``snap_*`` and ``tran_*`` lines of its log).
   * - E7
     - moderate
     - One intermediate gear left kick ratios of 4 to 23 a step.
     - As many gears as keep each step down at a ratio of 4 or less.
     - ``tests/test_rtl_acquire.py`` (``test_gear_ladder_steps_by_at_most_four``).

Review of the corners landing
-----------------------------

A fourth review read the landing with the lean MMD, the block benches at three corners, the loop model and the
sequencer. A logic reviewer ran the model's cold starts, ratio steps and tracking runs in a copy, and an analog
reviewer read every leaf netlist and ran the reference, the MMD and the duty bench at the crossings of the
specification's ranges. The faults lay in the model's glue, in the logic under the estimated device noise and in
the comparison with the transistors. A read of the plan as revised for them added H1 to H5, worked by hand, with
small recurrences, a timing run of the model and a sweep of one device.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - A trial stop left fb high: the model closed a due fb rise with a fall at the same instant and the glue
       sent the fall first, so the next trial counted one fb edge short and the search at N = 24 ended in
       cal_fail.
     - A stop drops every fb edge due after it, as the MMD's hold does, and the glue drives the model's ordered
       transitions.
     - ``tests/test_model_cocotb.py`` (``test_fb_pin_follows_the_model_through_trial_stops``,
       ``test_stop_drops_an_fb_edge_still_due``), both failing on the earlier glue; the model bench's
       ``cold_lock_us`` at tt, ss and ff; the logic bench.
   * - F2
     - serious
     - After a ratio step the gear could not hold the real prediction error (25 LSB at tt 18 to 19, 57 LSB at
       23 to 24) and nothing stepped back up: relock took up to 1.3 us.
     - Predictions with the fine law's bend taken out and the band step refined from each settled step, a 64 LSB
       ladder for commanded moves, and escalation by one and a half of the failed gear's kicks.
     - The model bench's ``relock_us`` and ``min_cycle_pct`` at tt, ss and ff with each step's prediction error
       and gear path; ``tests/test_rtl_steps.py``
       (``test_step_far_off_its_prediction_relocks_without_a_restart``,
       ``test_step_back_uses_the_band_step_refined_by_the_step_out``) and ``tests/test_rtl_relock.py``
       (``test_intermediate_gear_moves_up_on_a_one_sided_window``).
   * - F3
     - serious
     - The tracking default and the lock thresholds did not fit the estimated DCO noise, and the bench chose a
       tracking setting per corner from one noisy run.
     - One reset setting for every corner, thresholds chosen once by ``make tune`` from a tail fit over several
       ms of the noisy model, and the bandwidth from the jitter transfer over a pool of seeds.
     - The record written by ``make tune``; the model bench's ``track_bw_mhz`` with its spread and
       ``false_alarms_per_ms`` on an independent 1 ms at tt, ss and ff.
   * - F4
     - moderate
     - The glue read STATUS on write cycles and traced a cal_fail that never happened.
     - STATUS is read on read cycles only.
     - ``tests/test_model_cocotb.py`` (``test_status_bits_are_read_on_read_cycles``,
       ``test_status_word_keeps_the_last_read_on_other_cycles``).
   * - F5
     - serious
     - model_agreement could not fail: a copy with the kick's sign swapped scored better than the right one.
     - Compare the loop's response, prop in tracking and fine in an intermediate gear, with sign-swapped copies
       shown beyond 100%.
     - The loop bench's ``step_error_pct``, the worse of the prop part (tracking cycles 0 to 7) and the fine part
       (edges 8 to 14 in the first intermediate gear), and copies with the prop and the fine kick's sign swapped
       (``tests/faults/loop_prop_sign.patch``, ``loop_fine_sign.patch``), which scored 189.5 and 140.6% at tt
       (``doc/notes/loop-model-comparison.md``). The model bench's own prop unit is still the settled one
       (``model-prop-unit`` in ``signoff/pending``).
   * - F6
     - serious
     - At tt and ff the model's noise came from records of hand runs.
     - The model bench runs the noise estimate at every corner.
     - The model bench at tt, ss and ff (``jitter_C/phase_noise_C.json`` in its run folder);
       ``tests/test_modelbench.py`` (``test_noise_estimate_runs_at_every_corner_and_keeps_its_record``);
       the detector's estimate at ff in ``doc/notes/jitter-detector-ff.md``.
   * - F7
     - moderate
     - The reference's noise through vbp and vbn is the largest DCO source at every corner.
     - Filter the bias where it enters the DCO. Deferred until every row of the specification stands, since the
       jitter row is met with 2.8 times margin.
     - Waits (``jitter-iref-noise``).
   * - F8
     - moderate
     - No deck loads fb with the slip counter's clock inputs.
     - fb's real load in every deck that drives it.
     - ``spice/nc_slip_load.sp`` (a tap buffer into the 12 flops' clock pins) in the top, the pd decks, the MMD decks
       and the DCO decks with the whole MMD; the pd bench at tt, ss and ff (``doc/notes/pd-slip-load.md``).
   * - F9
     - serious
     - The fine DAC is not monotonic under mismatch.
     - A two-level thermometer DAC with current division.
     - Open (``dac-mismatch``). A two-level DAC is designed, but its DC sweeps and its operating point at
       ss -40 C fail (``doc/notes/dco-fine-dac-two-level.md``).
   * - F10
     - serious
     - The bias check keys its window to the corner's name, so no bench runs at the crossings.
     - Derive the window from the run's conditions and run each bench at both crossings.
     - ``deck.bias_windows`` about a clean enable of nc_iref at the run's own point, ``tests/test_deck.py`` and the
       planted ``tests/faults/iref_stuck_osc.patch``; ``make crossings`` and ``doc/crossings.md``. The model
       bench's fit windows still follow the corner (``model-bench-off-corners``).
   * - F11
     - serious
     - The loop bench has no headroom on its time-out on a slower machine.
     - A cheaper whole-top deck, its cost stated against a DCO-alone deck in the same run.
     - The loop bench prints its CPU by part and ``top_cost_ratio`` against a DCO-alone deck in the same run.
       Still over its budget (``loop-cpu``).
   * - H1
     - serious
     - Escalation alone cannot absorb a step's error, and a re-bank at the window edge left about 12 LSB.
     - Commanded moves never restart the ring and enter a gear whose kick bounds their error; a re-bank counts
       the band step with the local fine gain and restarts the loss-of-lock windows.
     - The model bench's ratio steps and its run across two re-banks at tt, ss and ff;
       ``tests/test_rtl_sequence.py`` (``test_rebanks_follow_a_slow_drift``).
   * - H2
     - serious
     - A bias filter slow enough for the ring's noise to dominate cannot settle before the band search.
     - A switch shorts the filter's resistor until the search starts.
     - Waits with F7.
   * - H3
     - serious
     - The model bench could not hold 1 ms runs and the estimate at three corners in its budget, and a threshold
       at one run's maximum is exceeded in most other runs.
     - Thresholds chosen in a recorded make target with a tail-fit margin, checked on an independent 1 ms run;
       the model bench budgeted at 12 CPU minutes a corner.
     - ``make tune`` and its record; the model bench's ``cpu_s``.
   * - H4
     - serious
     - A comparison in an intermediate gear never moves prop, so a prop-swapped loop scores like the right one.
     - Two parts, the prop response in tracking and a step in an intermediate gear.
     - With F5.
   * - H5
     - serious
     - A binary low section cannot make the fine DAC monotonic at the worst of 32 seeds.
     - A two-level thermometer DAC with current division.
     - Open with F9.
   * - H6
     - serious
     - A band bit switched while the ring runs drew charge from the node: 96.2% at tt.
     - Bits pass gates open in the node's low phase; a late change still fails at ss -40 C (96.82%, open;
       doc/notes/dco-band-switch-kick.md).
     - ``band_switch_min_cycle``, ``band_phase_min_cycle*``, the model's band kick.
