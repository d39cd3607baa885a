import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from julock import measure, ring
from julock.spice import SimulationError, child_cpu, corner, figure, run_bench, simulate, supply

TARGET = 800e6
REFERENCE = 25e6
PERIOD = 1 / REFERENCE
PROGRAM, SWALLOW = 4, 0

# design loop gain product and the pump's unit current
DESIGN_ICP_KVCO = 9.5e-6 * 180e6
UNIT_CURRENT = 9.5e-6 / 23

# the slow pole must decay far enough that the last 20 comparisons hardly drift
SETTLE_CYCLES = 100
HOLD = 6 * PERIOD
STEP_ERROR = 2e-9


def trim_code(kvco):
    code = round(DESIGN_ICP_KVCO / (kvco * UNIT_CURRENT)) - 16
    return min(max(code, 0), 15)


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def level(name, value, vdd):
    return f"v{name} {name} 0 {vdd * value:g}"


def deck(band, code, vctrl, vdd, release):
    logic = {"en": 1, "pre": 0, "sel0": 0, "sel1": 0}
    logic |= {f"b{bit}": value for bit, value in enumerate(bits(band, 3))}
    logic |= {f"d{bit}": value for bit, value in enumerate(bits(code, 4))}
    logic |= {f"p{bit}": value for bit, value in enumerate(bits(PROGRAM, 3))}
    logic |= {f"s{bit}": value for bit, value in enumerate(bits(SWALLOW, 2))}
    lines = [f'.include "{Path(__file__).resolve().parent.parent / "cells" / "julock.sp"}"',
             "xtop ref_in clk_out fpre en pre sel0 sel1 clr rst b0 b1 b2 d0 d1 d2 d3 p0 p1 p2 s0 s1 vdd 0 julock",
             "vsupply vdd 0 {vdd}",
             "cload clk_out 0 100f",
             "cw_fpre fpre 0 5f"]

    # reference through 50 ohm with 200 ps edges
    lines += [f"vref ref_src 0 pulse(0 {{vdd}} {PERIOD / 2 - 100e-12:g} 200p 200p {PERIOD / 2 - 200e-12:g} {PERIOD:g})",
              "rref ref_src ref_in 50"]

    # preset codes from the logic
    lines += [level(name, value, vdd) for name, value in logic.items()]
    lines += [f"vrst rst 0 pwl(0 {{vdd}} {release:g} {{vdd}} {release + 100e-12:g} 0)",
              f"vclr clr 0 pwl(0 {{vdd}} {release:g} {{vdd}} {release + 100e-12:g} 0)"]

    # start from the lock voltage
    lines += [f".ic v(xtop.vctrl)={vctrl:.5f} v(xtop.vc1)={vctrl:.5f}",
              f".ic v(xtop.xvco.p1)={0.75 * vdd:.4g} v(xtop.xvco.n1)={0.45 * vdd:.4g}"]
    return "\n".join(lines)


def comparisons(waves, vdd, start):
    time_axis = waves["time"]
    keep = time_axis >= start
    return measure.phase_errors(time_axis[keep], waves["v(xtop.ref)"][keep], time_axis[keep], waves["v(xtop.fb)"][keep], vdd / 2)


def pulse_sides(waves, vdd, start):
    """Count UP and DN pulses that start near rising and near falling reference edges."""
    time_axis = waves["time"]
    keep = time_axis >= start
    rising = measure.crossings(time_axis[keep], waves["v(xtop.ref)"][keep], vdd / 2, "rise")
    falling = measure.crossings(time_axis[keep], waves["v(xtop.ref)"][keep], vdd / 2, "fall")
    counts = {}
    for signal in ("up", "dn"):
        starts = measure.crossings(time_axis[keep], waves[f"v(xtop.{signal})"][keep], vdd / 2, "rise")
        for edge, edges in (("rise", rising), ("fall", falling)):
            near = [start_time for start_time in starts if np.min(np.abs(edges - start_time)) < PERIOD / 8] if len(edges) else []
            counts[f"{signal}_{edge}"] = len(near)
    return counts


def main():
    corner()
    vdd = supply()

    band = ring.band_for(TARGET)
    vctrl = ring.tune(band, TARGET)
    kvco = ring.kvco(band, vctrl)
    code = trim_code(kvco)
    figure("band", band)
    figure("vctrl_lock_v", vctrl)
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("trim_code", code)

    # release the divider just after a reference falling edge, placed so that the first
    # feedback edge trails its reference edge by about the phase step; the divider starts
    # counting on the next clock edge, half a ring period later on average
    release = HOLD + STEP_ERROR + 0.5 / TARGET
    stop = release + SETTLE_CYCLES * PERIOD
    signals = ["v(xtop.ref)", "v(xtop.fb)", "v(xtop.vctrl)", "v(xtop.up)", "v(xtop.dn)", "v(clk_out)", "i(vsupply)"]
    before = child_cpu()
    # klu and device bypass halve the time per step of this 500-device deck
    waves = simulate("loop", deck(band, code, vctrl, vdd, release), signals, f"{stop:.9g}", "25p",
                     options="klu bypass=1", minutes=110)
    loop_cpu = child_cpu() - before
    stop = waves["time"][-1]

    errors = comparisons(waves, vdd, release)
    if len(errors) < 40:
        raise SimulationError(f"only {len(errors)} comparisons after the release; the divider or the ring did not run")
    figure("first_error_ps", errors[0][2] * 1e12)
    figure("comparisons", len(errors))
    figure("locked", measure.locked(errors))
    figure("static_phase_ps", measure.static_phase(errors) * 1e12)

    last = errors[-20][1] - PERIOD / 4
    figure("power_mw", measure.mean_power(waves["time"], waves["i(vsupply)"], vdd, stop - 20 * PERIOD, stop) * 1e3)
    counts = pulse_sides(waves, vdd, last)
    for name, count in counts.items():
        figure(f"pulses_{name}", count)
    figure("detectors_active", int(all(count > 0 for count in counts.values())))
    figure("vctrl_end_v", float(np.mean(waves["v(xtop.vctrl)"][waves["time"] > stop - 2 * PERIOD])))
    figure("loop_cpu_s", loop_cpu)
    figure("cpu_s_per_us", loop_cpu / (stop * 1e6))

    # records for the lock plot
    folder = Path(os.environ["SIGNOFF_DIR"])
    with open(folder / "comparisons.csv", "w") as stream:
        stream.write("edge,time_s,error_s\n")
        stream.writelines(f"{kind},{at:.6e},{error:.6e}\n" for kind, at, error in errors)
    grid = np.arange(0, stop, 1e-9)
    with open(folder / "vctrl.csv", "w") as stream:
        stream.write("time_s,vctrl_v\n")
        stream.writelines(f"{at:.6e},{value:.6f}\n" for at, value in zip(grid, np.interp(grid, waves["time"], waves["v(xtop.vctrl)"])))


if __name__ == "__main__":
    run_bench("loop", main)
