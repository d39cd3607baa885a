Crossed corners
===============

The sign-off corners pair slow devices with 125 C and the low supply, and fast devices with
-40 C and the high supply. The specification's ranges (1.71 to 1.89 V, -40 to 125 C) also allow
crossings in which temperature or the passives pull against the devices. Each block's shortest
bench runs once at four of them with ``make crossings``, outside sign-off. Every figure below
comes from the schematic.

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

The runs used the commands of ``make crossings`` (``ss_cold``, ``ff_hot`` and ``rc``), one
corner at a time on one core, schematic. The detector and spur figures at slow cold are from a
second run of those two benches after the detector's keepers were changed (see Failures). At
fast hot the detector bench was run again after the change (2.16 before it), and the spur figures
are from before it. The two R and C crossings were run after it.

=================== ================ ========== ========== ========== ==========
figure              limit            slow cold  fast hot   ss, low RC ff, high RC
=================== ================ ========== ========== ========== ==========
band_low_mhz        at most 600      325.9      462.4      400.8      457.9
band_high_mhz       at least 800     1082.8     1151.7     1241.3     1199.9
overlap_pct         at least 10      65.2       23.2       56.7       44.7
top_mhz                              1189.0     1262.6     1326.1     1337.7
trim_margin         at least 1       -2         -8         3          -3
trim_code_800                        -2         11         3          5
trim_code_low                        -2         11         3          5
trim_code_high                       3          23         11         18
duty_pct            45 to 55         49.25      51.55      50.04      49.86
detector_gain       1.6 to 2.4       2.48       2.17       2.24       2.15
spur25_dbc          at most -35      -74.3      -72.1      -71.0      -79.5
spur50_dbc          at most -35      -74.8      -86.6      -81.0      -93.4
static_offset_ps                     -17.0      6.3        -2.1       2.8
div_errors          at most 0        0          0          0          0
clk_to_fb_ps                         547.2      375.9      493.8      348.6
mismatch_pct        at most 5        0.72       0.55       0.37       0.21
dump_error_mv       at most 20       0.58       1.59       0.82       0.51
icp_code7_ua                         6.07       7.01       8.35       5.85
icp_r_over_vdd                       0.716      0.723      0.721      0.722
=================== ================ ========== ========== ========== ==========

ngspice CPU time of each bench, in seconds (buf and div print only their main transient):

======= ========== ========== ========== ==========
bench   slow cold  fast hot   ss, low RC ff, high RC
======= ========== ========== ========== ==========
ring    256        272        260        300
spur    440        445        553        449
buf     9          11         10         13
div     267        242        256        258
pump    68         60         80         69
======= ========== ========== ========== ==========

The whole runs, pfd included, took 1250 s of CPU time at slow cold, 1175 s at fast hot, 1306 s
with slow devices and low R and C, and 1253 s with fast devices and high R and C.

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
   With the flops arming, the detector gain at slow cold is 2.48, above the 2.4 of the row.
   The net UP time per period is 1277 ps for a 0.5 ns lag and -1204 ps for a 0.5 ns lead,
   against 1000 ps for two exact comparisons, so the lagging side reads 28% high and the leading side
   20%. This is not mended.

Trim range at the temperature crossings
   Kvco/f of the ring rises at low temperature and falls at high temperature and with high
   resistors. Over every lock point from 600 to 800 MHz, g runs from 0.228 to 0.311 at slow
   cold, from 0.109 to 0.160 at fast hot and from 0.125 to 0.204 with fast devices and high R
   and C, while codes 0 to 15 hold a ratio of 1.94:1. The computed code clips at 0 at slow cold,
   where Icp·Kvco/f can then be up to 17% above the design value, and at 15 at fast hot, where
   it can be 21% below (10% with fast devices and high R and C, at code 18). This is not
   mended. It needs a ring whose Kvco/f holds over temperature and resistor corner, or a wider
   trim.
