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

Corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C). The figures of `signoff/julock.toml` below were printed by its last whole sign-off run (`.ci/run` on a clean clone of the previous release), whose schematics and benches this release keeps (the model bench now runs its block measurements side by side, which gave the same figures at tt). Each names the bench that made it and its view: schematic (transistors with estimated wire loads, simulated in ngspice with the kit's models), extracted, model, or estimate. The whole CI run of this release was not completed (see the closing paragraph of this section).

| row | limit | tt | ss | ff | bench, view | status |
|---|---|---|---|---|---|---|
| band_low (MHz) | ≤ 600 | 426.9 | 350.1 | 537.6 | ring, schematic | met |
| band_high (MHz) | ≥ 800 | 1217.9 | 919.1 | 1603.8 | ring, schematic | met |
| band_overlap (%) | ≥ 10 | 56.5 | 48.2 | 59.5 | ring, schematic | met |
| bandwidth (MHz) | 0.7 to 1.4 | 1.08 | 1.13 | 0.95 | model | met |
| peaking (dB) | ≤ 1.5 | 0.85 | 0.68 | 1.14 | model | met |
| lock_time (µs) | ≤ 20 | 14.7 | 11.7 | 13.2 | model | met |
| jitter (ps rms) | ≤ 15 (stretch 12) | 24.5 | | | noise, estimate | unmet (pending) |
| spur_25m (dBc) | ≤ -35 | -75.2 | -74.0 | -82.0 | spur, schematic | met |
| spur_50m (dBc) | ≤ -35 | -87.7 | -85.5 | -101.4 | spur, schematic | met |
| spur_25m_mismatch, spur_50m_mismatch (dBc) | ≤ -35 | worst -65.5 and -84.1 over 10 samples | | | spur, schematic | met |
| static_phase (ps) | ≤ 200 | 143.1 | 60.6 | 59.0 | loop transistor run, schematic | met |
| duty (%) | 45 to 55 | 50.01 | 50.84 | 49.67 | buf, schematic | met |
| duty_mismatch (%) | 45 to 55 | 47.98 to 51.84 over 20 samples | | | buf, schematic | met |
| power (mW) | ≤ 30 | 7.94 | | | loop transistor run, schematic | met |
| lock_typical | 1 | 1 | | | loop, both runs | met |
| lock | 1 | 1 | 1 | 1 | loop, both runs | met |
| model_agreement (%) | ≤ 20 | 4.2 | 6.4 | 3.0 | loop, model against schematic | met |
| logic_bench (failures) | 0 | 0 | | | logic, model with the RTL | met |
| logic_cases | ≥ 6 | 14 | | | logic, model with the RTL | met |
| reset_known (unknowns) | 0 | 0 | | | reset, RTL in Icarus | met |
| route_clean, slack_slow, slack_fast | | | | | flow | not built (pending) |
| band_high_drawn (MHz), `julock_ring.toml` | ≥ 800 | 1207.7 | 902.4 | 1604.1 | ring (band 7 only), extracted | met |

The project adds rows of its own:

| row | limit | tt | ss | ff | bench, view | status |
|---|---|---|---|---|---|---|
| detector_gain | 1.6 to 2.4 | 2.19 | 2.23 | 2.17 | pfd, schematic | met |
| detector_gain_cold (at -40 °C) | 1.6 to 2.4 | 2.25 | 2.48 | 2.17 | pfd, schematic | unmet at ss (pending) |
| divider_cases (failed cases) | 0 | 0 | 0 | 0 | div, schematic | met |
| pump_match (%) | ≤ 5 | 0.20 | 0.36 | 0.31 | pump, schematic | met |
| pump_dump (mV) | ≤ 20 | 0.58 | 0.89 | 0.54 | pump, schematic | met |
| trim_margin (codes) | ≥ 1 | 2 | 2 | 3 | ring, schematic | met |
| detectors_active | 1 | 1 | 1 | 1 | loop transistor run, schematic | met |

The drawn ring passes `signoff run signoff/julock_ring.toml` on its own (`SIGNOFF PASS`: no DRC violation in either deck, an LVS match, 1500 fF of extracted wiring, band_high_drawn met, and the planted missing bank contact caught by lvs). A run of `signoff/julock.toml` with the extracted ring in every bench, on a clean clone, met the band, overlap, trim, model, spur and noise figures on the extracted ring (band_low 438.0/355.6/556.4 MHz, overlap 57.6/50.6/59.6%, bandwidth 0.95/1.06/0.98 MHz, peaking 0.93/0.72/1.12 dB, lock time 14.7/11.7/11.7 µs, jitter 21.8 ps at tt, an estimate), but the loop bench's transistor run missed static_phase (246 and 355 ps) and model_agreement (21.2 and 23.3%) at tt and ss and passed 33 CPU minutes at ff without finishing, so that run was stopped and the configuration keeps the schematic with wire estimates (`doc/failures.rst`, `extracted_in_loop` in `signoff/pending`). The whole CI run of this release on the committed state was not run to its end in the time available.

The last whole run ended `SIGNOFF OPEN` (every miss is on the pending list) and took 77 minutes on 8 cores, against the 30 minutes aimed at. The loop's two runs (`doc/loop.rst`) locked at every corner: trim codes 2, 3 and 7 (band 5, 7 and 2), settle runs settled in lock, and transistor runs with 2M divider clocks in each of 11 fb periods and a correction of the right sign. The transistor runs took 798, 505 and 548 CPU seconds at tt, ss and ff and the settle runs 535, 519 and 523. The static phase figure at tt (143 ps) is the charge-balance fit of a 12-cycle run that starts 2 ns off, while the settle run's settled means are 8 and 16 ps.

Other figures: over every band that can hold each ratio from 600 to 800 MHz the trim code stays within 2 to 11 (ring bench). Icp at code 7 is 6.89, 5.60 and 8.43 µA at tt, ss and ff, with Icp·R/VDD of 0.722, 0.722 and 0.721 (pump bench). At the crossed corners (`doc/crossings.rst`, run on the first converter) every block works and the band, duty, spur, divider and pump rows hold, but the trim's range does not (margin -2 slow and cold, -8 fast and hot, -3 fast with high R and C), and the detector gain reaches 2.48 slow and cold.

The whole transistor loop, run for 100 reference cycles at tt outside CI (`make loop-full`), settles from a 2.4 ns error to within 25 ps in 1.6 µs. Its settled error wanders by about 17 ps at ngspice's default relative tolerance of 1e-3 and by 2.5 ps at 1e-4, so the wander of the first loop was numerical (`doc/loop.rst`).

## Use

Two commands set up and run everything on a fresh machine with the tools listed below:

| command | does |
|---|---|
| `make` | installs the Python packages (`requirements.txt`), compiles the model's Verilog-A with OpenVAF and the logic with Verilator, lints and synthesises the logic, builds the sizing tables and the ring's GDS, and runs the model bench and the settle run at tt, printing their figures (about 15 minutes on two cores) |
| `make test` | runs the pytest suite, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

Other targets: `make loop` runs the loop bench at tt (both runs and the model comparison); `make loop-full` runs the whole transistor loop for 100 reference cycles at tt (`RELTOL=1e-4` for the tight run); `make logic` runs the logic and reset benches; `make corners` runs the block benches and the loop at tt, ss and ff; `make crossings` runs the block benches at the crossed corners; `make plots` remakes the plots in `doc/` from the last bench runs; `make sizing` writes the gm/ID and delay tables to `build/sizing/`.

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Verilator, Icarus Verilog, Yosys with read_slang, Magic, Netgen, KLayout (the klayout module of `$PYTHON_EXE` renders the layout plot), Python 3.11 with gdstk and the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off tool that judges every row of the specification over corners and mismatch. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`), which is the state of this release.

## Repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file; `julock.sp` is the analog top |
| `layout/` | `vco.py`, the gdstk script that draws the ring (`make gds` writes `build/gds/vco.gds`) |
| `rtl/` | `julock_ctrl.sv`, the control logic |
| `tb/` | the logic's d_cosim harness and wrapper, its case scripts and the Icarus reset test |
| `benches/` | ngspice decks and the Python command benches that fill, run and measure them |
| `model/` | Verilog-A oscillator and divider, filter and pump, the event and phase-domain views, `loop.py` |
| `julock/` | Python measurement code, the trim rule, block measurements, the model runner and the ngspice runner |
| `sizing/` | gm/ID and delay sweeps that write tables to `build/sizing/` |
| `crossings/` | the configuration for the crossed R and C corners |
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
- `doc/design_review.rst`: the faults found in the plan and what covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- Plots: `doc/layout_vco.png` (the drawn ring), `doc/tuning_tt.png` (tuning curves at tt, extracted ring), `doc/lock_tt.png` and `doc/lock_tt_tight.png` (the whole transistor loop at tt), `doc/phase_noise_tt.png` (phase noise by source at tt, an estimate).
