Behavioural loop model
======================

The model is the PLL in behavioural form, used for the rows that a transistor run cannot reach within
the CI time: bandwidth and peaking after trim, and lock time after a ratio change. It has two views of
one set of parameters, and every parameter is measured on the transistor blocks at the corner in the
same command that runs the model (``julock/blocks.py``). No figure is cached or shared between runs.

The event view (``model/event.sp``) has edges. It contains a behavioural dual detector, a Verilog-A
pump, filter and preset, and the Verilog-A oscillator with its divider. It serves the lock run with the
control logic in d_cosim, the logic bench, the settle run of the loop bench and the model response that
the loop bench compares with the transistor loop.

The phase-domain view (``model/phase.sp``) replaces the detector and pump by their average gain and the
oscillator by its phase integrator, so that an ``.ac`` analysis gives the closed-loop response at the
trim code that the logic chose.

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
fb                        out       divider output, 50% duty, period 2M ring cycles
fpre                      out       prescaler output, P pulses every M ring cycles while running
vdd, vss                  supply
========================= ========= ====================================================================

The filter nodes are reachable as ``x<instance>.vctrl`` and ``x<instance>.vc1``. A deck that includes
the view must load ``build/osdi/vco_div.osdi``, ``filter.osdi``, ``pump.osdi`` and ``preset.osdi`` with
``pre_osdi`` and set every ``ev_`` parameter. ``julock.model.parameter_lines`` writes them from measured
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

``model/vco_div.va`` stands in for the ring, its two output buffers and the divider. Its ports are
``vctrl en rst b0 b1 b2 p0 p1 p2 s0 s1 fb fpre vdd vss``. vctrl draws no current.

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

Phase-domain view
-----------------

``julock_phase`` takes ``phase_in`` and gives ``phase_fb``. A transconductance of Icp/π from the phase
error drives vctrl, the filter is ``model/filter.va`` with the ring's input load, a transconductance of
2π·Kvco charges a 1 F integrator for the output phase, and a gain of 1/N gives ``phase_fb``. The
parameters are ``ph_icp``, ``ph_kvco``, ``ph_n``, ``ph_r``, ``ph_c1``, ``ph_c2`` and ``ph_cvco``.
``julock.model.phase_view`` runs an ``.ac`` analysis from 1 kHz to 100 MHz at 1000 points a decade.
The bandwidth is the first fall of the response through -3.01 dB above its peak, interpolated in log
frequency, and the peaking is the top of a parabola through the three highest points.

The same loop in closed form is ``model/loop.py``:

.. math::

   Z(s) = \frac{1 + sRC_1}{s\,(C_1 + C_2)\,(1 + sRC_s)}, \qquad C_s = \frac{C_1 C_2}{C_1 + C_2}

   G(s) = \frac{I_{cp}}{\pi} \cdot \frac{2\pi K_{vco}}{N s} \cdot Z(s), \qquad H(s) = \frac{G(s)}{1 + G(s)}

C2 there includes the ring's input load. ``tests/test_model.py`` checks that the phase-domain view
and ``model/loop.py`` agree within 2% on bandwidth and 0.02 dB on peaking at the three filter corners
of ``model/loop.py``, and that the event view's response to a 2 ns phase step follows the closed form
within 5% of the step.

Block measurements
------------------

``julock.blocks.measure_blocks`` makes every measurement at the corner of the run through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The functions have no side effects beyond their run
folders, so the loop bench calls the same ones.

================================ ============================================================================
parameter                        measurement
================================ ============================================================================
band curves                      ``ring_curves``: every band at seven control voltages over the compliance
                                 range in two ring sweeps side by side, bands 0 to 3 and 4 to 7
                                 (``julock.ring.sweep``), bias, ring and both obuf
lock band, lock_v, lock_k        ``lock_point``: the band nearest 800 MHz at VDD/2, the ring's own secant
                                 (``julock.ring.tune``) and its local Kvco (``julock.ring.kvco``)
Icp at each code                 ``pump_currents``: the pump bench's static deck, up and down currents at
                                 0.5 V and VDD - 0.5 V averaged at each code
R, C1, C2                        ``filter_values``: the lpf cell with both terminals ramped together (C1 and
                                 C2, wire loads included), then held 0.1 V apart (R)
ring input load                  ``ring_load``: the vctrl current of the ring while vctrl ramps by 0.1 V
reset pulse                      ``reset_pulse``: UP and DN width of the transistor detector with its
                                 inputs in phase, from the detector bench's deck
tdiv, tpre                       ``julock.divider.clock_to_fb``: the divider's clock to fb delay at
                                 800 MHz, M = 16
================================ ============================================================================

The model bench runs the measurements other than the ring's two at a time beside the ring's
sweeps, so it holds up to four ngspice runs at once.

Model bench
-----------

``benches/model.py`` is the command bench ``model``. It measures the blocks, then:

#. Runs the count check. The event view runs free with the detector cleared, at M = 16 on the lock
   band at 800 MHz and at M = 12 at 600 MHz, and fpre is counted over 32 reference periods with the
   edge index interpolated at both ends of the window. The counts must equal 16M in reset and 64P
   while the divider runs within 0.2 (``count_reset_error``, ``count_running_error``), or the bench
   fails.
#. Runs the lock run: the event view closed by ``rtl/julock_ctrl.sv`` in d_cosim, built with its
   register writes in ``model/ctrl_cosim.v`` by ``make model-cosim``. The logic starts cold with
   M = 12 written after reset, calibrates every band, searches and locks at 600 MHz. Sixteen
   reference cycles after its lock flag rises, M = 16 is written. ``lock_us`` runs from that write
   to the first comparison after which every comparison lies within ±400 ps with the lock flag high,
   and at least 40 comparisons must follow.
#. Takes the trim code and band that the logic chose at 800 MHz, and gives ``bw_mhz`` and
   ``peaking_db`` from the phase-domain view with that code's measured Icp and the lock point's
   local Kvco, N = 32.

Every model run uses trapezoidal integration with a maximum step of 100 ps, and the oscillator bounds
the step to 5 ps inside fb edges, so that the behavioural detector sees every fb edge within 5 ps.

Results
-------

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

Planted fault
~~~~~~~~~~~~~

``tests/faults/filter_half_resistor.patch`` wires the first half of the filter resistor from vctrl
straight to vc1, so the loop sees 21.5 kΩ. On a scratch copy with the patch, the model bench at tt
measured R = 21.51 kΩ and gave bw_mhz = 0.650 and peaking_db = 2.03, both outside their limits.

A swapped pair of DAC bits (d0 and d3) was considered first. At the codes that the logic chose it
moves the bandwidth to 0.87 MHz at tt and 0.90 MHz at ss (code 8 becomes 1) and leaves ff unchanged
(code 9 has both bits set), by ``model/loop.py`` with the measured blocks, so no row would catch it.

Hazards
-------

ngspice drops the first parameter of an OSDI model card written as ``.model name module(p=...``.
Every model card in the views has a space before the parenthesis.

The behavioural detector sees a crossing at the first time point after it, so a model deck without
``tres`` times fb edges to within one step.
