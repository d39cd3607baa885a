Ring oscillator
===============

The ring oscillator (cell ``vco``, file ``cells/vco.sp``) is a four-stage differential ring of NMOS
pairs with PMOS diode loads. A V-to-I converter sets the stage tail currents from ``vctrl``, and a
bank of switched MOS capacitors on the eight ring nodes selects one of eight bands. Band 7 is the
fastest, with every capacitor group off, and band 0 the slowest, with all seven groups on.

Ports
-----

======== ========= ==========================================================================
port     direction function
======== ========= ==========================================================================
vctrl    in        control voltage from the loop filter, compliance range 0.5 V to VDD - 0.5 V
b0 b1 b2 in        band code, CMOS levels, b2 is the most significant bit
vtrk     in        tracking voltage from trk, sets the multiplier M
ivco     in        20 uA sourced by the bias cell, terminated in an NMOS diode and copied into
                   the current clamp's reference
outp     out       ring node of stage 4, to both obuf copies
outn     out       complementary ring node of stage 4
vdd vss  supply
======== ========= ==========================================================================

Design
------

V-to-I converter
~~~~~~~~~~~~~~~~

The converter gives I_c = I_0 + G·(vctrl - V_mid), linear about V_mid = VDD/2, with the threshold
of its input device cancelled. Three low-threshold NMOS followers run at one current density at
V_mid: ``xmvi`` (300/0.5 um) on ``vctrl`` over ``xrs1``, ``xmvh`` (430/0.5 um) on the 0.8 VDD tap
over ``xrs3``, and ``xmvm`` (730/0.5 um, the width of the other two together) on the VDD/2 tap over
both resistors in parallel. ``xmvm``'s current is subtracted at the converter's diode ``xmpi``
through the mirror ``xmpy``/``xmpy2`` (600/2 um, long so that the diode's swing moves the
subtracted current little). At V_mid the thresholds cancel and I_0 = 0.3·VDD/rs3, and G = 1/rs1
less the followers' own gm, so G/I_0 is a ratio of resistors and ladder voltages, about 0.95 /V at
ss. The followers' gates take their taps from a ladder of their own (``xrk0`` to ``xrk9``), apart
from the ladder that the multiplier's steering pairs switch against, so that a leg's switching
does not kick them. Both ladders have ten 4 um steps of res_high_po.

The followers' bodies are on ground, and ``xmvh``'s source sits about 0.45 V above ``xmvm``'s, so
the body effect leaves about 0.1 V of threshold in I_0. G/I_0 then moves 1.03 times between -40 and
125 C at ss and 1.16 times at ff (DC sweeps of the schematic cell).

Multiplier
~~~~~~~~~~

The multiplier scales the whole of I_c by M(vtrk) into the tail reference ``xmbn``. Every leg is a
degenerated PMOS copy of ``xmpi``. A fixed leg feeds ``xmbn`` directly. Three legs at the 0.2, 0.3
and 0.4 VDD taps pass through PMOS steering pairs, which send a leg's current to ``xmbn`` when vtrk
is above its tap. Four legs at the 0.5 to 0.8 VDD taps are fed through a second mirror
(``xmpf``, ``xmnf``) and steered by NMOS pairs into a PMOS collector (``xmpu``, ``xmpu2``,
cascode ``xmcu``) that copies them into ``xmbn``. The legs' weights rise about 1.3 times a tap, so
ln M is close to linear in vtrk, with k = d ln M/d vtrk about 1.6 /V in the middle of the range.
vtrk's working range is 0.25 to 0.8 VDD, where M runs from about 0.47 to 2.1, with M = 1 at the
preset, VDD/2.

Each tail copies ``xmbn`` 1:1, and ``xmbn`` and every tail sit on about 53 Ohm to ground (two
0.6 um ``res_high_po_5p73`` in parallel, on nets ``vbns`` and ``tail1s`` to ``tail4s``). The kit's
heads give most of it: one resistor reads 129 Ohm at 1 um, 107 Ohm at 0.6 um and 101 Ohm at
0.5 um (an ngspice operating point of the kit's model at tt). gm·R of about 0.65 divides each
device's own flicker current by about 1.65 for a drop of about 45 mV. The ring bench prints
``tail_headroom_mv``, the least over the four tails of drain voltage less source voltage less the
saturation voltage, taken at band 7's top (``tail_headroom_top_mv``), at the 2·VDD/3 tap
(``tail_headroom_tap_mv``) and at V_mid with M at the top of its range
(``tail_headroom_m_top_mv``). A row of the project's own holds it at 50 mV or more at every corner
and crossing.

The point with M at its top is the least at the slow crossings. With the former 65 Ohm (two 1 um
resistors, gm·R of about 0.8 and a flicker division of about 1.8) it read 42.8 mV at slow_cold and
49.6 mV at slow_rc_low, and with 53 Ohm it reads 52.1 and 59.1 mV (``signoff sim
crossings/julock_crossings.toml ring --corner slow_cold`` and ``--corner slow_rc_low``, extracted
ring). Two 0.5 um resistors, about 50 Ohm, read 55.5 and 62.0 mV with the same commands, but
Magic's DRC flags a 0.5 um body (rule P+ poly.1a), so the resistors are 0.6 um long. At V_mid with the largest
M the tail current is set by M and not by the current clamp, so the clamp's level does not move
this point (see Current clamp). The noise bench has not been run on the 53 Ohm degeneration yet;
the noise budget's figures are those of 65 Ohm.

Current clamp
~~~~~~~~~~~~~

``xmcs`` senses a sixteenth of the tail reference against a reference current at ``cmp``. Its
source sits on ``xrcs`` (1.16 um of ``res_high_po_1p41``), about ten times the tail reference's
degeneration, so the sixteenth runs at a lower drop and the clamp sits above I_max. Above the
reference current, ``cmp`` falls and ``xmsh`` feeds the upper legs' collector, which starves
``xmpu``, so the ring's current stops rising with M or vctrl. The reference has two shares. One is
a ladder tap less a threshold over res_high_po: ``xmcr`` takes the ``t40`` tap onto ``xrcr``
(4.5 um), and the low tap makes this share fall where the threshold is high, at ss and -40 C, where
the tails' headroom is least. The other is a copy of the bias cell's constant-gm current (``xmcb``
from ``ivco``), which rises 1.54 to 1.55 times from -40 to 125 C, close to the 1.55 times the
current that the ring needs to hold one frequency. On band 7 at vctrl = VDD the tail current stops
rising well before vtrk reaches VDD: from 0.85 VDD to VDD it rises 0.23 to 0.47% at every corner,
cold and hot, while ``xmsh`` carries 1.04 to 2.63 mA. The clamp, taken as the tail current with
vtrk at VDD, then sits at 1.068 to 1.165 times I_max at -40 C (ff to ss), where I_max is the tail
current on band 7 at vctrl = VDD with M at its preset, and rises 1.464 to 1.525 times hot, so the
clamped top frequency is highest cold and M keeps its range at 125 C. The drop across the tail
reference's 53 Ohm, which the multiplier grid reads, rises 1.52 to 1.59 times, since the resistor
itself rises about 4% from -40 to 125 C. The clamp acts on the upper legs only, so it cannot take
M below about 0.9.

The table gives the current of one tail (the tail reference, ``xmbn``'s drain current), on band 7
at vctrl = VDD, with vtrk at its preset (I_max) and at VDD (the clamp). Every figure comes from DC
operating points of ``cells/vco.sp`` with the bias cell, made by ``python3 sizing/clamp.py``, on
the schematic, at each corner's process, supply and passives and at -40 and 125 C, on the cells
with the ``t40`` tap, 0.6 um degeneration and the 1.16 um ``xrcs`` (commit "Lengthen the
degeneration resistors to 0.6 um ...").

====== ====== ============ ============ ============= =========== ========= ==============
corner VDD    I_max (mA)   clamp (mA)   clamp / I_max clamp (mA)  hot rise  constant-gm
              -40 C        -40 C        -40 C         125 C                 rise
====== ====== ============ ============ ============= =========== ========= ==============
tt     1.80 V 1.073        1.167        1.088         1.739       1.490     1.549
ss     1.71 V 0.811        0.945        1.165         1.441       1.525     1.543
ff     1.89 V 1.390        1.484        1.068         2.174       1.464     1.555
====== ====== ============ ============ ============= =========== ========= ==============

The ladder share first came from the ``t60`` tap through 13.5 um, with 65 Ohm of degeneration and
1.657 um of ``xrcs``. The same command on those cells put the clamp at 1.062 to 1.228 times I_max
at -40 C (ff to ss) and its hot rise at 1.392 to 1.401. The ``t40`` tap brings the clamp at ss and
-40 C closer to I_max, but it did not raise the tails' headroom with M at its top at the slow
crossings (42.8 and 49.6 mV before, 42.9 and 49.9 mV after, at slow_cold and slow_rc_low, ring
bench on the extracted ring, both with 65 Ohm), since at V_mid with the largest M the tail current
is set by M and not by the clamp.

Ring
~~~~

Each stage has a low-threshold NMOS pair (56/0.3 um) with low-threshold PMOS diode loads
(28/0.35 um) and an NMOS tail of 250/0.5 um. Standard-threshold PMOS loads were tried first. Even
at minimum length they need about 1 V of source-gate voltage at the ring's current, which put the
common mode near 0.8 V and left the tails in triode. The low-threshold loads hold the common mode
near 1.0 V at ss and 1.71 V. The pair gain over the load is about 2.6, above the 1.41 that four
stages need, with twice the minimum length on the pair for lower flicker noise. Stage 4 drives
``outp`` and ``outn``, which are crossed back into stage 1.

The band plan was made with a 40 fF wire estimate on every ring node. The drawn ring (see Layout)
matches ``cells/vco.sp``, which has no estimates, the drawn finger counts and the 0.35 um resistor
device. Every bench of ``signoff/julock.toml`` and ``signoff/julock_ring.toml`` that holds the ring
simulates its extraction.

Band bank and decoder
~~~~~~~~~~~~~~~~~~~~~

Each capacitor group is one low-threshold NMOS per ring node, source and drain on the node and
gate on the group's control line ``th<i>``. With the gate at VDD the channel inverts and the full
gate capacitance loads the node. With the gate at ground only overlap and junction capacitance
remain. The on to off ratio inferred from the band frequencies is about 12 at 2 um length.
The static decoder drives ``th<i>`` high for every band at or below i, so the groups form a
thermometer:

===== ===================== =========
line  on for bands          gate
===== ===================== =========
th6   0 to 6                NAND3
th5   0 to 5                NAND2
th4   0 to 4                OAI21
th3   0 to 3                inverter
th2   0 to 2                AOI21
th1   0 to 1                NOR2
th0   0                     NOR3
===== ===================== =========

The eight ring nodes of a group sum to no net current at the ring frequency, so the control
lines carry only leakage and the decoder gates are minimum size.

The bank capacitors are single-finger devices. Two fingers of 2.6 um at 2 um length select a
model bin of ``nfet_01v8_lvt`` whose output-conductance parameter (Pclm) turns negative, and
ngspice stops with a fatal parameter error.

First-cut measurements
----------------------

Before the bank was sized, the first ring (V-to-I and four stages, no bank) was simulated with
a stand-in load of two NMOS input pairs on ``outp`` and ``outn`` and an ideal 20 uA into
``ivco``. Its V-to-I resistors were then 13 and 26 kOhm and its wire estimates 20 fF. This was a
design-time transient at each corner, not kept as a bench.

====================================================== ===============================
quantity                                               value
====================================================== ===============================
f at vctrl 0.9 V, ss (1.71 V, 125 C)                   999 MHz
f at vctrl 0.9 V, ff (1.89 V, -40 C)                   1619 MHz
r = f(ff)/f(ss) at vctrl 0.9 V                         1.62
tail vds - vdsat, ss, 1.71 V, vctrl 0.5 V              0.30 V
tail vds - vdsat, ss, 1.71 V, vctrl 0.9 V              0.24 V
tail vds - vdsat, ss, 1.71 V, vctrl 1.21 V             0.19 V
lowest tail voltage while oscillating, ss, vctrl 1.21  0.34 V (vdsat 0.13 V)
====================================================== ===============================

The headroom figures are taken at the operating point with the pair balanced. The pair itself
has 0.53 V of vds above vdsat at the same points. The finished cell at the same points has
0.32, 0.25 and 0.19 V of tail headroom.

The finished cell gives the same spread. Interpolated at 0.9 V from the ring bench's tuning
tables at ss and ff (schematic), r runs from 1.54 in band 0 to 1.62 in band 7.

Band plan
---------

With r = 1.62, the bank and the control range together must span 1.33 x 1.62 x 1.06 = 2.29.
Band 7 at ss must reach 824 MHz at VDD - 0.5 V and band 0 at ff must stay below 582 MHz at
0.5 V, which leaves 3% on each of the specification's band rows.

The first sizing used seven steps of 1.13. It met the three corners, but at ff, 125 C and 1.71 V
bands 0 and 1 did not overlap (overlap_pct -5.4). The gate-switched capacitors gain capacitance as
the ring's common mode falls with rising ``vctrl``, which takes back part of the tuning in the
heavily loaded bands, and at that crossing band 0 spanned only 11.7%. The control gain was raised
by lowering ``xrs`` to 12 kOhm and raising ``xrf`` to 29 kOhm, and the step was cut to 1.11. The
steps no longer follow a simple capacitance ratio, so the group widths were set by simulation
until the seven steps at ff were equal within about 1%. All bank devices are 2 um long.

===== ============ ============================
group width (um)   switched in going to band
===== ============ ============================
6     3.20         6
5     3.41         5
4     3.55         4
3     3.93         3
2     4.18         2
1     4.62         1
0     5.17         0
===== ============ ============================

Results
-------

Bench ``ring`` (``benches/ring.py``) with the extracted ring and the schematics of bias and obuf,
both obuf copies as load. Each corner is one ngspice transient through 57 windows of 13 ns, each
band at seven control voltages from 0.5 V to VDD - 0.5 V, then band 7 at ``vctrl`` = VDD. Every
window counts ring cycles over its last 5 ns, after 8 ns of settling. A band's span runs from its
frequency at 0.5 V to that at VDD - 0.5 V, and kvco is the local slope at VDD/2. One more window
runs band 7 at the 2·VDD/3 tap for the tail headroom. The figures come from the extracted ring in
the sign-off run ``signoff run signoff/julock.toml`` on commit "Drop the jitter, trim span,
degenerated mirror, crossings and trim centre items from pending", which holds the degenerated
1:1 converter, and equal those of ``signoff sim signoff/julock.toml ring --corner tt,ss,ff`` on
the final drawing. The ``.ci/run`` on a clean clone of commit "Give the ring page the degenerated converter's figures on the extracted ring" printed the same figures.

===================== ======== ======== ========
figure                tt       ss       ff
===================== ======== ======== ========
band_low_mhz          439.4    356.0    558.8
band_high_mhz         1218.2   904.5    1626.3
overlap_pct           58.5     51.7     60.3
kvco0_mhz_per_v       154.0    115.8    188.0
kvco3_mhz_per_v       240.4    178.2    301.4
kvco4_mhz_per_v       281.3    206.7    356.9
kvco7_mhz_per_v       446.9    319.4    585.8
top_mhz               1335.0   990.5    1784.4
ring_power_mw         7.43     6.12     9.44
trim_margin           3        3        4
trim_code_800         4        3        5
trim_code_low         3        3        4
trim_code_high        7        8        7
tail_headroom_top_mv  244.1    203.1    309.8
tail_headroom_tap_mv  264.1    216.6    331.6
cpu_s                 197      183      206
===================== ======== ======== ========

The specification's band rows ask for band_low_mhz at most 600, band_high_mhz at least 800 and
overlap_pct at least 10, and the drawn ring's own row band_high_drawn asks for 800 MHz from band 7
of the extracted ring. Band 7 at ss reaches 904.5 MHz, 13.1% above the row, and band 0 at ff
stays 6.9% below 600 MHz. ``ring_power_mw`` is the ring, V-to-I and decoder at band 3 mid-range,
1.2 to 2.2 mW above the previous converter's 5.67, 4.69 and 7.20 mW, since the converter now
carries a tail's current. The tails keep at least 203 mV above saturation at the sign-off
corners and 86 mV at ss, 1.71 V and -40 C (``doc/crossings.rst``), against the 50 mV of the row
tail_headroom. Against the previous converter on the same drawing (band_low 438.0, 355.6 and
556.4 MHz, band_high 1207.5, 902.3 and 1603.8 MHz) the band edges moved by 1.4% or less.

Kvco/f at the band centre runs from 0.27/V (band 0, ss) to 0.39/V (band 7, ff). Kvco is
therefore higher than 180 MHz/V at 800 MHz: band 4 at tt locks 800 MHz at 1.010 V with
276 MHz/V. The extra gain buys the overlap at the crossed corners.

Before the drawing, the same bench on the schematic with 40 fF wire estimates gave band_high_mhz
1217.9, 919.1 and 1603.8 MHz and trim margins of 2, 2 and 3 (the CI run of the previous release).

Sweep windows
~~~~~~~~~~~~~

After a step of ``vctrl`` or band the ring's frequency settles with a time constant of about
1.2 ns at tt and 1.7 ns at ss (a settling run of four 40 ns points at each corner, schematic),
so a window must not be counted from its start. Counted from 3 ns after the step, the first
bench read up to 0.3% off the settled value. Counting starts 8 ns after the step, where the
settling run read within 0.011% at ss. ``frequency``, ``search`` and ``lock`` use the same windows.

One comparison was run at tt (schematic) against single runs of 70 ns at one point, counted over
their last 50 ns (60.9 s of ngspice CPU time for both):

============================= ================= ================ ==========
point                         ring bench (MHz)  single run (MHz) difference
============================= ================= ================ ==========
band 4, 1.167 V, after a step 802.77            802.761          +0.001%
of ``vctrl`` from 1.3 V
band 5, 0.5 V, after a step   718.75            718.733          +0.002%
of band from band 4
============================= ================= ================ ==========

The 3 ns windows had read 803.70 and 719.0 MHz at the same points.

Sweep step
~~~~~~~~~~

The notes give a maximum time step of 1/50 of the fastest cycle for a frequency. A sweep takes
its step from a bound on its fastest point that its caller gives, and a sweep without one takes
2 GHz, above band 7 at ``vctrl`` = VDD at every corner, which gives the ring bench's 10 ps. After
the run the sweep compares every point with the bound. A point that ran faster makes the sweep
run once more at that point's step, so a low bound costs a run but never a figure.

Trapezoidal integration runs the ring slow by about 4.2·(f·h)², with f the ring frequency and h
the step. That is 0.17% at 1/50 of a cycle and 0.07% at 10 ps and 1324 MHz. A slope between two
points moves about three times as much as the points, because each point moves with its own f².
One transient of seven points at tt, extracted ring (a design run of ``sweep`` at five steps on
this commit's design), read:

======================= ========= ========= ========= ========= =========
point                   10 ps     15 ps     20 ps     25 ps     30 ps
======================= ========= ========= ========= ========= =========
band 0, 0.5 V (MHz)     438.296   438.262   438.215   438.148   438.047
band 0, 1.3 V (MHz)     553.814   553.732   553.637   553.489   553.319
band 4, 0.9 V (MHz)     763.769   763.556   763.319   762.983   762.601
band 4, 1.3 V (MHz)     868.491   868.195   867.800   867.283   866.745
band 7, 0.5 V (MHz)     874.444   874.087   873.607   873.017   872.429
band 7, 1.3 V (MHz)     1207.673  1206.668  1205.543  1203.997  1202.483
band 7, 1.8 V (MHz)     1324.783  1323.442  1321.623  1319.609  1317.424
ngspice CPU time (s)    34.3      23.8      21.2      18.0      19.1
======================= ========= ========= ========= ========= =========

A longer step also costs more Newton iterations a point, so beyond 20 ps it saves little. The
ring bench was then run with its sweep at 1/50 of the top point's cycle, bounded by a first short
point at band 7 and ``vctrl`` = VDD at 10 ps (``signoff sim signoff/julock.toml ring --corner tt``
with that bound in ``benches/ring.py``, extracted ring, on this commit's design), against the
bench as it stands. Each cell gives the 10 ps sweep, then the sweep at 1/50 of the top cycle,
with the change.

=============== =========================== ========================= ===========================
figure          tt                          ss                        ff
=============== =========================== ========================= ===========================
step (ps)       10 / 15.10                  10 / 20.17                10 / 11.37
band_low_mhz    438.04 / 438.00 (-0.009%)   355.63 / 355.58 (-0.013%) 556.43 / 556.41 (-0.004%)
band_high_mhz   1207.49 / 1206.47 (-0.084%) 902.28 / 901.32 (-0.107%) 1603.79 / 1603.18 (-0.038%)
overlap_pct     57.58 / 57.57 (-0.010%)     50.63 / 50.62 (-0.007%)   59.58 / 59.58 (-0.007%)
kvco0_mhz_per_v 149.93 / 149.88 (-0.035%)   112.78 / 112.73 (-0.044%) 182.91 / 182.92 (+0.004%)
kvco1_mhz_per_v 173.47 / 173.41 (-0.032%)   130.37 / 130.30 (-0.054%) 213.27 / 213.24 (-0.013%)
kvco2_mhz_per_v 201.07 / 200.93 (-0.072%)   150.32 / 150.20 (-0.082%) 249.38 / 249.33 (-0.023%)
kvco3_mhz_per_v 233.81 / 233.67 (-0.060%)   174.25 / 174.03 (-0.122%) 292.63 / 292.56 (-0.024%)
kvco4_mhz_per_v 273.36 / 273.12 (-0.087%)   201.97 / 201.75 (-0.110%) 345.98 / 345.90 (-0.023%)
kvco5_mhz_per_v 319.43 / 319.11 (-0.102%)   234.46 / 234.14 (-0.136%) 408.55 / 408.34 (-0.052%)
kvco6_mhz_per_v 373.96 / 373.39 (-0.155%)   271.52 / 271.02 (-0.185%) 483.37 / 483.13 (-0.050%)
kvco7_mhz_per_v 436.60 / 435.76 (-0.191%)   315.31 / 314.55 (-0.240%) 568.11 / 567.62 (-0.088%)
top_mhz         1324.58 / 1323.23 (-0.102%) 991.32 / 990.02 (-0.131%) 1758.62 / 1757.89 (-0.042%)
trim_code_800   5 / 5                       3 / 3                     6 / 6
trim_code_low   2 / 2                       2 / 2                     4 / 4
trim_code_high  10 / 10                     10 / 10                   11 / 11
trim_margin     2 / 2                       2 / 2                     4 / 4
cpu_s           222 / 200 (-10%)            234 / 122 (-48%)          242 / 226 (-7%)
=============== =========================== ========================= ===========================

At 1/50 of the top cycle band_high_mhz, top_mhz and the slopes of the upper bands move by 0.1 to
0.24% at tt and ss, against the 0.1% that the ring bench's figures may move, for 7 to 48% less
CPU (``cpu_s``, each run beside other runs on a shared machine). Running each band alone at a
step bounded by the band above it saves no more, since the upper bands need about 10 ps to hold
their slopes within 0.1% and every extra transient adds a lead-in and the netlist's set-up. The
ring bench therefore keeps one transient at 10 ps, 1/57 to 1/101 of the top point's cycle.

Band search and lock point
~~~~~~~~~~~~~~~~~~~~~~~~~~

The spur and buf benches need the band that the logic picks for 800 MHz and the control voltage
there, and the spur bench needs Kvco there. ``lock`` finds them with the ring points that the
logic's search and a secant need. ``search`` counts the bands as the logic does
(Control logic, Sequence), one point a trial at VDD/2. It tries band 4, keeps a band slower than
the target, and sets or clears the lower bits in turn. Band 0 is counted as a fourth trial when the
search ends on it. Of the result and the next band up, which the search has counted, the one
nearer the target is picked, and a tie keeps the lower band. A secant from the picked band's
frequency at VDD/2 and one point at a guessed Kvco/f of 0.33 /V gives the lock voltage within
about a millivolt. Two points 50 mV either side of it give Kvco and a last secant step. A lock
voltage more than 1.5 mV from their centre moves them once, since Kvco bends by up to 0.1% a
millivolt low in a band.

The search trials take 1/50 of the cycle of a bound from the trials before them. The first
trial is bounded at twice the target, a band below a counted band at that band's frequency (a
band with more capacitance switched in is slower at every control voltage), and a band above a
counted band at 1.25 times its frequency for each band between. The secant point and the pair
keep 10 ps. With both at 1/50 of their cycle the ring read 0.1% slow, which put the pair 2 to
7 mV above the lock voltage at tt and in the mismatch samples. That moved kvco_mhz_per_v by up
to 0.44% and spur50_dbc by 0.15 dB, and it moved two samples' trim codes, whose exact codes lay
within 0.04 of a half.

Six ring points, or seven when the search ends on band 0 and eight when the pair moves, replace
the fourteen of the previous search (all eight bands at VDD/2, both ends of the band, two secant
steps and the Kvco pair). The loop and noise benches use ``lock`` too. The spur and buf benches print
the search's CPU as ``lock_cpu_s``. Their figures before and after (``signoff sim signoff/julock.toml spur --corner
tt --samples 0`` and the same for buf and at ss and ff, extracted ring, on this commit's design)
follow. Each cell gives the previous search, then ``lock``, with the change.

================ =============================== =============================== ===============================
figure           tt                              ss                              ff
================ =============================== =============================== ===============================
band             4 / 4                           7 / 7                           2 / 2
lock vctrl (V)   1.0345 / 1.0349                 0.8748 / 0.8750                 0.9812 / 0.9811
kvco_mhz_per_v   266.819 / 266.710 (-0.041%)     314.108 / 314.162 (+0.017%)     249.164 / 249.154 (-0.004%)
spur25_dbc       -79.402 / -79.405 (-0.004 dB)   -77.909 / -77.907 (+0.001 dB)   -86.080 / -86.081 (-0.001 dB)
spur50_dbc       -104.596 / -104.615 (-0.019 dB) -104.169 / -104.174 (-0.005 dB) -102.498 / -102.500 (-0.002 dB)
static_offset_ps 15.596 / 15.594 (-0.016%)       26.258 / 26.258 (+0.001%)       8.898 / 8.894 (-0.042%)
buf freq_mhz     799.849 / 799.969 (+0.015%)     799.875 / 799.948 (+0.009%)     799.951 / 799.915 (-0.005%)
buf duty_pct     50.002 / 50.008 (+0.011%)       50.814 / 50.814 (+0.001%)       49.666 / 49.666 (+0.001%)
spur cpu_s       322.1 / 210.3                   255.9 / 206.4                   309.1 / 253.1
buf cpu_s        99.0 / 52.7                     78.4 / 45.7                     80.6 / 50.5
spur lock_cpu_s  37.4                            35.8                            44.6
buf lock_cpu_s   40.7                            34.6                            39.7
================ =============================== =============================== ===============================

The lock voltage now comes from a line between two points 100 mV apart instead of the nearest
of the measured points, and Kvco is centred on the secant's result, within 1.5 mV of the lock
voltage. No figure moves by more than 0.05% or 0.019 dB. The CPU figures are discussed
below.

Drift runs of the spur bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After its lock point the spur bench finds the feedback offset at which the filter's charge stops drifting, and reads the ripple there. The first two offsets (100 and 300 ps) only set the slope of drift against offset, so they run one measured period at twice the 8.7 ps step. Both steps of the search then take that first pair's slope, and each runs two settling and three measured periods at 8.7 ps, on which the spur is read. The coarse pair reads its drift a little high, but its slope lies within 1.5% of the local slope between the last two runs, so the last run lands nearer zero drift than the two secant steps of the full-length pair did. The figures before and after (``signoff sim signoff/julock.toml spur --corner tt --samples 0``, and at ss and ff, extracted ring, this commit's design) follow. Each cell gives the full-length pair with two secant steps, then the coarse pair with two steps on its slope.

================= =========================== =========================== ===========================
figure            tt                          ss                          ff
================= =========================== =========================== ===========================
residual (mV/µs)  -0.00149 / 0.00087          -0.00272 / 0.00051          0.00354 / 0.00121
spur25_dbc        -79.405 / -79.415           -77.907 / -77.909           -86.081 / -86.097
spur50_dbc        -104.615 / -104.56          -104.174 / -104.28          -102.500 / -102.74
static_offset_ps  15.594 / 15.875             26.258 / 26.837             8.894 / 8.718
spur cpu_s        210.3 / 121.3               206.4 / 117.4               253.1 / 131.3
================= =========================== =========================== ===========================

The 50 MHz ripple of about 2 µV follows the residual drift, so the smaller residual moves spur50_dbc by up to 0.24 dB. static_offset_ps, which no row reads, moves by up to 2.2% with the last run's offset (0.3 to 0.6 ps). The 25 MHz figure moves by 0.016 dB at most. A fixed 8.7 ps step stays in every run on which the spur is read, since the same last run at 17.4 ps read spur50_dbc 2.9 dB high at tt.

Mismatch samples and CPU
~~~~~~~~~~~~~~~~~~~~~~~~

The mismatch samples (``signoff sim signoff/julock.toml spur --corner tt --samples 10 -j 2`` and
the same for buf with ``--samples 20``, extracted ring, on this commit's design) each found the
same band as before and a lock point. The worst spur over the ten spur samples is -71.27 dBc at
25 MHz (sample 7, -71.26 before) and -95.90 dBc at 50 MHz (sample 10, -95.87 before). Duty over
the twenty buf samples runs from 47.21 to 51.68% (47.21 to 51.67% before), each sample within
0.014% of its value before. Every buf sample runs within 0.1% of 800 MHz (799.24 to 800.47 MHz),
against 798.63 to 801.16 MHz from the two secant steps of the previous search.

In spur sample 4 Kvco read 0.42% lower, because the upper point of its pair read 0.13 MHz
(0.016%) lower for a pair 0.16 mV higher. Its trim code lay 0.04 from a half and moved from 1 to
2, which moved its spur25_dbc from -96.82 to -96.41 dBc. A Kvco from two 5 ns windows 100 mV apart
therefore carries a spread of about 0.3% of its own, whichever search gave the lock point. The
spur samples took 2177 CPU s in all against 3645 s before, and the buf samples 870 s against
1940 s, the runs before on a more heavily loaded machine.

The CPU figures are ``cpu_s`` and ``lock_cpu_s`` in CPU seconds. The runs shared the machine
with other runs, whose load moved a run's CPU by up to about 60%. The ten spur samples, each
with six ring points in its search, read 27 to 48 s of ``lock_cpu_s``. The spur and buf runs
before at tt are the nominal runs of a run of all their samples, on a more heavily loaded
machine. The previous and the new search
were therefore also run side by side, one beside the other for each corner, outside a bench
(the previous search's eight bands at VDD/2, two secant steps from the band's ends and a Kvco pair,
against ``lock``, at 800 MHz, extracted ring, on the commit that brought ``lock``):

=================================== ============= ============= =============
run                                 tt            ss            ff
=================================== ============= ============= =============
ring bench, 10 ps                   222           234           242
search side by side, before / after 79.1 / 34.5   70.1 / 40.5   69.4 / 39.1
ring points of the search           14 / 6        14 / 6        14 / 6
=================================== ============= ============= =============

Side by side, the new search costs 44 to 58% of the previous one, 30 to 45 CPU seconds less for
each run of the spur and buf benches, and about 23 CPU minutes less over the spur and buf runs
of a whole sign-off (36 runs). The spur bench's own four transients of the detector, pump and
filter take the rest of its time, about 150 to 210 s.

Trim margin
~~~~~~~~~~~

The trim code that the logic computes must stay inside 0 to 15 at every lock point, so that the
pump can hold Icp·Kvco/f at the design value. The ring bench finds, for each ratio M = 12 to 16
(600 to 800 MHz) and every band that holds that frequency between 0.5 V and VDD - 0.5 V, the lock
voltage and the local gain there. Both come from a parabola through the three table points
around the crossing. The normalised gain is g = (Kvco/f)·VDD/3 and the code is round(2.671875/g) - 6
(``julock/trim.py``), for a pump current of I_u·(6 + code) with I_u = 0.48 uA, ten reference units
on the bias cell's 4.8 uA. ``trim_margin`` is the least of min(code, 15 - code) over all lock points,
and ``trim_code_800`` is the code in the band nearest 800 MHz at VDD/2. The row trim_margin asks
for at least 1.

The lowest gains are found at the ends of a band's control range, where the tuning curve bends
over. On the degenerated converter of the previous design (the sign-off run of Results above):
band 3 at ss holds 600 MHz at 1.206 V with 162.6 MHz/V (g = 0.155), and band 1 at ff holds
800 MHz at 1.350 V with 209.3 MHz/V (g = 0.165). The highest are low in a band's range: band 5
at tt holds 800 MHz at 0.738 V with 327.4 MHz/V (g = 0.246). Over the three corners of the
extracted ring g ran from 0.155 to 0.246 (codes 3 to 8 with the 0.60 uA unit of that time), and
over the four crossed corners as well from 0.117 to 0.320, 2.73:1 (codes 1 to 12,
``doc/crossings.rst``).

The unit current was first 0.265 uA under I_u·(16 + code), with codes of 6 to 15 at tt and 8 to
16 at ff on the schematic, and then 0.30 uA, which held the three corners (codes 2 to 11) but only
1.94:1 in all, so the crossed corners took codes -3 to 22. The DAC then became I_u·(6 + code),
3.5:1, with a 0.60 uA unit from eight reference units, which put the degenerated converter's spread
near the middle of the code range on a log scale, with the nominal point (tt, 800 MHz) at code 4
and margins of 1 at ss, 1.71 V and -40 C and 3 at ff, 1.71 V and 125 C.

The multiplier converter has a higher Kvco/f. In the whole sign-off run of that converter on the
extracted ring (``signoff run signoff/julock.toml`` and ``make crossings``), the 0.60 uA unit gave
trim_margin 0 at tt and ss and at slow_cold, slow_rc_low and fast_rc_high, with exact codes of
-0.42 to 9.14 over the three corners and the four crossings, so the spread had moved to the bottom
of the code range. The unit is now 0.48 uA, from ten reference units. The same lock points then lie
at exact codes 0.98 to 12.92, computed from those runs' tuning tables and not from a new run, a
spread of 2.71:1 whose centre on a log scale lies within half a unit of the range's. The crossings'
ring bench run again with the 0.48 uA unit (``signoff sim crossings/julock_crossings.toml ring
--corner slow_cold`` and ``--corner slow_rc_low``, extracted ring) gave trim_margin 1 at both, with
codes 1 to 8 at slow_cold. Since the margin is set by rounding at both ends of the spread, no unit
current gives a margin of 2 at both ends.

The ring outputs as the obuf input pair sees them, over every band and control voltage of each
run of the schematic with 40 fF wire estimates, before the drawing:

============================ ================ ========================= ===============
run                          common mode (V)  swing, single-ended (Vpp) lowest level (V)
============================ ================ ========================= ===============
tt                           1.03 to 1.16     0.31 to 0.45              0.83
ss                           0.99 to 1.11     0.35 to 0.49              0.76
ff                           1.10 to 1.24     0.30 to 0.44              0.91
ss, -40 C, 1.71 V            0.87 to 0.97     0.20 to 0.33              0.72
ff, 125 C, 1.71 V            1.06 to 1.20     0.43 to 0.56              0.81
============================ ================ ========================= ===============

.. figure:: tuning_tt.png

   Tuning curves at tt, extracted ring, written by ``doc/plot_tuning.py`` from
   the ring bench's ``tuning.csv``. The shaded band is 600 to 800 MHz.

Layout
------

The ring with its bank, decoder and V-to-I is drawn by ``layout/vco.py``, a gdstk script that
``make gds`` runs to write ``build/gds/vco.gds``. It has one function for each device kind (the
four MOS kinds, the 0.35 um and 5.73 um res_high_po, the MIM capacitor and the taps), places every
device by hand and draws every wire as a straight segment. The cell measures 388.0 by 212.8 um
(82,581 um\ :sup:`2`).

.. figure:: layout_vco.png

   The drawn ring, rendered by ``doc/plot_layout.py`` with the kit's layer colours from the GDS
   that ``make gds`` builds.

The four stages stand in a square at the centre: stages 1 and 2 on the upper row, 4 and 3 below,
each mirrored so that every output faces the next stage's input. A stage keeps its pair (four
fingers of 14 um) under the node line, its loads (two fingers of 14 um) above it, and its tail
(ten fingers of 25 um, turned on its side) beneath the pair. Each side of a stage holds a column
of the seven bank devices of that node, placed along the node line and sharing drain buses in
pairs. Each ring wire leaves its node on met4, jogs on met3 between the band lines or in the
channel between the rows, and returns on met4 to the next stage's gate. The wires are 56.8 um
long along a row, 54.6 um from stage 2 to stage 3 and 59.0 um from stage 4 back to stage 1, where
the ring crosses. The band lines run across each row on met3 and join at the decoder on the
right. The V-to-I with its resistors and the two 30 by 30 um MIM capacitors of the floor filter
sits on the left, and the tail mirror's reference ``xmbn`` stands between it and stage 1.

Each tail's source strips carry a row of vias to two met2 plates, one on each side of the three
wires that take the tail's drain up to the pair. Each plate comes down below the tail onto the
upper head of one of the tail's two ``res_high_po_5p73`` resistors of 0.6 um, which stand side by
side under the tail, clear of the ring wires that cross the channel. The lower head of each
resistor runs on met1, as wide as the head, to the vss rail in the middle of the channel, with
the vbn rail beside it. The vss rail is 2.2 um of met2 with met3 over it from the reference to
the decoder, except where a ring wire crosses it. The reference is drawn as a fifth tail, with the
same plates, resistors and rails, its drain strips joined below it and taken to the vbn rail,
where its gate joins them. Since the tails' sources are no longer vss, the pairs' substrate taps
reach the bank's side taps on met2, and the reference, which has no pair above it, has a second
substrate tap on its right.

The wiring in series with each tail's pair of resistors, from the source strips to the vss rail,
comes to about 0.35 ohm, 0.7% of the pair's 53 ohm (counted on the drawing with 1 um resistors,
before they were shortened to 0.6 um). The estimate takes the sheet and contact resistances of the
kit's Magic rules (li 12.8 ohm per square, met1 and met2 0.125, met3 0.047,
mcon 9.3 ohm, via1 4.5 ohm, via2 3.4 ohm) and the drawn counts:

=========================================================== ===============
part of the path, for both resistors of a tail              resistance (ohm)
=========================================================== ===============
336 vias from the source strips to the plates               0.01
met2 plates, down to the resistors' heads                   0.04
150 vias from the plates to the upper heads                 0.03
336 mcons and the li of the four heads                      0.20
met1 from the lower heads to the rail                       0.04
180 vias from the met1 to the rail                          0.03
in all                                                      0.35
=========================================================== ===============

The resistance of a head's contacts to the poly is part of the kit's model (68 ohm a resistor) and
is not counted here. Along the vss rail, the strapped rail measures about 1.7 ohm from the
reference's resistors to those of the farthest tail, against 37 ohm for a 0.3 um met2 rail. With
gm R of about 0.65 for a drop of about 45 mV, a difference of 1 mV between the reference's ground
and a tail's moves that tail's current by about 0.9%. The extraction holds capacitance only, so no bench sees these
resistances.

The V-to-I's input device ``xmvi`` carries a tail's current into its 1.33 kOhm, so the wire from
its source to the ``vs`` track is 0.8 um of met2 with vias in pairs. With the track to the
resistors and their own vias, about 12 ohm lie in series with the 1.33 kOhm, 0.9% of the control
gain, against about 27 ohm with the 0.2 um wire and single vias that the other block pins keep.

The converter, the multiplier and the clamp are drawn by ``converter()`` in two blocks. The
threshold-cancelled V-to-I with its two tap ladders stands at the top of the cell, its right edge
beside the reference. The multiplier's legs with their steering pairs and the clamp stand under
the ring, their right edge on the decoder's. Each block keeps its devices in two rows on either
side of its own met3 tracks, and every device has the schematic's w, l and nf. The first block
holds the legs' ladder ``xrd0`` to ``xrd9`` beside the V-to-I in its lower row and the converter's
own ladder ``xrk0`` to ``xrk9`` in its upper row, each as 4 um steps joined head to head. Only
``k50`` and ``k80`` of the converter's ladder leave it, to the gates of ``xmvm`` and ``xmvh``. The
second block holds the PMOS steering pairs and ``xmcu``, then the NMOS leg devices and the clamp
(``xmcs``, ``xmcb``, ``xmcr``, ``xmcq``, ``xmcq2``, ``xmsh`` and their resistors) in its lower row,
and the PMOS legs with ``xmpu`` and ``xmpu2``, then the four NMOS steering pairs from the 0.5 VDD to
the 0.8 VDD tap in its upper row. The vdd, vss and vbn tracks of every block run right to met4
columns that land on the ring's rails through via grids.

The converter's and the multiplier's fingers are 20 to 28 um wide, nf being w/28 um rounded up, so
that these devices draw 369 fingers where 15 um fingers took 647. A finger that long is out of
reach of a tap row at its ends alone, so every device whose fingers exceed 12 um stands in a
closed ring of substrate or well taps. The ring lies 0.4 to 1.2 um from the diffusion, inside the
gaps that the gate pad, the source and drain buses and the body pin leave, and keeps every point
of the fingers within the 15 um of a tap contact that the latch-up rules LU.2 and LU.3 allow.
Neighbouring rings stand 0.64 um apart for the implant spacing, and a ring beside a precision
resistor keeps more than the 0.525 um that the kit asks between the resistor and n+ taps. vbn's rail is widened from its column to the
reference, and a met2 plate takes the reference's drain join down to it. The nets that several
blocks share (the legs' ladder taps, ``ivco``, ``vi``, ``vf``, ``vu``, ``vtrk``) run on met4
spines at the left. Tracks on nets that carry a tail reference's current or a leg's share of it
are 0.5 to 1.5 um wide, and each source or drain on them has a riser from every column of its bus,
so that no via carries more than about 0.3 mA (the kit's limit for via1 at 90 C is 0.29 mA).
``vtrk`` and ``ivco`` are labelled on met3 at the left end of their first tracks.

``signoff run signoff/julock_ring.toml`` on the drawing before the 0.6 um degeneration and the
clamp's ``t40`` tap checked the cell: no DRC violation in the kit's KLayout deck or in Magic's full rules, an LVS match by netgen (199 devices and 10
ports after parallel fingers merge), and a capacitance-only extraction. The extracted netlist
holds 603 devices, 557 transistors (one for each drawn finger) and 46 resistors, with 1092 wiring
capacitors that sum to 8096 fF. The ring configuration's own row, band_high_drawn, is read by the ring bench
in its ``top`` mode (``python3 benches/ring.py top``), which sweeps band 7 alone over the
compliance range and then at ``vctrl`` = VDD. In that run it read the following (extracted
layout):

======== ======================= ===========================
corner   band_high_drawn (MHz)   ngspice CPU time (s)
======== ======================= ===========================
tt       1200.12                 72.9
ss       858.422                 78.0
ff       1638.18                 85.7
======== ======================= ===========================

The row asks for at least 800 MHz, so ss lies 7.3% above it. The same drawing with fingers of
about 15 um read 1216.55, 870.394 and 1659.63 MHz, and the previous converter and its drawing
1259.2, 909.1 and 1711.5 MHz, in the same configuration. The drawing with the 0.6 um degeneration
and the ``t40`` tap ended ``SIGNOFF PASS`` in the same configuration; its band_high_drawn and its
extraction's counts are not recorded here.

The nets ``tail1`` to ``tail4`` (each tail's drain), ``tail1s`` to ``tail4s`` (its sources),
``vbn`` and ``vbns`` (the reference's source) are labelled in the top cell, so that a bench can
probe them on the extracted netlist as ``v(xvco.tail1)`` and the like.

The capacitance of each net, summed over every capacitor of the extraction that touches it
(coupling included), in ``signoff run signoff/julock_ring.toml`` on the drawing with fingers of
about 15 um in the converter and on an earlier drawing without the tails' source plates, is:

================================ ================== ================
net                              this drawing (fF)  previous (fF)
================================ ================== ================
n1, p1                           28.2, 28.4         28.1, 28.3
n2, p2                           27.8, 28.3         27.3, 27.9
n3, p3                           28.4, 28.2         28.3, 28.1
outn, outp                       28.8, 28.4         28.3, 28.1
tail1 to tail4                   61.1 to 61.5       49.5 to 49.9
tail1s to tail4s                 61.2 to 61.7
vbn                              599.4              156.0
vbns                             58.6
================================ ================== ================

About 11 fF of a ring node's total is its wire to the next stage and that stage's gate
connection. The rest is the fringe of the pair, load and bank devices and the crossings of the
band lines. The ring nodes gained 0.1 to 0.5 fF, most on the four wires that cross the wider vss
rail in the channel. The tails carry more than before because the source plates lie over their
drain straps, and vbn more because its rail now runs on to the reference and it holds the drains
of the multiplier's output devices.

The extracted ring runs at 0.86 to 0.87 of the bare schematic (no wire estimates) at the top of
band 7 and at 0.92 to 0.94 at the bottom of band 0, where the bank's own capacitance dominates
(``signoff sim signoff/julock.toml ring`` with and without ``--schematic``, on the drawing with
fingers of about 15 um in the converter):

=========== ======================= ======================= ======= =======
corner      band_high_mhz           band_low_mhz            ratio   ratio
            schematic / extracted   schematic / extracted   top     bottom
=========== ======================= ======================= ======= =======
tt          1409.6 / 1218.2         472.7 / 439.4           0.864   0.930
ss          1055.4 / 904.6          386.2 / 356.0           0.857   0.922
ff          1865.4 / 1626.3         596.7 / 558.8           0.872   0.936
=========== ======================= ======================= ======= =======

The schematic's runs took 97, 97 and 206 s of ngspice CPU time at tt, ss and ff, against 169, 167
and 175 s for the extracted ring. The first drawing, with the schematic's original finger counts,
extracted to 529 transistors and simulated 4.4 times slower than the schematic
(``doc/failures.rst``).

Every bench of ``signoff/julock.toml`` that holds the ring simulates this extraction. The loop
bench's transistor run first missed static_phase and model_agreement on it, because device bypass
sent a false current into the converter's gates; without bypass it meets both
(``doc/failures.rst`` and ``doc/loop.rst``).

``tests/faults/bank_contact.patch`` leaves out the contacts over the source of one bank device on
``n1``. Applied to a copy and rebuilt with ``make -B gds``, the layout has 84 nets against the
schematic's 83, and lvs fails.

Crossed corners
---------------

The ring bench also runs at the crossings that the specification's ranges allow, in
``crossings/julock_crossings.toml`` (see the Crossed corners document), on the extracted ring.
Every crossing meets the band rows, but the ring's Kvco/f moves with temperature far more than
between the sign-off corners, which pair slow devices with 125 C and fast devices with -40 C.
On the degenerated converter of the previous design, g ran over every lock point from 600 to
800 MHz from 0.225 to 0.320 with slow devices at -40 C and 1.71 V and from 0.117 to 0.185 with fast
devices at 125 C and 1.71 V. The DAC I_u·(6 + code) with the 0.60 uA unit of that time held both,
with trim margins of 1 and 3, where the former I_u·(16 + code) read -3 and -7. On the multiplier
converter the 0.60 uA unit gave trim_margin 0 at slow_cold, slow_rc_low and fast_rc_high, and the
0.48 uA unit gives 1 at slow_cold and slow_rc_low (see Trim margin).

Multiplier candidates
---------------------

``sizing/multiplier.py`` swaps the multiplier section of ``cells/vco.sp`` for each of four
candidates and measures the tail reference current from the DC grid of ``julock/multiplier.py`` on
the schematic. ``plain`` is a fixed 1:3 output, ``mirror`` a degenerated mirror whose output
degeneration is shunted by a triode device, ``steering`` the multiplier in ``cells/vco.sp``, and
``units`` matched unit legs. Only ``steering`` carries the current clamp.

In ``units`` the converter's diode is two copies of one unit (100/1 um, 5 fingers, 6 um of
``res_high_po_5p73``), two more copies feed the tail reference directly, and fifteen copies are
steered by PMOS pairs, to the tail reference when ``vtrk`` is above the leg's tap and to vss below
it. The taps come from a ladder of their own and sit where 6·exp(5.3·(x - 1/3)) crosses each leg's
midpoint, x being the tap's share of VDD, so ln M is linear in ``vtrk`` by the taps' spacing. No
second mirror carries any leg. The pairs' transitions overlap several taps, so the spread of the
pairs' transition with the leg current changes the tail current in the same proportion at every
``vtrk`` inside the taps, and epsilon, taken against the tail current at the preset, stays near 1.
The upper taps can be served by PMOS pairs only if ``vtrk`` works lower, from 0.1833 to 0.4833 VDD
(0.31 to 0.83 V at ss), with the preset at VDD/3 instead of VDD/2.

The table gives M at both ends of each candidate's ``vtrk`` range, epsilon there (the worst step
over the compliance range, against the tail current at the preset), k = d ln M/d vtrk at both
ends in 1/V, the tail reference's flicker noise in ppm rms from 10 kHz to 1 MHz at the preset and
the worst of the preset and both range ends, the least vsd - vdsat of the conducting legs over
those three points, and the count of devices and transistor fingers, the converter's diode
included. Every figure comes from the schematic, made by ``python3 sizing/multiplier.py --corner
tt``, ``--corner ss`` and ``--corner ff`` (tt 27 C 1.8 V, ss 125 C 1.71 V, ff -40 C 1.89 V).

========= ====== ===== ====== ======= ======== ===== ====== ============= =========== ========
candidate corner m_low m_high eps_low eps_high k_low k_high flicker (ppm) margin (mV) devices
========= ====== ===== ====== ======= ======== ===== ====== ============= =========== ========
plain     tt     1.000 1.000  1.0000  1.0000   0     0      57.6 / 57.6   478         4 / 53
mirror    tt     1.582 0.585  1.1923  1.1479   -0.73 -0.13  50.4 / 66.2   517         5 / 55
steering  tt     0.472 2.057  1.0230  0.9581   1.67  0.34   67.2 / 167.8  174         46 / 468
units     tt     0.467 2.097  1.0111  0.9827   2.61  2.46   67.6 / 81.7   182         84 / 395
plain     ss     1.000 1.000  1.0000  1.0000   0     0      74.7 / 74.7   376         4 / 53
mirror    ss     1.451 0.602  1.1469  1.0755   -0.67 -0.36  68.7 / 87.1   413         5 / 55
steering  ss     0.467 2.185  1.0309  0.9211   1.72  1.18   86.1 / 103.1  194         46 / 468
units     ss     0.470 2.073  1.0140  0.9805   2.65  2.48   87.4 / 105.7  216         84 / 395
plain     ff     1.000 1.000  1.0000  1.0000   0     0      45.2 / 45.2   523         4 / 53
mirror    ff     1.666 0.550  1.2276  1.1978   -0.72 -0.07  38.2 / 51.3   563         5 / 55
steering  ff     0.471 1.730  1.0160  0.9685   1.61  0.09   53.4 / 205.6  188         46 / 468
units     ff     0.463 2.110  1.0074  0.9889   2.61  2.43   52.9 / 64.0   182         84 / 395
========= ====== ===== ====== ======= ======== ===== ====== ============= =========== ========

Over every ``vtrk`` of its range, ``units`` keeps epsilon within 0.980 to 1.014 and k within
2.43 to 3.05 /V at the three corners, where ``steering`` reaches 0.914 at ss and its k falls to
0.09 /V at ff under the clamp. ``units`` has not been run in the ring or trk benches, and three
things stand open. It has no clamp. Its k of about 2.6 /V is 1.6 times that of ``steering``, so the
tracking integrator's gm_t/Ct would have to fall by that much to hold its unity gain, and the trk
cell's preset follower would have to take its ladder's VDD/3 tap in place of ``vmid``. The pair
device at the lowest tap, its gate at 0.29 V (0.1682 VDD at ss), runs in triode while it carries its leg into
``vbn`` (vsd - vdsat of -70 mV at ss and the top of the range). The leg itself keeps 182 mV.

Helpers
-------

``julock/ring.py`` serves the benches that need a running ring. ``ring_body(band, vctrl)`` gives
the bias cell with ``en`` high, the ring and two obuf copies, one into 100 fF on ``clk_out`` and
one into an 8 fF estimate of the divider's clock input on ``div_clk``. ``sweep`` runs any list of
(band, vctrl) points in one transient, at 1/50 of the cycle of a bound on its fastest point.
``frequency``, ``search``, ``lock`` and ``lock_in_band`` are built on it. ``lock`` takes the
search, one secant point and a pair (see Band search and lock point), and the model bench starts
``lock_in_band`` from its own tap at VDD/2.
Under ``signoff/julock_ring.toml``, whose library holds the ring alone, the sweep takes bias and
obuf from their schematics in ``cells/``, since the netlist signoff gives the bench lacks them.
