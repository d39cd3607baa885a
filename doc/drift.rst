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

``signoff sim signoff/julock.toml drift --corner ss|tt|ff --schematic``, on the schematic of the
converter with the multiplier and current clamp (ss run on commit 56c37fd, tt and ff on c65126f,
which differ only in the fourth pair of a clipped lock point, which no ss case reached):

================== ======== ======== ========
figure             ss       tt       ff
================== ======== ======== ========
drift_margin_mv    353      352      -500
drift_bw_low_mhz   0.697    0.586    0.174
drift_bw_high_mhz  1.719    1.710    1.661
drift_peaking_db   0.99     1.32     6.21
trk_margin_pct     0        0        0
drift_gain_ratio   1.60     1.67     9.04
drift_code_low     2        2        3
drift_code_high    6        8        11
ramp_held          0        0        1
vctrl_offset_mv    318      131      46.5
phase_peak_ps      281      245      175
cpu_s              541      521      513
================== ======== ======== ========

drift_margin and drift_peaking are met at ss and tt, and no other row is met at any corner. The
tracking path does hold vctrl: every settled lock point whose M stays inside its range sits within
3.4 mV of V_mid, 352 to 445 mV inside the compliance range. Three faults of the converter remain:

* M's range is short at the top. With the band chosen cold for 800 MHz at 1.89 V and the die
  heated, the ring needs M above m_high (1.56 at ss, 1.58 at tt and ff), so M clips. At ss and tt
  vctrl then settles 53 and 92 mV above V_mid, still inside the compliance range, and at ff the
  band (band 1) tops out on the current clamp below 800 MHz and vctrl runs to the rail. Of the
  cases whose M stays in range, the nearest leaves M 2.2 to 2.7% from m_high, against the 10%
  that trk_margin asks.
* Kvco/f at V_mid still moves with temperature at fixed frequency. At the held band's settled
  points Kvco falls to 0.60 to 0.69 of its cold value when the die heats and rises 1.33 to 1.59
  times when it cools, against the 1.10:1 that the bandwidth window leaves, so over the cases in
  range the bandwidth runs 0.58 to 1.07 MHz heated and 1.45 to 1.72 MHz cooled. The multiplier scales the converter's current,
  but G/I_0 at V_mid and the ring's exponent together do not stay put between the extremes.
* The tracking loop's unity gain, gm_t·K_t/(2π·Ct·Kvco) at the settled points, lies at 0.58 to
  1.74 kHz at ss, 0.90 to 2.83 kHz at tt and 1.35 to 3.57 kHz at ff (the clipped case left
  out), outside 2 kHz ±25%. It is
  lowest cold, and the ramps at ss and tt lag by up to 318 mV of vctrl while heating.

The ramp at ff reads held, but the static cases at ff show M clipping and vctrl at the rail for
the same band and supply. The phase-domain view takes ln M as a straight line through the mean of
the multiplier's end slopes, with the ring's frequency going as M to the multiplier's exponent and
no current clamp, so it reaches the frequency with M of 1.36 where the transistor ring cannot at
1.58. The ramp figure is therefore not evidence that the loop holds lock at ff.

A corner takes 513 to 541 s of CPU, over the 480 s aimed at. Of the ss run, the tracking
integrator's two runs take about 115 s, the multiplier's four about 51 s, the ring load about
32 s, the pump 14 s and the two ramps about 40 s. The ring points (139 at ss, in 71 transients)
take the rest, about 290 s.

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
