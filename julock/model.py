from dataclasses import dataclass
from pathlib import Path

import numpy as np

from julock import measure, trim
from julock.spice import SimulationError, run_deck
from julock.wave import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "osdi"
MODULES = ("vco_div", "filter", "pump", "preset")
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

PORTS = ("ref en pre sel0 sel1 clr rst b0 b1 b2 d0 d1 d2 d3 p0 p1 p2 s0 s1 fb fpre vdd vss").split()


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

    def __post_init__(self):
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

    def frequency(self, band, vctrl):
        """Oscillator frequency in Hz as the model's curves give it, lock point included."""
        volts = np.linspace(self.vlow, self.vhigh, CURVE_POINTS)
        index = min(max(int(np.floor(6 * (vctrl - self.vlow) / (self.vhigh - self.vlow))), 0), 5)
        curve = self.curves[band]
        value = curve[index] + (curve[index + 1] - curve[index]) * (vctrl - volts[index]) / (volts[index + 1] - volts[index])
        if band == self.lock_band:
            line = self.lock_f + self.lock_k * (vctrl - self.lock_v)
            blend = min(max((abs(vctrl - self.lock_v) - SPAN) / SPAN, 0.0), 1.0)
            value = blend * value + (1 - blend) * line
        return value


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
                  cvco=30e-15, treset=250e-12, tdiv=150e-12, tpre=150e-12)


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


def fixed_levels(band, code, m):
    program, swallow = ratio_bits(m)
    levels = {"en": 1, "pre": 0, "sel0": 0, "sel1": 0}
    levels |= {f"b{bit}": value for bit, value in enumerate(_bits(band, 3))}
    levels |= {f"d{bit}": value for bit, value in enumerate(_bits(code, 4))}
    levels |= {f"p{bit}": value for bit, value in enumerate(_bits(program, 3))}
    levels |= {f"s{bit}": value for bit, value in enumerate(_bits(swallow, 2))}
    return levels


def response(blocks, band, code, m, vctrl, vc1, first_error, cycles, folder, name="model_response"):
    """Comparisons of the event view with fixed codes, started from a transistor run's first comparison.

    vctrl and vc1 are the filter's voltages at that comparison (a rising reference edge) and
    first_error its phase error, positive when fb is late. Returns cycles reference periods of
    comparisons as julock.measure.phase_errors gives them: (kind, reference edge time, error),
    with times counted from the first comparison.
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
    lines += level_sources(fixed_levels(band, code, m), vdd)
    signals = ["v(ref)", "v(fb)", "v(xm.vctrl)", "v(xm.vc1)"]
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


def phase_view(icp, kvco, n, r, c1, c2, cvco, folder, name="phase"):
    """Closed-loop -3 dB bandwidth in Hz and peaking in dB of the phase-domain view."""
    values = {"ph_icp": icp, "ph_kvco": kvco, "ph_n": n, "ph_r": r, "ph_c1": c1, "ph_c2": c2, "ph_cvco": cvco}
    for key, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{key} must be positive: {value!r}")
    lines = [f'.include "{PHASE}"'] + [f".param {key}={value:.9g}" for key, value in values.items()]
    lines += ["vin phase_in 0 dc 0 ac 1", "xloop phase_in phase_fb julock_phase"]
    waves = run(name, "\n".join(lines), ["v(phase_fb)"], AC_STOP, folder, modules=("filter",),
                analysis=f".ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}", derived={"gain_db": "db(v(phase_fb))"})
    frequency, gain_db = waves["time"], waves["gain_db"]
    return bandwidth(frequency, gain_db), peaking(frequency, gain_db), (frequency, gain_db)


AC_START = 1e3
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
        ports = [f"{port}_{m}" if port in ("fb", "fpre", "vctrl") else port for port in PORTS]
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



LOGIC_OUTPUTS = ("en pre sel1 sel0 rst clr b2 b1 b0 d3 d2 d1 d0 p2 p1 p0 s1 s0 lock lol written").split()
LOCK_WINDOW = 400e-12
RESET_RELEASE = 100e-9


def logic_deck(blocks, library):
    """The event view closed by the logic in d_cosim, with its own register writes."""
    vdd = blocks.vdd
    digital = " ".join(f"d{name}" for name in LOGIC_OUTPUTS)
    analog = " ".join(LOGIC_OUTPUTS[:-3])
    lines = [f'.include "{EVENT}"', parameter_lines(blocks), f"vsupply vdd 0 {vdd:g}",
             f"vref ref 0 pulse(0 {vdd:g} {PERIOD / 2:.6g} 200p 200p {PERIOD / 2 - 200e-12:.6g} {PERIOD:.6g})",
             f"vrst_n rst_n 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + EDGE:.6g} {vdd:g})",
             "ain [ref rst_n fpre fb] [dref drst_n dfpre dfb] sense",
             f".model sense adc_bridge (in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12)",
             f"alogic [dref drst_n dfpre dfb] [{digital}] logic",
             f'.model logic d_cosim (simulation="{library}" delay=10e-12)',
             f"aout [{' '.join(f'd{name}' for name in LOGIC_OUTPUTS[:-3])}] [{analog}] drive",
             f".model drive dac_bridge (out_low=0 out_high={vdd:g} t_rise={EDGE:g} t_fall={EDGE:g})",
             instance(), f".ic v(xm.vctrl)={vdd / 2:g} v(xm.vc1)={vdd / 2:g}"]
    return "\n".join(lines)


def lock_run(blocks, library, folder, cycles, name="model_lock"):
    """Cold start at 600 MHz and the write of M = 16, with the logic in d_cosim.

    Returns the write time, the comparisons after it, the lock flag's events and the
    logic's band and trim code at the end of the run.
    """
    library = Path(library)
    if not library.is_file():
        raise SimulationError(f"missing logic library {library}: run make cosim")
    stop = cycles * PERIOD
    events = ["xm.refd", "xm.fbd", "dlock", "dwritten", "db2", "db1", "db0", "dd3", "dd2", "dd1", "dd0"]
    waves = run(name, logic_deck(blocks, library), ["v(xm.vctrl)"], stop, folder, events=events,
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


if __name__ == "__main__":
    print("* event view parameters at the plan's typical values, written by python3 -m julock.model")
    print(parameter_lines(nominal()))
