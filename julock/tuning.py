import numpy as np

from julock import trim

REFERENCE = 25e6
RATIOS = range(12, 17)
TOP_RATIO = 16


def _curve(volts, hertz, where):
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.ndim != 1 or volts.shape != hertz.shape or volts.size < 3:
        raise ValueError(f"{where}: a tuning curve needs three or more points with a voltage each")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
        raise ValueError(f"{where}: the tuning curve holds a value that is not finite")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise ValueError(f"{where}: frequency must rise with vctrl")
    return volts, hertz


def lock_point(volts, hertz, target, where="band"):
    """Control voltage and local gain in Hz/V where a band's curve meets target, or None.

    A parabola through the two points either side of the target and the next point nearer
    to it gives both. The straight chord between two points 0.13 V apart read the ring's
    local gain up to 6% off near the bottom of the range, where the curve bends most.
    """
    volts, hertz = _curve(volts, hertz, where)
    if not hertz[0] <= target <= hertz[-1]:
        return None
    below = min(int(np.searchsorted(hertz, target, side="right")) - 1, hertz.size - 2)
    if below == 0:
        chosen = [0, 1, 2]
    elif below == hertz.size - 2:
        chosen = [below - 1, below, below + 1]
    elif target - hertz[below] < hertz[below + 1] - target:
        chosen = [below - 1, below, below + 1]
    else:
        chosen = [below, below + 1, below + 2]
    fit = np.polyfit(volts[chosen], hertz[chosen], 2)

    low, high = volts[below], volts[below + 1]
    roots = np.roots(fit - np.array([0.0, 0.0, target]))
    inside = [root.real for root in roots
              if abs(root.imag) < 1e-12 and low - 1e-9 <= root.real <= high + 1e-9]
    if inside:
        vctrl = inside[0]
    else:
        vctrl = low + (target - hertz[below]) * (high - low) / (hertz[below + 1] - hertz[below])
    return float(vctrl), float(np.polyval(np.polyder(fit), vctrl))


def lock_points(volts, table, vdd, ratios=RATIOS, reference=REFERENCE):
    """Every lock point of every ratio in every band that holds it, with its trim code.

    table maps each band to its frequencies at volts. Each point is a dict of ratio, band,
    hertz, vctrl, kvco, gain and code (unclipped).
    """
    if not table:
        raise ValueError("the tuning table is empty")
    points = []
    for ratio in ratios:
        target = 2 * ratio * reference
        found = []
        for band in sorted(table):
            point = lock_point(volts, table[band], target, f"band {band}")
            if point is None:
                continue
            vctrl, kvco = point
            if kvco <= 0:
                raise ValueError(f"band {band} has no rising gain at {target / 1e6:.0f} MHz")
            gain = trim.normalised_gain(kvco, target, vdd)
            found.append({"ratio": ratio, "band": band, "hertz": target, "vctrl": vctrl,
                          "kvco": kvco, "gain": gain, "code": trim.code(gain)[0]})
        if not found:
            raise ValueError(f"no band holds {target / 1e6:.0f} MHz inside the compliance range")
        points += found
    return points


def margin(points):
    """Least distance of an unclipped code from either end of the trim range."""
    if not points:
        raise ValueError("no lock points")
    return min(min(point["code"], trim.CODES - 1 - point["code"]) for point in points)


def loop_band(volts, table, vdd, target):
    """The band whose frequency at VDD/2 is nearest the target."""
    if not table:
        raise ValueError("the tuning table is empty")
    middle = {band: np.interp(vdd / 2, *_curve(volts, table[band], f"band {band}")) for band in table}
    return min(middle, key=lambda band: abs(middle[band] - target))


def code_at(points, band, ratio):
    for point in points:
        if point["band"] == band and point["ratio"] == ratio:
            return point["code"]
    raise ValueError(f"band {band} does not hold ratio {ratio} inside the compliance range")
