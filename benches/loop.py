import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from julock import measure, ring
from julock.spice import SimulationError, child_cpu, corner, figure, run_bench, simulate, supply

ROOT = Path(__file__).resolve().parent.parent
TARGET = 800e6
REFERENCE = 25e6
PERIOD = 1 / REFERENCE
PROGRAM, SWALLOW = 4, 0
MODULUS = 4 * PROGRAM + SWALLOW

STEP_ERROR = 2e-9

# run lengths in reference cycles after the divider's release
FULL_CYCLES = 100
TRANSISTOR_CYCLES = 30
FULL_HOLD = 6 * PERIOD
TRANSISTOR_HOLD = 4 * PERIOD

# comparisons that judge the transistor run's count and sign
FIRST = 10

# design loop product Icp·Kvco/f in A/V, and the pump's unit current at tt
DESIGN_PRODUCT = 9.5e-6 * 180e6 / 800e6
UNIT_CURRENT = 0.265e-6

# klu and device bypass halve the time per step of this 500-device deck
OPTIONS = "klu bypass=1"


def trim_code(kvco, frequency, vdd):
    gain = kvco / frequency * vdd / 3
    code = round(DESIGN_PRODUCT * vdd / (3 * UNIT_CURRENT) / gain) - 16
    return min(max(code, 0), 15)


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def level(name, value, vdd):
    return f"v{name} {name} 0 {vdd * value:g}"


def controls(band, code, vdd, release):
    """Bench sources for the logic's outputs, holding the preset codes."""
    logic = {"en": 1, "pre": 0, "sel0": 0, "sel1": 0}
    logic |= {f"b{bit}": value for bit, value in enumerate(bits(band, 3))}
    logic |= {f"d{bit}": value for bit, value in enumerate(bits(code, 4))}
    logic |= {f"p{bit}": value for bit, value in enumerate(bits(PROGRAM, 3))}
    logic |= {f"s{bit}": value for bit, value in enumerate(bits(SWALLOW, 2))}
    lines = [level(name, value, vdd) for name, value in logic.items()]
    lines += [f"vrst rst 0 pwl(0 {{vdd}} {release:g} {{vdd}} {release + 100e-12:g} 0)",
              f"vclr clr 0 pwl(0 {{vdd}} {release:g} {{vdd}} {release + 100e-12:g} 0)"]
    return lines


def reference_source():
    # 50.0% duty through 50 ohm with 200 ps edges
    return [f"vref ref_src 0 pulse(0 {{vdd}} {PERIOD / 2 - 100e-12:g} 200p 200p {PERIOD / 2 - 200e-12:g} {PERIOD:g})",
            "rref ref_src ref_in 50"]


def transistor_deck(band, code, vctrl, vdd, release):
    lines = [f'.include "{ROOT / "cells" / "julock.sp"}"',
             "xtop ref_in clk_out fpre en pre sel0 sel1 clr rst b0 b1 b2 d0 d1 d2 d3 p0 p1 p2 s0 s1 vdd 0 julock",
             "vsupply vdd 0 {vdd}",
             "cload clk_out 0 100f",
             "cw_fpre fpre 0 5f"]
    lines += reference_source()
    lines += controls(band, code, vdd, release)

    # start from the lock voltage
    lines += [f".ic v(xtop.vctrl)={vctrl:.5f} v(xtop.vc1)={vctrl:.5f}",
              f".ic v(xtop.xvco.p1)={0.75 * vdd:.4g} v(xtop.xvco.n1)={0.45 * vdd:.4g}"]
    return "\n".join(lines)


def release_time(hold):
    # release the divider just after a reference falling edge, placed so that the first
    # feedback edge trails its reference edge by about the phase step; the divider starts
    # counting on the next clock edge, half a ring period later on average
    return hold + STEP_ERROR + 0.5 / TARGET


def filter_capacitors(vctrl):
    """C1 and C2 of the loop filter at this corner, in farads.

    A current pulse charges the filter from vctrl, and the charge it delivered is fitted as
    C1·Δvc1 + C2·Δvctrl by least squares over the whole record.
    """
    current, width, stop = 2e-6, 100e-9, 600e-9
    body = "\n".join([f'.include "{ROOT / "cells" / "lpf.sp"}"',
                      "xlpf vctrl vc1 0 lpf",
                      f"icharge 0 vctrl pwl(0 0 10n 0 10.1n {current:g} {10e-9 + width:g} {current:g} {10.1e-9 + width:g} 0)",
                      f".ic v(vctrl)={vctrl:.5f} v(vc1)={vctrl:.5f}"])
    waves = simulate("loop_filter", body, ["v(vctrl)", "v(vc1)"], f"{stop:g}", "0.5n")
    time = waves["time"]
    charge = current * np.clip(time - 10.05e-9, 0, width)
    matrix = np.column_stack([waves["v(vc1)"] - vctrl, waves["v(vctrl)"] - vctrl])
    (c1, c2), *_ = np.linalg.lstsq(matrix, charge, rcond=None)
    if not (10e-12 < c1 < 100e-12 and 0.3e-12 < c2 < 5e-12):
        raise SimulationError(f"filter capacitors read {c1 * 1e12:.3g} pF and {c2 * 1e12:.3g} pF, outside any corner of the cell")
    return float(c1), float(c2)


def comparisons(waves, vdd, start, prefix="xtop."):
    time_axis = waves["time"]
    keep = time_axis >= start
    return measure.phase_errors(time_axis[keep], waves[f"v({prefix}ref)"][keep],
                                time_axis[keep], waves[f"v({prefix}fb)"][keep], vdd / 2)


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


def filter_charge(waves, c1, c2, prefix="xtop."):
    return c1 * waves[f"v({prefix}vc1)"] + c2 * waves[f"v({prefix}vctrl)"]


def static_phase(waves, errors, c1, c2, vdd, start, prefix="xtop."):
    """Static phase error by the charge balance of rising and falling comparisons."""
    time_axis = waves["time"]
    charges = measure.comparison_charges(time_axis, filter_charge(waves, c1, c2, prefix), errors, PERIOD / 4)
    zero_rise, zero_fall = measure.zero_charge_errors(charges)
    keep = time_axis >= start
    excess = measure.high_excess(time_axis[keep], waves[f"v({prefix}ref)"][keep],
                                 time_axis[keep], waves[f"v({prefix}fb)"][keep], vdd / 2)
    rise, fall = measure.settled_errors(zero_rise, zero_fall, excess)
    return charges, zero_rise, zero_fall, excess, rise, fall


def tune_ring(vdd):
    band = ring.band_for(TARGET)
    vctrl = ring.tune(band, TARGET)
    kvco = ring.kvco(band, vctrl)
    code = trim_code(kvco, TARGET, vdd)
    figure("band", band)
    figure("vctrl_lock_v", vctrl)
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("trim_code", code)
    return band, vctrl, kvco, code


def write_records(folder, errors, waves, stop, node="v(xtop.vctrl)"):
    with open(folder / "comparisons.csv", "w") as stream:
        stream.write("edge,time_s,error_s\n")
        stream.writelines(f"{kind},{at:.6e},{error:.6e}\n" for kind, at, error in errors)
    grid = np.arange(0, stop, 1e-9)
    with open(folder / "vctrl.csv", "w") as stream:
        stream.write("time_s,vctrl_v\n")
        stream.writelines(f"{at:.6e},{value:.6f}\n" for at, value in zip(grid, np.interp(grid, waves["time"], waves[node])))


def full_run(vdd, reltol):
    """The whole transistor loop settling from the phase step, 100 reference cycles."""
    band, vctrl, kvco, code = tune_ring(vdd)
    c1, c2 = filter_capacitors(vctrl)
    figure("c1_pf", c1 * 1e12)
    figure("c2_pf", c2 * 1e12)
    figure("full_reltol", reltol)

    release = release_time(FULL_HOLD)
    stop = release + FULL_CYCLES * PERIOD
    signals = ["v(xtop.ref)", "v(xtop.fb)", "v(xtop.vctrl)", "v(xtop.vc1)", "v(xtop.up)", "v(xtop.dn)", "i(vsupply)"]
    before = child_cpu()
    waves = simulate("loop_full", transistor_deck(band, code, vctrl, vdd, release), signals, f"{stop:.9g}", "25p",
                     options=f"{OPTIONS} reltol={reltol:g}", minutes=175)
    cpu = child_cpu() - before
    stop = waves["time"][-1]

    errors = comparisons(waves, vdd, release)
    if len(errors) < 2 * FULL_CYCLES - 10:
        raise SimulationError(f"only {len(errors)} comparisons after the release; the divider or the ring did not run")
    write_records(Path(os.environ["SIGNOFF_DIR"]), errors, waves, stop)
    figure("full_first_error_ps", errors[0][2] * 1e12)
    figure("full_comparisons", len(errors))
    figure("full_locked", measure.locked(errors))
    figure("full_settle_us", (measure.settling_time(errors, 25e-12) - release) * 1e6)
    rise_mean, fall_mean = measure.side_means(errors, 20)
    figure("full_mean_rise_ps", rise_mean * 1e12)
    figure("full_mean_fall_ps", fall_mean * 1e12)
    figure("full_drift_ps", measure.drift(errors, 20) * 1e12)
    figure("full_scatter_ps", measure.scatter(errors, 40) * 1e12)
    figure("full_wander_ps", measure.wander(errors, 40, 10) * 1e12)

    _, zero_rise, zero_fall, excess, rise, fall = static_phase(waves, errors, c1, c2, vdd, release + PERIOD)
    figure("full_zero_rise_ps", zero_rise * 1e12)
    figure("full_zero_fall_ps", zero_fall * 1e12)
    figure("full_duty_excess_ps", excess * 1e12)
    figure("full_static_phase_ps", max(abs(rise), abs(fall)) * 1e12)
    figure("full_power_mw", measure.mean_power(waves["time"], waves["i(vsupply)"], vdd, stop - 20 * PERIOD, stop) * 1e3)
    figure("full_cpu_s", cpu)
    figure("full_cpu_s_per_us", cpu / (stop * 1e6))


def main():
    parser = argparse.ArgumentParser(prog="loop.py")
    parser.add_argument("mode", nargs="?", default="check", choices=["check", "settle", "full"])
    parser.add_argument("--reltol", type=float, default=1e-3)
    arguments = parser.parse_args()
    corner()
    vdd = supply()
    if arguments.mode == "full":
        full_run(vdd, arguments.reltol)
    else:
        raise SimulationError(f"mode {arguments.mode} is not built yet")


if __name__ == "__main__":
    run_bench("loop", main)
