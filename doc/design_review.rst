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
     - Not built: logic bench case and model lock_time (pending).
   * - 3
     - One trim code a band, fixed at the N of calibration, leaves Icp at 0.75 of design after a change from 600 to 800 MHz, and one band outside the DAC range blocks lock.
     - high
     - The normalised gain of each band is stored and the code is computed at acquire. Only the band in use can fail calibration.
     - Not built: logic bench cases and model bandwidth (pending).
   * - 4
     - Preset taps from a VDD ladder read Kvco 5% low at ss and 5% high at ff.
     - medium
     - The pump's unit current is a VDD ladder tap forced across a res_high_po resistor, so Icp scales as VDD/R.
     - ``pump`` bench figure icp_r_over_vdd at tt, ss and ff. The model bandwidth rows are not built (pending).
   * - 5
     - The bandwidth budget used C1 alone and a root-sum-square, which misses 1.355 MHz at ss and 0.749 MHz at ff.
     - medium
     - Budget worst-case on R·C1, with the nominal loop moved to ζ = 1.41.
     - ``model/loop.py`` gives the corner figures from the loop equations. The model rows bandwidth and peaking are not built (pending).
   * - 6
     - A ratio write during calibration leaves bands untrimmed.
     - medium
     - Ratio writes are latched and acted on only from search, acquire or locked. Acquire refuses an uncalibrated band.
     - Not built: logic bench case (pending).
   * - 7
     - A stopped reference or a dead ring hangs the logic.
     - medium
     - A reference watchdog in the fpre domain, and a time-out on every count hand-back.
     - Not built: logic bench cases (pending).
   * - 8
     - An NMOS-only or PMOS-only dump follower leaves its range at one end of the compliance range, which shares charge into vctrl at every comparison.
     - medium
     - The dump amplifier has a complementary input pair.
     - ``pump`` bench figures dump_error_mv, charge_fc_low and charge_fc_high at 0.5 V and VDD - 0.5 V, at tt, ss and ff; loop static_phase.
   * - 9
     - The divider and the logic's counters were budgeted at the nominal rate, but acquisition overshoot takes the ring to about 880 MHz at ss.
     - medium
     - The V-to-I bounds the ring's top frequency, and the divider is checked at band 7 with vctrl = VDD, plus 10%, at each corner.
     - ``div`` bench, cases at every M and at the ring's top frequency plus 10%, at tt, ss and ff. Flow slack rows are not built (pending).
   * - 10
     - With the divider held in reset during search, counts are lost, and a release on a rising edge puts the first feedback edge half a period off.
     - medium
     - The prescaler runs in reset and only the counters and the toggle are held. The release comes on a reference falling edge. Both detectors are held cleared while rst or pre is high (the dpfd cell has a clr input for this).
     - ``loop`` bench, which starts from preset codes, holds the detector cleared, and releases the divider after a reference falling edge. The model's lock_time is not built (pending).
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
     - ``div`` bench figures fpre_pulses_m13 to fpre_pulses_m15 give the pulse count of the transistor divider (6 per feedback period). The rule is written in ``doc/logic.rst``. The logic and the model are not built (pending).
   * - 2
     - The two detectors can settle in a false lock half a reference period off, with equal and opposite 20 ns pulses, and the edge counts agree.
     - high
     - Release preset, divider and both detectors together just after a reference falling edge. Lock also requires phase alignment, and a long overlap of UP and DN restarts divider and detectors.
     - The ``loop`` bench releases rst and clr together after a reference falling edge and judges lock by the phase error itself. The logic's checks are not built (pending).
   * - 3
     - The band search never counts band 0, which ff needs for 600 MHz.
     - high
     - Count band 0 as a fourth step when the search ends there, and require lock at 600 MHz at every corner in the model bench.
     - Not built: logic and model (pending).
   * - 4
     - A band chosen at one temperature leaves about 2.5% of frequency for drift after lock, and the V-to-I alone can drift 0.165 V over temperature.
     - medium
     - Budget ring drift over temperature and supply after lock, and add a bench that holds the band chosen at one temperature extreme and checks vctrl at the other.
     - Not built: drift bench (pending).
   * - 5
     - The static phase figure averaged rising and falling comparisons, which the dual loop drives to cancel, so +300 ps and -300 ps read as 0.
     - high
     - static_phase_ps is the larger magnitude of the mean rising and the mean falling error over the last 20 comparisons.
     - ``julock.measure.static_phase`` and its tests; the ``loop`` bench row static_phase.
