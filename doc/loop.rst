Closed loop
===========

The loop bench (``benches/loop.py``) closes the whole PLL in transistors: every cell of ``cells/`` inside the analog top ``cells/julock.sp``, with no ideal source, switch, delay or behavioural element between the blocks. Only the logic's outputs (enable, preset, band, trim, P, S, rst and clr) are bench sources, because the control logic is not built yet. They hold the preset codes that the logic would choose.

Run
---

The bench works at one corner in four steps, all in one command:

#. The ring with its bias and both buffers is simulated at the eight bands at VDD/2, and the band nearest 800 MHz is chosen.
#. Five secant steps find the vctrl at which that band runs at 800 MHz, and the local Kvco is measured 50 mV either side.
#. The trim code is computed as the logic will compute it, so that Icp·Kvco equals 9.5 µA times 180 MHz/V, with I_u = 9.5 µA / 23. It is clipped to 0 to 15.
#. The whole loop runs from that vctrl (an initial condition on ``vctrl`` and ``vc1``), with P = 4 and S = 0 (N = 32), the reference at 25 MHz and 50.0% duty through 50 Ω with 200 ps edges, and 100 fF on ``clk_out``. The divider and the detectors are held in reset for six reference cycles while bias and ring start. rst and clr fall together 2.6 ns after a reference falling edge, so the first feedback edge trails its reference edge by about 2 ns. The run then goes on for a fixed count of 100 reference cycles (4 µs), which the loop's slow pole needs at tt to bring the drift of the phase error under 10 ps between groups of ten comparisons.

The run uses trapezoidal integration with a maximum step of 25 ps (1/50 of the 800 MHz period), the KLU solver and device bypass, which together halve the time per step against the default solver on this deck of about 500 transistors.

Figures
-------

The phase error is taken at the detector inputs (``ref`` after the reference buffer, ``fb`` from the divider), on rising and falling edges both. ``locked`` is 1 when the last 20 comparisons lie within ±400 ps and the means of their two halves differ by less than 10 ps. ``static_phase_ps`` is the larger magnitude of the mean rising error and the mean falling error over the last 20 comparisons, so that offsets of opposite sign on the two detectors cannot cancel. ``power_mw`` is the mean power of the supply over the last 20 reference cycles. ``detectors_active`` is 1 when UP and DN pulses start at both rising and falling reference edges over the last 20 comparisons. ``cpu_s_per_us`` is the ngspice CPU time of the loop run over its simulated time.

Results
-------

From the ``signoff run`` of this release (loop bench, schematic view):

========================== ======= ======= ========
figure                     tt      ss      ff
========================== ======= ======= ========
band, vctrl at 800 MHz     5, 0.80 7, 0.78 3, 0.80
Kvco at lock (MHz/V)       275     272     257
trim code                  0       0       0
first phase error (ps)     2375    2090    2427
locked                     0       0       0
static_phase_ps            37.7    38.7    17.9
power_mw                   7.52    6.93    8.94
detectors_active           1       1       1
========================== ======= ======= ========

The figures after ``static_phase_ps`` in that run were printed by the bench's measurement code on the run's own waveform after a fault in the bench was mended: the first version took its power window from the requested stop time, which the deck had rounded to six digits, so the window ran 5 ps past the simulated end and the bench stopped before printing power. The bench now takes its windows from the simulated end time.

At tt the error falls from 2.37 ns to within 25 ps of its final value in 1.7 µs, close to the linear model's settling. After that it wanders by about 25 ps over a microsecond at every corner, so the drift test of the lock figure (10 ps between the means of two groups of ten comparisons) fails, by 13.5 ps at tt. The wander is not understood yet. A loop of this bandwidth should hold its phase far more steadily, so numerical error is the first suspect: device bypass lets a device keep old values until its voltages move past the tolerance, and step-size control changes the ring's phase error from step to step. A run without bypass, and one with a tighter relative tolerance, are the next attempts.

CPU time
--------

The loop run dominates the time of a sign-off run. Its ngspice CPU time, for 4.24 µs of simulated time, was 2214 s at tt (522 s a simulated microsecond, in a design run with a stand-in preset cell) and 2434 s at ss (574 s a microsecond, design run with the final cells). The ff run took over 60 minutes in the design run and about 58 minutes in the sign-off run, where the three corners ran side by side with the other benches. The whole ``signoff run`` took 69 minutes (4127 s in its spec check) on 8 cores, against the 30 minutes aimed at. The loop bench may take 110 minutes.

The trim code is 0 at every corner because the ring's Kvco at 800 MHz (257 to 275 MHz/V) is well above the 180 MHz/V of the design loop. Icp·Kvco is then 6% above its design value at tt, and the DAC has no range left below it. The ring's gain or the pump's unit current must move before the trim logic is written.
