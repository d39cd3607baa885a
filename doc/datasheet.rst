julock datasheet
================

julock is an integer-N charge-pump PLL on SKY130 that multiplies a 25 MHz reference to 600 to 800 MHz in 50 MHz steps, for the core clocks of a many-core chip. Two tri-state phase-frequency detectors, one on rising and one on falling reference edges, have their UP and DN outputs ORed, so the loop compares twice per reference period and the detector gain is Icp/π. A cascoded charge pump with a 4-bit current trim drives a series-RC filter, and a four-stage differential ring with a 3-bit capacitor bank covers the range in eight bands. Control logic in SystemVerilog calibrates the gain of every band at start-up, searches the band for the programmed ratio and sets the pump trim so that Icp·Kvco/f holds its design value, which keeps bandwidth and damping steady over process, supply and temperature.

.. code-block:: text

    ref 25 MHz    +-----------+ up,dn  +----------+ vctrl  +------------------+     +------+
    --[refbuf]--->| dual PFD  |------->| pump and |---+--->| V-to-I, 4-stage  |---->| obuf |--> clk_out
             |    | rise+fall |        | 4b DAC   |   |    | ring, 3b bank    |  |  +------+    100 fF
             |    +-----^-----+        +----^-----+  lpf   +--------^---------+  |  +------+
             |          | fb 25 MHz         | icp    vpre           | ivco       +->| obuf |--+
             |    +-----+------------------------------------------+-----+         +------+  |
             |    | divider: TSPC 4/5 prescaler, P and S counters, toggle |<-------------------+
             |    +------------------------+------------------------------+
             v                             | fpre
    +--------------------------------------v---------------------+     +------------------------+
    | julock_ctrl (SystemVerilog): sequencer, calibration, band  |---->| bias: constant-gm with |
    | search, trim, lock detector, watchdog, registers           |     | start-up               |
    +------------------------------------------------------------+     +------------------------+

The analog part is the subcircuit ``julock`` in ``cells/julock.sp``. The control logic is the module ``julock_ctrl`` in ``rtl/julock_ctrl.sv``, clocked by the reference.

Pins
----

Analog top (``cells/julock.sp``). Digital inputs are CMOS levels from the logic on the same supply.

=========== ========= ============ ===================================================================
pin         direction domain       function
=========== ========= ============ ===================================================================
ref_in      in        reference    25 MHz reference, 0 to VDD
clk_out     out       output clock 600 to 800 MHz, 100 fF load
fpre        out       prescaler    prescaler output for the logic's counters, the ring divided by 4 while
                                   ``rst`` is high and 64P pulses in 32 reference periods while the divider runs
en          in        logic        bias and ring enable
pre         in        logic        preset on: vctrl and the filter's capacitor are forced to the selected tap
sel0, sel1  in        logic        preset tap: 00 VDD/3, 01 VDD/2, 10 2VDD/3
rst         in        logic        divider reset, fb held low
clr         in        logic        detector clear, UP and DN held low
b0 to b2    in        logic        band code, band 7 fastest
d0 to d3    in        logic        pump trim code, Icp = I_u·(6 + code) with I_u about 0.48 µA at tt
p0 to p2    in        logic        program count P
s0, s1      in        logic        swallow count S
trk_en      in        logic        tracking on: the integrator drives vtrk from vctrl - VDD/2
trk_pre     in        logic        tracking preset: vtrk is forced to its preset (VDD/2, M = 1)
ref         out       reference    buffered reference, the logic's clock
fb          out       reference    divider output, 25 MHz in lock, low while ``rst`` is high
vdd, vss    supply                 1.8 V supply and ground
=========== ========= ============ ===================================================================

Control logic (``rtl/julock_ctrl.sv``). The reference port is the escaped identifier ``\ref``, because ``ref`` is a keyword of SystemVerilog.

============== ========= =============== ==============================================================
port           direction domain          function
============== ========= =============== ==============================================================
\\ref          in        clock           reference, the logic's clock
rst_n          in        asynchronous    reset, asserted asynchronously and released on the reference
fpre           in        clock           prescaler output, counted in its own domain
fb             in        prescaler       divider output, sampled for the edge count and the phase check
addr[3:0]      in        reference       register address
wdata[7:0]     in        reference       register write data
we             in        reference       register write enable
rdata[7:0]     out       reference       register read data, one reference cycle after the address
en             out       reference       to ``en``
pre            out       reference fall  to ``pre``
sel[1:0]       out       reference       to ``sel1``, ``sel0``
div_rst        out       reference fall  to ``rst``
clr            out       reference fall  to ``clr``
band[2:0]      out       reference       to ``b2`` to ``b0``
trim[3:0]      out       reference       to ``d3`` to ``d0``
p[2:0], s[1:0] out       reference       to ``p2`` to ``p0`` and ``s1``, ``s0``
lock           out       reference       lock
lol            out       reference       loss of lock, sticky
trk_en         out       reference       to ``trk_en``, high only while locked with tracking enabled
trk_pre        out       reference       to ``trk_pre``, the inverse of ``trk_en``
============== ========= =============== ==============================================================

``pre``, ``div_rst`` and ``clr`` change on the reference falling edge, so the preset, the divider and both detectors are released together and the first fb rising edge meets the next reference rising edge. ``lock`` and ``lol`` are also driven by a watchdog in the ``fpre`` domain, which acts when the reference stops. The same watchdog drops ``trk_en`` and raises ``trk_pre`` through gates outside the reference domain, so a stopped reference cannot wind vtrk to a rail.

Registers
---------

Registers are 8 bits wide on a synchronous port in the reference domain. Bits not listed read 0. Register writes are taken from the third reference rising edge after ``rst_n`` rises; writes before it are ignored.

======= ========== ===== ============================================================================
address name       bits  function
======= ========== ===== ============================================================================
0       ctrl       0     enable, 1 after reset; 0 returns to reset with the gain table kept
                   1     recalibrate: write 1 to request, reads 1 until calibration starts
                   2     manual band: the search takes the band of register 3
                   3     manual trim: the pump takes the code of register 4
                   4     tracking enable, 1 after reset
1       ratio      4:0   M, 12 to 16, 16 after reset; other values are ignored
2       status     0     lock
                   1     loss of lock, sticky, write 1 to clear
                   2     cal_done
                   3     cal_fail
                   4     tracking: vtrk follows vctrl
3       band       2:0   band in use, or the manual band; a write sets the manual band
4       trim       3:0   trim code in use, or the manual code; a write sets the manual code
5       bad bands  7:0   one bit a band that calibration marked bad, read only
8 to 15 gain table 7:0   G = round(512 g) of band 0 to 7, read only
======= ========== ===== ============================================================================

Operating conditions
--------------------

=================== ================ ====================================================================
parameter           value            note
=================== ================ ====================================================================
supply (VDD)        1.71 to 1.89 V   1.8 V typical
temperature         -40 to 125 °C
reference frequency 25 MHz
reference duty      50%              the benches drive 50.0%, and no other duty was simulated
reference edges     200 ps           0 to VDD, linear, from a 50 Ω source
ratio M             12 to 16         N = 2M from 24 to 32
output frequency    600 to 800 MHz   2M times the reference, in 50 MHz steps
output load         100 fF           on ``clk_out``
=================== ================ ====================================================================

The reference must have 50% duty, because the falling-edge detector sees a duty error as a phase offset of opposite sign to the rising one. The loop balances charge over a whole reference period, so the rising and falling comparisons then settle apart by the error in high time, and the 25 MHz spur grows with it.

The design corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C).

Lock through temperature
------------------------

The band and the trim are chosen once, when the loop acquires. While it is locked, a tracking
integrator (cell ``trk``) compares vctrl with VDD/2 and drives vtrk, and the converter scales the
ring's whole current by M(vtrk), so that vctrl stays at VDD/2 while the die heats or cools. M runs
from about 0.47 to 2.1 and is held at its preset (M = 1) in every state but locked, so every search
sees the band plan of the ring bench. The ring's current is clamped near its value on band 7 at
vctrl = VDD and -40 °C, and the clamp rises hot less than the ring's need, so the ring's top
frequency is highest cold. Tracking can be switched off with bit 4 of ``ctrl``.

The tracking holds the lock point inside the compliance range over the whole temperature swing
(drift_margin), but the loop's bandwidth still moves with temperature, because the ring's exponent
of frequency against current falls at the higher current that a hot die needs. The drift rows that
remain unmet, with their figures, are listed in the results table and in ``signoff/pending``.

Start-up and calibration
------------------------

After ``rst_n`` is released the logic runs the sequence below on its own, because ``enable`` is 1 after reset. Times are in reference periods and in microseconds at 25 MHz. Every count window is closed by a hand-back from the ``fpre`` domain, which adds a few reference periods to each window.

.. list-table::
   :header-rows: 1

   * - state
     - action
     - reference periods
     - time
   * - reset
     - ``en`` low, divider and detectors held
     - while ``rst_n`` is low or enable is 0
     -
   * - bias
     - ``en`` high, preset at VDD/2
     - 64
     - 2.56 µs
   * - calibrate
     - for each band 0 to 7, preset the VDD/3, VDD/2 and 2VDD/3 taps in turn, wait 13 periods at each and count ``fpre`` over 128, then store the band's gain
     - 24 × (13 + 128), about 3600 with the hand-backs
     - about 144 µs
   * - search
     - preset VDD/2, binary search of the band bits with 32-period counts, 5 periods of settling after each band change, then keep the nearer of the result and the next band up
     - 13 + 32, then 2 or 3 × (5 + 32), with the hand-backs
     - 5.5 to 7.2 µs
   * - acquire
     - trim code from the band's stored gain, preset and divider released on a reference falling edge, lock after four good 32-period windows in a row
     - at least 4 × 32, time-out after 16 windows
     - 5.9 µs or more
   * - locked
     - one 32-period window after another, with the lock detector's checks
     - 32 a window
     - 1.28 µs a window

From reset to lock at 800 MHz the logic bench (``doc/logic.rst``) measured 4016 reference periods (161 µs) with the model's typical curves, of which calibration is the largest part. Calibration runs once after reset, and again on a write of the recalibrate bit. The gain table is kept through a write of ``enable`` = 0, so a later start goes from bias straight to search.

Each band's normalised gain is g = (N_high - N_low) / N_mid, from the 128-period counts at the three taps, and is stored as G = round(512 g). The trim code is round(2.671875 / g) - 6, so valid codes need g from about 0.125 to 0.48 (G from 64 to 248). A band is marked bad when N_high - N_low is below 32 counts, when N_mid is zero, or when its code would fall outside 0 to 15. Only the band that the search picks can fail the sequence.

Changing the ratio
------------------

The output frequency is 2M times the reference. M is written to register 1.

=== == =============
M   N  clk_out
=== == =============
12  24 600 MHz
13  26 650 MHz
14  28 700 MHz
15  30 750 MHz
16  32 800 MHz
=== == =============

A write of M from 12 to 16 is latched and acted on in search, acquire, locked or failed, so a write during bias or calibration waits until calibration has finished. The logic then drops ``lock``, presets vctrl to VDD/2, searches the band for the new ratio with the divider held, sets the trim code from that band's stored gain and acquires. Other values are ignored. The lock time row of the results table runs from a write of M = 16 at 600 MHz to lock at 800 MHz, band search included, and is taken on the model.

``clk_out`` keeps running through the search and acquisition, at frequencies anywhere within the tried bands' range (see the tuning curves), so the clock of the chip must be gated until ``lock`` is asserted.

With the manual band bit set, the search is skipped and the band of register 3 is used. With the manual trim bit set, the code of register 4 drives the pump and the calibration's gain table does not gate acquisition.

Status
------

=========== =======================================================================================
bit         meaning
=========== =======================================================================================
lock        four consecutive 32-period windows each counted within one of the expected ``fpre``
            count (64P) and within one of 32 fb edges, with ref XOR fb high in fewer than one sample
            in eight; cleared on a loss of lock, a ratio write, a recalibration, a stopped reference
            or ``enable`` = 0
lol         sticky loss of lock: a locked window off by more than two counts, a false lock, an acquire
            time-out of 16 windows, or a reference that stopped for 64 ``fpre`` cycles (about ten
            reference periods); write 1 to bit 1 of register 2 to clear
cal_done    calibration has finished and the gain table holds every band
cal_fail    the picked band was never calibrated or was marked bad; the logic waits with the preset
            at VDD/2 and the divider held until a ratio write that picks a good band, or a
            recalibration
=========== =======================================================================================

A window in which ref XOR fb is high in more than half the samples is the half-period false lock of the dual detector. The logic then holds the divider and both detectors for two periods and releases them again, without a register change. Register 5 shows which bands calibration marked bad, and a bad band that the search does not pick leaves ``cal_fail`` clear.

Results
-------

Every row of the specification and the project's own rows are listed at the three corners. A cell names the corner's figure, or for a mismatch row the worst sample (the range, where the row has two limits) and the number of samples. The bench is the command bench that printed the figure. Its view is schematic (transistors with estimated wire loads, ngspice with the kit's models), extracted (the drawn ring's extracted netlist), model (the behavioural loop), estimate (the noise budget, from simulated sensitivities and device noise), RTL (the logic in simulation) or routed logic (the logic after the OpenROAD flow). A row marked unmet (pending) stands in the project's open items. The stretch row gates nothing. Rows limited to one corner by the specification have that corner only. The row band_high_drawn is judged on the drawn ring alone, in the ring's own configuration.

.. include:: results.rst

The table is written by ``doc/results.py`` from the ``spec/values.csv`` files that a whole ``signoff run`` of ``signoff/julock.toml`` and ``signoff/julock_ring.toml`` leaves under ``build/signoff/``, the limits and ``signoff/pending``:

.. code-block:: sh

    python3 doc/results.py --run "RUN" --date "DATE"

The run and its date are given on the command line, and the script fails on a missing or garbled values file, a row of the limits without a value that is not pending, an unknown corner or a line it cannot read.

Plots
-----

The plots are remade from the last bench runs by ``make plots``.

.. figure:: tuning_corners.png

   Tuning curves of the eight bands at tt, ss and ff, from the ring bench of the clean-clone CI run (``signoff run signoff/julock.toml`` on the commit "List the rows still open after the whole run of the second converter on the extracted ring, ..."), on the extracted ring (``doc/plot_tuning.py``). The shaded band is 600 to 800 MHz. Their band limits match the ring rows of the results table.

.. figure:: lock_tt.png

   Lock transient of the whole transistor loop at tt on the release's design before the tracking path, with the drawn ring's extraction; ``make loop-full`` has not been rerun on the present converter, reltol 1e-3 (``make loop-full``, ``doc/plot_lock.py``). The run starts 1.7 ns off, locks, and settles to a static phase of 7.1 ps.

.. figure:: phase_noise_tt.png

   Phase noise by source at tt on the extracted ring, from the noise bench at tt of the clean-clone CI run named above (``doc/plot_noise.py``), 13.39 ps integrated. It is an estimate from the ring's impulse sensitivity function and ``.noise`` of every block. The reference is taken as a 25 MHz crystal oscillator of -130 dBc/Hz at 1 kHz and a -150 dBc/Hz floor, an input that this figure assumes.

.. figure:: layout_vco.png

   The drawn ring with its band bank and the converter with its multiplier and current clamp, 388.0 by 212.8 µm, rendered by ``doc/plot_layout.py`` from the GDS that ``make gds`` builds.
