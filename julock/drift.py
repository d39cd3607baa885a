import math
import re

import numpy as np

from julock import ring, trim, tuning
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


def header_at(text, temp, vdd):
    """signoff's deck header with its temperature and supply replaced."""
    for pattern, line, what in ((r"^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", "temperature"),
                                (r"^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd:g}", "supply")):
        found = re.findall(pattern, text, re.M | re.I)
        if len(found) != 1:
            raise ValueError(f"the header sets its {what} {len(found)} times, not once")
        text = re.sub(pattern, line, text, flags=re.M | re.I)
    return text


def estimate_lock(volts, hertz, target):
    """Control voltage where the parabola through a band's three tap points meets target.

    The parabola is read beyond the taps when the target lies outside them, since a moved lock
    point may lie anywhere in the compliance range or past it.
    """
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.shape != (3,) or hertz.shape != (3,) or not np.all(np.isfinite(hertz)):
        raise ValueError(f"a band needs three tap frequencies, got {hertz!r}")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise ValueError(f"the band's taps do not rise with vctrl: {hertz!r}")
    fit = np.polyfit(volts, hertz, 2)
    slope = np.polyder(fit)
    roots = [root.real for root in np.roots(fit - np.array([0.0, 0.0, target]))
             if abs(root.imag) < 1e-9 and np.polyval(slope, root.real) > 0]
    if roots:
        return float(min(roots, key=lambda root: abs(root - volts[1])))
    # no rising crossing of the parabola: the chord of the nearer end
    end = 0 if target < hertz[1] else 1
    return float(volts[end] + (target - hertz[end]) * (volts[end + 1] - volts[end]) / (hertz[end + 1] - hertz[end]))


def margin(vctrl, vdd):
    """Least distance in V of a lock point from either end of the compliance range, negative outside."""
    return min(vctrl - ring.COMPLIANCE, vdd - ring.COMPLIANCE - vctrl)


def response(icp, kvco, target, filter_values, ring_load):
    """Closed-loop bandwidth in Hz and peaking in dB of the dual-detector loop at a lock point."""
    r, c1, c2 = filter_values
    loop = Loop(icp=icp, kvco=kvco, n=target / tuning.REFERENCE, r=r, c1=c1, c2=c2 + ring_load,
                f_ref=tuning.REFERENCE, comparisons=COMPARISONS)
    return loop.bandwidth_hz(), loop.peaking_db()


def other_target(target):
    first, last = TARGETS
    return last if target == first else first


def plan(calibrations):
    """Each drift case and the lock points that it needs.

    calibrations maps (vdd, temp) to a dict with middle, the frequency of each band at VDD/2, and
    gain, each band's counted normalised gain. For each supply, each temperature extreme as the
    first and each target: the band that the search picks at the first, held at the other
    extreme, and at the other extreme a change to the other target, searched afresh there and
    trimmed from the gain counted at the first. Returns the cases and the lock points wanted, a
    set of (vdd, temp, band, target), which holds each case's first lock point too.
    """
    cases, wanted = [], set()
    for vdd in SUPPLIES:
        for first, other in (TEMPERATURES, TEMPERATURES[::-1]):
            table = calibrations[vdd, first]
            for target in TARGETS:
                band = ring.search_rule(table["middle"], target)
                cases.append({"kind": HELD, "vdd": vdd, "first": first, "other": other, "target": target,
                              "band": band, "gain": table["gain"][band]})
                wanted |= {(vdd, first, band, target), (vdd, other, band, target)}
                change = other_target(target)
                changed = ring.search_rule(calibrations[vdd, other]["middle"], change)
                cases.append({"kind": RATIO_CHANGE, "vdd": vdd, "first": first, "other": other, "target": change,
                              "band": changed, "gain": table["gain"][changed]})
                wanted.add((vdd, other, changed, change))
    return cases, wanted


def judge(cases, calibrations, locks):
    """Each case with its trim code, moved lock point, margin, gain ratio, bandwidth and peaking.

    locks maps (vdd, temp, band, target) to (vctrl, Kvco in Hz/V). Each calibration also holds
    icp, the pump's current at every code, filter, (R, C1, C2), and ring_load, all at that
    supply and temperature. The code comes from the gain counted at the first extreme and acts
    with the pump, filter and ring of the other.
    """
    judged = []
    for case in cases:
        vdd, other, band, target = case["vdd"], case["other"], case["band"], case["target"]
        unclipped, code = trim.code(case["gain"])
        vctrl, kvco = locks[vdd, other, band, target]
        # a band that no longer reaches its target pins vctrl at a rail
        vctrl = min(max(vctrl, 0.0), vdd)
        there = calibrations[vdd, other]
        bandwidth, peaking = response(there["icp"][code], kvco, target, there["filter"], there["ring_load"])
        result = dict(case, unclipped=unclipped, code=code, vctrl=vctrl, kvco=kvco, margin=margin(vctrl, vdd),
                      bandwidth=bandwidth, peaking=peaking, ratio=math.nan)
        if case["kind"] == HELD:
            _, first_kvco = locks[vdd, case["first"], band, target]
            result["ratio"] = kvco / first_kvco
        judged.append(result)
    return judged


def worst(judged):
    """The least margin in V, the bandwidth farthest from the window's centre in Hz, the highest
    peaking in dB, and the largest gain ratio between the extremes (either way up) of the held cases."""
    if not judged:
        raise ValueError("no drift cases")
    bandwidth = max((case["bandwidth"] for case in judged), key=lambda value: abs(math.log(value / BANDWIDTH_CENTRE)))
    ratios = [case["ratio"] for case in judged if case["kind"] == HELD]
    if not ratios or not all(np.isfinite(ratios)) or min(ratios) <= 0:
        raise ValueError(f"the held cases give no gain ratio: {ratios}")
    return {"margin": min(case["margin"] for case in judged), "bandwidth": bandwidth,
            "peaking": max(case["peaking"] for case in judged),
            "ratio": max(max(ratios), 1 / min(ratios))}
