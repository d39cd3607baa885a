Noise budget
============

The random jitter of the locked loop at 800 MHz is an estimate. ngspice has no periodic noise
analysis and its devices are silent in transient, so the noise bench (``benches/noise.py``)
combines two kinds of simulation: charge kicks in a transient of the free-running ring give its
impulse sensitivity function (ISF), and ``.noise`` at fixed operating points gives the noise
density of every device. The loop's linear model (``model/loop.py``) then shapes each source, and
the sum is integrated from 10 kHz to 100 MHz. The Results come from the extracted ring with the other blocks as schematics, the plot and the other corners from the schematic.

Lock point
----------

The bench first finds the band that the logic's search picks for 800 MHz, the vctrl at which it
runs at 800 MHz and the local Kvco there (``julock.ring.lock``). The trim code is the one the
logic computes from that gain (``julock.trim``), and Icp is I_u·(6 + code), with I_u a tenth of
the bias cell's pump reference read in the pump deck (an eighth before the pump's unit moved from
0.60 to 0.48 µA). The loop model uses that Icp, the measured Kvco, N = 32, the dual detector's gain Icp/π, and R, C1 and C2 measured on the filter cell at the corner (``julock.blocks.filter_values``), with the ring's input capacitance on vctrl (``julock.blocks.ring_load``, printed as ``ring_load_ff``) added to C2, as in the loop bench.

Impulse sensitivity
-------------------

The ring runs with its bias cell and both output buffers (the same circuit as the ring bench) at
the lock point, with trapezoidal integration at 200 steps a cycle (6.25 ps). Current triangles of
two steps' width and 5 fC each are injected at spread phases of one cycle, eight cycles apart, in
one transient (``benches/noise_kick.sp``). Between kicks the rising zero crossings of
``outp - outn`` are fitted by lines of one common period, leaving out the three crossings after
each kick while the amplitude recovers. The step between the fitted lines on either side of a
kick is its crossing shift, and the phase shift over the charge is the ISF in rad/C.

The ring is a chain of four equal differential stages, so one ring node and one tail node suffice.
Node ``p1`` takes 30 kicks and ``tail1`` 20 kicks in a second transient. Every other node's ISF is
the kicked node's, shifted by the delay between the two nodes' waveforms. Two checks run in the
first transient:

* linearity: four kicks of 10 fC on ``p1``, whose ISF is compared with the 5 fC curve.
* symmetry: six kicks on ``n3``, compared with the ``p1`` curve shifted by the measured delay.

A device's noise current flows from its drain to its source, so its ISF is the drain node's less
the source node's. The supply and ground take none.

Device noise over the cycle
---------------------------

The node voltages of the ring at 24 phases of one cycle, read from the kick transient before the
first kick, are imposed in turn by sources on the eight ring nodes and four tail nodes
(``benches/noise_ring.sp``). A ``.noise`` analysis at each point (default solver, not KLU) gives
the thermal and flicker density of each of the 20 ring devices, read through current meters in
the held sources. The device noise is taken as following its instantaneous bias (quasi-static),
which holds because the ring's waveforms are smooth at 800 MHz and the noise itself is far slower
or white.

The free-running phase noise of the ring devices follows the cyclostationary ISF model:

* white noise: L(f) = mean(Γ²·S_th) / (8π²f²), the mean taken over the cycle.
* flicker: L(f) = mean(Γ·√S_fl(f))² / (8π²f²), so only the part of the ISF that is in step with
  the noise over the cycle converts flicker into 1/f³ phase noise.

Γ here is in rad/C and S in A²/Hz, and the sum runs over the devices, whose noise is uncorrelated.

The V-to-I converter, its multiplier and the tail mirror drive all four tails together, so their
noise modulates the frequency as vctrl does. The same decks run a third ``.noise`` analysis at
``vbn`` with vctrl as its input. Each device's part at ``vbn`` over the gain from vctrl gives its
density S_v referred to vctrl, and L(f) = Kvco²·S_v / (2f²). The parts are summed by role:

* tail mirror: the reference ``xmbn``.
* multiplier: the legs and their resistors, the steering pairs, the upper legs' feed chain
  (``xmpf``, ``xmcpf``, ``xmcn``, ``xmnf``, ``xmu50`` to ``xmu80``) and collector (``xmpu``,
  ``xmpu2``, ``xmcu``), and the clamp with its reference (``xmcs``, ``xmcb``, ``xmcr``, ``xmcq``,
  ``xmcq2``, ``xmsh``, ``xmdi`` and their resistors).
* V-to-I and bias: the followers ``xmvi``, ``xmvh`` and ``xmvm`` with their resistors, the
  subtraction mirror ``xmpy`` and ``xmpy2``, the converter's diode ``xmpi``, both ladders, the
  resistors under ``xmbn``, the band decoder and bank, and the bias cell. This row is the
  input-referred total less the other two rows and the ring devices' small part at ``vbn``.

The extraction renumbers the devices, so the bench gives each instance of the vco cell its role
from the nets of its channel, or of its ends for a resistor (``ring_devices``). The multiplier's
nets are tried first, since its legs' gates lie on the converter's diode. The extraction names
only the ladders' used taps, so resistors joined by a net that nothing else uses form one chain,
which takes the role of its outer ends. An instance that fits no role, a chain whose ends fit none
or two, a line that is neither a kit device nor a capacitor, and a noise part of an instance
without a role each fail the bench.

The tracking integrator (``trk``) drives ``vtrk``, which moves the ring through M's gain
K_t = df/dvtrk. A fourth ``.noise`` analysis at ``vbn`` takes vtrk as its input, and the ratio of
its gain to the gain from vctrl gives K_t/Kvco, since the ring's frequency follows ``vbn`` alone.
The integrator's output current noise, read with ``vtrk`` held at its preset and vctrl at the
integrator's centre (``benches/noise_trk.sp``), lies on Ct at every offset of the band, far above
the tracking loop's unity gain of about 2 kHz, so S_vtrk = S_i/(2πf·Ct)². Ct and the centre come
from the trk cell's own measurement at the corner (``julock.trk``). S_vtrk·(K_t/Kvco)² then enters
as a density on vctrl.

Each tail and ``xmbn`` sit on their own degeneration resistors. The bench finds a tail by the
resistor that joins its source to ground and takes that source node for ground in the tail's ISF,
so a tail's own noise current flows from its drain node to its degenerated source. The tail
resistors' thermal noise is counted with the ring devices at their tail's node, and the resistor
under ``xmbn`` with the converter's other resistors in the control-referred sum. A device gated
by ``vbn`` that is neither a tail, the reference nor the clamp's sense (``xmcs``), or degeneration
under some tails only, fails the bench.

The tail mirror's figure is checked by a second route that does not use Kvco. Its contribution to
the sum of the four held tail currents, at each bias point, is injected equally into the four tail
nodes and weighted by their ISF. ``mirror_check_db`` is the difference of the two results at 1 MHz.

Loop sources
------------

======================= ================================================ ==========================================
source                  simulation                                       enters the loop
======================= ================================================ ==========================================
ring devices            kicks and ``.noise`` at 24 bias points            at the oscillator
tail mirror (``xmbn``)  ``.noise`` at ``vbn``, referred to vctrl          at the oscillator
V-to-I and bias         ``.noise`` at ``vbn``, referred to vctrl          at the oscillator
multiplier              ``.noise`` at ``vbn``, referred to vctrl          at the oscillator
tracking integrator     ``.noise`` of trk's current on Ct, via K_t        at the oscillator
filter resistor         ``.noise`` of the lpf cell at vctrl, pump open    at vctrl
pump                    ``.noise`` of cp with up and down on              at the detector
reference crystal       none, a stated input of the datasheet            at the detector
reference buffer        ``.noise`` of each gate at its switching point    at the detector
divider                 ``.noise`` of each gate at its switching point    at the detector
divider's clock path    ``.noise`` of each gate at its switching point    at the detector
output buffer           ``.noise`` of each copy's input pair at balance   at the output, the feed copy's in the divider
converter stages        ``.noise`` of each gate at its switching point    at the output, the feed copy's at the detector
======================= ================================================ ==========================================

The pump conducts only during the reset pulse of each comparison, which is the shorter of the up
and down pulses at the detector (``benches/noise_edges.sp``). With two comparisons a reference
cycle its on-time share is d = 2·f_ref·t_on. A gated white density scales by d and a gated flicker
density by d², because flicker is slow against the comparisons.

The reference buffer's and the divider's jitter is taken gate by gate. Each gate's input is held at
its static switching point, found by a ``.dc`` sweep (``benches/noise_stage.sp``), and its output
noise is integrated from 10 kHz to 100 GHz and divided by the output's slope at mid-supply in the
edge transient. The gates' variances add. Holding a gate at its switching point gives it its full
small-signal gain, which a real edge crosses only briefly, so these figures are upper
estimates. The divider's estimate covers the toggle flop's output inverter and the two ``fb``
inverters. Each edge's jitter is white at the 50 MHz comparison rate, a timing density of
2σ²/50 MHz. A gate's inputs other than the swept one are held at their level during the edge,
and each gate's slope is taken on the edges of the direction that the path passes.

The divider's clock path is every gate from the divider's clock input to the toggle flop's slave,
which set the time of each ``fb`` edge. A rising clock edge discharges the node ``y`` of the last
prescaler flop (``xq4``), its output ``p4`` rises, and two inverters raise ``pclk``. The slave's
pass gate turns on as ``pclkb`` falls for a rising ``s`` and as ``pclk`` rises for a falling
``s``. The inverter that drives ``pclk`` and each direction of the pass gate therefore set the
time of half the ``fb`` edges, and each adds half its variance. For ``y`` the flop's precharged
node is held high, for ``p4`` the clock is held high, and for ``s`` the master is held at the new
level and the keeper's input at the old. A clock held part way sets every flop of the divider between states, and Newton
then takes some hundred iterations at each point of the sweep. The first gate is therefore swept
in a copy of its flop alone, with ``p4`` held low as it still is while ``y`` falls. The clock held
high leaves the dynamic flops' inner nodes floating, so the other clock path decks carry 1 GOhm
from every node to ground (``rshunt``).

The edge deck clocks the divider through the output buffer's feed copy, driven by an 800 MHz sine
of the typical ring's swing (1.1 V common mode, 0.18 V on each side), so that the clock path's
slopes are those of the buffer's edges into the divider's load.

The reference is a 25 MHz crystal oscillator, a stated input of the datasheet, with single-sideband
phase noise of -130 dBc/Hz at 1 kHz and a floor of -150 dBc/Hz. The bench takes it as

.. math::

   L_{ref}(f) = L_{floor} + (L_{1k} - L_{floor}) \left(\frac{1\,\mathrm{kHz}}{f}\right)^2

with each L as a power ratio a hertz, so that it is -130 dBc/Hz at 1 kHz and falls at 20 dB a
decade onto the floor, -147 dBc/Hz at 10 kHz. A 1/f² slope from the 1 kHz figure meets the floor at
10 kHz and a 1/f³ slope at 4.6 kHz. The 1/f² form is the larger at every offset above 1 kHz, so it
is the upper estimate of the two in the integration band, which starts at 10 kHz. The floor is
taken as flat at every offset, since the detector's sampling folds a white floor into a white
floor. The loop multiplies the reference's phase by N, so L_ref·N² (30.1 dB at N = 32) enters
at the detector.

The output buffer's input pair is held at balance with both inputs at the ring's common mode, and
its differential output noise is divided by that output's slope at its zero crossing in the kick
transient (``benches/noise_obuf.sp``).

The converter after the pair regenerates, since its cross-coupled stages switch together, so as it
stands its gates have no static switching point. Its stages are taken on the a side (``a2``,
``a3`` and the driver) in their own deck (``benches/noise_obuf_stage.sp``), each inverter of a
cross-coupled pair with its partner held at mid-supply, where the two cross during the edge. The
next pair's ``b3`` is held low, its level before a rising output edge, so that no pair is left
balanced in the sweep. The b side's noise, which the cross-coupled pairs share into the a side's
crossing, is not added again, and the a side alone at full weight is an upper estimate. The clock
copy's slopes come from the kick transient, on both directions at ``clk_out``, and the feed copy's
from the edge deck, on the directions that lead to a rising divider clock. The feed copy's driver
carries the divider as its load. Its deck runs no sweep and holds ``a3`` at the clock copy's
driver's switching point, since the two drivers are one cell and a load of gates draws no current.
The bias cell's start-up sends every point of a sweep to gmin stepping, so these decks hold the
copies' bias gates at the levels that the bias cell gives in the pair deck. The stages after the
pair do not use them.

The copy that drives ``clk_out`` adds its edge jitter at the output, outside the loop, at 1.6·10⁹
edges a second. The copy that clocks the divider joins the divider's edge, its input pair in the
divider's figure and its converter stages in the converter's.

The sources at the oscillator and at vctrl are shaped by the loop's error transfer 1/(1 + G), and
those at the detector, the reference crystal among them, by the closed-loop transfer times N. The
clock copy's output buffer noise is not shaped.
The output phase noise of each source is integrated from 10 kHz to 100 MHz, and the rms jitter is
√(2∫L df)/(2π·800 MHz). Sources add in power.

The integral takes the spectrum as a power law between the 161 offsets, which is exact for a
power law and close for each source, whose slope changes little within a step, but the rule is
not linear: where sources of unlike slopes meet within a step, the power law through their sum
lies above the sum of theirs. The total is therefore the power sum of the sources' figures. The bench checks that the summed spectrum's figure lies between that power sum
and the sources' power sum with a straight line in log offset between the points, which is linear
and never below the power law. At tt the summed spectrum reads 2·10⁻⁵ more power than the sources,
a hundredth of that on offsets ten times finer.

Results
-------

The figures below come from the noise bench at the typical corner on the extracted ring, with the
other blocks as schematics, in ``signoff sim signoff/julock.toml noise --corner tt`` on commit
"Run the noise bench on the netlist with parallel fingers merged" (the ring with the multiplier
converter, its current clamp, the tails' 0.6 µm degeneration resistors and the tracking
integrator), whose decks take the extracted netlist with each set of parallel fingers merged into
one kit instance of multiplicity m. They are estimates.

The lock point is band 5 at vctrl = 0.860 V, with Kvco = 373 MHz/V and K_t = 712 MHz/V at the
preset vtrk; Ct reads 22.2 pF. The logic's trim code is 4, so Icp = 4.82 µA and the loop's -3 dB
bandwidth is 1.09 MHz, with 359 fF of ring input on vctrl. The pump conducts for 1.36% of the time.

================================= =========== ==============================================
figure                            value       note
================================= =========== ==============================================
``isf_rms_rad_per_fc``            0.00439     ISF of ``p1``, rms over the cycle
``isf_dc_rad_per_fc``             -0.00089    ISF of ``p1``, mean over the cycle
``isf_tail_rms_rad_per_fc``       0.00220     ISF of ``tail1``
``isf_tail_dc_rad_per_fc``        -0.00110    ISF of ``tail1``
``isf_linearity_pct``             2.9         10 fC against 5 fC kicks, rms of the ISF
``isf_symmetry_pct``              2.7         ``n3`` against the shifted ``p1`` curve
``ring_devices_pn_1mhz_dbc``      -97.1       ring devices alone, free-running
``ring_corner_khz``               171         1/f³ corner of the ring devices
``ring_pn_1mhz_dbc``              -92.0       whole oscillator cell with its bias, free-running
``mirror_check_db``               0.77        tail mirror through the tails' ISF, against vctrl
``refbuf_edge_fs``                1508        rms of one reference edge, upper estimate
``divider_edge_fs``               622         toggle and ``fb`` inverters with the feed copy's pair
``clock_path_edge_fs``            349         the divider's clock path, upper estimate
``obuf_edge_fs``                  396         rms of one ``clk_out`` edge, input pair alone
``converter_edge_fs``             218         the clock copy's converter stages, upper estimate
``feed_converter_edge_fs``        205         the feed copy's converter stages, upper estimate
================================= =========== ==============================================

Jitter at the output of the locked loop, integrated from 10 kHz to 100 MHz:

=============================== =========== ======== =======================
source                          jitter (ps) share    before the multiplier
=============================== =========== ======== =======================
ring devices                    7.04        27.6%    6.23
tail mirror (``xmbn``)          7.04        27.7%    5.95
V-to-I and bias                 7.69        33.0%    4.85
multiplier                      3.14        5.5%     none
tracking integrator             0.47        0.13%    none
filter resistor                 2.94        4.8%     2.27
pump                            1.45        1.2%     1.21
reference crystal               0.33        0.06%    0.32
reference buffer                0.35        0.07%    0.34
divider                         0.14        0.01%    0.14
divider's clock path            0.08        0.004%   0.08
output buffer, input pair       0.14        0.01%    0.13
output buffers' converters      0.09        0.005%   0.09
total (``jitter_ps``)           13.39                10.23
=============================== =========== ======== =======================

The estimate meets the specification's 15 ps and misses the stretch of 12 ps by 1.4 ps. The
before column is the same bench on commit "Count the noise budget's missing paths" (the drawn
ring with the degenerated 1:1 tail mirror and the former converter, band 4, Kvco = 276 MHz/V).
With Kvco at 373 against 276 MHz/V, one density on vctrl gives (373/276)² = 1.83 times the
free-running phase noise, and the loop's bandwidth rose from 1.01 to 1.09 MHz. The V-to-I row holds the multiplier
converter's followers, subtraction mirror, diode and ladders. The multiplier's legs, steering
pairs, feed chain and clamp are a row of their own at 3.14 ps, and the tracking integrator's
current on Ct, through K_t, gives 0.47 ps.

The same bench read 13.02 ps on commit "Record the noise budget with the multiplier and the
tracking integrator as rows" (on the netlist with its fingers apart), before the tails' and the tail
reference's degeneration resistors were shortened from 1 to 0.6 µm, the clamp's sense resistors
scaled with them and its reference fed from the t40 tap, and the pump's unit set to 0.48 µA (trim
code 2 then, 4 now, for the same 4.82 µA). The tail mirror's row rose from 6.50 to 7.04 ps and the
ring devices' from 6.86 to 7.04 ps: the shorter resistors degenerate the tail and reference devices
less and pass more of their flicker into the ring (the ring devices' 1/f³ corner moved from 145 to
171 kHz). Every other row moved by under 3%.

The bench's CPU was 426 s in a second run of the same command on the same commit, with nothing
else of the project's on its two cores, which gave every figure of the table to the last digit
printed. The run with its fingers apart on commit "Record the noise budget with the multiplier and
the tracking integrator as rows" took 882 s, and the bench before the multiplier 378 s. Of the
882 s, the two kick transients took 586 s and the ``.noise`` decks at the 24 bias points 148 s;
both simulate every transistor of the extracted vco cell, whose 603 fingers the merge makes 199
instances, and now take 215 s and 67 s. The lock search, the edge and stage decks and the trk
cell's measurement, which already took merged or schematic netlists, take the other 145 s.

ngspice gives an instance of multiplicity m the noise of its m fingers: in a deck of four nfet and
three pfet fingers, apart and merged, with their drains held and read through meters as in the
ring's noise deck, the output noise and each model's thermal and flicker parts agree to 10⁻¹²
(``tests/test_noise_merge.py``). Each merged instance keeps the role of the finger whose name it
keeps, and every role keeps its devices' whole width. The same command on this commit's design with
the fingers apart (``benches/noise.py`` reading the unmerged netlist, run beside the merged run)
gave 13.3952 ps against 13.3948 ps. Every source row agrees within 0.21% (the divider, 0.1449
against 0.1446 ps, from its edge deck's 0.21%), the ring devices' within 0.01%, the tail mirror's,
V-to-I's and multiplier's to the digits printed, and every other figure within 0.6% (the ISF's
linearity check, 2.88 against 2.86%).

On the first drawn ring, whose tail mirror ran at 1:3.3 without degeneration, the same bench
estimated 21.8 ps, 19.1 ps of it from ``xmbn``, whose flicker noise the mirror carried into all four
tails at once. The 1:1 mirror passes it to each tail unamplified, and the 65 Ohm of that time under
each device feeds its own flicker back through its source, which took the tail mirror's part from 19.1 to
6.0 ps and the ring devices' from 7.9 to 6.2 ps (their 1/f³ corner from 416 to 128 kHz). The V-to-I
now carries 10/3 of its former current and gives 4.9 ps against 6.4 ps, most of it from the
flicker of the PMOS mirror ``xmpi`` and ``xmpo``.

Until commit "Shape the noise budget with the filter measured at the corner and the ring's input on
vctrl" the bench shaped the sources with the filter's nominal R, C1 and C2 scaled by
a table of corner factors and left the ring's input off vctrl. The same run with those values
estimated 9.86 ps with a loop bandwidth of 0.97 MHz. The measured filter and the 425 fF of ring
input give 1.01 MHz, the model bench's bandwidth at tt, and 10.23 ps.

Against the plan's budget (the tail mirror and converter together at most 6 ps, the ring's devices
8 ps, the rest 3 ps), the converter with its multiplier and the tail mirror give 10.9 ps together,
4.9 ps over their part, and the rest, with the tracking integrator, the reference crystal and the
edge paths counted, 3.3 ps, 0.3 ps over, while the ring's devices stay within theirs.

The phase noise by source is plotted in ``doc/phase_noise_tt.png``, drawn by ``doc/plot_noise.py``
from the same run's ``phase_noise.csv`` (``make plots`` draws it from a sign-off run's table), an
estimate on the extracted ring. Its legend names the thirteen sources of the table above.

Other corners
-------------

The specification states the jitter at the typical corner only. The same bench was also run once at
ss and ff on the extracted ring, on the design before the multiplier (commit "Count the noise
budget's missing paths", ``signoff sim signoff/julock.toml noise --corner ss`` and ``--corner ff``),
to show that it works there, the new paths' decks included. Its tt column is the before column
above. The figures are estimates, and the bench has not yet been run at ss and ff with the
multiplier and the tracking integrator.

========================== ======= ======= =======
figure                     ss      tt      ff
========================== ======= ======= =======
band                       7       4       2
Kvco (MHz/V)               320     276     257
trim code                  3       4       5
loop bandwidth (MHz)       1.03    1.01    1.04
jitter (ps)                13.03   10.23   8.53
ring devices (ps)          7.84    6.23    5.21
tail mirror (ps)           7.28    5.95    5.16
V-to-I and bias (ps)       6.39    4.85    3.90
filter resistor (ps)       3.30    2.27    1.66
pump (ps)                  1.79    1.21    0.87
reference crystal (ps)     0.32    0.32    0.33
reference buffer (ps)      0.46    0.34    0.26
divider (ps)               0.21    0.14    0.10
divider's clock path (ps)  0.12    0.08    0.06
output buffer pair (ps)    0.19    0.13    0.10
converter stages (ps)      0.22    0.09    0.06
bench CPU (s)              355     378     687
========================== ======= ======= =======

At ss the estimate would miss the stretch of 12 ps, which the specification does not apply there.
The new paths stay under 0.5 ps each at every corner.

At ff and -40 °C the kit gives the bias ladder's fully-on switch (``xbias.xmlf``) no finite thermal
noise, and ngspice leaves that part out of its total. The bench says so in its log. The switch sits
in series with the ladder's 200 kOhm, so its thermal noise is expected to be far below the ladder's
own.

Limits of the estimate
----------------------

* Device noise follows the bias quasi-statically, and flicker is taken as a stationary process
  whose amplitude follows the bias over the cycle.
* The edge paths' gates are held at their static switching points, which gives each its full
  small-signal gain, and the output buffers' converter stages count their a side alone at full
  weight, so the reference buffer's, divider's, clock path's and converters' figures are upper
  estimates.
* The reference crystal is the datasheet's stated input, -130 dBc/Hz at 1 kHz falling as 1/f² onto
  a -150 dBc/Hz floor, not a simulated source. A crystal with a higher floor moves the total as
  the floor's part, 0.32 ps at -150 dBc/Hz, grows by √10 for each 10 dB.
* The extraction holds wiring capacitance only, so the ring's wire resistance is not in the ISF
  or the device noise.
