Control logic
=============

The control logic (``rtl/julock_ctrl.sv``, module ``julock_ctrl``) starts the PLL, calibrates the oscillator bands, picks a band for the programmed ratio, trims the pump current for that band, watches the lock and turns the tracking path on once lock is declared. It is synthesisable SystemVerilog clocked by the buffered reference. The prescaler output ``fpre`` is counted in its own clock domain, and each count is handed to the reference domain through a synchronised start and stop.

``ref`` is a keyword of SystemVerilog, so the reference port is the escaped identifier ``\ref``. Netlists and instances must name it that way.

Ports
-----

============== ========= ===================================================================
port           direction function
============== ========= ===================================================================
\\ref          in        buffered reference, the logic's clock
rst_n          in        asynchronous reset, released on the reference
fpre           in        prescaler output, counted in its own domain
fb             in        divider output, for the edge count and the phase check
addr[3:0]      in        register address, sampled on the reference
wdata[7:0]     in        register write data
we             in        register write enable
rdata[7:0]     out       register read data, one reference cycle after the address
en             out       bias and ring enable
pre            out       preset on
sel[1:0]       out       preset tap: 00 VDD/3, 01 VDD/2, 10 2VDD/3
div_rst        out       divider reset
clr            out       detector clear
band[2:0]      out       band code, b0 to b2
trim[3:0]      out       pump code, d0 to d3
p[2:0], s[1:0] out       program and swallow counts: P = 3 and S = M - 12 for M = 12 to 15, P = 4 and S = 0 for M = 16
lock           out       lock
lol            out       loss of lock, sticky
trk_en         out       tracking on: trk integrates vctrl - VDD/2 onto vtrk
trk_pre        out       tracking forced to its preset (vtrk at VDD/2, M = 1), the inverse of ``trk_en``
============== ========= ===================================================================

``pre``, ``div_rst`` and ``clr`` are retimed on the reference falling edge, so the preset, the divider and both detectors are released together just after a falling edge and the first fb rising edge meets the next reference rising edge. ``clr`` is high whenever ``div_rst`` or ``pre`` is.

Sequence
--------

========= =============================================================================================
state     action
========= =============================================================================================
reset     ``en`` low, divider and detectors held
bias      ``en`` high, preset at VDD/2, 64 reference cycles
calibrate for each band from 0 to 7, preset the VDD/3, VDD/2 and 2VDD/3 taps in turn, wait 13 cycles at each
          and count ``fpre`` over 128 cycles, then store the band's gain
search    preset VDD/2, binary search of the band bits with 32-cycle counts, then keep the result or the
          next band up, whichever count lies nearer the target
acquire   refuse a band without a usable gain entry, set the trim code from the stored gain, release the
          preset and the divider, count 32-cycle windows until lock or a time-out of 16 windows
locked    count 32-cycle windows, track while tracking is enabled, leave on a loss of lock or a false lock
failed    preset at VDD/2, divider held, until a ratio write or a recalibration request
========= =============================================================================================

The divider stays in reset through calibration and search, so the prescaler divides by 4 and a 32-cycle window at the target holds 16M pulses. Calibration runs once after reset and again on request. A ratio write is latched and acted on only in search, acquire, locked or failed, so bias and calibration always finish. A loss of lock and an acquire time-out both set ``lol`` and return to search.

The binary search tries band 4, then adds or clears bits from the top. A band whose count is below the target is kept. After three trials, the last band kept (the result) and the last band dropped (the result plus one, unless the result is 7) have both been counted. When the search ends on band 0, band 0 was never counted, so it is counted as a fourth step, because the fast corner needs band 0 for 600 MHz. The nearer of the two by count error is picked, and a tie keeps the lower band.

Only the picked band can fail the sequence. A band that was never calibrated, or that calibration marked bad, sets ``cal_fail`` in acquire, and the logic waits in the failed state without lock. A later ratio write that picks a good band clears ``cal_fail``.

Tracking
--------

M tracks only in the locked state. ``trk_en`` rises one reference cycle after lock is declared, provided that ctrl bit 4 (tracking enable, 1 after reset) is set, and falls one cycle after the logic leaves lock or the bit is cleared. ``trk_pre`` is its inverse, so M sits at its preset in reset, bias, calibration, search, acquire and the failed state, and in lock with tracking disabled. Every calibration, search and acquire therefore counts the ring with M at its preset, and a ratio written after the tracking has moved M is searched on the band plan that the ring bench checks.

trk returns vtrk to its preset within 1 µs of ``trk_pre`` rising. No count window opens outside lock until 25 reference cycles (``TRACK_SETTLE``, 1 µs) after tracking ended, so the first search window after a lock can open up to 12 cycles (0.48 µs) later than vctrl's 13-cycle preset alone would allow.

The reference watchdog's flag, in the ``fpre`` domain, gates ``trk_en`` off and ``trk_pre`` on directly, with no reference-domain flip-flop in the path, because the reference domain stops with the reference. With the reference stopped both detectors hold DN, vctrl runs to the bottom rail, and tracking left on would wind M to the end of its range. The clock edge that takes the returning watchdog flag into the reference domain also clears the tracking flip-flop, before the flag itself is cleared, so ``trk_en`` does not rise again for the cycle between the two.

Calibration and trim
--------------------

For each band the logic stores the normalised gain g = (N_high - N_low) / N_mid, where N is the 128-cycle count at each tap. It is stored as G = round(512 g) in 8 bits. A band is marked bad when N_high - N_low is below 32 counts, when N_mid is zero, or when G gives a code outside 0 to 15.

The trim code is computed in acquire from the stored gain of the band in use:

    code = round(2.671875 / g) - 6 = round(1368 / G) - 6

The pump gives Icp = I_u·(6 + code), 6 to 21 units. The constant 2.671875 is the design loop product Icp·Kvco/f = 2.1375 µA/V times 1.8 V/3 over the unit current of 0.48 µA, ten reference units on the bias cell's 4.8 µA, and ``julock/trim.py`` holds the same rule for the benches and derives the constant from the unit. At lock Kvco/N is g·f_ref·3/VDD, so the code does not depend on N, and the supply cancels because Icp scales as VDD/R and the taps as VDD. The rule is implemented by comparing G with the seventeen thresholds floor(2736/(2n - 1)) for n = 6 to 22, with no divider; 2736 is the constant times 1024 exactly (the logic's GAIN_RANGE). Halves round up, and valid codes, from an exact code of -0.5 to one below 15.5, need G from 64 to 248 (g from 0.125 to 0.484).

G resolves adjacent codes over the whole range. Codes 11 to 15, at the smallest g, hold three to five values of G each (code 15 holds 64 to 66), and code 0 holds thirty-eight (211 to 248), so one count of G moves the code by at most one. At G = 64 one count is 1.6% of g, against the 4.8% between codes 14 and 15.

Counting and lock
-----------------

Every count window is opened and closed in the reference domain. The ``fpre`` domain synchronises the run level, counts ``fpre`` rising edges, synchronised ``fb`` rising edges and samples of ref XOR fb taken on ``fpre`` falling edges, and echoes the run level back. The reference domain takes the counts once the echo has fallen. If the echo does not rise during the window, or does not fall within 8 reference cycles of its end, every count reads zero, so a dead ring ends in ``cal_fail``.

The counters need no minimum gap between ``fpre`` pulses, so the short first gap after a release from reset (3 clock cycles, or 4 when S is 1 or more) is counted like any other. Acquire opens its first window after the release, so no lock window spans one.

The expected count of a 32-cycle window is 64P while the divider runs (192 for M = 12 to 15, 256 for M = 16). A window is good when its ``fpre`` count is within one of 64P, its fb edge count is within one of 32, and fewer than one ``fpre`` sample in eight finds ref XOR fb high. Four good windows in a row assert ``lock``. In the locked state a window whose ``fpre`` or fb count is off by more than two is a loss of lock.

A window in which more than half the samples find ref XOR fb high is the half-period false lock of the dual detector, in which the rising and falling detectors give equal and opposite pulses at the right frequency. The logic then holds the divider and both detectors for 2 cycles and releases them on a falling edge again. XOR samples are taken on the ``fpre`` falling edge because the fb edge coincides with an ``fpre`` rising edge.

A watchdog in the ``fpre`` domain counts ``fpre`` cycles since the last reference edge, in a 7-bit linear feedback shift register (x^7 + x^6 + 1) whose next state is one gate deep. After 64 cycles (about ten reference periods) it forces ``lock`` low and ``lol`` high, because every reference-domain flip-flop has stopped with the reference. When the reference returns, the reference domain records the loss of lock, searches again and only then clears the watchdog's flag.

Registers
---------

Registers are 8 bits wide on the synchronous port. Bits not listed read 0. Register writes are taken from the third reference rising edge after ``rst_n`` rises; writes before it are ignored.

======= ========== ===== ============================================================================
address name       bits  function
======= ========== ===== ============================================================================
0       ctrl       0     enable, 1 after reset; 0 returns to reset with the gain table kept
                   1     recalibrate: write 1 to request, reads 1 until calibration starts
                   2     manual band: the search takes the band of register 3
                   3     manual trim: the pump takes the code of register 4
                   4     tracking enable, 1 after reset: M tracks while locked
1       ratio      4:0   M, 12 to 16, 16 after reset; other values are ignored
2       status     0     lock
                   1     loss of lock, sticky, write 1 to clear
                   2     cal_done
                   3     cal_fail
                   4     tracking: ``trk_en`` as driven
3       band       2:0   band in use, or the manual band; a write sets the manual band
4       trim       3:0   trim code in use, or the manual code; a write sets the manual code
5       bad bands  7:0   one bit a band that calibration marked bad, read only
8 to 15 gain table 7:0   G = round(512 g) of band 0 to 7, read only
======= ========== ===== ============================================================================

Timing constants are module parameters: 64 bias cycles, 13 cycles of preset settling, 5 cycles after a band change, 128-cycle calibration windows, 32-cycle search and lock windows, 8 cycles of hand-back time-out, a minimum difference of 32 counts, 16 windows of acquire time-out, a watchdog of 64 ``fpre`` cycles and 25 cycles for M to reach its preset after tracking.

Verification
------------

``make lint`` runs ``verilator --lint-only -Wall`` on the module and synthesises it with yosys (``read_slang``, ``synth``, ``check -assert``). Generic synthesis gives 394 flip-flops and about 2210 other cells.

Reset test
~~~~~~~~~~

The command bench ``reset`` (``benches/reset.py``) runs ``tb/julock_reset_tb.sv`` in Icarus (``iverilog -g2012``). Reset is asserted from an unknown level before any clock runs, then the clocks start, reset is released, and every output is checked on both reference edges for 400 cycles, on a read of every address, and through a second reset with the clocks stopped. It prints ``unknowns``, the number of outputs that were ever x or z.

Logic bench
~~~~~~~~~~~

The command bench ``logic`` (``benches/logic.py``) closes the logic around the model's event view (``julock_event`` in ``model/event.sp``) in ngspice, through d_cosim and Verilator. The deck ``benches/logic.sp`` can be run by hand from the project's root after ``make osdi cosim``, and then takes the typical tracking path of ``model/event_typical.sp`` rather than the bench's faster one.

The harness ``tb/julock_harness.sv`` holds the logic, the register-port stimulus and the checks of every case, and passes the logic's outputs to the model. Its scripts are written to ``tb/julock_scripts.svh`` by ``tb/scripts.py``. The input ``run`` picks one script, so one compiled library serves every run. ``tb/julock_cosim.v`` packs the ports into one vector each way, because vlnggen reorders ports. d_cosim lists each vector from its most significant bit:

======= ======================================================================================
vector  bits, most significant first
======= ======================================================================================
inputs  ref, fpre, fb, m_preset, m_away, m_moved, m_rail, run[2:0]
outputs ref (to the model), en, pre, sel1, sel0, rst, clr, b2, b1, b0, d3, d2, d1, d0, p2, p1,
        p0, s1, s0, trk_en, trk_pre, heat, coarse, lock, written, finished, failed
======= ======================================================================================

``written`` rises on the falling edge at which a script writes a new ratio for a timed lock, and the logic samples the write on the next rising edge, 20 ns later. Run 4, which the logic bench does not run, is a cold start at 600 MHz followed by a write of M = 16 timed to lock, for lock-time runs of the model.

The model takes the plan's typical values (``julock.model.nominal``, the same values as ``model/event_typical.sp``): band centres at VDD/2 from 506 to 1050 MHz in steps of 11%, a normalised slope of 0.4/V, so g = 0.24 and the trim code is 5 on every band (3 with the former 0.60 µA unit). The fast ring of run 2 runs 15% faster, with band 2 flat, band 3 at 0.3/V (g = 0.18, code 9, formerly 6) and band 7 at 0.12/V (g = 0.072, G = 37, below the trim range). The model uses ``ev_tres = 0`` and a maximum step of 100 ps. The harness can stop the reference to the logic and the model, hold the ring off, show the model the band below the logic's, and hold a divider release to the next reference rising edge, which puts the first fb edge half a period late.

The logic's ``trk_en`` and ``trk_pre`` drive the event view's tracking integrator (``trk`` in ``model/trk.va``), whose vtrk sets the oscillator's M = exp(k·(vtrk - VDD/2)) within m_low to m_high, and the ring's frequency scales as M^a. The bench takes the plan's typical tracking path (``julock.model.nominal_tracking``: k = 1.2/V, a = 0.54, Ct = 50 pF, M from 0.487 to 2.054) with gm_t and the clamp current ten times larger (3.14 µS and 250 nA), so that M moves 10% within a few hundred reference cycles, and a preset resistance of 4.34 kΩ, which returns vtrk to 1% of a step in exactly 1 µs, the slowest preset that trk may have. The faster tracker makes every disturbance that tracking gives the main loop ten times larger and leaves the logic's rules unchanged. Four comparators on vtrk reach the harness: M within 0.5% of its preset (a search window at 800 MHz counts 256, so one count is 0.4%), more than 2% from it, more than 10% from it, and at either end of its range.

The harness can also heat the die, and the ring then becomes 5% slower at every vctrl and M over 20 µs, so the tracking raises M by a further 1/0.95^(1/a) = 1.10. vco_div scales its rate linearly with its enable input between 0.45 and 0.55 of the supply, so the bench drives that input at 0.55 of the logic's ``en``, lowered to 0.545 as the die heats.

A reference stopped for 1 ms at the 100 ps step would take ten million time points. The bench's element ``step_limit`` (``tb/step_limit.va``) bounds the step to 100 ps unless the harness asks for the coarse step, and the transient's own maximum step is 2 ns. The harness asks for it only inside the 1 ms stop, from the cycle at which M is seen back at its preset to ten cycles before the reference returns. No reference edge then reaches the logic or the detectors, which both hold DN, and only the watchdog counts ``fpre``. Its pulses last 4 ns or more on the slowed ring, so each one is still seen.

In every case the harness checks at each reference falling edge that ``trk_pre`` is the inverse of ``trk_en``, that ``trk_en`` is high only while lock is high in this or the last cycle and tracking is enabled, that it is high whenever lock and tracking enable have both been high for two cycles, that M never reaches the end of its range, and that M lies within 0.5% of its preset throughout every count window that opened outside lock. A window opened in lock runs to its end after a ratio write or a loss of lock, and its count is never used, so it is not checked.

The bench runs its four runs two at a time, since signoff counts a command bench as one core. Each run stops on the harness's ``finished`` output, one reference cycle after its last verdict, and saves no other vector. A run also ends at its first failed case, because every case starts from the state that the one before should have left, and the bench counts each case left without a verdict as failed. The harness's outputs reach the model through five bridges of two to seven ports, and the heat through one of its own with 20 µs edges, because ngspice clears a partial derivative for every pair of a bridge's ports at every iteration. ``lock``, ``written`` and ``failed`` stay digital. Each run builds ``tb/openmp_serial.c`` into its run folder and preloads it into ngspice (``julock.spice.run_deck``). ngspice loads each compiled model inside an OpenMP region, and that region's barrier makes two futex calls at every iteration even on one thread. The preloaded entry runs each region on the calling thread, with the same arithmetic in the same order, so the runs give the same time points and results.

Beside the harness's own checks, the bench compares each printed gain table with the g that the model's curves give at the three taps, within 2% and half a unit of G. It prints ``failures`` (cases failed or without a verdict), ``cases`` (cases that gave a verdict), ``ratio_change_lock_us`` (from the ratio write to the logic's lock flag in ``ratio_change_600_800``), ``tracked_ratio_change_lock_us`` (the same in ``ratio_change_after_tracking``) and ``cpu_s``.

============================== === ==================================================================
case                           run checks
============================== === ==================================================================
registers                      0   reset values and a read of every address; write and read-back of registers 0
                                   to 4; ratio writes of 11 and 17 ignored; writes to read-only addresses ignored
cold_start_800                 0   lock within 6000 cycles of reset on band 4, P and S, trim by the rule,
                                   status, gain table against the model, no bad band, lock held
tracking_only_in_locked        0   tracking on and M more than 2% from its preset in lock; ctrl bit 4
                                   cleared: ``trk_pre`` within 3 cycles, M at its preset within 30, lock
                                   held or regained without tracking; bit 4 set: tracking again
target_above_band_centre       0   M = 15 (750 MHz, 8% above the centre of band 3) written with M moved:
                                   the search counts with M at its preset, band 4 picked, lock
lock_m13_m14_m15               0   lock on bands 2, 3 and 4 at M = 13, 14 and 15 with the 64P count
ratio_change_600_800           0   lock at 600 MHz, then 800 MHz within 500 cycles (20 µs) of the write
loss_of_lock_relock            0   the model's band one below the logic's with M moved: loss of lock
                                   within 200 cycles, relock with M at its preset in the search, sticky
                                   loss of lock cleared by a write
reference_stops                0   reference stopped for 40 cycles: lock low and loss of lock high while
                                   stopped, relock after
half_period_false_lock         0   releases held to the rising edge: no lock for 1000 cycles, at least one
                                   divider restart; normal releases again: lock
ratio_write_in_calibration     1   M = 12 written at band 3 of the calibration: P and S unchanged, no lock,
                                   calibration runs to the end, every band has a gain entry
cold_start_600                 1   lock at 600 MHz on band 2 after that calibration, trim by the rule
ratio_change_after_tracking    1   lock at 800 MHz on band 4, the die heated until M is more than 10% above
                                   its preset, then M = 12 written 13 cycles before a lock window ends:
                                   lock within 500 cycles (20 µs) on band 2, with M at its preset in the
                                   search
reference_stopped_1ms          1   lock at 700 MHz on band 4 with M moved; reference stopped for 25000
                                   cycles (1 ms): ``trk_pre`` within 16 cycles, M at its preset within 30
                                   and held there, never at a rail; reference back: lock again, with M at
                                   its preset in the search
band0_fourth_step              2   600 MHz on the fast ring: every trial too fast, band 0 counted and picked
preset_at_every_search         2   M moved on band 0: a loss of lock, then a rewrite of M = 12 with M moved
                                   again; each search counts with M at its preset, lock on band 0 after both
band_out_of_range_600_800      2   bands 2 and 7 bad without ``cal_fail``; lock at 600 MHz on band 0 (code
                                   5), then at 800 MHz on band 3 (code 9)
calibration_fails              2   M = 14 picks the flat band 2: ``cal_fail``, no lock; M = 12: lock, and
                                   ``cal_fail`` clear
dead_ring                      3   ring held off: calibration ends on time-outs, every band bad,
                                   ``cal_fail``, no lock
============================== === ==================================================================

Results
-------

The figures come from ``signoff sim signoff/julock.toml reset`` and ``signoff sim signoff/julock.toml logic`` on the version before the pump's unit moved to 0.48 µA, whose logic held GAIN_RANGE 2188 for the 0.60 µA unit: the model's event view at the plan's typical values with the bench's faster tracking path (no corner), the logic in d_cosim. With 2736 the rule gives code 5 where these runs read code 3 and code 9 where they read code 6 (``tests/test_logic_bench.py`` holds the new codes against the model's curves); the bench's results with it are not recorded here yet. The reset test printed ``unknowns = 0``, with ``trk_en`` and ``trk_pre`` among the outputs it checks. The logic bench printed ``failures = 0``, ``cases = 18``, ``ratio_change_lock_us = 15``, ``tracked_ratio_change_lock_us = 12.04`` and ``cpu_s = 285.4``. Cycle numbers count reference periods from the start of the run, and lock times run from the register write to the logic's lock flag. The lock times after ratio writes from lock are 0.1 to 0.5 µs longer than before the tracking path (15.0 µs against 14.5 µs in ``ratio_change_600_800``), because every search that follows a lock waits for M's preset.

============================== ====== ==================================================================
case                           result figures
============================== ====== ==================================================================
registers                      passed
cold_start_800                 passed lock at cycle 4016 (161 µs), band 4, code 3; G of 122 to 124 on every band
                                      (g = 0.238 to 0.242, the model gives 0.240)
tracking_only_in_locked        passed ``trk_pre`` 2 cycles after ctrl bit 4 was cleared, M at its preset 13 cycles
                                      (0.52 µs) later; lock held throughout; tracking again within 3 cycles of
                                      the bit being set
target_above_band_centre       passed band 4, lock 13.5 µs after the write
lock_m13_m14_m15               passed bands 2, 3 and 4, lock 15.0, 12.0 and 13.5 µs after each write
ratio_change_600_800           passed band 2 to band 4, lock 15.0 µs after the write
loss_of_lock_relock            passed loss of lock 15 cycles after the band moved, lock again 14.9 µs later
reference_stops                passed loss of lock 9 cycles after the reference stopped
half_period_false_lock         passed no lock while releases were held to the rising edge, acquire time-out after
                                      790 cycles, lock 6.0 µs after releases returned to the falling edge
ratio_write_in_calibration     passed calibration ran to the end; G of 122 to 124 on every band
cold_start_600                 passed lock at cycle 3979 (159 µs), band 2, code 3
ratio_change_after_tracking    passed M more than 10% above its preset within 600 cycles of the heat; M = 12 written
                                      13 cycles before a lock window ended: band 2, lock 12.0 µs after the write
reference_stopped_1ms          passed lock at 700 MHz on band 4, 13.5 µs after the write; reference stopped at
                                      cycle 6243 for 25004 cycles (1.0002 ms); lock low, loss of lock and
                                      ``trk_pre`` 12 cycles after the stop, M at its preset 9 cycles later and
                                      held there; lock 13.5 µs after the reference returned
band0_fourth_step              passed lock at cycle 4021 on band 0
preset_at_every_search         passed loss of lock 15 cycles after the band moved, lock again 15.1 µs later; lock
                                      15.2 µs after the rewrite
band_out_of_range_600_800      passed bad bands 2 and 7 (G = 0 and 37); band 3 with G = 93 (g = 0.182, the model
                                      gives 0.180) takes code 6 at 800 MHz after code 3 on band 0 at 600 MHz
calibration_fails              passed ``cal_fail`` on band 2 at M = 14, lock on band 0 at M = 12
dead_ring                      passed every band bad and ``cal_fail`` after the calibration's time-outs
============================== ====== ==================================================================

Two copies of the logic were run in run 1 alone, outside the bench, to show that the tracking checks can fail. With the watchdog's gate taken out of ``trk_en`` (tracking from the reference domain alone), ``reference_stopped_1ms`` failed 13 cycles into the stop on tracking outside lock, and M reached the end of its range 2912 cycles (116 µs) into the stop. With ``TRACK_SETTLE`` at 0, ``ratio_change_after_tracking`` failed 17 cycles after the ratio write, on a search window that counted with M more than 0.5% from its preset. That case places its write 13 cycles before a lock window ends. With the write placed as in the other cases, the same copy passed it, because a window already running in lock holds the search's first count back by up to 35 cycles, which alone let M come within 0.5% of its preset.

The false-lock case was also run, outside the bench, on a copy of the logic with the ref XOR fb rule taken out of the lock and restart conditions. That copy asserted lock 12.9 µs after the ratio write that started the late releases, on counts alone, so the case fails without the rule.

The planted fault ``tests/faults/search_wrong_way.patch`` makes each search trial keep a band bit when the count is at or above the target. Applied to a copy of the project and rebuilt with ``make -B cosim``, the logic bench printed ``failures = 15`` and ``cases = 6`` (212.8 CPU seconds through ``signoff sim``), so the row ``logic_bench`` fails. The search then picks band 1 or band 7, so ``cold_start_800``, ``cold_start_600`` and ``band0_fourth_step`` find no lock, and runs 0, 1 and 2 end after those cases, at cycles 6414, 5483 and 6219. Before runs ended at their first failed case, the same fault took 363.9 CPU seconds and printed ``failures = 15`` and ``cases = 12``.

Bench CPU
~~~~~~~~~

With the tracking path the bench printed ``cpu_s = 285.4`` through ``signoff sim`` on this version, on a machine shared with other runs, and 266.5 to 271.8 in three earlier runs of the same cases with the same verdicts. Its runs took 10555, 31790, 7064 and 4260 reference cycles. ``rusage all`` in copies of the decks gave 4.70 million time points for run 0, 3.96 million for run 1 and 3.10 million for run 2 (about 100, 95 and 66 CPU seconds, one run at a time), about 438 points a cycle at the 100 ps step. The 25004 cycles of run 1's reference stop took about 0.98 million of them, 39 a cycle, where the 100 ps step would have taken 10.9 million. Runs 0 to 2 took 9.0 million time points before the tracking path (table below) and 11.8 million now.

Before the tracking path, the bench's CPU was measured on a machine shared with other runs, on the commit before a change that cut its cost and on that change. Each figure is the bench's ``cpu_s``, with its runs one at a time under signoff's start-up file for ngspice, or through ``signoff sim`` with two runs at a time, which the shared machine makes dearer. Every verdict, cycle number, gain and lock time was the same before and after, in the bench and in the fault.

================================================================== ========== =========
bench run                                                          before     after
================================================================== ========== =========
logic bench, runs one at a time                                    471 s      199 s
logic bench, ``signoff sim signoff/julock.toml logic``                        186 s
planted fault ``search_wrong_way``, runs one at a time             555 s      208 s
planted fault, ``signoff sim signoff/julock.toml logic`` in a copy            244 s
================================================================== ========== =========

``rusage all`` in a copy of each run's deck gave the cost of each run, in a first measurement of the former bench without the start-up file, in which ngspice also printed its progress (504 s in all). A 400-cycle copy of run 0 took the same 172017 time points and 395188 iterations before and after the changes.

===== ========== =========== =========== ===========
run   cycles     time points iterations  CPU before
===== ========== =========== =========== ===========
0     10162      4494613     10805643    224 s
1     4286       1852967     4464044     89 s
2     6074       2645984     6450665     120 s
3     4260       1832250     3796599     71 s
===== ========== =========== =========== ===========

A reference cycle takes about 430 time points, 400 at the 100 ps maximum step and about 15 more at each reference edge, where the source's corners and the bridges' events shorten the step. A point took 2.4 iterations and about 50 µs, 72% of it in device load. Run 3, whose ring is held off, takes as many points a cycle as the others, so the ring's edges set no step. A profile of run 0 found eight futex calls an iteration from the OpenMP regions (37% of the CPU), and cachegrind counted a fifth of the remaining instructions in clearing the partials of the single 23-port output bridge. The preloaded entry and the four small bridges remove most of both.

No other cost was found that serves no case. Each run already stops one cycle after its last verdict, and the fb edges are not bounded (``ev_tres = 0``). Each run's calibration of 3500 to 4000 cycles serves a start that no other run gives, which is reset with M = 16, a ratio write during calibration, the fast ring or the dead ring. A shorter reference edge, the clock bridge alone and a 1 ps output delay in d_cosim were tried in 60-cycle runs and saved no time points.

Hardened logic
--------------

The logic is taken through the stock OpenROAD-flow-scripts flow on sky130hd by ``flow/run.sh``, with the configuration ``flow/config.mk`` and the constraints ``flow/constraint.sdc``. The flow reads the SystemVerilog through its slang front end, which is built into this yosys. The platform's adder map is switched off, because its half-adder chains are far too slow for the ``fpre`` counters. The flow runs on three threads, and detailed routing takes a fixed seed (``OR_SEED``). After ``finish`` the script times the final database at each corner on its own, with that corner's Liberty alone and the flow's extracted parasitics, and counts the signal nets that have no wire.

The flow repairs timing at two corners at once:

====== ===================================== =================================================
corner Liberty                               reason
====== ===================================== =================================================
slow   ``sky130_fd_sc_hd__ss_100C_1v60``     slowest view at the hot end, below the 1.71 V supply
fast   ``sky130_fd_sc_hd__ff_n40C_1v95``     fastest view at the cold end, above the 1.89 V supply
====== ===================================== =================================================

Cell and net delays are derated by 5% early and late at both corners, and timing repair works to a setup margin of 0.2 ns and a hold margin of 0.1 ns.

====== ========= =========================================================================================
clock  period    reason
====== ========= =========================================================================================
ref    40 ns     the 25 MHz reference
fpre   2.37 ns   a quarter of 1689 MHz, which is 10% above the 1535 MHz of band 7 at the top preset tap (2/3 of 1.89 V) in the ring bench at ff (schematic with wire estimates)
====== ========= =========================================================================================

The two clocks are asynchronous clock groups, since counts cross between them only through synchronisers and a hand-back that waits for the echo of ``run``. Every other input and output is constrained against ``ref`` with 4 ns (a tenth of the period) outside the logic, because the analog pins and the register port switch far more slowly than a reference period.

With the former counters the ``fpre`` domain missed setup at the slow corner by 4.6 ns after floorplanning, and still by 1.0 ns at the end of the flow with the adder map off and the XOR sample retimed. The 12-bit counters carried through their full width within one period, behind a compare with the saturated count, and the falling-edge sample of ref XOR fb fed a 12-bit adder in half a period. The counters are now ``julock_counter`` instances held carry-save in groups of 3 bits, and the reference domain adds the pending carries when it takes a count. The window start, the count enable, the armed fb edge and the saturation flags are registered a cycle ahead from the synchronisers, and the XOR sample is retimed to the rising edge and added a cycle late. The watchdog's top count is registered a cycle ahead as well. The logic's outputs are unchanged cycle for cycle: every count is final by the ``fpre`` edge on which the echo of ``run`` falls, and the reference domain takes it at least one reference period later. An Icarus run outside the benches compared the outputs and register reads of the present and the former logic at every reference edge, under random register writes, ring rates, fb phases, stopped clocks and resets, in six runs of about 3.5 ms (three seeds, each with and without a ring fast enough to saturate the prescaler count), which reached both saturating counts and lock, and found no difference. A copy with the window start one cycle late gave 5521 differences.

When the trim's thresholds moved for the pump's I_u·(6 + code), the new placement left the watchdog's 7-bit binary count 0.02 ns short of setup at the slow corner, on its carry from bit 0 to bit 5. The count is now a shift register with one XOR of feedback, which reaches its 64th state after the same number of cycles. An Icarus run outside the benches compared the watchdog's flag, ``lock`` and ``lol`` of the two versions at every ``fpre`` edge, under reference gaps of 20 to 420 ns and of 140 to 170 ns around the 64-cycle limit, over 659 watchdog trips, and found no difference.

Results
~~~~~~~

The figures come from ``make flow`` on the logic with ``trk_en``, ``trk_pre`` and the tracking registers, before GAIN_RANGE moved from 2188 to 2736 for the 0.48 µA unit; the flow's figures with 2736 are not recorded here yet. ``make flow`` runs the command bench ``flow`` (``benches/flow.py``) into ``build/flow``, which runs ``flow/run.sh``, reads the flow's own reports and then keeps only ``6_final.gds`` and ``6_final.odb``. The figures are from the routed layout, sky130hd slow and fast corners, with the flow's extracted parasitics.

============================== ============== ===============================================================
figure                         value          source
============================== ============== ===============================================================
cells                          2694           finish stage's cell type report, without fill and tap cells
core area                      58685 µm²      final database
violations                     0              detailed router's last iteration (0), unrouted nets (0)
slack at the slow corner       0.178 ns       setup 0.178 ns, hold 0.250 ns, slow Liberty alone
slack at the fast corner       0.116 ns       setup 0.886 ns, hold 0.116 ns, fast Liberty alone
flow time                      307 s, 666 s   wall and CPU on three threads of a shared machine
============================== ============== ===============================================================

The logic before the tracking outputs gave 2680 cells, 57695 µm², a slow slack of 0.005 ns (hold 0.353 ns) and a fast slack of 0.155 ns (setup 0.892 ns). The logic before the trim's move to I_u·(6 + code) gave 2648 cells, 56495 µm², a slow slack of 0.070 ns (hold 0.314 ns) and a fast slack of 0.138 ns (setup 0.876 ns). With the new thresholds and the binary watchdog the slow setup slack was -0.020 ns, on the watchdog's carry, with 2687 cells.

The bench prints ``violations`` (routing DRC violations plus unrouted nets), ``slack_slow_ns`` and ``slack_fast_ns`` (the smaller of setup and hold at each corner), and beside them ``setup_slow_ns``, ``hold_slow_ns``, ``setup_fast_ns``, ``hold_fast_ns``, ``drc_violations``, ``unrouted_nets``, ``cells``, ``core_area_um2``, ``flow_wall_s`` and ``flow_cpu_s``. ``make flow`` runs the same bench into ``build/flow``.
