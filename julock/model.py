import os
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from julock import measure
from julock.spice import ERROR, SimulationError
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

# every model run; the oscillator bounds the step to EDGE_STEP inside its output edges, so the
# behavioural detector sees each fb edge within that time
MAX_STEP = 100e-12
EDGE_STEP = 5e-12
EDGE = 100e-12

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


# half-width of the lock point's line in the oscillator model (its lock_span)
SPAN = 0.1


def nominal(vdd=1.8):
    """The plan's typical values, for runs without the kit."""
    volts = np.linspace(0.5, 1.3, CURVE_POINTS)
    curves = tuple(tuple(float((1050e6 + 420e6 * (v - 0.9)) / 1.11 ** (7 - band)) for v in volts) for band in range(BANDS))
    return Blocks(vdd=vdd, vlow=0.5, vhigh=1.3, curves=curves, lock_band=-1, lock_v=0.9, lock_f=800e6, lock_k=240e6,
                  icp=tuple(0.265e-6 * (16 + code) for code in range(CODES)), r=43e3, c1=40e-12, c2=1.3e-12,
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


def osdi_files():
    files = [OSDI / f"{module}.osdi" for module in MODULES]
    missing = [path.name for path in files if not path.is_file()]
    if missing:
        raise SimulationError(f"missing compiled model {', '.join(missing)} in {OSDI}: run make osdi")
    sources = [ROOT / "model" / f"{module}.va" for module in MODULES]
    stale = [path.name for path, source in zip(files, sources) if source.stat().st_mtime > path.stat().st_mtime]
    if stale:
        raise SimulationError(f"compiled model {', '.join(stale)} is older than its source: run make osdi")
    return files


def run(name, body, signals, stop, folder, step=MAX_STEP, events=None, minutes=20, analysis=None):
    """Run one model deck in folder and return its saved signals by name.

    events names digital nodes whose events are returned as {node: (times, levels)}.
    """
    if not signals:
        raise SimulationError(f"{name}: no signals to save")
    if step > MAX_STEP:
        raise SimulationError(f"{name}: a model run needs a maximum step of {MAX_STEP * 1e12:g} ps at most")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data, edges = folder / f"{name}.dat", folder / f"{name}.edges"
    for path in (data, edges):
        path.unlink(missing_ok=True)
    saves = " ".join(signals)
    analysis = analysis or f".tran {step:.6g} {stop:.9g} 0 {step:.6g}"
    lines = [f"* {name}", ".control"] + [f"pre_osdi {path}" for path in osdi_files()] + [".endc", body,
             ".options method=trap", f".save {saves}", analysis, ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run", f"wrdata {data.name} {saves}"]
    if events:
        lines.append(f"eprint {' '.join(events)} > {edges.name}")
    lines += [".endc", ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    except FileNotFoundError:
        raise SimulationError(f"{name}: ngspice is not installed") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"{name}: ngspice failed ({found.group(0) if found else 'exit ' + str(done.returncode)}); see {log}")
    try:
        waves = read_wrdata(data)
    except WaveformError as error:
        raise SimulationError(f"{name}: {error}; see {log}") from None
    columns = list(waves.values())
    if len(columns) != len(signals) + 1:
        raise SimulationError(f"{name}: {len(columns) - 1} columns written for {len(signals)} signals; see {log}")
    if analysis.startswith(".tran") and columns[0][-1] < (1 - 1e-6) * stop:
        raise SimulationError(f"{name}: simulation stopped early at {columns[0][-1]:.4g} s; see {log}")
    waves = {"time": columns[0]} | dict(zip(signals, columns[1:]))
    if events:
        waves["events"] = read_events(edges, events)
    return waves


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


if __name__ == "__main__":
    print("* event view parameters at the plan's typical values, written by python3 -m julock.model")
    print(parameter_lines(nominal()))
