# julock

julock is an integer-N charge-pump PLL on SKY130 that multiplies a 25 MHz reference to 600 to 800 MHz in steps of 50 MHz, for the core clocks of a many-core accelerator. It runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 °C.

Two tri-state phase-frequency detectors, one on rising and one on falling reference edges, have their UP and DN outputs ORed. The loop therefore compares twice per reference cycle, at 50 MHz, and the detector gain is Icp/π instead of Icp/2π, which halves the pump current needed for a given bandwidth. Control logic calibrates the gain of each oscillator band from counts at three preset control voltages, searches the band for the chosen ratio, and sets the pump's 4-bit trim so that Icp·Kvco/f holds its design value, which holds bandwidth and damping over corners.

```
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
```

Every analog block is a hand-written SPICE subcircuit of SKY130 devices under `cells/`, with junction areas on every device and estimated wire loads as `cw_*` capacitors. The ring oscillator with its band bank (`vco`) is drawn by a gdstk script, `layout/vco.py`, matching `cells/vco.sp`. It is checked and extracted through `signoff/julock_ring.toml`, and every bench of `signoff/julock.toml` that holds the ring simulates its extraction. `cells/julock.sp` is the analog top. The logic is `rtl/julock_ctrl.sv`. The behavioural model (`model/`) has an event view, in which the logic runs in ngspice through d_cosim and Verilator, and a phase-domain view for the closed-loop response.

## Results

Corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C). The figures below were printed by `signoff run` of both configurations in `bash .ci/run` on a clean clone of the commit "List the rows still open after the whole run of the second converter on the extracted ring, ..." (8 cores, 2026-12-22), and the full table with every row is `doc/results.rst`, generated from the same run. Each names the bench that made it and its view. Every bench that holds the ring simulates the drawn ring's extraction with the other blocks' schematics (transistors with estimated wire loads, simulated in ngspice with the kit's models); model and estimate mark figures of the behavioural model and of the noise budget. The full table, with the project's own rows, is in `doc/datasheet.rst`.

| row | limit | tt | ss | ff | bench, view | status |
|---|---|---|---|---|---|---|
| band_low (MHz) | ≤ 600 | 407.4 | 320.5 | 527.8 | ring, extracted ring | met |
| band_high (MHz) | ≥ 800 | 1198.2 | 857.3 | 1634.9 | ring, extracted ring | met |
| band_overlap (%) | ≥ 10 | 69.9 | 65.5 | 70.7 | ring, extracted ring | met |
| bandwidth (MHz) | 0.7 to 1.4 | 1.07 | 1.05 | 0.96 | model, fitted to the extracted ring | met |
| peaking (dB) | ≤ 1.5 | 0.92 | 0.78 | 1.22 | model | met |
| lock_time (µs) | ≤ 20 | 14.98 | 16.58 | 13.50 | model, ratio change with tracking on | met |
| jitter (ps rms) | ≤ 15 (stretch 12) | 13.39 | | | noise, extracted ring, estimate | met, stretch not met |
| spur_25m (dBc) | ≤ -35 | -78.5 | -77.5 | -85.8 | spur, extracted ring | met |
| spur_50m (dBc) | ≤ -35 | -100.3 | -128.4 | -100.7 | spur, extracted ring | met |
| static_phase (ps) | ≤ 200 | 65.8 | 45.6 | 76.0 | loop transistor run, extracted ring | met |
| duty (%) | 45 to 55 | 49.98 | 50.78 | 49.66 | buf, extracted ring | met |
| power (mW) | ≤ 30 | 12.41 | | | loop transistor run, extracted ring | met |
| lock | 1 | 1 | 1 | 1 | loop, both runs with trk in transistors | met |
| model_agreement (%) | ≤ 20 | 5.7 | 12.5 | 4.8 | loop, model against the extracted ring | met |
| drift_margin (mV) | ≥ 50 | 352 | 353 | 353 | drift, extracted ring | met |
| drift_bandwidth (MHz) | 0.7 to 1.4 | 0.62 to 1.87 | 0.67 to 1.95 | 0.58 to 1.95 | drift, extracted ring | not met (pending) |
| drift_peaking (dB) | ≤ 1.5 | 1.29 | 1.06 | 1.65 | drift, extracted ring | not met at ff (pending) |
| ramp_held | 1 | 1 | 0 | 1 | drift, phase-domain view from the extracted ring's measurements | not met at ss (pending) |
| logic_bench (failures), logic_cases | 0, ≥ 6 | 0, 18 | | | logic, model with the RTL | met |
| route_clean, slack_slow, slack_fast (ns) | 0, ≥ 0 | 0, 0.076, 0.158 | | | flow, routed logic | met |
| band_high_drawn (MHz), `julock_ring.toml` | ≥ 800 | 1198.8 | 857.9 | 1635.6 | ring (band 7 only), extracted | met |
| the 1000 MHz rows (lock_1g to model_agreement_1g) | | | | | | not built yet (pending) |

The project's own rows: detector gain 2.03 at every corner, divider cases, pump match and dump, trim margin 1, 1 and 2, tail headroom 153, 116 and 207 mV, the tracking integrator's offset (2.3 to 2.8 mV) and droop (0.13 mV at most), trk_margin 19.4, 19.4 and 16.3% are met. Not met, and in `signoff/pending` with their figures: trk_epsilon_low at ss (1.030), trk_epsilon_high at tt and ss (0.967, 0.900) and trk_unity_high at tt and ss (1.34, 1.28 kHz), all read at the ends of M's range (`doc/trk.rst`).

A tracking path now holds the lock point through the die's temperature swing: in lock, the integrator trk drives vtrk from vctrl - VDD/2, and the converter's multiplier scales the ring's whole current by M(vtrk) (`doc/drift.rst`, `doc/ring.rst`, `doc/trk.rst`). Every settled lock point sits within a few millivolts of VDD/2, 352 mV inside the compliance range, where the release ran vctrl to a rail. The loop's bandwidth still moves with temperature, 0.58 to 1.95 MHz over the drift cases, because the ring's own exponent of frequency against current falls at the higher current a hot die needs; at ss the die ramp of 165 °C in 1 ms leaves vctrl 231 mV from VDD/2 and the phase 404 ps off. These rows stand in `signoff/pending` after three recorded converter designs (`doc/failures.rst`).

The ring's converter runs a 1:1 tail mirror with 53 Ω of degeneration under the reference and under each tail (`doc/ring.rst`), and the pump's trim is I_u·(6 + code) with a 0.48 µA unit (`doc/logic.rst`, `doc/model.rst`). The noise bench estimates 13.39 ps at tt on the extracted ring, within the 15 ps row and 1.4 ps over the 12 ps stretch row; the multiplier adds 3.1 ps and the shorter degeneration raised the tail mirror's share (`doc/noise.rst`).

The crossed corners (`make crossings`, outside CI) were run whole on this design: every 800 MHz row is met at the four crossings, with trim margins of 1 to 2 and tail headroom of 52 mV and more; its 1000 MHz rows of the spur and buf benches are not built yet (`doc/crossings.rst`).

The run ended:

```
SIGNOFF OPEN julock (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS julock_ring: 6 passed; not applicable: lef, rebuilt, goals
```

`signoff/julock.toml` is open (spec 37 of 55 items, and the three planted faults caught) on the rows listed in `signoff/pending`: the 1000 MHz rows that the extended range builds, and the drift and tracking rows above, so `julock` is not signed off. `signoff/julock_ring.toml` passes (the drawn ring's DRC, LVS, extraction, row and fault).

## CI

`.ci/run` installs what it uses, runs `make test` (the builds, pytest and `signoff run` on each configuration) and ends with a line `ci time: N s on C cores, cpu M core-minutes`, the CPU being the user and system time of every process that the run waited for. Every command bench prints `cpu_s`, the CPU of its own simulations and tools. The aim is 30 minutes on 8 cores, with total CPU under 200 core-minutes, the planted faults under 20 of it, and no bench run over 25 minutes.

A `.ci/run` on a clean clone of the commit "List the rows still open after the whole run of the second converter on the extracted ring, ..." (8 otherwise idle cores, 2026-12-22) took 2023 s and 207.2 core-minutes, and passed. That is over the plan's budget of 200 core-minutes and 30 minutes on 8 cores, by 7.2 core-minutes and about 4 minutes; the miss stands in `signoff/pending` (key ci_budget). By its CPU the same run would take about 104 minutes on two cores. A second clean-clone run, after the sizing scripts came to share one kit header (commit "Take the clamp tests' degeneration from the script's own value, ..."), passed in 1896 s and 200.3 core-minutes, with the same verdicts; the two runs show the spread from run to run on this machine. The spec check of `signoff/julock.toml` took 1452 s, its faults 444 s, and `signoff/julock_ring.toml` about 130 s. Its benches' CPU (`cpu_s` of each run; the longest run's wall time is read from its log's times):

| bench | runs | CPU a run (s) | core-minutes | longest run (min) |
|---|---|---|---|---|
| drift | tt, ss, ff | 826 to 917 | 42.9 | 10.3 |
| loop | tt, ss, ff | 656 to 762 | 35.3 | 9.8 |
| spur | 3 corners, 10 samples | 103 to 115 | 23.7 | 2.6 |
| buf | 3 corners, 20 samples | 34 to 62 | 18.5 | 1.3 |
| model | 3 corners | 234 to 285 | 13.0 | 5.1 |
| flow | one | 703 | 11.7 | 8.1 |
| ring | 3 corners | 186 to 206 | 9.7 | 5.6 |
| noise | tt | 436 | 7.3 | 5.9 |
| div | 3 corners | 113 to 117 | 5.7 | 3.2 |
| logic | one | 317 | 5.3 | 4.7 |
| trk | 3 corners | 62 to 126 | 4.7 | 2.4 |
| pfd | 3 corners, and 3 at -40 °C | 33 to 36 | 3.4 | 1.0 |
| pump | 3 corners | 16 to 17 | 0.8 | 0.5 |
| reset | one | 0.2 | 0.0 | 0.0 |
| spec check in all | 66 runs | | 182.0 | |
| fault: filter resistor halved (model) | 3 corners | 230 to 315 | 13.7 | 4.3 |
| fault: wrong-way search (logic) | one | 220 | 3.7 | 2.0 |
| fault: falling detector uninverted (pfd) | 3 corners | 33 to 38 | 1.8 | 0.6 |
| faults in all | 7 runs | | 19.2 | |

The rest of the 207.2 core-minutes went to the builds, pytest and the drawn ring's configuration. Against the release's run (165.3 core-minutes), the drift bench grew by 19 core-minutes (the tracking integrator's and the multiplier's measurements at each condition, the settled secant on vtrk and the die ramp), the model bench by 5 (the tracking path in both views), the loop bench by 2.5 (trk in transistors), the trk bench is new (4.7), and the noise bench stayed about level (7.3 against 7.4) since it now simulates the extracted ring with parallel fingers merged (`doc/noise.rst`). The benches that hold the ring take the merged netlist throughout (`julock/spice.py`), which kept the ring, spur and loop benches near their former CPU with the larger converter.

The previous release's run took 3379 s on 8 idle cores, about 410 core-minutes. The cuts, each keeping every row, corner, sample and fault:

- the spur, buf, loop and noise benches find their band by the logic's own search and their lock point by a short secant, six ring points against fourteen (`doc/ring.rst`), and the spur bench runs its first two drift offsets short and at twice the step;
- the model bench measures the ring at the logic's three taps a band, 24 points against 56, and runs fewer pump codes and shorter block runs (`doc/model.rst`);
- the loop bench's transistor run holds reset one reference cycle instead of three and runs eleven cycles after the release instead of twelve, its block measurements run beside it, and the output buffer's dummy driver now carries a load, which had made the ff run half again as costly as tt's (`doc/loop.rst`, `doc/failures.rst`);
- the model's and the logic bench's runs preload a serial OpenMP entry, and the logic bench's outputs go through small bridges (`doc/logic.rst`);
- the divider bench solves with KLU.

The ring bench keeps its 10 ps step, since at 1/50 of the fastest cycle its slopes moved by up to 0.24%, over the 0.1% allowed (`doc/ring.rst`).

## Use

Two commands set up and run everything on a fresh machine with the tools listed below:

| command | does |
|---|---|
| `make` | installs the Python packages (`requirements.txt`), compiles the model's Verilog-A with OpenVAF and the logic with Verilator, lints and synthesises the logic, builds the sizing tables and the ring's GDS, and runs the model bench and the settle run at tt, printing their figures (about 15 minutes on two cores) |
| `make test` | runs the pytest suite, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

Other targets: `make loop` runs the loop bench at tt (both runs and the model comparison); `make loop-full` runs the whole transistor loop for 100 reference cycles at tt (`RELTOL=1e-4` for the tight run); `make logic` runs the logic and reset benches; `make corners` runs the block benches and the loop at tt, ss and ff; `make crossings` runs `signoff run crossings/julock_crossings.toml`, the block benches and their rows at the four crossed corners, outside CI; `make flow` takes the logic through the stock OpenROAD flow (about 15 minutes on three threads); `make plots` remakes the plots in `doc/` from the last bench runs; `make sizing` writes the gm/ID and delay tables to `build/sizing/`.

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout (the klayout module of `$PYTHON_EXE` renders the layout plot), Python 3.11 with gdstk and the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off tool that judges every row of the specification over corners and mismatch. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`). In this release `signoff/julock_ring.toml` ends `SIGNOFF PASS` and `signoff/julock.toml` ends `SIGNOFF OPEN`, with `signoff/pending` holding only the three drift rows, which are out of reach in this design (`doc/drift.rst`).

## Repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file; `julock.sp` is the analog top |
| `layout/` | `vco.py`, the gdstk script that draws the ring (`make gds` writes `build/gds/vco.gds`) |
| `rtl/` | `julock_ctrl.sv`, the control logic |
| `flow/` | the OpenROAD-flow-scripts configuration, constraints and script for the logic |
| `tb/` | the logic's d_cosim harness and wrapper, its case scripts and the Icarus reset test |
| `benches/` | ngspice decks and the Python command benches that fill, run and measure them |
| `model/` | Verilog-A oscillator and divider, filter and pump, the event and phase-domain views, `loop.py` |
| `julock/` | Python measurement code, the trim rule, block measurements, the model runner and the ngspice runner |
| `sizing/` | gm/ID and delay sweeps that write tables to `build/sizing/` |
| `crossings/` | the configuration of the crossed corners and its locked limits |
| `signoff/` | `julock.toml`, `julock_ring.toml` (the drawn ring), the copies of the locked limits, and `pending` |
| `doc/` | block pages, design review, design failures, plots and their generators |
| `tests/` | pytest tests, planted faults (`tests/faults/`), and inputs the tests wrote (`tests/cases/`) |

## Documents

- `doc/datasheet.rst`: the reference manual for integrating julock, with pins, registers, operating conditions, start-up and the results table (`doc/results.rst`, written by `doc/results.py` from a whole sign-off run).
- `doc/ring.rst`: the ring oscillator, its band plan, layout and extraction, sweep windows and trim margin.
- `doc/loop.rst`: the loop bench's two runs, the whole transistor loop and their CPU time.
- `doc/model.rst`: the behavioural model, its views and parameters.
- `doc/logic.rst`: the control logic as a reference manual, with the logic bench's cases.
- `doc/noise.rst`: the noise budget and its jitter estimate.
- `doc/crossings.rst`: the block benches at the crossed corners.
- `doc/drift.rst`: the band and trim held through the temperature swing after lock, and why the drift rows are not met.
- `doc/design_review.rst`: the faults found in the plan and what covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- Plots: `doc/layout_vco.png` (the drawn ring), `doc/tuning_tt.png` (tuning curves at tt, extracted ring), `doc/lock_tt.png` and `doc/lock_tt_tight.png` (the whole transistor loop at tt), `doc/phase_noise_tt.png` (phase noise by source at tt, an estimate).
