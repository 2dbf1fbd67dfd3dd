Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who were given only the
requirements and the plan and who worked concrete cases through it by hand. Each row below is a
failing case that they showed, with the fix that the design carries and the run that covers it. A
run named as pending is listed in ``signoff/pending`` until it exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With injection on, the ring no longer integrates its frequency error, so a loop sized for a
       free-running ring keeps only 26 to 58 kHz of bandwidth and a 40-cycle run keeps its preset
       error.
     - serious
     - Two gears. Acquisition uses 10 uA into 17 kOhm with injection off. Tracking uses about
       250 uA with most of R shorted. Injection is one-sided, so the ring locks to one crossing.
     - ``loop`` bench, which starts 5 mV off the control voltage that gives 1.2 GHz
       (``freq_error_ppm``, ``dj_pp_ps``). Bandwidth and margin of both gears: ``model`` bench
       (pending).
   * - R2
     - After calibration or standby the divider returns ``fb`` whole ring periods from ``refd``,
       and the loop can only slip cycles while a count-based flag already reads lock.
     - serious
     - ``div_hold`` resets ``cml_div2``, ``tspc_div`` and the retiming flop, and ``tspc_div``
       releases them on the first ``refd`` edge retimed on ``ckr``.
     - ``loop`` bench releases the divider from hold after seven reference edges of injection and
       prints ``first_fb_error_ps`` (17 ps at tt, 4.3 ps at ss_hot and 5.7 ps at ff_cold, row
       ``first_fb_error``). The ``tspc_div`` bench times the release at the corners and
       crossings. Model and logic cases
       for standby exit and a failing final code are pending.
   * - R3
     - Lock judged by 16-cycle counts reads right for errors 40 to 60 times the injection's lock
       range, so calibration counts an unlocked ring.
     - serious
     - Lock window: two kit flip-flops in ``pfd`` sample ``fb`` at ``refd`` plus and minus
       100 ps. Lock and calibration steps are judged on count and window together.
     - ``pfd`` design bench (window edges). Logic bench cases pending.
   * - R4
     - Band search at the preset found no band at ss_hot, and at ff_cold a self-oscillating
       divider made the slowest band count high.
     - serious
     - Range is designed at the preset. The search starts two bands below the typical band,
       rejects counts that did not rise or exceed 1.25 times the target, and restarts once after
       an acquisition time-out.
     - ``ring`` bench prints the range at both temperature ends. Logic bench cases pending.
   * - R5
     - A tail current that follows the constant-gm bias rises 1.5 to 2.2 times from -40 to
       125 C, more than one band tunes.
     - serious
     - ``ring_vtoi`` cancels the ring's temperature drift to within 7%. Loss of lock restarts
       band search.
     - ``ring`` bench ``drift_pct`` (project row ``ring_drift``). Model run with a temperature
       ramp pending.
   * - R6
     - Calibration could leave less than 3 dB, and a divider calibrated at one swing loses margin
       at a lower one.
     - serious
     - DAC steps of at least 1.5 times, two spare codes at the slow corner, ``cal_fail`` when the
       top code is the lowest good code, and the margin judged at each swing less 5%.
     - ``divider`` bench (``margin_min_db`` at every corner and in five mismatch samples).
       Across the failing edge one code moves the downward sensitivity by 6.7 dB at 0.6 GHz and
       11.2 dB at 1.2 GHz (tt). Above the edge the curve flattens, so ``code_step_min_db``
       (chosen code against the lowest good one) reads 1.0 dB, and the margin is held by keeping
       that floor low. Logic case pending.
   * - R7
     - A stopped reference leaves the pump driving the control voltage while the logic has no
       clock.
     - serious
     - A watchdog in the ``fb`` domain clears ``cp_en`` and ``inj_en`` and raises ``ref_lost``.
     - Logic bench case pending.
   * - R8
     - Nothing led back to band search after a change of N, a loss of lock or a standby that began
       before lock.
     - serious
     - Each of the three restarts band search.
     - Logic bench cases pending.
   * - R9
     - At ff, 1.89 V and 125 C the filter leaks enough in 50 us of standby to move the ring out of
       the injection's lock range.
     - serious
     - Filter and pump leakage in standby is held under 3 nA at that corner.
     - ``cp`` design bench at ff, 1.89 V and 125 C. The relock row of the model is pending.
   * - R10
     - The CPU time of CI was underestimated at about 283 CPU minutes.
     - minor
     - Short corner runs, reduced mismatch samples and faults aimed at short benches.
     - CI wall time is recorded with each landing.
   * - R11
     - The deterministic jitter budget summed to 14.3 ps, 0.7 ps from the limit.
     - minor
     - Budget at beta of 0.3 with the replica mismatch under 10 ps, which gives 9.4 ps.
     - ``loop`` bench prints the static offset at the PFD (``pfd_offset_ps``).

Second review
-------------

A second reading of the plan found the cases below. Their status is given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Band search keeps the first band whose count reaches the target, which can be a band that
       cannot tune down to it (a count of 38 of 32 is below the miscount limit). Acquisition then
       times out and ``cal_fail`` is set on a good die.
     - serious
     - When a count first reaches the target, the logic compares it with the count of the band
       below and keeps the nearer band. The search starts low enough that a band below is always
       counted.
     - Logic bench case pending (the logic is not built).
   * - S2
     - The middle 70% of a band leaves about 4% of tuning beyond the target, while the ring may
       drift 7% over temperature, so a die locked cold loses lock as it warms.
     - serious
     - The band chosen at one temperature end must still reach the target at the other.
     - ``ring`` bench row ``ring_held_band``: 10.9% of tuning left at tt and 11.8% at ss_hot,
       but 4.9% short at ff_cold, where 1.2 GHz sits at 82% of band 4 when cold. The case holds
       for this ring and is listed as pending.
   * - S3
     - The pump stays on during ``div_hold``, so the first ``refd`` edge drives 13 ns of UP into
       the filter and moves the ring 2.2%, ten times the lock range.
     - serious
     - ``div_rst`` also resets the PFD flops, so no UP is stored while the divider is held and
       the first ``fb`` after release pairs with its own ``refd`` edge. The logic is to keep
       ``cp_en`` low from before ``div_hold`` until that pair has cleared the PFD.
     - ``loop`` bench: the pump is enabled during the hold and the first ``fb`` after release
       lands 10 ps from ``refd`` at tt (``first_fb_error_ps``). Logic bench case pending.
   * - S4
     - Retiming on ``ckr`` alone slips a whole ring period where the divider path approaches the
       833 ps period at the slow corner or at some DAC codes.
     - serious
     - ``tspc_div`` retimes first on the divide-by-2 clock and then on ``ckr``, with budgeted
       setup and hold.
     - ``tspc_div`` design bench margins: 144 ps of rising-data setup at ss_hot with a 1.2 GHz
       ring, and a 6 ps miss for falling data there, which only delays the falling edge of
       ``fb`` (listed as pending).
   * - S5
     - No bench powers up the bias generator or restarts the ring, so cold start and relock rest on
       assumed times, and a constant-gm generator stuck at zero current passes every row.
     - serious
     - Start-up of ``bias_gen`` is simulated on supply ramps. The model's cold start and relock are
       to take the measured bias start-up and ring settling times and fail where either never
       settles.
     - ``bias_gen`` design bench. Model rows pending.
   * - S6
     - Restarts enter at band search and skip the settings that only the Reset step makes (filter
       preset, pump and injection off, top code, acquisition gear).
     - serious
     - Every entry to band search applies the Reset step's settings, all but the bias wait.
     - Logic bench cases pending (a MULT write from 8 to 16 and an acquisition retry).

Review of the first loop
------------------------

The first closed loop on transistors was reviewed by rerunning its benches on a clean tree and
probing its deck, and the plan of the work that followed was read once more. The cases are
below, with the run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Injection in the loop was about 20 times weaker than an ideal pulse showed, because the
       kit-cell pulse is short and low and the injection device competed with the input pair at
       the ring's common mode.
     - serious
     - The pulse switches a current source of its own, mirrored from ``vbn`` at about 0.2 of the
       tail current, with a second leg for the slow bands. Strength is measured with
       ``inj_pulse`` driving the ring.
     - ``ring`` bench ``inject_advance_cycles`` and ``inject_retard_cycles`` at 0.6 and 1.2 GHz
       at both temperature ends (rows ``inject_advance``, ``inject_retard``).
   * - R13
     - The preset came from a ring that had not settled, so the loop started about 1% off.
     - serious
     - Presets are solved in ring-level decks at the loop's own time step, after the ring has
       settled, and the divider is released only once it has. The replica's swing loop and the
       V-to-I start within tens of ns of ``en``.
     - ``ring`` bench ``settle_ns``, ``loop`` bench ``preset_settle_ns`` and
       ``freerun_before_release_ppm``.
   * - R14
     - The pump was not charge-neutral into the real filter, and its dummy follower sat 45 mV
       off ``vctrl``.
     - serious
     - The pump bias stays up when ``cp_en`` is low, the follower is faster and balanced, each
       gear has its own steering pair driven make-before-break, and the tracking gear gives
       440 uA.
     - ``pump`` bench (rows ``pump_gain``, ``pump_follower_offset``,
       ``pump_standing_current``).
   * - R15
     - The inverter-chain replica did not track the CML-to-CMOS path, and the first ``fb`` after
       release landed 3.5 ns off at ss_hot.
     - serious
     - ``tspc_div`` releases the divider a reference cycle before the counter, so the divider
       buffer has settled and the divider's phase is fixed. The clock comes from the rising ring
       crossing that injection locks beside the pulse centre, so the replica copies a fixed
       delay. ``fb`` drives copies of the gates on ``refd``, and the replica's inverter chain is
       trimmed against the loop. A replica built from a ``cml2cmos`` copy was tried and not
       taken. ``div_hold`` falls after seven reference edges of injection.
     - ``loop`` bench ``first_fb_error_ps`` (row ``first_fb_error``) and
       ``inject_correction_ps`` (row ``inject_correction``). The ``align`` bench with
       mismatch samples is listed in ``signoff/pending`` until it exists.
   * - R16
     - The extractor judged the worst single period of a step and compared edge counts as
       floating-point numbers.
     - minor
     - Each step is judged by its mean period, the worst period is reported beside it, and edge
       counts are integers.
     - Extractor tests with a noisy step just inside 1% and a window with exactly the least
       count.
   * - R17
     - The loop bench at ff_cold passed its time limit on a busy machine.
     - minor
     - Presets run on ring-level decks without the divider logic and pump, and the code search
       is one transient.
     - ``loop`` bench ``cpu_min`` at every corner (14.5 to 17.6 minutes on a busy machine with
       KLU, pending).
   * - R18
     - The loop bench with its later step and ripple cycles would pass its limit.
     - serious
     - Presets from ring-level decks that settle once, and one transient a corner.
     - ``loop`` bench ``preset_cpu_min`` and ``cpu_min``.
   * - R19
     - A beta window of 0.3 to 0.6 cannot fit the 0.5 to 2 MHz bandwidth.
     - serious
     - Beta 0.3 to 0.45 and a tracking pump of 420 uA.
     - ``ring`` bench ``inject_beta`` (row ``inject_beta``, pending: 0.37 to 0.49, with four
       of twelve points above 0.45 at -40 C).
   * - R20
     - The PFD's mean error cannot show a replica error.
     - serious
     - The injection's correction per reference cycle is measured directly.
     - ``loop`` bench ``inject_correction_ps`` (row ``inject_correction``).
   * - R21
     - A 5 mV start leaves 8 to 10 ps of drift in cycles 30 to 40.
     - serious
     - The corner run starts from presets solved within 1 mV and the 200 ps reference shift.
     - ``loop`` bench ``drift_ps`` beside ``dj_pp_ps`` (rows ``lock_typical``,
       ``lock_corners``, ``deterministic_jitter``).
   * - R22
     - An override entry through the Reset settings kicks ``vctrl``, and no step of the sequence
       fits a run that starts locked.
     - serious
     - A test entry at reset release, then a release-and-track path.
     - Logic bench case pending (the logic is not built).
   * - R23
     - The filter preset, the retiming setup, the first-edge limit, the swing margin and the
       crossings had no owner or number.
     - minor
     - Preset within 1 us, retiming setup at least 30 ps, first edge within 75 ps, least swing
       at least 0.37 V, and the crossings run before the corners close.
     - ``pump`` bench ``preset_us`` (row ``filter_preset``), ``retime`` bench (row
       ``retime_setup``), ``ring`` bench (row ``ring_swing_floor``) and
       ``doc/crossings.rst``.

Review of the corner runs
-------------------------

The corner runs of the closed loop were read cycle by cycle, and a probe deck of the ring with its
divider and buffer was run at ss_hot and 125 C. The cases are below, with the run that now covers
each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The ss_hot run had not settled at cycle 40: ``vctrl`` still fell 0.14 mV a reference
       cycle while ``fb`` held 20 ps ahead of ``refd``. The bottom plates of the switched-off band
       capacitors floated, so the ring drifted for hundreds of ns and came back 2 to 3% away after
       a start from standby.
     - serious
     - Each off plate is tied to its own top plate by a PMOS gated by its band bit; the band legs
       are recentred around it.
     - ``ring`` bench ``restart_shift_ppm`` at both temperature ends (row ``restart_shift``),
       ``loop`` bench ``freerun_drift_ppm`` at every corner (row ``freerun_drift``).
   * - R25
     - The ring ran 550 to 1300 ppm slower with the divider held than dividing, so every corner
       run started that far off after the release and every ``div_hold`` pulse kicks the ring.
     - serious
     - The divider's reset pulls ``qmn`` up through a PMOS instead of pulling ``qm`` and
       ``outp`` down, so no conducting device leaves saturation while held. Presets are solved
       with the divider running, at the detuning that the locked loop holds (R32).
     - ``loop`` bench ``hold_shift_ppm`` (row ``hold_shift``), ``start_error_ppm`` (row
       ``start_error``) and ``preset_offset_mv``.
   * - R26
     - At ff devices, 125 C and 1.71 V the counter was released while ``ck`` was high and the
       first ``fb`` landed four ring periods late.
     - serious
     - The counter is released after a fall of ``ckr``, with its reset count trimmed by the count
       that it no longer takes.
     - ``release`` bench ``first_fb_ps`` at N = 8 and 16, 0.6 and 1.2 GHz, both supply ends and
       both temperature ends of every corner (row ``release_first_fb``).
   * - R27
     - At ss devices, -40 C and 1.71 V the tracking gear's switch left 8.7 kOhm where about
       1 kOhm was designed.
     - serious
     - An NMOS gear switch at ``vss`` below C1, with the resistor above it.
     - ``pump`` bench ``tracking_resistance_ohm``; ``model`` bench bandwidth and phase margin at
       slow-cold and fast-hot at low supply (rows ``loop_bandwidth_*_slow_cold``,
       ``loop_bandwidth_*_fast_hot``, ``loop_phase_margin_*``).
   * - R28
     - The output edge beside each injection pulse sits 6 to 6.5 ps early against its
       neighbours, which sets most of the deterministic jitter.
     - margin
     - Not a failure of any row; no circuit change yet.
     - ``loop`` bench ``tie_position_00_ps`` to ``tie_position_15_ps`` and
       ``tie_position_pp_ps`` beside ``dj_pp_ps``.

Review of the plan of work after the locked loop
------------------------------------------------

The plan of the work that followed the locked loop was read once more against the CPU time of
each run, the logic's entry into a loop that starts near lock, and the layout that comes next.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - One transient carrying 40 cycles, the step, 20 cycles and 20 ripple cycles is 80 cycles,
       over 30 CPU minutes at ff_cold, and ripple cycles after the step have no settled cycles
       to be compared with.
     - serious
     - Two transients side by side from the same presets, each with its 40 settling cycles. One
       takes the step and 20 cycles, the other 20 ripple cycles judged against its own cycles
       21 to 40.
     - The two transients, which are not in the sign-off ``loop`` bench yet because each takes
       33 to 37 CPU minutes (``signoff/pending``, ``model_agreement``).
   * - R30
     - The planned work broke the CPU budget, about 400 to 460 CPU minutes against 260.
     - serious
     - A CPU table with every run, crossing rows limited by ``corners``, and a ceiling of
       15 CPU minutes for the random-jitter runs at tt.
     - CPU by bench with every CI run (``nemtrak.cpu_by_bench`` in ``.ci/run``).
   * - R31
     - A test entry that sets band, code and state one cycle after the reset leaves the filter
       preset on for that cycle, which moves ``vctrl`` at ff_cold by about 20 mV.
     - serious
     - The test entry is read from tied inputs during reset, so the outputs hold the loop's
       starting state from time zero, and ``div_hold`` falls after CFG_HOLD reference edges.
     - Logic case ``test_entry``. The closed loop with the controller through d_cosim prints
       ``vctrl_start_v`` and ``vctrl_release_v`` (design runs at tt and ss_hot, not yet in the
       sign-off bench).
   * - R32
     - Forty cycles could not settle to 10 ppm from the start that the presets allowed, because
       the locked loop holds a static detuning of about 200 ppm.
     - serious
     - Presets are solved within 0.3 mV of the detuning that the locked loop holds, read from an
       injection-only run.
     - ``loop`` bench ``start_error_ppm`` (row ``start_error``, pending) beside
       ``freerun_drift_ppm`` (row ``freerun_drift``).
   * - R33
     - No run reached the calibration's step-up, because the model divider restarted cleanly
       after ``div_hold``.
     - serious
     - The model divider takes its first-period stretch after reset, by code, from short
       restart runs.
     - Logic case ``confirm_stretch`` and the ``model`` bench's ``code_1g2_model``.
   * - R34
     - A circuit fault planted in the divider schematic stops working once the divider is drawn.
     - minor
     - The circuit fault that a short bench catches goes into the pump, which stays a schematic.
     - The pump fault of ``signoff/nemtrak.toml``, caught by the ``pump`` bench.

Review of the model, the logic and the random-jitter estimate
-------------------------------------------------------------

The tree with the model bench, the controller and the random-jitter estimate was rerun on a
clean clone, the jitter estimate's equations were checked against its own densities, and the
controller's RTL was driven from a testbench and plant written apart from the project's.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R35
     - The shared bias of the ring sets 36.1 of the 36.6 ps of random jitter at tt. The stages
       move by -7.4 GHz/V on ``vbn`` and -6.7 GHz/V on ``vbp``, and the flicker of the V-to-I
       and the swing replica reaches every stage at once.
     - serious
     - Each tail is split into a filtered fixed part and a tuning part from the V-to-I on
       larger devices. Not built yet.
     - ``model`` bench ``rj_rms_ps`` with each path's share (row ``random_jitter``, pending).
   * - R36
     - The ring bench has no load on ``inj``, so its pulse is a third stronger than in the
       analog top, and beta in the loop is 0.17 to 0.31, which raises the tracking bandwidth
       above 2 MHz at ss_hot and slow-cold.
     - serious
     - The ring bench carries the top's load on ``inj``, and the switch is driven through a
       tapered chain sized for that load. Not built yet.
     - Ring bench injection rows, ``loop_bandwidth_high`` and
       ``loop_bandwidth_high_slow_cold`` (pending).
   * - R37
     - A MULT write or a restart that lands 2 to 9 reference edges after a standby exit is lost,
       and the controller sits in Lock with no flag.
     - serious
     - Every MULT write and restart returns to band search in every state and phase.
     - Logic cases ``standby_exit_mult`` and ``standby_exit_restart``.
   * - R38
     - Lock had no time-out after a standby exit, so a ring that does not relock leaves the
       controller in Lock with nothing raised.
     - serious
     - The window must hold within CFG_RELOCK reference cycles of the exit (150 by default),
       else band search restarts and the sticky loss-of-lock bit is set.
     - Logic cases ``standby_fb_stopped`` and ``standby_off_range``.
   * - R39
     - A standby request written while ``cal_fail`` is held is ignored.
     - serious
     - Standby is honoured in every state.
     - Logic case ``standby_after_cal_fail``.
   * - R40
     - While the reference is stopped, ``locked`` stays high for the whole outage.
     - serious
     - The watchdog holds ``locked`` low with ``cp_en`` and ``inj_en``.
     - Logic case ``reference_outage``.
   * - R41
     - The relock row at 125 C reran the whole model bench at ss_hot, whose own temperature is
       125 C, as a second and identical condition.
     - minor
     - The row is split so that ss_hot is judged at its own condition.
     - Rows ``relock`` and ``relock_slow_hot``.

Review of the plan of work after the model and logic
----------------------------------------------------

The plan with its split-tail bias, stronger pulse and standby paragraphs was worked through by
hand once more.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R42
     - A tuning part of 15% with ``vbp`` held tunes each band only about 1.12:1, too little for
       the range with the held band kept.
     - serious
     - The tuning part is sized from the range, about 28%, with a tuning leg beside each PMOS
       load so that the swing holds.
     - Ring bench range, overlap, held-band and swing rows on the split tail, which is not
       built yet.
   * - R43
     - The random-jitter budget did not add up: a twentieth of the first design's bias noise
       power is 8.1 ps, not 5.
     - serious
     - Budgets at beta 0.31. The tuning path is held to about a fiftieth of the first design's
       bias noise power, with devices of about 20 times its area.
     - ``model`` bench ``random_jitter`` with each path's share, on the split tail (not built
       yet).
   * - R44
     - A stronger pulse pulls the edge that it overlaps more, which would take deterministic
       jitter past 15 ps at ss_hot.
     - serious
     - The output clock is taken from a stage that the pulse does not pull before the pulse is
       strengthened.
     - ``loop`` bench ``dj_pp_ps`` and the time interval error by position, after the output
       is moved (not built yet).
   * - R45
     - With the fixed tails filtered, a standby exit kicks the filtered nodes for about 5 us,
       and a lock time-out of 64 cycles would cut off a relock inside its own budget.
     - serious
     - A start-up short across the filter resistors at every ring enable. The lock time-out
       after an exit is 150 reference cycles by default.
     - Logic case ``standby_fb_stopped`` for the time-out. ``restart_shift_ppm`` and
       ``relock_us`` on the split tail, which is not built yet.
   * - R46
     - Two 60-cycle transients at 0.5 to 0.8 CPU minutes a cycle would take CI past its time
       limit.
     - serious
     - The loop deck is made cheaper a cycle before the step and ripple transients are added.
     - CPU by bench with every CI run (``nemtrak.cpu_by_bench`` in ``.ci/run``), and the loop
       deck's cost a cycle in ``signoff/pending`` (``cputime``).

Found while reading the start-up figures and the loop's time step
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R47
     - Calibration kept a code one to three steps above what division needs, because a lower
       code's load pulled the ring out of the window with the pump off.
     - serious
     - The pump holds the ring during the calibration steps and turns off at the first window
       miss, so the window fails only when division fails.
     - Logic case ``calibration_pull``, and the ``model`` bench's ``code_1g2_model``
       against the ``loop`` bench's ``code_1g2`` at every corner (still one code apart,
       ``signoff/pending``, ``code_agreement``).
   * - R48
     - The loop deck's 20 ps step runs the ring about 0.15% slow against the converged figure.
     - minor
     - The step error is stated beside the figures that it moves.
     - A make target that reruns the tt loop at half and a quarter of its step (not built yet).
   * - R49
     - The replica's mismatch can hold the ring 48 ps from the injection's neutral point in one
       of five samples, which breaks the deterministic-jitter budget.
     - serious
     - A tracking loop that senses the injection's own correction instead of a replica. Not
       built yet.
     - ``align`` bench samples (row ``align_error``, pending).
   * - R50
     - Kit cells simulated without junctions and wiring hid a weak injection pulse and a
       ``refd`` missing the lock point.
     - serious
     - Cells extracted from kit layouts, a stronger pulse driver, a retrimmed replica.
     - ``loop`` row ``capture_before_release``, ``model`` and ``ring`` benches.
   * - R51
     - A load on the ``fb`` port delayed the PFD's ``fb``, holding the ring off the injection's
       neutral point.
     - serious
     - ``tspc_div`` buffers the port; ``refd`` carries a like dummy.
     - ``loop`` rows with the controller's load on ``fb``, ``early`` and ``late``.
