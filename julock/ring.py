import re

import numpy as np

from julock import measure
from julock.spice import ROOT, SimulationError, environment_file, run_deck, simulate, supply

BANDS = range(8)

# each point of a sweep is one window: the ring settles, then whole cycles are counted.
# the ring's frequency settles with a time constant of about 1.7 ns at ss after a step of vctrl
# or band, so counting starts 8 ns after the step, where it reads within 0.02% of a long run
SETTLE = 8e-9
WINDOW = 13e-9
# the bias cell starts up during this lead-in, which holds the first point's settings
LEAD = 10e-9
EDGE = 0.2e-9

# the notes' maximum step for a frequency is 1/50 of the fastest cycle. A sweep without a bound
# on its fastest point takes a 2 GHz ring, above band 7 at vctrl = VDD at every corner, which
# gives 10 ps. Trapezoidal integration runs the ring slow by about 4.2 (f h)^2, 0.17% at 1/50
CYCLE_STEPS = 50
FASTEST = 2e9
# a sweep whose fastest point beat its bound runs once more at that point's step, with this margin
RERUN_MARGIN = 0.02

COMPLIANCE = 0.5
# vtrk's working range as shares of the supply, and its preset, where M is 1
TRACK_RANGE = (0.25, 0.8)
TRACK_PRESET = 0.5
# the tracking integrator's output reaches this close to the supply, where M is at its largest
TRACK_REACH = 0.3

RING_CELLS = ("bias", "vco", "obuf")


def compliance():
    """Lowest and highest control voltage of the pump's compliance range at this supply."""
    return COMPLIANCE, supply() - COMPLIANCE


def track_range():
    """vtrk at the low and high end of the multiplier's range at this supply, VTRK_LOW and VTRK_HIGH."""
    return TRACK_RANGE[0] * supply(), TRACK_RANGE[1] * supply()


def preset():
    """vtrk's preset, VDD/2, where the multiplier is 1."""
    return TRACK_PRESET * supply()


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


def ring_body(band, vctrl, supply_source=True, vtrk=None):
    """Bias, ring and both output buffers, with the band code, vctrl and vtrk from bench sources.

    band is a code 0 to 7, or three source values for b0, b1 and b2; vctrl is a voltage, a
    source value such as a pwl, or None when the caller drives node vctrl itself. vtrk is the
    multiplier's input, a voltage or source value, at its preset VDD/2 unless given. The ring's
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
    lines.append(f"vvtrk vtrk 0 {_level(preset() if vtrk is None else vtrk)}")
    for bit, value in enumerate(_bits(band)):
        lines.append(f"vb{bit} b{bit} 0 {value}")
    lines += [
        "xbias vdd icp ivco ibuf1 ibuf2 iamp vdd 0 bias",
        f"xvco vctrl vtrk b0 b1 b2 ivco ring_p ring_n {ring_supply} 0 vco",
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


def step_for(fastest_hz):
    """Maximum time step in s of a sweep whose points all run at fastest_hz or slower."""
    fastest = float(fastest_hz)
    if not np.isfinite(fastest) or fastest <= 0:
        raise ValueError(f"a bound on the fastest point must be a frequency above zero: {fastest_hz!r}")
    return float(f"{1.0 / (CYCLE_STEPS * fastest):.4g}")


def sweep(points, name="ring_sweep", window=None, fastest=None, means=(), vtrk=None):
    """Frequency in Hz of each (band, vctrl) point, all in one transient, one window a point.

    vtrk is None for the multiplier's preset at every point, or one vtrk a point.
    fastest is a bound in Hz on the fastest point, from which the step is set. A point that
    runs faster than the bound makes the sweep run once more at that point's step. means lists
    (signal, point index) pairs whose mean over that point's measured window is returned in
    the waves as means, {(signal, index): value}.
    """
    window = window or WINDOW
    points = [(int(band), float(vctrl)) for band, vctrl in points]
    if not points:
        raise ValueError("no points to sweep")
    means = [(str(signal), int(index)) for signal, index in means]
    if any(not 0 <= index < len(points) for _, index in means):
        raise ValueError(f"a mean names a point outside the sweep's {len(points)}")
    if vtrk is not None:
        vtrk = [float(value) for value in vtrk]
        if len(vtrk) != len(points):
            raise ValueError(f"{len(vtrk)} vtrk values for {len(points)} points")
    bound = FASTEST if fastest is None else float(fastest)
    for attempt in range(2):
        found, waves = _run(points, name if attempt == 0 else f"{name}_again", window, step_for(bound), means, vtrk)
        if found.max() <= bound:
            return found, waves
        bound = found.max() * (1 + RERUN_MARGIN)
    raise SimulationError(f"{name}: the fastest point ran at {found.max() / 1e6:.1f} MHz, above "
                          f"{bound / 1e6:.1f} MHz, the bound of its step")


def _run(points, name, window, step, means=(), vtrk=None):
    volts = supply()
    bits = [_pwl([volts * ((band >> bit) & 1) for band, _ in points], window) for bit in range(3)]
    control = _pwl([vctrl for _, vctrl in points], window)
    body = ring_body(bits, control, vtrk=None if vtrk is None else _pwl(vtrk, window))
    # a .meas in the deck doubled the transient's cpu time, so the means come from written signals
    extra = list(dict.fromkeys(signal for signal, _ in means))
    waves = simulate(name, body, ["v(ring_p)", "v(ring_n)", "i(vsupply)", "i(vring)", *extra],
                     LEAD + len(points) * window, step, cells=RING_CELLS)
    time = waves["time"]
    if means:
        waves["means"] = {(signal, index): window_mean(time, waves[signal], index, window) for signal, index in means}
    difference = waves["v(ring_p)"] - waves["v(ring_n)"]
    result = []
    for index, (band, vctrl) in enumerate(points):
        start, stop = window_of(index, window)
        inside = (time >= start) & (time <= stop)
        result.append(_frequency(time[inside], difference[inside], f"{name}: band {band} at vctrl {vctrl:.3f} V"))
    return np.array(result), waves


def window_mean(time, values, index, window=None):
    """Time-weighted mean of a signal over a sweep point's measured window."""
    return measure.window_mean(time, values, *window_of(index, window))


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


def frequency(band, vctrl, fastest=None, name=None):
    """Ring frequency in Hz at one band and control voltage."""
    return float(sweep([(band, vctrl)], name=name or f"ring_b{band}", fastest=fastest)[0][0])


# a guess of how much faster a band runs than the band below it at one vctrl (the design step is
# about 1.11), which sets the bound of an uncounted band's step; the sweep checks it
BAND_RATIO = 1.25
# the first trial of a search is bounded at twice the target
FIRST_BOUND = 2.0


def _search_bound(counted, band, target_hz):
    above = [hertz for other, hertz in counted.items() if other > band]
    if above:
        # a band with more capacitance switched in is slower at every vctrl
        return min(above) * (1 + RERUN_MARGIN)
    if counted:
        below = max(counted)
        return counted[below] * BAND_RATIO ** (band - below)
    return FIRST_BOUND * target_hz


def search(target_hz):
    """The band that the logic's search picks for target_hz, and each counted band's frequency at VDD/2.

    As in the logic: a binary search of the band bits at VDD/2, one point a trial, that keeps a
    band slower than the target. Band 0 is counted as a fourth step when the search ends on it.
    Of the result and the next band up, which the search has counted, the one nearer the target
    is picked, and a tie keeps the lower band.
    """
    target = _target(target_hz)
    middle = supply() / 2
    counted = {}

    def count(band):
        if band not in counted:
            counted[band] = frequency(band, middle, fastest=_search_bound(counted, band, target),
                                      name=f"ring_search_b{band}")
        return counted[band]

    return search_rule(count, target), counted


def _target(target_hz):
    target = float(target_hz)
    if not np.isfinite(target) or target <= 0:
        raise ValueError(f"the target must be a frequency above zero: {target_hz!r}")
    return target


def search_rule(count, target_hz):
    """The band that the logic's search keeps for target_hz, with count(band) giving a band's
    frequency at VDD/2 (a callable, or a dict of every band's)."""
    target = _target(target_hz)
    if isinstance(count, dict):
        table = count
        missing = [band for band in BANDS if band not in table]
        if missing:
            raise ValueError(f"no frequency at VDD/2 for bands {missing}")
        count = table.__getitem__
    result = 0
    for bit in (2, 1, 0):
        trial = result | 1 << bit
        if count(trial) < target:
            result = trial
    low = count(result)
    if result < max(BANDS) and abs(count(result + 1) - target) < abs(low - target):
        result += 1
    return result


# the first secant point lies where the band's frequency at VDD/2 would reach the target at this
# Kvco/f (0.27 to 0.39 /V over bands and corners), at least SEPARATION away
GAIN_GUESS = 0.33
SEPARATION = 0.03
# the lock point is read between two points this far either side of the secant's result, which
# also give Kvco. A lock point more than CENTRED from their centre moves them once more, since
# Kvco bends by up to 0.1% a millivolt low in a band. The secant point and the pair keep the
# 10 ps step: at 1/50 of its cycle the ring reads 0.1% slow, which put the pair 2 to 7 mV above
# the lock point, and moved Kvco by up to 0.44% and the 50 MHz spur by 0.15 dB
DELTA = 0.05
CENTRED = 1.5e-3
PAIRS = 2


def _secant(first, second, target_hz):
    (v0, f0), (v1, f1) = first, second
    if not f1 != f0 or v1 == v0:
        raise SimulationError(f"the ring gives {f0 / 1e6:.2f} MHz at {v0:.4f} V and {f1 / 1e6:.2f} MHz at "
                              f"{v1:.4f} V: no secant")
    return v1 - (f1 - target_hz) * (v1 - v0) / (f1 - f0)


def lock_from_pair(centre, low_hz, high_hz, target_hz, delta=DELTA):
    """Control voltage at target_hz and Kvco in Hz/V from two points delta either side of centre."""
    if not high_hz > low_hz > 0:
        raise SimulationError(f"the ring gives {low_hz / 1e6:.2f} MHz at {centre - delta:.4f} V and "
                              f"{high_hz / 1e6:.2f} MHz at {centre + delta:.4f} V: it does not tune")
    gain = (high_hz - low_hz) / (2 * delta)
    return centre - delta + (target_hz - low_hz) / gain, gain


def lock(target_hz):
    """Band, control voltage and local Kvco in Hz/V at target_hz, with as few ring points as the logic.

    The band comes from the logic's search, and lock_in_band starts from its count at VDD/2.
    """
    band, counted = search(target_hz)
    vctrl, gain = lock_in_band(band, (supply() / 2, counted[band]), target_hz)
    return band, vctrl, gain


def lock_in_band(band, start, target_hz):
    """Control voltage and local Kvco in Hz/V where a band meets target_hz.

    start is a (vctrl, Hz) point of the band. A secant from it and one point at a guessed gain
    gives the lock voltage, and two points DELTA either side of it give Kvco and the last
    secant step.
    """
    low, high = compliance()
    start_v, start_hz = start
    guess = start_v + (target_hz - start_hz) / (GAIN_GUESS * start_hz)
    if abs(guess - start_v) < SEPARATION:
        guess = start_v + (SEPARATION if target_hz >= start_hz else -SEPARATION)
    guess = min(max(guess, low), high)
    second = (guess, frequency(band, guess, name=f"ring_secant_b{band}"))
    centre = _secant(start, second, target_hz)
    [(vctrl, gain)] = lock_pairs([(band, centre, target_hz)], f"ring_lock_b{band}_", (low, high))
    if not low <= vctrl <= high:
        raise SimulationError(f"{target_hz / 1e6:.1f} MHz needs {vctrl:.3f} V in band {band}, outside the "
                              f"compliance range {low:.2f} to {high:.2f} V")
    return vctrl, gain


def lock_pairs(wanted, name, bounds, fastest=None, beyond=False, rounds=None):
    """Control voltage and local Kvco in Hz/V of each (band, centre, target_hz) in wanted.

    Two points DELTA either side of each centre, all pairs of a round in one sweep, give the
    crossing and the chord. A crossing more than CENTRED from its centre moves its pair, for
    rounds in all (PAIRS unless given). Centres stay within bounds, a (low, high) pair of
    voltages. A crossing outside its last pair fails, unless beyond is set and the pair already
    sits at a bound, where the chord's crossing beyond it is returned: the band does not reach
    the target within the bounds.
    """
    low, high = bounds
    rounds = PAIRS if rounds is None else rounds
    bands = [int(band) for band, _, _ in wanted]
    targets = [float(target) for _, _, target in wanted]
    centres = [min(max(float(centre), low), high) for _, centre, _ in wanted]
    if not wanted:
        raise ValueError("no lock points wanted")
    found = [None] * len(wanted)
    left = list(range(len(wanted)))
    for attempt in range(rounds):
        points = [(bands[index], centres[index] + side) for index in left for side in (-DELTA, DELTA)]
        hertz, _ = sweep(points, name=f"{name}{attempt}", fastest=fastest)
        moved = []
        for position, index in enumerate(left):
            pair = hertz[2 * position], hertz[2 * position + 1]
            vctrl, gain = lock_from_pair(centres[index], *pair, targets[index])
            found[index] = vctrl, gain
            if abs(vctrl - centres[index]) <= CENTRED:
                continue
            if attempt == rounds - 1:
                at_bound = (centres[index] == low and vctrl < low) or (centres[index] == high and vctrl > high)
                if abs(vctrl - centres[index]) > DELTA and not (beyond and at_bound):
                    raise SimulationError(f"{targets[index] / 1e6:.1f} MHz lies outside the last pair of band "
                                          f"{bands[index]}, {pair[0] / 1e6:.2f} to {pair[1] / 1e6:.2f} MHz")
                continue
            centres[index] = min(max(vctrl, low), high)
            moved.append(index)
        left = moved
        if not left:
            break
    return [(float(vctrl), float(gain)) for vctrl, gain in found]


# tail headroom. The extraction renames devices but keeps labelled nets, so the tails are found
# by their drains, degenerated sources and the mirror's gate, and the saturation voltage comes
# from a deck of one schematic tail device at each tail's measured bias
STAGES = range(1, 5)
TAIL_GATE = "v(xvco.vbn)"
TAIL_DRAINS = [f"v(xvco.tail{stage})" for stage in STAGES]
TAIL_SOURCES = [f"v(xvco.tail{stage}s)" for stage in STAGES]
TAIL_SIGNALS = [TAIL_GATE, *TAIL_DRAINS, *TAIL_SOURCES]
TAIL_DEVICE = "xmt1"
TAIL_MODEL = "sky130_fd_pr__nfet_01v8"


def tail_bias(means, index):
    """Gate, drain and source voltage of each tail at a sweep point, from the sweep's window means."""
    missing = [signal for signal in TAIL_SIGNALS if (signal, index) not in means]
    if missing:
        raise SimulationError(f"the sweep measured no mean of {', '.join(missing)} at point {index}")
    return [(means[(TAIL_GATE, index)], means[(drain, index)], means[(source, index)])
            for drain, source in zip(TAIL_DRAINS, TAIL_SOURCES)]


def tail_size(text):
    """The instance parameters (w, l, nf and junctions) of the schematic's tail, from the vco cell's text."""
    found = re.search(rf"^\s*{TAIL_DEVICE}\s+\S+\s+\S+\s+\S+\s+\S+\s+{TAIL_MODEL}\s+([^$\n]*)", text, re.M | re.I)
    if not found:
        raise SimulationError(f"the vco cell has no tail {TAIL_DEVICE} of {TAIL_MODEL}")
    size = found.group(1).split()
    names = {word.split("=")[0].lower() for word in size if "=" in word}
    if not {"w", "l"} <= names or any("=" not in word for word in size):
        raise SimulationError(f"the tail {TAIL_DEVICE} has no plain width and length: {found.group(1).strip()!r}")
    return " ".join(size)


def saturation_deck(biases, size):
    """A DC deck of one tail device at each (gate, drain, source) bias, body on ground."""
    if not biases:
        raise ValueError("no tail biases")
    lines = ["* tail saturation voltage", f'.include "{environment_file("SIGNOFF_HEADER")}"']
    for index, (gate, drain, source) in enumerate(biases):
        lines += [f"vg{index} g{index} 0 {gate:.6f}", f"vd{index} d{index} 0 {drain:.6f}",
                  f"vs{index} s{index} 0 {source:.6f}",
                  f"xtail{index} d{index} g{index} s{index} 0 {TAIL_MODEL} {size}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print @m.xtail{index}.m{TAIL_MODEL}[vdsat]" for index in range(len(biases))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def saturation_voltages(text, count):
    """The saturation voltage of each of count tail devices, in order, from the deck's log."""
    found = {}
    for index, value in re.findall(rf"^\s*@m\.xtail(\d+)\.m{TAIL_MODEL}\[vdsat\]\s*=\s*(\S+)", text, re.M | re.I):
        try:
            found[int(index)] = float(value)
        except ValueError:
            raise SimulationError(f"tail {index}'s saturation voltage is not a number: {value!r}") from None
    if sorted(found) != list(range(count)):
        raise SimulationError(f"{len(found)} tail saturation voltages read, {count} expected")
    values = [found[index] for index in range(count)]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise SimulationError(f"a tail saturation voltage is not above zero: {values}")
    return values


def headroom(biases, saturations):
    """Least of each tail's drain less its source less its saturation voltage, in V."""
    if not biases or len(biases) != len(saturations):
        raise ValueError(f"{len(biases)} tail biases and {len(saturations)} saturation voltages")
    return min(drain - source - saturation for (_, drain, source), saturation in zip(biases, saturations))


def tail_headroom(groups, name="tail_vdsat"):
    """Least tail headroom in V of each group of tail biases, all groups in one DC deck."""
    size = tail_size((ROOT / "cells" / "vco.sp").read_text())
    biases = [bias for group in groups for bias in group]
    folder = environment_file("SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(saturation_deck(biases, size))
    saturations = saturation_voltages(run_deck(path, minutes=5), len(biases))
    result, start = [], 0
    for group in groups:
        result.append(headroom(group, saturations[start:start + len(group)]))
        start += len(group)
    return result
