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
always on. The middle tap ``vmid`` is the transconductor's reference and the preset, and the VDD/6
tap ``t1`` gates the reference's start-up device. The ladder draws 2.26, 1.80 and 2.82 uA at tt,
ss and ff. A DC run of ``trk`` beside ``vpre`` (schematic) puts ``vmid`` 0.37, 1.80 and 1.39 mV from
``vpre``'s VDD/2 tap at tt, ss and ff. Each half of the ladder holds 850 um2 of resistor, so the
tap's mismatch is about 0.3 mV (one sigma, from the kit's res_high_po matching).

Transconductor
~~~~~~~~~~~~~~

An NMOS pair (``xmp1`` on ``vctrl``, ``xmp2`` on ``vmid``, 8/3 um) runs in deep weak inversion at
about 3 nA a side. Its drain currents go through PMOS diodes (4/8 um) and are mirrored 1:1, the
``vctrl`` side sourcing into the output node ``o`` (``xmpo``) and the ``vmid`` side sinking from it
through a second mirror (``xmpc``, ``xmnc``, ``xmno``, NMOS 2/16 um). The output current is
``I_t·tanh((vctrl - vmid)/(2·n·UT))``, so gm_t is ``I_t/(2·n·UT)`` and the current is clamped at
``±I_t``. Their ratio, the linear range, is 73 mV of ``vctrl`` at tt (96 mV at ss and 57 mV at
ff), and the clamp sets the slew of ``vtrk`` at ``I_t/Ct``. The mirrors are 32 um2 each, since each mirror's threshold mismatch
appears one to one at the input in weak inversion. Their lengths set the output resistance, which
moves the settled centre by 2.6 mV and gm_t by 3% over ``vtrk``'s range.

The output switch (``xmsn``, ``xmsp``, 0.42/2 um) joins ``o`` to ``vtrk`` in track only. While it
is open ``o`` runs to a rail, so the switch is narrow and long to keep its leakage into ``vtrk``
small at 125 C. On closing, ``o``'s few femtofarads share their charge with Ct.

Tail current
~~~~~~~~~~~~

gm_t/Ct must hold at the three corners, and the kit moves resistors and MIM capacitors together
with temperature there: ss is hot with R and C high, ff cold with both low. A constant-gm tail
(gm_t in proportion to 1/R) left gm_t/Ct at 0.74 and 1.39 times its tt value at ss and ff in the
first design run, outside the window of ±25%. No resistor of the kit falls with temperature in
these models (the kit's xhigh_po read 0.80 MOhm at tt and 0.92 MOhm at ss, its sheet corner
alone), so the compensation comes from the thermal voltage. The tail current is

    I_t = I_P^2 / I_C,  I_P = UT·ln 8 / R_b,  I_C = (VDD - V_SG) / R_c

so gm_t goes as UT/(n·R·VDD). It rises by 1.33 hot at ss, where R and C rise, and falls cold at
ff, where they fall.

I_P comes from an NMOS beta multiplier in weak inversion (``xmb1`` and eight units ``xmb2``,
20/4 um each, on 1.08 MOhm of xhigh_po ``xrb``). With the wide side's body effect the loop settles
at ``I_P·R_b = UT·ln 8`` whatever n is, about 73 nA at tt. The start device ``xmbs`` pulls the PMOS
mirror's gate from the zero-current state. Its gate sits on the VDD/6 tap and its source on
``nbg``, which runs above that tap at every corner once the loop has current, so it is then off.

I_C is a quarter of the current that 1.4 MOhm of xhigh_po (``xrc``) draws through a PMOS diode,
about 250 nA at tt. The square is a translinear loop of low-threshold PMOS devices, each in its own
well at its source: two stacked diodes carry I_P (``xma``, ``xmb``), ``xmc`` carries I_C with its
gate at the stack's foot and its source fed by ``xmcs``, and ``xmd`` from ``vdd`` to that source
carries I_P^2/I_C. Every loop device runs at the same current density (14.6 nA a square), so the
loop holds for the model's current-dependent slope factor. The cascodes ``xmcc`` and ``xmdc`` hold
``xmc`` and ``xmd`` at the diodes' own drain voltage. Without them drain-induced barrier lowering
at 2 um length gave four times the intended current. A 9.3:1 NMOS mirror (28/16 to 3/16 um) takes
the result to the pair's tail, 6.5 nA at tt.

The loop devices are 80 um2 (``xmc`` 272 um2) and the multiplier's units 80 um2, since the tail
goes as the square of I_P and mismatch there moves gm_t twice.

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

Sizing against the converter
----------------------------

The tracking loop's unity gain is ``gm_t·K_t/(Ct·Kvco)``, with ``K_t/Kvco = k/(ε·G/I_0)``. The
converter's taps make both k and G/I_0 ratiometric to VDD (k·VDD about 3.6 and G·VDD about 1.25 on
its schematic at tt), so K_t/Kvco is about 2.88 at every supply. k falls by about 3% from 27 to
125 C and rises by about 2.5% at -40 C. gm_t is set by the tail mirror's ratio so that these
estimates centre the unity gain between the corners. The same ratio sets the clamp: the slew of
``vtrk`` referred to ``vctrl`` is K_t/Kvco times the printed ``vtrk_slew_v_per_ms``.

Bench
-----

Bench ``trk`` (``benches/trk.py``, ``julock/trk.py``) runs the cell alone at the corner with 2 pF on
``vtrk``. Three decks are run:

* a DC sweep of ``vctrl`` over VDD/2 ± 0.3 V in 5 mV steps with ``vtrk`` held at 0.3·VDD, VDD/2 and
  0.7·VDD (the converter's range), and a fourth instance in preset;
* a transient at the corner: preset from both ends of the range with ``trk_pre`` rising in 200 ps
  through 2 kOhm, the clamped slew both ways with ``vctrl`` 0.3 V either side of VDD/2 through
  43 kOhm, and a 50 nA step into ``vtrk`` in hold;
* a transient at 125 C at the corner's process and supply: 2 us of tracking, then hold for 20 us,
  from both ends and the middle of the range with ``vctrl`` on either side, and hold after a
  preset.

================== ======================================================================
figure             meaning
================== ======================================================================
gm_t_us            slope of the output current at its zero, ``vtrk`` at VDD/2
ct_pf              capacitance on ``vtrk``, the 50 nA step over the rate of rise
i_clamp_na         the least saturated output current over the three ``vtrk`` levels and both
                   signs
vtrk_slew_v_per_ms the slower of the clamped slews of ``vtrk`` itself, up and down
offset_mv          the zero's ``vctrl`` less VDD/2, the largest over the three ``vtrk`` levels
v_pre_v            ``vtrk`` in preset
preset_us          from ``trk_pre``'s edge until ``vtrk`` stays within 2 mV of its preset, the
                   slower end of the range
droop_mv           the largest change of ``vtrk`` over 20 us in hold at 125 C
supply_ua          supply current in track, ``vctrl`` at VDD/2
supply_preset_ua   supply current in preset
================== ======================================================================

Figures on the schematic, from ``signoff sim signoff/julock.toml trk --corner tt`` and likewise at
ss and ff, on the commit that adds this page. The unity gain and the slew referred to ``vctrl``
are estimates from those figures with K_t/Kvco from the converter's schematic figures above (2.88
at tt, 2.80 at ss, 2.95 at ff), and are not printed by the bench.

====================== ======== ======== ========
figure                 tt       ss       ff
====================== ======== ======== ========
gm_t_us                0.0903   0.1167   0.0830
ct_pf                  22.24    24.69    19.91
i_clamp_na             6.50     11.14    4.65
vtrk_slew_v_per_ms     0.297    0.458    0.239
offset_mv              2.88     2.37     2.94
v_pre_v                0.8983   0.8540   0.9429
preset_us              0.392    0.516    0.296
droop_mv               0.122    0.114    0.129
supply_ua              3.69     3.21     4.45
supply_preset_ua       79.4     64.2     99.1
cpu_s                  35.0     24.1     42.7
unity gain, estimate   1.86 kHz 2.11 kHz 1.96 kHz
slew at vctrl, est.    0.86     1.28     0.71 V/ms
====================== ======== ======== ========

The offset is systematic, largest with ``vtrk`` at 0.7·VDD. The preset settles 1.7, 1.0 and
2.1 mV below VDD/2 at tt, ss and ff, under 0.5% of M. The droop comes from the leakage of the two
open switches at 125 C, about 140 pA.

Mismatch
~~~~~~~~

The kit's mismatch was run outside the bench: ten seeds of the typical mismatch models, each with
the DC deck's three independent instances, at tt (a design run of ``julock.trk.transfer``,
schematic). Over the 30 instances the settled centre lay 2.1 mV above VDD/2 on average with a
standard deviation of 2.3 mV (the three ``vtrk`` levels included), 7.0 mV at most, against the
20 mV limit. gm_t had a standard deviation of 7.8% (76 to 104 nS about 90 nS), which adds to the
unity gain's spread over the corners. Twice the area in the reference's multiplier and in the tail
mirror left it at 7.6%. The preset lay 1.5 mV below VDD/2 on average, with a standard deviation
of 1.3 mV. The project has no mismatch row on this cell.

Not done
--------

The bench does not yet print the converter's figures of the same bench (``m_low``, ``m_high``,
``epsilon_low``, ``epsilon_high``, ``unity_khz_low``, ``unity_khz_high``). They are added in
``converter_figures`` in ``benches/trk.py`` once the multiplier's measurement is in the project,
together with ``slew_v_per_ms`` referred to ``vctrl``. The crossed corners of
``crossings/julock_crossings.toml`` were not run on this cell.
