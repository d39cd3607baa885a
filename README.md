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

RESULTS_TABLE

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
