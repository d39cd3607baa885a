# julock

julock is an integer-N charge-pump PLL on SKY130 that multiplies a 25 MHz reference to 600 to 800 MHz in steps of 50 MHz, for the core clocks of a many-core accelerator. It runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 °C.

Two tri-state phase-frequency detectors, one on rising and one on falling reference edges, have their UP and DN outputs ORed. The loop therefore compares twice per reference cycle, at 50 MHz, and the detector gain is Icp/π instead of Icp/2π, which halves the pump current needed for a given bandwidth. A 4-bit pump DAC and a banded ring let control logic hold bandwidth and damping over corners.

```
 ref 25 MHz    +-----------+ up,dn  +----------+ vctrl  +------------------+     +------+
 --[refbuf]--->| dual PFD  |------->| pump and |---+--->| V-to-I, 4-stage  |---->| obuf |--> clk_out
               | rise+fall |        | 4b DAC   |   |    | ring, 3b bank    |  |  +------+    100 fF
               +-----^-----+        +----^-----+  lpf   +--------^---------+  |  +------+
                     | fb 25 MHz         | icp    vpre           | ivco       +->| obuf |--+
               +-----+------------------------------------------+-----+         +------+  |
               | divider: TSPC 4/5 prescaler, P and S counters, toggle |<-------------------+
               +------------------------+------------------------------+
                                        | fpre (to the logic's counters)
                                        v
 +------------------------------------------------------------+     +------------------------+
 | control logic: sequencer, band search, trim, lock detector |---->| bias: constant-gm with |
 | and registers (not built yet)                               |     | start-up               |
 +------------------------------------------------------------+     +------------------------+
```

Every analog block is a hand-written SPICE subcircuit of SKY130 devices under `cells/`, with junction areas on every device and estimated wire loads as `cw_*` capacitors. `cells/julock.sp` is the analog top. The control logic, the behavioural model, the noise budget and the ring's layout are not built yet; they are listed in `signoff/pending`.

## Results

Every figure below comes from a transistor-level (schematic) simulation of the bench named, with the kit's models at the corner named. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C). A figure from the model or an extracted layout would say so; none exists yet.

The figures below were printed by one `signoff run signoff/julock.toml` on 8 cores, bench by bench. That run took about 70 minutes, most of it the three loop runs side by side. The loop's figures after static_phase_ps were printed from that run's own waveforms by the mended measurement code, as `doc/loop.rst` explains. Every analog figure is from the schematic view, simulated in ngspice with the kit's models; no figure here comes from the model or an extracted layout.

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| band_low (MHz) | ≤ 600 | 420.8 | 345.8 | 529.9 | ring | met |
| band_high (MHz) | ≥ 800 | 1219.7 | 925.2 | 1603.4 | ring | met |
| band_overlap (%) | ≥ 10 | 53.0 | 43.0 | 56.4 | ring | met |
| spur_25m (dBc) | ≤ -35 | -75.0 | -74.3 | -81.1 | spur | met |
| spur_50m (dBc) | ≤ -35 | -87.8 | -86.2 | -96.4 | spur | met |
| spur_25m_mismatch (dBc) | ≤ -35 | worst -65.0 over 10 samples | | | spur | met |
| spur_50m_mismatch (dBc) | ≤ -35 | worst -84.4 over 10 samples | | | spur | met |
| duty (%) | 45 to 55 | 50.01 | 50.90 | 49.67 | buf | met |
| duty_mismatch (%) | 45 to 55 | 48.38 to 51.89 over 20 samples | | | buf | met |
| static_phase (ps) | ≤ 200 | 37.7 | 38.7 | 17.9 | loop | met |
| power (mW) | ≤ 30 | 7.52 | | | loop | met |
| lock_typical | 1 | 0 | | | loop | unmet (pending) |
| lock | 1 | 0 | 0 | 0 | loop | unmet (pending) |
| bandwidth, peaking, lock_time | see specification | | | | model | not built (pending) |
| model_agreement | ≤ 20% | | | | loop | not built (pending) |
| jitter (ps, estimate) | ≤ 15 (stretch 12) | | | | noise | not built (pending) |
| logic_bench, logic_cases, reset_known | | | | | logic, reset | not built (pending) |
| route_clean, slack_slow, slack_fast | | | | | flow | not built (pending) |

The project adds rows of its own:

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| detector_gain | 1.6 to 2.4 | 2.17 | 2.22 | 2.16 | pfd | met |
| divider_cases (failed cases) | 0 | 0 | 0 | 0 | div | met |
| pump_match (%) | ≤ 5 | 0.42 | 0.55 | 0.82 | pump | met |
| pump_dump (mV) | ≤ 20 | 0.60 | 0.93 | 0.55 | pump | met |
| detectors_active | 1 | 1 | 1 | 1 | loop | met |

Other figures of the same run, at tt, ss and ff: Kvco at 800 MHz 275, 272 and 257 MHz/V (bands 5, 7 and 3); the ring's top frequency (band 7, vctrl = VDD) 1332, 1005 and 1756 MHz, which the divider handles at 1472, 1117 and 1936 MHz for every M from 12 to 16; the reference buffer delay is matched to the divider's clock-to-output delay of 409, 535 and 321 ps; the pump gives 9.49, 7.72 and 11.57 µA at code 7 and Icp·R/VDD of 0.718, 0.719 and 0.715. The trim code that the loop bench computes for Icp·Kvco is 0 at every corner, because Kvco is above the 180 MHz/V of the design loop.

The closed loop settles at tt from a first phase error of 2.37 ns to within 25 ps of a 30 ps offset in 1.7 µs, with UP and DN pulses at both rising and falling reference edges (`doc/lock_tt.png`). The settled error then wanders by about 25 ps over a microsecond, at every corner. The specification's lock figure asks that the mean of the last ten comparisons move by less than 10 ps from the ten before, and it moves by 13.5 ps at tt, so lock_typical and lock are unmet. The cause is not found yet; numerical error from device bypass and step control is the first suspect. `doc/loop.rst` gives the run.

## Use

Two commands set up and run everything on a fresh machine with the tools listed below:

| command | does |
|---|---|
| `make` | installs the Python packages (`requirements.txt`), builds the sizing tables, and runs the closed transistor loop at tt, printing its figures |
| `make test` | runs the pytest suite, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

Other targets: `make corners` runs every bench at tt, ss and ff; `make plots` remakes the two plots in `doc/` from the last bench runs; `make sizing` writes the gm/ID and delay tables to `build/sizing/`.

The project needs ngspice 45, Python 3.11 and the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off tool that judges every row of the specification over corners and mismatch. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the state of this release.

## Repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file; `julock.sp` is the analog top |
| `benches/` | command benches run by `signoff`, one a figure group |
| `julock/` | Python measurement code (edges, frequency, phase error, duty, power, ripple) and the ngspice runner |
| `model/` | the loop's linear equations (`loop.py`) and a behavioural loop deck used as a design aid |
| `sizing/` | gm/ID and delay sweeps that write tables to `build/sizing/` |
| `signoff/` | `julock.toml`, the copy of the locked limits, and `pending` |
| `doc/` | block notes, design review, design failures, plots |
| `tests/` | pytest tests; `tests/cases/` holds inputs the tests wrote |

## Documents

- `doc/ring.rst`: the ring oscillator, its first-ring measurements and band plan.
- `doc/loop.rst`: the closed transistor loop, its run length and CPU time.
- `doc/design_review.rst`: the faults found in the plan and what covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/tuning_tt.png`, `doc/lock_tt.png`: tuning curves and the lock transient at tt.
