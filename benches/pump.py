import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from julock import trim
from julock.spice import SimulationError, child_cpu, corner, environment_file, figure, run_bench, simulate, supply

CODES = trim.CODES
MARGIN = 0.5
EDGE = 50e-12

# static currents: four phases a code, averaged over the end of each phase
PHASE = 120e-9
AVERAGE = 40e-9
STATIC_STEP = 1e-9

# comparisons into the loop filter
COMPARISON = 20e-9
PULSE = 300e-12
FIRST_PULSE = 5e-9
SETTLE_CYCLES = 2
MEASURE_CYCLES = 4
# the pulse corners are breakpoints, so this step still resolves each 300 ps pulse
PULSE_STEP = 20e-12

# each output through two inverters from its own source, so true and complement cross together
DRIVER = """.subckt drive in inb out outb vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn3 midb inb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xp3 midb inb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn4 outb midb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xp4 outb midb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends drive"""

# the other bias outputs end in diodes like their consumers
BIAS_LOADS = """xlvco{n} ivco{n} ivco{n} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbuf1{n} ibuf1{n} ibuf1{n} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbuf2{n} ibuf2{n} ibuf2{n} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"""

# loop filter from the kit: 43 kohm, 40 pF, 1.3 pF
FILTER = """xrf{n} vf{n} c1{n} 0 sky130_fd_pr__res_high_po w=1 l=131
xc1{n} c1{n} 0 sky130_fd_pr__cap_mim_m3_1 w=141 l=141
xc2{n} vf{n} 0 sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5"""


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def steps(levels, width):
    """Piecewise-linear levels held for width each, with EDGE transitions."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = index * width
            points += [(at, levels[index - 1]), (at + EDGE, levels[index])]
    return points


def bias_resistor():
    """Width and length of the resistor that sets the pump reference in the bias cell."""
    text = environment_file("SIGNOFF_NETLIST").read_text()
    body = re.search(r"^\.subckt\s+bias\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise SimulationError("the netlist has no bias subcircuit")
    line = re.search(r"^xrset\s.*$", body.group(1), re.M | re.I)
    if not line:
        raise SimulationError("the bias subcircuit has no xrset resistor")
    sizes = dict(re.findall(r"\b([wl])\s*=\s*([0-9.eE+-]+)", line.group(0)))
    if set(sizes) != {"w", "l"}:
        raise SimulationError(f"xrset has no width and length: {line.group(0)}")
    return sizes["w"], sizes["l"]


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SimulationError(f"no samples between {start:.4g} and {stop:.4g} s")
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def static_currents(vdd, codes=range(CODES), name="static"):
    """Up and down currents at each code at both ends of the compliance range, the levels, and
    the resistance of a copy of the bias cell's reference resistor.

    Currents are keyed (code, level, side) and positive, each the mean over the end of its phase.
    """
    width, length = bias_resistor()
    low, high = MARGIN, vdd - MARGIN
    phases = [(low, "up"), (low, "dn"), (high, "dn"), (high, "up")]
    schedule = [(code, level, side) for code in codes for level, side in phases]
    stop = len(schedule) * PHASE

    lines = [DRIVER,
             "vsupply vdd 0 {vdd}",
             "xbias vdd icp ivco ibuf1 ibuf2 iamp vdd 0 bias",
             BIAS_LOADS.format(n=""),
             "xpump up upb dn dnb d0 d1 d2 d3 icp iamp vctrl vdd 0 cp",
             f"vhold vctrl 0 {pwl(steps([level for _, level, _ in schedule], PHASE))}",
             f"vsup sup 0 {pwl(steps([vdd * (side == 'up') for _, _, side in schedule], PHASE))}",
             f"vsupb supb 0 {pwl(steps([vdd * (side != 'up') for _, _, side in schedule], PHASE))}",
             f"vsdn sdn 0 {pwl(steps([vdd * (side == 'dn') for _, _, side in schedule], PHASE))}",
             f"vsdnb sdnb 0 {pwl(steps([vdd * (side != 'dn') for _, _, side in schedule], PHASE))}",
             "xdup sup supb up upb vdd 0 drive",
             "xddn sdn sdnb dn dnb vdd 0 drive"]
    for bit in range(4):
        levels = [vdd * ((code >> bit) & 1) for code, _, _ in schedule]
        lines += [f"vsd{bit} sd{bit} 0 {pwl(steps(levels, PHASE))}",
                  f"xdd{bit} sd{bit} 0 d{bit} d{bit}b vdd 0 drive"]

    # a copy of the bias resistor, to give icp*r/vdd
    lines += [f"xrcheck rtop 0 0 sky130_fd_pr__res_high_po w={width} l={length}",
              "vrcheck rtop 0 {vdd/2}"]

    waves = simulate(name, "\n".join(lines), ["i(vhold)", "i(vrcheck)"], stop, STATIC_STEP)
    time = waves["time"]
    current = {}
    for index, (code, level, side) in enumerate(schedule):
        end = (index + 1) * PHASE
        # trapezoidal ringing alternates the current at each step in the down phases, so the
        # mean is always taken over this same window
        value = window_mean(time, waves["i(vhold)"], end - AVERAGE, end)
        current[code, level, side] = value if side == "up" else -value
    resistance = (vdd / 2) / abs(window_mean(time, waves["i(vrcheck)"], 0, stop))
    return current, (low, high), resistance


def comparisons(vdd):
    low, high = MARGIN, vdd - MARGIN
    cycles = SETTLE_CYCLES + MEASURE_CYCLES
    stop = FIRST_PULSE + cycles * COMPARISON

    lines = [DRIVER,
             "vsupply vdd 0 {vdd}",
             f"vpulse sp 0 pulse(0 {vdd:g} {FIRST_PULSE:g} {EDGE:g} {EDGE:g} {PULSE - EDGE:g} {COMPARISON:g})",
             f"vpulseb spb 0 pulse({vdd:g} 0 {FIRST_PULSE:g} {EDGE:g} {EDGE:g} {PULSE - EDGE:g} {COMPARISON:g})"]
    # code 15, whose 21 units the dump amplifier must carry; the 50 ohm wire to the filter also
    # damps trapezoidal ringing through the ammeter, which otherwise stopped the run on a too
    # small timestep at ss and -40 C
    for name, start in (("lo", low), ("hi", high)):
        lines += [f"xbias{name} vdd icp{name} ivco{name} ibuf1{name} ibuf2{name} iamp{name} vdd 0 bias",
                  BIAS_LOADS.format(n=name),
                  f"xpump{name} up{name} upb{name} dn{name} dnb{name} vdd vdd vdd vdd icp{name} iamp{name} p{name} vdd 0 cp",
                  f"xdup{name} sp spb up{name} upb{name} vdd 0 drive",
                  f"xddn{name} sp spb dn{name} dnb{name} vdd 0 drive",
                  f"vmeter{name} p{name} m{name} 0",
                  f"rwire{name} m{name} vf{name} 50",
                  FILTER.format(n=name),
                  f".ic v(vf{name})={start:g} v(c1{name})={start:g}"]

    signals = ["i(vmeterlo)", "i(vmeterhi)", "v(plo)", "v(phi)", "v(xpumplo.dump)", "v(xpumphi.dump)"]
    waves = simulate("comparisons", "\n".join(lines), signals, stop, PULSE_STEP)
    time = waves["time"]

    # tracking error is the dump node's offset from vctrl averaged over each comparison
    charge, tracking = {}, {}
    starts = FIRST_PULSE - COMPARISON / 2 + COMPARISON * np.arange(SETTLE_CYCLES, cycles)
    for name in ("lo", "hi"):
        total = [window_mean(time, waves[f"i(vmeter{name})"], start, start + COMPARISON) * COMPARISON for start in starts]
        charge[name] = float(np.mean(total))
        error = waves[f"v(xpump{name}.dump)"] - waves[f"v(p{name})"]
        tracking[name] = max(abs(window_mean(time, error, start, start + COMPARISON)) for start in starts)
    return charge, tracking


def main():
    corner()
    vdd = supply()

    current, levels, resistance = static_currents(vdd)
    up = [current[code, level, "up"] for code in range(CODES) for level in levels]
    down = [current[code, level, "dn"] for code in range(CODES) for level in levels]
    mismatch = max(abs(u - d) / ((u + d) / 2) for u, d in zip(up, down))
    means = {code: float(np.mean([current[code, level, side] for level in levels for side in ("up", "dn")]))
             for code in range(CODES)}

    charge, tracking = comparisons(vdd)

    figure("iup_min_ua", min(up) * 1e6)
    figure("idn_min_ua", min(down) * 1e6)
    figure("icp_code7_ua", means[7] * 1e6)
    figure("icp_code15_ua", means[CODES - 1] * 1e6)
    figure("dac_error_pct", 100 * trim.dac_error(means))
    figure("mismatch_pct", 100 * mismatch)
    figure("dump_error_mv", max(tracking.values()) * 1e3)
    figure("charge_fc_low", charge["lo"] * 1e15)
    figure("charge_fc_high", charge["hi"] * 1e15)
    figure("icp_r_over_vdd", means[7] * resistance / vdd)
    print(f"ngspice cpu time {child_cpu():.1f} s", file=sys.stderr)


if __name__ == "__main__":
    run_bench("pump", main)
