Closed loop
===========

The loop bench (``benches/loop.py``) judges lock, static phase error, power and the model's agreement from two runs, since the whole transistor loop cannot settle from a phase step within the 30 minutes that a corner may take. Each figure's name says which run made it. A third run, the whole transistor loop settling for 100 reference cycles, is kept as a make target outside CI, and its results are recorded below.

Every run holds the logic's outputs with bench sources at the preset codes that the logic would choose, because no logic acts during the run. The reference is 25 MHz at 50.0% duty through 50 Ω with 200 ps edges, ``clk_out`` drives 100 fF, and the divider runs at P = 4 and S = 0 (N = 32). The divider and both detectors are held in reset while the bias and the ring start. rst and clr fall together shortly after a reference falling edge, 2.6 ns after it in the settle run and the whole transistor loop and 2.2 ns after it in the transistor run, and the divider counts from the next clock edge of the ring. The first feedback edge then trails its reference edge by 1.5 to 3.0 ns.

A clock edge that comes within about 150 ps after rst falls may or may not be counted, and moves the first feedback edge by a whole ring period. The transistor run's earlier release puts the first clock edge 0.5 to 0.8 ns after rst falls at tt, ss and ff, and the run prints that gap as tran_release_edge_ps. With a 2.6 ns release after its one-cycle hold, the first clock edge at ff came 100 ps after rst fell and was not counted, so the first error read 2.75 ns instead of 1.5 ns, static_phase_ps 164 ps instead of 99 ps and agree_pct 1.6% instead of 3.7% (``signoff sim signoff/julock.toml loop --corner ff`` on the commit that shortened the hold).

Lock point and trim
-------------------

Before either run the bench finds the lock point at the corner, with the ring, its bias and both output buffers in transistors:

#. The band is the one that the logic's band search picks for 800 MHz at VDD/2, and one secant point from that band's count and a pair of settled windows 50 mV either side of the secant's result give the vctrl at which it runs at 800 MHz and the local Kvco (``julock.ring.lock``, as in the spur and buf benches).
#. The chosen band runs at the logic's three preset taps, VDD/3, VDD/2 and 2·VDD/3, in one sweep of three points. The trim code comes from the counted gain g = (f(2·VDD/3) - f(VDD/3))/f(VDD/2) by the logic's rule (``julock.trim``), code = round(2.671875/g) - 6, clipped to 0 to 15, which is the code that the logic would choose from its counts.

Both runs start with vctrl and vc1 at that voltage and run at that code. The local Kvco is only the slope of the settle run's oscillator and of the model's lock point. Its code by the same rule is printed as local_trim_code for comparison.

Transistor run
--------------

The transistor run is the analog top ``cells/julock.sp`` whole, with every block in transistors and no behavioural element, and the ring as extracted from its layout. It holds reset for one reference cycle and then runs for 11 reference cycles after the release, ten counted cycles and one more, which leave room for power over the last ten. The ring and its bias settle within 10 ns of the start, so the start frequency read over the last 30 ns of the one-cycle hold equals the frequency at the end of the former three-cycle hold within 0.005%:

====== ========================================= ========================================= ==========
corner last 60 ns of a three-cycle hold (MHz)    last 30 ns of a one-cycle hold (MHz)      difference
====== ========================================= ========================================= ==========
tt     799.1038                                  799.0956                                  -0.0010%
ss     798.8303                                  798.7960                                  -0.0043%
ff     799.1869                                  799.2147                                  +0.0035%
====== ========================================= ========================================= ==========

Both windows come from one run at each corner of a copy of the transistor deck held in reset for 122 ns, at the preceding release's lock points (band 4 at 1.0346 V, band 7 at 0.8747 V and band 2 at 0.9810 V), with the extracted ring, read by the bench's own frequency measurement on ``clk_div``. The windows agree within the scatter of 20 ns windows along the hold, and the start vctrl reads 1.0346, 0.8747 and 0.9810 V in both. An offset of 0.23% in the model's start frequency moved agree_pct by 22.6 percentage points (below), so an offset of 0.005% moves it by up to about half a point. The run uses trapezoidal integration, a maximum step of 25 ps (1/50 of the 800 MHz period) and the KLU solver. Device bypass is off in both runs, because on the extracted ring it sent a false current of 200 to 300 nA from vctrl into the converter's gates, a third of the pump's charge (``doc/failures.rst``).

Settle run
----------

The settle run keeps the reference buffer, the detector, the pump, the filter, the preset and the bias in transistors, and replaces the ring, its two output buffers and the divider by the model's Verilog-A oscillator and divider (``model/vco_div.va``, compiled by OpenVAF into ``build/osdi/``). The oscillator is fitted at the corner in the same command:

* its frequency is the line through the ring's own lock point with the local Kvco as slope, over the whole control range;
* the ring's input capacitance on vctrl, measured on a slow vctrl ramp (``julock.blocks.ring_load``), loads vctrl;
* fb and the prescaler output lag the oscillator's phase by the delay from the ring's edge to fb through the divider's obuf copy and the divider (``julock.divider.ring_to_fb``);
* its multiplier input vtrk is held at VDD/2 by a bench source, and its v_pre is VDD/2, so M is exactly 1.

The run starts from the same codes, lock voltage and phase step as the transistor run and lasts 150 reference cycles after the release, a count sized from the slow pole at ss. With no ring left in it, its maximum step is 100 ps. It runs at reltol 1e-4: at ngspice's default of 1e-3 its settled error wanders by about 10 ps, as much as the drift that settle_locked allows, and at tt on the degenerated converter the drift read 10.8 ps where 1e-4 gives 1.2 ps, for 1.4 times the settle run's CPU. The oscillator bounds the step to 5 ps inside its own output edges, so the detector sees each fb edge on time.

The bench runs in three lanes, each with one ngspice thread except the ring's curves, so that no more than three simulations run at once:

=========================== ================================================================================================
lane                        runs, in order
=========================== ================================================================================================
main process                lock point and trim code, transistor run, then the model's response and the comparison
block measurements          every band's curve (two simulations at once, beside the lock point), the filter, the ring's load on vctrl and the divider's delay, the pump current at each code, the detector's reset pulse
settle run                  the settle run, which starts as soon as the block lane has measured its fit
=========================== ================================================================================================

Only the model's response and the comparison follow the transistor run.

Model comparison
----------------

After both runs the model's event view (``julock.model.response``) runs with the same band, trim code and M from the transistor run's first rising comparison: its vctrl, vc1 and phase error. The comparisons of the two responses are paired in order from that comparison.

The model's oscillator must start at the transistor ring's frequency, because a frequency offset of 0.2% alone moves agree_pct by about 20%. The model's lock point is therefore the ring's own frequency and vctrl over the last 30 ns of the transistor run's hold (12.6 to 40.6 ns), where the detectors are cleared and the ring carries the loop's own loads, with the local Kvco as slope.

The transistor run's 25 ps step still runs the extracted ring slightly slower than the ring bench's 10 ps step, so the ring starts at 799.09, 798.80 and 799.20 MHz at tt, ss and ff (the runs of the results below), and this frequency, not 800 MHz, is the model's lock point.

Figures
-------

The phase error is the time from a reference edge to the matching fb edge at the detector inputs (``ref`` after the reference buffer, ``fb`` from the divider), positive when fb is late, on rising and falling edges both.

==================== ========== =================================================================================
figure               run        definition
==================== ========== =================================================================================
counted_gain         lock point the logic's normalised gain from the chosen band at its three taps, (f(2·VDD/3) - f(VDD/3))/f(VDD/2)
trim_code            lock point the code by the logic's rule from counted_gain, at which both runs run
tran_release_edge_ps transistor time from the fall of rst to the divider clock's first rising edge
tran_count_ok        transistor 1 when the run holds at least ten fb periods after the release and every one holds exactly 2M rising edges of the divider's input clock ``clk_div``
tran_sign_ok         transistor 1 when each of the first ten comparisons moves the charge C1·vc1 + (C2 + C_vco)·vctrl the way that closes its error, and the error of each edge is smaller at its last than at its first of those ten
static_phase_ps      transistor larger of \|e_r\| and \|e_f\| (below)
power_mw             transistor mean supply power over the last ten reference cycles
detectors_active     transistor 1 when UP and DN pulses start at both rising and falling reference edges over the last ten reference cycles
tran_cpu_s_per_us    transistor ngspice CPU seconds over simulated microseconds
settle_locked        settle     1 when the last 20 comparisons lie within ±400 ps and the means of their two halves differ by less than 10 ps
settle_mean_rise_ps  settle     mean rising error of the last 20 comparisons
settle_mean_fall_ps  settle     mean falling error of the last 20 comparisons
settle_cpu_s         settle     ngspice CPU seconds of the settle run
cpu_s                all        CPU seconds of every simulation that the bench ran
locked               both       1 when settle_locked, tran_count_ok and tran_sign_ok are all 1
agree_pct            model      largest difference between the model's and the transistor run's errors, comparison by comparison, as a percentage of the first error
tran_zero_ns         transistor time from the first comparison to the first sign change of the error, printed only when the error changes sign within the run
model_zero_ns        model      the same for the model's response
==================== ========== =================================================================================

Static phase error. The dual loop balances charge over a whole reference period, not at each comparison, so the static error is taken from the charge balance. The net charge that each comparison moves onto the filter and the ring's input is the change of C1·vc1 + (C2 + C_vco)·vctrl across a window of a quarter period either side of its reference edge, with C1 and C2 measured on the filter cell at the corner and C_vco the ring's input capacitance on vctrl (``ring_load_ff``, measured on a slow vctrl ramp). C_vco moves with vctrl as C2 does, so it takes part of each comparison's charge, and the charge that moves through R from C2 to C1 after a comparison leaves a bias in both zero-charge errors where C_vco is left out. With the degenerated converter's 425 fF the filter's capacitors alone read static_phase_ps of 257, 312 and 199 ps at tt, ss and ff, where the whole node gives 45, 50 and 51 ps, and the 137 fF of the previous converter had raised its figures by about 70 ps in the same way. A straight line fitted to that charge against the comparison's error, rising and falling comparisons apart, crosses zero at e0r and e0f. With d the mean fb high time less the mean reference high time in the same run, the loop settles at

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

Loop bench at tt, ss and ff on this commit's design, ``signoff sim signoff/julock.toml loop --corner CORNER --samples 0 -j 1``, one corner at a time on 8 cores shared with other runs (load average about 5), with the extracted ring and the other blocks as schematics in the transistor run (the settle run is mixed as above):

======================================== ============ ============= ============= =============
figure                                   run          tt            ss            ff
======================================== ============ ============= ============= =============
band, vctrl at 800 MHz (V)               lock point   4, 1.0346     7, 0.8747     2, 0.9810
Kvco at lock (MHz/V), local_trim_code    lock point   267, 5        314, 3        249, 6
taps at VDD/3, VDD/2, 2·VDD/3 (MHz)      lock point   682.0, 763.6, 705.7, 793.5, 713.3, 791.1,
                                                      843.3         881.7         868.2
counted_gain, trim_code                  lock point   0.2113, 4     0.2217, 3     0.1958, 6
tran_start_mhz                           transistor   799.085       798.795       799.203
tran_release_edge_ps                     transistor   635           769           500
tran_first_error_ps                      transistor   1634          1791          1502
tran_count_ok (fb periods)               transistor   1 (10)        1 (10)        1 (10)
tran_sign_ok                             transistor   1             1             1
e0r, e0f (ps)                            transistor   -90.2, -81.4  -108.3,       -64.9, -57.1
                                                                    -106.4
d (ps)                                   transistor   -64.1         -50.8         -76.9
static_phase_ps                          transistor   117.9         132.8         99.5
power_mw                                 transistor   9.04          7.64          10.52
detectors_active                         transistor   1             1             1
tran_cpu_s, tran_cpu_s_per_us            transistor   300, 622      294, 610      565, 1172
settle_first_error_ps                    settle       3010          3064          2959
settle_locked                            settle       1             1             1
settle_mean_rise_ps, settle_mean_fall_ps settle       -2.0, 4.8     6.3, 16.2     -15.0, -10.0
settle_drift_ps                          settle       3.07          0.97          -0.63
settle_cpu_s                             settle       225           215           260
reset_pulse_ps                           detector     280           376           219
locked                                   both         1             1             1
agree_pct                                model        2.79          3.41          3.71
cpu_s (the whole bench)                  all          755           722           1077
wall time (s)                            all          405           390           665
======================================== ============ ============= ============= =============

The ring's input load on vctrl is 137 fF at tt, and R, C1 and C2 read 43.0 kΩ, 40.0 pF and 1.34 pF at tt, 51.6 kΩ, 44.9 pF and 1.50 pF at ss and 35.9 kΩ, 35.4 pF and 1.18 pF at ff. Neither response crosses zero within the 11 cycles, so tran_zero_ns and model_zero_ns are not printed. The charge-balance static phase error of these runs (100 to 133 ps) stays above the settle run's settled means (-15 to 16 ps). They counted the filter's capacitors without the ring's input, which biased both zero-charge errors (see Static phase error above and the run on the degenerated converter below).

Against the preceding release (its sign-off run, 12 cycles after a three-cycle hold, and the code from the local Kvco), these figures moved by more than 1%:

======================== ============================ ============================ ============================ ===========================================================================
figure                   tt                           ss                           ff                           cause
======================== ============================ ============================ ============================ ===========================================================================
trim_code                5 to 4                                                                                 the code now comes from the counted gain, as the logic's would
tran_first_error_ps      1724 to 1634 (-5.2%)         1906 to 1791 (-6.0%)         1579 to 1502 (-4.9%)         the shorter hold and the earlier release meet the ring at another phase, so the divider's first counted edge comes 89 to 115 ps earlier after its reference edge
e0r, e0f                 -72.0, -65.0 to -90.2, -81.4 -94.1, -92.0 to -108.3,      -58.1, -46.8 to -64.9, -57.1 the fit over one cycle fewer, from a smaller first error, and at tt the code
                                                      -106.4
static_phase_ps          101.9 to 117.9 (+15.7%)      119.5 to 132.8 (+11.1%)      91.2 to 99.5 (+9.1%)         as for e0r and e0f; every move lies within the fit's 25 ps accuracy (below)
d (ps)                   -66.8 to -64.1 (-4.0%)       -52.9 to -50.8 (-4.0%)                                    the shorter run, over one fb period fewer, and the smaller first error
agree_pct                2.9 to 2.79 (-3.8%)          3.0 to 3.41 (+14%)           3.3 to 3.71 (+12%)           the smaller first error, by which the difference is divided, the start frequency read over 30 ns instead of 60 ns (up to half a point), and at tt the code
settle_mean_rise_ps      -3.3 to -2.0                                                                           code 4 at tt
settle_drift_ps          -0.10 to 3.07                                                                          code 4 at tt, within the lock test's 10 ps
tran_cpu_s               891 to 300                   781 to 294                   1491 to 565                  a run 20% shorter (0.482 against 0.603 µs, 20,288 against 25,341 time points at tt and 22,155 against 27,588 at ff), and a machine less loaded than the release's sign-off run
settle_cpu_s             697 to 225                   675 to 215                   778 to 260                   the machine's load alone, since the settle run is unchanged at ss and ff and prints the same figures there
======================== ============================ ============================ ============================ ===========================================================================

tran_start_mhz moved by -0.003, -0.006 and -0.001% and power_mw by less than 0.1%. The settle runs took three times less CPU than in the release's sign-off run with unchanged decks, so CPU figures taken under different loads compare only roughly. The ratio of ff's to tt's transistor CPU a simulated microsecond, 1.9 here, is the cost of the output buffer's dummy at ff (below).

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

At ff (band 3, vctrl 0.797 V, Kvco 257 MHz/V, trim code 8) the 20-cycle transistor run passed its 28-minute limit after 24 CPU minutes, at more than 1500 CPU seconds a simulated microsecond, so the bench failed and printed no figure. The settle run of that attempt finished, and its records give settle_locked = 1 from a first error of 2959 ps, settled means of -17.8 ps (rising) and -12.9 ps (falling), and 0.35 ps of drift. The transistor run was then cut to 12 cycles (0.6 µs of simulated time), and at ff that run too passed its 28-minute limit as well, after more than 24 CPU minutes, so the ff deck's cost does not scale with the run's length. Its extra Newton iterations were later traced to the output buffer's dummy driver (below). The ss corner was not run.

Sign-off run
~~~~~~~~~~~~

The loop bench inside a whole ``.ci/run`` on a clean clone of this release's design (commit "Give the loop and noise benches the shared lock search", 8 cores, with the 20 fF load on the output buffer's dummy and the lock point from ``julock.ring.lock``) gave:

======================================== ============ ============= ============= =============
figure                                   run          tt            ss            ff
======================================== ============ ============= ============= =============
vctrl at 800 MHz (V)                     lock point   1.0349        0.8750        0.9811
trim_code                                lock point   4             3             6
tran_start_mhz                           transistor   799.146       798.914       799.208
static_phase_ps                          transistor   113.4         129.0         95.6
power_mw                                 transistor   9.14          7.75          10.62
locked                                   both         1             1             1
agree_pct                                model        2.87          3.35          4.00
tran_cpu_s                               transistor   202           179           222
settle_cpu_s                             settle       169           167           180
cpu_s (the whole bench)                  all          510           479           554
wall time (min)                          all          6.2           6.1           6.5
======================================== ============ ============= ============= =============

Against the runs above, power rose by about 0.1 mW, which the dummy's 20 fF takes at 800 MHz in each buffer. The lock point moved by 0.1 to 0.3 mV to that of the shorter search, and with it and the dummy's load static_phase_ps moved by 2 to 4 ps and agree_pct by up to 0.3 points at tt and ss. At ff agree_pct rose from 3.71 to 4.00%, within the half point by which the start window alone moves it. The runs above were made beside other simulations, so their CPU figures are higher for the same decks.

Run on the degenerated converter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the degenerated 1:1 tail mirror drawn, the trim DAC at I_u·(6 + code), the ring's input
counted in the charge balance and the settle run at reltol 1e-4, the loop bench
(``signoff sim signoff/julock.toml loop --corner tt,ss,ff -j 3``, extracted ring, on the commit
that runs the settle run at reltol 1e-4, and in the ``.ci/run`` on a clean clone of commit "Give the ring page the degenerated converter's figures on the extracted ring", which printed the same figures) gave:

======================================== ============ ============= ============= =============
figure                                   run          tt            ss            ff
======================================== ============ ============= ============= =============
band, vctrl at 800 MHz (V)               lock point   4, 1.0096     7, 0.8698     2, 0.9551
Kvco at lock (MHz/V), local_trim_code    lock point   276, 4        320, 3        257, 5
counted_gain, trim_code                  lock point   0.2156, 4     0.2241, 4     0.1999, 5
tran_start_mhz                           transistor   799.172       798.858       799.251
tran_first_error_ps                      transistor   1486          1622          1374
e0r, e0f (ps)                            transistor   -14.4, -16.4  -24.5, -28.2  -16.6, -11.8
d (ps)                                   transistor   -59.4         -47.0         -73.1
static_phase_ps                          transistor   45.1          49.9          50.8
power_mw                                 transistor   10.96         9.19          12.75
ring_load_ff                             blocks       425           430           419
settle_mean_rise_ps, settle_mean_fall_ps settle       -6.5, 0.7     -10.2, 2.6    1.8, 1.4
settle_drift_ps                          settle       1.19          2.09          0.52
locked                                   both         1             1             1
agree_pct                                model        3.24          4.03          3.95
tran_cpu_s                               transistor   152           136           169
settle_cpu_s                             settle       202           199           207
cpu_s (the whole bench)                  all          492           466           524
======================================== ============ ============= ============= =============

Against the sign-off run above, power rose by 1.4 to 2.1 mW, which the converter's 10/3 current
takes, and the ring's input on vctrl rose from 137 to 425 fF with the wider ``xmvi``. The zero-charge
errors now lie within 30 ps of zero, near the settle run's settled means, as the charge balance
and the settled loop should agree. The trim code at ss rose from 3 to 4 with the new DAC at the
same counted gain.

Cost of the ff deck
-------------------

The ff transistor deck took 1.7 times tt's CPU time a simulated microsecond, with the step at its 25 ps maximum nearly throughout at both corners, through more Newton iterations a time point (7.6 against 4.9). The first 40 ns of the hold show the same excess, so copies of the transistor deck were run for those 40 ns with one block at a time removed and its outputs held by bench sources, and ngspice's ``rusage all`` counted the iterations. The decks are the transistor deck as the preceding release wrote it, at its lock points (band 4 at 1.0346 V and code 5 at tt, band 2 at 0.9810 V and code 6 at ff), with the extracted ring.

================================================================ ============ ============
deck, first 40 ns of the hold                                    ff           tt
================================================================ ============ ============
whole transistor deck                                            6.69         4.42
whole deck, ff devices at 27 °C                                  4.56
whole deck, tt devices at -40 °C                                              4.61
without the divider, detector, pump, preset or reference buffer  6.69 to 6.88
without the clock output buffer                                  5.83
without the divider's copy of the buffer                         5.49
without both output buffers                                      3.97
ring, bias and both buffers alone                                6.92         4.11
ring, bias and both buffers, the buffers' dummy driver removed   4.15
ring, bias and both buffers, the dummy's wire load 20 fF         4.20
whole deck, the dummy's wire load 20 fF                          4.57         4.29
================================================================ ============ ============

The figures are Newton iterations a time point. Only fast devices and cold together raise them, and the excess is in the output buffer ``obuf``, in its dummy driver. That inverter copies the output driver (6 µm and 13 µm wide) so that b3 carries the load that the driver puts on a3, but its output node ``dummy`` carries only its own drains and 2 fF of wire, the lightest load behind the largest driver of the buffer. Where the devices are strongest, fast and cold, that node's edges take the extra Newton iterations. With the node loaded by 20 fF, or with the dummy removed, the ff deck converges as tt's does. The ff transistor run of the results above, rerun whole with and without 20 fF on the dummy's node, the two runs side by side on the same machine, took 113,000 against 172,024 Newton iterations (4.7 against 7.0 a time point) and 447 s against 641 s of transient analysis, and its phase errors moved by 4 ps at most. The cause lies inside the cell, not in the deck. The dummy now drives a 20 fF MIM capacitor (``cells/obuf.sp``), near the load of the divider's copy, and the buffer bench's duty moved by less than 0.03 points at tt, ss and ff (``signoff sim signoff/julock.toml buf``). In the sign-off run below the ff transistor run took 215 CPU s against 201 s at tt.

Whole transistor loop
---------------------

``make loop-full`` and ``make loop-full RELTOL=1e-4`` at tt on the final design, with the drawn
ring's extraction and the other blocks' schematics: band 4, trim code 4 from the counted gain
0.2156, 100 reference cycles after the release, started from the secant's lock point
vctrl = 1.0096 V with C1, C2 and the ring's input as measured at tt. The two runs differ only in
ngspice's relative tolerance. ``doc/lock_tt.png`` and ``doc/lock_tt_tight.png`` plot them.

============================= ============ ============
figure                        reltol 1e-3  reltol 1e-4
============================= ============ ============
full_first_error_ps           1694         1589
full_locked                   1            1
full_settle_us (25 ps)        0.66         1.84
full_mean_rise_ps             0.45         -8.56
full_mean_fall_ps             5.35         -1.60
full_drift_ps                 0.61         1.03
full_scatter_ps               0.41         0.27
full_wander_ps                1.02         4.00
e0r, e0f (ps)                 6.3, 4.7     8.5, 7.0
d (ps)                        -3.3         -1.0
full_static_phase_ps          7.1          8.2
full_power_mw                 10.91        10.90
settled vctrl (V)             1.0125       1.0113
full_cpu_s                    1645         3306
full_cpu_s_per_us             388          779
============================= ============ ============

Both runs lock, and their static phase lies within 9 ps of zero either way, far inside the 200 ps
limit. The tighter run shows the loop's slow tail more plainly. Its error passes through zero at
0.82 µs (the release is at 0.26 µs), undershoots to -73 ps at 1.06 µs and returns at the slow
pole's pace, so it enters the 25 ps band around its final mean only at 1.84 µs. At 1e-3 the
error crosses zero at 0.98 µs and undershoots to -22 ps. The drift test on the 20 comparisons
that end 0 to 80 comparisons before the end gives 1.0 to 3.8 ps at 1e-4 and -0.3 to 1.8 ps at
1e-3. The looser run's settled vctrl lies 2.9 mV above the secant's lock point, against 1.7 mV at
1e-4, the same sign and size of numerical shift as on the schematic before. The wander of about
17 ps that the earlier schematic showed at 1e-3 did not appear in this run (1.0 ps). The tighter
run costs 2.0 times the CPU time. Both runs were made on the commit that adds the divider's direct
reset, the design of this release.

The charge-balance estimate of the static error (e0r, e0f and d) agrees with the settled mean
errors within 9 ps in both runs. The line is fitted over errors of up to 1.7 ns, and the detector's
response near zero error (the reset pulse and the pump's switching charge) bends it, so the fit's
zero is an estimate good to about 10 ps here.
