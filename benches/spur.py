import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from julock import measure, ring, trim
from julock.spice import SimulationError, child_cpu, corner, figure, run_bench, simulate, supply

TARGET = 800e6
REFERENCE = 25e6
PERIOD = 1 / REFERENCE
REF_EDGE = 200e-12
REF_SOURCE = 50
FB_EDGE = 100e-12
FB_SOURCE = 200
FIRST_EDGE = 2e-9
CLEAR = 1e-9

# the pump's dump amplifier and steering nodes settle from the operating point within the
# first periods; drift and ripple are read over whole periods after them
SETTLE_PERIODS = 2
MEASURE_PERIODS = 3

# 8.7 ps resolves each 250 ps reset pulse; a step that divides the edge times exactly left
# ngspice one rounding error short of a source breakpoint and stopped it with a too small timestep
STEP = 8.7e-12
OPTIONS = "reltol=1e-4"

SECANT_STEPS = 2
LEAST_OFFSET = -0.8e-9
C1 = 40e-12
C2 = 1.3e-12
FIRST_OFFSETS = (100e-12, 300e-12)

# the first two offsets only set the secant's slope, so they run one measured period at twice the
# step, which moved the first secant offset by under 2 ps at tt, ss and ff
FIRST_MEASURE_PERIODS = 1
FIRST_STEP = 2 * STEP

# a stuck detector or pump leaves vctrl still, which reads as a clean spur, so the drift must
# follow the first two offsets at half or more of 2 Icp / (T (C1 + C2)) at the nominal unit current
LEAST_RESPONSE = 0.5

def clock(delay, edge, periods):
    volts = supply()
    points = ["0 0"]
    for index in range(periods):
        rise = delay + index * PERIOD
        fall = rise + PERIOD / 2
        points += [f"{rise:.12g} 0", f"{rise + edge:.12g} {volts:.6g}",
                   f"{fall:.12g} {volts:.6g}", f"{fall + edge:.12g} 0"]
    return f"pwl({' '.join(points)})"


def deck(offset, code, vlock, measured=MEASURE_PERIODS):
    periods = SETTLE_PERIODS + measured + 1
    bits = [supply() * ((code >> bit) & 1) for bit in range(4)]
    lines = [
        "vsupply vdd 0 {vdd}",
        "xbias vdd icp ivco ibuf1 ibuf2 iamp vdd 0 bias",
        # the ring's and buffers' bias currents end in diodes like their consumers
        "xlvco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xlbuf1 ibuf1 ibuf1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xlbuf2 ibuf2 ibuf2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "",
        "* reference pad and feedback clock",
        f"vrefsrc refsrc 0 {clock(FIRST_EDGE, REF_EDGE, periods)}",
        f"rrefsrc refsrc ref_in {REF_SOURCE}",
        "xrefbuf ref_in ref vdd 0 refbuf",
        f"vfbsrc fbsrc 0 {clock(FIRST_EDGE + offset, FB_EDGE, periods)}",
        f"rfbsrc fbsrc fb {FB_SOURCE}",
        "",
        "* detector, pump and filter",
        # clear holds both detectors until the first edges, as the logic does, so that neither
        # starts a cycle slipped; a slipped detector holds a 39 ns pulse against a fixed fb
        f"vclr clr 0 pwl(0 {supply():.6g} {CLEAR:g} {supply():.6g} {CLEAR + 0.1e-9:g} 0)",
        "xpfd ref fb clr up upb dn dnb vdd 0 dpfd",
    ]
    lines += [f"vd{bit} d{bit} 0 {value:.6g}" for bit, value in enumerate(bits)]
    lines += [
        "xcp up upb dn dnb d0 d1 d2 d3 icp iamp vctrl vdd 0 cp",
        "xlpf vctrl vc1 0 lpf",
        # the ring's control input is left off: its gate would add to c2 and lower the ripple,
        # and a running ring would multiply the run time
        f".ic v(vctrl)={vlock:.6g} v(vc1)={vlock:.6g}",
    ]
    stop = FIRST_EDGE + (SETTLE_PERIODS + measured) * PERIOD + PERIOD / 4
    return "\n".join(lines), stop


def run(name, offset, code, vlock, measured=MEASURE_PERIODS, step=STEP):
    body, stop = deck(offset, code, vlock, measured)
    waves = simulate(name, body, ["v(vctrl)", "v(vc1)", "v(ref)", "v(fb)"], stop, step, options=OPTIONS)
    start = FIRST_EDGE - PERIOD / 4 + SETTLE_PERIODS * PERIOD
    return waves, start, start + measured * PERIOD


def drift(waves, start, stop):
    """Slope in V/s of the filter's charge over its capacitance, by a least-squares line.

    The charge drifts at a steady rate from the start, while vc1 alone follows vctrl only
    after the filter's R C2 settling.
    """
    time = waves["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise SimulationError(f"too few samples between {start:.4g} and {stop:.4g} s")
    held = (C1 * waves["v(vc1)"] + C2 * waves["v(vctrl)"]) / (C1 + C2)
    return float(np.polyfit(time[inside] - start, held[inside], 1)[0])


def check_response(first, second, current):
    """Raise unless the vc1 drift rises with the feedback offset as the pump current sets.

    first and second are (offset in s, drift in V/s); current is Icp in A.
    """
    (x0, y0), (x1, y1) = first, second
    if x1 == x0:
        raise SimulationError("the first two feedback offsets are equal")
    slope = (y1 - y0) / (x1 - x0)
    expected = 2 * current / (PERIOD * (C1 + C2))
    if not slope >= LEAST_RESPONSE * expected:
        raise SimulationError(f"the vc1 drift moves {slope:.3g} V/s per second of feedback offset, "
                              f"against {expected:.3g} for {current * 1e6:.2f} uA: the detector or pump "
                              f"does not respond")
    return slope / expected


def main():
    corner()
    volts = supply()

    before = child_cpu()
    band, vlock, kvco = ring.lock(TARGET)
    figure("lock_cpu_s", child_cpu() - before)
    code = trim.code_from_kvco(kvco, TARGET, volts)[1]

    # chord steps on the vc1 drift, a fixed count
    points = []
    for index, offset in enumerate(FIRST_OFFSETS):
        waves, start, stop = run(f"spur_offset{index}", offset, code, vlock, FIRST_MEASURE_PERIODS, FIRST_STEP)
        points.append((offset, drift(waves, start, stop), waves))
    response = check_response(points[0][:2], points[1][:2], trim.pump_current(code))
    # every step takes the first pair's slope, which their coarse runs read well, while their
    # drift itself is read a little high
    (x0, y0, _), (x1, y1, _) = points
    for index in range(SECANT_STEPS):
        if y1 == y0:
            break
        offset = max(points[-1][0] - points[-1][1] * (x1 - x0) / (y1 - y0), LEAST_OFFSET)
        waves, start, stop = run(f"spur_secant{index}", offset, code, vlock)
        points.append((offset, drift(waves, start, stop), waves))
    # the spur is read on the secant's own runs, which alone have the whole measured length
    if len(points) == len(FIRST_OFFSETS):
        raise SimulationError("the drift did not move between the first two offsets, so the secant has no run")
    offset, slope, waves = min(points[len(FIRST_OFFSETS):], key=lambda point: abs(point[1]))
    start = FIRST_EDGE - PERIOD / 4 + SETTLE_PERIODS * PERIOD
    stop = start + MEASURE_PERIODS * PERIOD

    time = waves["time"]
    errors = measure.phase_errors(time, waves["v(ref)"], time, waves["v(fb)"], volts / 2)
    measured = [error for _, at, error in errors if start <= at <= stop]
    if not measured:
        raise SimulationError("no detector comparison inside the measured periods")
    static_offset = float(np.mean(measured))

    ripple25 = measure.tone_amplitude(time, waves["v(vctrl)"], REFERENCE, start, stop)
    ripple50 = measure.tone_amplitude(time, waves["v(vctrl)"], 2 * REFERENCE, start, stop)

    for point in points:
        print(f"fb source offset {point[0] * 1e12:.1f} ps: vc1 drift {point[1] * 1e-3:.4g} mV/us")
    print(f"band {band}, lock vctrl {vlock:.4f} V, kvco {kvco / 1e6:.1f} MHz/V, trim code {code}, "
          f"drift response {response:.2f} of nominal")
    print(f"residual vc1 drift {slope * 1e-3:.3g} mV/us, ripple {ripple25 * 1e3:.4g} mV at 25 MHz, "
          f"{ripple50 * 1e3:.4g} mV at 50 MHz")
    figure("spur25_dbc", measure.spur_dbc(kvco, ripple25, REFERENCE))
    figure("spur50_dbc", measure.spur_dbc(kvco, ripple50, 2 * REFERENCE))
    figure("static_offset_ps", static_offset * 1e12)
    figure("kvco_mhz_per_v", kvco / 1e6)
    print(f"ngspice cpu time {child_cpu():.1f} s", file=sys.stderr)


if __name__ == "__main__":
    run_bench("spur", main)
