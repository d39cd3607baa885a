import math
import re
from pathlib import Path

import numpy as np

from julock.measure import MeasureError, crossings


def _array(values, name, positive=False, finite=True):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not numeric") from None
    if values.size == 0:
        raise MeasureError(f"{name}: empty")
    if finite and not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: non-finite value")
    if positive and np.any(values <= 0):
        raise MeasureError(f"{name}: values must be positive")
    return values


def kick_shifts(crossings, kicks, skip=3, least=3):
    """Time shift of the crossings caused by each kick, with the kick's phase in the cycle.

    crossings are the times of one kind of crossing (rising, say) over the whole run and kicks
    the centre times of the charge kicks. Between kicks the crossings are fitted by lines of one
    common period; the first skip crossings after a kick are left out while the ring's amplitude
    recovers. Returns (phase of each kick in cycles after the preceding crossing, time shift of
    the later crossings in seconds, period). A positive shift means that the crossings came later.
    """
    crossings = _array(crossings, "crossings")
    kicks = _array(kicks, "kicks")
    if crossings.ndim != 1 or kicks.ndim != 1:
        raise MeasureError("crossings and kicks must be one-dimensional")
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("crossings and kicks must be in increasing time order")
    bounds = np.concatenate(([-np.inf], kicks, [np.inf]))

    segments, rows = [], []
    for index in range(len(bounds) - 1):
        inside = np.flatnonzero((crossings > bounds[index]) & (crossings < bounds[index + 1]))
        if index > 0:
            inside = inside[skip:]
        if inside.size < least:
            where = "before the first kick" if index == 0 else f"after kick {index}"
            raise MeasureError(f"{inside.size} crossings {where}, {least} needed: space the kicks further apart")
        segments.append(inside)
        rows.append(index)

    # least squares: t = a_segment + period * n, one intercept a segment
    count = len(segments)
    total = sum(segment.size for segment in segments)
    matrix = np.zeros((total, count + 1))
    target = np.zeros(total)
    row = 0
    for column, segment in enumerate(segments):
        matrix[row:row + segment.size, column] = 1.0
        matrix[row:row + segment.size, count] = segment
        target[row:row + segment.size] = crossings[segment]
        row += segment.size
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    intercepts, period = solution[:count], solution[count]
    if not period > 0:
        raise MeasureError("crossings give no positive period")

    shifts = np.diff(intercepts)
    phases = np.mod((kicks - intercepts[:-1]) / period, 1.0)
    return phases, shifts, float(period)


def isf(shifts, period, charge):
    """Phase shift per unit charge (rad/C) from crossing shifts, positive when a kick advances the phase."""
    shifts = _array(shifts, "shifts")
    period = float(_array(period, "period", positive=True))
    charge = float(_array(charge, "charge"))
    if charge == 0:
        raise MeasureError("charge must not be zero")
    return -2 * math.pi * shifts / period / charge


def periodic_interp(phases, values, at):
    """Linear interpolation of samples of a function of period 1 (phases in cycles)."""
    phases = np.mod(_array(phases, "phases"), 1.0)
    values = _array(values, "values")
    if phases.shape != values.shape or phases.ndim != 1:
        raise MeasureError("phases and values must be one-dimensional and of one length")
    if phases.size < 2:
        raise MeasureError("fewer than two samples of a periodic function")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) == 0):
        raise MeasureError("two samples at one phase")
    return np.interp(np.mod(_array(at, "at"), 1.0), phases, values, period=1.0)


def ring_phase_noise(offsets, isf_values, thermal, flicker):
    """Single-sideband phase noise L(f) (1/Hz) of one noise source in a free-running oscillator.

    isf_values (rad/C) and thermal (A^2/Hz) hold one value per bias point, at phases spread
    evenly over a cycle; flicker (A^2/Hz) holds one row per bias point and one column per offset.
    White noise enters through the mean of isf^2 times its density over the cycle, and flicker
    through the square of the mean of isf times the root of its density (the cyclostationary
    impulse sensitivity model), each over 8 pi^2 f^2.
    """
    offsets = _array(offsets, "offsets", positive=True)
    isf_values = _array(isf_values, "isf")
    thermal = _array(thermal, "thermal density")
    flicker = _array(flicker, "flicker density")
    if isf_values.ndim != 1 or thermal.shape != isf_values.shape:
        raise MeasureError("isf and thermal density need one value at each bias point")
    if flicker.shape != (isf_values.size, offsets.size):
        raise MeasureError(f"flicker density must be {isf_values.size} bias points by {offsets.size} offsets")
    if np.any(thermal < 0) or np.any(flicker < 0):
        raise MeasureError("a noise density is negative")
    white = np.mean(isf_values ** 2 * thermal)
    slow = np.mean(isf_values[:, None] * np.sqrt(flicker), axis=0) ** 2
    return (white + slow) / (8 * math.pi ** 2 * offsets ** 2)


def fm_phase_noise(offsets, gain, density):
    """L(f) of an oscillator whose control input (gain in Hz/V) carries a noise density in V^2/Hz."""
    offsets = _array(offsets, "offsets", positive=True)
    gain = float(_array(gain, "gain", positive=True))
    density = _array(density, "density")
    if density.shape != offsets.shape:
        raise MeasureError("one density value is needed at each offset")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    return gain ** 2 * density / (2 * offsets ** 2)


def edge_timing_density(sigma, rate, offsets):
    """Single-sided timing density (s^2/Hz) of edges at rate a second, each with white jitter sigma (s).

    A detector sees the edges only as samples, so the density is flat at every offset.
    """
    sigma = float(_array(sigma, "sigma"))
    rate = float(_array(rate, "rate", positive=True))
    offsets = _array(offsets, "offsets", positive=True)
    if sigma < 0:
        raise MeasureError("sigma must not be negative")
    return np.full(offsets.shape, 2 * sigma ** 2 / rate)


def timing_to_phase_noise(timing, carrier):
    """L(f) of a carrier at carrier Hz from a single-sided timing jitter density in s^2/Hz."""
    timing = _array(timing, "timing density")
    carrier = float(_array(carrier, "carrier", positive=True))
    return (2 * math.pi * carrier) ** 2 * timing / 2


def _band(offsets, values, low, high):
    """The band's edges and the offsets inside it, with the spectrum there, log-log between the points."""
    offsets = _array(offsets, "offsets", positive=True)
    values = _array(values, "spectrum")
    if offsets.shape != values.shape or offsets.ndim != 1 or offsets.size < 2:
        raise MeasureError("offsets and spectrum must be one-dimensional, of one length, two points at least")
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("offsets must increase")
    if np.any(values <= 0):
        raise MeasureError("the spectrum must be positive to integrate on a log scale")
    if not offsets[0] * (1 - 1e-9) <= low < high <= offsets[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low:g} to {high:g} Hz is not inside the offsets {offsets[0]:g} to {offsets[-1]:g} Hz")
    grid = np.unique(np.concatenate(([low], offsets[(offsets > low) & (offsets < high)], [high])))
    return grid, np.exp(np.interp(np.log(grid), np.log(offsets), np.log(values)))


def integrate(offsets, values, low, high):
    """Integral of a positive spectrum over [low, high], exact for power laws between the points.

    The rule is not linear in the spectrum: two power laws of unlike slopes between the same two
    points sum to no power law there, and the power law through their sum lies above the sum of
    theirs (Hoelder's inequality), by at most about (slope difference x ln step)^2 / 32 of that
    step's part."""
    grid, level = _band(offsets, values, low, high)
    total = 0.0
    for f0, f1, v0, v1 in zip(grid[:-1], grid[1:], level[:-1], level[1:]):
        slope = math.log(v1 / v0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += v0 * f0 * math.log(f1 / f0)
        else:
            total += v0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def integrate_linear(offsets, values, low, high):
    """Integral of a positive spectrum over [low, high], a straight line in log offset between the points.

    This rule is linear in the spectrum, and never below integrate's figure: between two points
    the power law v0^(1-t) v1^t, t the fraction of the step in log offset, lies under the line
    (1-t) v0 + t v1 (the weighted mean of two numbers is at least their weighted geometric mean).
    On [f0, f1] the line's integral is v0 (f1 - f0) + (v1 - v0) (f1 - (f1 - f0) / ln(f1 / f0))."""
    grid, level = _band(offsets, values, low, high)
    f0, f1, v0, v1 = grid[:-1], grid[1:], level[:-1], level[1:]
    return float(np.sum(v0 * (f1 - f0) + (v1 - v0) * (f1 - (f1 - f0) / np.log(f1 / f0))))


def jitter(offsets, phase_noise, carrier, low=10e3, high=100e6, rule=integrate):
    """Rms jitter in seconds from single-sideband phase noise L(f) (1/Hz) integrated over [low, high]
    by rule (integrate or integrate_linear)."""
    carrier = float(_array(carrier, "carrier", positive=True))
    return math.sqrt(2 * rule(offsets, phase_noise, low, high)) / (2 * math.pi * carrier)


def read_raw(path):
    """Plots of an ngspice ascii raw file, as a list of (plot name, {vector: values})."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        header, names, name, points, flags = {}, [], "", 0, ""
        index += 1
        while index < len(lines) and not lines[index].startswith(("Variables:", "Values:")):
            key, _, value = lines[index].partition(":")
            header[key.strip().lower()] = value.strip()
            index += 1
        try:
            name = header["plotname"]
            count = int(header["no. variables"])
            points = int(header["no. points"])
            flags = header.get("flags", "")
        except (KeyError, ValueError):
            raise MeasureError(f"{path}: a plot header is incomplete") from None
        if index >= len(lines) or not lines[index].startswith("Variables:"):
            raise MeasureError(f"{path}: plot {name!r} lists no variables")
        index += 1
        for _ in range(count):
            if index >= len(lines):
                raise MeasureError(f"{path}: plot {name!r} ends in its variables")
            parts = lines[index].split()
            if len(parts) < 2:
                raise MeasureError(f"{path}: garbled variable line {lines[index]!r}")
            names.append(parts[1])
            index += 1
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise MeasureError(f"{path}: plot {name!r} has no values")
        index += 1
        numbers = []
        complex_values = "complex" in flags
        while len(numbers) < count * points and index < len(lines):
            text = lines[index].split()
            index += 1
            if not text:
                continue
            if len(numbers) % count == 0:
                text = text[1:]
            for item in text:
                try:
                    if complex_values:
                        real, _, imaginary = item.partition(",")
                        numbers.append(complex(float(real), float(imaginary or 0)))
                    else:
                        numbers.append(float(item))
                except ValueError:
                    raise MeasureError(f"{path}: value {item!r} in plot {name!r} is not a number") from None
        if len(numbers) != count * points:
            raise MeasureError(f"{path}: plot {name!r} holds {len(numbers)} values, {count * points} expected")
        table = np.array(numbers).reshape(points, count)
        plots.append((name, {vector: table[:, column] for column, vector in enumerate(names)}))
    if not plots:
        raise MeasureError(f"{path}: no plot found")
    return plots


NOISE_PART = re.compile(r"^onoise\.(?P<device>.+?)\.(?P<part>id|1overf|rd|rs|rg|igs|igd|igb|rbpb|rbpd|rbps|rbdb|rbsb)$")


def _noise_parts(vectors, pattern, name_of, prefix, kind):
    """Sum the squared thermal and flicker parts of each element whose name, from name_of, starts with prefix."""
    found = {}
    for name, values in vectors.items():
        match = pattern.match(name)
        if not match or not name_of(match).startswith(prefix):
            continue
        element = name_of(match)
        power = np.abs(np.asarray(values, dtype=float)) ** 2
        thermal, flicker = found.get(element, (np.zeros_like(power), np.zeros_like(power)))
        if match["part"] == "1overf":
            flicker = flicker + power
        else:
            thermal = thermal + power
        found[element] = (thermal, flicker)
    if not found:
        raise MeasureError(f"no {kind} noise named {prefix}* in the noise plot")
    return found


def device_noise(vectors, prefix):
    """Thermal and flicker output densities (squared, per Hz) of every MOS device whose name starts with prefix.

    vectors is a noise1 plot with per-device contributions (onoise.m.<device>...), which ngspice
    writes as root densities. Returns {device: (thermal, flicker)} arrays over the plot's frequencies.
    """
    return _noise_parts(vectors, NOISE_PART, lambda match: match["device"], prefix, "device")


# a kit resistor is a subcircuit of r elements, and ngspice names each element's parts
# onoise_r.<path>_thermal and onoise_r.<path>_1overf beside their sum onoise_r.<path>
RESISTOR_PART = re.compile(r"^onoise_r\.(?P<path>.+)_(?P<part>thermal|1overf)$")


def resistor_noise(vectors, prefix):
    """Thermal and flicker output densities (squared, per Hz) of every resistor element whose name starts with prefix.

    vectors is a noise1 plot with per-device contributions; an element's name is r.<path>, such
    as r.xvco.xrt1a.x0.rbody. Returns {element: (thermal, flicker)} arrays over the plot's frequencies.
    """
    return _noise_parts(vectors, RESISTOR_PART, lambda match: f"r.{match['path']}", prefix, "resistor")


def flicker_corner(offsets, total, flicker):
    """Offset (Hz) above which the flicker part of a spectrum falls below the rest, or nan if it never leads."""
    offsets = _array(offsets, "offsets", positive=True)
    total = _array(total, "spectrum", positive=True)
    flicker = _array(flicker, "flicker part")
    if not offsets.shape == total.shape == flicker.shape or offsets.ndim != 1:
        raise MeasureError("offsets, spectrum and flicker part must be one-dimensional and of one length")
    if np.any(flicker < 0) or np.any(flicker > total):
        raise MeasureError("the flicker part must lie between zero and the spectrum")
    white = total - flicker
    above = np.flatnonzero(flicker >= white)
    if above.size == 0:
        return float("nan")
    index = above[-1]
    if index == offsets.size - 1:
        return float(offsets[-1])
    ratio = np.log(np.maximum(flicker[index:index + 2], 1e-300) / np.maximum(white[index:index + 2], 1e-300))
    return float(np.exp(np.interp(0.0, ratio[::-1], np.log(offsets[index:index + 2])[::-1])))


def crossing_slope(time, values, level, kind="both"):
    """Mean magnitude of the slope (per second) of a signal where it crosses level.

    kind is "rise", "fall" or "both", the crossings that count."""
    if kind not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown crossing kind {kind!r}")
    found = []
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    for direction in (("rise", "fall") if kind == "both" else (kind,)):
        for at in crossings(time, values, level, direction):
            index = int(np.searchsorted(time, at))
            if 1 <= index < time.size - 1:
                found.append(abs((values[index + 1] - values[index - 1]) / (time[index + 1] - time[index - 1])))
    if not found:
        raise MeasureError(f"the signal never crosses {level:g} away from its ends")
    return float(np.mean(found))


def path_sigma(volts, slopes, shares=None):
    """Rms timing noise (s) of one edge through the stages of a path.

    Each stage gives its rms output noise in volts and its output's slope in volts a second at the
    crossing. shares are the fractions of the path's edges whose time each stage sets (1 for a
    stage on every edge, 0.5 for a stage that only the rising or only the falling edges pass), and
    weight each stage's variance.
    """
    volts = _array(volts, "stage noise")
    slopes = _array(slopes, "stage slopes", positive=True)
    shares = np.ones_like(volts) if shares is None else _array(shares, "stage shares", positive=True)
    if not volts.ndim == slopes.ndim == shares.ndim == 1 or not volts.size == slopes.size == shares.size:
        raise MeasureError("stage noise, slopes and shares must be one-dimensional and of one length")
    if np.any(volts < 0):
        raise MeasureError("a stage's noise is negative")
    if np.any(shares > 1):
        raise MeasureError("a stage's share of the edges is over one")
    return float(math.sqrt(np.sum(shares * (volts / slopes) ** 2)))


def crystal_phase_noise(offsets, floor, at_corner, corner=1e3):
    """Single-sideband phase noise L(f) (1/Hz) of a crystal reference from two datasheet figures.

    L(f) = floor + (at_corner - floor)·(corner/f)^2, in power a hertz, so that L(corner) is
    at_corner and L(f) falls at 20 dB a decade onto the floor. floor and at_corner are in dBc/Hz.
    """
    offsets = _array(offsets, "offsets", positive=True)
    floor = float(_array(floor, "floor"))
    at_corner = float(_array(at_corner, "level at the corner"))
    corner = float(_array(corner, "corner", positive=True))
    if not at_corner > floor:
        raise MeasureError(f"the level at {corner:g} Hz ({at_corner:g} dBc/Hz) is not above the floor ({floor:g})")
    low, high = 10 ** (floor / 10), 10 ** (at_corner / 10)
    return low + (high - low) * (corner / offsets) ** 2


def shorter_pulse(time, up, down, level):
    """Mean over the comparisons of the shorter of each up pulse and its down pulse (s)."""
    widths = []
    for values in (up, down):
        rises = crossings(time, values, level, "rise")
        falls = crossings(time, values, level, "fall")
        widths.append([falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)])
    count = min(len(widths[0]), len(widths[1]))
    if count < 2:
        raise MeasureError(f"{count} whole up and down pulse pairs, two needed")
    return float(np.mean(np.minimum(widths[0][:count], widths[1][:count])))
