import math

import numpy as np

KINDS = ("rise", "fall")

# window ends may overshoot the samples by this share of the span, to absorb a stop time
# that was rounded when it was written into the deck
SLACK = 1e-6


class MeasureError(ValueError):
    pass


def _trace(time, values, name="values"):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if time.ndim != 1 or values.ndim != 1:
        raise MeasureError(f"{name}: time and values must be one-dimensional")
    if time.size != values.size:
        raise MeasureError(f"{name}: {time.size} time points against {values.size} values")
    if time.size < 2:
        raise MeasureError(f"{name}: fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name}: non-finite sample")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"{name}: zero time span")
    return time, values


def _number(value, name, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value!r}")
    if positive and value <= 0:
        raise MeasureError(f"{name} must be positive: {value!r}")
    return value


def _count_of(value, name, least=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise MeasureError(f"{name} must be an integer of at least {least}: {value!r}")
    return int(value)


def crossings(time, values, level, direction):
    """Times at which values cross level in one direction, by linear interpolation.

    A sample equal to level counts as high, so rising and falling crossings alternate.
    """
    time, values = _trace(time, values)
    level = _number(level, "level")
    if direction not in KINDS:
        raise MeasureError(f"direction must be 'rise' or 'fall': {direction!r}")

    high = values >= level
    if direction == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    before, after = values[index], values[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def _rising_after(time, values, level, start):
    start = _number(start, "start")
    edges = crossings(time, values, level, "rise")
    return edges[edges >= start]


def frequency(time, values, level, start=0.0, cycles=None):
    edges = _rising_after(time, values, level, start)
    if cycles is not None:
        cycles = _count_of(cycles, "cycles")
        if edges.size < cycles + 1:
            raise MeasureError(f"{cycles} cycles asked for, {max(edges.size - 1, 0)} whole cycles after {start:g} s")
        edges = edges[-(cycles + 1):]
    if edges.size < 2:
        raise MeasureError(f"no whole cycle after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(time, values, level, start=0.0):
    rises = _rising_after(time, values, level, start)
    if rises.size < 2:
        raise MeasureError(f"no whole cycle after {start:g} s")
    falls = crossings(time, values, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise MeasureError(f"{falls.size} falling edges in {rises.size - 1} cycles")
    high = np.sum(falls - rises[:-1])
    return 100.0 * high / (rises[-1] - rises[0])


def high_time(time, values, level, start, stop):
    """Total time that values spend at or above level within [start, stop]."""
    time, values = _trace(time, values)
    level = _number(level, "level")
    start, stop = _window_of(time, start, stop)
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    edges = sorted([(at, True) for at in rises if start < at < stop] + [(at, False) for at in falls if start < at < stop])
    high = np.interp(start, time, values) >= level
    total, since = 0.0, start
    for at, rising in edges:
        if high and not rising:
            total += at - since
        high, since = rising, at
    if high:
        total += stop - since
    return total


def phase_errors(ref_time, ref_values, fb_time, fb_values, level):
    """Pair each reference edge with the nearest feedback edge of the same direction.

    Returns (kind, reference edge time, error) in time order, the error positive when the
    feedback edge comes later.
    """
    ref_time, ref_values = _trace(ref_time, ref_values, "reference")
    fb_time, fb_values = _trace(fb_time, fb_values, "feedback")

    found = []
    for kind in KINDS:
        references = crossings(ref_time, ref_values, level, kind)
        feedback = crossings(fb_time, fb_values, level, kind)
        if feedback.size == 0:
            continue
        after = np.clip(np.searchsorted(feedback, references), 0, feedback.size - 1)
        before = np.clip(after - 1, 0, feedback.size - 1)
        late = feedback[after] - references
        early = feedback[before] - references
        errors = np.where(np.abs(early) <= np.abs(late), early, late)

        # the nearest edge is only certain when the feedback record covers the reference
        # edge plus and minus that distance, which drops edges whose partner falls past an end
        certain = (references - np.abs(errors) >= fb_time[0]) & (references + np.abs(errors) <= fb_time[-1])
        found += [(kind, float(at), float(error)) for at, error in zip(references[certain], errors[certain])]

    if not found:
        raise MeasureError("no reference edge has a feedback edge to compare with")
    found.sort(key=lambda item: item[1])
    return found


def _recent(errors, count):
    count = _count_of(count, "count")
    try:
        errors = list(errors)
    except TypeError:
        raise MeasureError("errors must be a list of (kind, time, error)") from None
    if len(errors) < count:
        raise MeasureError(f"{len(errors)} comparisons, {count} needed")
    kinds, values = [], []
    for item in errors[-count:]:
        try:
            kind, _, error = item
        except (TypeError, ValueError):
            raise MeasureError(f"comparison is not (kind, time, error): {item!r}") from None
        if kind not in KINDS:
            raise MeasureError(f"comparison kind must be 'rise' or 'fall': {kind!r}")
        kinds.append(kind)
        values.append(_number(error, "phase error"))
    return np.array(kinds), np.array(values)


def static_phase(errors, count=20):
    """Larger magnitude of the mean rising and mean falling error over the last count comparisons."""
    kinds, values = _recent(errors, count)
    means = []
    for kind in KINDS:
        chosen = values[kinds == kind]
        if chosen.size == 0:
            raise MeasureError(f"no {kind} comparison among the last {count}")
        means.append(abs(np.mean(chosen)))
    return float(max(means))


def locked(errors, count=20, window=400e-12, drift=10e-12):
    count = _count_of(count, "count", least=2)
    window = _number(window, "window", positive=True)
    drift = _number(drift, "drift", positive=True)
    _, values = _recent(errors, count)
    half = count // 2
    inside = np.all(np.abs(values) <= window)
    steady = abs(np.mean(values[half:]) - np.mean(values[:half])) < drift
    return int(inside and steady)


def _window_of(time, start, stop):
    start = _number(start, "start")
    stop = _number(stop, "stop")
    slack = SLACK * (time[-1] - time[0])
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run, {time[0]:g} to {time[-1]:g} s")
    return max(start, time[0]), min(stop, time[-1])


def _clip(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return grid, samples


def _integral(grid, samples):
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)))


def window_mean(time, values, start, stop):
    """Time average of a signal over [start, stop] by trapezoidal integration."""
    time, values = _trace(time, values)
    start, stop = _window_of(time, start, stop)
    grid, samples = _clip(time, values, start, stop)
    return _integral(grid, samples) / (stop - start)


def mean_power(time, current, volts, start, stop):
    """Mean power delivered by a supply over [start, stop].

    current is the source's current as ngspice reports it, positive into the + terminal, so a
    supply that delivers power carries a negative current.
    """
    time, current = _trace(time, current, "current")
    if np.ndim(volts) == 0:
        volts = np.full_like(time, _number(volts, "volts"))
    else:
        _, volts = _trace(time, volts, "volts")
    start, stop = _window_of(time, start, stop)

    grid, power = _clip(time, -volts * current, start, stop)
    mean = _integral(grid, power) / (stop - start)
    if mean <= 0:
        raise MeasureError(f"the supply absorbs {-mean:.3g} W on average: check the sign of its current")
    return mean


def tone_amplitude(time, values, frequency, start, stop):
    """Amplitude of the sinusoid at frequency over whole periods from start, drift removed."""
    time, values = _trace(time, values)
    frequency = _number(frequency, "frequency", positive=True)
    start, stop = _window_of(time, start, stop)
    periods = math.floor((stop - start) * frequency * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"no whole period of {frequency:g} Hz between {start:g} and {stop:g} s")
    stop = start + periods / frequency

    # the line and the tone are fitted together under a raised-cosine weight: a line fitted
    # alone takes part of every tone, and without the weight a tone at half the frequency
    # leaks through the line by several percent
    grid, samples = _clip(time, values, start, stop)
    share = (grid - start) / (stop - start)
    weight = np.sin(np.pi * share) ** 2
    phase = 2 * math.pi * periods * share
    basis = [np.ones_like(grid), share, np.cos(phase), np.sin(phase)]
    gram = np.array([[_integral(grid, weight * first * second) for second in basis] for first in basis])
    projection = np.array([_integral(grid, weight * function * samples) for function in basis])
    try:
        weights = np.linalg.solve(gram, projection)
    except np.linalg.LinAlgError:
        raise MeasureError("too few samples to fit a tone") from None
    if not np.all(np.isfinite(weights)):
        raise MeasureError("too few samples to fit a tone")
    return float(math.hypot(weights[2], weights[3]))


def spur_dbc(kvco_hz_per_volt, amplitude_volts, offset_hz):
    kvco = _number(kvco_hz_per_volt, "kvco", positive=True)
    amplitude = _number(amplitude_volts, "amplitude", positive=True)
    offset = _number(offset_hz, "offset", positive=True)
    return 20 * math.log10(kvco * amplitude / (2 * offset))


def _comparisons(errors, least=1):
    try:
        errors = list(errors)
    except TypeError:
        raise MeasureError("errors must be a list of (kind, time, error)") from None
    if len(errors) < least:
        raise MeasureError(f"{len(errors)} comparisons, {least} needed")
    return _recent(errors, len(errors)) + (np.array([_number(item[1], "comparison time") for item in errors]),)


def side_means(errors, count=20):
    """Mean rising and mean falling error over the last count comparisons."""
    kinds, values = _recent(errors, count)
    means = []
    for kind in KINDS:
        chosen = values[kinds == kind]
        if chosen.size == 0:
            raise MeasureError(f"no {kind} comparison among the last {count}")
        means.append(float(np.mean(chosen)))
    return tuple(means)


def drift(errors, count=20):
    """Mean of the second half of the last count comparisons less that of the first half."""
    count = _count_of(count, "count", least=2)
    _, values = _recent(errors, count)
    half = count // 2
    return float(np.mean(values[half:]) - np.mean(values[:half]))


def scatter(errors, count=40):
    """Comparison to comparison scatter over the last count comparisons.

    Successive errors of one edge are differenced, so a slow wander drops out; the rms of the
    differences over the square root of two is the scatter of one comparison.
    """
    kinds, values = _recent(errors, count)
    steps = []
    for kind in KINDS:
        chosen = values[kinds == kind]
        if chosen.size < 2:
            raise MeasureError(f"fewer than two {kind} comparisons among the last {count}")
        steps.append(np.diff(chosen))
    steps = np.concatenate(steps)
    return float(np.sqrt(np.mean(steps ** 2) / 2))


def wander(errors, count=40, group=10):
    """Spread, largest less smallest, of the means of successive groups among the last count comparisons."""
    count = _count_of(count, "count")
    group = _count_of(group, "group", least=2)
    if count % group or count // group < 2:
        raise MeasureError(f"count {count} must hold two or more whole groups of {group}")
    _, values = _recent(errors, count)
    means = values.reshape(-1, group).mean(axis=1)
    return float(np.max(means) - np.min(means))


def settling_time(errors, tolerance, count=20):
    """Time of the first comparison after which every comparison stays within tolerance of its
    edge's final mean, the mean of the last count comparisons."""
    tolerance = _number(tolerance, "tolerance", positive=True)
    finals = dict(zip(KINDS, side_means(errors, count)))
    kinds, values, times = _comparisons(errors)
    outside = np.abs(values - np.array([finals[kind] for kind in kinds])) > tolerance
    if outside[-1]:
        raise MeasureError(f"the last comparison lies {abs(values[-1] - finals[kinds[-1]]) * 1e12:.1f} ps from its final mean")
    late = np.flatnonzero(outside)
    return float(times[late[-1] + 1] if late.size else times[0])


def comparison_charges(time, charge, errors, half_window):
    """Net charge moved onto the filter across each comparison.

    charge is C1·vc1 + C2·vctrl; each comparison's window runs half_window either side of its
    reference edge. Returns (kind, time, error, charge) for every comparison whose window lies
    inside the record.
    """
    time, charge = _trace(time, charge, "charge")
    half_window = _number(half_window, "half window", positive=True)
    kinds, values, times = _comparisons(errors)
    found = []
    for kind, at, error in zip(kinds, times, values):
        if at - half_window < time[0] or at + half_window > time[-1]:
            continue
        moved = np.interp(at + half_window, time, charge) - np.interp(at - half_window, time, charge)
        found.append((str(kind), float(at), float(error), float(moved)))
    if not found:
        raise MeasureError("no comparison window lies inside the record")
    return found


def zero_charge_errors(charges, least=3):
    """Errors at which rising and at which falling comparisons move no net charge, by a line fit each."""
    least = _count_of(least, "least", least=2)
    zeros = []
    for kind in KINDS:
        try:
            chosen = [(float(error), float(moved)) for side, _, error, moved in charges if side == kind]
        except (TypeError, ValueError):
            raise MeasureError("charges must be (kind, time, error, charge)") from None
        if len(chosen) < least:
            raise MeasureError(f"{len(chosen)} {kind} comparisons to fit, {least} needed")
        errors, moved = np.array(chosen).T
        if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(moved))):
            raise MeasureError(f"non-finite {kind} comparison")
        if np.ptp(errors) <= 0:
            raise MeasureError(f"the {kind} comparisons all have one error, so no line fits")
        slope, offset = np.polyfit(errors, moved, 1)
        if slope <= 0:
            raise MeasureError(f"{kind} charge falls as the error grows, so the pump does not close the loop")
        zeros.append(float(-offset / slope))
    return tuple(zeros)


def high_excess(ref_time, ref_values, fb_time, fb_values, level):
    """Mean high time of fb less that of the reference, over their whole cycles."""
    means = []
    for name, time, values in (("reference", ref_time, ref_values), ("feedback", fb_time, fb_values)):
        time, values = _trace(time, values, name)
        rises = crossings(time, values, level, "rise")
        falls = crossings(time, values, level, "fall")
        highs = []
        for start, stop in zip(rises[:-1], rises[1:]):
            inside = falls[(falls > start) & (falls < stop)]
            if inside.size != 1:
                raise MeasureError(f"{name}: {inside.size} falling edges in the cycle from {start:g} s")
            highs.append(inside[0] - start)
        if not highs:
            raise MeasureError(f"{name}: no whole cycle")
        means.append(np.mean(highs))
    return float(means[1] - means[0])


def settled_errors(zero_rise, zero_fall, excess):
    """Rising and falling errors at which the dual loop balances charge over a reference period.

    excess is the fb high time less the reference high time.
    """
    zero_rise = _number(zero_rise, "rising zero-charge error")
    zero_fall = _number(zero_fall, "falling zero-charge error")
    excess = _number(excess, "duty excess")
    rise = (zero_rise + zero_fall - excess) / 2
    return rise, rise + excess


def correction_ok(charges, count=10):
    """1 when each of the first count comparisons moves charge that closes its error, and the
    error of each edge shrinks between its first and last comparison among them."""
    count = _count_of(count, "count", least=4)
    if len(charges) < count:
        raise MeasureError(f"{len(charges)} comparisons with charges, {count} needed")
    first = []
    for item in charges[:count]:
        try:
            kind, _, error, moved = item
            first.append((kind, float(error), float(moved)))
        except (TypeError, ValueError):
            raise MeasureError(f"charge is not (kind, time, error, charge): {item!r}") from None
    closes = all(np.sign(moved) == np.sign(error) and error != 0 for _, error, moved in first)
    shrinks = True
    for kind in KINDS:
        chosen = [abs(error) for side, error, _ in first if side == kind]
        if len(chosen) < 2:
            raise MeasureError(f"fewer than two {kind} comparisons among the first {count}")
        shrinks &= chosen[-1] < chosen[0]
    return int(closes and shrinks)


def cycles_per_period(clock_edges, fb_edges):
    """Clock edges in each fb period, counted over (earlier fb edge, later fb edge]."""
    try:
        clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
        fb_edges = np.asarray(fb_edges, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("edges must be numeric") from None
    if fb_edges.ndim != 1 or fb_edges.size < 2:
        raise MeasureError("fewer than two fb edges, so no whole period")
    if np.any(np.diff(fb_edges) <= 0):
        raise MeasureError("fb edges are not in time order")
    if clock_edges.size == 0 or clock_edges[0] > fb_edges[0] or clock_edges[-1] < fb_edges[-1]:
        raise MeasureError("the clock record does not cover the fb periods")
    counts = np.searchsorted(clock_edges, fb_edges[1:], "right") - np.searchsorted(clock_edges, fb_edges[:-1], "right")
    return [int(count) for count in counts]


def counted_gain(low, middle, high):
    """Normalised gain g as the logic counts it: the frequency at the 2VDD/3 tap less that at the
    VDD/3 tap, over the frequency at the VDD/2 tap."""
    low = _number(low, "frequency at VDD/3", positive=True)
    middle = _number(middle, "frequency at VDD/2", positive=True)
    high = _number(high, "frequency at 2VDD/3", positive=True)
    if not low < middle < high:
        raise MeasureError(f"the taps' frequencies do not rise with vctrl: {low:.6g}, {middle:.6g} and {high:.6g} Hz")
    return (high - low) / middle


def agreement(reference, other):
    """Largest difference between two responses, comparison by comparison, as a percentage of
    the reference's first error. Both start at the same comparison; the shorter sets the length."""
    kinds, values, _ = _comparisons(reference, least=2)
    other_kinds, other_values, _ = _comparisons(other, least=2)
    count = min(values.size, other_values.size)
    if list(kinds[:count]) != list(other_kinds[:count]):
        raise MeasureError("the two responses do not compare the same edges in the same order")
    if values[0] == 0:
        raise MeasureError("the first error is zero, so no share of it can be taken")
    return float(100 * np.max(np.abs(values[:count] - other_values[:count])) / abs(values[0]))


def zero_crossing(errors):
    """Time after the first comparison at which the error first changes sign, interpolated
    between the two comparisons either side."""
    _, values, times = _comparisons(errors, least=2)
    if values[0] == 0:
        raise MeasureError("the first error is zero")
    changed = np.flatnonzero(np.sign(values) != np.sign(values[0]))
    if changed.size == 0:
        raise MeasureError(f"the error keeps its sign over all {values.size} comparisons")
    after = changed[0]
    share = values[after - 1] / (values[after - 1] - values[after])
    return float(times[after - 1] + share * (times[after] - times[after - 1]) - times[0])
