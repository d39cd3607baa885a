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


def ring_curves():
    """Frequency in Hz of every band at model.CURVE_POINTS control voltages over the compliance range.

    The lower and upper four bands run as two transients side by side, to halve the wait.
    """
    low, high = ring.compliance()
    volts = np.linspace(low, high, model.CURVE_POINTS)

    def sweep(bands, name):
        # snake through the bands so that each step moves the code or vctrl by one point
        points = []
        for band in bands:
            order = volts if band % 2 == 0 else volts[::-1]
            points += [(band, float(vctrl)) for vctrl in order]
        found, _ = ring.sweep(points, name=name)
        return zip(points, found)

    halves = ((ring.BANDS[:4], "blocks_ring_low"), (ring.BANDS[4:], "blocks_ring_high"))
    with ThreadPoolExecutor(len(halves)) as pool:
        results = [pool.submit(sweep, *half) for half in halves]
        found = [item for result in results for item in result.result()]
    table = np.zeros((len(ring.BANDS), model.CURVE_POINTS))
    for (band, vctrl), hertz in found:
        table[band][int(np.argmin(np.abs(volts - vctrl)))] = hertz
    if not np.all(table > 0):
        raise SimulationError("the ring sweep left a band point unmeasured")
    return volts, table


def lock_point(volts, table, target=TARGET):
    """Band, control voltage and local Kvco of the transistor ring at target.

    The band is the one nearest target at VDD/2, as the band search picks it; the voltage
    comes from the ring's own secant in settled windows.
    """
    middle = int(np.argmin(np.abs(volts - supply() / 2)))
    band = int(np.argmin(np.abs(table[:, middle] - target)))
    vctrl = ring.tune(band, target)
    return band, vctrl, ring.kvco(band, vctrl)


def pump_currents():
    """Icp in A at each code, the mean of up and down at both ends of the compliance range."""
    pump = _bench("pump")
    current, levels, _ = pump.static_currents(supply())
    values = []
    for code in range(model.CODES):
        samples = [current[code, level, side] for level in levels for side in ("up", "dn")]
        if min(samples) <= 0:
            raise SimulationError(f"the pump gives no current at code {code}: {samples}")
        values.append(float(np.mean(samples)))
    return tuple(values)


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


def reset_pulse():
    """UP and DN pulse width in s of the transistor detector with its inputs in phase."""
    pfd = _bench("pfd")
    stop = pfd.CYCLES * pfd.PERIOD
    waves = simulate("blocks_reset", pfd.deck(0.0), ["v(up)", "v(dn)"], f"{stop:.6g}", "10p")
    start, level = stop - pfd.AVERAGED * pfd.PERIOD, supply() / 2
    widths = [measure.high_time(waves["time"], waves[node], level, start, stop) / (2 * pfd.AVERAGED)
              for node in ("v(up)", "v(dn)")]
    if min(widths) <= 0:
        raise SimulationError("the detector gives no up or down pulse with its inputs in phase")
    return float(np.mean(widths))


def netlist_cells():
    """Names of the subcircuits in the netlist under test."""
    text = environment_file("SIGNOFF_NETLIST").read_text()
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))


def measure_blocks(target=TARGET):
    """Every block figure that the model takes, at the corner of this run."""
    missing = {"bias", "vco", "obuf", "cp", "lpf", "dpfd", "refbuf", "div"} - {name.lower() for name in netlist_cells()}
    if missing:
        raise SimulationError(f"the netlist lacks {', '.join(sorted(missing))}")
    # the other blocks run beside the ring's sweeps
    with ThreadPoolExecutor(2) as pool:
        others = {name: pool.submit(function) for name, function in (
            ("icp", pump_currents), ("filter", filter_values), ("cvco", ring_load), ("treset", reset_pulse),
            ("delay", lambda: divider.clock_to_fb(target, 16)))}
        volts, table = ring_curves()
        band, vctrl, kvco = lock_point(volts, table, target)
        found = {name: future.result() for name, future in others.items()}
    r, c1, c2 = found["filter"]
    return model.Blocks(vdd=supply(), vlow=float(volts[0]), vhigh=float(volts[-1]),
                        curves=tuple(tuple(float(value) for value in row) for row in table),
                        lock_band=band, lock_v=vctrl, lock_f=target, lock_k=kvco, icp=found["icp"],
                        r=r, c1=c1, c2=c2, cvco=found["cvco"], treset=found["treset"], tdiv=found["delay"],
                        tpre=found["delay"])
