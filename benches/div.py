import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from julock import measure, ring
from julock.spice import SimulationError, child_cpu, corner, figure, run_bench, simulate, supply

TOP_MARGIN = 1.1
NOMINAL = 800e6

# program and swallow values for each modulus
SETTINGS = {12: (3, 0), 13: (3, 1), 14: (3, 2), 15: (3, 3), 16: (4, 0)}

# clk cycles added to the hold, so that the releases meet the prescaler at each point of its count
PHASES = {12: 0, 13: 1, 14: 2, 15: 3, 16: 1}

# the ring's outputs as a source, at the levels that it swings between at its top frequency
RING_RESISTANCE = "500"
EDGE = 100e-12

# rst comes from a logic gate, fb feeds the detector and fpre the logic's counters
DRIVER_RESISTANCE = "2k"
FB_LOAD = "12f"
FPRE_LOAD = "15f"

HOLD_CYCLES = 16
FB_PERIODS = 2

# every run starts the toggle and fb high, so that fb low in reset rests on the reset path and not
# on the state that the operating point happens to find
TOGGLE_HIGH = {"xdiv.xtg.m": 1, "xdiv.xtg.mb": 0, "xdiv.xtg.mf": 1, "xdiv.xtg.s": 0,
               "xdiv.fbq": 1, "xdiv.fbqb": 0, "xdiv.fbb": 0, "fb": 1}

# the falling-edge detector reads half the high and low difference as a phase offset
DUTY_SKEW = 20e-12

BIAS_LOADS = """xlicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlvco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbuf1 ibuf1 ibuf1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"""

SIGNALS = ["v(clk)", "v(rst)", "v(fb)", "v(fpre)", "i(vdivider)"]

# KLU loads and factors this netlist of about 330 devices in a fifth less time than ngspice's default solver
SOLVER = "klu"


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def ring_top(vdd):
    """Frequency and output levels of the ring at band 7 with vctrl at the supply."""
    frequencies, waves = ring.sweep([(7, vdd)], name="div_ring_top")
    start, stop = ring.window_of(0)
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    output = waves["v(ring_p)"][inside]
    return frequencies[0], float(np.max(output)), float(np.min(output))


def start_high(vdd):
    return ".ic " + " ".join(f"v({node})={value * vdd:g}" for node, value in TOGGLE_HIGH.items())


def deck(frequency, levels, modulus, release):
    period = 1 / frequency
    program, swallow = SETTINGS[modulus]
    high, low = levels
    lines = ["vsupply vdd 0 {vdd}",
             "vdivider vdiv 0 {vdd}",
             "xbias vdd icp ivco ibuf1 ibuf2 iamp vdd 0 bias",
             BIAS_LOADS]

    # ring outputs with real edges into the divider's obuf copy
    width = period / 2 - EDGE
    lines += [f"vinp inp_source 0 pulse({low:g} {high:g} 0 {EDGE:g} {EDGE:g} {width:.6g} {period:.6g})",
              f"vinn inn_source 0 pulse({high:g} {low:g} 0 {EDGE:g} {EDGE:g} {width:.6g} {period:.6g})",
              f"rinp inp_source inp {RING_RESISTANCE}",
              f"rinn inn_source inn {RING_RESISTANCE}",
              "xfeed inp inn ibuf2 clk vdd 0 obuf",
              "cw_clk clk 0 6f"]

    # controls from the logic
    lines += [f"vrst rst_source 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + EDGE:.6g} 0)",
              f"rrst rst_source rst {DRIVER_RESISTANCE}"]
    settings = dict(zip(["p0", "p1", "p2"], bits(program, 3))) | dict(zip(["s0", "s1"], bits(swallow, 2)))
    lines += [f"v{name} {name} 0 {{{value}*vdd}}" for name, value in settings.items()]

    lines += ["xdiv clk rst p0 p1 p2 s0 s1 fb fpre vdiv 0 div",
              f"cfb fb 0 {FB_LOAD}",
              f"cfpre fpre 0 {FPRE_LOAD}",
              start_high(supply())]
    return "\n".join(lines)


def clock_delay(frequency, levels):
    """Delay from the ring source's rising edge to clk's at the divider, within one period."""
    period = 1 / frequency
    stop = 4 * period
    waves = simulate(f"div_clock_{frequency / 1e6:.0f}", deck(frequency, levels, 16, 2 * stop), ["v(clk)"],
                     f"{stop:.6g}", f"{period / 50:.4g}", options=SOLVER)
    rises = measure.crossings(waves["time"], waves["v(clk)"], supply() / 2, "rise")
    rises = rises[rises > period]
    if rises.size == 0:
        raise SimulationError(f"clk does not toggle at {frequency / 1e6:.0f} MHz")
    return (rises[0] - EDGE / 2) % period


def run(frequency, levels, delay, modulus, phase, periods=FB_PERIODS):
    """Simulate one modulus with rst released phase clk cycles into the prescaler's count.

    The release falls midway between two clk edges at the divider's pin.
    """
    period = 1 / frequency
    release = (HOLD_CYCLES + phase + 0.5) * period + delay
    stop = release + (modulus * (1 + 2 * periods) + 4) * period
    name = f"div_m{modulus}_{frequency / 1e6:.0f}"
    return simulate(name, deck(frequency, levels, modulus, release), SIGNALS, f"{stop:.6g}", f"{period / 50:.4g}",
                    options=SOLVER)


class Report:
    def __init__(self):
        self.errors = 0

    def check(self, passed, message):
        if not passed:
            self.errors += 1
            print(f"div: {message}", file=sys.stderr)


def examine(waves, modulus, frequency, vdd, report, periods=FB_PERIODS):
    period = 1 / frequency
    program, _ = SETTINGS[modulus]
    time = waves["time"]
    edges = {name: measure.crossings(time, waves[f"v({name})"], vdd / 2, "rise") for name in ("clk", "fb", "fpre")}
    clk, fb, fpre = edges["clk"], edges["fb"], edges["fpre"]
    falls = measure.crossings(time, waves["v(fb)"], vdd / 2, "fall")
    releases = measure.crossings(time, waves["v(rst)"], vdd / 2, "fall")
    if releases.size != 1:
        raise SimulationError(f"m{modulus}: {releases.size} releases of rst")
    release = releases[0]
    label = f"m{modulus} at {frequency / 1e6:.0f} MHz"
    if np.min(np.abs(clk - release)) < period / 4:
        raise SimulationError(f"{label}: rst is released within a quarter period of a clk edge")

    if waves["v(fb)"][0] < vdd / 2:
        raise SimulationError(f"{label}: fb starts at {waves['v(fb)'][0]:.3f} V, not high as forced")

    def cycles(start, stop):
        return int(np.count_nonzero((clk > start) & (clk <= stop)))

    # prescaler by 4 and fb low while rst is high
    held = fpre[(fpre > 4 * period) & (fpre < release)]
    spacing = [cycles(first, second) for first, second in zip(held[:-1], held[1:])]
    report.check(len(spacing) >= 2 and all(count == 4 for count in spacing),
                 f"{label}: fpre spacing in reset {spacing}, expected 4")
    early = (time > 4 * period) & (time < release)
    report.check(np.max(waves["v(fb)"][early]) < vdd / 2, f"{label}: fb rose while rst was high")

    fb = fb[fb > release]
    if fb.size < periods + 1:
        raise SimulationError(f"{label}: {fb.size} fb rises after the release, {periods + 1} expected")
    fb = fb[:periods + 1]

    # each fb edge is launched by the clk edge before the fpre edge that clocks the toggle
    launch = np.array([clk[clk < fpre[fpre < edge][-1]][-1] for edge in fb])
    delays = fb - launch
    first = cycles(release, launch[0])
    report.check(first == modulus, f"{label}: first fb rise launched by clk edge {first} after the release")

    counts = [cycles(start, stop) for start, stop in zip(launch[:-1], launch[1:])]
    report.check(all(count == 2 * modulus for count in counts), f"{label}: fb periods of {counts} clk cycles")
    ratio = (fb[-1] - fb[0]) / (periods * period)

    pulses = [int(np.count_nonzero((fpre > start) & (fpre <= stop))) for start, stop in zip(fb[:-1], fb[1:])]
    report.check(all(count == 2 * program for count in pulses), f"{label}: fpre pulses per fb period {pulses}")

    highs = np.array([falls[(falls > start) & (falls < stop)][0] - start for start, stop in zip(fb[:-1], fb[1:])])
    skews = highs - np.diff(fb) / 2
    report.check(np.all(np.abs(skews) <= DUTY_SKEW), f"{label}: fb high time off half the period by {np.max(np.abs(skews)) * 1e12:.1f} ps")
    duty = 100 * np.sum(highs) / (fb[-1] - fb[0])

    # the restart moves the count, so one fpre gap near the release may be short
    gaps = [cycles(first, second) for first, second in zip(fpre[:-1], fpre[1:]) if first > 4 * period]
    return {"ratio": ratio, "pulses": pulses[0], "duty": duty, "delay": float(np.mean(delays)),
            "stop": fb[-1], "start": fb[0], "gap": min(gaps)}


def main():
    corner()
    vdd = supply()
    report = Report()
    before = child_cpu()

    ring_frequency, high, low = ring_top(vdd)
    top = TOP_MARGIN * ring_frequency
    levels = (high, low)

    delay = clock_delay(top, levels)
    worst_duty = 50.0
    least_gap = 5
    for modulus, phase in PHASES.items():
        waves = run(top, levels, delay, modulus, phase)
        found = examine(waves, modulus, top, vdd, report)
        figure(f"ratio_m{modulus}", found["ratio"])
        figure(f"fpre_pulses_m{modulus}", found["pulses"])
        worst_duty = max(worst_duty, found["duty"], key=lambda duty: abs(duty - 50))
        least_gap = min(least_gap, found["gap"])

    # operating point of the locked loop at 800 MHz
    waves = run(NOMINAL, levels, clock_delay(NOMINAL, levels), 16, 0)
    found = examine(waves, 16, NOMINAL, vdd, report)
    worst_duty = max(worst_duty, found["duty"], key=lambda duty: abs(duty - 50))
    power = measure.mean_power(waves["time"], waves["i(vdivider)"], vdd, found["start"], found["stop"])

    figure("div_errors", report.errors)
    figure("fb_duty_pct", worst_duty)
    figure("fpre_least_gap", min(least_gap, found["gap"]))
    figure("ring_top_mhz", ring_frequency / 1e6)
    figure("top_test_mhz", top / 1e6)
    figure("clk_to_fb_ps", found["delay"] * 1e12)
    figure("power_mw", power * 1e3)
    figure("div_cpu_s", child_cpu() - before)



if __name__ == "__main__":
    run_bench("div", main)
