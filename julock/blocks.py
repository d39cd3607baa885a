import importlib
import importlib.util
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from julock import divider, measure, model, ring
from julock.spice import SimulationError, environment_file, simulate, supply

ROOT = Path(__file__).resolve().parents[1]
TARGET = 800e6


def _bench(name):
    """A bench script as a module, for the decks and measurements that it defines."""
    path = ROOT / "benches" / f"{name}.py"
    if not path.is_file():
        raise SimulationError(f"missing bench {path}")
    spec = importlib.util.spec_from_file_location(f"julock_bench_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the lower and upper four bands run as two sweeps side by side, each with a bound on its fastest
# tap about 12% above the fastest at ff (973 and 1537 MHz), from which julock.ring.sweep sets the
# step; a faster tap makes the sweep run again at its own step
HALVES = ((tuple(ring.BANDS[:4]), "blocks_ring_low", 1.1e9), (tuple(ring.BANDS[4:]), "blocks_ring_high", 1.7e9))


def tap_sweep(bands, name, fastest=None):
    """Frequency in Hz of each band at the logic's three preset taps, as {(band, tap index): hertz},
    and the highest and lowest level of ring_p in each tap's window, as {(band, tap index): (V, V)}."""
    taps = [supply() * share for share in model.TAPS]
    # snake through the bands so that each step moves the code or vctrl by one tap
    points = []
    for band in bands:
        order = range(len(taps)) if band % 2 == 0 else reversed(range(len(taps)))
        points += [(band, index) for index in order]
    found, waves = ring.sweep([(band, taps[index]) for band, index in points], name=name, fastest=fastest)
    levels = {}
    for position, point in enumerate(points):
        start, stop = ring.window_of(position)
        inside = (waves["time"] >= start) & (waves["time"] <= stop)
        if np.count_nonzero(inside) < 2:
            raise SimulationError(f"{name}: no samples in the window of band {point[0]} at tap {point[1]}")
        output = waves["v(ring_p)"][inside]
        levels[point] = (float(np.max(output)), float(np.min(output)))
    return dict(zip(points, (float(hertz) for hertz in found))), levels


def curves_from_taps(found):
    """Control voltages over the compliance range and each band's frequencies there, from tap_sweep."""
    low, high = ring.compliance()
    volts = np.linspace(low, high, model.CURVE_POINTS)
    taps = [supply() * share for share in model.TAPS]
    table = np.zeros((len(ring.BANDS), model.CURVE_POINTS))
    for band in ring.BANDS:
        hertz = [found.get((band, index), 0.0) for index in range(len(taps))]
        if min(hertz) <= 0:
            raise SimulationError(f"the ring sweep left a tap of band {band} unmeasured")
        try:
            table[band] = model.curve_from_taps(taps, hertz, volts)
        except ValueError as error:
            raise SimulationError(f"band {band}: {error}") from None
    return volts, table


def ring_curves():
    """Frequency in Hz of every band at model.CURVE_POINTS control voltages over the compliance range.

    Each band is measured at the three taps where the logic counts, and the curve's points lie on
    the parabola through them (julock.model.curve_from_taps).
    """
    with ThreadPoolExecutor(len(HALVES)) as pool:
        results = [pool.submit(tap_sweep, *half) for half in HALVES]
        found = {key: value for result in results for key, value in result.result()[0].items()}
    return curves_from_taps(found)


def lock_point(volts, table, target=TARGET):
    """Band, control voltage and local Kvco of the transistor ring at target.

    The band is the one nearest target at VDD/2, as the band search picks it, and
    julock.ring.lock_in_band starts from that band's tap at VDD/2.
    """
    middle = int(np.argmin(np.abs(volts - supply() / 2)))
    if abs(volts[middle] - supply() / 2) > 1e-6:
        raise SimulationError(f"the curves hold no point at VDD/2 but {volts[middle]:.4g} V")
    band = int(np.argmin(np.abs(table[:, middle] - target)))
    vctrl, kvco = ring.lock_in_band(band, (float(volts[middle]), float(table[band][middle])), target)
    return band, vctrl, kvco


# code 0 and each bit alone; every other code is their sum
PUMP_CODES = (0, 1, 2, 4, 8)


def pump_currents():
    """Icp in A at each code, the mean of up and down at both ends of the compliance range.

    The pump bench's static deck runs code 0 and each bit alone, and a code's current is code 0's
    plus the step of each bit that it holds. Against a run of all 16 codes the sum is high by at most
    0.26% at tt and 0.47% at ff, at code 15, because the DAC bends slightly with its current.
    """
    pump = _bench("pump")
    current, _, _ = pump.static_currents(supply(), PUMP_CODES, "blocks_pump")
    measured = {}
    for (code, _, _), value in current.items():
        measured.setdefault(code, []).append(value)
    if min(current.values()) <= 0:
        raise SimulationError(f"the pump gives no current at a code: {current}")
    return superposed_currents({code: float(np.mean(values)) for code, values in measured.items()})


def superposed_currents(measured):
    """Current at each of the 16 codes from code 0's and each single bit's, {code: A}."""
    missing = [code for code in PUMP_CODES if code not in measured]
    if missing:
        raise SimulationError(f"the pump run lacks codes {missing}")
    if min(measured[code] for code in PUMP_CODES) <= 0:
        raise SimulationError(f"the pump gives no current at a code: {measured}")
    base = measured[0]
    steps = [measured[1 << bit] - base for bit in range(4)]
    values = tuple(base + sum(step for bit, step in enumerate(steps) if (code >> bit) & 1) for code in range(model.CODES))
    if min(values) <= 0:
        raise SimulationError(f"the pump's bit steps give no current at a code: {values}")
    return values


# the filter's terminals are driven together to read the capacitors, then apart to read R
FILTER_RAMP = 100e-9
FILTER_HOLD = 100e-9
FILTER_SLOPE = 2e6
FILTER_STEP = 0.1


def filter_values():
    """R, C1 and C2 of the lpf cell at the corner, wire loads included."""
    vdd = supply()
    start = vdd / 2 - FILTER_SLOPE * FILTER_RAMP / 2
    top = start + FILTER_SLOPE * FILTER_RAMP
    end = FILTER_RAMP + FILTER_HOLD
    lines = [f"vvctrl vctrl 0 pwl(0 {start:.6g} {FILTER_RAMP:.6g} {top:.6g} {FILTER_RAMP + 1e-9:.6g} {top + FILTER_STEP:.6g})",
             f"vvc1 vc1 0 pwl(0 {start:.6g} {FILTER_RAMP:.6g} {top:.6g})",
             "xlpf vctrl vc1 0 lpf"]
    waves = simulate("blocks_filter", "\n".join(lines), ["i(vvctrl)", "i(vvc1)"], f"{end:.6g}", "0.5n")
    time = waves["time"]
    ramp = (FILTER_RAMP * 0.2, FILTER_RAMP * 0.9)
    c2 = -measure.window_mean(time, waves["i(vvctrl)"], *ramp) / FILTER_SLOPE
    c1 = -measure.window_mean(time, waves["i(vvc1)"], *ramp) / FILTER_SLOPE
    current = -measure.window_mean(time, waves["i(vvctrl)"], end - FILTER_HOLD / 4, end)
    if min(c1, c2, current) <= 0:
        raise SimulationError(f"the filter reads C1 {c1:.3g} F, C2 {c2:.3g} F and {current:.3g} A through R")
    return FILTER_STEP / current, c1, c2


RING_LOAD_HOLD = 15e-9
RING_LOAD_RAMP = 20e-9
RING_LOAD_SWING = 0.1


def ring_load():
    """Capacitance in F that the ring's V-to-I input presents to vctrl, near VDD/2."""
    vdd = supply()
    low, high = vdd / 2 - RING_LOAD_SWING / 2, vdd / 2 + RING_LOAD_SWING / 2
    hold, ramp = RING_LOAD_HOLD, RING_LOAD_RAMP
    control = f"pwl(0 {low:.6g} {2 * hold:.6g} {low:.6g} {2 * hold + ramp:.6g} {high:.6g})"
    band = 4
    waves = simulate("blocks_ring_load", ring.ring_body(band, control), ["i(vvctrl)"], f"{2 * hold + ramp:.6g}", "10p")
    time = waves["time"]
    held = measure.window_mean(time, waves["i(vvctrl)"], hold, 2 * hold)
    moving = measure.window_mean(time, waves["i(vvctrl)"], 2 * hold + 0.2 * ramp, 2 * hold + ramp)
    capacitance = -(moving - held) / (RING_LOAD_SWING / ramp)
    if not 0 < capacitance < 10e-12:
        raise SimulationError(f"the ring's input reads {capacitance:.3g} F")
    return capacitance


# the pulses repeat from the second comparison on, so the last four comparisons of a run of
# three and a quarter reference periods serve
RESET_STOP = 3.25
RESET_AVERAGED = 2


def reset_pulse():
    """UP and DN pulse width in s of the transistor detector with its inputs in phase."""
    pfd = _bench("pfd")
    stop = RESET_STOP * pfd.PERIOD
    waves = simulate("blocks_reset", pfd.deck(0.0), ["v(up)", "v(dn)"], f"{stop:.6g}", "10p")
    return pulse_width(waves["time"], waves["v(up)"], waves["v(dn)"], supply() / 2,
                       stop - RESET_AVERAGED * pfd.PERIOD, stop, 2 * RESET_AVERAGED)


def pulse_width(time, up, dn, level, start, stop, count):
    """Mean high time in s of UP and DN over a window that must hold count pulses of each."""
    widths = []
    for name, values in (("UP", up), ("DN", dn)):
        rises = measure.crossings(time, values, level, "rise")
        falls = measure.crossings(time, values, level, "fall")
        inside = [np.count_nonzero((edges > start) & (edges < stop)) for edges in (rises, falls)]
        if inside != [count, count]:
            raise SimulationError(f"{name} rises {inside[0]} and falls {inside[1]} times between "
                                  f"{start * 1e9:.1f} and {stop * 1e9:.1f} ns, not {count} each")
        widths.append(measure.high_time(time, values, level, start, stop) / count)
    if min(widths) <= 0:
        raise SimulationError("the detector gives no up or down pulse with its inputs in phase")
    return float(np.mean(widths))


def netlist_cells():
    """Names of the subcircuits in the netlist under test."""
    text = environment_file("SIGNOFF_NETLIST").read_text()
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))


TRACKING_MODULES = ("trk", "multiplier")


def tracking_modules():
    """julock.trk and julock.multiplier, whose measure() give the tracking path's figures."""
    found = {}
    for name in TRACKING_MODULES:
        try:
            found[name] = importlib.import_module(f"julock.{name}")
        except ModuleNotFoundError as error:
            if error.name != f"julock.{name}":
                raise
            raise SimulationError(f"the tracking path's measurement julock/{name}.py is missing") from None
        if not callable(getattr(found[name], "measure", None)):
            raise SimulationError(f"julock/{name}.py has no measure()")
    return found


def tracking_values(modules=None):
    """The tracking integrator's and multiplier's figures at the corner, as the model takes them."""
    modules = modules or tracking_modules()
    trk, multiplier = modules["trk"].measure(), modules["multiplier"].measure()
    try:
        return model.tracking_from(trk, multiplier)
    except ValueError as error:
        raise SimulationError(str(error)) from None


def measure_blocks(target=TARGET, tracking=False):
    """Every block figure that the model takes, at the corner of this run, the tracking path's too
    when tracking is true (otherwise the model's tracking path is the plan's)."""
    needed = {"bias", "vco", "obuf", "cp", "lpf", "dpfd", "refbuf", "div"} | ({"trk"} if tracking else set())
    missing = needed - {name.lower() for name in netlist_cells()}
    if missing:
        raise SimulationError(f"the netlist lacks {', '.join(sorted(missing))}")
    # a missing measurement fails before any run
    modules = tracking_modules() if tracking else None
    # two runs at a time: the ring's two sweeps first, then its lock point beside the other blocks
    with ThreadPoolExecutor(2) as pool:
        halves = [pool.submit(tap_sweep, *half) for half in HALVES]

        def curves_and_lock():
            found = {key: value for half in halves for key, value in half.result()[0].items()}
            volts, table = curves_from_taps(found)
            return volts, table, lock_point(volts, table, target)

        # the divider runs from the ring's levels in band 7 at the top tap, not at vctrl = VDD as in
        # the divider bench, which moves the clock to fb delay by 0.04% at tt and saves a ring run
        def delay():
            levels = {key: value for half in halves for key, value in half.result()[1].items()}
            return divider.clock_to_fb(target, 16, levels=levels[max(ring.BANDS), len(model.TAPS) - 1])

        ring_result = pool.submit(curves_and_lock)
        jobs = [("delay", delay), ("treset", reset_pulse), ("cvco", ring_load), ("icp", pump_currents),
                ("filter", filter_values)]
        if tracking:
            jobs.append(("tracking", lambda: tracking_values(modules)))
        others = {name: pool.submit(function) for name, function in jobs}
        volts, table, (band, vctrl, kvco) = ring_result.result()
        found = {name: future.result() for name, future in others.items()}
    r, c1, c2 = found["filter"]
    return model.Blocks(vdd=supply(), vlow=float(volts[0]), vhigh=float(volts[-1]),
                        curves=tuple(tuple(float(value) for value in row) for row in table),
                        lock_band=band, lock_v=vctrl, lock_f=target, lock_k=kvco, icp=found["icp"],
                        r=r, c1=c1, c2=c2, cvco=found["cvco"], treset=found["treset"], tdiv=found["delay"],
                        tpre=found["delay"], tracking=found.get("tracking"))
