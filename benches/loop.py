import argparse
import contextlib
import io
import multiprocessing
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from julock import blocks, divider, measure, model, multiplier, ring, trim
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
FULL_HOLD = 6 * PERIOD

# one reference cycle of hold, then ten counted cycles and one more. The ring and its bias settle
# within 10 ns of the start, so the last 30 ns of the hold read the start frequency within 0.005%
# of a 60 ns window at the end of a three-cycle hold
TRANSISTOR_CYCLES = 11
POWER_CYCLES = 10
TRANSISTOR_HOLD = PERIOD
HOLD_WINDOW = 30e-9
# a clock edge within about 150 ps after rst falls may or may not be counted, which moves the first
# fb edge by a whole ring period. At this lead the one-cycle hold puts the first clock edge 0.5 to
# 0.8 ns after the release at tt, ss and ff; tran_release_edge_ps prints the gap
TRANSISTOR_LEAD = 0.225e-9

# comparisons that judge the transistor run's count and sign
FIRST = 10

# fixed count sized from the slow pole at ss, with no ring left in the run
SETTLE_CYCLES = 150
SETTLE_HOLD = 2 * PERIOD
SETTLE_STEP = "100p"
# at the default 1e-3 the settled error wanders by about 10 ps, as much as the drift that the lock
# rule allows, over a true drift of about 1 ps
SETTLE_RELTOL = 1e-4

# no device bypass: on the extracted ring it skipped the converter's gate charge and sent a
# false 250 nA from vctrl into the ring's input, a third of the pump's charge
OPTIONS = "klu"

# carries the settle run's fit from the block side to the settle side; set before the workers fork
handoff = None


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def level(name, value, vdd):
    return f"v{name} {name} 0 {vdd * value:g}"


def controls(band, code, vdd, release):
    """Bench sources for the logic's outputs, holding the preset codes."""
    # locked, so the tracking integrator runs
    logic = {"en": 1, "pre": 0, "sel0": 0, "sel1": 0, "trk_en": 1, "trk_pre": 0}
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
             "xtop ref_in clk_out fpre en pre sel0 sel1 clr rst b0 b1 b2 d0 d1 d2 d3 p0 p1 p2 s0 s1 trk_en trk_pre ref fb vdd 0 julock",
             "vsupply vdd 0 {vdd}",
             "cload clk_out 0 100f",
             "cw_fpre fpre 0 5f"]
    lines += reference_source()
    lines += controls(band, code, vdd, release)

    # start from the lock voltage
    lines += [f".ic v(xtop.vctrl)={vctrl:.5f} v(xtop.vc1)={vctrl:.5f} v(xtop.vtrk)={vdd / 2:.5f}",
              f".ic v(xtop.xvco.p1)={0.75 * vdd:.4g} v(xtop.xvco.n1)={0.45 * vdd:.4g}"]
    return "\n".join(lines)


def release_time(hold, lead=0.5 / TARGET):
    # release the divider just after a reference falling edge, placed so that the first
    # feedback edge trails its reference edge by about the phase step; the divider starts
    # counting on the next clock edge, half a ring period later on average
    return hold + STEP_ERROR + lead


def compile_models():
    """Compile the model's Verilog-A into build/osdi where a source is newer than its library."""
    for name in model.MODULES:
        source = ROOT / "model" / f"{name}.va"
        target = model.OSDI / f"{name}.osdi"
        if not source.is_file():
            raise SimulationError(f"missing model source {source}")
        if target.is_file() and target.stat().st_mtime >= source.stat().st_mtime:
            continue
        target.parent.mkdir(parents=True, exist_ok=True)
        try:
            done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True, timeout=300)
        except FileNotFoundError:
            raise SimulationError("openvaf is not installed") from None
        if done.returncode != 0 or not target.is_file():
            raise SimulationError(f"openvaf failed on {source}: {(done.stdout + done.stderr).strip()[-300:]}")
    return model.OSDI / "vco_div.osdi"


def settle_deck(band, code, vctrl, kvco, fit, vdd, release, library):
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
    # tracking integrator as transistors, its vtrk driving the model's multiplier
    lines += ["xtrk vctrl trk_en trk_pre vtrk vdd 0 trk",
              f"nvco vctrl vtrk en rst b0 b1 b2 p0 p1 p2 s0 s1 fb fpre vdd 0 julock_vco_div",
              f".model julock_vco_div vco_div lock_band={band} lock_v={vctrl:.6g} lock_f={TARGET:.6g} "
              f"lock_k={kvco:.6g} lock_span={vdd:.3g} v_pre={vdd / 2:.6g} k={fit['k']:.6g} "
              f"m_low={fit['m_low']:.6g} m_high={fit['m_high']:.6g} a={fit['exponent']:.6g} "
              f"tdiv={fit['delay']:.4g} tpre={fit['delay']:.4g} tedge=100p tres=5p",
              f"cmodel_vctrl vctrl 0 {fit['cvco']:.4g}",
              "cw_fpre fpre 0 5f"]
    lines += reference_source()
    lines += controls(band, code, vdd, release)
    lines += [f".ic v(vctrl)={vctrl:.5f} v(vc1)={vctrl:.5f} v(vtrk)={vdd / 2:.5f}"]
    # the compiled model loads before the circuit is read
    lines += [".control", f"pre_osdi {library}", ".endc"]
    return "\n".join(lines)


def settle_run(vdd, band, code, vctrl, kvco, fit):
    library = compile_models()
    release = release_time(SETTLE_HOLD)
    stop = release + SETTLE_CYCLES * PERIOD
    body = settle_deck(band, code, vctrl, kvco, fit, vdd, release, library)
    before = child_cpu()
    waves = simulate("loop_settle", body, ["v(ref)", "v(fb)", "v(vctrl)", "v(vc1)"], f"{stop:.9g}", SETTLE_STEP,
                     options=f"{OPTIONS} reltol={SETTLE_RELTOL:g}", minutes=60)
    cpu = child_cpu() - before
    errors = comparisons(waves, vdd, release)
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


def settle_fit():
    """Filter, the ring's load on vctrl and the divider's delay at this corner."""
    resistance, c1, c2 = blocks.filter_values()
    fit = {"r": resistance, "c1": c1, "c2": c2, "cvco": blocks.ring_load(), "delay": divider.ring_to_fb(TARGET, MODULUS)}
    law = multiplier.measure()
    # the model's ln M is one straight line through both range ends' slopes
    fit |= {"k": 0.5 * (law["k_low"] + law["k_high"]), "m_low": law["m_low"], "m_high": law["m_high"],
            "exponent": law["exponent"]}
    figure("r_kohm", resistance / 1e3)
    figure("c1_pf", c1 * 1e12)
    figure("c2_pf", c2 * 1e12)
    figure("ring_load_ff", fit["cvco"] * 1e15)
    figure("ring_to_fb_ps", fit["delay"] * 1e12)
    figure("multiplier_k_per_v", fit["k"])
    figure("multiplier_exponent", fit["exponent"])
    return fit


def block_side():
    """The model's block figures, in a worker process beside the lock point's sweeps and the transistor run.

    The ring's curves take two ngspice runs beside the lock point's one. The settle run's fit goes
    to the settle side as soon as it is measured, so that no more than three runs go at once.
    Returns the printed figures and the measured values.
    """
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        try:
            volts, curves = blocks.ring_curves()
            fit = settle_fit()
        except BaseException:
            handoff.put(None)
            raise
        handoff.put(fit)
        measured = {"volts": volts, "curves": curves, "fit": fit, "icp": blocks.pump_currents(),
                    "treset": blocks.reset_pulse()}
    return printed.getvalue(), measured


def model_blocks(vdd, band, vctrl, kvco, code, measured):
    """The model's parameters at this corner, from the block benches and the ring's lock point."""
    volts, curves, fit = measured["volts"], measured["curves"], measured["fit"]
    fitted = model.Blocks(vdd=vdd, vlow=float(volts[0]), vhigh=float(volts[-1]),
                          curves=tuple(tuple(float(value) for value in row) for row in curves),
                          lock_band=band, lock_v=vctrl, lock_f=TARGET, lock_k=kvco, icp=measured["icp"],
                          r=fit["r"], c1=fit["c1"], c2=fit["c2"], cvco=fit["cvco"], treset=measured["treset"],
                          tdiv=fit["delay"], tpre=fit["delay"])
    figure("reset_pulse_ps", fitted.treset * 1e12)
    figure("model_icp_ua", fitted.icp[code] * 1e6)
    return fitted


def transistor_run(vdd, band, code, vctrl, capacitors):
    """cells/julock.sp whole from the lock voltage with the phase step, for a fixed count of reference cycles.

    capacitors returns C1 and C2, which are measured beside this run.
    """
    release = release_time(TRANSISTOR_HOLD, TRANSISTOR_LEAD)
    stop = release + TRANSISTOR_CYCLES * PERIOD
    signals = ["v(ref)", "v(fb)", "v(xtop.clk_div)", "v(xtop.vctrl)", "v(xtop.vc1)",
               "v(xtop.up)", "v(xtop.dn)", "i(vsupply)"]
    before = child_cpu()
    waves = simulate("loop_transistor", transistor_deck(band, code, vctrl, vdd, release), signals, f"{stop:.9g}", "25p",
                     options=OPTIONS, minutes=80)
    cpu = child_cpu() - before
    stop = waves["time"][-1]
    time_axis = waves["time"]

    errors = comparisons(waves, vdd, release)
    if len(errors) < 2 * TRANSISTOR_CYCLES - 6:
        raise SimulationError(f"transistor run: only {len(errors)} comparisons after the release")
    write_records(Path(os.environ["SIGNOFF_DIR"]), errors, waves, stop)

    # the ring's own frequency and vctrl over the end of the hold, where the detectors are
    # cleared and the ring runs at its start vctrl with the loop's own loads
    window = (release - HOLD_WINDOW, release - 2e-9)
    inside = (time_axis >= window[0]) & (time_axis <= window[1])
    start_hz = measure.frequency(time_axis[inside], waves["v(xtop.clk_div)"][inside], vdd / 2)
    start_vctrl = measure.window_mean(time_axis, waves["v(xtop.vctrl)"], *window)
    figure("tran_start_mhz", start_hz / 1e6)
    figure("tran_start_vctrl_v", start_vctrl)

    # 2M divider clock cycles in every fb period
    keep = time_axis >= release
    clock = measure.crossings(time_axis[keep], waves["v(xtop.clk_div)"][keep], vdd / 2, "rise")
    if not len(clock):
        raise SimulationError("transistor run: the divider's clock has no rising edge after the release")
    figure("tran_release_edge_ps", (clock[0] - release) * 1e12)
    fb = measure.crossings(time_axis[keep], waves["v(fb)"][keep], vdd / 2, "rise")
    counts = measure.cycles_per_period(clock, fb)
    figure("tran_fb_periods", len(counts))
    count_ok = int(len(counts) >= TRANSISTOR_CYCLES - 1 and all(count == 2 * MODULUS for count in counts))
    figure("tran_count_ok", count_ok)

    fit = capacitors()
    charges, zero_rise, zero_fall, excess, rise, fall = static_phase(waves, errors, fit["c1"], fit["c2"] + fit["cvco"],
                                                                     vdd, release + PERIOD)
    figure("tran_first_error_ps", errors[0][2] * 1e12)
    sign_ok = measure.correction_ok(charges, FIRST)
    figure("tran_sign_ok", sign_ok)
    figure("tran_zero_rise_ps", zero_rise * 1e12)
    figure("tran_zero_fall_ps", zero_fall * 1e12)
    figure("tran_duty_excess_ps", excess * 1e12)
    figure("static_rise_ps", rise * 1e12)
    figure("static_fall_ps", fall * 1e12)
    figure("static_phase_ps", max(abs(rise), abs(fall)) * 1e12)

    figure("power_mw", measure.mean_power(time_axis, waves["i(vsupply)"], vdd, stop - POWER_CYCLES * PERIOD, stop) * 1e3)
    sides = pulse_sides(waves, vdd, stop - 10 * PERIOD)
    figure("detectors_active", int(all(count > 0 for count in sides.values())))
    figure("tran_cpu_s", cpu)
    figure("tran_cpu_s_per_us", cpu / (stop * 1e6))

    # the filter's state at the first rising comparison starts the model
    start = next(index for index, item in enumerate(errors) if item[0] == "rise")
    at = errors[start][1]
    state = {"vctrl": float(np.interp(at, time_axis, waves["v(xtop.vctrl)"])),
             "vc1": float(np.interp(at, time_axis, waves["v(xtop.vc1)"]))}
    return {"errors": errors[start:], "ok": count_ok and sign_ok, "state": state, "lock": (start_vctrl, start_hz)}


def comparisons(waves, vdd, start):
    time_axis = waves["time"]
    keep = time_axis >= start
    return measure.phase_errors(time_axis[keep], waves["v(ref)"][keep], time_axis[keep], waves["v(fb)"][keep], vdd / 2)


def pulse_sides(waves, vdd, start):
    """Count UP and DN pulses that start near rising and near falling reference edges."""
    time_axis = waves["time"]
    keep = time_axis >= start
    rising = measure.crossings(time_axis[keep], waves["v(ref)"][keep], vdd / 2, "rise")
    falling = measure.crossings(time_axis[keep], waves["v(ref)"][keep], vdd / 2, "fall")
    counts = {}
    for signal in ("up", "dn"):
        starts = measure.crossings(time_axis[keep], waves[f"v(xtop.{signal})"][keep], vdd / 2, "rise")
        for edge, edges in (("rise", rising), ("fall", falling)):
            near = [start_time for start_time in starts if np.min(np.abs(edges - start_time)) < PERIOD / 8] if len(edges) else []
            counts[f"{signal}_{edge}"] = len(near)
    return counts


def filter_charge(waves, c1, c_vctrl):
    return c1 * waves["v(xtop.vc1)"] + c_vctrl * waves["v(xtop.vctrl)"]


def static_phase(waves, errors, c1, c_vctrl, vdd, start):
    """Static phase error by the charge balance of rising and falling comparisons.

    c_vctrl is every capacitance on vctrl, the filter's C2 and the ring's input together: the
    ring's share moves with vctrl as C2's does, and leaving it out biases both zero-charge errors.
    """
    time_axis = waves["time"]
    charges = measure.comparison_charges(time_axis, filter_charge(waves, c1, c_vctrl), errors, PERIOD / 4)
    zero_rise, zero_fall = measure.zero_charge_errors(charges)
    keep = time_axis >= start
    excess = measure.high_excess(time_axis[keep], waves["v(ref)"][keep], time_axis[keep], waves["v(fb)"][keep], vdd / 2)
    rise, fall = measure.settled_errors(zero_rise, zero_fall, excess)
    return charges, zero_rise, zero_fall, excess, rise, fall


def tune_ring(vdd):
    """Band, lock vctrl, local Kvco and the trim code that the logic would choose at this corner.

    The logic counts the chosen band at its three preset taps and trims from their gain, so the
    code comes from those taps; the local Kvco is only the settle run's and the model's slope.
    """
    band, vctrl, kvco = ring.lock(TARGET)
    taps, _ = ring.sweep([(band, vdd * share) for share in model.TAPS], name=f"ring_taps_b{band}")
    gain = measure.counted_gain(*taps)
    code = trim.code(gain)[1]
    figure("band", band)
    figure("vctrl_lock_v", vctrl)
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("local_trim_code", trim.code_from_kvco(kvco, TARGET, vdd)[1])
    for share, found in zip(("third", "half", "two_thirds"), taps):
        figure(f"tap_{share}_mhz", found / 1e6)
    figure("counted_gain", gain)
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
    _, c1, c2 = blocks.filter_values()
    cvco = blocks.ring_load()
    figure("c1_pf", c1 * 1e12)
    figure("c2_pf", c2 * 1e12)
    figure("ring_load_ff", cvco * 1e15)
    figure("full_reltol", reltol)

    release = release_time(FULL_HOLD)
    stop = release + FULL_CYCLES * PERIOD
    signals = ["v(ref)", "v(fb)", "v(xtop.vctrl)", "v(xtop.vc1)", "v(xtop.up)", "v(xtop.dn)", "i(vsupply)"]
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

    _, zero_rise, zero_fall, excess, rise, fall = static_phase(waves, errors, c1, c2 + cvco, vdd, release + PERIOD)
    figure("full_zero_rise_ps", zero_rise * 1e12)
    figure("full_zero_fall_ps", zero_fall * 1e12)
    figure("full_duty_excess_ps", excess * 1e12)
    figure("full_static_phase_ps", max(abs(rise), abs(fall)) * 1e12)
    figure("full_power_mw", measure.mean_power(waves["time"], waves["i(vsupply)"], vdd, stop - 20 * PERIOD, stop) * 1e3)
    figure("full_cpu_s", cpu)
    figure("full_cpu_s_per_us", cpu / (stop * 1e6))


def agreement(fitted, band, code, transistor):
    """The model's response from the transistor run's first state, against the transistor run's.

    The model's lock point is moved to the transistor ring's own frequency at the start vctrl,
    read in the same run, so that both runs start at one frequency.
    """
    errors = transistor["errors"]
    fitted = replace(fitted, lock_v=transistor["lock"][0], lock_f=transistor["lock"][1])
    before = child_cpu()
    folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
    response, _ = model.response(fitted, band, code, MODULUS, transistor["state"]["vctrl"], transistor["state"]["vc1"],
                                 errors[0][2], len(errors) // 2, folder)
    figure("model_cpu_s", child_cpu() - before)
    start = errors[0][1]
    figure("agree_pct", measure.agreement(errors, response))
    with open(folder / "comparisons.csv", "w") as stream:
        stream.write("edge,time_s,error_s\n")
        stream.writelines(f"{kind},{start + at:.6e},{error:.6e}\n" for kind, at, error in response)
    for name, found in (("tran", errors), ("model", response)):
        try:
            figure(f"{name}_zero_ns", measure.zero_crossing(found) * 1e9)
        except measure.MeasureError as error:
            print(f"loop: the {name} response has no zero crossing: {error}", file=sys.stderr)


def settle_side(vdd, band, code, vctrl, kvco):
    """The settle run in a worker process, from the fit that the block side hands over; returns
    the printed figures and settle_locked."""
    fit = handoff.get()
    if fit is None:
        raise SimulationError("the settle run has no fit, because the block measurements failed")
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        locked = settle_run(vdd, band, code, vctrl, kvco, fit)
    return printed.getvalue(), locked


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

    if arguments.mode == "settle":
        band, vctrl, kvco, code = tune_ring(vdd)
        settle_run(vdd, band, code, vctrl, kvco, settle_fit())
        return

    # three lanes, each one ngspice thread but the ring's curves: the lock point and then the
    # transistor run here, the block measurements in one worker and the settle run in the other
    global handoff
    fork = multiprocessing.get_context("fork")
    handoff = fork.SimpleQueue()
    with ProcessPoolExecutor(2, mp_context=fork) as pool:
        measuring = pool.submit(block_side)
        band, vctrl, kvco, code = tune_ring(vdd)
        settling = pool.submit(settle_side, vdd, band, code, vctrl, kvco)
        try:
            transistor = transistor_run(vdd, band, code, vctrl, lambda: measuring.result()[1]["fit"])
        except Exception:
            # keep the other lanes' figures when the transistor run fails
            for lane in (measuring, settling):
                if lane.done() and lane.exception() is None:
                    print(lane.result()[0], end="", flush=True)
            raise
        printed, measured = measuring.result()
        print(printed, end="", flush=True)
        agreement(model_blocks(vdd, band, vctrl, kvco, code, measured), band, code, transistor)
        printed, settled = settling.result()
    print(printed, end="", flush=True)
    figure("locked", int(settled and transistor["ok"]))


if __name__ == "__main__":
    run_bench("loop", main)
