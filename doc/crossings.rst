Crossed corners
===============

The sign-off corners pair slow devices with 125 C and the low supply, and fast devices with
-40 C and the high supply. The specification's ranges (1.71 to 1.89 V, -40 to 125 C) also allow
crossings in which temperature or the passives pull against the devices. The configuration
``crossings/julock_crossings.toml`` runs each block's shortest bench at four of them. It includes
the locked limits of the crossed corners, which hold the four corners and the specification's
block rows, and adds the project's own rows that the same benches print, with the limits that
``signoff/julock.toml`` gives them, tail_headroom among them. Its library and the drawn ring's entry are those of
``signoff/julock.toml``, so every bench that holds the ring simulates the ring's extraction, and
the other blocks run from their schematics. ``make crossings`` runs it outside CI, writes the log
to ``build/signoff-julock_crossings.log`` and prints the log's last line.

============== ======= ======== ============ =======
corner         devices R and C  temperature  VDD
============== ======= ======== ============ =======
slow_cold      ss      high     -40 C        1.71 V
fast_hot       ff      low      125 C        1.71 V
slow_rc_low    ss      low      27 C         1.8 V
fast_rc_high   ff      high     27 C         1.8 V
============== ======= ======== ============ =======

The benches take the devices, supply, temperature and passives from the variables that signoff
sets (``SIGNOFF_PROCESS``, ``SIGNOFF_VDD``, ``SIGNOFF_TEMP``, ``SIGNOFF_RES`` and ``SIGNOFF_CAP``)
and from the model header, and use the corner's name only as a label. A bench still fails when
``SIGNOFF_CORNER`` is unset or empty.

============= ========================= ================ =================
row           figure                    limit            source
============= ========================= ================ =================
band_low      ``ring.band_low_mhz``     at most 600 MHz  locked limits
band_high     ``ring.band_high_mhz``    at least 800 MHz locked limits
band_overlap  ``ring.overlap_pct``      at least 10%     locked limits
spur_25m      ``spur.spur25_dbc``       at most -35 dBc  locked limits
spur_50m      ``spur.spur50_dbc``       at most -35 dBc  locked limits
duty          ``buf.duty_pct``          45 to 55%        locked limits
trim_margin   ``ring.trim_margin``      at least 1       the project's own
tail_headroom ``ring.tail_headroom_mv`` at least 50 mV   the project's own
detector_gain ``pfd.detector_gain``     1.6 to 2.4       the project's own
divider_cases ``div.div_errors``        at most 0        the project's own
pump_match    ``pump.mismatch_pct``     at most 5%       the project's own
pump_dump     ``pump.dump_error_mv``    at most 20 mV    the project's own
============= ========================= ================ =================

Results
-------

``make crossings CROSSED="-j 2 crossings/julock_crossings.toml"`` on the second converter's
design (steered-leg multiplier, current clamp fed from the ``t40`` tap, 0.6 um tail degeneration,
trim unit 0.48 µA; commit "Merge branch 'noisefix' into track", whose cells and crossing benches are
those of the final commit) took 33 minutes of wall time and 36.0 core-minutes beside a whole sign-off run of
``signoff/julock.toml`` on the same 8 cores. Every row of the 800 MHz range is met at the four
crossings (spec 13 of 17 items passed). It ended ``SIGNOFF FAIL`` on two kinds of item only: the
pending row ``band_high_1g``, under which nothing failed because band 7 reaches 1072 to 1221 MHz
at the crossings, so that row was taken out of ``signoff/pending``; and the three 1000 MHz rows
that the spur and buf benches do not print yet (spur_25m_1g, spur_50m_1g, duty_1g), which stand
in ``signoff/pending`` as not built. With the present pending list the same figures leave the
configuration open on those three rows alone; that verdict was not rerun. Every figure comes from
the ring's extraction with the other blocks' schematics.

================= ================ ========== ========== =========== ============ ========
row or figure     limit            slow_cold  fast_hot   slow_rc_low fast_rc_high status
================= ================ ========== ========== =========== ============ ========
band_low (MHz)    at most 600      348.8      445.9      391.9       445.6        met
band_high (MHz)   at least 800     1103.8     1072.2     1221.4      1165.6       met
band_overlap (%)  at least 10      71.7       57.9       71.2        68.7         met
spur_25m (dBc)    at most -35      -81.5      -75.8      -75.1       -83.4        met
spur_50m (dBc)    at most -35      -96.4      -112.4     -97.1       -104.5       met
duty (%)          45 to 55         49.21      51.54      50.01       49.85        met
trim_margin       at least 1       1          2          1           1            met
tail_headroom     at least 50 mV   52.1       170.7      59.1        251.7        met
detector_gain     1.6 to 2.4       2.04       2.03       2.03        2.03         met
divider_cases     at most 0        0          0          0           0            met
pump_match (%)    at most 5        0.88       0.59       0.44        0.21         met
pump_dump (mV)    at most 20       0.91       1.62       0.80        0.48         met
top_mhz                            1159.9     1229.7     1301.2      1325.7
trim_code_800                      4          5          2           3
trim_code_low                      1          3          1           1
trim_code_high                     7          13         7           11
kvco_mhz_per_v                     367.5      278.7      398.2       344.1
static_offset_ps                   11.7       15.7       11.6        12.0
clk_to_fb_ps                       548.2      377.5      494.2       349.4
icp_code7_ua                       5.56       6.37       7.59        5.33
icp_code15_ua                      8.93       10.26      12.23       8.59
dac_error_pct                      -1.06      -0.41      -0.46       -0.64
ring_power_mw                      7.11       10.34      11.07       8.86
================= ================ ========== ========== =========== ============ ========

The least tail headroom is at slow_cold, at V_mid with M at the top that the integrator can reach,
and the least trim margin is 1 at slow_cold, slow_rc_low and fast_rc_high. The first whole run of
this configuration on the second converter, with the 0.60 µA unit, 65 Ohm of degeneration and the
clamp from the ``t60`` tap, missed trim_margin at three crossings (0) and tail_headroom at
slow_cold (42.8 mV) and slow_rc_low (49.6 mV); see Failures below. The trk bench is not run here,
since no row of the crossings uses it.

Earlier runs
------------


``make crossings CROSSED="-j 2 crossings/julock_crossings.toml"`` (``signoff run -j 2
crossings/julock_crossings.toml``) on commit "Drop the jitter, trim span, degenerated mirror,
crossings and trim centre items from pending", which holds the drawn ring with the degenerated
1:1 tail mirror and the trim DAC I_u·(6 + code) with I_u = 0.60 µA, ended
``SIGNOFF PASS julock_crossings: 2 passed``, with spec 12 of 12 rows met, in 25 minutes of wall
time and 40.9 core-minutes of bench CPU beside a sign-off run of ``signoff/julock.toml`` on the
same 8 cores. Every figure comes from the ring's extraction with the other blocks' schematics,
which signoff prints as "met on the schematic" because every block but the ring is a schematic.

================= ================ ========== ========== =========== ============ ========
row or figure     limit            slow_cold  fast_hot   slow_rc_low fast_rc_high status
================= ================ ========== ========== =========== ============ ========
band_low (MHz)    at most 600      355.6      478.8      426.1       475.5        met
band_high (MHz)   at least 800     1090.2     1130.9     1234.3      1190.2       met
band_overlap (%)  at least 10      69.6       34.3       61.3        52.6         met
spur_25m (dBc)    at most -35      -80.7      -75.7      -75.3       -83.2        met
spur_50m (dBc)    at most -35      -96.8      -123.8     -97.4       -106.7       met
duty (%)          45 to 55         49.21      51.19      49.98       49.86        met
trim_margin       at least 1       1          3          2           3            met
tail_headroom     at least 50 mV   86.2       302.8      118.8       364.9        met
detector_gain     1.6 to 2.4       2.04       2.03       2.03        2.03         met
divider_cases     at most 0        0          0          0           0            met
pump_match (%)    at most 5        1.87       0.75       0.79        0.35         met
pump_dump (mV)    at most 20       1.80       1.67       0.96        0.48         met
top_mhz                            1153.0     1250.1     1296.8      1332.8
trim_code_800                      1          8          4           5
trim_code_low                      1          6          2           3
trim_code_high                     4          12         7           8
kvco_mhz_per_v                     452.8      212.4      285.5       258.9
static_offset_ps                   3.8        19.5       13.6        9.0
clk_to_fb_ps                       543.4      374.4      491.4       347.1
icp_code7_ua                       6.94       7.95       9.47        6.66
icp_code15_ua                      11.08      12.80      15.25       10.71
dac_error_pct                      -1.70      -0.48      -0.61       -0.82
ring_power_mw                      4.86       8.44       8.24        6.86
================= ================ ========== ========== =========== ============ ========

kvco_mhz_per_v is the spur bench's, at its lock point near 800 MHz, and ring_power_mw the ring,
V-to-I and decoder at band 3 mid-range. The least trim margin is at slow_cold, where the lowest
code over every lock point is 1, and the least tail headroom is there too, at band 7's top.
Over every lock point of tt, ss, ff and the four crossings the normalised gain g runs from
0.117 (fast_hot) to 0.320 (slow_cold), 2.73:1, which the codes 1 to 12 hold. Since the margin
is set by rounding at both ends, no unit current gives a margin of 2 at both ends of this
spread, and 0.60 µA leaves 1 at slow_cold and 3 at fast_hot.

The same configuration ran twice before, on the drawn ring of the first converter: with the
release's DAC I_u·(16 + code) it ended ``SIGNOFF FAIL`` with trim_margin at -3 (slow_cold) and
-7 (fast_hot), and with I_u·(6 + code) it ended ``SIGNOFF PASS`` with margins of 1, 2, 3 and 3.
Against that second run the degenerated converter moved band_high at slow_cold from 1094.3 to
1090.2 MHz and band_overlap at fast_hot from 33.2 to 34.3%, and raised the ring's power by 1.3 to
2.0 mW.

Failures
--------

Detector dead at slow cold
   In the first slow cold run the detector gave no UP or DN pulse at all. Each flop's node
   ``a`` is armed through two series PMOS devices against the NMOS of its keeper, and at ss,
   -40 C and 1.71 V the keeper held it at 0.53 V. The keeper NMOS on ``a`` of all four flops is
   now 3 um long instead of 1 um, and the flops arm. The detector gain at the sign-off corners
   moved from 2.17, 2.22 and 2.16 to 2.19, 2.23 and 2.17 (tt, ss, ff). The row
   detector_gain_cold now runs the detector bench at -40 C at every corner.

Spur bench blind to a dead detector
   With no pulses, vctrl stood still and the spur bench reported -228 dBc. The bench now checks
   that the filter's drift follows the first two feedback offsets at half or more of
   2 Icp / (T (C1 + C2)), and fails otherwise.

Detector gain at slow cold
   With the flops arming, the detector gain at slow cold was 2.48, above the 2.4 of the row,
   because the late flop's short pulse ended sooner than the early flop's long one. The reset
   pulse is now set by a delay that every pulse shares, and the gain is 2.04 there.

Divider reset at slow cold
   For M = 16 at slow cold the divider bench read fb high 5.5 ns (1309 MHz) and 8.4 ns (800 MHz)
   into its run, while rst was high, where the bench expects fb low from the fourth clock period.
   The DC solution started fb high, and rst reached the toggle only through its two-flop
   retiming and the prescaler's count. A later 20 fF load on the output buffer's dummy driver
   moved the operating point so that fb started low, and the case passed with the reset path
   unchanged. The window was right and the reset path was not. The architecture holds fb low
   while rst is high, and in the logic's reset state the ring is stopped, so a reset that needs
   the clock never reaches fb there.

   The toggle flop now clears directly from rst. While rst is high the flop's two inverting
   stages that feed its slave, now NAND gates on the inverted rst, are held high, and whichever
   of the slave's pass gates is on takes it high, so fb goes low whether the clock runs or not.
   The release needs no retiming, because the retimed ``ld`` holds the toggle's input low until
   the third clock edge after the release, and the prescaler and counters restart as before. The
   clear adds no gate to the clock-to-fb path. A first version cleared the slave's output through
   a NOR gate, whose two PMOS devices in series added 14 ps at tt and 23 ps at slow cold to the
   clock-to-fb delay.

   Every run of the divider bench now starts the toggle and fb high, through initial conditions
   on the toggle's nodes, and a run that does not start high is refused. The check of fb low
   from the fourth clock period therefore rests on the reset path and not on the operating
   point. The test frequency at slow cold is now 1268 MHz. The figures below come from
   ``signoff sim crossings/julock_crossings.toml div --corner slow_cold`` and ``signoff sim
   signoff/julock.toml div`` at tt, ss and ff, with the divider's schematic clocked at the
   extracted ring's top frequency plus 10%. Before is the commit preceding the clear, run with
   the bench that forces the start in the first table and with its own bench in the second.
   After is the commit that adds the clear.

   ==================================== ============== ==============
   figure, slow_cold                    before         after
   ==================================== ============== ==============
   div_errors                           6              0
   fb low after the start, 1268 MHz     5.73 ns        0.39 ns
   fb low after the start, 800 MHz      8.51 ns        0.39 ns
   ==================================== ============== ==============

   Two decks of that run, with the clock stopped high and low and rst held, took fb low
   0.46 ns and 0.41 ns after the start. The clear adds a few picoseconds of clock-to-fb delay
   through the extra load on the toggle's output, fb_duty_pct moves by 0.011 points at most, and
   every case still passes at each corner.

   ========= ============ ============ ============ ============ ========== ==========
   corner    delay before delay after  power before power after  CPU before CPU after
             (ps)         (ps)         (µW)         (µW)         (s)        (s)
   ========= ============ ============ ============ ============ ========== ==========
   tt        406.8        409.9        156.7        156.9        82.3       84.7
   ss        534.1        536.5        148.9        149.2        82.6       83.3
   ff        320.5        323.6        167.4        167.6        86.1       88.0
   slow_cold 543.4        548.2        135.4        135.6        85.5       87.2
   ========= ============ ============ ============ ============ ========== ==========

   The delay is clk_to_fb_ps, the power power_mw and the CPU cpu_s of the divider bench. The
   difference in CPU is within the spread between runs on this machine. At the other three
   crossings the divider bench gives div_errors 0 after the clear, with clk_to_fb_ps of 377.5,
   494.2 and 349.4 at fast_hot, slow_rc_low and fast_rc_high, against 374.4, 491.4 and 347.1 in
   the results above. The loop bench, whose transistor run holds rst for one reference period,
   gave these figures at tt before and after the clear (``signoff sim signoff/julock.toml loop
   --corner tt``, extracted ring with the other blocks' schematics).

   ================== ========= =========
   figure, tt         before    after
   ================== ========= =========
   locked             1         1
   static_phase_ps    45.09     44.23
   power_mw           10.964    10.964
   agree_pct          3.24      3.48
   ring_to_fb_ps      742.5     745.7
   cpu_s              512.4     518.5
   ================== ========= =========

Trim range at the temperature crossings
   Kvco/f of the ring rises at low temperature and falls at high temperature and with high
   resistors. On the extracted ring with the first converter, g runs from 0.225 to 0.324 over
   every lock point from 600 to 800 MHz at slow cold, from 0.114 to 0.181 at fast hot, from 0.174
   to 0.246 with slow devices and low R and C, and from 0.143 to 0.238 with fast devices and high
   R and C, 2.84:1 over the four crossings. The release's DAC I_u·(16 + code) holds 1.94:1, so the
   computed code ran from -3 to 3 at slow cold and from 8 to 22 at fast hot, with margins of -3
   and -7. The DAC I_u·(6 + code) spans 6 to 21 units (3.5:1) with a unit of 0.60 µA, and the
   same lock points then take codes 1 to 13, with margins of 1, 2, 3 and 3 at the four crossings.

Trim codes at the bottom with the multiplier converter
   The multiplier converter has a higher Kvco/f. On its extracted ring the 0.60 µA unit gave
   trim_margin 0 at slow_cold, slow_rc_low and fast_rc_high (``make crossings``), and 0 at tt and
   ss in the sign-off run beside it, with exact codes of -0.42 to 9.14 over the three corners and
   the four crossings. The unit is now 0.48 µA, from ten reference units on the bias cell's
   4.8 µA, which puts the same lock points at exact codes 0.98 to 12.92 (computed from those runs'
   tuning tables). ``signoff sim crossings/julock_crossings.toml ring --corner slow_cold`` and
   ``--corner slow_rc_low`` with the new unit (extracted ring) gave trim_margin 1 at both, with
   codes 1 to 8 at slow_cold.

Tail headroom with M at its top
   At V_mid with M at the top of its range (``tail_headroom_m_top_mv``) the tails kept 42.8 mV at
   slow_cold and 49.6 mV at slow_rc_low on 65 Ohm of degeneration, under the 50 mV of the row
   tail_headroom. The tails and the tail reference now sit on about 53 Ohm, two 0.6 um
   ``res_high_po_5p73`` in parallel, and the same ring runs read 52.1 and 59.1 mV (extracted ring).
   A lower tap for the current clamp's reference alone left 42.9 and 49.9 mV, since at that point
   M and not the clamp sets the tail current.
