Tracking integrator
===================

The tracking integrator (cell ``trk``, file ``cells/trk.sp``) holds ``vctrl`` at mid-range after
lock. A transconductor compares ``vctrl`` with the VDD/2 tap of the cell's own resistor ladder and
integrates the difference onto the capacitor Ct on ``vtrk``, and the converter's multiplier M(vtrk)
scales the ring's current until ``vctrl`` sits at VDD/2. The transconductor's output current is
clamped, so that a lock point left away from mid-range by the band search is re-centred at a
limited slew. The cell has no bias input: its nanoampere currents come from its own ladder and a
reference inside the cell. It stays a schematic.

Ports and modes
---------------

========= ========= =====================================================================
port      direction function
========= ========= =====================================================================
vctrl     in        control voltage, a MOS gate of 24 um2 (about 0.1 pF)
trk_en    in        tracking enable from the logic, CMOS level
trk_pre   in        preset, CMOS level, overrides trk_en
vtrk      out       integrator output to the converter's multiplier, 20.0 pF at tt
vdd vss   supply
========= ========= =====================================================================

======= ======== ===================================================================
trk_pre trk_en   mode
======= ======== ===================================================================
1       x        preset: a follower drives vtrk to the VDD/2 tap, the transconductor's
                 output switch is open
0       1        track: the transconductor integrates vctrl - VDD/2 onto Ct
0       0        hold: both outputs are disconnected and Ct holds vtrk
======= ======== ===================================================================

The transconductor stays biased in every mode, so tracking resumes without a wake-up transient.
A positive ``vctrl - VDD/2`` drives current into ``vtrk``, which raises M and the ring's current
until the loop pulls ``vctrl`` back down.

Design
------

Ladder
~~~~~~

Six equal res_high_po units of 133 kOhm (0.69 x 280.8 um) run from ``vdd`` to ``vss`` and are
always on. The middle tap ``vmid`` is the transconductor's reference and the preset. The ladder
draws 2.26, 1.80 and 2.82 uA at tt,
ss and ff. A DC run of ``trk`` beside ``vpre`` (schematic) puts ``vmid`` 0.37, 1.80 and 1.39 mV from
``vpre``'s VDD/2 tap at tt, ss and ff. Each half of the ladder holds 850 um2 of resistor, so the
tap's mismatch is about 0.3 mV (one sigma, from the kit's res_high_po matching).

Transconductor
~~~~~~~~~~~~~~

An NMOS pair (``xmp1`` on ``vctrl``, ``xmp2`` on ``vmid``, 8/3 um) runs in deep weak inversion at
about 5 nA a side. Its drain currents go through PMOS diodes (4/8 um) and are mirrored 1:1, the
``vctrl`` side sourcing into the output node ``o`` (``xmpo``) and the ``vmid`` side sinking from it
through a second mirror (``xmpc``, ``xmnc``, ``xmno``, NMOS 2/16 um). The output current is
``I_t·tanh((vctrl - vmid)/(2·n·UT))``, so gm_t is ``I_t/(2·n·UT)`` and the current is clamped at
``±I_t``. Their ratio, the linear range, is 73 mV of ``vctrl`` at tt (96 mV at ss and 57 mV at
ff), and the clamp sets the slew of ``vtrk`` at ``I_t/Ct``. The mirrors are 32 um2 each, since
each mirror's threshold mismatch appears one to one at the input in weak inversion. Their lengths
set the output resistance, which
moves the settled centre by 2.6 mV and gm_t by 3% over ``vtrk``'s range.

The output switch (``xmsn``, ``xmsp``, 0.42/2 um) joins ``o`` to ``vtrk`` in track only. While it
is open ``o`` runs to a rail, so the switch is narrow and long to keep its leakage into ``vtrk``
small at 125 C. On closing, ``o``'s few femtofarads share their charge with Ct.

Tail current
~~~~~~~~~~~~

gm_t/Ct must hold at the three corners, and the kit moves resistors and MIM capacitors together
with temperature there: ss is hot with R and C high, ff cold with both low. A constant-gm tail
(gm_t in proportion to 1/R) left gm_t/Ct at 0.74 and 1.39 times its tt value at ss and ff in the
first design run, outside the window of ±25%. No resistor of the kit falls with temperature as
ngspice simulates it, so the compensation comes from the thermal voltage. (The kit's xhigh_po
model carries a coefficient of about -0.25%/K on a body resistance that depends on its own
voltage, and ngspice does not apply it: 1.0789 MOhm at -40, 27 and 125 C at tt. The cell keeps
to res_high_po for that reason, whose coefficient the simulation includes.) The tail current
is

    I_t ∝ (I_P/2)^2 / I_C,  I_P = UT·ln 8 / R_b,  I_C = (VDD - V_SG) / (8·R_c)

so gm_t goes as UT/(R·VDD) to first order, rising hot at ss, where R and C rise, and falling cold
at ff, where they fall.

I_P comes from an NMOS beta multiplier in weak inversion (``xmb1`` and eight units ``xmb2``,
20/4 um each, on 1.08 MOhm of 0.35 um res_high_po ``xrb``). With the wide side's body effect the
loop settles at ``I_P·R_b = UT·ln 8`` whatever n is, 67 nA at tt. A weak pull-up (six PMOS of
0.42/20 um in series, gates on ``vss``) raises ``st`` while the loop has no current, and ``st``
turns on the start
device ``xmbs``, which pulls the PMOS mirror's gate down. Once the loop runs, ``xmss`` sinks four
times I_P from ``st``, about three times what the pull-up gives, and holds ``st`` near 10 mV. A
power-up run of the cell (supply ramped in 10 us, schematic) started the reference within 20 us at
tt, at ss and ff at both temperature extremes, and at 1.71 V and -40 C. The bench repeats the
check at its corner, where the transconductor slews fully from about 40 us on at the slow corner
and -40 C.

I_C is an eighth of the current that 2.8 MOhm of res_high_po (``xrc``) draws through a PMOS diode,
67 nA at tt. The square is a translinear loop of low-threshold PMOS devices, each in its own
well at its source: two stacked diodes carry I_P/2 (``xma``, ``xmb``, 40/4 um), ``xmc`` (68/4 um)
carries I_C with its gate at the stack's foot and its source fed by ``xmcs``, and ``xmd`` (40/4 um)
from ``vdd`` to that source carries the square. Every loop device runs at the same current density
(3.7 nA a square), so the loop holds for the model's current-dependent slope factor. The cascodes
``xmcc`` and ``xmdc`` hold ``xmc`` and ``xmd`` at the diodes' own drain voltage. Without them
drain-induced barrier lowering at 2 um length gave four times the intended current. The stack
with the cascode's gate diode (``xmbc``) is three source-gate voltages deep, and the low density
leaves its sink ``xmx1`` 0.14 V at ss and -40 C. A 5.6:1 NMOS mirror (28/16 to 5/16 um) takes
the square to the pair's tail, 9.4 nA at tt.

The loop devices and the multiplier's units are 80 to 270 um2 and ``xmx1`` 160 um2, since the tail
goes as the square of I_P and mismatch there moves gm_t twice.

Temperature
~~~~~~~~~~~

At one process corner gm_t rises with the die's temperature. The bench prints gm_t at -40 and
125 C at the corner's process, supply and passives: it moves 1.42, 1.48 and 1.56 times from cold
to hot at tt, ss and ff. The compensation of the corners relies on the kit's pairing of heat with
high R and C, so the crossed corners that pair them the other way fall outside the window (below).
A law flat in temperature would leave 1/(R·C) alone, which the constant-gm run above put at 0.74
and 1.39 times its tt value at ss and ff.

Preset follower
~~~~~~~~~~~~~~~

A five-transistor follower (NMOS pair ``xmq1`` on ``vmid`` and ``xmq2`` on ``vtrk``, 40/1 um; PMOS
mirror 40/1 um) drives ``vtrk`` through a transmission gate (4/0.5 and 8/0.5 um), sensing ``vtrk``
itself so that the gate's drop lies inside its loop. A 40 kOhm res_high_po reference, switched in by
``trk_pre``, sets 30 uA, mirrored 1:2 into a 60 uA tail. That slews 22 pF by 0.6 V in about 0.3 us
and settles with a time constant of about 40 ns. With ``trk_pre`` low the reference switch opens,
the tail and load mirrors are pulled off, and the follower's output rests at ``vmid`` through
``xmqh``, so the open gate sees at most the distance of ``vtrk`` from VDD/2.

Ct
~~

Eleven cap_mim_m3_1 units of 30 x 30 um give 20.0 pF at tt, with the bottom plates on ``vss``.
With the converter's 2 pF of MOS gates on ``vtrk`` the integrating capacitance is 22.2 pF at tt.
The cell holds 4,200 um2 of gate area, 2,600 um2 of resistor body and 9,900 um2 of MIM capacitor,
which can lie over the devices.

Sizing against the converter
----------------------------

The tracking loop's unity gain is ``gm_t·K_t/(Ct·Kvco)``. The ring's frequency follows the
converter's tail reference current, so K_t/Kvco is the slope of its logarithm against ``vtrk``
over its slope against ``vctrl``, both read from the multiplier's DC grid of that current
(``julock.trk.tracking_ratio``). The converter's taps make both slopes ratiometric to VDD.
gm_t is set by the tail mirror's ratio so that the unity gain at both ends of M's range is centred
between the corners. The same ratio sets the clamp: the slew of ``vtrk`` referred to ``vctrl`` is
K_t/Kvco at M's preset times the slew of ``vtrk`` itself.

Bench
-----

Bench ``trk`` (``benches/trk.py``, ``julock/trk.py``) runs the cell at the corner with 2 pF on
``vtrk``, and the converter (cell ``vco``) on its own. It runs:

* a DC sweep of ``vctrl`` over VDD/2 ± 0.3 V in 5 mV steps with ``vtrk`` held at 0.3·VDD, VDD/2 and
  0.7·VDD (the converter's range), and in preset, one deck for each, since the DC points of four
  instances in one deck converged slowly and took twice as long;
* a transient at the corner at a 20 ns step: preset from both ends of the range with ``trk_pre``
  rising in 200 ps through 2 kOhm;
* a transient at the corner at a 200 ns step: the clamped slew both ways with ``vctrl`` 0.3 V
  either side of VDD/2 through 43 kOhm, a 50 nA step into ``vtrk`` in hold, and one more instance
  whose supply ramps from zero in 10 us, which must slew within 10% as fast as the others from
  60 us on or the bench fails;
* a transient at 125 C at the corner's process and supply: 2 us of tracking, then hold for 20 us,
  from both ends and the middle of the range with ``vctrl`` on either side, and hold after a
  preset;
* the DC sweep again with ``vtrk`` at VDD/2 alone, at -40 and at 125 C;
* the converter's DC grid (``julock.multiplier.grid``): the tail reference current, read as the
  drop across its degeneration at the labelled net ``vbns``, over ``vtrk`` from 0.3 to 0.65·VDD
  in steps of 0.025·VDD and ``vctrl`` over the compliance range in nine points, with band 7 and
  20 uA into ``ivco``.

The converter's figures come from the grid (``julock.multiplier.grid_figures`` and
``julock.trk.converter_figures``). M is the tail current over its value at the preset, both with
``vctrl`` at VDD/2. K_t/Kvco is the slope of the tail current's logarithm against ``vtrk`` over
its slope against ``vctrl``, a central difference at each end of M's range and at the preset.

================== ======================================================================
figure             meaning
================== ======================================================================
gm_t_us            slope of the output current at its zero, ``vtrk`` at VDD/2
gm_t_cold_us,      the same at -40 and 125 C
gm_t_hot_us
ct_pf              capacitance on ``vtrk``, the 50 nA step over the rate of rise
i_clamp_na         the least saturated output current over the three ``vtrk`` levels and both
                   signs
vtrk_slew_v_per_ms the slower of the clamped slews of ``vtrk`` itself, up and down
offset_mv          the zero's ``vctrl`` less VDD/2, the largest over the three ``vtrk`` levels
offset_cold_mv,    the same at -40 and 125 C, ``vtrk`` at VDD/2
offset_hot_mv
v_pre_v            ``vtrk`` in preset
preset_us          from ``trk_pre``'s edge until ``vtrk`` stays within 2 mV of its preset, the
                   slower end of the range
droop_mv           the largest change of ``vtrk`` over 20 us in hold at 125 C
supply_ua          supply current in track, ``vctrl`` at VDD/2
supply_preset_ua   supply current in preset
m_low, m_high      M at 0.3·VDD and 0.65·VDD
epsilon_low,       d ln(M·I_c)/d ln I_c at each end of M's range, the step over the compliance
epsilon_high       range farthest from 1, leaving out steps within 10% of the clamp's level
unity_khz_low,     the tracking loop's unity gain gm_t·K_t/(2π·Ct·Kvco) at each end of M's
unity_khz_high     range, ``vctrl`` at VDD/2
slew_v_per_ms      ``vtrk_slew_v_per_ms`` referred to ``vctrl``, times K_t/Kvco at the preset
================== ======================================================================

Results
~~~~~~~

The trk cell is a schematic in every run, and the ring is the extracted layout. The figures come
from the whole sign-off run ``signoff run signoff/julock.toml`` of the second converter (the clamp's
reference from the ``t40`` tap, 0.6 um tail degeneration) on commit "List the rows still open
after the whole run of the second converter on the extracted ring, ..." (the clean-clone CI run).

====================== ========= ========= =========
figure                 tt        ss        ff
====================== ========= ========= =========
gm_t_us                0.1295    0.1455    0.1328
gm_t_cold_us           0.1130    0.0985    0.1328
gm_t_hot_us            0.1608    0.1455    0.2065
ct_pf                  22.20     24.65     19.88
i_clamp_na             9.39      13.96     7.53
vtrk_slew_v_per_ms     0.433     0.577     0.390
offset_mv              2.76      2.29      2.81
offset_cold_mv         1.36      1.18      1.53
offset_hot_mv          1.46      1.26      1.59
v_pre_v                0.8983    0.8540    0.9429
preset_us              0.393     0.516     0.297
droop_mv               0.122     0.114     0.129
supply_ua              3.14      2.67      3.83
supply_preset_ua       78.8      63.6      98.4
m_low                  0.4715    0.4664    0.4705
m_high                 1.854     2.192     1.541
epsilon_low            1.0223    1.0303    1.0153
epsilon_high           0.9673    0.9001    0.9873
unity_khz_low          1.639     1.652     1.885
unity_khz_high         1.342     1.284     1.588
slew_v_per_ms          0.835     1.147     0.749
cpu_s                  92.1      62.2      126.4
====================== ========= ========= =========

The offset, droop and preset rows hold at the three corners, and the unity gain at the low end of
M's range. epsilon_low misses at ss (1.0303), and epsilon_high and the unity gain at the top of
M's range miss at tt and ss. With the shorter tail degeneration the range's top moved from about
1.54 to 1.85 at tt and 2.19 at ss, where the multiplier's upper legs are all on and k = d ln M/d
vtrk falls (``doc/failures.rst``, Second converter on the extracted ring). The misses lie in the
converter's multiplier, not in this cell, and stand in ``signoff/pending`` with these figures. The
drift bench's settled M keeps 16 to 19% inside the range at every corner (``doc/drift.rst``).

The offset is systematic, largest with ``vtrk`` at 0.7·VDD. ``offset_cold_mv`` and
``offset_hot_mv`` are taken with ``vtrk`` at VDD/2 only. The preset settles 1.7, 1.0 and
2.1 mV below VDD/2 at tt, ss and ff, under 0.5% of M. When ``trk_pre`` falls as ``trk_en`` rises,
``vtrk`` steps by 1.8 mV as the two output switches change over, and then slews at the clamp (a
design run at tt with ``vctrl`` 0.17 V above VDD/2, schematic). The largest droop follows a preset:
after
``trk_pre`` falls the follower's tail node settles for a few microseconds and couples into
``vtrk`` through the gate of ``xmq2``. Held from tracking, ``vtrk`` drifts by 0.02 mV at most. A
DC run of the cell in hold at 125 C with ``vtrk`` held at 0.3, 0.5 and 0.7·VDD and ``vctrl`` on
either side (schematic, ss and ff) put the whole leakage into ``vtrk`` at 20 pA at most, most of
it through the open output switch's NMOS.

Crossed corners
~~~~~~~~~~~~~~~

The same bench ran once at the four crossed corners of ``crossings/julock_crossings.toml``
(``signoff sim crossings/julock_crossings.toml trk --corner slow_cold --schematic`` and likewise),
schematic, on the first multiplier converter; it has not been run again on the second. The whole
run of the crossings does not run the trk bench, since no row of the crossings uses it. Offset, preset and droop hold there. The unity gain
does not hold at the two corners that pair the temperature with the other end of R and C, and at
fast_rc_high it falls just under the window at the low end of M's range:

============ ======= ======= ========= ========= ======== ============= ==============
corner       gm_t_us ct_pf   offset_mv preset_us droop_mv unity_khz_low unity_khz_high
============ ======= ======= ========= ========= ======== ============= ==============
slow_cold    0.0985  24.66   2.39      0.484     0.114    1.15          0.89
fast_hot     0.2039  19.87   2.31      0.353     0.132    3.36          4.97
slow_rc_low  0.1526  19.88   2.64      0.315     0.140    2.25          2.04
fast_rc_high 0.1139  24.66   2.86      0.476     0.105    1.40          1.85
============ ======= ======= ========= ========= ======== ============= ==============

With a resistor setting gm_t, R·C alone moves gm_t/Ct by 1.66 times between the last two corners
at 27 C, and the temperature adds to it at the first two, where the converter's K_t/Kvco also moves
most at the high end of M's range. A constant-gm law would have held the first two nearer but
missed the window at ss and ff. epsilon_low lies outside 1 ± 0.025 at every crossed corner but
fast_rc_high, which is the converter's.

Mismatch
~~~~~~~~

The kit's mismatch was run outside the bench: ten seeds of the typical mismatch models at tt,
each through the DC sweeps at the three ``vtrk`` levels (a design run of ``julock.trk.transfer``,
schematic). With ``vtrk`` at VDD/2 the settled centre lay 1.1 mV above VDD/2 on average with a
standard deviation of 2.1 mV, and over all three levels it lay 5.8 mV from VDD/2 at most, against
the 20 mV limit. gm_t had a standard deviation of 8.1% (0.88 to 1.12 times its mean), which adds to
the unity gain's spread over the corners. The preset lay 2.0 mV below VDD/2 on average, with a
standard deviation of 1.5 mV. The project has no mismatch row on this cell.

Not done
--------

The runs at tt and ff on the extracted ring are not made. epsilon_low misses 1 ± 0.025 at ss. The
unity gain at the crossed corners slow_cold, fast_hot and fast_rc_high lies outside 2 kHz ±25%,
and no row holds it there.
