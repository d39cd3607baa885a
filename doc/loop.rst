Closed loop
===========

The loop bench (``benches/loop.py``) judges lock, static phase error, power and the model's agreement from two runs, since the whole transistor loop cannot settle from a phase step within the 30 minutes that a corner may take. Each figure's name says which run made it. A third run, the whole transistor loop settling for 100 reference cycles, is kept as a make target outside CI, and its results are recorded below.

Every run holds the logic's outputs with bench sources at the preset codes that the logic would choose, because no logic acts during the run. The reference is 25 MHz at 50.0% duty through 50 Ω with 200 ps edges, ``clk_out`` drives 100 fF, and the divider runs at P = 4 and S = 0 (N = 32). The divider and both detectors are held in reset while the bias and the ring start. rst and clr fall together 2.6 ns after a reference falling edge, so the first feedback edge trails its reference edge by 2.4 to 2.7 ns.

Lock point and trim
-------------------

Before either run the bench finds the lock point at the corner, with the ring, its bias and both output buffers in transistors:

#. The band nearest 800 MHz at VDD/2 is chosen (``julock.ring.band_for``).
#. Five secant steps on settled windows find the vctrl at which that band runs at 800 MHz (``julock.ring.tune``), and the local Kvco is read 50 mV either side (``julock.ring.kvco``).
#. The trim code comes from the normalised gain g = (Kvco/f)·VDD/3 by the logic's rule (``julock.trim``), code = round(4.275/g) - 16, clipped to 0 to 15.

Both runs start with vctrl and vc1 at that voltage.

Transistor run
--------------

The transistor run is the analog top ``cells/julock.sp`` whole, with every block in transistors and no behavioural element, and the ring as extracted from its layout. It holds reset for three reference cycles and then runs for 12 reference cycles after the release. The count was cut from 30, and then from 20, because the deck ran at 733 CPU seconds a simulated microsecond at tt and at more than 1500 at ff on a loaded machine, and a 20-cycle run at ff passed its 28-minute limit. The run uses trapezoidal integration, a maximum step of 25 ps (1/50 of the 800 MHz period) and the KLU solver. Device bypass is off in both runs, because on the extracted ring it sent a false current of 200 to 300 nA from vctrl into the converter's gates, a third of the pump's charge (``doc/failures.rst``).

Settle run
----------

The settle run keeps the reference buffer, the detector, the pump, the filter, the preset and the bias in transistors, and replaces the ring, its two output buffers and the divider by the model's Verilog-A oscillator and divider (``model/vco_div.va``, compiled by OpenVAF into ``build/osdi/``). The oscillator is fitted at the corner in the same command:

* its frequency is the line through the ring's own lock point with the local Kvco as slope, over the whole control range;
* the ring's input capacitance on vctrl, measured on a slow vctrl ramp (``julock.blocks.ring_load``), loads vctrl;
* fb and the prescaler output lag the oscillator's phase by the delay from the ring's edge to fb through the divider's obuf copy and the divider (``julock.divider.ring_to_fb``).

The run starts from the same codes, lock voltage and phase step as the transistor run and lasts 150 reference cycles after the release, a count sized from the slow pole at ss. With no ring left in it, its maximum step is 100 ps. The oscillator bounds the step to 5 ps inside its own output edges, so the detector sees each fb edge on time.

The settle run runs in a second process beside the transistor run, each with one ngspice thread. The model's remaining parameters (every band's curve, the pump current at each code and the detector's reset pulse) are measured in that process after the settle run.

Model comparison
----------------

After both runs the model's event view (``julock.model.response``) runs with the same band, trim code and M from the transistor run's first rising comparison: its vctrl, vc1 and phase error. The comparisons of the two responses are paired in order from that comparison.

The model's oscillator must start at the transistor ring's frequency, because a frequency offset of 0.2% alone moves agree_pct by about 20%. The model's lock point is therefore the ring's own frequency and vctrl over the last 60 ns of the transistor run's hold, where the detectors are cleared and the ring carries the loop's own loads, with the local Kvco as slope.

The transistor run's 25 ps step still runs the extracted ring slightly slower than the ring bench's 10 ps step, so the ring starts at 799.11, 798.84 and 799.21 MHz at tt, ss and ff (design runs of the loop bench, commit of the extracted configuration), and this frequency, not 800 MHz, is the model's lock point.

Figures
-------

The phase error is the time from a reference edge to the matching fb edge at the detector inputs (``ref`` after the reference buffer, ``fb`` from the divider), positive when fb is late, on rising and falling edges both.

=================== ========== =================================================================================
figure              run        definition
=================== ========== =================================================================================
tran_count_ok       transistor 1 when every fb period after the release holds exactly 2M rising edges of the divider's input clock ``clk_div``
tran_sign_ok        transistor 1 when each of the first ten comparisons moves the filter's charge C1·vc1 + C2·vctrl the way that closes its error, and the error of each edge is smaller at its last than at its first of those ten
static_phase_ps     transistor larger of \|e_r\| and \|e_f\| (below)
power_mw            transistor mean supply power over the last ten reference cycles, which the 12-cycle run leaves room for
detectors_active    transistor 1 when UP and DN pulses start at both rising and falling reference edges over the last ten reference cycles
tran_cpu_s_per_us   transistor ngspice CPU seconds over simulated microseconds
settle_locked       settle     1 when the last 20 comparisons lie within ±400 ps and the means of their two halves differ by less than 10 ps
settle_mean_rise_ps settle     mean rising error of the last 20 comparisons
settle_mean_fall_ps settle     mean falling error of the last 20 comparisons
settle_cpu_s        settle     ngspice CPU seconds of the settle run
locked              both       1 when settle_locked, tran_count_ok and tran_sign_ok are all 1
agree_pct           model      largest difference between the model's and the transistor run's errors, comparison by comparison, as a percentage of the first error
tran_zero_ns        transistor time from the first comparison to the first sign change of the error, printed only when the error changes sign within the run
model_zero_ns       model      the same for the model's response
=================== ========== =================================================================================

Static phase error. The dual loop balances charge over a whole reference period, not at each comparison, so the static error is taken from the charge balance. The net charge that each comparison moves onto the filter is the change of C1·vc1 + C2·vctrl across a window of a quarter period either side of its reference edge, with C1 and C2 measured on the filter cell at the corner. A straight line fitted to that charge against the comparison's error, rising and falling comparisons apart, crosses zero at e0r and e0f. With d the mean fb high time less the mean reference high time in the same run, the loop settles at

   e_r = (e0r + e0f - d)/2,  e_f = e_r + d.

The settle run's behavioural divider has exactly 50% duty, so it cannot see d. Its settled mean errors are printed beside static_phase_ps as a cross-check only.

The whole transistor run prints the same figures with the prefix ``full_``, and three more on its last comparisons. ``full_drift_ps`` is the mean of the last ten comparisons less that of the ten before. ``full_scatter_ps`` is the rms difference between successive comparisons of one edge over the last 40, divided by √2, which leaves out a slow wander. ``full_wander_ps`` is the spread of the means of the last four groups of ten comparisons. ``full_settle_us`` runs from the release to the first comparison after which every comparison stays within 25 ps of its edge's final mean.

Make targets
------------

============================== ======================================================== ===============================
target                         runs                                                     output folder
============================== ======================================================== ===============================
``make settle``                lock point and settle run at tt (bench ``settle``)       ``build/signoff/settle``
``make loop``                  the loop bench at tt: both runs and the model comparison ``build/signoff/julock.sim.loop``
``make loop-full``             whole transistor loop for 100 cycles at tt               ``build/signoff/loop_full_1e-3``
``make loop-full RELTOL=1e-4`` the same with a tenfold tighter relative tolerance       ``build/signoff/loop_full_1e-4``
============================== ======================================================== ===============================

The benches ``settle`` and ``loop_full`` have no row, so ``signoff run`` leaves them out. ``make`` runs ``make settle``, which takes about 15 minutes.

Results
-------

Loop bench at tt, ss and ff in the sign-off run of this release (``.ci/run`` on a clean clone, 8 cores), with the extracted ring and the other blocks as schematics in the transistor run (the settle run is mixed as above):

======================================== ============ ============= ============= =============
figure                                   run          tt            ss            ff
======================================== ============ ============= ============= =============
band, vctrl at 800 MHz (V)               lock point   4, 1.0346     7, 0.8747     2, 0.9810
Kvco at lock (MHz/V), trim code          lock point   267, 5        314, 3        249, 6
tran_start_mhz                           transistor   799.11        798.84        799.21
tran_first_error_ps                      transistor   1724          1906          1579
tran_count_ok (fb periods)               transistor   1 (11)        1 (11)        1 (11)
tran_sign_ok                             transistor   1             1             1
e0r, e0f (ps)                            transistor   -72.0, -65.0  -94.1, -92.0  -58.1, -46.8
d (ps)                                   transistor   -66.8         -52.9         -77.5
static_phase_ps                          transistor   101.9         119.5         91.2
power_mw                                 transistor   9.04          7.64          10.52
detectors_active                         transistor   1             1             1
tran_cpu_s, tran_cpu_s_per_us            transistor   891, 1478     781, 1295     1491, 2475
settle_first_error_ps                    settle       3010          3064          2959
settle_locked                            settle       1             1             1
settle_mean_rise_ps, settle_mean_fall_ps settle       -3.3, 4.7     6.3, 16.2     -15.0, -10.0
settle_drift_ps                          settle       -0.10         0.97          -0.63
settle_cpu_s                             settle       697           675           778
reset_pulse_ps                           detector     280           376           219
locked                                   both         1             1             1
agree_pct                                model        2.9           3.0           3.3
======================================== ============ ============= ============= =============

The ring's input load on vctrl is 137 fF at tt, and R, C1 and C2 read 43.0 kΩ, 40.0 pF and 1.34 pF at tt, 51.6 kΩ, 44.9 pF and 1.50 pF at ss and 35.9 kΩ, 35.4 pF and 1.18 pF at ff. Neither response crosses zero within the 12 cycles, so tran_zero_ns and model_zero_ns are not printed. The charge-balance static phase error (91 to 120 ps) stays above the settle run's settled means (-15 to 16 ps), because the 12-cycle run fits charges of comparisons whose errors still run from about 1.7 ns down. Without device bypass the ff transistor run costs 1.7 times tt's a simulated microsecond, and why the ff deck is dearer is not found.

Before the ring was drawn, on the schematic with wire estimates and the former detector, the same bench gave static_phase_ps of 143.1, 60.6 and 59.0 ps and agree_pct of 4.2, 6.4 and 3.0% at tt, ss and ff. A first run on the extracted ring with device bypass missed both rows (``doc/failures.rst``).

The runs below were made on the first converter, before the pump's unit current moved to 0.30 µA and before the detector's keepers were lengthened.

Loop bench at tt, ``signoff sim signoff/julock.toml loop --corner tt`` (schematic view for the transistor run; the settle run is mixed, with the reference buffer, detector, pump, filter, preset and bias in transistors and the model's oscillator and divider). This run had a 20-cycle transistor run with power over its last 20 cycles, and it took 15.7 minutes of wall time beside other simulations.

======================================== ============ =========
figure                                   run          tt
======================================== ============ =========
band, vctrl at 800 MHz (V)               lock point   5, 0.7993
Kvco at lock (MHz/V), trim code          lock point   275, 7
tran_first_error_ps                      transistor   2078
tran_count_ok                            transistor   1 (19 fb periods)
tran_sign_ok                             transistor   1
e0r, e0f (ps)                            transistor   4.3, 59.6
d, fb less reference high time (ps)      transistor   -44.9
e_r, e_f (ps)                            transistor   54.4, 9.5
static_phase_ps                          transistor   54.4
power_mw                                 transistor   7.54
detectors_active                         transistor   1
tran_cpu_s, tran_cpu_s_per_us            transistor   676, 733
settle_first_error_ps                    settle       3009
settle_locked                            settle       1
settle_mean_rise_ps, settle_mean_fall_ps settle       8.3, 15.8
settle drift of the last 20 (ps)         settle       0.51
settle_cpu_s                             settle       403
locked                                   both         1
agree_pct                                model        26.8
======================================== ============ =========

The block figures measured in the same run were R = 43.0 kΩ, C1 = 40.0 pF, C2 = 1.34 pF, 39 fF of ring load on vctrl, 744 ps from the ring's edge to fb, a 245 ps detector reset pulse and Icp = 6.17 µA at code 7.

The agree_pct of 26.8% in that run came from a model started at 800 MHz at the secant's vctrl. The transistor ring ran at 798.2 MHz there over the end of the hold, 0.23% slow, and the model's response crossed zero at 478 ns while the transistor run's did not cross within 20 cycles. With the model's lock point moved to the ring's own 798.2 MHz at 0.7994 V, the bench's comparison run again on the same transistor run's records gives agree_pct = 4.2%, and neither response crosses zero within 20 cycles. The bench now takes the lock point that way.

At ff (band 3, vctrl 0.797 V, Kvco 257 MHz/V, trim code 8) the 20-cycle transistor run passed its 28-minute limit after 24 CPU minutes, at more than 1500 CPU seconds a simulated microsecond, so the bench failed and printed no figure. The settle run of that attempt finished, and its records give settle_locked = 1 from a first error of 2959 ps, settled means of -17.8 ps (rising) and -12.9 ps (falling), and 0.35 ps of drift. The transistor run was then cut to 12 cycles (0.6 µs of simulated time), and at ff that run too passed its 28-minute limit as well, after more than 24 CPU minutes, so the ff deck's cost does not scale with the run's length. Where its time steps go is not found yet. The ss corner was not run.

Whole transistor loop
---------------------

``make loop-full`` at tt (schematic view), band 5, trim code 7, 100 reference cycles after the release, started from vctrl = 0.7993 V. The two runs differ only in ngspice's relative tolerance.

============================= ============ ============
figure                        reltol 1e-3  reltol 1e-4
============================= ============ ============
full_first_error_ps           2365         1972
full_locked                   1            1
full_settle_us (25 ps)        1.62         0.98
full_mean_rise_ps             28.7         1.6
full_mean_fall_ps             33.1         7.7
full_drift_ps                 0.98         1.02
full_scatter_ps               3.5          0.33
full_wander_ps                16.7         2.5
e0r, e0f (ps)                 -1.1, 10.5   21.9, 17.0
d (ps)                        -6.7         -3.6
full_static_phase_ps          8.1          21.2
full_power_mw                 7.51         7.50
settled vctrl (V)             0.806        0.8016
full_cpu_s                    3217         6839
full_cpu_s_per_us             758          1612
============================= ============ ============

The wander of the settled error is numerical. At reltol 1e-3 the settled error moves slowly between about 10 and 50 ps with a period of 400 to 550 ns (``doc/lock_tt.png``, against ``doc/lock_tt_tight.png`` at 1e-4), and the drift test on the 20 comparisons that end 0 to 80 comparisons before the end gives -12.1 to +17.5 ps, so it passes or fails by where the wander stands when the run ends. At reltol 1e-4 the wander falls to 2.5 ps, the scatter to 0.33 ps, the same drift test stays between -0.5 and +2.1 ps at every end point, and the settled mean errors fall from about 30 ps to 1.6 and 7.7 ps. The looser tolerance also moves the ring's frequency. The loop settles at vctrl = 0.806 V at 1e-3 and 0.8016 V at 1e-4, 6.6 mV and 2.3 mV above the secant's lock point, and it settles in 1.62 µs against 0.98 µs. The tighter run costs 2.1 times the CPU time, which the loop bench cannot afford at ff, so the loop bench keeps reltol 1e-3, and its phase errors carry a numerical error of the order of 30 ps.

The charge-balance estimate of the static error differs from the settled mean errors by 15 to 25 ps in both runs, with either sign. The line is fitted over errors of up to 2.4 ns, and the detector's response near zero error (the reset pulse and the pump's switching charge) bends it, so the fit's zero is an estimate good to about 25 ps. Every value lies far inside the 200 ps limit.
