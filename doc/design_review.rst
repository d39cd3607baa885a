Design review
=============

The plan was reviewed before any design work by reading the specification and the plan and working concrete cases by hand. No circuit was simulated in the review. Each fault below is kept with the run that covers it. A fault whose covering part is not built yet is listed in ``signoff/pending`` under its own key (``review_fault_N`` or ``review_case_N``).

Faults of the first review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A binary bank with units 1, 2 and 4 makes the step between bands 7 and 6 grow to 1 + Cu/C0. For a ring corner spread r above 1.39 that step exceeds a 12% band span, so bands 6 and 7 do not overlap at ss.
     - high
     - The band code is decoded inside the vco cell to seven capacitor groups sized for equal frequency ratios. r and the tail headroom were measured on the first ring before the bank was sized.
     - ``ring`` bench rows band_low, band_high and band_overlap at tt, ss and ff; the tuning-curve plot; the first-ring measurements in ``doc/ring.rst``.
   * - 2
     - The binary search keeps a band whose top lies below the target (bands at 735 and 806 MHz, target 800 MHz), so vctrl leaves the compliance range and the loop never locks.
     - high
     - After the three trials the nearer of the result and the next band up is kept by count error. An acquire time-out flags the failure and searches again.
     - ``logic`` bench case ``target_above_band_centre``; ``model`` bench row lock_time at tt, ss and ff.
   * - 3
     - One trim code a band, fixed at the N of calibration, leaves Icp at 0.75 of design after a change from 600 to 800 MHz, and one band outside the DAC range blocks lock.
     - high
     - The normalised gain of each band is stored and the code is computed at acquire. Only the band in use can fail calibration.
     - ``logic`` bench cases ``band_out_of_range_600_800`` and ``ratio_change_600_800``; ``model`` bench rows bandwidth and peaking at tt, ss and ff, at the code the logic chose.
   * - 4
     - Preset taps from a VDD ladder read Kvco 5% low at ss and 5% high at ff.
     - medium
     - The pump's unit current is a VDD ladder tap forced across a res_high_po resistor, so Icp scales as VDD/R.
     - ``pump`` bench figure icp_r_over_vdd at tt, ss and ff; ``model`` bench row bandwidth at ss and ff.
   * - 5
     - The bandwidth budget used C1 alone and a root-sum-square, which misses 1.355 MHz at ss and 0.749 MHz at ff.
     - medium
     - Budget worst-case on R·C1, with the nominal loop moved to ζ = 1.41.
     - ``model`` bench rows bandwidth and peaking at tt, ss and ff; ``tests/test_model.py`` holds ``model/loop.py`` to the phase-domain view within 2%.
   * - 6
     - A ratio write during calibration leaves bands untrimmed.
     - medium
     - Ratio writes are latched and acted on only from search, acquire or locked. Acquire refuses an uncalibrated band.
     - ``logic`` bench case ``ratio_write_in_calibration``.
   * - 7
     - A stopped reference or a dead ring hangs the logic.
     - medium
     - A reference watchdog in the fpre domain, and a time-out on every count hand-back.
     - ``logic`` bench cases ``reference_stops`` and ``dead_ring``.
   * - 8
     - An NMOS-only or PMOS-only dump follower leaves its range at one end of the compliance range, which shares charge into vctrl at every comparison.
     - medium
     - The dump amplifier has a complementary input pair.
     - ``pump`` bench figures dump_error_mv, charge_fc_low and charge_fc_high at 0.5 V and VDD - 0.5 V, at tt, ss and ff; loop static_phase.
   * - 9
     - The divider and the logic's counters were budgeted at the nominal rate, but acquisition overshoot takes the ring to about 880 MHz at ss.
     - medium
     - The V-to-I bounds the ring's top frequency, and the divider is checked at band 7 with vctrl = VDD, plus 10%, at each corner.
     - ``div`` bench, cases at every M and at the ring's top frequency plus 10%, at tt, ss and ff. The flow's slack rows are not built (pending).
   * - 10
     - With the divider held in reset during search, counts are lost, and a release on a rising edge puts the first feedback edge half a period off.
     - medium
     - The prescaler runs in reset and only the counters and the toggle are held. The release comes on a reference falling edge. Both detectors are held cleared while rst or pre is high (the dpfd cell has a clr input for this).
     - ``loop`` bench, which starts from preset codes, holds the detector cleared, and releases the divider after a reference falling edge; ``model`` bench row lock_time, whose run releases the divider through the logic.
   * - 11
     - The transistor loop's run length and CPU time can exceed 30 minutes a corner.
     - medium
     - The transistor run starts from the lock vctrl found at that corner with a 2 ns phase step, for a fixed count of reference cycles.
     - ``loop`` bench figure cpu_s_per_us at each corner, recorded in ``doc/loop.rst``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - While the divider runs, the 4/5 prescaler gives P pulses per M clock cycles, so 32 reference cycles at M = 14 count 192, not the 224 that f/4 predicts. Lock is never declared at 650, 700 or 750 MHz.
     - high
     - The expected count is 64P while the divider runs and 16M while it is held in reset. The model's prescaler output must follow the 4/5 modulus, with lock cases at M = 13, 14 and 15.
     - ``div`` bench figures fpre_pulses_m13 to fpre_pulses_m15 (6 pulses per feedback period on the transistor divider); ``model`` bench count check (64P running, 16M in reset); ``logic`` bench case ``lock_m13_m14_m15``.
   * - 2
     - The two detectors can settle in a false lock half a reference period off, with equal and opposite 20 ns pulses, and the edge counts agree.
     - high
     - Release preset, divider and both detectors together just after a reference falling edge. Lock also requires phase alignment, and a long overlap of UP and DN restarts divider and detectors.
     - The ``loop`` bench releases rst and clr together after a reference falling edge. The logic requires phase alignment through the ref XOR fb samples (``logic`` bench case ``half_period_false_lock``).
   * - 3
     - The band search never counts band 0, which ff needs for 600 MHz.
     - high
     - Count band 0 as a fourth step when the search ends there, and require lock at 600 MHz at every corner in the model bench.
     - ``logic`` bench case ``band0_fourth_step``; the ``model`` bench's lock run starts with a cold start at 600 MHz at tt, ss and ff.
   * - 4
     - A band chosen at one temperature leaves about 2.5% of frequency for drift after lock, and the V-to-I alone can drift 0.165 V over temperature.
     - medium
     - Budget ring drift over temperature and supply after lock, and add a bench that holds the band chosen at one temperature extreme and checks vctrl at the other.
     - ``drift`` bench rows drift_margin, drift_bandwidth and drift_peaking at tt, ss and ff (``doc/drift.rst``). The budget is the plan's section Drift after lock. The rows are not met, and stand in ``signoff/pending`` with their figures.
   * - 5
     - The static phase figure averaged rising and falling comparisons, which the dual loop drives to cancel, so +300 ps and -300 ps read as 0.
     - high
     - static_phase_ps is the larger magnitude of the mean rising and the mean falling error over the last 20 comparisons.
     - ``julock.measure.static_phase`` and its tests; the ``loop`` bench row static_phase.

Faults of the review of the re-centred plan
-------------------------------------------

The plan was changed after the first transistor loop (loop re-centred on the measured Kvco, lock rows in two runs, a model in two views, a port table for the logic) and reviewed again in the same way. The loop equations were used as a calculator, and no circuit was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The transistor run starts at a vctrl where a settled ring gives 800.0 MHz, but 3 ns sweep windows read 797.9 MHz. A model fitted to the sweep starts 0.26% slow, which alone moves agree_pct by 25.6% of the 2 ns step.
     - high
     - The model's oscillator passes through the transistor ring's own lock point, read in settled windows, with the local Kvco as its slope. The ring's sweep points now settle 8 ns before counting.
     - ``loop`` bench figures agree_pct, tran_zero_ns and model_zero_ns at tt, ss and ff. The window comparison in ``doc/ring.rst`` (a sweep point within 0.002% of a single 70 ns run).
   * - 13
     - A zero-charge fit over all comparisons is not the static error of the dual loop. With fb high 450 ps longer than the reference the loop settles at -225 and +225 ps while the fit reads 0, and with e0r = +250 ps and e0f = -250 ps it settles at 0 while the fit reads 250.
     - high
     - Rising and falling comparisons are fitted apart, the duty difference d is measured in the same run, and e_r = (e0r + e0f - d)/2, e_f = e_r + d.
     - ``loop`` bench figure static_phase_ps; ``tests/test_measure.py`` cases ``test_settled_errors_duty_difference_with_an_ideal_pump`` and ``test_settled_errors_opposite_zero_charge_errors_cancel``.
   * - 14
     - Two quadrature oscillators drift apart under trapezoidal integration, so a locked window counts 253 instead of 256 and lock never holds.
     - medium
     - The model's fb and fpre outputs are shaped from one phase ramp, and every model run uses a maximum step of 100 ps at most.
     - ``model`` bench figures count_running_error and count_reset_error at tt, ss and ff (the bench fails above 0.2 counts).
   * - 15
     - With fb 20 ns off at the right frequency the counts and edge counts agree, so a count-only rule declares lock in the half-period false lock.
     - medium
     - The logic samples ref XOR fb eight times a reference period in the fpre domain. Lock needs fewer than one sample in eight high, and more than half restarts the divider and detectors.
     - ``logic`` bench case ``half_period_false_lock``. A copy of the logic without the XOR rule declared lock 12.9 µs after the late release, so the case depends on the rule.
   * - 16
     - The settle run had no CPU budget. At a 25 ps step, 12 µs is 480,000 steps, 40 to 80 minutes at ff.
     - medium
     - The settle run has no ring, so it runs with a 100 ps maximum step for a fixed count of reference cycles sized from the slow pole at ss. Each run prints its CPU time, and the loop bench is held to 30 minutes a corner.
     - ``loop`` bench figures settle_cpu_s and tran_cpu_s at tt, ss and ff, recorded in ``doc/loop.rst``.

Faults of the review of the release plan
----------------------------------------

The plan was changed after the first drawn release (a degenerated 1:1 tail mirror, a drift budget with its bench, a wider trim span, the transistor run on the logic's own trim code, and a CI budget with the lock rows first in the limits) and reviewed again in the same way, with the release's measured figures and the loop equations as a calculator. No circuit was simulated in the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - At ss, 1.71 V and the top of band 7 the tails have 0.19 to 0.30 V of headroom, and 82 to 99 mV across a 105 Ω degeneration leaves 0.09 to 0.11 V, so the tails leave saturation and the counted gain falls below the local gain.
     - high
     - Each tail's drain voltage less its degeneration drop exceeds saturation by 50 mV at ss and slow cold, at band 7's top, at the 2·VDD/3 tap and at V_mid with M at its top. The drop is kept small by a wider tail at higher gm/ID.
     - ``ring`` bench figure tail_headroom_mv (the least over the four tails at band 7's top, at the 2·VDD/3 tap and at V_mid with M at the top of its range), held to at least 50 mV by the row tail_headroom of ``signoff/julock.toml`` at tt, ss and ff and of ``crossings/julock_crossings.toml`` at the four crossings, slow_cold among them. The degeneration kept the tails at 250/0.5 um, since a tail of twice the width slowed band 7's top by 9%. With M at its top the crossings slow_cold and slow_rc_low read 42.8 and 49.6 mV on 65 Ω, and 52.1 and 59.1 mV on the present 53 Ω, two 0.6 um ``res_high_po_5p73`` in parallel (``signoff sim crossings/julock_crossings.toml ring``, extracted ring; ``doc/failures.rst``).
   * - 18
     - Held through the die's temperature swing after lock, the band's slope moves 1.2 to 1.8 times at ss, so a loop trimmed hot runs at 1.45 to 1.84 MHz when cold, and a ratio change after the swing uses a stale gain table.
     - high
     - Kvco/f at every lock point moves by at most 1.16:1 from -40 to 125 °C, a requirement on the converter's temperature coefficient, decided by a drift bench that also changes the ratio at the other extreme.
     - ``drift`` bench rows drift_margin, drift_bandwidth and drift_peaking at tt, ss and ff, whose cases include the ratio change at the other extreme with the stale gain table (``doc/drift.rst``). The rows are not met: the ring needs about 1.55 times the current hot for one frequency, and no resistor of the kit gives the converter's slope that coefficient. Three converter changes were run (``doc/drift.rst``, ``doc/failures.rst``), and the rows stand in ``signoff/pending``.
   * - 19
     - Codes of -3 to 22 over the corners and crossings span 3.25:1 with a spare code at each end, and I_u·(8 + code) spans only 2.875:1.
     - high
     - Measure the spread again after faults 17 and 18, and size the DAC for it with a spare code at each end.
     - The DAC is I_u·(6 + code) (3.5:1, worst half step 8.3%), sized first with a 0.60 µA unit on the spread measured on the degenerated converter. The unit is now 0.48 µA, ten reference units on the bias cell's 4.8 µA, since the multiplier converter's higher Kvco/f put its lock points at exact codes -0.42 to 9.14 with the 0.60 µA unit and puts them at 0.98 to 12.92 with 0.48 µA. ``ring`` bench row trim_margin at tt, ss and ff (``signoff/julock.toml``) and at the four crossings (``crossings/julock_crossings.toml``, ``make crossings``, recorded in ``doc/crossings.rst``); the RTL's thresholds against ``julock/trim.py`` at every stored gain (``tests/test_trim_logic.py``); the model's bandwidth budget over the half step (``doc/model.rst``). The spread after fault 18's temperature coefficient change is measured with the drift bench, which is not built (pending).
   * - 20
     - The loop bench at ff is the sign-off's critical path. Its transistor run of 0.6 µs took about 25 minutes, and three reset cycles before the release cost 297 CPU s.
     - medium
     - The transistor run holds reset only as long as the release needs and runs ten counted cycles and one more. The bench prints the CPU of each run, and no bench run may take over 25 minutes.
     - ``loop`` bench figures tran_cpu_s, settle_cpu_s and cpu_s at tt, ss and ff, recorded in ``doc/loop.rst``; the table of each bench's CPU in the README.
   * - 21
     - The CI budget counted only total CPU. The faults run after the spec check, so on two cores a run takes the spec check's CPU over two plus the faults' CPU.
     - medium
     - Total CPU stays under 220 core-minutes with the faults under 20, and no bench run takes over 25 minutes.
     - The ``ci time`` line of ``.ci/run`` with its total CPU in core-minutes; every bench's ``cpu_s`` figure; the table of each bench's CPU in the README.

Faults of the review of the tracking plan
-----------------------------------------

The plan was changed after the drift bench showed the release losing its lock point through the temperature swing: a tracking integrator (cell trk) holds vctrl at the VDD/2 tap by scaling the converter's whole output through a multiplier, the converter is made linear about that tap, the logic tracks only in lock, the range is extended to 1000 MHz and the divider is split so that its prescaler can be drawn. The changed plan was reviewed in the same way, with the loop equations, a square-law mirror and a square-law pair as calculators. No circuit was simulated in the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The search may leave vctrl 0.17 V from V_mid. Tracking switched on at lock with a 5 kHz unity gain would need 0.22 µA of pump current into 41.7 pF, a standing error of 0.7 ns for 18 µs, which breaks the lock time, while at 1 kHz a 165 °C ramp in 1 ms leaves vctrl 114 to 137 mV off.
     - high
     - The integrator's output current is clamped, so that vtrk referred to vctrl slews at about 1 V/ms. The tracking loop's unity gain is 2 kHz ±25% over M's range, with ln M close to linear in vtrk.
     - The ``trk`` bench at tt, ss and ff: slew_v_per_ms, and unity_khz_low and unity_khz_high at both ends of M's range from the converter's measured multiplier, held by the rows trk_unity_low and trk_unity_high (``doc/trk.rst``; trk_unity_high is not met at ss and stands in ``signoff/pending``). The ``model`` bench's ratio change, run with tracking on and its target half a band step from a band's centre, held by the row lock_time at tt, ss and ff (``doc/model.rst``). The ``drift`` bench's die ramp from -40 to 125 °C in 1 ms and back, rows ramp_held with vctrl_offset_mv and phase_peak_ps (``doc/drift.rst``).
   * - 23
     - A tracked M held through search and acquire strands a later ratio: a 600 MHz lock half a step fast leaves M at 0.908, and a ratio-20 write then needs vctrl above the compliance range. With the reference stopped while locked, both detectors hold DN and M winds below 0.627 in 30 to 160 µs.
     - high
     - M tracks only in locked and sits at its preset in every other state. The reference watchdog drops trk_en and raises trk_pre through gates outside the stopped reference domain.
     - ``logic`` bench cases tracking_only_in_locked, target_above_band_centre, loss_of_lock_relock, ratio_change_after_tracking, reference_stopped_1ms and preset_at_every_search, with the harness's checks at every reference falling edge that trk_en is high only in lock and that M lies within 0.5% of its preset through every count window opened outside lock (row logic_bench, ``doc/logic.rst``). Two copies of the logic, one without the watchdog's gate on trk_en and one without the settle wait, were run outside the bench and failed reference_stopped_1ms and ratio_change_after_tracking (``doc/logic.rst``). The ratio-20 write after a 600 MHz lock belongs to the extended range and is not built yet (``signoff/pending``, review_fault_23).
   * - 24
     - Neither proposed multiplier is proportional. A mirror ratioed by its output degeneration gives ε from 0.945 to 1.083 over M of 0.59 to 1.71, and a square-law splitter 0.83 to 1.34, which alone spreads the bandwidth from 0.79 to 1.25 MHz to 0.65 to 1.71 MHz.
     - high
     - ε = d ln(M·I_c)/d ln I_c within 1 ± 0.025 over M's range, and Kvco/f at V_mid within 1.10:1 between any two temperatures, M included.
     - The two candidates compared on the schematic by ε at both ends of M's range, tail flicker and headroom (``sizing/multiplier.py``, ``doc/ring.rst``, Multiplier). The ``trk`` bench's epsilon_low and epsilon_high at tt, ss and ff on the extracted ring, held by the rows trk_epsilon_low and trk_epsilon_high (``doc/trk.rst``; both miss at ss and stand in ``signoff/pending`` with their figures). The ``drift`` bench's drift_gain_ratio and drift_bandwidth, which show how far Kvco/f at V_mid still moves between the extremes (``doc/drift.rst``).
   * - 25
     - Calibrated cold and heated at ss, M settles at 1.71, so band 7 at vctrl = VDD reaches about 1630 MHz, where the prescaler is proven to 1280 MHz. The fpre clock of 2.37 ns meets the slow corner by 5 ps, and a 14% faster band 7 gives -0.29 to -0.58 ns.
     - high
     - The ring's current is clamped at its value at band 7, vctrl = VDD, M at its preset and -40 °C. The divider, counters and fpre domain are proven at that top plus 10% at every corner, and fpre is divided by two in the divider and counted on both edges by the logic.
     - The clamp in ``cells/vco.sp``: ``python3 sizing/clamp.py`` on the schematic gives 1.07 to 1.17 times I_max at -40 °C (ff to ss), rising 1.46 to 1.53 times hot (``doc/ring.rst``, Current clamp); the ``ring`` bench's band7_m_top_mhz and tail_headroom_m_top_mv with M at the top that the integrator can reach, at tt, ss, ff and the four crossings. The split divider, fpre counted on both edges and the divider proven at the clamped top plus 10% belong to the extended range and are not built yet (``signoff/pending``, review_fault_25).
   * - 26
     - The added runs overrun the CI budget. With 1000 MHz in every run, the mismatch samples included, the release's 165.3 core-minutes grow by at least 80, to about 245 core-minutes and 124 minutes on two cores.
     - medium
     - Mismatch samples run at 800 MHz only, as the specification's mismatch rows are. Each bench measures both frequencies in one run with one band search, and the 1000 MHz mismatch samples are a recorded make target.
     - Not built yet (``signoff/pending``, review_fault_26).
