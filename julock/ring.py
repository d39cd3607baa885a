import numpy as np

from julock import measure
from julock.spice import SimulationError, simulate, supply

BANDS = range(8)

# each point of a sweep is one window: the ring settles, then whole cycles are counted.
# the ring's frequency settles with a time constant of about 1.7 ns at ss after a step of vctrl
# or band, so counting starts 8 ns after the step, where it reads within 0.02% of a long run
SETTLE = 8e-9
WINDOW = 13e-9
# the bias cell starts up during this lead-in, which holds the first point's settings
LEAD = 10e-9
EDGE = 0.2e-9
STEP = 10e-12

COMPLIANCE = 0.5

RING_CELLS = ("bias", "vco", "obuf")


def compliance():
    """Lowest and highest control voltage of the pump's compliance range at this supply."""
    return COMPLIANCE, supply() - COMPLIANCE


def _level(text_or_value):
    if isinstance(text_or_value, str):
        return text_or_value
    return f"{float(text_or_value):.6g}"


def _bits(band):
    if isinstance(band, (int, np.integer)):
        if band not in BANDS:
            raise ValueError(f"band must be 0 to 7: {band!r}")
        return [f"{supply() * ((band >> bit) & 1):.6g}" for bit in range(3)]
    bits = list(band)
    if len(bits) != 3:
        raise ValueError(f"band sources must be three, b0 to b2: {band!r}")
    return [_level(bit) for bit in bits]


def ring_body(band, vctrl, supply_source=True):
    """Bias, ring and both output buffers, with the band code and vctrl from bench sources.

    band is a code 0 to 7, or three source values for b0, b1 and b2; vctrl is a voltage, a
    source value such as a pwl, or None when the caller drives node vctrl itself. The ring's
    outputs are ring_p and ring_n, the buffered clock is clk_out and the divider's input div_clk.
    """
    lines = []
    ring_supply = "vdd"
    if supply_source:
        # the ring has a source of its own so that its power can be read apart
        lines += ["vsupply vdd 0 {vdd}", "vring vdd_ring 0 {vdd}"]
        ring_supply = "vdd_ring"
    if vctrl is not None:
        lines.append(f"vvctrl vctrl 0 {_level(vctrl)}")
    for bit, value in enumerate(_bits(band)):
        lines.append(f"vb{bit} b{bit} 0 {value}")
    lines += [
        "xbias vdd icp ivco ibuf1 ibuf2 iamp vdd 0 bias",
        f"xvco vctrl b0 b1 b2 ivco ring_p ring_n {ring_supply} 0 vco",
        "xclk ring_p ring_n ibuf1 clk_out vdd 0 obuf",
        "cclk clk_out 0 100f",
        "xdiv ring_p ring_n ibuf2 div_clk vdd 0 obuf",
        "cw_div_clk div_clk 0 8f",
        # the pump and its amplifier are absent, so their bias currents end in diodes
        "xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xiamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        # start away from the metastable point
        f".ic v(xvco.p1)={0.75 * supply():.4g} v(xvco.n1)={0.45 * supply():.4g}",
    ]
    return "\n".join(lines)


def _pwl(values, window):
    points = []
    for index, value in enumerate(values):
        start = LEAD + index * window + (EDGE if index else -LEAD)
        points += [f"{start:.6g} {value:.6g}", f"{LEAD + (index + 1) * window:.6g} {value:.6g}"]
    return f"pwl({' '.join(points)})"


def sweep(points, name="ring_sweep", window=None):
    """Frequency in Hz of each (band, vctrl) point, all in one transient, one window a point."""
    window = window or WINDOW
    points = [(int(band), float(vctrl)) for band, vctrl in points]
    if not points:
        raise ValueError("no points to sweep")
    volts = supply()
    bits = [_pwl([volts * ((band >> bit) & 1) for band, _ in points], window) for bit in range(3)]
    control = _pwl([vctrl for _, vctrl in points], window)
    body = ring_body(bits, control)
    waves = simulate(name, body, ["v(ring_p)", "v(ring_n)", "i(vsupply)", "i(vring)"],
                     LEAD + len(points) * window, STEP, cells=RING_CELLS)
    time = waves["time"]
    difference = waves["v(ring_p)"] - waves["v(ring_n)"]
    result = []
    for index, (band, vctrl) in enumerate(points):
        start, stop = window_of(index, window)
        inside = (time >= start) & (time <= stop)
        result.append(_frequency(time[inside], difference[inside], f"{name}: band {band} at vctrl {vctrl:.3f} V"))
    return np.array(result), waves


def _frequency(time, difference, where):
    # both edges count, so that a short window of a slow band still holds a whole period
    edges = np.sort(np.concatenate([measure.crossings(time, difference, 0.0, kind) for kind in measure.KINDS]))
    if edges.size < 3:
        raise SimulationError(f"{where} gives no whole period: the ring does not oscillate")
    return (edges.size - 1) / (2.0 * (edges[-1] - edges[0]))


def window_of(index, window=None):
    """Start and stop of the measured part of a sweep's window."""
    window = window or WINDOW
    return LEAD + index * window + SETTLE, LEAD + (index + 1) * window


def frequency(band, vctrl):
    """Ring frequency in Hz at one band and control voltage."""
    return float(sweep([(band, vctrl)], name=f"ring_b{band}")[0][0])


def kvco(band, vctrl, delta=0.05):
    """Local gain in Hz/V from two points delta either side of vctrl."""
    low, high = sweep([(band, vctrl - delta), (band, vctrl + delta)], name=f"ring_kvco_b{band}")[0]
    return float((high - low) / (2 * delta))


def band_for(target_hz):
    """The band whose frequency at VDD/2 is nearest the target."""
    middle = supply() / 2
    found = sweep([(band, middle) for band in BANDS], name="ring_bands")[0]
    return int(np.argmin(np.abs(found - target_hz)))


def tune(band, target_hz, steps=5):
    """Control voltage that puts a band at target_hz, by a fixed count of secant steps.

    The target must lie inside the band's frequency range over the compliance range.
    """
    low, high = compliance()
    f_low, f_high = sweep([(band, low), (band, high)], name=f"ring_tune_b{band}")[0]
    if not f_low <= target_hz <= f_high:
        raise ValueError(f"{target_hz / 1e6:.1f} MHz is outside band {band}: "
                         f"{f_low / 1e6:.1f} to {f_high / 1e6:.1f} MHz")
    points = [(low, f_low), (high, f_high)]
    for step in range(steps):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        guess = v1 - (f1 - target_hz) * (v1 - v0) / (f1 - f0) if f1 != f0 else 0.5 * (v0 + v1)
        guess = min(max(guess, low), high)
        points.append((guess, frequency(band, guess)))
    return min(points, key=lambda point: abs(point[1] - target_hz))[0]
