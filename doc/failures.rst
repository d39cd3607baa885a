Design failures
===============

Each entry is a failure met while designing or simulating julock, with its cause and the fix that is now in the design, or the reason that none is.

Ring oscillator
---------------

Tails in triode with standard-threshold loads
   The PMOS diode loads needed about 1 V of source-gate voltage, which put the ring's common mode near 0.8 V, so the tails sat at 0.04 V of drain-source voltage and vctrl hardly moved the frequency. Low-threshold loads, a wider pair and a wider tail mirror fixed it.

Kvco/f spread of 2.3 between ff and ss
   A fixed floor current in the V-to-I did not scale with the control current. The floor now comes from a res_high_po resistor, so both scale as 1/R.

Slow start-up of the heavily loaded bands
   A stage gain of 1.7 left little excess loop gain with the bank on. The pair was widened to a gain of about 2.6.

Floating and lossy bank capacitors
   An NMOS switch to ground left the capacitor node floating when off, so the off state depended on history, and gate-on-ring-node capacitors cost 25% of the band 7 speed when off. The bank now uses capacitors switched by their gate, with source and drain on the ring node, for an on to off ratio of about 12.

Fatal model parameter at ff
   ``nfet_01v8_lvt`` with two 2.6 um fingers at 2 um length stops ngspice with a fatal parameter error at ff. Every bank device is a single finger.

No overlap at the crossed corner
   At ff, 125 C and 1.71 V the first band plan, with steps of 1.13, gave an overlap of -5.4%. The control gain was raised and the step cut to 1.11.

Control-path flicker sets the jitter
   The noise bench estimated 54.6 ps of jitter at tt (schematic), 86% of it from the flicker noise of the tail mirror's reference ``xmbn`` (15/0.3 um, a tenth of one tail), which the 1:10 mirror carries into all four tails at once, and 10.5% from the V-to-I and the bias cell. The mirror now runs at 1:3.3, with ``xmbn`` at 75/0.5 um and the tails at 250/0.5 um (the former W/L), and the V-to-I carries three times the current (``xmvi`` 60/1 um, ``xrs`` and ``xrf`` three in parallel, ``xmpi`` and ``xmpo`` 40/0.75 um). The floor mirror runs at 8 um length (``xmdi`` 8/8 um, ``xmflo`` 12/8 um), and its gate is fed through 300 kOhm and 3.6 pF so that the bias cell's flicker stays off the floor current. Referred to vctrl the converter's noise at 1 MHz fell from 0.45 to 0.17 uV/sqrt(Hz) (``.noise`` of the bias and vco cells at vctrl = 0.8 V), and the jitter estimate from 54.6 to 24.5 ps (noise bench, tt, schematic), which still misses 15 ps. The ring rows after the change (bench ``ring``, schematic):

   ================ ======= ======= ========
   figure           tt      ss      ff
   ================ ======= ======= ========
   band_low_mhz     426.9   350.1   537.6
   band_high_mhz    1217.9  919.1   1603.8
   overlap_pct      56.5    48.2    59.5
   trim_margin      2       2       3
   trim_code_800    2       3       7
   ring_power_mw    5.63    4.67    7.13
   ngspice CPU time 288 s   294 s   287 s
   ================ ======= ======= ========

Mirror between unequal lengths
   A 3 um ``xmbn`` against 0.3 um tails changed the mirror ratio from 8.3 to 10.6 across the control range, which raised the current gain of the converter by about half. The reference and the tails now share one length.

Converter too slow for the ring bench
   A first set of long devices (tails 500/1 um, ``xmbn`` 150/1 um, ``xmpi`` and ``xmpo`` 252/3 um) cut the control noise at 1 MHz by 12 dB but moved the converter's pole from 97 to 21 MHz. The ring bench settles each point for 8 ns, so it read wrong local gains, with trim_margin 0 at tt and -27 at ss. The lengths were cut until the pole stood at 116 MHz, which gave back about 4 dB of the noise gain. Poles and noise densities here come from an ``.ac`` and a ``.noise`` of the bias and vco cells at vctrl = 0.8 V and tt.

Jitter still 20 ps after the drawing
   On the drawn ring's bare schematic the noise bench estimated 20.2 ps at tt, 76% of it from ``xmbn``. Three more changes to the converter were run as design runs on copies of ``cells/vco.sp`` (noise bench at tt and ring bench at tt and ss, schematic, estimates), none of them drawn yet:

   * 175 Ohm under each tail and 580 Ohm under ``xmbn`` (``res_high_po_5p73``) feed each device's flicker back through its source, and gave 9.7 ps, but the 0.1 V drop pushed the tails toward triode at the top of the range, and trim_margin fell to 0 at ss. At 105 and 350 Ohm the estimate was 11.1 ps with the ring rows unchanged (trim_margin 3 at tt and ss).
   * A 1:1 mirror (``xmbn`` 250/0.5 um like a tail) with the converter scaled by 10/3 to keep Kvco gave 12.8 ps with the ring rows unchanged, for 1.7 mW more at tt.
   * Both together gave 8.0 ps.

   A common longer length for ``xmbn`` and the tails at the same W/L was screened with an ``.ac`` and ``.noise`` of the bias and vco cells and gave at most 2.6 dB with the converter's pole above 60 MHz, which is too little. The noise bench knows a tail by its source on ground, so a degenerated tail needs the resistor's node taken as ground there. The noise bench now takes a tail's degenerated source for ground and counts the degeneration resistors' own thermal noise. Both changes together are now drawn (see Tails degenerated at 65 Ohm).

Tails degenerated at 65 Ohm
   The 1:1 mirror with 65 Ohm under ``xmbn`` and under each tail (two 1 um ``res_high_po_5p73`` in parallel) estimated 9.55 ps at tt on the schematic and 10.23 ps on the extracted ring (noise bench, estimates, the latter with the measured filter and the ring's input on vctrl), with the ring rows met at tt, ss and ff. Before it was chosen, 50 Ohm gave 9.38 ps and 101 mV of tail headroom at ss, 1.71 V and -40 C, and 65 Ohm 8.90 ps and 90 mV (schematic, before the resistors' own noise was counted).

Wider tails slowed the top band
   Tails and reference of 500/0.5 um on 25 Ohm kept 145 mV of headroom at ss, 1.71 V and -40 C against 101 mV at 250/0.5 um on 50 Ohm, but their drain capacitance slowed band 7's top by 9% (1266 to 1150 MHz on the schematic), which after extraction would put band_high near 800 MHz at ss. The tails kept 250/0.5 um, then on 65 Ohm (now 53 Ohm, see Tail headroom at the crossed cold corners).

Headroom measures doubled the sweep's cost
   A ``.meas`` of each tail voltage in the ring sweep's deck doubled ngspice's CPU time (29.5 against 14.7 s on a 120 ns cut), and ngspice printed each measure twice. The window means now come from the written signals.

Sweep points read up to 0.3% off
   The ring's frequency settles with a time constant of 1.2 to 1.7 ns after a step of vctrl or band, and the sweep counted from 3 ns after the step. Each point now settles for 8 ns before counting, which brings a sweep point within 0.002% of a single 70 ns run at tt.

Trim codes out of range with a 0.265 uA unit
   With the unit current first cut to 0.265 uA the codes of every lock point from 600 to 800 MHz ran from 6 to 15 at tt and from 8 to 16 at ff, because each band's gain falls toward the top of the control range. A unit of 0.30 uA (trim constant 4.275) keeps them within the code range at tt, ss and ff.

Lock point lost through the temperature swing
   With the band and trim held from one temperature extreme to the other, the drift bench gives
   margins of -500 mV at tt and ff and -422 mV at ss and bandwidths of 0.16 to 1.77 MHz (extracted
   ring). The diode-loaded ring holds one frequency hot only with about 1.55 times the current it
   takes cold, while the converter's slope stays flat or falls with every resistor of the kit, so
   Kvco/f moves 1.23 to 1.81 times against the 1.16 allowed. Three converter changes were run at
   ss on the schematic (``doc/drift.rst``): the slope resistor in res_xhigh_po, which is flat in
   the kit's model (margin -500 mV, bandwidth 0.136 to 1.744 MHz); that and the whole floor from
   the constant-gm bias (margin 185 mV, bandwidth 0.527 to 1.956 MHz, and trim code -1 at slow
   cold); and the tail reference in low-threshold nfet for a mirror gain rising hot, which stopped
   the ring at band 0's bottom tap. None was kept. A converter that scales its whole output with
   temperature as the ring needs, through a current multiplier, or delay cells with a regulated
   swing are the fixes left, and the drift rows stand in ``signoff/pending``.

Ring layout
-----------

Ring wires in one shared channel
   The first routing ran all eight ring wires on parallel met3 tracks 0.7 um apart in one channel, which gave 40 to 46 fF a node and 2 to 3 fF between complementary nodes. Each ring wire now runs directly between neighbouring stages: met4 down from the node, a met3 jog between the band lines or in the channel, and met4 to the next stage's gate.

Met1 along every finger
   Met1 over the whole length of each finger put drain and source metal side by side and added about 10 fF a node. Met1 is drawn only at the bus end of a finger, with li along it.

Reference without a substrate tap in reach
   The reference ``xmbn``, drawn as a fifth tail with no pair above it, had n-diffusion more than 15 um from a p-tap at its right end (LU.2). A second substrate tap on its right fixed it.

Wide PMOS taps outside the well
   With 15 um fingers the V-to-I's PMOS devices got a second n-tap above the drain bus, but the block's n-well stopped short of it (tap.10 and LU.3). The well now extends 1 um further where that tap is drawn.

Long bank spines
   Long met2 spines to the bank and a wide join cost about 9 fF a node. The bank devices now share buses in pairs along the node line, with two short spines.

Resistor model of the drawn 0.35 um res_high_po
   Magic extracts a 0.35 um wide res_high_po as ``res_high_po_0p35``, whose model gives 10 to 14% more resistance than the generic model at that width (13.32 against 12.13 kOhm at 11.5 um, tt). The schematic now names the 0p35 device at the same sizes, so the converter's gain and floor current fell by about 10%.

Band tracks shorted in the decoder
   The decoder's band tracks overlapped the row band lines where they are joined, which shorted band nets. LVS caught it. The decoder was moved, and the script asserts the clearance.

MIM plates shorted
   A via stack on the MIM's top plate reached its met3 bottom plate. LVS caught it. The top plates are joined on met4 only.

Extracted ring 4.4 times slower to simulate
   Magic extracts every finger as its own transistor, so the first drawing gave 529 devices against 125 in the schematic, where a device's fingers are one ngspice instance. A 12 ns run of the ring bench's circuit at ss took 26 s of CPU against 6 s for the schematic, and 7.4 s with the extracted parallel fingers merged. The tails were redrawn as ten fingers of 25 um, the pairs as four of 14 um, the loads as two of 14 um and the converter with four or five longer fingers, which leaves 217 devices and the ring nodes at or below their former 28 to 29 fF. The schematic's nf and junction areas follow the drawing.

Latch-up spacing after the tails were turned
   With the tails' side taps gone, the pairs and the converter's 15 um fingers lay more than 15 um from a substrate tap, and the 14 um load fingers from a well tap (Magic's LU.2 and LU.3). A substrate tap now stands beside each pair, the long converter fingers have a second tap above their drain bus, and a well-tap column stands beside each load.

Straps along both drain and source
   Met1 straps over the whole length of the 14 um load fingers put drain and source straps side by side and raised the ring nodes to 30.8 fF. The pair and load straps now cover the half of each finger next to its bus.

Extracted ring off frequency in the transistor run
   On the extracted ring the loop bench's transistor run started 0.43% slow at tt (796.5 MHz), so its 12 cycles held a frequency error as well as the phase step, and static_phase_ps read 594 ps and agree_pct 26.7%. The ring bench tunes at a 10 ps step, while the transistor run uses device bypass and a 25 ps step, which slow the simulated ring by that much (800.0 against 796.5 MHz in a 40 ns run of the same circuit). A start one Newton step away, where the ring makes 800 MHz under the transistor run's own settings, brought the start to 800.01 MHz at tt and 800.04 MHz at ss, but the rows still missed (next entry), so that change was taken out again.

Transistor loop slower than the model on the extracted ring
   With the start at 800 MHz the extracted ring's transistor run still missed two rows: static_phase_ps read 246 ps at tt and 355 ps at ss, and agree_pct 21.2 and 23.3%. The transistor run corrected the 2 ns step more slowly than the model (at tt from 1562 ps to 320 ps in 12 cycles, the model to 9 ps), and its filter charge per comparison read 30 to 60% of Icp times the net UP width. Zero-volt probes in the pump's, the filter's and the ring's vctrl pins of a copy of the transistor deck (tt, band 4, code 4) showed where the charge went: the pump delivered 99% of Icp times the net UP width, but 104 of its 285 fC over 11 cycles flowed into the ring's vctrl pin, a steady 200 to 300 nA, where the schematic with wire estimates took 15 fC. The pin holds only the gates of the converter's input devices, which carry 60 uA rms of ring-frequency current through their gate capacitance on the extraction (5 uA on the schematic), so a net current there is a charge error of the simulator. Device bypass caused it. The same deck without bypass sent 1 fC into the pin, and the error fell from 1724 ps to 227 ps in 11 cycles. The loop bench now runs without bypass, at about 1.3 times the CPU time, and the 0.43% slow start of the previous entry shrank to 0.11% at tt.

CI time with the extracted ring
   The extracted ring simulates about twice as slowly as the schematic, and a whole CI run with it in every bench, and with device bypass in the loop bench, passed 110 minutes, most of it in the loop bench's ff transistor run. The drawn ring's own configuration sweeps band 7 alone, the model bench measures the ring's lower and upper bands and its other blocks side by side, and the logic bench runs its four runs at once.

Output buffer
-------------

Duty spread under mismatch
   An NMOS pair with PMOS diode loads mirrored to one rail-to-rail node gave a duty sigma of 1.3 to 2% and one sample at 42.3%, because mirror errors built up on the slowly slewing node. Resistor loads and two equal paths pulled into opposition by cross-coupled inverters fixed it.

Duty of 44% at ss with a low input common mode
   A regular-threshold input pair pushed its tail into deep triode. The pair is now low threshold.

Output stopped at ss
   The first cross-coupled pair was as strong as its inverters and latched on a small input at low common mode. It is now 0.7 times as strong.

Divider
-------

Prescaler stuck after release
   A gate input was wired to a net name that did not exist, so the node floated. It is wired to the right net.

Feedback duty skew of 81 ps at ss
   The toggle flop's inverted clock came from a minimum inverter that lagged the clock. The slaves now take the inverted clock from the first stage of the prescaler output buffer, and the output stage has a 3:1 PMOS to NMOS ratio, which leaves 3 to 12 ps of skew.

Divider reset through the clock
   rst reached the toggle only through two retiming flops, the load flop and the prescaler's count,
   so from a start with the toggle high fb cleared about seven clock periods later (5.7 ns at
   1268 MHz and 8.5 ns at 800 MHz, slow cold), and never with the ring stopped. The div bench had
   passed at slow cold only because the operating point started fb low. The toggle's two inverting
   stages ahead of its slave are now NAND gates on the inverted rst, so rst clears it at once with
   the clock running or stopped (fb low within 0.4 ns), for 3 to 5 ps more clock-to-fb delay. Every
   div bench run now starts with the toggle and fb forced high. A NOR gate on the slave's output,
   tried first, cost 14 ps at tt and 23 ps at slow cold through its two PMOS devices in series.

Too many devices for the loop run
   The first cut had about 370 transistors, which made each step of the loop run expensive. A 2-bit count and decode replaced the general 3-bit program and 2-bit swallow counters.

Trim codes outside the DAC at the crossed corners
   Over the three corners and the four crossings the lock points' Kvco/f spans 2.84:1 (extracted ring), and I_u·(16 + code) holds only 1.94:1, so the codes ran from -3 at ss, 1.71 V and -40 C to 22 at ff, 1.71 V and 125 C. The DAC became I_u·(6 + code) with a 0.60 uA unit, 3.5:1 in all, which put every lock point of that converter between codes 1 and 13. The unit is now 0.48 uA (see Trim codes at the bottom with the second converter).

Bias and charge pump
--------------------

Wrong currents from multi-finger devices
   With these models the current per finger changes with ``nf`` at 0.5/4 um (0.39, 0.29, 0.12 and 0.41 uA for 1, 4, 8 and 16 fingers), so DAC bits 4 and 8 gave 1.15 and 0.94 uA. Both cells now repeat identical single-finger instances.

Fatal model parameter at ss
   A pfet of 0.42/20 um stops ngspice at ss ("Pclm not positive"). Two 0.42/8 um devices in series replace it.

Bias start-up stuck at ss, -40 C and 1.71 V
   The start-up shorted the PMOS and NMOS gates together, and there Vtn + \|Vtp\| is about VDD. It now pulls the PMOS gates low until a copy of the core's NMOS diode senses that the core has started.

Pump reference amplifier at its output limit at ss and -40 C
   Icp·R/VDD fell to 0.690. Low-threshold mirror devices brought it to 0.706.

Net charge of -0.4 fC per comparison
   The bench's up and upb were one inverter apart. Each signal now has its own two-inverter chain. Every 10 ps of skew between a steering signal and its complement costs about 0.1 fC.

Timestep too small at ss and -40 C
   Trapezoidal ringing through the 0 V ammeter of the pump bench. A 50 ohm wire between ammeter and filter fixed it.

DAC 3.6% low at its top code with a doubled unit
   With 8 reference units the unit current doubled to 0.60 uA, and the units of 0.5/4 um then sat about 30 mV above saturation, so code 15 came out 2.0% low at tt and 3.6% low at ff. Units of 1/4 um (the former current density) and cascodes of twice the width brought it to 0.65% and 1.02%.

Slow settling after a code change
   1/8 um DAC units gave a time constant of about 40 ns. 0.5/4 um units fixed it.

Detector, reference buffer and preset
-------------------------------------

Slow detector outputs
   A pass gate and latch hung on a 1 um NAND gave 400 ps edges and swallowed narrow pulses. The output stage now has strong drivers.

Reset pulse of 1.1 ns
   Long-channel delay inverters in the reset path made the pulse long and corner-sensitive. A single reset gate a detector gave 217 to 290 ps over the corners. The pulse is now set by two short inverters after that gate (next entries), and runs from 219 ps at ff to 376 ps at ss.

Rising and falling pulses 52 ps apart
   The input order of the NAND that ORs the two detectors favoured one of them. The NAND now has two stacks in swapped order.

Timestep too small at a source breakpoint
   A maximum step that divided the stimulus edge times exactly stopped ngspice. The spur bench uses an 8.7 ps step.

Preset tap span 5.7% low
   The ladder's end switches were 78 and 141 ohm. They were widened and the end units shortened.

Preset leakage of 9 nA at ss and 125 C
   The floating ladder sits near 1.65 V and all three pass gates leaked into vctrl. Doubling the pass-gate length cut the leakage to 0.3 nA.

False offset of -150 ps in the spur bench
   The rising detector missed the first reference edge and stayed a cycle slipped against the fixed feedback clock. The bench now holds clr for the first nanosecond, as the loop bench holds it until the divider is released.

Biased offset search in the spur bench
   The drift of vc1 carried the R·C2 settling. The search now uses the charge-weighted drift (C1·vc1 + C2·vctrl).

Detector dead at ss and -40 C
   Each flop's keeper NMOS held node ``a`` at 0.53 V against the two series PMOS that arm it, so the flops never armed and the detector gave no pulses. The keepers are now 3 um long. The gain there was then 2.48, above the 2.4 of the row (next entry).

Detector gain 2.48 at ss and -40 C
   The late flop's short pulse ended sooner than the early flop's long one, because its b node came back faster against a keeper that had not fully flipped, and its OR gate's output never reached the rail. Together they added up to 138 ps to each comparison at ss and -40 C and 50 ps at tt. The b restore PMOS were doubled to 1.68 um, and a two-inverter delay after each reset gate now sets the pulse, which every pulse shares. The gain is 2.03 to 2.04 at every corner and at -40 C (pfd bench, schematic, design runs), and 2.17 to 2.25 at a 20 ps offset.

Spur bench passed a dead detector
   With no pump current the filter did not move, and the bench read a spur of -228 dBc. It now fails unless the filter's drift follows the feedback offset at half or more of 2·Icp/(T·(C1 + C2)).

Closed loop
-----------

Loop run too long for a corner
   The first closed loop took 28 ms of CPU a time step (about 1.1 s a simulated nanosecond, 500 transistors at 4.5 Newton iterations a step), so 4 us would have taken 80 minutes. The KLU solver and device bypass brought it to about 0.55 s a nanosecond. The divider's first cut was cut from about 370 to 225 transistors for the same reason. Device bypass was later dropped, because it broke the charge balance on the extracted ring (Ring layout).

First phase error of 1.2 ns instead of 2 ns
   The divider starts counting on the first clock edge after rst falls, which comes anywhere in the next ring period. The release is now half a ring period later, so the first comparison lands near 2 ns on average.

Loop bench stopped before printing power
   The deck's stop time was written with six digits, 5 ps short of the time that the bench's power window ended on, so the window fell outside the run at every corner. The bench now takes its windows from the simulated end time and writes the stop time with nine digits.

Transistor run past its time at ff
   The two-run loop bench's transistor run at ff passed its 28-minute limit with 20 cycles after the release, and again with 12, on a machine shared with other simulations. Its length was cut for this, and the cause of the ff deck's cost is not found yet.

Analog top without ref and fb
   The analog top brought out neither the buffered reference nor fb, which the logic's clock and fb inputs need, so the logic could not be connected to it as drawn. The benches had not shown it, because the logic runs against the model, which provides both. Both are now ports of ``cells/julock.sp``.

Model comparison 26.8% off at tt
   The model was started at 800 MHz at the secant's vctrl, where the loop's ring ran at 798.2 MHz. The model's lock point is now the ring's own frequency over the end of the hold, which gives 4.2% on the same records.

Settled error wandering by 25 ps
   The wander of the first loop's settled error is numerical. The whole transistor loop at tt wanders by 16.7 ps at reltol 1e-3 and by 2.5 ps at 1e-4, where the settled means also fall from about 30 ps to 1.6 and 7.7 ps. The tighter tolerance costs 2.1 times the CPU time, so the loop bench keeps 1e-3.

Settle run and transistor run in series over 30 minutes
   The settle run alone took 7.7 CPU minutes at tt. It now runs in a second process beside the transistor run, and its figures are printed even when the transistor run fails.

Clock edge lost at the release after a one-cycle hold
   With the transistor run's hold cut from three reference cycles to one, the ring's first clock edge at ff came 100 ps after rst fell and was not counted, so the first fb edge came a ring period late (2.75 ns of error instead of about 1.5 ns) and static_phase_ps read 164 ps instead of 99 ps. The release now comes 0.225 ns after the 2 ns step, which puts the first clock edge 0.5 to 0.8 ns after it at every corner, and the bench prints that gap as ``tran_release_edge_ps``.

Transistor run at ff half again as costly as at tt
   At ff and -40 C the whole deck took 6.7 Newton iterations a time point against 4.4 at tt, with the step at its 25 ps maximum at both. Removing one block at a time from a 40 ns copy of the deck traced it to the output buffers, and within them to the dummy driver, whose output carried only 2 fF of wire behind a 6/13 um inverter. The dummy now drives a 20 fF MIM capacitor, near the load of the divider's copy, which cut the ff run's iterations from 172,024 to 113,000 with its phase errors within 4 ps. The buffers' duty moved by less than 0.03 points and the loop's power rose by about 0.1 mW. The capacitor is a new device, so every mismatch sample after it draws other values, which moved the worst duty sample from 47.21 to 46.95% and the worst 25 MHz spur sample from -71.3 to -70.9 dBc.

Static phase read 199 to 312 ps on the degenerated converter
   The loop bench's charge balance counted C1·vc1 + C2·vctrl and left out the ring's input capacitance on vctrl, which the 1:1 converter's wider ``xmvi`` raised from 137 to 425 fF. That capacitance takes part of each comparison's charge, and the charge that moves through R from C2 to C1 after a comparison then reads as a net charge, so both zero-charge errors moved by about -200 ps and static_phase_ps read 257, 312 and 199 ps at tt, ss and ff. The balance now counts (C2 + C_vco)·vctrl, which gives 45, 50 and 51 ps, near the settle run's settled means. The previous converter's 137 fF had raised its figures by about 70 ps in the same way.

Noise budget's loop without the ring's input
   The noise bench shaped every source with the filter's nominal R, C1 and C2, scaled by a table of corner factors keyed by the corner's name, and left the ring's 425 fF input off vctrl, so its loop ran at 0.97 MHz where the model bench's ran at 1.01 MHz. It now measures the filter at the corner and adds the ring's input to C2, as the loop bench does, and the estimate at tt moved from 9.86 to 10.23 ps.

Settle run missed its drift test at tt
   On the degenerated converter the settle run at tt drifted by 10.8 ps between the two halves of its last 20 comparisons, over the 10 ps of the lock rule, so lock_typical and lock read 0. At reltol 1e-3 its settled error wanders by about 10 ps on a slow tail of about 1 us, and a rerun of the same deck at reltol 1e-4 gave 1.2 ps and settled in lock, for 1.4 times the CPU. The settle run now runs at reltol 1e-4.

Noise decks of the added paths stuck in their operating points
   The decks that hold each gate of the divider's clock path and of the output buffers' converter
   stages at its switching point first took 60 to 260 s a deck. With the clock held part way or
   high, the divider's dynamic flops left inner nodes floating or between states, and capacitors
   left behind on removed outputs made the matrix singular. The bias cell's start-up sent every DC
   point into gmin stepping, and the buffers' cross-coupled pairs regenerated when left balanced.
   The first clock gate is now swept in a copy of its flop alone, the other clock-path decks carry
   1 GOhm from every node to ground, the removed outputs take their capacitors with them, the
   buffers' bias gates are held at the bias cell's levels, and each cross-coupled partner is held
   at mid-supply. The noise bench takes 378 s of CPU at tt with the three added paths.

Measurement and model
---------------------

Drift bench stopped on a band that no longer reaches its target
   The first drift runs stopped with "outside the last pair" at ss and ff. A band held from one
   extreme to the other either topped out below its target at the top of the range or, at ff and
   1.89 V, ran above 600 MHz on its floor current alone, so the pair's chord was nearly flat and
   its crossing lay far outside the pair. The lock pairs now move for a third round, which reaches
   the bound, and a crossing past a bound is returned when the caller asks for it. The drift bench
   then takes the rail as the lock point, which reads as a -500 mV margin.

Drift sweeps read the ring before vtrk had settled
   After a step of vtrk the multiplier's steering gates settle for well over 100 ns (band 4 at tt,
   1.71 V and -40 C on the schematic: 747 MHz 10 ns after a step to 0.3·VDD, 727 MHz at 80 ns and
   still falling), while the ring sweeps count 8 ns after each step. The drift bench now runs each
   vtrk in a transient of its own, which starts from the operating point at that vtrk, and steps
   only band and vctrl inside a sweep, after which the ring settles within 0.1% in 10 ns.

Tone amplitude read 38% high
   A straight-line drift fit took part of every tone, so 1 mV at 50 MHz beside 10 mV at 25 MHz read up to 1.38 mV. The line and the tone are now fitted together under a raised-cosine weight.

Last comparison paired a cycle off
   A reference edge near the end of a record was paired with the wrong feedback edge, which failed the lock figure. Edges whose partner could lie outside the record are skipped.

Settling time read as 0.44 us
   The behavioural loop's error crosses zero and comes back from below. The settling time now uses the magnitude of the error.

Drift bench stalled at ff
   In the whole sign-off run of the second converter on the extracted ring, the drift bench at ff ran past signoff's 30 minute time-out. One transient, at 1.89 V and -40 C with band 1 at its start and vtrk at its preset, failed its operating point by gmin and source stepping, and ngspice then sat in its transient operating point. The same deck on the redrawn converter (the clamp's reference from the ``t40`` tap, 0.6 um degeneration) found its operating point by gmin stepping in seconds. In the next whole run on that converter every drift deck at ff converged, and the bench took 880 CPU s at ff. No deck of the bench has a bound on the transient operating point's run, so a deck that fails its operating point again would again run to the time-out.

Model
-----

First parameter of a model card dropped
   ngspice drops the first parameter of an OSDI model card written ``.model name module(p=...``, so the filter's R was ignored. Every card has a space before the parenthesis, and the phase-view test at three filter corners catches the slip.

OpenVAF crash and NaN
   OpenVAF crashed on a ``case`` inside a ``for`` loop, and an analog function that read its own return variable gave NaN. An if-else chain and a local variable replace them.

No operating point with a phase ramp
   The oscillator's phase ramps made the matrix singular at the operating point. The ramp is scaled by 1e-9 with a 1e-12 S leak, and its rate is gated by ``$abstime > 0``.

Trim constant of the logic behind the pump
   The logic kept the constant of a 0.265 uA unit (4.84) after the pump's unit moved to 0.30 uA, so it chose codes 8 and 9 where the rule gives 5 and 6, and the model's bandwidth sat near 1.25 MHz. The logic now holds 4.275, and a test compares its 256 thresholds with ``julock/trim.py``.

Lock pair read off centre
   When the model bench's secant point ran at a step bounded by the fastest tap (1.06 times the target), it read the ring 0.12% slow, so the Kvco pair sat 2 to 3 mV above the lock point. The secant point runs at 10 ps, and the pair moves once when it lies more than 1.5 mV off centre.

Pump current depending on its window
   The pump's static current rings on alternate 1 ns steps under trapezoidal integration in the down phases (-13.9 to +4.3 uA on ``i(vhold)``), so a mean over a clipped window read up to 0.7% from the pump bench's own mean. The model takes the pump bench's mean, so that both agree.

OpenMP barrier in every compiled model's load
   ngspice loads each compiled Verilog-A model inside an OpenMP region, and libgomp's barrier made futex calls at every iteration even with one thread, 36 to 40% of the CPU of a model run and of the logic bench. The model's own decks and the logic bench's runs now preload ``tb/openmp_serial.c``, which runs the region's body on the calling thread, with the same output to the last digit. The transistor decks and the settle run, whose cost is in their transistors, gained nothing from it and run without it.

Logic bench's outputs through one bridge
   The harness's 23 outputs went through one dac bridge, which clears a partial for every pair of its ports at every iteration. They go through four bridges of two to seven ports, and lock, written and failed stay digital.

Model bench threads raced on one netlist file
   A planted-fault run (``filter_half_resistor``) failed because two threads of the model bench wrote ``cells_merged.spice`` through one partial file named by the process id, which the threads share, and one thread's rename found the file gone. Each thread now names its own partial file by the process id and its thread, and ``tests/test_merge_fingers.py`` holds a test of six threads writing the netlist together, which fails on the former code.

Control logic
-------------

Logic bench's harness kept the old trim rule
   When the pump's unit moved to 0.48 uA, the logic took the new constant (GAIN_RANGE 2736) but the logic bench's harness kept its own copy of the rule, round(2.1375 / g) - 6, so the whole run of the second converter read logic_bench 15 with every calibrating case failed ("trim 5 on band 4 with gain 124, the rule gives 3"), and the planted wrong-way search could catch nothing. The harness now holds round(1368 / G) - 6, a test ties its constant to ``julock/trim.py`` as another ties the logic's, and the bench read 0 failures in 18 cases (``signoff sim signoff/julock.toml logic``).

fpre domain 4.6 ns short at the slow corner
   At the 2.37 ns fpre period the first routed logic missed setup by 4.58 ns at the slow corner. The platform's adder map built ripple chains of half adders, the 12-bit counts carried through their full width behind their saturation compares, and the falling-edge XOR sample fed an adder in half a period. The adder map is off, each count is held carry-save in 3-bit groups that the reference domain adds when it reads the count, the enables are registered a cycle ahead, and the sample is retimed, which leaves the behaviour unchanged cycle for cycle.

Half-period recovery check on the XOR sample
   The falling-edge flop that samples ref XOR fb had an asynchronous reset, which the timer checked in half an fpre period. The reset was taken off, since nothing reads the sample before a window has started.

Synthesis aimed at the wrong period
   The flow takes ABC's target from the first period in the SDC, which is set through a Tcl variable and was read wrong. The configuration sets ``ABC_CLOCK_PERIOD_IN_PS`` to 2370.

Ratio write froze the search
   The request branch re-entered search every cycle, because only the search's first step cleared the pending flag and that step never ran. The request branch now applies the ratio and clears the flag itself.

Lock glitch when the reference returns
   The watchdog's flag was acknowledged straight from its synchroniser, so it could clear a cycle before the stale lock flag dropped. It is now acknowledged from a sequencer flop set in the cycle that clears lock.

First false-lock case measured nothing
   Inverting the reference to the model only let the model's detectors settle half a period off their own reference, which is a true lock for the logic. The case now holds the divider's release to the reference rising edge.

Watchdog setup miss after the trim thresholds moved
   With the thresholds of I_u·(6 + code) the routed logic missed setup at the slow corner by 0.020 ns on the carry of the reference watchdog's binary counter, a placement shift. The watchdog now counts in a 7-bit LFSR whose next state is one gate deep, which gives 0.005 ns of slack there. An Icarus comparison against the binary counter over 659 watchdog trips found the same flag, lock and loss-of-lock events.

Logic bench at 1.45 s a simulated microsecond
   The model's 5 ps edge refinement dominated the bench. The logic bench sets ``ev_tres = 0`` and runs at 0.75 s a microsecond with the maximum step still 100 ps.

Noise budget
------------

Switching-point sweeps over 10 minutes
   The per-gate ``.dc`` sweeps forced gmin stepping at every point with the detector's latches and the divider's dynamic gates in the deck. The detector is replaced by its 20 fF input load, and the divider is left out of the reference buffer's decks.

Edges deck started with a detector set
   After the detector's reset path was changed, the operating point of the noise bench's edges deck left the falling detector's DN high, so the first comparison had no whole pulse pair and the bench stopped. The deck had never cleared the detectors. It now holds clr for the first nanosecond, as the detector bench does.

NaN thermal noise of a switch at ff
   At ff and -40 C the kit gives the fully-on ``xbias.xmlf`` a NaN thermal noise, which stopped the bench. The pump's noise is taken from the total and the flicker parts, and the log names the device.

Jitter split check stopped the bench at tt
   The check that the total jitter is the power sum of its sources, to 1e-9, stopped the first whole run with the multiplier and the tracking integrator as rows (``signoff sim signoff/julock.toml noise --corner tt``, extracted ring). Every source was finite and positive on the one offset grid. The integral's power-law rule is not linear in the spectrum: where sources of unlike slopes meet within a step of the offsets, the power law through their sum lies above the sum of theirs, and the summed spectrum read 2.3e-5 more power than the sources' figures together (0.15 fs of 13 ps), 2.2e-5 without the two new rows. On offsets ten times finer that excess falls a hundredfold while the sources' figures stay, so their power sum is the converged total. The total is now that power sum, and the check holds the summed spectrum's figure between it and the sources' power sum by the straight-line rule, two exact bounds.

Tracking integrator
-------------------

Constant-gm tail out of the window at ss and ff
   A weak-inversion pair on a constant-gm tail gives gm_t in proportion to 1/R, and the kit's corners move R and Ct up together at ss and down together at ff, so gm_t/Ct read 0.74 and 1.39 times its tt value. An xhigh_po reference resistor did not help, since ngspice applies none of the kit's xhigh_po temperature coefficient (about -0.25%/K in its model), which would also part silicon from simulation; the cell's reference resistors are res_high_po. The tail is now the square of a PTAT current over a resistor current, so gm_t goes as UT/(R·VDD).

Squarer at four times its current
   The translinear squarer's output device and its I_C device sat at over 1 V of drain voltage against the diodes' 0.4 V, and drain-induced barrier lowering at 2 um length lifted the output current fourfold. Cascodes now hold both at the diodes' drain voltage, and every loop device runs at one current density.

Preset over 1 us at ss
   The preset follower's 24 uA tail slewed 22 pF too slowly at ss (1.12 us). The tail is now 60 uA at tt, which presets in 0.52 us at ss.

gm_t spread under mismatch
   With 20 um2 devices in the reference and the squarer, ten mismatch seeds spread gm_t by 15% (one sigma), because the tail goes as the square of the reference current. The reference, squarer and tail mirror devices are now four times the area or more, which brought it to about 8%.

Reference stack out of headroom at ss and -40 C
   The squarer's stack of three low-threshold diodes left its NMOS sink 34 mV of drain voltage at the slow corner, 1.71 V and -40 C, and gm_t fell to 38 nS there. The squarer now runs at a quarter of its current density, which leaves the sink 0.14 V.

Reference that never started
   The beta multiplier's first start device had its gate on the VDD/6 tap, a few hundred millivolts under threshold, and a power-up run with the supply ramped from zero left the reference off for 200 us at tt and at -40 C, although every operating point had found it running. A weak pull-up against a copy of the reference current now drives the start device, and the bench ramps the supply of one instance and fails when its vtrk does not slew.

Tracking integrator
-------------------

Unity gain at the slow corner and -40 C
   On the PTAT-squared tail the tracking loop's unity gain in the drift run at ss read 0.76 to 0.97 kHz in the cases settled at -40 C and 1.44 to 1.94 kHz in those settled at 125 C (``signoff sim signoff/julock.toml drift --corner ss --schematic``, schematic), against 2 kHz ±25%. gm_t rises 1.49 times from -40 to 125 C at ss, and the converter's K_t/Kvco reads 1.19 to 1.65 at ss and -40 C against 1.39 to 1.89 at 125 C. A tail flat in temperature is no fix: it moves ss and ff at -40 C together, and between them R·Ct differs 1.77 times and K_t/Kvco 1.2 times, so any tail referred to a resistor of the kit leaves the two 2.7 times apart. A design with the tail raised 1.2 times and two offset pairs, so that the clamp gave 1.2 to 1.5 V/ms at the worst M, was tried and taken back (next note). The slow corner at -40 C is still under the window. The fix still to be made is a tail that follows the MIM capacitance, or a converter whose K_t/Kvco there matches the other corners.

Vtrk slew too low for the die ramp
   With a single pair the clamp was tied to gm_t by the pair's linear range of 2·n·UT, and at ss and -40 C vtrk slewed at 0.22 V/ms, so the drift run's ramp left vctrl 410 mV from V_mid (ramp_held 0, same run). Two offset pairs widened the linear range about 1.5 times and brought the ramp to 174 mV.

Offset pairs broke the settle run at ss
   The offset pairs slewed vtrk at 2.0 V/ms referred to vctrl at M's preset at ss. The search left the lock point 151 to 194 mV from V_mid at ss, the tracking slewed through the whole settle run, and the loop held a phase error of -549 ps, outside ±400 ps, so the loop bench read locked 0 at ss (``signoff run signoff/julock.toml``, extracted ring, loop bench at ss). The cell is back to the single pair at its earlier level (1.15 V/ms at ss). The die ramp and the turn-on of tracking ask for opposite slews; a clamp set apart from gm_t by a current limiter in the output mirror, with the ramp's demand of about 0.9 V/ms as its floor, is the fix still to be made.

Tracking multiplier
-------------------

These failures were met on the multiplier converter's schematic (commit "Give the vco a threshold-cancelled linear converter", runs ``signoff sim signoff/julock.toml ring|drift|trk --corner tt|ss|ff --schematic``). That converter is not in the released design, so each note gives the cause and the fix still to be made.

Slow settling after a step of vtrk or vctrl
   At tt, 1.71 V and -40 C on band 4, the ring took 100 to 150 ns to settle after a 0.1 V step of vctrl (936 MHz at 2 ns, 962.5 MHz from 120 ns), and longer after a step of vtrk. The present converter settles in under 10 ns. The slow nodes are the high-resistance ladder taps on the steering pairs' gates and the legs' internal nodes. The fix is lower-resistance taps, or a bypass capacitor on each tap, so that the vctrl-to-current pole lies well above 20 MHz.

M's top capped by the current clamp
   The clamp holds the ring's current at its value at band 7, vctrl = VDD, M at its preset and -40 C. At V_mid that caps M at 1.54 to 1.58, below the 1.71 that the ring needs when it is calibrated cold and heated at ss. So trk_margin read 0 at tt, ss and ff. The fix is a clamp level that follows temperature, or a converter whose I_0 rises hot, so that M trims less.

Kvco/f still moves with temperature
   With the tracking settled at V_mid, Kvco/f of a held band fell to 0.60 to 0.69 of its cold value when heated, against the 1.10:1 allowed, so drift_bandwidth read 0.59 to 1.72 MHz. G/I_0 is a ladder ratio, but the ring's exponent a and the tail headroom still move. The fix is still to be found.

k falls at the ends of M's range
   k = d ln M/d vtrk is 1.5 to 1.7 /V at the low end and 0.6 to 0.9 /V at the top, where the clamp starts to bind. So the tracking loop's unity gain spread from 0.6 to 3.6 kHz over the drift cases. At ss, epsilon_low read 1.030, outside 1 ± 0.025.

Unit-leg candidate without a clamp
   The ``units`` candidate of ``sizing/multiplier.py`` (schematic, ``python3 sizing/multiplier.py --corner tt|ss|ff``) meets epsilon and k at the three corners, but it has no current clamp, so nothing holds the ring below I_max at the top of M. Its lowest tap's pair device runs in triode while it feeds ``vbn`` (vsd - vdsat of -70 mV at ss). The fix still to be made is a clamp that starves the legs' pairs, a lowest tap no lower than vbn less a PMOS threshold, and the trk cell's preset and gm_t/Ct moved to its VDD/3 working point.

Second converter design
-----------------------

The second design kept the steered legs and changed the clamp, the range and the subtraction device (commits "Give the converter a clamp whose reference follows the ring's need with temperature ..." to "Restore G/I_0 to about 0.95 /V ..."). Its drift run at ss on the schematic (``signoff sim signoff/julock.toml drift --corner ss --schematic``, commit "Lengthen the subtraction mirror ...") read drift_margin 354 mV, trk_margin 18.9%, drift_peaking 1.00 dB, drift_bandwidth 0.69 to 1.92 MHz and ramp_held 0 (vctrl 410 mV off V_mid during the ramp). The notes below are what that run and its probes showed.

The clamp never clamped at -40 C
   The clamp's reference mirror ``xmcq2`` ran in triode at ss and -40 C, and the sense device ``xmcs`` had twice the degeneration of a sixteenth of the tail reference, so at vtrk = 0.9 VDD and vctrl = VDD the tail reached twice I_max. What had capped M at 1.54 to 1.58 was the end of the legs, not the clamp. The mirror is now 240/1 um on 30 mV of degeneration, the sense resistor is halved, ``xmsh`` is a wide low-threshold device, and a leg at the 0.8 VDD tap extends M to about 2.0. Half of the reference now comes from the constant-gm bias, which rises 1.54 to 1.56 times from -40 to 125 C, close to the 1.55 that the ring needs to hold a frequency. The clamp then sat at 1.06 to 1.23 times I_max at -40 C (ff to ss) and its current rose 1.39 to 1.40 times hot (``python3 sizing/clamp.py``, on the schematic, with the reference's ladder share from the ``t60`` tap of that time and 65 Ohm of degeneration).

Body effect in the threshold cancellation
   ``xmvm`` ran at 2.7 times the current density of ``xmvi`` and ``xmvh``, and ``xmvh``'s source sits 0.45 V above ``xmvm``'s, so the body effect left 0.1 V of threshold in I_0. I_0 then rose 14% from -40 to 125 C at ss while G fell 9%, and G/I_0 moved 1.09 to 1.28 times between the extremes (ss to ff). ``xmvm`` now has the width of the other two together, and ``xmpy`` and ``xmpy2`` are 2 um long so that vi's swing moves the subtracted current less; G/I_0 now moves 1.03 times at ss and 1.16 times at ff. The body effect of ``xmvh`` remains. An isolated p-well for the three followers, with each body tied to its source, is the fix still to be made.

Leg switching kicked the converter's taps
   The legs' steering pairs and the converter's followers shared one ladder, so each leg's switching kicked ``t50`` and ``t80`` by several millivolts for 100 ns, and the converter output settled to 0.88 of a vctrl step in 10 ns and to 0.98 in 50 ns. The followers now take their gates from a ladder of their own (``xrk0`` to ``xrk9``), and both ladders have 4 um steps. The converter output settles to 0.99 in 10 ns. The tail reference still overshoots by 3 to 5% for about 50 ns, from the upper legs' feed chain.

The ring's exponent falls with current
   With tracking settled at V_mid, Kvco/f of a band held from -40 C fell to 0.61 to 0.66 of its cold value at 125 C, and a band held from 125 C rose 1.33 to 1.47 times at -40 C. The converter moves G/I_0 only 1.03 times at ss, and epsilon is 0.92 to 1.03, so most of the change is the ring's own exponent a = d ln f/d ln I. On band 4 at ss it falls from 0.57 to 0.34 as the tail current rises from 0.65 to 1.8 mA at -40 C, and from 0.49 to 0.33 between 0.9 and 2.6 mA at 125 C (transients of the schematic ring with bias and both buffers, vctrl at VDD/2, vtrk stepped). A band held hot runs at 1.55 times the current it runs at cold, where a is 0.75 to 0.8 of its cold value. PMOS loads of 1.5 times the width (42/0.35 um) raise a at 2.1 mA hot from 0.38 to 0.45 and the ring's speed by 11% at the same current, which the extended range also needs, but band 0 then misses 600 MHz at ff unless the bank grows. That ring and bank change is the fix still to be made.

Second converter on the extracted ring
--------------------------------------

These failures were met in the whole sign-off run of the second converter on the extracted ring (``signoff run signoff/julock.toml`` and ``make crossings``), and fixed in the design.

Trim codes at the bottom with the second converter
   The second converter has a higher Kvco/f than the degenerated converter before it, and with the 0.60 uA unit the run gave trim_margin 0 at tt and ss and at slow_cold, slow_rc_low and fast_rc_high, with exact codes of -0.42 to 9.14 over the three corners and the four crossings. The pump's unit is now 0.48 uA, from ten reference units on the bias cell's 4.8 uA, so the trim constant is 2.1375 uA/V times 0.6 V over 0.48 uA, 2.671875, the code round(1368/G) - 6 with G = round(512 g), and the logic's GAIN_RANGE 2736 (was 2188). Stored gains of 64 to 248 give usable codes (were 51 to 198): code 15 at G of 64 to 66 and code 0 at 211 to 248. The same lock points then lie at exact codes 0.98 to 12.92, computed from those runs' tuning tables and not from a new run. The crossings' ring bench run again with the new unit (``signoff sim crossings/julock_crossings.toml ring --corner slow_cold`` and ``--corner slow_rc_low``, extracted ring) gave trim_margin 1 at both, with codes 1 to 8 at slow_cold.

Tail headroom at the crossed cold corners
   At V_mid with M at the top of its range (ring bench figure ``tail_headroom_m_top_mv``) the tails kept 42.8 mV at slow_cold and 49.6 mV at slow_rc_low, against the project's 50 mV. Feeding the current clamp's reference from the lower ``t40`` tap left them at 42.9 and 49.9 mV, since at V_mid with the largest M the tail current is set by M and not by the clamp. The tails and the tail reference ``xmbn`` now sit on two 0.6 um ``res_high_po_5p73`` in parallel, about 53 Ohm, in place of two 1 um, 65 Ohm. The kit's heads give most of the resistance: one resistor reads 129 Ohm at 1 um, 107 Ohm at 0.6 um and 101 Ohm at 0.5 um (an ngspice operating point of the kit's model at tt). Two 0.5 um resistors read 55.5 and 62.0 mV, but Magic's DRC flagged their bodies (P+ poly.1a). With 0.6 um the tails keep 52.1 and 59.1 mV (``signoff sim crossings/julock_crossings.toml ring --corner slow_cold`` and ``--corner slow_rc_low``, extracted ring), and ``signoff run signoff/julock_ring.toml`` ends ``SIGNOFF PASS`` on the redrawn cell. The cost is gm·R of about 0.65 in place of 0.8, so the mirror's flicker current is divided by about 1.65 in place of 1.8. The noise bench has not been run on this change yet.

M's range grew with the shorter degeneration
   The trk bench ends M's range at 0.8 VDD or where the tail at V_mid comes within 90% of the grid's largest tail, the clamp's level. With the 0.6 um degeneration that point moved past 0.8 VDD, so m_high rose from 1.54 to 1.85 at tt and from 1.55 to 2.19 at ss, and epsilon_high and the tracking loop's unity gain are now read where the upper legs are all on: epsilon_high 0.967 at tt and 0.900 at ss, unity_khz_high 1.34 and 1.28 kHz (whole run ``signoff run signoff/julock.toml``, extracted ring). Feeding the clamp from ``t60`` again gave the same figures (``signoff sim signoff/julock.toml trk --corner tt|ss --schematic``), so the clamp's tap is not the cause. The drift bench's settled M stays 16 to 19% inside the range at every corner. The fix, not yet made, is a multiplier whose legs stay proportional up to the range's top, or a vtrk range that the integrator itself bounds at the need plus 10%.

