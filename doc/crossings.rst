Crossed corners
===============

The sign-off corners pair slow devices with 125 C and the low supply, and fast devices with
-40 C and the high supply. The specification's ranges (1.71 to 1.89 V, -40 to 125 C) also allow
crossings in which temperature or the passives pull against the devices. Each block's shortest
bench runs once at four of them with ``make crossings``, outside sign-off. Every figure below
comes from the schematics of the blocks with the ring's extraction.

======================= ======= ========== ============ ======= ====================================
crossing                devices R and C    temperature  VDD     run
======================= ======= ========== ============ ======= ====================================
slow cold               ss      high       -40 C        1.71 V  ``signoff/julock.toml``, corner ss,
                                                                ``--at temp=-40``
fast hot                ff      low        125 C        1.71 V  ``signoff/julock.toml``, corner ff,
                                                                ``--at temp=125 --at vdd=1.71``
slow, low R and C       ss      low        27 C         1.8 V   ``crossings/julock_rc.toml``,
                                                                corner ss
fast, high R and C      ff      high       27 C         1.8 V   ``crossings/julock_rc.toml``,
                                                                corner ff
======================= ======= ========== ============ ======= ====================================

The first two runs take signoff's own corners with another temperature and supply, so signoff
judges every row there. R and C are corner keys that ``--at`` can't set, so the last two need a
configuration of their own. It can't include the locked limits, whose corners carry the same
names, and the benches accept only the corner names tt, ss and ff. Its figures are therefore
read against the limits by hand.

Results
-------

The runs used the commands of ``make crossings``, two benches at a time on a machine shared with
the sign-off run, in two parts: ring, buf, div and pump (``ss_cold``, ``ff_hot`` and ``rc``), then
pfd and spur after the detector's reset path was changed (``ss_cold_detector``, ``ff_hot_detector``
and ``rc_detector``). Both parts ran on the design of this release, with the extracted ring.

=================== ================ ========== ========== ========== ==========
figure              limit            slow cold  fast hot   ss, low RC ff, high RC
=================== ================ ========== ========== ========== ==========
band_low_mhz        at most 600      351.2      477.9      423.7      474.5
band_high_mhz       at least 800     1094.3     1125.9     1235.1     1180.0
overlap_pct         at least 10      68.8       33.2       60.2       51.9
top_mhz                              1190.5     1244.3     1317.3     1319.0
trim_margin         at least 1       -3         -7         1          1
trim_code_800                        -2         8          5          7
trim_code_low                        -3         8          1          2
trim_code_high                       3          22         9          14
duty_pct            45 to 55         49.2       51.6       50.0       49.9
detector_gain       1.6 to 2.4       2.04       2.03       2.03       2.03
spur25_dbc          at most -35      -79.8      -75.4      -75.2      -83.3
spur50_dbc          at most -35      -96.9      -104.2     -99.5      -108.7
static_offset_ps                     7.1        16.6       16.6       12.5
div_errors          at most 0        2          0          0          0
clk_to_fb_ps                         547.1      375.6      493.4      348.3
mismatch_pct        at most 5        0.72       0.55       0.37       0.21
dump_error_mv       at most 20       0.58       1.59       0.82       0.51
icp_code7_ua                         6.07       7.01       8.35       5.85
icp_r_over_vdd                       0.716      0.723      0.721      0.722
=================== ================ ========== ========== ========== ==========

The trim's range misses at slow cold and fast hot, and the divider bench's reset check fails at
slow cold (see Failures). Every other row holds at every crossing. The earlier runs, on the
schematic with 40 fF wire estimates and the first converter, gave trim margins of -2, -8, 3 and -3
and a detector gain of 2.48 at slow cold.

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
   For M = 16 at slow cold the divider bench reads fb high 5.5 ns (1309 MHz) and 8.4 ns (800 MHz)
   into its run, while rst is high, where the bench expects fb low from the fourth clock period.
   The DC solution starts fb high, and rst reaches the counters and the toggle only through its
   two-flop retiming and the prescaler's count, so fb clears some seven clock periods after the
   start. The logic holds rst for many reference periods, so the loop does not see it, but
   neither the bench's window nor the reset path is changed yet.

Trim range at the temperature crossings
   Kvco/f of the ring rises at low temperature and falls at high temperature and with high
   resistors. Over every lock point from 600 to 800 MHz, g runs from 0.228 to 0.311 at slow
   cold, from 0.109 to 0.160 at fast hot and from 0.125 to 0.204 with fast devices and high R
   and C on the first converter, while codes 0 to 15 hold a ratio of 1.94:1. On the extracted
   ring with the present converter the margins are -3 at slow cold and -7 at fast hot, and the
   crossing with fast devices and high R and C now holds (margin 1). The computed code clips at 0 at slow cold,
   where Icp·Kvco/f can then be up to 17% above the design value, and at 15 at fast hot, where
   it can be 21% below (10% with fast devices and high R and C, at code 18). This is not
   mended. It needs a ring whose Kvco/f holds over temperature and resistor corner, or a wider
   trim.
