Drift after lock
================

The logic chooses the band and the trim code once, at acquire, and the die then moves across the
whole temperature range while the cores run on this clock. The tracking path holds the lock point
still through that swing: in lock, the integrator trk drives vtrk from vctrl - V_mid (V_mid =
VDD/2), and the converter's multiplier M(vtrk) scales the ring's whole current until vctrl sits at
V_mid again. The drift bench (``benches/drift.py``) holds the logic's choice from one temperature
extreme to the other, lets the tracking settle there, and judges the loop at the settled point.

The bench
---------

At the corner's devices and passives the bench runs four conditions, each supply end (1.71 and
1.89 V) at each temperature extreme (-40 and 125 C), two of them side by side. Every ring point
is one window of a transient sweep of the ring with its bias and both output buffers, with the
band code, vctrl and vtrk from bench sources.

At each condition the bench first does what the logic does with M at its preset (vtrk = VDD/2):

* the band search for 600 and 800 MHz at VDD/2, counting only the bands that the search visits
  (its three binary trials, band 0 when the search ends there, and the next band up, which the
  trials have always counted). Both searches share their sweeps and their first trial;
* the multiplier's figures from ``julock/multiplier.py`` (M against vtrk, its range m_low to
  m_high over VTRK_LOW to VTRK_HIGH, the slopes k at both ends and the ring's exponent against M);
* the pump's current at every code, the filter's R, C1 and C2, and the ring's input load on vctrl.

The tracking integrator is measured once a supply, at the cold extreme, by ``julock/trk.py``, whose
run also gives gm_t and the offset at -40 and 125 C. Each extreme takes its own gm_t and offset
from it, and Ct, the clamp current and the preset from the cold run.

Then, for each supply, each extreme as the first and 600 and 800 MHz, two cases:

* held: the band that the search keeps at the first extreme and the code that the logic computes
  from that band's counted gain there are kept, and the tracking settles at the other extreme;
* ratio change: at the other extreme the ratio moves to the other frequency, the search runs again
  there with M at its preset, the code comes from the gain table counted at the first extreme,
  and the tracking then settles.

The gain of a band is counted as calibration counts it, at VDD/3, VDD/2 and 2·VDD/3 with M at its
preset, and only for the bands that the cases use. The settled tracking of a band and target is
found at vctrl = V_mid by a secant on vtrk. Its first step reads the vtrk of the wanted M off the
multiplier's measured law, with the ring's exponent against M, and later steps take ln f as linear
in vtrk through the last two points. Each secant point is a pair of points 50 mV either side of
V_mid on vctrl, whose chord gives the frequency at V_mid and, at the last point, the lock point's
vctrl and Kvco. The secant stops when the ring reads within 0.1% of the target (about 2.5 mV of
vctrl), and it may take five points. When the secant asks for a vtrk beyond VTRK_LOW or VTRK_HIGH,
the bench takes the ring at that limit, and if the target still lies beyond it, M is clipped: the
lock point's vctrl is then searched at the clipped M by pairs on vctrl, as the ring's own lock
pairs do. A band that does not reach its target at a clipped M puts the lock point past a rail,
where the loop would pin vctrl, and the bench takes the rail. K_t, the ring's df/dvtrk there, is
the law's local slope of ln M times the ring's exponent over the secant's last step.

The settled point of a held band at its first extreme is the settled point of a ratio change, so
the sixteen cases of a corner need sixteen settled points. Every ring point is kept by band,
vctrl and vtrk and used again wherever a later case asks for it, and all the points that the
cases of one condition ask for at one step run together. After a step of vtrk the multiplier's
steering gates settle for well over 100 ns, against about 10 ns after a step of vctrl or band, so
each vtrk of a step runs in a transient of its own, which starts from the operating point.

The loop's bandwidth and peaking come from ``model/loop.py`` with the dual detector, the pump's
current at the held code, the measured Kvco, and the filter and ring load of the other extreme.
The loop also holds the tracking path's zero at its unity gain, gm_t·K_t/(2π·Ct·Kvco), with gm_t
and Ct at the other extreme. The tracking
margin is the settled M's least distance from m_low and m_high at that condition, as a share of M,
and zero where M is clipped.

From the same measurements the bench runs the phase-domain view of ``julock/model.py`` through a
die ramp from -40 to 125 C in 1 ms and back at 800 MHz, started cold at each supply end. It takes
the band and code that the logic picks cold, that band's three taps with M at its preset at each
extreme, and the pump, filter, ring load, tracking integrator and multiplier at the cold extreme.
The view takes one gm_t for the whole ramp, and the cold one is the lowest.

The bench prints, over the sixteen cases of a corner:

================== =====================================================================
figure             meaning
================== =====================================================================
drift_margin_mv    least distance of a settled lock point's vctrl from the compliance
                   range, 0.5 V to VDD - 0.5 V; negative outside it
drift_bw_mhz       the bandwidth farthest from the window's centre on a log scale, the
                   one nearest either end of 0.7 to 1.4 MHz
drift_bw_low_mhz,  lowest and highest bandwidth
drift_bw_high_mhz
drift_peaking_db   highest peaking
trk_margin_pct     least distance of a settled M from either end of its range, in
                   percent of M
drift_gain_ratio   largest ratio of Kvco at the other extreme to Kvco at the first, at the
                   held band's settled points, either way up
drift_code_low,    lowest and highest held code
drift_code_high
ramp_held          1 when both ramps keep vctrl within 100 mV of V_mid and the phase
                   error within 400 ps
vctrl_offset_mv    largest distance of vctrl from V_mid over both ramps
phase_peak_ps      largest phase error over both ramps
================== =====================================================================

The specification's rows drift_margin (at least 50 mV), drift_bandwidth (0.7 to 1.4 MHz),
drift_peaking (at most 1.5 dB) and ramp_held (1) and the project's row trk_margin (at least 10%)
hold them at tt, ss and ff. Each corner's cases are written to ``drift.csv`` in the bench's run
folder. The bench runs 600 and 800 MHz only: the cases and the ramp at 1000 MHz, which the
ramp_held row also names, wait for the extended range's faster ring.

Results
-------

The whole sign-off run ``signoff run signoff/julock.toml`` of the second converter (threshold-
cancelled V-to-I, steered-leg multiplier, current clamp fed from the ``t40`` tap, 0.6 um tail
degeneration) on the extracted ring, with the trk cell and the other blocks as schematics, on
commit "List the rows still open after the whole run of the second converter on the extracted
ring, ..." (the clean-clone CI run; the same figures came from the whole run on the same cells just
before):

================== ======== ======== ========
figure             tt       ss       ff
================== ======== ======== ========
drift_margin_mv    352      353      353
drift_bw_low_mhz   0.617    0.667    0.581
drift_bw_high_mhz  1.866    1.948    1.945
drift_peaking_db   1.29     1.06     1.65
trk_margin_pct     19.4     19.4     16.3
drift_gain_ratio   1.63     1.59     1.72
drift_code_low     3        3        4
drift_code_high    11       10       15
ramp_held          1        0        1
vctrl_offset_mv    54.8     231      36.8
phase_peak_ps      280      404      224
cpu_s              826      832      917
================== ======== ======== ========

drift_margin and trk_margin are met at tt, ss and ff: every settled lock point sits within a few
millivolts of V_mid, 352 to 353 mV inside the compliance range, and the settled M keeps 16 to 19%
from either end of its range. drift_peaking is met at tt and ss and missed at ff (1.65 dB against
1.5); ramp_held is met at tt and ff and missed at ss; drift_bandwidth is missed at every corner.
These three rows stand in ``signoff/pending`` with these figures.

* Kvco/f at V_mid still moves with temperature at fixed frequency. At the held band's settled
  points Kvco moves 1.59 to 1.72 times between the extremes, against the 1.10:1 that the bandwidth
  window leaves, so the bandwidth runs from about 0.6 MHz in the heated cases to 1.9 MHz in the
  cooled ones. The converter itself moves G/I_0 by only about 1.03 times; the rest is the ring's
  own exponent a = d ln f/d ln I, which falls as the current rises (next section).
* At ss the die ramp heats the die faster than the tracking integrator follows. Its clamp slews
  vtrk at 1.15 V/ms referred to vctrl at ss, and the ramp leaves vctrl 231 mV from V_mid with a
  phase error of 404 ps, just outside 400 ps. A faster slew (two offset pairs, 2.0 V/ms) held the
  ramp to 174 mV but broke the loop bench's settle run at ss (``doc/failures.rst``).

A corner takes 826 to 917 s of CPU in the clean-clone run (791 to 880 s in the whole run just before).

The ring's exponent
~~~~~~~~~~~~~~~~~~~

With the converter's G/I_0 held, Kvco/f at V_mid is a·ε·G/I_0, so what is left is a. On band 4 at
ss on the schematic a falls from 0.57 to 0.34 as the ring's current rises from 0.65 to 1.8 mA at
-40 C, and from 0.49 to 0.33 over 0.9 to 2.6 mA at 125 C: the loads' gm grows more slowly than
the current once the swing is set by the loads, and a heated ring holds one frequency only at
about 1.55 times the current. Loads of 1.5 times the width raised a at the hot point from 0.38 to
0.45 and the ring's speed by 11% in a run outside the benches, which then needs a larger bank to
keep band 0's low end at ff; that change belongs with the extended range's ring and bank.

Why the ring drifts
-------------------

The tracking path exists because the ring cannot hold its lock point by itself. The ring's delay
cells load each pair with PMOS diodes, so a stage's speed follows the loads' gm, which goes as the
square root of mobility times current. At ss and 1.71 V, with the ring's supply current read in
each tap window, the ring runs 1.26 to 1.27 times faster cold than hot at the same current, and
holds one frequency hot only with about 1.55 times the current it takes cold. The release
converter's current at a given vctrl rises by only 1.26 times from cold to hot at VDD/2 (the V-to-I
input's threshold falls), and its slope falls by 4% (the res_high_po slope resistor rises). Both
drifts follow:

* at a lock point f = k(T)·I^a with a near 0.54, so Kvco/f = a·S/I, where S is the converter's
  slope. Holding one frequency, I rises 1.55 times hot and S stays, so Kvco/f falls by about 1.55.
  The bandwidth window, less the trim's own errors, leaves 1.16:1;
* the frequency at VDD/2 moves 12 to 18% between the extremes, while a band's compliance range
  covers about 14 to 16% on either side of VDD/2 at Kvco/f of 0.4 /V, and the search may leave
  the lock point half a band step from VDD/2.

On the release design, with the band and trim held and no tracking, the bench found the lock
points run to a rail (drift_margin -500 mV at tt and ff and -422 mV at ss, extracted ring), and
the held points that stayed in range ran at 0.52 to 1.72 MHz with Kvco moved 1.23 to 1.81 times.

Holding Kvco/f within 1.16:1 needs a slope that rises about 1.34 to 1.55 times from cold to hot.
No resistor of the kit does that: res_high_po rises 9% from -40 to 125 C, res_xhigh_po reads flat
in the kit's model, and the diffusion, well and metal resistors rise more. A floor current from the
constant-gm bias rises hot, which moves the lock point back towards VDD/2, but it adds to I and not
to S, so it lowers Kvco/f hot further. Three such converter changes were run on the release
design at ss on the schematic and recorded in ``doc/drift_runs/``:

====== ======================================== ========== ============== ========== ==========
run    change                                   margin mV  bandwidth MHz  peaking dB Kvco ratio
====== ======================================== ========== ============== ========== ==========
none   the schematic as it stands               -500       0.134 to 1.811 3.46       9.41
1      slope resistor ``xrs`` in res_xhigh_po   -500       0.136 to 1.744 3.43       8.80
2      run 1, and the whole floor from the      185        0.527 to 1.956 1.17       1.91
       constant-gm bias
3      tail reference ``xmbn`` in nfet_01v8_lvt no lock    ring stops     --         --
====== ======================================== ========== ============== ========== ==========

The fix is a converter whose whole output scales as the ring's need does. The multiplier does
that in closed loop: it scales the V-to-I's current and slope together by M, and the tracking
integrator sets M from vctrl itself rather than from a temperature law. Kvco/f at V_mid is then
a·ε·G/I_0, which no longer depends on where the lock point would have drifted, but still on how
G/I_0, a and ε move between the extremes, and the results above show that on the present
converter they move too far.
