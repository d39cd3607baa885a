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

Corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C). The figures below were printed by `signoff run --release` of both configurations on a clean clone of this release's design (commit "Name the three recorded converter runs as the drift rows' attempts", 8 cores, 2026-12-22), and equal those of the design runs named in `doc/`. Each names the bench that made it and its view. Every bench that holds the ring simulates the drawn ring's extraction with the other blocks' schematics (transistors with estimated wire loads, simulated in ngspice with the kit's models); model and estimate mark figures of the behavioural model and of the noise budget. The full table, with the project's own rows, is in `doc/datasheet.rst`.

| row | limit | tt | ss | ff | bench, view | status |
|---|---|---|---|---|---|---|
| band_low (MHz) | ≤ 600 | 439.4 | 356.0 | 558.8 | ring, extracted ring | met |
| band_high (MHz) | ≥ 800 | 1218.2 | 904.5 | 1626.3 | ring, extracted ring | met |
| band_overlap (%) | ≥ 10 | 58.5 | 51.7 | 60.3 | ring, extracted ring | met |
| bandwidth (MHz) | 0.7 to 1.4 | 1.01 | 1.14 | 1.05 | model, fitted to the extracted ring | met |
| peaking (dB) | ≤ 1.5 | 0.95 | 0.74 | 1.13 | model | met |
| lock_time (µs) | ≤ 20 | 14.7 | 11.7 | 11.7 | model | met |
| jitter (ps rms) | ≤ 15 (stretch 12) | 10.23 | | | noise, extracted ring, estimate | met, stretch met |
| spur_25m (dBc) | ≤ -35 | -79.3 | -78.0 | -85.1 | spur, extracted ring | met |
| spur_50m (dBc) | ≤ -35 | -102.4 | -102.9 | -101.3 | spur, extracted ring | met |
| spur_25m_mismatch, spur_50m_mismatch (dBc) | ≤ -35 | worst -70.4 and -91.9 over 10 samples | | | spur, extracted ring | met |
| static_phase (ps) | ≤ 200 | 44.2 | 46.8 | 49.2 | loop transistor run, extracted ring | met |
| duty (%) | 45 to 55 | 49.99 | 50.79 | 49.67 | buf, extracted ring | met |
| duty_mismatch (%) | 45 to 55 | 48.33 to 52.59 over 20 samples | | | buf, extracted ring | met |
| power (mW) | ≤ 30 | 10.96 | | | loop transistor run, extracted ring | met |
| lock_typical | 1 | 1 | | | loop, both runs | met |
| lock | 1 | 1 | 1 | 1 | loop, both runs | met |
| model_agreement (%) | ≤ 20 | 3.5 | 4.1 | 4.5 | loop, model against the extracted ring | met |
| logic_bench (failures) | 0 | 0 | | | logic, model with the RTL | met |
| logic_cases | ≥ 6 | 14 | | | logic, model with the RTL | met |
| reset_known (unknowns) | 0 | 0 | | | reset, RTL in Icarus | met |
| route_clean (violations) | 0 | 0 | | | flow, routed logic | met |
| slack_slow, slack_fast (ns) | ≥ 0 | 0.005 and 0.155 | | | flow, routed logic, 5% derate | met |
| band_high_drawn (MHz), `julock_ring.toml` | ≥ 800 | 1218.4 | 904.7 | 1626.7 | ring (band 7 only), extracted | met |

The project's own rows (detector gain 2.03 to 2.04 at every corner and at -40 °C, divider cases, pump match and dump, trim margin 3, 3 and 4, tail headroom 244, 203 and 310 mV, detectors active) are met, and listed in the datasheet, except the three drift rows.

The drift rows are not met. With the band and trim that the logic picks at one temperature extreme held at the other (the drift bench, `doc/drift.rst`), a band chosen cold for 800 MHz cannot reach 800 MHz hot inside the compliance range at 1.89 V at any corner, so the loop would run vctrl to the rail (drift_margin -500, -422 and -500 mV at tt, ss and ff), and the lock points that stay in range run at 0.52 to 1.72 MHz of bandwidth. The diode-loaded ring needs about 1.55 times the current hot for one frequency, and no resistor of the kit gives the converter's slope that temperature coefficient. Three converter changes were run and recorded (`doc/drift_runs/`), none met the rows, and the rows stand in `signoff/pending` as out of reach in this design. A converter that scales its output with temperature through a current multiplier, or delay cells with a regulated swing, is the change that remains.

The ring's converter runs a 1:1 tail mirror with 53 Ω of degeneration under the reference and under each tail (`doc/ring.rst`). The noise bench estimates 10.23 ps at tt on the extracted ring, against 21.8 ps for the previous 1:3.3 mirror, whose reference's flicker noise moved all four tails at once (`doc/noise.rst`). The converter carries 10/3 of its former current for it, which raised power from 9.14 to 10.96 mW at tt. The pump's trim is I_u·(6 + code) with a 0.48 µA unit, 3.5:1 against the former 1.94:1, so that every lock point at the three corners and at the four crossed corners trims inside the code range (`doc/logic.rst`, `doc/model.rst`).

The loop's two runs (`doc/loop.rst`) locked at every corner: trim codes 4, 4 and 5 from the logic's counted gain (band 4, 7 and 2), settle runs settled in lock, and transistor runs with 2M divider clocks in each of their fb periods and a correction of the right sign. The transistor run holds reset for one reference cycle and runs eleven after the release. static_phase now counts the ring's input capacitance on vctrl with the filter's C2 in the charge balance. Leaving it out biased both zero-charge errors, by about 70 ps with the previous converter's 137 fF and by up to 260 ps with the new converter's 425 fF. The settle run runs at reltol 1e-4, since at 1e-3 its numerical wander alone took the drift test to 10.8 ps at tt, over the 10 ps allowed (`doc/failures.rst`).

The release run, `signoff run --release` on each configuration (clean clone of the commit named above, 8 cores, 2026-12-22, 1362 s and 40 s), ended:

```
SIGNOFF OPEN julock (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS julock_ring: 6 passed; not applicable: lef, rebuilt, goals
```

`signoff/julock.toml` is open on the three drift rows alone (spec 32 of 35 rows, and the three planted faults caught). They stand in `signoff/pending` as out of reach in this design, each naming its three recorded design runs, so `julock` is not signed off. `signoff/julock_ring.toml` passes (the drawn ring's DRC, LVS, extraction, row and fault). The crossed corners (`make crossings`, `signoff run crossings/julock_crossings.toml`, outside CI) ended `SIGNOFF PASS` on the design before the divider's direct reset, with trim margins of 1 to 3 and tail headroom of 86 mV and more. The divider bench was run at the four crossings after that change, with no failed case (`doc/crossings.rst`).

The whole transistor loop on this release's design, with the drawn ring's extraction, run for 100 reference cycles at tt outside CI (`make loop-full`), locks from a 1.7 ns error with a static phase of 7.1 ps and 10.91 mW at ngspice's default relative tolerance of 1e-3, and of 8.2 ps at 1e-4, where the loop's slow tail keeps it outside 25 ps of its final error until 1.84 µs (`doc/loop.rst`, `doc/lock_tt.png`).

## CI

`.ci/run` installs what it uses, runs `make test` (the builds, pytest and `signoff run` on each configuration) and ends with a line `ci time: N s on C cores, cpu M core-minutes`, the CPU being the user and system time of every process that the run waited for. Every command bench prints `cpu_s`, the CPU of its own simulations and tools. The aim is 30 minutes on 8 cores, with total CPU under 220 core-minutes, the planted faults under 20 of it, and no bench run over 25 minutes.

A `.ci/run` on a clean clone of this release's design (commit "Record the release run", 8 otherwise idle cores, 2026-12-22) took 1436 s and 165.3 core-minutes. The spec check of `signoff/julock.toml` took 1170 s, its faults 200 s, and `signoff/julock_ring.toml` about 50 s. Its benches' CPU (`cpu_s` of each run, wall time from each run's log):

| bench | runs | CPU a run (s) | core-minutes | longest run (min) |
|---|---|---|---|---|
| loop | tt, ss, ff | 624 to 693 | 32.8 | 8.3 |
| spur | 3 corners, 10 samples | 121 to 143 | 28.5 | 2.8 |
| drift | tt, ss, ff | 460 to 487 | 23.9 | 5.3 |
| buf | 3 corners, 20 samples | 37 to 49 | 16.1 | 0.9 |
| flow | one | 692 | 11.5 | 6.7 |
| ring | 3 corners | 202 to 224 | 10.6 | 6.0 |
| model | 3 corners | 152 to 167 | 8.1 | 3.0 |
| noise | tt | 444 | 7.4 | 6.6 |
| div | 3 corners | 97 to 105 | 5.0 | 2.5 |
| pfd | 3 corners, and 3 at -40 °C | 28 to 33 | 3.1 | 0.9 |
| logic | one | 141 | 2.3 | 1.7 |
| pump | 3 corners | 22 | 1.1 | 0.6 |
| reset | one | 0.2 | 0.0 | 0.0 |
| spec check in all | 63 runs | | 150.3 | |
| fault: filter resistor halved (model) | 3 corners | 139 to 155 | 7.3 | 1.7 |
| fault: wrong-way search (logic) | one | 168 | 2.8 | 1.6 |
| fault: falling detector uninverted (pfd) | 3 corners | 29 to 31 | 1.5 | 0.5 |
| faults in all | 7 runs | | 11.7 | |

The rest of the 165.3 core-minutes went to the builds, pytest and the drawn ring's configuration. By its CPU, the same run would take about 85 minutes on two cores. Against the previous release's run (1269 s, 129.9 core-minutes), the drift bench adds 23.9 core-minutes and about 170 s of wall time, the noise bench's three added paths about 1 core-minute, and the other benches ran 5 to 15% longer a run on decks that did not change, apart from the divider's, which is the spread between runs on this machine.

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
