Drift after lock
================

The logic chooses the band and the trim code once, at acquire, and the die then moves across the
whole temperature range while the cores run on this clock. The drift bench (``benches/drift.py``)
holds that choice from one temperature extreme to the other and judges the loop there.

The bench
---------

At the corner's devices and passives the bench runs four conditions, each supply end (1.71 and
1.89 V) at each temperature extreme (-40 and 125 C). At each condition it counts every band at the
logic's three taps (VDD/3, VDD/2 and 2·VDD/3), as calibration does, and measures the pump's current
at every code, the filter's R, C1 and C2, and the ring's input load on vctrl. Then, for each supply,
each extreme as the first and 600 and 800 MHz:

* held: the band that the logic's search picks at the first extreme and the code that it computes
  from that band's counted gain there are kept, and the bench finds the control voltage that holds
  the same frequency at the other extreme;
* ratio change: at the other extreme the ratio moves to the other frequency, the search runs again
  there, and the code comes from the gain table counted at the first extreme.

Each moved lock point is found from its band's taps at that condition and refined by pairs of ring
points 50 mV either side of it, which also give Kvco there. A band that no longer reaches its
target puts the lock point past a rail, where the loop would pin vctrl, and the bench takes the
rail. The loop's bandwidth and peaking come from ``model/loop.py`` with the dual detector, the
pump's current at the held code, the measured Kvco and the filter and ring load of the other
extreme. The bench prints, over the sixteen cases of a corner:

================== =====================================================================
figure             meaning
================== =====================================================================
drift_margin_mv    least distance of a moved lock point from the compliance range, 0.5 V
                   to VDD - 0.5 V; negative outside it
drift_bw_mhz       the bandwidth farthest from the window's centre on a log scale, the
                   one nearest either end of 0.7 to 1.4 MHz
drift_bw_low_mhz,  lowest and highest bandwidth
drift_bw_high_mhz
drift_peaking_db   highest peaking
drift_gain_ratio   largest ratio of Kvco at the other extreme to Kvco at the first, at the
                   held lock points, either way up
drift_code_low,    lowest and highest held code
drift_code_high
================== =====================================================================

The project's rows drift_margin (at least 50 mV), drift_bandwidth (0.7 to 1.4 MHz) and
drift_peaking (at most 1.5 dB) in ``signoff/julock.toml`` hold them at tt, ss and ff. Each corner's
cases are written to ``drift.csv`` in the bench's run folder.

Results
-------

``signoff sim signoff/julock.toml drift --corner tt|ss|ff``, extracted ring, on this commit's
design:

================== ======== ======== ========
figure             tt       ss       ff
================== ======== ======== ========
drift_margin_mv    -500     -422     -500
drift_bw_low_mhz   0.169    0.160    0.025
drift_bw_high_mhz  1.774    1.765    1.746
drift_peaking_db   3.50     2.97     18.4
drift_code_low     2        2        3
drift_code_high    9        7        13
cpu_s              438      411      451
================== ======== ======== ========

None of the three rows is met at any corner, and they stand in ``signoff/pending`` with these
figures. The loop does not hold its lock point through the swing. At 1.89 V a band chosen cold for
800 MHz cannot reach 800 MHz hot inside the compliance range at any corner, and at 1.71 V it cannot
at tt and ff, so the loop would run vctrl to the top rail and lose lock. At ff and 1.89 V the band
chosen hot for 600 MHz runs above 600 MHz cold even on its floor current. A -500 mV margin is such
a rail. The held cases that stay in range run at 0.52 to 0.73 MHz when the die heats and at 1.38
to 1.72 MHz when it cools, with Kvco moved by 1.23 to 1.81 times. The ratio changes after the
swing, trimmed from the stale table, run at 0.61 to 1.77 MHz.

Why the ring drifts
-------------------

The ring's delay cells load each pair with PMOS diodes, so a stage's speed follows the loads' gm,
which goes as the square root of mobility times current. At ss and 1.71 V, with the ring's supply
current read in each tap window, the ring runs 1.26 to 1.27 times faster cold than hot at the same
current, and holds one frequency hot only with about 1.55 times the current it takes cold. The
converter's current at a given vctrl rises by only 1.26 times from cold to hot at VDD/2 (the V-to-I
input's threshold falls), and its slope falls by 4% (the res_high_po slope resistor rises). Both
drifts follow:

* at a lock point f = k(T)·I^a with a near 0.54, so Kvco/f = a·S/I, where S is the converter's
  slope. Holding one frequency, I rises 1.55 times hot and S stays, so Kvco/f falls by about 1.55
  (1.23 to 1.81 measured at the held points that stay in range). The bandwidth window, less the
  trim's own errors, leaves 1.16:1;
* the frequency at VDD/2 moves 12 to 18% between the extremes, while a band's compliance range
  covers about 14 to 16% on either side of VDD/2 at Kvco/f of 0.4 /V, and the search may leave
  the lock point half a band step from VDD/2.

Holding Kvco/f within 1.16:1 needs a slope that rises about 1.34 to 1.55 times from cold to hot.
No resistor of the kit does that: res_high_po rises 9% from -40 to 125 C, res_xhigh_po reads flat
in the kit's model, and the diffusion, well and metal resistors rise more. A floor current from the
constant-gm bias rises hot, which moves the lock point back towards VDD/2, but it adds to I and not
to S, so it lowers Kvco/f hot further. The fix is a converter whose whole output scales with
temperature as the ring's need does, near T^0.85: a current multiplier that scales the V-to-I's
current by the ratio of a constant-gm or PTAT current to a flat one, or a ring whose delay cells
hold a regulated swing, so that the frequency goes as I/(C·Vswing) and no longer as the loads'
mobility. Both change the converter or the delay cell, and with them the band plan, the trim
centre, the jitter budget and the drawing.

Design runs
-----------

Three changes to the converter were run on copies of ``cells/vco.sp`` with the drift bench at ss
on the schematic (``signoff sim signoff/julock.toml drift --corner ss --schematic``).

====== ======================================== ========== ============== ========== ==========
run    change                                   margin mV  bandwidth MHz  peaking dB Kvco ratio
====== ======================================== ========== ============== ========== ==========
none   the schematic as it stands               -500       0.134 to 1.811 3.46       9.41
1      slope resistor ``xrs`` in res_xhigh_po   -500       0.136 to 1.744 3.43       8.80
2      run 1, and the whole floor from the      185        0.527 to 1.956 1.17       1.91
       constant-gm bias
3      tail reference ``xmbn`` in nfet_01v8_lvt no lock    ring stops     --         --
====== ======================================== ========== ============== ========== ==========

In run 1 the ten slope resistors are ``res_xhigh_po_0p69`` of 3.9 um, of the same resistance at
27 C. In run 2 the floor resistors ``xrf`` are removed and ``xmflo`` carries their current as well
(152/8 um, nf = 8), so that the whole floor is 3.85 times the constant-gm bias current. In run 3
only the reference changes flavour, so that the tails' gain over the reference would rise as the
reference's overdrive grows hot. The Kvco ratio is drift_gain_ratio, which also counts the held
points that fell off their band.

Each run's change and printed figures are recorded in ``doc/drift_runs/``, which the drift rows of
``signoff/julock.toml`` name as their attempts.

The xhigh slope resistor changed the slope by the 9% that the two resistors' coefficients differ,
too little, and one band more fell off its target. The constant-gm floor held every lock point
inside the compliance range with 185 mV to spare, but widened the bandwidth's spread, as the
analysis above predicts, and at slow cold moved the trim code to -1 (ring bench, crossings,
schematic), outside the DAC. The low-threshold reference stopped the ring at band 0's bottom tap,
since with a 0.1 V overdrive in the wide tails the threshold difference between the two flavours
cuts the tails off. None of the three was kept.
