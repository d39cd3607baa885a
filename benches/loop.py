import argparse
import contextlib
import io
import multiprocessing
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from julock import divider, measure, ring, trim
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

# fixed count sized from the slow pole at ss, with no ring left in the run
SETTLE_CYCLES = 150
SETTLE_HOLD = 2 * PERIOD
SETTLE_STEP = "100p"

# klu and device bypass halve the time per step of this 500-device deck
OPTIONS = "klu bypass=1"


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


def ring_load(band, vctrl):
    """Capacitance that the running ring presents on vctrl, from the current of a slow ramp."""
    rise, ramp = 0.1, 20e-9
    source = f"pwl(0 {vctrl:.5f} 20n {vctrl:.5f} 40n {vctrl + rise:.5f} 60n {vctrl + rise:.5f})"
    waves = simulate("loop_ring_load", ring.ring_body(band, source), ["i(vvctrl)"], "60n", "10p")
    time, current = waves["time"], waves["i(vvctrl)"]
    during = measure.window_mean(time, current, 22e-9, 38e-9)
    after = measure.window_mean(time, current, 42e-9, 58e-9)
    load = -(during - after) * ramp / rise
    if not 0 < load < 1e-12:
        raise SimulationError(f"the ring's load on vctrl reads {load * 1e15:.3g} fF")
    return float(load)


def compile_model():
    source = ROOT / "model" / "vco_div.va"
    target = ROOT / "build" / "osdi" / "vco_div.osdi"
    if not source.is_file():
        raise SimulationError(f"missing oscillator model {source}")
    if not target.is_file() or target.stat().st_mtime < source.stat().st_mtime:
        target.parent.mkdir(parents=True, exist_ok=True)
        try:
            done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True, timeout=300)
        except FileNotFoundError:
            raise SimulationError("openvaf is not installed") from None
        if done.returncode != 0 or not target.is_file():
            raise SimulationError(f"openvaf failed on {source}: {(done.stdout + done.stderr).strip()[-300:]}")
    return target


def settle_deck(band, code, fit, vdd, release, model):
    """refbuf, detector, pump, filter, preset and bias as transistors; oscillator and divider from the model."""
    lines = ["vsupply vdd 0 {vdd}",
             "xrefbuf ref_in ref vdd 0 refbuf",
             "xdpfd ref fb clr up upb dn dnb vdd 0 dpfd",
             "cw_ref ref 0 8f",
             "cw_fb fb 0 8f",
             "xcp up upb dn dnb d0 d1 d2 d3 icp iamp vctrl vdd 0 cp",
             "xlpf vctrl vc1 0 lpf",
             "xvpre vctrl vc1 pre sel0 sel1 vdd 0 vpre",
             "cw_up up 0 4f",
             "cw_upb upb 0 4f",
             "cw_dn dn 0 4f",
             "cw_dnb dnb 0 4f",
             "cw_vctrl vctrl 0 10f",
             "xbias en icp ivco ibuf1 ibuf2 iamp vdd 0 bias",
             # the ring's and buffers' bias inputs are diodes, as in their cells
             "xlvco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xlbuf1 ibuf1 ibuf1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xlbuf2 ibuf2 ibuf2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"]

    # oscillator and divider fitted to this corner's ring and divider
    lines += [f"nvco vctrl en rst b0 b1 b2 p0 p1 p2 s0 s1 fb fpre vdd 0 julock_vco_div",
              f".model julock_vco_div vco_div lock_band={band} lock_v={fit['vctrl']:.6g} lock_f={TARGET:.6g} "
              f"lock_k={fit['kvco']:.6g} lock_span={vdd:.3g} tdiv={fit['delay']:.4g} tedge=100p tres=20p",
              f"cmodel_vctrl vctrl 0 {fit['load']:.4g}",
              "cw_fpre fpre 0 5f"]
    lines += reference_source()
    lines += controls(band, code, vdd, release)
    lines += [f".ic v(vctrl)={fit['vctrl']:.5f} v(vc1)={fit['vctrl']:.5f}"]
    # the compiled model loads before the circuit is read
    lines += [".control", f"pre_osdi {model}", ".endc"]
    return "\n".join(lines)


def settle_run(vdd, band, code, fit):
    model = compile_model()
    release = release_time(SETTLE_HOLD)
    stop = release + SETTLE_CYCLES * PERIOD
    body = settle_deck(band, code, fit, vdd, release, model)
    before = child_cpu()
    waves = simulate("loop_settle", body, ["v(ref)", "v(fb)", "v(vctrl)", "v(vc1)"], f"{stop:.9g}", SETTLE_STEP,
                     options=OPTIONS, minutes=25)
    cpu = child_cpu() - before
    errors = comparisons(waves, vdd, release, prefix="")
    if len(errors) < 2 * SETTLE_CYCLES - 10:
        raise SimulationError(f"settle run: only {len(errors)} comparisons after the release")
    folder = Path(os.environ["SIGNOFF_DIR"]) / "settle"
    folder.mkdir(exist_ok=True)
    write_records(folder, errors, waves, waves["time"][-1], node="v(vctrl)")
    rise, fall = measure.side_means(errors, 20)
    locked = measure.locked(errors)
    figure("settle_first_error_ps", errors[0][2] * 1e12)
    figure("settle_locked", locked)
    figure("settle_mean_rise_ps", rise * 1e12)
    figure("settle_mean_fall_ps", fall * 1e12)
    figure("settle_drift_ps", measure.drift(errors, 20) * 1e12)
    figure("settle_cpu_s", cpu)
    return locked


def fit_model(vdd, band, vctrl, kvco):
    fit = {"vctrl": vctrl, "kvco": kvco, "load": ring_load(band, vctrl), "delay": divider.clock_to_fb(TARGET, MODULUS)}
    figure("ring_load_ff", fit["load"] * 1e15)
    figure("clk_to_fb_ps", fit["delay"] * 1e12)
    return fit


def transistor_run(vdd, band, code, vctrl, capacitors):
    """cells/julock.sp whole from the lock voltage with the phase step, 30 reference cycles.

    capacitors returns C1 and C2, which are measured beside this run.
    """
    release = release_time(TRANSISTOR_HOLD)
    stop = release + TRANSISTOR_CYCLES * PERIOD
    signals = ["v(xtop.ref)", "v(xtop.fb)", "v(xtop.clk_div)", "v(xtop.vctrl)", "v(xtop.vc1)",
               "v(xtop.up)", "v(xtop.dn)", "i(vsupply)"]
    before = child_cpu()
    waves = simulate("loop_transistor", transistor_deck(band, code, vctrl, vdd, release), signals, f"{stop:.9g}", "25p",
                     options=OPTIONS, minutes=25)
    cpu = child_cpu() - before
    stop = waves["time"][-1]
    time_axis = waves["time"]

    errors = comparisons(waves, vdd, release)
    if len(errors) < 2 * TRANSISTOR_CYCLES - 6:
        raise SimulationError(f"transistor run: only {len(errors)} comparisons after the release")
    write_records(Path(os.environ["SIGNOFF_DIR"]), errors, waves, stop)

    # 2M divider clock cycles in every fb period
    keep = time_axis >= release
    clock = measure.crossings(time_axis[keep], waves["v(xtop.clk_div)"][keep], vdd / 2, "rise")
    fb = measure.crossings(time_axis[keep], waves["v(xtop.fb)"][keep], vdd / 2, "rise")
    counts = measure.cycles_per_period(clock, fb)
    figure("tran_fb_periods", len(counts))
    count_ok = int(len(counts) >= TRANSISTOR_CYCLES - 3 and all(count == 2 * MODULUS for count in counts))
    figure("tran_count_ok", count_ok)

    c1, c2 = capacitors()
    charges, zero_rise, zero_fall, excess, rise, fall = static_phase(waves, errors, c1, c2, vdd, release + PERIOD)
    figure("tran_first_error_ps", errors[0][2] * 1e12)
    sign_ok = measure.correction_ok(charges, FIRST)
    figure("tran_sign_ok", sign_ok)
    figure("tran_zero_rise_ps", zero_rise * 1e12)
    figure("tran_zero_fall_ps", zero_fall * 1e12)
    figure("tran_duty_excess_ps", excess * 1e12)
    figure("static_rise_ps", rise * 1e12)
    figure("static_fall_ps", fall * 1e12)
    figure("static_phase_ps", max(abs(rise), abs(fall)) * 1e12)

    figure("power_mw", measure.mean_power(time_axis, waves["i(vsupply)"], vdd, stop - 20 * PERIOD, stop) * 1e3)
    sides = pulse_sides(waves, vdd, stop - 10 * PERIOD)
    figure("detectors_active", int(all(count > 0 for count in sides.values())))
    figure("tran_cpu_s", cpu)
    figure("tran_cpu_s_per_us", cpu / (stop * 1e6))
    return errors, count_ok and sign_ok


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
    code = trim.code_from_kvco(kvco, TARGET, vdd)[1]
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


def settle_side(vdd, band, code, vctrl, kvco):
    """Filter capacitors, the model's fit and the settle run; returns their printed figures."""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        c1, c2 = filter_capacitors(vctrl)
        figure("c1_pf", c1 * 1e12)
        figure("c2_pf", c2 * 1e12)
        fit = fit_model(vdd, band, vctrl, kvco)
        locked = settle_run(vdd, band, code, fit)
    return printed.getvalue(), locked, c1, c2


def main():
    parser = argparse.ArgumentParser(prog="loop.py")
    parser.add_argument("mode", nargs="?", default="check", choices=["check", "settle", "full"])
    parser.add_argument("--reltol", type=float, default=1e-3)
    arguments = parser.parse_args()
    corner()
    vdd = supply()
    if arguments.mode == "full":
        full_run(vdd, arguments.reltol)
        return

    band, vctrl, kvco, code = tune_ring(vdd)
    if arguments.mode == "settle":
        printed, _, _, _ = settle_side(vdd, band, code, vctrl, kvco)
        print(printed, end="", flush=True)
        return

    # the settle run goes in a second process beside the transistor run, each one ngspice
    # thread, so that the bench stays inside its 30 minutes at ff
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("fork")) as pool:
        settling = pool.submit(settle_side, vdd, band, code, vctrl, kvco)
        transistor = transistor_run(vdd, band, code, vctrl, lambda: settling.result()[2:])
        printed, settled, _, _ = settling.result()
    print(printed, end="", flush=True)
    figure("locked", int(settled and transistor[1]))


if __name__ == "__main__":
    run_bench("loop", main)
