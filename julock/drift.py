import math
import re

import numpy as np

from julock import measure, model, ring, trim, tuning
from julock.model import tracking_from
from julock.spice import SimulationError
from model.loop import Loop

# the specification's supply and temperature range
SUPPLIES = (1.71, 1.89)
TEMPERATURES = (-40.0, 125.0)
# the lowest and highest ratio, 600 and 800 MHz
TARGETS = (2 * min(tuning.RATIOS) * tuning.REFERENCE, 2 * max(tuning.RATIOS) * tuning.REFERENCE)
COMPARISONS = 2
# the specification's bandwidth window is 0.7 to 1.4 MHz, even on a log scale about this centre,
# so the bandwidth farthest from it on that scale is the nearest to either end
BANDWIDTH_CENTRE = math.sqrt(0.7e6 * 1.4e6)

HELD = "held"
RATIO_CHANGE = "ratio change"

# the multiplier's figures that the bench reads, from julock.multiplier.measure()
MULTIPLIER_KEYS = ("vtrk", "m", "m_low", "m_high", "k_low", "k_high", "exponent", "v_low", "v_high")

# the tracking secant stops when the ring at V_mid reads within this share of its target, which
# leaves vctrl about 2.5 mV from V_mid at Kvco/f of 0.4 /V; it may take this many pairs
SETTLE_TOLERANCE = 1e-3
SETTLE_POINTS = 5
# a lock point at a clipped M is read between pairs on vctrl, as the ring's own lock pairs are,
# the first at V_mid; a pair on a band's flat top or floor reaches the bound in the fourth
PAIR_ROUNDS = 4
# each sweep's step is bounded from the fastest point that its points are expected to reach, and a
# point that runs faster makes the sweep run again, so these guesses err only on the side of CPU.
# A band runs about BAND_STEP times faster than the band below it, and the 2 VDD/3 tap up to
# TAP_SPAN times faster than VDD/2. The search's first band, 4, may run FIRST_SPAN above its target
BOUND_MARGIN = 1.15
BAND_STEP = 1.11
TAP_SPAN = 1.2
FIRST_SPAN = 1.15


def header_at(text, temp, vdd):
    """signoff's deck header with its temperature and supply replaced."""
    for pattern, line, what in ((r"^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", "temperature"),
                                (r"^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd:g}", "supply")):
        found = re.findall(pattern, text, re.M | re.I)
        if len(found) != 1:
            raise ValueError(f"the header sets its {what} {len(found)} times, not once")
        text = re.sub(pattern, line, text, flags=re.M | re.I)
    return text


def point(band, vctrl, vtrk):
    """A ring point as the bench keys it: band, vctrl and vtrk, the voltages to 1 uV."""
    if int(band) not in ring.BANDS:
        raise ValueError(f"band must be 0 to 7: {band!r}")
    volts = (float(vctrl), float(vtrk))
    if not all(np.isfinite(volts)):
        raise ValueError(f"a ring point needs finite voltages: {vctrl!r}, {vtrk!r}")
    return int(band), round(volts[0], 6), round(volts[1], 6)


# rounds of ring points

class _Uncounted(Exception):
    def __init__(self, band):
        super().__init__(band)
        self.band = band


def run_rounds(tasks, count, cache, rounds):
    """Drive each task to its result, measuring the points that they ask for in shared rounds.

    A task is a generator that yields a list of (point, expected Hz) and takes back the
    frequency of each point in order. count(points, expected) measures a list of points, each
    expected to run at or below its expected frequency, and returns their frequencies; it is
    called once a round,
    for at most rounds rounds, with the points that no task has had measured yet. cache maps
    each measured point to its frequency, and is filled in place. Returns {key: result}.
    """
    results, waiting = {}, {}

    def advance(key, task, reply):
        try:
            request = task.send(reply)
            while True:
                request = [(point(*where), float(expected)) for where, expected in request]
                if not request:
                    raise ValueError(f"task {key!r} asked for no points")
                if not all(where in cache for where, _ in request):
                    waiting[key] = task, request
                    return
                request = task.send([cache[where] for where, _ in request])
        except StopIteration as stop:
            results[key] = stop.value

    for key, task in tasks.items():
        advance(key, task, None)
    for _ in range(rounds):
        if not waiting:
            return results
        wanted = {}
        for _, request in waiting.values():
            for where, expected in request:
                if where not in cache:
                    wanted[where] = max(expected, wanted.get(where, 0.0))
        points = sorted(wanted)
        hertz = [float(value) for value in count(points, [wanted[where] for where in points])]
        if len(hertz) != len(points) or not all(np.isfinite(hertz)) or min(hertz) <= 0:
            raise SimulationError(f"a ring sweep of {len(points)} points gave {hertz}")
        cache.update(zip(points, hertz))
        ready = dict(waiting)
        waiting.clear()
        for key, (task, request) in ready.items():
            advance(key, task, [cache[where] for where, _ in request])
    if waiting:
        raise SimulationError(f"{len(waiting)} ring tasks still wait after {rounds} rounds: {sorted(waiting)}")
    return results


def search_task(target, middle, preset):
    """The logic's band search for target at VDD/2 with M at its preset, as a task.

    The result is the band that julock.ring.search_rule keeps, counting only the bands that it
    visits, and those bands' frequencies.
    """
    counted = {}

    def count(band):
        if band not in counted:
            raise _Uncounted(band)
        return counted[band]

    while True:
        try:
            return ring.search_rule(count, target), counted
        except _Uncounted as missing:
            [hertz] = yield [(point(missing.band, middle, preset),
                              BOUND_MARGIN * middle_estimate(counted, missing.band, target))]
            counted[missing.band] = hertz


def middle_estimate(counted, band, target):
    """A band's frequency at VDD/2 with M at its preset: its count in counted, {band: Hz}, or the
    nearest counted band's moved by BAND_STEP a band, or FIRST_SPAN above the target when none is
    counted."""
    if band in counted:
        return counted[band]
    if not counted:
        return FIRST_SPAN * target
    nearest = min(counted, key=lambda other: (abs(other - band), other))
    return counted[nearest] * BAND_STEP ** (band - nearest)


def gain_task(band, vdd, preset, middle_hz):
    """The band's normalised gain as calibration counts it, at its three taps with M at its preset.

    middle_hz is the band's expected frequency at VDD/2. Returns the gain and the taps' voltages
    and frequencies.
    """
    volts = tuple(vdd * share for share in model.TAPS)
    hertz = yield [(point(band, vctrl, preset), BOUND_MARGIN * TAP_SPAN * middle_hz) for vctrl in volts]
    return measure.counted_gain(*hertz), (volts, tuple(hertz))


def next_vtrk(history, target, limits, table):
    """The tracking secant's next vtrk, or None when M already sits at the limit it needs.

    history lists (vtrk, Hz) at vctrl = V_mid in order. The first step reads the vtrk that gives
    the M wanted off the multiplier's measured law, table, with the ring's exponent against M;
    later steps take the secant of ln f through the last two points. The result is held within
    limits, (VTRK_LOW, VTRK_HIGH).
    """
    low, high = limits
    vtrk, hertz = history[-1]
    if len(history) == 1:
        log_m = np.log(table["m"])
        wanted_m = np.interp(vtrk, table["vtrk"], log_m) + math.log(target / hertz) / table["exponent"]
        wanted = float(np.interp(wanted_m, log_m, table["vtrk"], left=-math.inf, right=math.inf))
    else:
        (before, before_hz), (now, now_hz) = history[-2], history[-1]
        if now == before:
            raise SimulationError(f"the tracking secant repeats vtrk {now:.4f} V")
        rate = math.log(now_hz / before_hz) / (now - before)
        if not rate > 0:
            raise SimulationError(f"the ring gives {before_hz / 1e6:.2f} MHz at vtrk {before:.4f} V and "
                                  f"{now_hz / 1e6:.2f} MHz at {now:.4f} V: M does not raise it")
        wanted = vtrk + math.log(target / hertz) / rate
    held = min(max(wanted, low), high)
    if held != wanted and abs(vtrk - held) < 1e-6:
        return None
    return held


def settle_task(band, target, vdd, preset, table, bounds, middle_hz):
    """The tracking path settled for one band and target at one condition, as a task.

    A secant on vtrk with vctrl at V_mid = VDD/2 finds the M that holds target there, or M at the
    limit of table's range (VTRK_LOW or VTRK_HIGH), whichever comes first. Each secant point is a
    pair DELTA either side of V_mid on vctrl, whose chord gives the frequency at V_mid and, at the
    settled M, the lock point's vctrl and Kvco. At a clipped M the lock point is searched on
    vctrl by pairs, whose centres stay within bounds; past a bound the chord's crossing beyond it
    is taken, a band that no longer reaches target.
    middle_hz is the band's expected frequency at V_mid with M at its preset. Returns vtrk, clipped,
    vctrl, kvco, kt, the ring's d f/d vtrk at V_mid near the settled M, and start, the band's
    frequency at V_mid with M at its preset.
    """
    middle = vdd / 2
    delta = ring.DELTA
    limits = table["v_low"], table["v_high"]
    fastest = BOUND_MARGIN * target
    [start] = yield [(point(band, middle, preset), BOUND_MARGIN * max(middle_hz, target))]
    history, pairs = [(preset, start)], {}
    clipped = False
    while abs(math.log(history[-1][1] / target)) > SETTLE_TOLERANCE:
        if len(history) > SETTLE_POINTS:
            raise SimulationError(f"band {band}: the tracking secant leaves the ring at "
                                  f"{history[-1][1] / 1e6:.3f} MHz against {target / 1e6:.1f} MHz after "
                                  f"{SETTLE_POINTS} points")
        vtrk = next_vtrk(history, target, limits, table)
        if vtrk is None:
            clipped = True
            break
        pairs[vtrk] = yield [(point(band, middle + side, vtrk), fastest) for side in (-delta, delta)]
        history.append((vtrk, sum(pairs[vtrk]) / 2))
    vtrk = history[-1][0]
    kt = _tracking_gain(history, target, table)
    if vtrk not in pairs:
        pairs[vtrk] = yield [(point(band, middle + side, vtrk), fastest) for side in (-delta, delta)]
    vctrl, kvco = ring.lock_from_pair(middle, *pairs[vtrk], target)
    if not clipped:
        if abs(vctrl - middle) > delta:
            raise SimulationError(f"band {band}: {target / 1e6:.1f} MHz lies outside the settled pair, "
                                  f"{pairs[vtrk][0] / 1e6:.2f} to {pairs[vtrk][1] / 1e6:.2f} MHz")
        return {"vtrk": vtrk, "clipped": False, "vctrl": vctrl, "kvco": kvco, "kt": kt, "start": start}

    low, high = bounds
    centre, (low_hz, high_hz) = middle, pairs[vtrk]
    for attempt in range(PAIR_ROUNDS):
        if abs(vctrl - centre) <= ring.CENTRED:
            break
        at_bound = (centre == low and vctrl < low) or (centre == high and vctrl > high)
        if at_bound:
            break
        if attempt == PAIR_ROUNDS - 1:
            if abs(vctrl - centre) > delta:
                raise SimulationError(f"band {band}: {target / 1e6:.1f} MHz lies outside the last pair at "
                                      f"vtrk {vtrk:.3f} V, {low_hz / 1e6:.2f} to {high_hz / 1e6:.2f} MHz")
            break
        centre = min(max(vctrl, low), high)
        low_hz, high_hz = yield [(point(band, centre + side, vtrk), fastest) for side in (-delta, delta)]
        vctrl, kvco = ring.lock_from_pair(centre, low_hz, high_hz, target)
    return {"vtrk": vtrk, "clipped": True, "vctrl": vctrl, "kvco": kvco, "kt": kt, "start": start}


def _tracking_gain(history, target, table):
    """d f/d vtrk in Hz/V at the settled point: the multiplier's local slope of ln M there, times
    the ring's exponent against M over the secant's last step, or the multiplier's own exponent
    when the preset already held target."""
    log_m = np.log(table["m"])
    vtrk = history[-1][0]
    slope = float(np.interp(vtrk, table["vtrk"], np.gradient(log_m, table["vtrk"])))
    exponent = table["exponent"]
    if len(history) >= 2:
        (before, before_hz), (now, now_hz) = history[-2], history[-1]
        step = np.interp(now, table["vtrk"], log_m) - np.interp(before, table["vtrk"], log_m)
        if step != 0:
            exponent = math.log(now_hz / before_hz) / step
    return slope * exponent * target


# the multiplier

def multiplier_table(found):
    """The multiplier's figures at one condition, checked: M rising with vtrk over its range."""
    missing = [key for key in MULTIPLIER_KEYS if key not in found]
    if missing:
        raise ValueError(f"the multiplier's figures lack {', '.join(missing)}")
    vtrk = np.asarray(found["vtrk"], dtype=float)
    m = np.asarray(found["m"], dtype=float)
    if vtrk.ndim != 1 or vtrk.shape != m.shape or vtrk.size < 2:
        raise ValueError("the multiplier needs two or more (vtrk, M) points")
    values = {key: float(found[key]) for key in MULTIPLIER_KEYS[2:]}
    if not (np.all(np.isfinite(vtrk)) and np.all(np.isfinite(m)) and all(map(math.isfinite, values.values()))):
        raise ValueError("a multiplier figure is not finite")
    if np.any(np.diff(vtrk) <= 0) or np.any(m <= 0) or np.any(np.diff(m) <= 0):
        raise ValueError(f"M must be positive and rise with vtrk: {m}")
    if not 0 < values["m_low"] < 1 < values["m_high"] or not values["v_low"] < values["v_high"]:
        raise ValueError(f"M's range {values['m_low']:.3g} to {values['m_high']:.3g} over vtrk "
                         f"{values['v_low']:.3g} to {values['v_high']:.3g} V does not hold its preset")
    if vtrk[0] > values["v_low"] + 1e-6 or vtrk[-1] < values["v_high"] - 1e-6:
        raise ValueError(f"M is measured over vtrk {vtrk[0]:.3g} to {vtrk[-1]:.3g} V, not its whole range")
    if not (values["exponent"] > 0 and values["k_low"] > 0 and values["k_high"] > 0):
        raise ValueError("the multiplier's slopes and the ring's exponent must be positive")
    return {"vtrk": tuple(map(float, vtrk)), "m": tuple(map(float, m)), **values}


def multiplier_at(table, vtrk):
    """M at vtrk, from the table's points with ln M linear between them."""
    if not table["vtrk"][0] - 1e-6 <= vtrk <= table["vtrk"][-1] + 1e-6:
        raise ValueError(f"vtrk {vtrk:.4f} V lies outside the multiplier's points")
    return float(np.exp(np.interp(vtrk, table["vtrk"], np.log(table["m"]))))


def tracking_at(integrator, table, temp):
    """The tracking path at one temperature extreme as the model takes it.

    integrator is julock.trk.measure() at either extreme of the same supply, which also gives
    gm_t and the offset at -40 and 125 C; table is the multiplier's at this extreme.
    """
    side = "cold" if temp < 0 else "hot"
    missing = [key for key in (f"gm_t_{side}", f"offset_{side}") if key not in integrator]
    if missing:
        raise ValueError(f"the tracking integrator's figures lack {', '.join(missing)}")
    return tracking_from(dict(integrator, gm_t=integrator[f"gm_t_{side}"], offset=integrator[f"offset_{side}"]), table)


def trk_margin(m, m_low, m_high):
    """Least distance of M from either end of its range, as a share of M; negative outside."""
    if not (m > 0 and 0 < m_low < m_high):
        raise ValueError(f"M {m!r} and its range {m_low!r} to {m_high!r} must be positive and ordered")
    return min(m - m_low, m_high - m) / m


# cases

def margin(vctrl, vdd):
    """Least distance in V of a lock point from either end of the compliance range, negative outside."""
    return min(vctrl - ring.COMPLIANCE, vdd - ring.COMPLIANCE - vctrl)


def response(icp, kvco, target, filter_values, ring_load, track_hz=0.0):
    """Closed-loop bandwidth in Hz and peaking in dB of the dual-detector loop at a lock point,
    with the tracking path's zero at track_hz."""
    r, c1, c2 = filter_values
    loop = Loop(icp=icp, kvco=kvco, n=target / tuning.REFERENCE, r=r, c1=c1, c2=c2 + ring_load,
                f_ref=tuning.REFERENCE, comparisons=COMPARISONS, track_hz=track_hz)
    return loop.bandwidth_hz(), loop.peaking_db()


def track_hz(tracking, kt, kvco):
    """Unity gain in Hz of the tracking loop, gm_t K_t / (2 pi Ct Kvco), with K_t = d f/d vtrk as the
    ring measures it at the lock point and tracking a julock.model.Tracking."""
    if not (kt > 0 and kvco > 0):
        raise ValueError(f"the tracking loop needs a rising ring: K_t {kt!r} and Kvco {kvco!r}")
    return tracking.gm_t * kt / (2 * math.pi * tracking.ct * kvco)


def other_target(target):
    first, last = TARGETS
    return last if target == first else first


def plan(picks):
    """Each drift case, and the gains and settled points that it needs.

    picks maps (vdd, temp, target) to the band that the search keeps there with M at its preset.
    For each supply, each temperature extreme as the first and each target: held, the band picked
    at the first extreme and held at the other, its tracking settled there; ratio change, at the
    other extreme a change to the other target, searched afresh there and trimmed from the gain
    counted at the first, its tracking then settled. Returns the cases, the gains wanted as a set
    of (vdd, temp, band) and the settled points wanted as a set of (vdd, temp, band, target).
    """
    cases, gains, settled = [], set(), set()
    for vdd in SUPPLIES:
        for first, other in (TEMPERATURES, TEMPERATURES[::-1]):
            for target in TARGETS:
                band = picks[vdd, first, target]
                change = other_target(target)
                changed = picks[vdd, other, change]
                cases += [{"kind": HELD, "vdd": vdd, "first": first, "other": other, "target": target, "band": band},
                          {"kind": RATIO_CHANGE, "vdd": vdd, "first": first, "other": other, "target": change,
                           "band": changed}]
                gains |= {(vdd, first, band), (vdd, first, changed)}
                # the held band's settled point at the first extreme gives its gain ratio
                settled |= {(vdd, other, band, target), (vdd, first, band, target), (vdd, other, changed, change)}
    return cases, gains, settled


def judge(cases, conditions, gains, settled):
    """Each case with its trim code, settled lock point, margins, gain ratio, bandwidth and peaking.

    conditions maps (vdd, temp) to a dict of icp, the pump's current at every code, filter,
    (R, C1, C2), ring_load, multiplier, julock.drift.multiplier_table's, and tracking, a
    julock.model.Tracking, all at that supply and temperature. gains maps (vdd, temp, band) to the counted normalised gain, and settled maps
    (vdd, temp, band, target) to settle_task's result. The code comes from the gain counted at
    the first extreme and acts with the pump, filter and ring of the other.
    """
    judged = []
    for case in cases:
        vdd, first, other, band, target = case["vdd"], case["first"], case["other"], case["band"], case["target"]
        gain = gains[vdd, first, band]
        unclipped, code = trim.code(gain)
        found = settled[vdd, other, band, target]
        there = conditions[vdd, other]
        table = there["multiplier"]
        m = table["m_low"] if found["clipped"] and found["vtrk"] <= table["v_low"] else (
            table["m_high"] if found["clipped"] else multiplier_at(table, found["vtrk"]))
        # a band that no longer reaches its target pins vctrl at a rail
        vctrl = min(max(found["vctrl"], 0.0), vdd)
        unity = track_hz(there["tracking"], found["kt"], found["kvco"])
        bandwidth, peaking = response(there["icp"][code], found["kvco"], target, there["filter"], there["ring_load"],
                                      unity)
        result = dict(case, gain=gain, track_hz=unity, unclipped=unclipped, code=code, vtrk=found["vtrk"], m=m,
                      clipped=found["clipped"], vctrl=vctrl, kvco=found["kvco"], margin=margin(vctrl, vdd),
                      trk_margin=0.0 if found["clipped"] else trk_margin(m, table["m_low"], table["m_high"]),
                      bandwidth=bandwidth, peaking=peaking, ratio=math.nan)
        if case["kind"] == HELD:
            result["ratio"] = found["kvco"] / settled[vdd, first, band, target]["kvco"]
        judged.append(result)
    return judged


def ramp_case(vdd, picks, gains, taps, conditions):
    """Arguments of julock.model.ramp for a die ramp that starts cold at one supply at 800 MHz.

    The band and code are those that the logic picks cold, and the ring's curves with M at its
    preset are that band's taps at each extreme. The pump, filter, ring load and tracking path are
    taken at the cold extreme. taps maps (vdd, temp, band) to (volts, hertz).
    """
    cold, hot = TEMPERATURES
    target = max(TARGETS)
    band = picks[vdd, cold, target]
    code = trim.code(gains[vdd, cold, band])[1]
    there = conditions[vdd, cold]
    r, c1, c2 = there["filter"]
    return {"cold": taps[vdd, cold, band], "hot": taps[vdd, hot, band], "frequency": target,
            "icp": there["icp"][code], "r": r, "c1": c1, "c2": c2, "cvco": there["ring_load"],
            "tracking": there["tracking"], "vdd": vdd}


def worst(judged):
    """The least margin in V, the bandwidth farthest from the window's centre in Hz, the highest
    peaking in dB, the least tracking margin as a share of M, and the largest gain ratio between
    the extremes (either way up) of the held cases."""
    if not judged:
        raise ValueError("no drift cases")
    bandwidth = max((case["bandwidth"] for case in judged), key=lambda value: abs(math.log(value / BANDWIDTH_CENTRE)))
    ratios = [case["ratio"] for case in judged if case["kind"] == HELD]
    if not ratios or not all(np.isfinite(ratios)) or min(ratios) <= 0:
        raise ValueError(f"the held cases give no gain ratio: {ratios}")
    margins = [case["trk_margin"] for case in judged]
    if not all(np.isfinite(margins)):
        raise ValueError(f"a case has no tracking margin: {margins}")
    return {"margin": min(case["margin"] for case in judged), "bandwidth": bandwidth,
            "peaking": max(case["peaking"] for case in judged), "trk_margin": min(margins),
            "ratio": max(max(ratios), 1 / min(ratios))}


# the ring with vtrk

def sweep(points, name, expected):
    """Frequency in Hz of each (band, vctrl, vtrk) point, with expected bounding each point's.

    The multiplier's gates settle for well over 100 ns after a step of vtrk, against about 10 ns
    after a step of vctrl, so each vtrk runs in a transient of its own, which starts from the
    operating point at its first point. The points of one vtrk share one window each, and the
    fastest of them sets the step, as julock.ring.sweep does.
    """
    points = [point(*where) for where in points]
    if len(expected) != len(points):
        raise ValueError(f"{len(expected)} expected frequencies for {len(points)} points")
    found = {}
    for index, vtrk in enumerate(sorted({where[2] for where in points})):
        group = [(where, bound) for where, bound in zip(points, expected) if where[2] == vtrk]
        hertz, _ = ring.sweep([(band, vctrl) for (band, vctrl, _), _ in group], name=f"{name}_{index}",
                              fastest=max(bound for _, bound in group), vtrk=[vtrk] * len(group))
        found.update(zip((where for where, _ in group), hertz))
    return [found[where] for where in points]
