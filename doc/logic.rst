Control logic
=============

The control logic is not written yet. This page holds the rules that it must follow, found in the design review and by the divider bench, so that the first version meets them. Each rule has a key in ``signoff/pending`` until a logic bench case covers it.

Counting the prescaler
----------------------

The logic counts ``fpre`` against the reference for band search, calibration and lock detection. While the divider runs, the 4/5 prescaler gives P pulses for every M clock cycles, so a window of 32 reference cycles holds 64P pulses. While the divider is held in reset the prescaler divides by 4, and the same window holds 16M pulses. The expected count must follow the divider's state. The divider bench prints the pulse count per feedback period for every M (``fpre_pulses_m12`` to ``fpre_pulses_m16``), which gives 6 for M = 12 to 15 and 8 for M = 16.

The first ``fpre`` gap after a release from reset can be 3 clock cycles long (4 when S is 1 or more), against 4 or more in normal running. The ``fpre`` domain must accept one short gap, and a count window that spans a release can be off by one.

Only P = 3 and P = 4 are decoded by the divider (``p2`` alone tells them apart), which covers M = 12 to 16.

Release and lock
----------------

Preset, divider reset and both detectors are released together just after a reference falling edge, with ``clr`` driven high whenever ``rst`` or ``pre`` is high. Lock requires the phase to be aligned as well as the counts to agree, and an overlap of UP and DN longer than the detector's reset pulse restarts the divider and the detectors. This prevents a stable false lock half a reference period off, in which the rising and falling detectors give equal and opposite pulses.

Band search
-----------

When the binary search ends on band 0, band 0 is counted as a fourth step before the nearer of the result and the next band up is chosen, because the fast corner needs band 0 for 600 MHz.

Drift after lock
----------------

A band chosen at one temperature must hold lock over the whole temperature and supply range, which needs a drift budget for the ring and a bench that holds the band chosen at one temperature extreme and checks vctrl at the other. Neither exists yet.
