from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from julock import measure, trim
from julock.spice import SimulationError, run_deck
from julock.wave import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "osdi"
MODULES = ("vco_div", "filter", "pump", "preset", "trk")
EVENT = ROOT / "model" / "event.sp"
PHASE = ROOT / "model" / "phase.sp"

REFERENCE = 25e6
PERIOD = 1 / REFERENCE
BANDS = 8
CODES = 16
CURVE_POINTS = 7

# the oscillator bounds the step to EDGE_STEP inside fb edges, so the behavioural detector
# sees each fb edge within that time
MAX_STEP = 100e-12
EDGE_STEP = 5e-12
EDGE = 100e-12

# half-width of the lock point's line in the oscillator model (its lock_span)
SPAN = 0.1

PORTS = ("ref en pre sel0 sel1 clr rst b0 b1 b2 d0 d1 d2 d3 p0 p1 p2 s0 s1 trk_en trk_pre fb fpre vtrk vdd vss").split()

TRK_KEYS = ("gm_t", "ct", "offset", "i_clamp", "v_pre")
MULTIPLIER_KEYS = ("k_low", "k_high", "m_low", "m_high", "v_low", "v_high", "exponent")

# preset resistance of the tracking path's model, set so that vtrk settles to 1% in the measured preset time
PRESET_SETTLED = np.log(100)


@dataclass(frozen=True)
class Tracking:
    """Tracking integrator and multiplier as the model takes them.

    M = exp(k (vtrk - v_pre)) within m_low to m_high, and the ring's frequency scales as M^exponent.
    """

    gm_t: float
    ct: float
    offset: float
    i_clamp: float
    v_pre: float
    k: float
    m_low: float
    m_high: float
    exponent: float
    r_pre: float = 2e3

    def __post_init__(self):
        for name in ("gm_t", "ct", "offset", "i_clamp", "v_pre", "k", "m_low", "m_high", "exponent", "r_pre"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not np.isfinite(value):
                raise ValueError(f"tracking figure {name} is not a finite number: {value!r}")
        for name in ("gm_t", "ct", "i_clamp", "v_pre", "k", "exponent", "r_pre"):
            if not getattr(self, name) > 0:
                raise ValueError(f"tracking figure {name} must be positive: {getattr(self, name)!r}")
        if not 0 < self.m_low <= 1 <= self.m_high:
            raise ValueError(f"M's range {self.m_low!r} to {self.m_high!r} must hold its preset, 1")

    def multiplier(self, vtrk):
        return float(np.clip(np.exp(self.k * (vtrk - self.v_pre)), self.m_low, self.m_high))

    def scale(self, vtrk):
        """Factor on the ring's frequency at vtrk."""
        return self.multiplier(vtrk) ** self.exponent

    def unity_hz(self, frequency, kvco):
        """Unity gain of the tracking loop in Hz: gm_t K_t / (2 pi Ct Kvco), with K_t = f a k at M's preset."""
        return self.gm_t * frequency * self.exponent * self.k / (2 * np.pi * self.ct * kvco)


def tracking_from(trk, multiplier):
    """Tracking figures from julock.trk.measure() and julock.multiplier.measure() at one corner.

    The model's ln M is a straight line, so k is the chord of ln M between M's two range ends;
    the slopes at the ends themselves read low where the top leg is half switched.
    """
    for name, found, keys in (("trk", trk, TRK_KEYS), ("multiplier", multiplier, MULTIPLIER_KEYS)):
        if not isinstance(found, dict):
            raise ValueError(f"the {name} measurement is missing")
        missing = [key for key in keys if key not in found or found[key] is None]
        if missing:
            raise ValueError(f"the {name} measurement lacks {', '.join(missing)}")
    preset = trk.get("preset_time")
    values = {key: trk[key] for key in TRK_KEYS} | {"m_low": multiplier["m_low"], "m_high": multiplier["m_high"],
                                                   "exponent": multiplier["exponent"]}
    try:
        values = {key: float(value) for key, value in values.items()}
        slopes = (float(multiplier["k_low"]), float(multiplier["k_high"]))
        span = float(multiplier["v_high"]) - float(multiplier["v_low"])
        preset = None if preset is None else float(preset)
    except (TypeError, ValueError):
        raise ValueError(f"a tracking figure is not a number: {values}") from None
    if not all(np.isfinite(slope) and slope > 0 for slope in slopes):
        raise ValueError(f"M's slopes must be positive: {slopes}")
    if not (np.isfinite(span) and span > 0 and 0 < values["m_low"] < 1 < values["m_high"]):
        raise ValueError("M's range must rise through its preset over a positive span of vtrk")
    if preset is not None and not (np.isfinite(preset) and preset > 0):
        raise ValueError(f"the preset time must be positive: {preset!r}")
    r_pre = 2e3 if preset is None else preset / (PRESET_SETTLED * values["ct"])
    return Tracking(k=float(np.log(values["m_high"] / values["m_low"]) / span), r_pre=r_pre, **values)


def nominal_tracking(vdd=1.8):
    """The plan's typical tracking path: about 2 kHz unity gain at 800 MHz, vtrk slewing at 0.5 V/ms."""
    return Tracking(gm_t=0.314e-6, ct=50e-12, offset=0.0, i_clamp=25e-9, v_pre=vdd / 2, k=1.2,
                    m_low=float(np.exp(-1.2 * (vdd / 2 - 0.3))), m_high=float(np.exp(1.2 * (vdd / 2 - 0.3))),
                    exponent=0.54)


@dataclass(frozen=True)
class Blocks:
    """Block figures at one corner, as the model takes them."""

    vdd: float
    vlow: float
    vhigh: float
    curves: tuple
    lock_band: int
    lock_v: float
    lock_f: float
    lock_k: float
    icp: tuple
    r: float
    c1: float
    c2: float
    cvco: float
    treset: float
    tdiv: float
    tpre: float
    tracking: Tracking = None

    def __post_init__(self):
        if self.tracking is None:
            object.__setattr__(self, "tracking", nominal_tracking(self.vdd))
        if not isinstance(self.tracking, Tracking):
            raise ValueError(f"tracking must be a Tracking: {self.tracking!r}")
        if len(self.curves) != BANDS or any(len(curve) != CURVE_POINTS for curve in self.curves):
            raise ValueError(f"curves must be {BANDS} bands of {CURVE_POINTS} frequencies")
        if len(self.icp) != CODES:
            raise ValueError(f"icp must hold {CODES} codes, got {len(self.icp)}")
        if not -1 <= self.lock_band < BANDS:
            raise ValueError(f"lock band must be -1 or 0 to 7: {self.lock_band!r}")
        for name in ("vdd", "lock_f", "r", "c1", "cvco", "treset"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive: {getattr(self, name)!r}")
        if not self.vhigh > self.vlow:
            raise ValueError("vhigh must lie above vlow")
        if min(min(curve) for curve in self.curves) <= 0 or min(self.icp) <= 0:
            raise ValueError("frequencies and pump currents must be positive")

    def frequency(self, band, vctrl, vtrk=None):
        """Oscillator frequency in Hz as the model's curves give it, lock point included, with M at
        vtrk (at its preset when vtrk is None)."""
        volts = np.linspace(self.vlow, self.vhigh, CURVE_POINTS)
        index = min(max(int(np.floor(6 * (vctrl - self.vlow) / (self.vhigh - self.vlow))), 0), 5)
        curve = self.curves[band]
        value = curve[index] + (curve[index + 1] - curve[index]) * (vctrl - volts[index]) / (volts[index + 1] - volts[index])
        if band == self.lock_band:
            line = self.lock_f + self.lock_k * (vctrl - self.lock_v)
            blend = min(max((abs(vctrl - self.lock_v) - SPAN) / SPAN, 0.0), 1.0)
            value = blend * value + (1 - blend) * line
        return value if vtrk is None else value * self.tracking.scale(vtrk)


def half_step(blocks, target):
    """The model with every band scaled by one factor, so that target lies half a band step from the
    centres (frequencies at VDD/2) of the two bands around it. The search then leaves the lock point
    as far from V_mid as it can, where switching the tracking path on costs the most.

    Returns the scaled blocks and the factor.
    """
    if not (np.isfinite(target) and target > 0):
        raise ValueError(f"target must be positive: {target!r}")
    middle = blocks.vdd / 2
    centres = [blocks.frequency(band, middle) for band in range(BANDS)]
    if not centres[0] / 1.5 < target < centres[-1] * 1.5:
        raise ValueError(f"{target / 1e6:.1f} MHz lies far outside the bands' centres "
                         f"{centres[0] / 1e6:.1f} to {centres[-1] / 1e6:.1f} MHz")
    nearest = band_for(blocks, target)
    other = nearest + 1 if target > centres[nearest] else nearest - 1
    if not 0 <= other < BANDS:
        other = nearest - 1 if other >= BANDS else nearest + 1
    low, high = sorted((nearest, other))
    scale = target / np.sqrt(centres[low] * centres[high])
    curves = tuple(tuple(float(hertz * scale) for hertz in curve) for curve in blocks.curves)
    return replace(blocks, curves=curves, lock_f=blocks.lock_f * scale, lock_k=blocks.lock_k * scale), float(scale)


def relative_gain(blocks, band, vctrl, span=0.05):
    """Kvco/f in 1/V of a band at vctrl, from the curve's chord over vctrl +- span."""
    return (blocks.frequency(band, vctrl + span) - blocks.frequency(band, vctrl - span)) / (
        2 * span * blocks.frequency(band, vctrl))


TAPS = (1 / 3, 1 / 2, 2 / 3)


def curve_from_taps(taps, hertz, volts):
    """Frequencies in Hz at volts on the parabola through a band's frequencies at its three taps.

    The logic reads each band only at its preset taps, so the model's curve passes through the
    measured taps, and the parabola carries the bend of the ring's curve to the ends of the range.
    """
    taps = np.asarray(taps, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if taps.shape != (3,) or hertz.shape != (3,) or volts.ndim != 1 or volts.size < 2:
        raise ValueError("a band needs three taps with a frequency each and two or more voltages")
    if not (np.all(np.isfinite(taps)) and np.all(np.isfinite(hertz)) and np.all(np.isfinite(volts))):
        raise ValueError("a tap, frequency or voltage is not finite")
    if np.any(np.diff(taps) <= 0) or np.any(np.diff(volts) <= 0):
        raise ValueError("taps and voltages must rise")
    if hertz[0] <= 0 or np.any(np.diff(hertz) <= 0):
        raise ValueError(f"frequencies at the taps must be positive and rise: {hertz}")
    values = np.zeros_like(volts)
    for index in range(3):
        others = [tap for other, tap in enumerate(taps) if other != index]
        values += hertz[index] * np.prod([(volts - tap) / (taps[index] - tap) for tap in others], axis=0)
    if values[0] <= 0 or np.any(np.diff(values) <= 0):
        raise ValueError(f"the parabola through the taps does not rise over {volts[0]:.3g} to {volts[-1]:.3g} V")
    return values


def nominal(vdd=1.8):
    """The plan's typical values, for runs without the kit."""
    volts = np.linspace(0.5, 1.3, CURVE_POINTS)
    curves = tuple(tuple(float((1050e6 + 420e6 * (v - 0.9)) / 1.11 ** (7 - band)) for v in volts) for band in range(BANDS))
    return Blocks(vdd=vdd, vlow=0.5, vhigh=1.3, curves=curves, lock_band=-1, lock_v=0.9, lock_f=800e6, lock_k=240e6,
                  icp=tuple(trim.pump_current(code) for code in range(CODES)), r=43e3, c1=40e-12, c2=1.3e-12,
                  cvco=30e-15, treset=250e-12, tdiv=150e-12, tpre=150e-12, tracking=nominal_tracking(vdd))


def parameters(blocks):
    """The event view's .param values by name."""
    values = {"ev_vdd": blocks.vdd, "ev_vlow": blocks.vlow, "ev_vhigh": blocks.vhigh,
              "ev_lock_band": blocks.lock_band, "ev_lock_v": blocks.lock_v, "ev_lock_f": blocks.lock_f,
              "ev_lock_k": blocks.lock_k, "ev_r": blocks.r, "ev_c1": blocks.c1, "ev_c2": blocks.c2,
              "ev_cvco": blocks.cvco, "ev_treset": blocks.treset, "ev_tdiv": blocks.tdiv, "ev_tpre": blocks.tpre,
              "ev_tedge": EDGE, "ev_tres": EDGE_STEP, "ev_ron": 800.0, "ev_ron_vctrl": 8e3}
    for band, curve in enumerate(blocks.curves):
        values |= {f"ev_f{band}_{point}": hertz for point, hertz in enumerate(curve)}
    values |= {f"ev_icp{code}": current for code, current in enumerate(blocks.icp)}
    tracking = blocks.tracking
    values |= {"ev_gm_t": tracking.gm_t, "ev_ct": tracking.ct, "ev_trk_offset": tracking.offset,
               "ev_i_clamp": tracking.i_clamp, "ev_v_pre": tracking.v_pre, "ev_r_pre": tracking.r_pre,
               "ev_k": tracking.k, "ev_m_low": tracking.m_low, "ev_m_high": tracking.m_high, "ev_a": tracking.exponent}
    return values


def parameter_lines(blocks):
    return "\n".join(f".param {name}={value:.9g}" for name, value in parameters(blocks).items())


def osdi_files(modules=MODULES):
    files = [OSDI / f"{module}.osdi" for module in modules]
    missing = [path.name for path in files if not path.is_file()]
    if missing:
        raise SimulationError(f"missing compiled model {', '.join(missing)} in {OSDI}: run make osdi")
    return files


def run(name, body, signals, stop, folder, step=MAX_STEP, events=None, minutes=20, analysis=None, derived=None,
        modules=MODULES):
    """Run one model deck in folder and return its saved signals by name.

    events names digital nodes whose events are returned as {node: (times, levels)}. derived
    maps names to expressions of the saved signals, which are returned in their place.
    """
    if not signals:
        raise SimulationError(f"{name}: no signals to save")
    if analysis is None and step > MAX_STEP:
        raise SimulationError(f"{name}: a model run needs a maximum step of {MAX_STEP * 1e12:g} ps at most")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data, edges = folder / f"{name}.dat", folder / f"{name}.edges"
    for path in (data, edges):
        path.unlink(missing_ok=True)
    saves = " ".join(signals)
    written = list(derived) if derived else list(signals)
    analysis = analysis or f".tran {step:.6g} {stop:.9g} 0 {step:.6g}"
    lines = [f"* {name}", ".control"] + [f"pre_osdi {path}" for path in osdi_files(modules)] + [".endc", body,
             ".options method=trap", f".save {saves}", analysis, ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run"]
    lines += [f"let {key} = {expression}" for key, expression in (derived or {}).items()]
    lines.append(f"wrdata {data.name} {' '.join(written)}")
    if events:
        lines.append(f"eprint {' '.join(events)} > {edges.name}")
    lines += [".endc", ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    log = folder / f"{name}.log"
    text = run_deck(deck, minutes, serial=True)
    try:
        waves = read_wrdata(data) if analysis.startswith(".tran") else _read_sweep(data)
    except WaveformError as error:
        raise SimulationError(f"{name}: {error}; see {log}") from None
    columns = list(waves.values())
    if len(columns) != len(written) + 1:
        raise SimulationError(f"{name}: {len(columns) - 1} columns written for {len(written)} signals; see {log}")
    if columns[0][-1] < (1 - 1e-6) * stop:
        raise SimulationError(f"{name}: simulation stopped early at {columns[0][-1]:.4g}; see {log}")
    waves = {"time": columns[0]} | dict(zip(written, columns[1:]))
    if events:
        waves["events"] = read_events(edges, events)
    return waves


def _read_sweep(path):
    """An .ac wrdata table, frequency first, in the form read_wrdata gives."""
    if not path.is_file():
        raise WaveformError(f"missing waveform file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0][0] != "frequency":
        raise WaveformError(f"{path}: first column is not frequency")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: a sample is missing or not numeric") from None
    if table.ndim != 2 or table.shape[1] != len(lines[0]) or len(table) < 2:
        raise WaveformError(f"{path}: rows do not match the {len(lines[0])} columns")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite sample")
    return {("time" if column == 0 else key): table[:, column] for column, key in enumerate(lines[0])}


def read_events(path, nodes):
    """Event times of digital nodes printed by eprint, as {node: (times, levels)} with levels 0, 1 or -1."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing event file {path}")
    lines = [line.strip() for line in path.read_text().splitlines()]
    try:
        start = lines.index("Time or Step") + 1
    except ValueError:
        raise SimulationError(f"{path}: no eprint table") from None
    names = []
    while start < len(lines) and lines[start]:
        names.append(lines[start])
        start += 1
    if len(names) != len(nodes):
        raise SimulationError(f"{path}: {len(names)} columns for {len(nodes)} nodes")
    times, levels = [], []
    for line in lines[start:]:
        if line.startswith("****"):
            break
        if not line:
            continue
        words = line.split()
        try:
            if len(words) != len(names) + 1:
                raise ValueError
            times.append(float(words[0]))
        except ValueError:
            raise SimulationError(f"{path}: garbled row {line!r}") from None
        levels.append([{"0s": 0, "1s": 1, "0r": 0, "1r": 1, "0z": 0, "1z": 1}.get(word, -1) for word in words[1:]])
    if not times:
        raise SimulationError(f"{path}: no events")
    levels = np.array(levels)
    return {node: (np.array(times), levels[:, column]) for column, node in enumerate(nodes)}


def _bits(value, count):
    return [(int(value) >> bit) & 1 for bit in range(count)]


def ratio_bits(m):
    """Program and swallow counts for a divider ratio M of 12 to 16."""
    if int(m) != m or not 12 <= m <= 16:
        raise ValueError(f"M must be 12 to 16: {m!r}")
    program, swallow = (4, 0) if m == 16 else (3, int(m) - 12)
    return program, swallow


def instance(name="xm"):
    return f"{name} {' '.join(PORTS[:-2])} vdd 0 julock_event"


def level_sources(levels, vdd):
    return [f"v{node} {node} 0 {vdd * value:g}" for node, value in levels.items()]


def fixed_levels(band, code, m, tracking=False):
    """Control levels of the event view; M at its preset, or tracking on when tracking is true."""
    program, swallow = ratio_bits(m)
    levels = {"en": 1, "pre": 0, "sel0": 0, "sel1": 0, "trk_en": int(tracking), "trk_pre": int(not tracking)}
    levels |= {f"b{bit}": value for bit, value in enumerate(_bits(band, 3))}
    levels |= {f"d{bit}": value for bit, value in enumerate(_bits(code, 4))}
    levels |= {f"p{bit}": value for bit, value in enumerate(_bits(program, 3))}
    levels |= {f"s{bit}": value for bit, value in enumerate(_bits(swallow, 2))}
    return levels


def response(blocks, band, code, m, vctrl, vc1, first_error, cycles, folder, name="model_response", tracking=False,
             signals=()):
    """Comparisons of the event view with fixed codes, started from a transistor run's first comparison.

    vctrl and vc1 are the filter's voltages at that comparison (a rising reference edge) and
    first_error its phase error, positive when fb is late. With tracking true the tracking path is on
    from the start, vtrk at v_pre. Returns cycles reference periods of comparisons as
    julock.measure.phase_errors gives them: (kind, reference edge time, error), with times counted
    from the first comparison, and the saved waves (signals added to the usual ones).
    """
    if not 0 <= band < BANDS or not 0 <= code < CODES:
        raise ValueError(f"band {band!r} or code {code!r} out of range")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive count: {cycles!r}")
    start_hz = blocks.frequency(band, vctrl)
    vdd = blocks.vdd

    # the release leads the first reference edge by M ring cycles and the divider's delay, less the error
    first = 2 * PERIOD
    release = first + first_error - m / start_hz - blocks.tdiv
    if release < 1e-9:
        raise ValueError(f"a first error of {first_error * 1e9:.3g} ns leaves no time before the release")

    # the filter relaxes between the start and the first comparison, so its start is that state run back
    total = blocks.c1 + blocks.c2 + blocks.cvco
    held = (blocks.c1 * vc1 + (blocks.c2 + blocks.cvco) * vctrl) / total
    tau = blocks.r * blocks.c1 * (blocks.c2 + blocks.cvco) / total
    spread = (vctrl - vc1) * np.exp(first / tau)
    start_vctrl = held + spread * blocks.c1 / total
    start_vc1 = held - spread * (blocks.c2 + blocks.cvco) / total

    stop = first + (cycles + 0.25) * PERIOD
    edge = 200e-12
    lines = [f'.include "{EVENT}"', parameter_lines(blocks), instance(), f"vsupply vdd 0 {vdd:g}",
             f"vref ref 0 pulse(0 {vdd:g} {first - edge / 2 - PERIOD:.12g} {edge:g} {edge:g} {PERIOD / 2 - edge:.12g} {PERIOD:.12g})",
             f"vrst rst 0 pwl(0 {vdd:g} {release - EDGE / 2:.12g} {vdd:g} {release + EDGE / 2:.12g} 0)",
             f"vclr clr 0 pwl(0 {vdd:g} {release - EDGE / 2:.12g} {vdd:g} {release + EDGE / 2:.12g} 0)",
             f".ic v(xm.vctrl)={start_vctrl:.7f} v(xm.vc1)={start_vc1:.7f}"]
    lines += level_sources(fixed_levels(band, code, m, tracking), vdd)
    signals = ["v(ref)", "v(fb)", "v(xm.vctrl)", "v(xm.vc1)", *signals]
    waves = run(name, "\n".join(lines), signals, stop, folder)
    time = waves["time"]
    keep = time >= release
    try:
        found = measure.phase_errors(time[keep], waves["v(ref)"][keep], time[keep], waves["v(fb)"][keep], vdd / 2)
    except measure.MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None
    found = [(kind, at - first, error) for kind, at, error in found if at > first - PERIOD / 4]
    if len(found) < 2 * cycles:
        raise SimulationError(f"{name}: {len(found)} comparisons in {cycles} reference cycles")
    return found[:2 * cycles], waves



def bandwidth(frequency, gain_db):
    """-3 dB frequency of a closed-loop response, the first fall through -3.01 dB above its peak."""
    frequency, gain_db = _response(frequency, gain_db)
    level = -10 * np.log10(2)
    peak = int(np.argmax(gain_db))
    below = np.nonzero(gain_db[peak:] < level)[0]
    if len(below) == 0:
        raise ValueError("the response does not fall 3 dB within the swept range")
    index = peak + below[0]
    if index == 0:
        raise ValueError("the response starts below -3 dB")
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    share = (gain_db[index - 1] - level) / (gain_db[index - 1] - gain_db[index])
    return float(10 ** (low + share * (high - low)))


def peaking(frequency, gain_db):
    """Largest gain of a closed-loop response in dB, at least 0, from a parabola through the top three points."""
    frequency, gain_db = _response(frequency, gain_db)
    if abs(gain_db[0]) > 0.1:
        raise ValueError(f"the response starts at {gain_db[0]:.3g} dB, not at unity")
    peak = int(np.argmax(gain_db))
    if 0 < peak < len(gain_db) - 1:
        left, middle, right = gain_db[peak - 1:peak + 2]
        bend = left - 2 * middle + right
        top = middle - (right - left) ** 2 / (8 * bend) if bend < 0 else middle
    else:
        top = gain_db[peak]
    return float(max(top, 0.0))


def _response(frequency, gain_db):
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain_db.shape or len(frequency) < 3:
        raise ValueError("a response needs matching frequency and gain arrays of three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db))):
        raise ValueError("the response holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rising")
    return frequency, gain_db


def phase_view(icp, kvco, n, r, c1, c2, cvco, folder, name="phase", tracking=None):
    """Closed-loop -3 dB bandwidth in Hz and peaking in dB of the phase-domain view.

    With tracking (a Tracking) the tracking path is on: vtrk moves the ring by K_t = f a k at the
    target f = n f_ref, which adds a zero at the tracking loop's unity gain and a pole at zero.
    """
    values = {"ph_icp": icp, "ph_kvco": kvco, "ph_n": n, "ph_r": r, "ph_c1": c1, "ph_c2": c2, "ph_cvco": cvco}
    for key, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{key} must be positive: {value!r}")
    if tracking is None:
        values |= {"ph_gm_t": 0.0, "ph_ct": 1e-12, "ph_kt": 0.0}
    elif isinstance(tracking, Tracking):
        values |= {"ph_gm_t": tracking.gm_t, "ph_ct": tracking.ct,
                   "ph_kt": n * REFERENCE * tracking.exponent * tracking.k}
    else:
        raise ValueError(f"tracking must be a Tracking or None: {tracking!r}")
    lines = [f'.include "{PHASE}"'] + [f".param {key}={value:.9g}" for key, value in values.items()]
    lines += ["vin phase_in 0 dc 0 ac 1", "xloop phase_in phase_fb julock_phase"]
    waves = run(name, "\n".join(lines), ["v(phase_fb)"], AC_STOP, folder, modules=("filter",),
                analysis=f".ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}", derived={"gain_db": "db(v(phase_fb))"})
    frequency, gain_db = waves["time"], waves["gain_db"]
    return bandwidth(frequency, gain_db), peaking(frequency, gain_db), (frequency, gain_db)


AC_START = 100
AC_STOP = 100e6
AC_POINTS = 1000



def count_between(edges, start, window):
    """Edges counted over [start, start + window], with the edge index interpolated at both ends."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be two or more rising times")
    if not (window > 0 and edges[0] <= start and start + window <= edges[-1]):
        raise ValueError(f"the window {start:.4g} to {start + window:.4g} s is not inside the edges "
                         f"{edges[0]:.4g} to {edges[-1]:.4g} s")
    index = np.arange(len(edges), dtype=float)
    return float(np.interp(start + window, edges, index) - np.interp(start, edges, index))


def tune(blocks, band, target):
    """Control voltage at which the model's band runs at target, by bisection over the curve's range."""
    low, high = blocks.vlow - 0.5, blocks.vhigh + 0.5
    if not blocks.frequency(band, low) < target < blocks.frequency(band, high):
        raise ValueError(f"band {band} of the model does not reach {target / 1e6:.1f} MHz")
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if blocks.frequency(band, middle) < target else (low, middle)
    return (low + high) / 2


def band_for(blocks, target):
    """The model's band whose frequency at VDD/2 is nearest the target."""
    return int(np.argmin([abs(blocks.frequency(band, blocks.vdd / 2) - target) for band in range(BANDS)]))


COUNT_WINDOW = 32 * PERIOD
COUNT_CASES = (16, 12)


def count_check(blocks, folder, name="model_counts"):
    """Free-running fpre counts of the event view over 32 reference periods at each case's lock frequency.

    Returns {M: (count in reset, expected 16M, count while running, expected 64P)}.
    """
    vdd = blocks.vdd
    settle, release = 0.3e-6, 1.7e-6
    running = release + 0.2e-6
    stop = running + COUNT_WINDOW + 0.1e-6
    lines = [f'.include "{EVENT}"', parameter_lines(blocks), f"vsupply vdd 0 {vdd:g}", "vref ref 0 0",
             f"vclr clr 0 {vdd:g}", f"vrst rst 0 pwl(0 {vdd:g} {release:.9g} {vdd:g} {release + EDGE:.9g} 0)"]
    signals, cases = [], {}
    for m in COUNT_CASES:
        target = 2 * m * REFERENCE
        band = blocks.lock_band if m == 16 and blocks.lock_band >= 0 else band_for(blocks, target)
        vctrl = tune(blocks, band, target)
        ports = [f"{port}_{m}" if port in ("fb", "fpre", "vtrk") else port for port in PORTS]
        for node, value in fixed_levels(band, 0, m).items():
            ports = [f"{node}_{m}" if port == node else port for port in ports]
            lines.append(f"v{node}_{m} {node}_{m} 0 {vdd * value:g}")
        lines += [f"x{m} {' '.join(ports[:-2])} vdd 0 julock_event", f".ic v(x{m}.vctrl)={vctrl:.9f} v(x{m}.vc1)={vctrl:.9f}"]
        signals.append(f"v(fpre_{m})")
        cases[m] = ratio_bits(m)[0]
    waves = run(name, "\n".join(lines), signals, stop, folder)
    found = {}
    for m, program in cases.items():
        edges = measure.crossings(waves["time"], waves[f"v(fpre_{m})"], vdd / 2, "rise")
        found[m] = (count_between(edges, settle, COUNT_WINDOW), 16 * m,
                    count_between(edges, running, COUNT_WINDOW), 64 * program)
    return found



LOGIC_OUTPUTS = ("en pre sel1 sel0 rst clr b2 b1 b0 d3 d2 d1 d0 p2 p1 p0 s1 s0 lock lol written trk_en trk_pre").split()
# outputs that drive the event view
LOGIC_DRIVES = LOGIC_OUTPUTS[:-5] + LOGIC_OUTPUTS[-2:]
LOCK_WINDOW = 400e-12
RESET_RELEASE = 100e-9


def logic_deck(blocks, library):
    """The event view closed by the logic in d_cosim, with its own register writes."""
    vdd = blocks.vdd
    digital = " ".join(f"d{name}" for name in LOGIC_OUTPUTS)
    analog = " ".join(LOGIC_DRIVES)
    lines = [f'.include "{EVENT}"', parameter_lines(blocks), f"vsupply vdd 0 {vdd:g}",
             f"vref ref 0 pulse(0 {vdd:g} {PERIOD / 2:.6g} 200p 200p {PERIOD / 2 - 200e-12:.6g} {PERIOD:.6g})",
             f"vrst_n rst_n 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + EDGE:.6g} {vdd:g})",
             "ain [ref rst_n fpre fb] [dref drst_n dfpre dfb] sense",
             f".model sense adc_bridge (in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12)",
             f"alogic [dref drst_n dfpre dfb] [{digital}] logic",
             f'.model logic d_cosim (simulation="{library}" delay=10e-12)',
             f"aout [{' '.join(f'd{name}' for name in LOGIC_DRIVES)}] [{analog}] drive",
             f".model drive dac_bridge (out_low=0 out_high={vdd:g} t_rise={EDGE:g} t_fall={EDGE:g})",
             instance(), f".ic v(xm.vctrl)={vdd / 2:g} v(xm.vc1)={vdd / 2:g}"]
    return "\n".join(lines)


def lock_run(blocks, library, folder, cycles, name="model_lock"):
    """Cold start at 600 MHz and the write of M = 16, with the logic in d_cosim, which switches the
    tracking path on in lock.

    Returns the write time, the comparisons after it, the lock flag's events, the logic's band and
    trim code at the end of the run, and the saved waves (vctrl and vtrk).
    """
    # d_cosim looks a relative library up under ngspice's own folder
    library = Path(library).resolve()
    if not library.is_file():
        raise SimulationError(f"missing logic library {library}: run make cosim")
    stop = cycles * PERIOD
    events = ["xm.refd", "xm.fbd", "dlock", "dwritten", "db2", "db1", "db0", "dd3", "dd2", "dd1", "dd0"]
    waves = run(name, logic_deck(blocks, library), ["v(xm.vctrl)", "v(vtrk)"], stop, folder, events=events,
                minutes=30, analysis=f".tran {MAX_STEP:g} {stop:.9g} 0 {MAX_STEP:g}")
    found = waves["events"]
    written = found["dwritten"]
    rises = written[0][written[1] == 1]
    if len(rises) == 0:
        raise SimulationError(f"{name}: the logic never locked at 600 MHz, so M = 16 was never written")
    refs = found["xm.refd"]
    after = refs[0][(refs[0] > rises[0]) & (refs[1] == 1)]
    if len(after) == 0:
        raise SimulationError(f"{name}: no reference edge after the write")
    write = float(after[0])
    comparisons = edge_errors(found["xm.refd"], found["xm.fbd"], write)
    band = _final_code(found, ["db0", "db1", "db2"])
    code = _final_code(found, ["dd0", "dd1", "dd2", "dd3"])
    return write, comparisons, found["dlock"], band, code, waves


def _final_code(events, nodes):
    levels = [int(events[node][1][-1]) for node in nodes]
    if min(levels) < 0:
        raise SimulationError(f"unknown level at the end of the run on {', '.join(nodes)}")
    return sum(level << bit for bit, level in enumerate(levels))


def edge_errors(ref, fb, start):
    """Comparisons from digital edges: each reference edge after start with the nearest fb edge of its kind."""
    found = []
    for kind, level in (("rise", 1), ("fall", 0)):
        references = _transitions(*ref, level)
        feedback = _transitions(*fb, level)
        references = references[references > start]
        if len(feedback) == 0 or len(references) == 0:
            continue
        after = np.clip(np.searchsorted(feedback, references), 0, len(feedback) - 1)
        before = np.clip(after - 1, 0, len(feedback) - 1)
        late, early = feedback[after] - references, feedback[before] - references
        errors = np.where(np.abs(early) <= np.abs(late), early, late)
        found += [(kind, float(at), float(error)) for at, error in zip(references, errors)]
    found.sort(key=lambda item: item[1])
    return found


def _transitions(times, levels, level):
    times, levels = np.asarray(times), np.asarray(levels)
    changed = np.concatenate(([False], levels[1:] != levels[:-1]))
    return times[changed & (levels == level)]


def lock_time(write, comparisons, lock, window=LOCK_WINDOW):
    """Time from the write to the first comparison after which every comparison lies within
    the window with the lock flag high, or None when lock does not hold to the end."""
    if not comparisons:
        raise ValueError("no comparisons after the write")
    times = np.array([at for _, at, _ in comparisons])
    errors = np.array([error for _, _, error in comparisons])
    lock_times, lock_levels = np.asarray(lock[0]), np.asarray(lock[1])
    flag = np.array([lock_levels[index] if index >= 0 else 0
                     for index in np.searchsorted(lock_times, times, side="right") - 1])
    good = (np.abs(errors) <= window) & (flag == 1)
    bad = np.nonzero(~good)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if len(good) - first < HELD:
        return None
    return float(times[first] - write)


# comparisons that must follow the lock point in the run, so that lock is seen to hold
HELD = 40


def lock_state(write, lock, waves):
    """vctrl and vtrk in V when the lock flag first rises after the write, where tracking switches on."""
    times, levels = np.asarray(lock[0]), np.asarray(lock[1])
    rises = _transitions(times, levels, 1)
    rises = rises[rises > write]
    if len(rises) == 0:
        raise SimulationError("the lock flag never rises after the write")
    time = waves["time"]
    if not time[0] <= rises[0] <= time[-1]:
        raise SimulationError("the lock flag rises outside the saved waves")
    return float(np.interp(rises[0], time, waves["v(xm.vctrl)"])), float(np.interp(rises[0], time, waves["v(vtrk)"]))


if __name__ == "__main__":
    print("* event view parameters at the plan's typical values, written by python3 -m julock.model")
    print(parameter_lines(nominal()))


# temperature ramp of the drift bench
RAMP_COLD = -40.0
RAMP_HOT = 125.0
RAMP_LEG = 1e-3
RAMP_SETTLE = 0.5e-3
RAMP_STEP = 20e-9
RAMP_VCTRL_LIMIT = 0.1
RAMP_PHASE_LIMIT = 400e-12


@dataclass(frozen=True)
class Ramp:
    """The phase-domain view's temperature ramp, judged over both legs after the initial settling.

    heating_mv and cooling_mv are the mean of vctrl - V_mid over the second half of each leg, the
    tracker's lag behind the drift, signed.
    """

    held: int
    vctrl_offset_mv: float
    phase_peak_ps: float
    heating_mv: float
    cooling_mv: float
    m_lowest: float
    m_highest: float
    clipped: bool
    start_vctrl: float
    waves: dict


def _time_mean(time, values):
    if len(time) < 2 or time[-1] <= time[0]:
        raise SimulationError("the ramp run holds too few samples in a leg")
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2) / (time[-1] - time[0]))


def _curve(curve, label):
    try:
        volts, hertz = (np.asarray(part, dtype=float) for part in curve)
    except (TypeError, ValueError):
        raise ValueError(f"the {label} curve must be a pair of voltage and frequency sequences") from None
    if volts.ndim != 1 or volts.shape != hertz.shape or len(volts) < 2:
        raise ValueError(f"the {label} curve needs matching voltages and frequencies, two or more")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
        raise ValueError(f"the {label} curve holds a value that is not finite")
    if np.any(np.diff(volts) <= 0) or hertz[0] <= 0 or np.any(np.diff(hertz) <= 0):
        raise ValueError(f"the {label} curve's voltages and frequencies must be positive and rise")
    return volts, hertz


def ramp(cold, hot, frequency, icp, r, c1, c2, cvco, tracking, vdd, folder, leg=RAMP_LEG, settle=RAMP_SETTLE,
         start="cold", name="ramp"):
    """The phase-domain view with the tracking path on, its temperature ramped from -40 to 125 C in leg
    seconds and back (or from 125 C first when start is "hot").

    cold and hot are the chosen band's curves (volts, hertz) at -40 and 125 C with M at its preset;
    between them the ring's frequency is interpolated linearly in temperature and scales by
    M^exponent. The run starts in lock at the first extreme with M at its preset (vtrk at v_pre,
    vctrl at that curve's lock point, no phase error) and holds that temperature for settle seconds,
    the initial settling, while the tracking path re-centres vctrl. held, vctrl_offset_mv and
    phase_peak_ps are taken over the two legs that follow: held is 1 when vctrl stays within 100 mV
    of V_mid = vdd/2 and the phase error within 400 ps throughout.
    """
    cold, hot = _curve(cold, "cold"), _curve(hot, "hot")
    if not isinstance(tracking, Tracking):
        raise ValueError(f"tracking must be a Tracking: {tracking!r}")
    if start not in ("cold", "hot"):
        raise ValueError(f"start must be cold or hot: {start!r}")
    values = {"frequency": frequency, "icp": icp, "r": r, "c1": c1, "c2": c2, "cvco": cvco, "vdd": vdd, "leg": leg,
              "settle": settle}
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not np.isfinite(value) \
                or value <= 0:
            raise ValueError(f"{key} must be a positive number: {value!r}")
    first, other = (cold, hot) if start == "cold" else (hot, cold)
    first_temp, other_temp = (RAMP_COLD, RAMP_HOT) if start == "cold" else (RAMP_HOT, RAMP_COLD)
    if not first[1][0] < frequency < first[1][-1]:
        raise ValueError(f"the {start} curve does not reach {frequency / 1e6:.1f} MHz with M at its preset")
    vctrl = float(np.interp(frequency, first[1], first[0]))

    n = frequency / REFERENCE
    parameters = {"ph_icp": icp, "ph_n": n, "ph_r": r, "ph_c1": c1, "ph_c2": c2, "ph_cvco": cvco, "ph_vdd": vdd,
                  "ph_f_ref": REFERENCE, "ph_gm_t": tracking.gm_t, "ph_ct": tracking.ct, "ph_offset": tracking.offset,
                  "ph_i_clamp": tracking.i_clamp, "ph_v_pre": tracking.v_pre, "ph_k": tracking.k,
                  "ph_scale_low": tracking.m_low ** tracking.exponent,
                  "ph_scale_high": tracking.m_high ** tracking.exponent, "ph_a": tracking.exponent,
                  "ph_t_cold": RAMP_COLD, "ph_t_hot": RAMP_HOT}
    lines = [f'.include "{PHASE}"'] + [f".param {key}={value:.12g}" for key, value in parameters.items()]
    for label, (volts, hertz) in (("cold", cold), ("hot", hot)):
        points = ", ".join(f"{volt:.9g}, {hz / frequency:.12g}" for volt, hz in zip(volts, hertz))
        lines.append(f".func ph_{label}(x) {{pwl(x, {points})}}")
    stop = settle + 2 * leg
    lines += ["vin phase_in 0 0",
              f"vtemp temp 0 pwl(0 {first_temp:g} {settle:.9g} {first_temp:g} {settle + leg:.9g} {other_temp:g} "
              f"{stop:.9g} {first_temp:g})",
              "xloop phase_in temp phase_fb vctrl vtrk julock_phase_ramp",
              f".ic v(vctrl)={vctrl:.9f} v(xloop.vc1)={vctrl:.9f} v(vtrk)={tracking.v_pre:.9f} v(xloop.phase_out)=0",
              ".options reltol=1e-5 vntol=1e-9 abstol=1e-15"]
    waves = run(name, "\n".join(lines), ["v(vctrl)", "v(vtrk)", "v(phase_fb)", "v(temp)"], stop, folder,
                modules=("filter", "trk"), analysis=f".tran {RAMP_STEP:g} {stop:.9g} 0 {RAMP_STEP:g}")
    return judge_ramp(waves, tracking, vdd, settle, leg, start, vctrl)


def judge_ramp(waves, tracking, vdd, settle, leg, start="cold", start_vctrl=float("nan")):
    """Ramp figures from the saved time, v(vctrl), v(vtrk) and v(phase_fb) of a ramp run."""
    try:
        time = np.asarray(waves["time"], dtype=float)
        vctrl = np.asarray(waves["v(vctrl)"], dtype=float)
        vtrk = np.asarray(waves["v(vtrk)"], dtype=float)
        phase = np.asarray(waves["v(phase_fb)"], dtype=float)
    except KeyError as error:
        raise SimulationError(f"the ramp run lacks {error}") from None
    if not (time.ndim == 1 and time.shape == vctrl.shape == vtrk.shape == phase.shape and len(time) > 2):
        raise SimulationError("the ramp run's signals do not match its time points")
    if not all(np.all(np.isfinite(values)) for values in (time, vctrl, vtrk, phase)):
        raise SimulationError("the ramp run holds a sample that is not finite")
    stop = settle + 2 * leg
    if time[-1] < (1 - 1e-6) * stop:
        raise SimulationError(f"the ramp run stopped at {time[-1]:.4g} s, before {stop:.4g} s")
    legs = ((time >= settle) & (time <= settle + leg), (time >= settle + leg))
    if min(np.count_nonzero(inside) for inside in legs) < 100:
        raise SimulationError("the ramp run holds too few samples in a leg")

    deviation = vctrl - vdd / 2
    # ref leads at phase_in = 0, so fb's phase below it is fb late, a positive error
    error = -phase / (2 * np.pi * REFERENCE)
    judged = time >= settle
    offset = float(np.max(np.abs(deviation[judged])))
    peak = float(np.max(np.abs(error[judged])))
    halves = ((time >= settle + leg / 2) & (time <= settle + leg), time >= settle + 1.5 * leg)
    signed = [_time_mean(time[inside], deviation[inside]) for inside in halves]
    heating, cooling = signed if start == "cold" else signed[::-1]
    multiplier = np.clip(np.exp(tracking.k * (vtrk[judged] - tracking.v_pre)), tracking.m_low, tracking.m_high)
    clipped = bool(np.any(multiplier <= tracking.m_low * (1 + 1e-9)) or np.any(multiplier >= tracking.m_high * (1 - 1e-9)))
    held = int(offset <= RAMP_VCTRL_LIMIT and peak <= RAMP_PHASE_LIMIT)
    return Ramp(held=held, vctrl_offset_mv=offset * 1e3, phase_peak_ps=peak * 1e12, heating_mv=heating * 1e3,
                cooling_mv=cooling * 1e3, m_lowest=float(np.min(multiplier)), m_highest=float(np.max(multiplier)),
                clipped=clipped, start_vctrl=start_vctrl, waves=dict(waves))
