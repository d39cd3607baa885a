Behavioural loop model
======================

The model is the PLL in behavioural form, used for the rows that a transistor run cannot reach within
the CI time: bandwidth and peaking after trim, lock time after a ratio change, and the temperature
ramp of the drift bench. It has two views of one set of parameters, and every parameter is measured on the transistor blocks at the corner in the
same command that runs the model (``julock/blocks.py``). No figure is cached or shared between runs.

The event view (``model/event.sp``) has edges. It contains a behavioural dual detector, a Verilog-A
pump, filter, preset and tracking integrator, and the Verilog-A oscillator with its divider and its
multiplier input. It serves the lock run with the
control logic in d_cosim, the logic bench, the settle run of the loop bench and the model response that
the loop bench compares with the transistor loop.

The phase-domain view (``model/phase.sp``) replaces the detector and pump by their average gain and the
oscillator by its phase integrator, so that an ``.ac`` analysis gives the closed-loop response at the
trim code that the logic chose, with the tracking path on. Its large-signal form runs the temperature
ramp as a long transient.

Event view
----------

The subcircuit ``julock_event`` has the control ports of the analog top. Every input is a CMOS level.

========================= ========= ====================================================================
port                      direction function
========================= ========= ====================================================================
ref                       in        reference clock at the detector, 25 MHz
en                        in        oscillator enable, the ring stops while en is low
pre, sel0, sel1           in        preset on, and the tap it forces (00 VDD/3, 10 2VDD/3, x1 VDD/2)
clr                       in        holds both detectors cleared
rst                       in        divider reset: fb low, prescaler running at the ring frequency over 4
b0 b1 b2                  in        band code, b2 the most significant bit
d0 d1 d2 d3               in        pump trim code, d3 the most significant bit
p0 p1 p2, s0 s1           in        program and swallow counts, M = 4P + S
trk_en                    in        tracking on: the integrator charges Ct from vctrl - V_mid
trk_pre                   in        tracking preset: vtrk forced to v_pre, over trk_en
fb                        out       divider output, 50% duty, period 2M ring cycles
fpre                      out       prescaler output, P pulses every M ring cycles while running
vtrk                      out       the multiplier's control voltage on Ct
vdd, vss                  supply
========================= ========= ====================================================================

The filter nodes are reachable as ``x<instance>.vctrl`` and ``x<instance>.vc1``. A deck that includes
the view must load ``build/osdi/vco_div.osdi``, ``filter.osdi``, ``pump.osdi``, ``preset.osdi`` and
``trk.osdi`` with ``pre_osdi`` and set every ``ev_`` parameter. ``julock.model.parameter_lines`` writes them from measured
blocks, and ``model/event_typical.sp`` holds them at the plan's typical values for runs without the
kit (written by ``python3 -m julock.model``).

The detector is two XSPICE D flip-flop pairs, the falling pair on inverted inputs, with their UP and
DN outputs ORed. The AND gate of each reset path carries the measured reset pulse as its delay, so UP
and DN overlap by that time at every comparison as in the transistor detector. Every other gate and
bridge has a 1 ps delay. The pump (``model/pump.va``) sources Icp times UP and sinks Icp times DN, with
Icp taken from a table of the 16 measured codes. Its current falls to zero over the last 0.2 V before
either rail. The filter (``model/filter.va``) holds R from vctrl to vc1, C1 from vc1 and C2 from vctrl.
The ring's input load is a capacitor on vctrl. The preset (``model/preset.va``) forces vc1 through
800 Ω and vctrl through 8 kΩ to the tap while pre is high. These two resistances are estimates from
the sizes of the vpre cell's ladder and pass gates, not measurements.

Oscillator and divider
~~~~~~~~~~~~~~~~~~~~~~

``model/vco_div.va`` stands in for the ring with its multiplier, its two output buffers and the
divider. Its ports are ``vctrl vtrk en rst b0 b1 b2 p0 p1 p2 s0 s1 fb fpre vdd vss``. vctrl and vtrk
draw no current.

The ring runs at f_band(vctrl)·M^a, with M = exp(k·(vtrk - v_pre)) clipped to m_low and m_high and a
the ring's exponent of frequency against current. With vtrk at v_pre, M is exactly 1, so a deck that
holds vtrk at v_pre runs the oscillator exactly as before the multiplier was added. The clip stands for
the ends of M's range, beyond which the converter gives no more.

The oscillator is a phase ramp in ring cycles, charged at the ring frequency through ``ddt``. OpenVAF
has no working ``idtmod``, ``cross`` or ``transition``, so both outputs are shaped from continuous
phase states. A second ramp counts ring cycles from the release of rst and is forced to zero while rst
is high. fb is low for M cycles of this count and then has a period of 2M cycles at 50% duty, so its
first rising edge comes M ring cycles and ``tdiv`` after the release. fpre has S pulses of 5 cycles
and P - S pulses of 4 in every M cycles while the divider runs, and one pulse every 4 cycles of the
free ramp in reset. Each output is a linear edge of ``tedge`` between the rails. Because trapezoidal
integration is exact for a constant rate, the outputs cannot drift apart and the step size does not
slow the oscillator.

========================== ============== ==========================================================
parameter                  default        meaning
========================== ============== ==========================================================
vlow, vhigh                0.5 V, 1.3 V   control range of the band curves
f<b>_<k>                   plan values    frequency of band b at the k-th of seven evenly spaced
                                          control voltages from vlow to vhigh
lock_band                  -1             band whose curve is replaced near the lock point (-1: none)
lock_v                     0.9 V          control voltage of the lock point
lock_f                     800 MHz        frequency of the lock point
lock_k                     270 MHz/V      local Kvco at the lock point
lock_span                  0.1 V          the line holds within lock_span of lock_v and blends back
                                          to the curve over another lock_span
k                          1.2 /V         slope of ln M against vtrk
v_pre                      0.9 V          vtrk at which M = 1
m_low, m_high              0.45, 2.2      ends of M's range
a                          0.54           exponent of the ring's frequency against its current
fmin                       10 MHz         least frequency of a curve
tdiv                       0              clock to fb delay of the divider
tpre                       0              clock to fpre delay of the divider
tedge                      100 ps         output edge time, rail to rail
tres                       0              largest step while fb is inside an edge (0: no bound)
========================== ============== ==========================================================

The curves are linear between points and extrapolate the end segments. The band bits and en are
decoded with a 10% window around VDD/2, so a band change is continuous in time. The model passes
exactly through the transistor ring's own lock point (the secant's vctrl at 800 MHz in settled
windows) with the local Kvco as its slope, so that a model run and a transistor run started at one
vctrl run at one frequency.

The ramps carry a leak of 1e-12 S on a capacitance of 1e-9, which gives them a zero operating point
and a time constant of 1000 s. Their rate is gated with ``$abstime > 0``, because otherwise gmin
parks a ramp at its rate over the leak at the operating point.

Tracking integrator
~~~~~~~~~~~~~~~~~~~

``model/trk.va`` stands in for the trk cell, with its ports ``vctrl trk_en trk_pre vtrk vdd vss``.
While trk_en is high it charges Ct on vtrk with gm_t·(vctrl - VDD/2 - offset), clamped at ±i_clamp.
While trk_pre is high it forces vtrk to v_pre through r_pre, over trk_en. With both low vtrk holds.
Both inputs are decoded like the oscillator's, with a 10% window around VDD/2. A leak of r_leak to
v_pre gives vtrk its operating point, and the integrating current is gated with ``$abstime > 0``, so
the operating point parks vtrk at v_pre (or at its ``.ic``).

========================== ============== ==========================================================
parameter                  default        meaning
========================== ============== ==========================================================
gm_t                       0.3 µS         transconductance from vctrl - V_mid to vtrk
ct                         50 pF          integrating capacitor
offset                     0              vctrl's settled centre less VDD/2
i_clamp                    25 nA          largest output current, so vtrk slews at i_clamp/Ct
v_pre                      0.9 V          preset of vtrk
r_pre                      2 kΩ           preset resistance, ladder and switch together
r_leak                     1e15 Ω         hold leak to v_pre
========================== ============== ==========================================================

The model has no hold droop. The trk bench's droop is at most 5 mV in 20 µs, 0.4% of frequency at
most, and the model bench's runs hold vtrk only at its preset.

In the event view vtrk moves the ring by K_t = df/dvtrk = f·a·k, and the tracking loop's unity gain
is gm_t·K_t/(2π·Ct·Kvco) in Hz (``julock.model.Tracking.unity_hz``). The plan's values at 800 MHz
and 270 MHz/V give 1.92 kHz. With vctrl 133 mV below V_mid the integrator is clamped, vtrk slews at
0.5 V/ms, and the loop moves vctrl back at about 1 V/ms.

Phase-domain view
-----------------

``julock_phase`` takes ``phase_in`` and gives ``phase_fb``. A transconductance of Icp/π from the phase
error drives vctrl, the filter is ``model/filter.va`` with the ring's input load, a transconductance of
2π·Kvco charges a 1 F integrator for the output phase, and a gain of 1/N gives ``phase_fb``. The
tracking path is a transconductance gm_t from vctrl into Ct on vtrk, and vtrk adds 2π·K_t to the
output phase's rate, with K_t = f·a·k at the target f = N·f_ref. The parameters are ``ph_icp``,
``ph_kvco``, ``ph_n``, ``ph_r``, ``ph_c1``, ``ph_c2``, ``ph_cvco``, ``ph_gm_t``, ``ph_ct`` and
``ph_kt``. ``julock.model.phase_view`` sets them, with ``tracking=None`` for the loop without the
tracking path (gm_t and K_t zero), and runs an ``.ac`` analysis from 100 Hz to 100 MHz at 1000 points
a decade. The bandwidth is the first fall of the response through -3.01 dB above its peak,
interpolated in log frequency, and the peaking is the top of a parabola through the three highest
points.

The same loop in closed form is ``model/loop.py``:

.. math::

   Z(s) = \frac{1 + sRC_1}{s\,(C_1 + C_2)\,(1 + sRC_s)}, \qquad C_s = \frac{C_1 C_2}{C_1 + C_2}

   G(s) = \frac{I_{cp}}{\pi} \cdot \frac{2\pi K_{vco}}{N s} \cdot Z(s) \cdot \left(1 + \frac{\omega_t}{s}\right),
   \qquad H(s) = \frac{G(s)}{1 + G(s)}, \qquad \omega_t = \frac{g_{m,t} K_t}{C_t K_{vco}}

C2 there includes the ring's input load. The tracking path adds a zero at its unity gain ω_t and a pole
at zero (``Loop.track_hz`` is ω_t/2π, 0 without tracking). At the plan's loop and 2 kHz it raises the
bandwidth by 0.18% and the peaking by 0.024 dB (``model/loop.py``), and its closed-loop pole lies at
ω_t within 0.01%, so a phase step leaves a tail of 5·10⁻⁵ of the step, 20 µs after it, that decays at
ω_t. ``tests/test_model.py`` checks that the phase-domain view and ``model/loop.py`` agree within 2% on
bandwidth and 0.02 dB on peaking at the three filter corners of ``model/loop.py``, without tracking
and with a tracker at 20 kHz, whose zero raises the peaking by more than 0.1 dB, and that the event
view's response to a 2 ns phase step follows the closed form within 5% of the step.

Temperature ramp
~~~~~~~~~~~~~~~~

``julock_phase_ramp`` in ``model/phase.sp`` is the same loop in large signal. vctrl and vtrk are in
volts, the tracking integrator is ``model/trk.va`` with trk_en held high, and the ring runs at

.. math::

   f = \left[(1 - w)\, f_{cold}(v_{ctrl}) + w\, f_{hot}(v_{ctrl})\right] \cdot
       \mathrm{clip}\left(e^{a k (v_{trk} - v_{pre})},\ m_{low}^a,\ m_{high}^a\right),
   \qquad w = \frac{T + 40}{165}

with f_cold and f_hot the chosen band's curves at -40 and 125 °C with M at its preset, linear between
their points and beyond the end points, so the ring's centre frequency and gain move linearly in
temperature. The deck defines the two curves as functions ``ph_cold`` and ``ph_hot`` in units of the
target N·f_ref, and the oscillator's phase is kept less N times the reference's, so that the loop's
small frequency error is not lost against the ring's frequency. The temperature is a node driven by
the deck, in volts equal to degrees.

``julock.model.ramp`` runs it:

.. code-block:: python

   ramp(cold, hot, frequency, icp, r, c1, c2, cvco, tracking, vdd, folder,
        leg=1e-3, settle=0.5e-3, start="cold", name="ramp") -> Ramp

cold and hot are (volts, hertz) sequences of two or more points, rising, frequency is the target in
Hz (N = frequency/25 MHz), icp the pump current at the trim code in use, r, c1, c2 and cvco the filter
and the ring's input load, tracking a ``julock.model.Tracking`` and vdd the supply, V_mid = vdd/2.
The run starts in lock at the first extreme (-40 °C, or 125 °C with ``start="hot"``) with M at its
preset: vtrk at v_pre, vctrl at that curve's lock point and no phase error. That temperature holds for
``settle`` seconds, the initial settling, in which the tracking path re-centres vctrl from wherever the
curve put the lock point. The default of 0.5 ms re-centres a lock point 0.16 V off through the
slowest clamp of the trk cell (0.37 V/ms of vtrk at ff, with k = 1.2 /V) to within 1 mV (0.4 mV). The
temperature then ramps to the other extreme in ``leg`` seconds and back in another ``leg``. The run
uses trapezoidal integration with a maximum step of 20 ns and a relative tolerance of 1e-5, and costs
about 1.2 ngspice CPU seconds for 2.5 ms.

Over the two legs, after the settling, the result (``julock.model.Ramp``) holds:

=================== ============================================================================
field               meaning
=================== ============================================================================
held                1 when vctrl stays within 100 mV of V_mid and the phase error within ±400 ps
                    throughout both legs, else 0
vctrl_offset_mv     largest \|vctrl - V_mid\| in mV
phase_peak_ps       largest \|phase error\| in ps, positive when fb is late
heating_mv          mean of vctrl - V_mid over the second half of the heating leg, signed
cooling_mv          the same over the cooling leg
m_lowest, m_highest the range of M reached
clipped             True when M reached m_low or m_high
start_vctrl         the lock point at the start
waves               the saved time, v(vctrl), v(vtrk), v(phase_fb) and v(temp)
=================== ============================================================================

The phase error is -v(phase_fb)/(2π·25 MHz). ``julock.model.judge_ramp`` takes the figures from a
run's waves, and fails on a missing signal, a sample that is not finite, mismatched lengths or a run
that stopped early. ``ramp`` fails with ValueError on a curve that does not rise, a target that the
first curve does not reach with M at its preset, or a parameter that is not a positive number.

Known answers (``tests/test_tracking_model.py``, model only, with the plan's tracking path and a band of
260 MHz/V through 800 MHz at V_mid):

- The same curve at both extremes gives an offset under 0.5 mV and a phase error under 1 ps.
- A ring 12% slower hot than cold at fixed vctrl and M, 96 MHz over 1 ms or 0.37 V/ms of vctrl, lags
  by the drift over ω_t (1.99 kHz), 29.5 mV, within 10%: heating_mv +29.7 and cooling_mv -29.1 mV, with
  94 ps of phase error at the ramp's turns. A ring that
  speeds up when hot gives the opposite signs, and a run started hot gives the same lag on each leg.
- Half the leg, twice the rate, doubles heating_mv within 10% (57.8 mV, and 187 ps).
- With m_high cut to 1.05, M clips, vctrl leaves V_mid by more than 100 mV (148 mV) and held is 0.
- A pump a hundred times weaker keeps vctrl near V_mid but leaves more than 400 ps of phase error, so
  held is 0 on the phase error alone.

Block measurements
------------------

``julock.blocks.measure_blocks`` makes every measurement at the corner of the run through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The functions have no side effects beyond their run
folders, so the loop bench calls the same ones.

================================ ============================================================================
parameter                        measurement
================================ ============================================================================
band curves                      ``ring_curves``: every band at the logic's three preset taps, VDD/3, VDD/2
                                 and 2VDD/3, in two ring sweeps side by side, bands 0 to 3 and 4 to 7
                                 (``julock.ring.sweep``), bias, ring and both obuf, and the curve's seven
                                 points on the parabola through the taps (``julock.model.curve_from_taps``)
lock band, lock_v, lock_k        ``lock_point``: the band nearest 800 MHz at VDD/2, then the ring's own
                                 secant from that band's tap at VDD/2 and one point at a guessed gain, and
                                 two points 50 mV either side of its result, which give the lock voltage
                                 and the local Kvco, moved once when the lock voltage lies more than
                                 1.5 mV from their centre, as ``julock.ring.lock`` does
Icp at each code                 ``pump_currents``: the pump bench's static deck at code 0 and at each bit
                                 alone, up and down currents at 0.5 V and VDD - 0.5 V averaged, and each
                                 code's current as code 0's plus the step of each bit that it holds
R, C1, C2                        ``filter_values``: the lpf cell with both terminals ramped together (C1 and
                                 C2, wire loads included), then held 0.1 V apart (R)
ring input load                  ``ring_load``: the vctrl current of the ring while vctrl ramps by 0.1 V
reset pulse                      ``reset_pulse``: UP and DN width of the transistor detector with its
                                 inputs in phase, from the detector bench's deck, over the last two of
                                 three and a quarter reference periods
tdiv, tpre                       ``julock.divider.clock_to_fb``: the divider's clock to fb delay at
                                 800 MHz, M = 16, the mean of the first two fb edges after the release,
                                 driven at the ring's output levels in band 7 at 2VDD/3 from the tap
                                 sweep
gm_t, Ct, offset, i_clamp, v_pre ``tracking_values``: ``julock.trk.measure()`` at the corner, the trk
                                 cell's own figures
r_pre                            the trk measurement's preset_time, as the resistance that settles Ct to 1%
                                 in that time, or 2 kΩ when it gives none
k, m_low, m_high, a              ``julock.multiplier.measure()`` at the corner: k is the mean of k_low and
                                 k_high, d ln M/d vtrk at the two ends of M's range, because the model's
                                 ln M is a straight line; a is the measured exponent, d ln f/d ln M of
                                 band 7 at V_mid
================================ ============================================================================

The model bench runs its measurements two at a time: the ring's two sweeps first, then the ring's lock
point beside the other blocks and the tracking path's two measurements. ``measure_blocks`` takes the
tracking path's figures only with ``tracking=True``, and then fails before any run when
``julock/trk.py`` or ``julock/multiplier.py`` is missing or has no ``measure()``, and after the runs when
a key is missing or a figure is not a positive number where it must be one
(``julock.model.tracking_from``). Without it the model takes the plan's tracking path
(``julock.model.nominal_tracking``: 0.314 µS, 50 pF, no offset, 25 nA, VDD/2, 1.2 /V, M from
exp(-1.2·(VDD/2 - 0.3)) to exp(1.2·(VDD/2 - 0.3)), a = 0.54), which serves the loop bench, whose runs
hold vtrk at its preset, and the tests.

Band curves from three taps
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic reads each band's curve only at its three preset taps, where calibration counts, and at
VDD/2, where the band search counts. The model therefore measures the ring at those taps and nowhere
else along the bands, 24 ring points instead of the 56 of seven points a band. Each sweep takes its
maximum step from a bound on its fastest tap (``julock.ring.sweep``), 1.1 GHz for bands 0 to 3 and
1.7 GHz for bands 4 to 7, about 12% above the fastest taps at ff, so the steps are 18.2 and 11.8 ps
instead of 10 ps. A tap faster than its bound makes its sweep run again at that tap's own step.

The oscillator's parameters and the Verilog-A stay as they were, so the event view, the logic bench
and the loop bench take the curves as before. Each band's seven points from 0.5 V to VDD - 0.5 V lie
on the parabola through its three taps, so the curve passes through the frequencies that the logic
counts, and the parabola carries the ring's bend, which a straight line through the outer taps would
lose, to the ends of the range. The lock band is replaced near the lock point by the ring's own secant
and local Kvco, as before.

At tt (``signoff sim signoff/julock.toml model --corner tt --samples 0 -j 1``, extracted ring) the
parabolas lie within 0.12% of the ring's frequency measured at the seven points from 0.63 V to 1.3 V
at a 10 ps step, and from 0.58% (band 0) to 0.81% (band 7) low at 0.5 V, which lies 0.1 V below the
lowest tap. The middle taps agree with the seven-point sweep within 0.03%, and the outer taps lie 0.10
to 0.12% below the seven-point curve's chord at VDD/3, where the curve bends most, and within 0.03% of
it at 2VDD/3. The parabolas must rise over the whole range, or the bench fails.

Icp at each code is the sum of code 0's current and the step of each bit. Against the pump bench's run
of all 16 codes (``signoff sim signoff/julock.toml pump --corner tt,ss,ff``, schematic of bias and cp)
it is high by at most 0.26% at tt (code 15, 12.633 against 12.600 µA), 0.22% at ss and 0.47% at ff
(15.486 against 15.413 µA), and within 0.07% at codes 0 to 6. The DAC bends slightly with its current,
so the sum of the single bits overshoots at the top. With the former I_u·(16 + code) the sum was within
0.16% at tt (code 15, 9.276 against 9.262 µA).

Model bench
-----------

``benches/model.py`` is the command bench ``model``. It measures the blocks with the tracking path,
then:

#. Runs the count check. The event view runs free with the detector cleared and M at its preset, at
   M = 16 on the lock band at 800 MHz and at M = 12 at 600 MHz, and fpre is counted over 32 reference
   periods with the edge index interpolated at both ends of the window. The counts must equal 16M in
   reset and 64P while the divider runs within 0.2 (``count_reset_error``, ``count_running_error``),
   or the bench fails.
#. Scales every measured band by one factor, ``half_step_scale`` (``julock.model.half_step``), so
   that 800 MHz lies half a band step from the centres of the two bands around it, their frequencies
   at VDD/2 with M at its preset. Whichever band the search keeps, its lock point then lies as far from
   V_mid as the band plan allows, where switching the tracking path on costs the most. The factor
   stands for the spread of process and temperature, which puts a band's centre anywhere against the
   target.
#. Runs the lock run on the scaled model: the event view closed by ``rtl/julock_ctrl.sv`` in d_cosim,
   built with its register writes in ``model/ctrl_cosim.v`` by ``make model-cosim``. The logic starts
   cold with M = 12 written after reset, calibrates every band, searches and locks at 600 MHz. Sixteen
   reference cycles after its lock flag rises, M = 16 is written. ``ctrl_cosim`` passes the logic's
   trk_en and trk_pre to the event view, after its other outputs. The logic holds trk_pre high and
   trk_en low until it declares lock, and then switches tracking on, so the tracking path slews vctrl
   back to V_mid from where the search left it. ``lock_us`` runs from that write to the first
   comparison after which every comparison lies within ±400 ps with the lock flag high, and at least
   40 comparisons must follow. The run lasts 4700 reference cycles (188 µs). The write comes about
   161 µs after the start, so a lock time up to the row's 20 µs limit is still followed by its 40
   comparisons. ``search_offset_mv`` is vctrl - V_mid when the lock flag rises, and
   ``tracking_phase_ps`` the largest phase error from the lock point to the end of the run, the
   standing error while tracking slews.
#. Takes the trim code and band that the logic chose at 800 MHz, and gives ``bw_mhz`` and
   ``peaking_db`` from the phase-domain view with the tracking path on, that code's measured Icp,
   N = 32, and Kvco at V_mid, where the tracking path settles the loop: 800 MHz times the chosen
   band's Kvco/f at V_mid (``julock.model.relative_gain``), which M leaves unchanged.
   ``trk_unity_khz`` is the tracking loop's unity gain there.

The bench prints the tracking path's figures as the model takes them (``gm_t_us``, ``ct_pf``,
``trk_offset_mv``, ``i_clamp_na``, ``m_low``, ``m_high``, ``m_slope_per_v``, ``m_exponent``).

Every model run uses trapezoidal integration with a maximum step of 100 ps, and the oscillator bounds
the step to 5 ps inside fb edges, so that the behavioural detector sees every fb edge within 5 ps.

Results
-------

The bench with the tracking path has not been run as a bench: this tree has no
``julock/multiplier.py``, and ``signoff sim signoff/julock.toml model --corner tt`` stops with "the
tracking path's measurement julock/multiplier.py is missing" before it prints a figure. Its steps were
run at tt, ss and ff outside signoff, on the drawn ring's extraction and the other blocks' schematics,
with the trk cell's own measurement (``julock.trk.measure()``) and the plan's multiplier (k = 1.2 /V,
M from 0.487 to 2.054, a = 0.54) in place of the multiplier's measurement, and with the logic built
from the julock_ctrl that drives trk_en and trk_pre. These are model figures with an estimated
multiplier, not the rows' figures:

======================================== ================= ================= =================
figure                                   tt                ss                ff
======================================== ================= ================= =================
trk: gm_t (µS), Ct (pF), i_clamp (nA)    0.128, 20.2, 9.1  0.158, 22.7, 15.0 0.119, 17.9, 6.6
half_step_scale                          0.9869            1.0540            0.9493
lock band, band and code of the logic    4; 5, 3           7; 7, 4           2; 3, 4
search_offset_mv                         -133.1            -114.5            -161.2
lock_us                                  14.98             14.98             13.50
tracking_phase_ps                        112.5             200.8             71.5
Kvco at V_mid (MHz/V)                    302.2             321.7             266.3
trk_unity_khz                            1.73              1.78              2.06
bw_mhz                                   0.993             1.145             0.985
peaking_db                               0.980             0.757             1.208
ngspice CPU (s): blocks, model, total    144.3, 32.1,      146.2, 31.0,      156.0, 32.6,
                                         176.4             177.2             188.6
======================================== ================= ================= =================

At tt the lock band is 4 and the rule's code 4, but the scaled bands put 800 MHz between bands 4 and
5, and the logic kept band 5 with vctrl 133 mV below V_mid. The lock time is set by the lock flag, as
before, because tracking starts only at lock. At tt it is 0.32 µs longer than the release's 14.66 µs,
because the logic waits for M to return to its preset after the 600 MHz lock before it opens a count
window. At ss and ff the same lock run on the unscaled bands takes 12.02 µs, the release's 11.70 µs
and the same wait, with lock points 15 and 10 mV from V_mid, so the half-step target costs 2.96 µs at
ss and 1.48 µs at ff. The clamped integrator
slews vtrk at 0.45 V/ms at tt, and the loop holds a standing error of 112.5 ps while vctrl comes
back, inside the ±400 ps window. The trk cell's clamp gives 0.37 to 0.66 V/ms of vtrk over the
corners, so the standing error runs from 71.5 ps (ff) to 200.8 ps (ss). The trk cell's three runs add
about 30 CPU s to the block measurements, and the multiplier's measurement will add its own.

The whole bench ran once at tt on a scratch merge of this branch with the vco branch (bd378b2, the
converter with its multiplier and ``julock/multiplier.py``) and the logic branch (dee3358), kept out of
every branch (``signoff sim signoff/julock.toml model --corner tt --schematic``, schematic of every
block, because that vco's drawn cell has no vtrk yet). The multiplier measured m_low 0.550, m_high
1.540, k 1.549 /V (mean of its two ends) and a 0.562, and the trk cell gm_t 0.128 µS, Ct 20.2 pF,
offset 4.1 mV and i_clamp 9.1 nA. The bands scaled by 0.9766, the lock band is 3 and the logic kept
band 4 with code 3, the search left vctrl 137.5 mV below V_mid, and the bench gave lock_us 14.98,
tracking_phase_ps 142.5, Kvco at V_mid 326.0 MHz/V, trk_unity_khz 2.15, bw_mhz 1.070 and peaking_db
0.919, in 203.3 ngspice CPU s (165.9 s of block measurements, 37.4 s of model runs). The bench
exits with 1 there, as it does on this branch, because it prints no 1000 MHz figures yet.

The tables below come from the design before the tracking path.

The model bench at each corner on the design of that time (``signoff sim signoff/julock.toml model
--corner tt --samples 0 -j 1``, and likewise at ss and ff), with the drawn ring's extraction and the
other blocks' schematics. The first group of rows is measured on the transistor blocks, the rest comes
from the model. A change in parentheses is from the same command on the release's design, before the
model's measurements were cut, run on this machine beside these runs. The count errors are numerical
residue some five orders below their limit of 0.2 counts, and move with any change of the time steps.

======================================== =================== =================== ===================
figure                                   tt                  ss                  ff
======================================== =================== =================== ===================
lock band                                4                   7                   2
vctrl at 800 MHz (V)                     1.0349 (+0.03%)     0.8750 (+0.03%)     0.9811 (+0.01%)
local Kvco at lock (MHz/V)               266.70 (-0.02%)     314.23 (+0.04%)     249.18 (+0.01%)
Icp at code 0 (µA)                       4.805 (0.00%)       3.904 (0.00%)       5.886 (0.00%)
Icp at code 15 (µA)                      9.276 (+0.16%)      7.546 (+0.14%)      11.340 (+0.26%)
R (kΩ)                                   43.02 (0.00%)       51.55 (0.00%)       35.93 (0.00%)
C1 (pF)                                  40.03 (0.00%)       44.91 (0.00%)       35.40 (0.00%)
C2 (pF)                                  1.336 (0.00%)       1.499 (0.00%)       1.181 (0.00%)
ring input load (fF)                     137.2 (0.00%)       138.7 (0.00%)       135.2 (0.00%)
detector reset pulse (ps)                280.0 (0.00%)       376.4 (0.00%)       218.9 (0.00%)
divider clock to fb (ps)                 406.8 (-0.42%)      534.5 (-0.10%)      320.8 (-0.10%)
count_reset_error                        3.2e-06             4.5e-06             3.9e-06
count_running_error                      5.8e-06             4.7e-06             4.8e-06
counted gain                             0.2116 (+0.46%)     0.2209 (+0.19%)     0.1955 (+0.22%)
trim code from the counted gain          4                   3                   6
write of M = 16 (µs)                     161.22 (0.00%)      158.26 (0.00%)      158.26 (0.00%)
band chosen by the logic                 4                   7                   2
trim code chosen by the logic            4                   3                   6
bw_mhz                                   0.9482 (-0.02%)     1.0568 (+0.05%)     0.9844 (+0.05%)
peaking_db                               0.9317 (+0.01%)     0.7161 (-0.03%)     1.1186 (-0.04%)
lock_us                                  14.66 (0.00%)       11.70 (0.00%)       11.70 (0.00%)
======================================== =================== =================== ===================

No figure moved by more than 1%. The counted gain rose by 0.19 to 0.46% because the logic's taps at
VDD/3 and 2VDD/3 are now measured, where the seven-point curve read them on its chords, which lie 0.10
to 0.12% above the ring at VDD/3 at tt, where the curve bends most. The lock point moved by up to
0.3 mV and its Kvco by up to 0.04%, because it now comes from a settled pair centred within 1.5 mV of
it, where it came from the best of five secant points and a pair about it. Icp at code 15 rose by 0.14
to 0.26% through the sum of the bits' steps. The divider's delay fell by 0.42% at tt and 0.10% at ss
and ff. The ring's levels at the top tap moved it by -0.04 to +0.08%, and the 20 fF load that this
design adds to the output buffer's dummy driver by -0.11 to -0.37%. The trim codes, bands and lock
times are unchanged.

CPU time
~~~~~~~~

ngspice CPU seconds as the bench prints them, ``cpu_s`` for the whole bench, ``blocks_cpu_s`` for the
block measurements and ``model_cpu_s`` for the count check, lock run and phase-domain view. The runs
shared the machine's eight cores with other runs, which moves a bench's CPU by up to 10% from run to
run and the lock run's by up to 20%, more than the 6% that its shorter length saves.

======================================== =================== =================== ===================
ngspice CPU (s), before and after        tt                  ss                  ff
======================================== =================== =================== ===================
cpu_s                                    500.7, 234.5        432.1, 204.2        474.2, 188.8
blocks_cpu_s                             409.1, 161.5        361.9, 135.5        402.2, 121.7
model_cpu_s                              91.5, 73.0          70.2, 68.7          72.0, 67.1
======================================== =================== =================== ===================

Each deck of the tt runs, rerun by hand from its run folder two at a time, took these ngspice CPU
seconds, user and system:

=============================================== ============= ============
part                                            before        after
=============================================== ============= ============
ring sweeps, 56 points before and 24 after      211.8         67.5
lock point                                      65.7          16.9
divider, with its own ring run before           31.2          14.3
detector reset pulse                            21.1          9.7
pump currents                                   15.4          5.2
ring input load                                 15.2          12.6
filter                                          0.3           0.3
count check                                     1.0           1.5
lock run                                        79.9          65.6
phase-domain view                               0.0           0.0
total                                           441.6         193.6
=============================================== ============= ============

The lock point took a sweep of the band's two ends, five single-point secant steps and a Kvco pair
before, and takes one secant point and one pair now. The divider's M = 16 run fell from 22.1 to 12.4 s,
of which 6 s come from the output buffer's dummy load, which this design adds, and the rest from its
one fb period. The lock run took 5000 reference cycles before and 4700 now. The ring input load,
filter and count check are unchanged, so their spread shows the spread of the reruns.

The lock run is now the largest part. Its length is set by the logic's cold start, which calibrates
every band for about 150 µs before the write of M = 16, and every model run keeps its maximum step of
100 ps. About 11 of its CPU seconds at tt go to the kernel, in futex calls that libgomp makes at each
of ngspice's OpenMP regions in the OSDI models' load, even with one thread. A stand-in for
``GOMP_parallel`` that runs the region's body on the calling thread, preloaded into ngspice, cut a
20 µs stretch of the lock run from 7.9 to 5.1 CPU s with the same output to the last digit, and the
count check from 1.7 to 0.8 s. The transistor decks gain nothing from it. Every model run now preloads
it (``julock.spice.run_deck``), and the model bench at tt on this design
(``signoff sim signoff/julock.toml model --corner tt``, with the 20 fF load on the output buffer's dummy)
took 148.6 CPU s, 118.3 s of block measurements and 30.3 s of model runs, with bw_mhz 0.9482,
peaking_db 0.9317 and lock_us 14.66.

Earlier runs
~~~~~~~~~~~~

Model bench (``signoff sim signoff/julock.toml model``), one run at each corner, on the schematic
blocks of the project's branches merged at 22:57 UTC. The first group of rows is measured on the
transistor blocks, the rest comes from the model. The CPU times were taken with all eight cores busy.

=============================================== ========== ========== ==========
figure                                          tt         ss         ff
=============================================== ========== ========== ==========
lock band, vctrl at 800 MHz (V)                 5, 0.7992  7, 0.7791  3, 0.7966
local Kvco at lock (MHz/V)                      291.0      301.8      261.2
Icp at codes 0 and 15 (µA)                      4.81, 9.26 3.90, 7.54 5.89, 11.31
R (kΩ), C1 (pF), C2 (pF)                        43.02,     51.55,     35.93,
                                                40.03,     44.91,     35.40,
                                                1.336      1.499      1.181
ring input load (fF)                            39.2       39.6       38.6
detector reset pulse (ps)                       245.0      290.8      215.6
divider clock to fb (ps)                        408.8      535.1      321.1
count_reset_error                               1.9e-6     3.1e-6     2.4e-6
count_running_error                             3.4e-6     3.4e-6     3.1e-6
trim code chosen by the logic at 800 MHz        8          8          9
trim code from ``julock.trim`` (counted gain)   5          5          6
bw_mhz                                          1.253      1.282      1.168
peaking_db                                      0.760      0.623      0.974
lock_us                                         13.18      13.18      13.18
block measurements, ngspice CPU (s)             482        476        469
model runs, ngspice CPU (s)                     139        132        138
=============================================== ========== ========== ==========

The lock time is the same at the three corners because the lock flag sets it, and the logic counts its
windows in reference cycles. After the write of M = 16 the search holds the divider for 5.8 µs. From the
release, the phase error stays within ±400 ps from 9.5 µs (ff), 10.4 µs (tt) and 11.6 µs (ss) after the
write, and the flag rises after four good 32-cycle windows, 13.16 µs after the write.

The sign-off run of this release (model bench inside ``signoff run signoff/julock.toml``, ``.ci/run`` on a clean clone), fitted to the extracted ring and the detector with its new reset delay, gave:

=============================================== ========== ========== ==========
figure                                          tt         ss         ff
=============================================== ========== ========== ==========
lock band, vctrl at 800 MHz (V)                 4, 1.0346  7, 0.8747  2, 0.9810
local Kvco at lock (MHz/V)                      266.8      314.1      249.1
ring input load (fF)                            137.2      138.7      135.2
detector reset pulse (ps)                       280.0      376.4      218.9
divider clock to fb (ps)                        408.5      535.1      321.1
trim code chosen by the logic at 800 MHz        4          3          6
bw_mhz                                          0.948      1.056      0.984
peaking_db                                      0.932      0.716      1.119
lock_us                                         14.66      11.70      11.70
block measurements, ngspice CPU (s)             972        929        993
=============================================== ========== ========== ==========

The previous release, on the schematic with wire estimates, gave bw_mhz of 1.079, 1.134 and 0.948, peaking_db of 0.852, 0.683 and 1.144, and lock_us of 14.66, 11.70 and 13.18.

In the runs of the table above the logic chose code 8 or 9 where ``julock.trim`` gives 5 or 6, because the logic still held
the trim constant of a unit current of 0.265 µA (4.84) while the pump's unit current was already 0.30 µA
(4.275). Icp·Kvco was then about 13% above its design value. The logic now holds 4.275, and the model
bench at tt on this design (``signoff sim signoff/julock.toml model --corner tt``, before the ring's
control path was resized) chose band 5 and code 5 and gave bw_mhz = 1.088, peaking_db = 0.834 and
lock_us = 13.18.

Trim DAC and bandwidth budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump's current is I_u·(6 + code), six fixed units and binary bits of 1, 2, 4 and 8 units, so codes 0
to 15 span 6 to 21 units (3.5:1). Ten reference units share the bias cell's 4.8 µA, which gives a
unit of 0.48 µA at tt. The former I_u·(16 + code) with a unit of 0.30 µA spanned 1.94:1, less than the
2.92:1 over which Kvco/f of the lock points spread. The DAC I_u·(6 + code) first had eight reference
units and a unit of 0.60 µA, with which the lock points of the degenerated converter, needing 3.9 to
11.4 µA for the design product, lay at exact codes 0.5 and 13.0. The multiplier converter has a higher
Kvco/f, and with the 0.60 µA unit its lock points over the three corners and the four crossings lay at
exact codes -0.42 to 9.14 (whole sign-off run and ``make crossings``, extracted ring), with
trim_margin 0 at tt, ss and three crossings. With the 0.48 µA unit the same lock points, needing 3.35
to 9.08 µA, lie at exact codes 0.98 and 12.92 (computed from those runs' tuning tables), about
centred in the range on a log scale. ``julock/trim.py`` holds the unit and derives the logic's
constant from it (2.1375 µA/V times 0.6 V over 0.48 µA, 2.671875).

The trim holds Icp·Kvco/f at its design value within the rounding of the code, the counted gain (1%)
and the local Kvco against the counted chord (10%). Rounding costs at most half a step, and the step is
largest at the bottom of the range. At the exact code 0.5, between codes 0 and 1, the half step is
0.5/6.5 = 7.7%, and a trim margin of one code keeps every lock point at or above it. Half of the step
from 6 units is 8.3%. The former DAC's worst half step was 3.1%. The DAC's own bend adds up to 1%: code
15 lies 0.65, 0.53 and 1.02% below code 0's current times 21/6 at tt, ss and ff (pump bench,
``dac_error_pct``). The budget takes these errors worst-case on the plan's loop (9.5 µA, 180 MHz/V,
N = 32, 43 kΩ, 40 pF, 1.3 pF) at the filter corners of ``model/loop.py``, from the loop equations
(``python3 model/loop.py --error 0.187 --error 0.193 --error 0.203``).

=========================== ============== ================================ =====================
half step                   product error  bandwidth over tt, ss, ff (MHz)  peaking at most (dB)
=========================== ============== ================================ =====================
3.1% (former DAC)           14.1%          0.847 to 1.179                   1.21
7.7% (codes 0 and 1)        18.7%          0.803 to 1.229                   1.26
8.3% (half of 1/6)          19.3%          0.797 to 1.235                   1.27
8.3% and the DAC's 1%       20.3%          0.787 to 1.246                   1.28
=========================== ============== ================================ =====================

Every line lies within 0.7 to 1.4 MHz and 1.5 dB. The lowest bandwidth and the highest peaking fall at
ff with the product low, and the highest bandwidth at ss with the product high.

The pump bench (``signoff sim signoff/julock.toml pump --corner tt,ss,ff --samples 0 -j 2``, schematic
of bias and cp) runs every code at 0.5 V and VDD - 0.5 V and its comparisons at code 15, the largest
current. The former DAC's comparisons ran at code 7. The units are twice as wide as before, so each
runs at the former current density, and the DAC's cascodes are twice as wide, so their source falls
less over the wider current range. With units of the former width the DAC bent to 2.0% at code 15 at tt
and 3.6% at ff. The change of current from 0.5 V to VDD - 0.5 V is largest at code 15 on the up side,
0.27, 0.47 and 0.42% at tt, ss and ff, against at most 0.30% before. Each current is the mean of up and
down at both ends, and the former dac_error_pct comes from the former run's currents with 16 fixed
units.

=============================== ======================== ======================== ========================
figure                          tt (former, now)         ss (former, now)         ff (former, now)
=============================== ======================== ======================== ========================
Icp at code 0 (µA)              4.805, 3.624             3.904, 2.941             5.886, 4.449
Icp at code 7 (µA)              6.891, 7.829             5.603, 6.359             8.431, 9.599
Icp at code 15 (µA)             9.262, 12.600            7.536, 10.239            11.311, 15.413
dac_error_pct                   -0.51, -0.65             -0.37, -0.53             -0.82, -1.02
mismatch_pct (limit 5)          0.198, 0.390             0.358, 0.542             0.309, 0.731
dump_error_mv (limit 20)        0.581, 0.548             0.885, 0.912             0.540, 0.809
=============================== ======================== ======================== ========================

The "now" figures are those of the 0.60 µA unit from eight reference units. With ten reference
units each code's current is expected at 0.8 times these, the ratio of the units, since the DAC's
units and cascodes are unchanged; the pump bench's figures with the 0.48 µA unit are not recorded
here yet.

The model bench at tt on the design of that time (``signoff sim signoff/julock.toml model --corner
tt``, extracted ring, the converter of the previous release, the 0.60 µA unit) measured Icp of
3.62 µA at code 0 and 12.64 µA at code 15.
The logic chose band 4 and code 4 from a counted gain of 0.2116, as the rule gives, and the model gave
bw_mhz = 0.954, peaking_db = 0.928 and lock_us = 14.66 in 125.3 CPU s. Code 4 is 10 units of 0.60 µA,
the 6.0 µA of code 4 under the former DAC (20 units of 0.30 µA), so these figures stay within 0.6% of
the former 0.948, 0.932 and 14.66.

Planted fault
~~~~~~~~~~~~~

``tests/faults/filter_half_resistor.patch`` wires the first half of the filter resistor from vctrl
straight to vc1, so the loop sees 21.5 kΩ. On a scratch copy of this commit's design with the patch,
built with ``make osdi model-cosim`` and with the ring's GDS written by ``layout/vco.py``, the model
bench at tt (``signoff sim signoff/julock.toml model --corner tt --samples 0 -j 1``) measured
R = 21.51 kΩ and gave bw_mhz = 0.526 and peaking_db = 2.45, both outside their limits. Its lock time
was 19.22 µs after a write at 165.78 µs, so the lock and its 40 comparisons ended 2.2 µs before the
lock run's end. It took 191.1 CPU s (blocks 119.6 s, model 71.5 s). An earlier design gave
bw_mhz = 0.650 and peaking_db = 2.03 under the same fault.

A swapped pair of DAC bits (d0 and d3) was considered first. At the codes that the logic chose it
moves the bandwidth to 0.87 MHz at tt and 0.90 MHz at ss (code 8 becomes 1) and leaves ff unchanged
(code 9 has both bits set), by ``model/loop.py`` with the measured blocks, so no row would catch it.

Hazards
-------

ngspice drops the first parameter of an OSDI model card written as ``.model name module(p=...``.
Every model card in the views has a space before the parenthesis.

The behavioural detector sees a crossing at the first time point after it, so a model deck without
``tres`` times fb edges to within one step.
