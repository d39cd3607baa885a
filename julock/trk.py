import os

import numpy as np

from julock.drift import header_at
from julock.spice import (SimulationError, environment_file, run_deck, schematic_includes,
                          simulate, supply)
from julock.spice import netlist as merged_netlist
from julock.wave import WaveformError, read_wrdata

# vtrk's working range, VTRK_LOW to VTRK_HIGH times VDD, as the converter's taps set it
VTRK_LOW = 0.3
VTRK_HIGH = 0.7
# the converter's vtrk input, MOS gates only
LOAD = 2e-12

# vctrl swept about VDD/2, far enough past the linear range of about 80 mV to read the clamp
SWING = 0.3
SWEEP_STEP = 5e-3
# the slope at the centre is fitted over this much of vctrl either side
GM_WINDOW = 10e-3

# bench drive: logic levels with real edges through the logic's output resistance, and vctrl
# through the loop filter's series resistor
EDGE = 200e-12
DRIVE_RESISTANCE = 2e3
VCTRL_RESISTANCE = 43e3

# preset from either end of the range, then tracking and injection runs
PRESET_AT = 1e-6
PRESET_WINDOW = 5e-6
PRESET_TOLERANCE = 2e-3
RAMP = 10e-6
# at ss and -40 C the reference takes about 40 us to start
START_FROM = 60e-6
SLEW_FROM = 20e-6
SLEW_TO = 120e-6
INJECTION = 50e-9
INJECT_FROM = 20e-6
INJECT_TO = 80e-6
PRESET_STEP = 20e-9
SLEW_STEP = 200e-9

# the specification's temperature range
COLD = -40.0
HOT = 125.0

# hold at 125 C: track briefly, drop trk_en, and watch vtrk for 20 us
HOLD_TEMP = HOT
HOLD_AT = 2e-6
HOLD_SETTLE = 0.5e-6
HOLD_TIME = 20e-6
HOLD_STEP = 50e-9

KEYS = ("gm_t", "ct", "offset", "i_clamp", "v_pre", "droop", "preset_time")


def working_range(vdd):
    return VTRK_LOW * vdd, VTRK_HIGH * vdd


def _samples(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 for array in arrays) or len({len(array) for array in arrays}) != 1:
        raise ValueError("samples must be one-dimensional and of equal length")
    if len(arrays[0]) < 2:
        raise ValueError("fewer than two samples")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("non-finite sample")
    if np.any(np.diff(arrays[0]) <= 0):
        raise ValueError("the sweep or time does not rise")
    return arrays


def centre(vctrl, current, window=GM_WINDOW):
    """vctrl where the output current crosses zero, and the slope there (S).

    The current into vtrk must rise with vctrl and cross zero once; a current that falls
    (a swapped sign) or never crosses fails.
    """
    vctrl, current = _samples(vctrl, current)
    positive = current > 0
    crossings = np.flatnonzero(positive[:-1] != positive[1:])
    if len(crossings) == 0:
        raise ValueError("the output current does not cross zero over the sweep")
    if len(crossings) > 1:
        raise ValueError("the output current crosses zero more than once")
    index = crossings[0]
    if positive[index]:
        raise ValueError("the output current falls as vctrl rises: the sign is swapped")
    fraction = -current[index] / (current[index + 1] - current[index])
    zero = vctrl[index] + fraction * (vctrl[index + 1] - vctrl[index])
    near = np.abs(vctrl - zero) <= window
    if np.count_nonzero(near) < 3:
        raise ValueError(f"fewer than three samples within {window * 1e3:g} mV of the centre")
    slope = np.polyfit(vctrl[near], current[near], 1)[0]
    if slope <= 0:
        raise ValueError("the output current falls as vctrl rises: the sign is swapped")
    return float(zero), float(slope)


def clamp(current):
    """The lesser magnitude of the saturated output current at the two ends of a vctrl sweep."""
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or len(current) < 2 or not np.all(np.isfinite(current)):
        raise ValueError("no clamp current without a finite sweep")
    low, high = current[0], current[-1]
    if not low < 0 < high:
        raise ValueError(f"the sweep's ends carry {low:.3g} and {high:.3g} A, not a sink and a source")
    return float(min(-low, high))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("no finite values to pick from")
    return max(values, key=abs)


def settling_time(time, voltage, start, final, tolerance, hold=1e-6):
    """Time from start after which voltage stays within tolerance of final, for at least hold
    before the run ends."""
    time, voltage = _samples(time, voltage)
    if not time[0] <= start < time[-1]:
        raise ValueError("the start lies outside the run")
    outside = np.flatnonzero((time >= start) & (np.abs(voltage - final) > tolerance))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise ValueError(f"the voltage does not settle within {tolerance * 1e3:g} mV of {final:.4g} V")
    # where the error crosses the tolerance between the last sample outside and the next
    before, after = abs(voltage[last] - final), abs(voltage[last + 1] - final)
    fraction = (before - tolerance) / (before - after)
    settled = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - settled < hold:
        raise ValueError(f"the voltage does not settle within {tolerance * 1e3:g} mV of {final:.4g} V "
                         f"for {hold * 1e6:g} us")
    return float(settled - start)


def slope(time, voltage, start, stop):
    """Fitted dV/dt over start to stop."""
    time, voltage = _samples(time, voltage)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than three samples between {start:.4g} and {stop:.4g} s")
    return float(np.polyfit(time[inside], voltage[inside], 1)[0])


def value_at(time, voltage, at):
    time, voltage = _samples(time, voltage)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at:.4g} s lies outside the run")
    return float(np.interp(at, time, voltage))


def drift(time, voltage, start, length):
    """Change of voltage over length from start, with its sign."""
    return value_at(time, voltage, start + length) - value_at(time, voltage, start)


def capacitance(time, voltage, current, start, stop):
    """Capacitance that a current step of current over start to stop charges, less the drift before it."""
    if current <= 0:
        raise ValueError("the injected current must be positive")
    rate = slope(time, voltage, start, stop) - slope(time, voltage, 0.0, start)
    if rate <= 0:
        raise ValueError("vtrk does not rise with the injected current")
    return current / rate


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def _logic(name, level_before, level_after, at, vdd):
    """A logic input with a real edge at at, through the logic's output resistance."""
    if at is None:
        source = f"{vdd * level_before:g}"
    else:
        source = _pwl([(0, vdd * level_before), (at, vdd * level_before), (at + EDGE, vdd * level_after)])
    return [f"vs_{name} s_{name} 0 {source}", f"rs_{name} s_{name} {name} {DRIVE_RESISTANCE:g}"]


def _instance(name, vtrk=None, supply="{vdd}"):
    """One trk with its own nodes and supply; vtrk is held by a source when given."""
    lines = [f"vsupply_{name} vdd_{name} 0 {supply}",
             f"x{name} vc_{name} en_{name} pre_{name} vt_{name} vdd_{name} 0 trk",
             f"cload_{name} vt_{name} 0 {LOAD:g}"]
    if vtrk is not None:
        lines.append(f"vhold_{name} vt_{name} 0 {vtrk:.6g}")
    return lines


def run_sweep(name, body, signals, sweep, header=None):
    """A dc sweep deck in the run folder, returned by name with the sweep as 'sweep'.

    header replaces $SIGNOFF_HEADER, for a run at another temperature.
    """
    folder = environment_file("SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    header = header or environment_file("SIGNOFF_HEADER")
    netlist = merged_netlist()
    data, log = folder / f"{name}.dat", folder / f"{name}.log"
    data.unlink(missing_ok=True)
    saves = " ".join(signals)
    deck = "\n".join([f"* {name}", f'.include "{header}"', f'.include "{netlist}"',
                      *schematic_includes(netlist, ["trk"]), body, f".save {saves}", f".dc {sweep}",
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                      "run", f"wrdata {data.name} {saves}", ".endc", ".end", ""])
    path = folder / f"{name}.sp"
    path.write_text(deck)
    run_deck(path, minutes=10)
    try:
        waves = read_wrdata(data, scale="v-sweep")
    except WaveformError as error:
        raise SimulationError(f"{name}: {error}; see {log}") from None
    columns = list(waves.values())
    if len(columns) != len(signals) + 1:
        raise SimulationError(f"{name}: {len(columns) - 1} columns written for {len(signals)} signals; see {log}")
    return {"sweep": columns[0]} | dict(zip(signals, columns[1:]))


def transfer(vdd):
    """Output current against vctrl with vtrk held at both ends and the middle of its range, and
    vtrk in preset."""
    low, high = working_range(vdd)
    levels = {"low": low, "mid": vdd / 2, "high": high}
    sweep = f"vsweep {vdd / 2 - SWING:.6g} {vdd / 2 + SWING:.6g} {SWEEP_STEP:g}"

    # one deck an instance: together they took twice as long, each point converging slowly
    result = {}
    for key, level in levels.items():
        lines = [f"vsweep vc 0 {vdd / 2:.6g}", f"rvc_{key} vc vc_{key} 1", f"ven_{key} en_{key} 0 {vdd:g}",
                 f"vpre_{key} pre_{key} 0 0", *_instance(key, level)]
        signals = [f"i(vhold_{key})", f"i(vsupply_{key})"]
        waves = run_sweep(f"trk_transfer_{key}", "\n".join(lines), signals, sweep)
        # a source's current runs into its + terminal, which is the current that trk drives into vtrk
        zero, gm = centre(waves["sweep"], waves[f"i(vhold_{key})"])
        result[key] = {"vtrk": level, "centre": zero, "gm": gm, "clamp": clamp(waves[f"i(vhold_{key})"])}
        if key == "mid":
            result["supply"] = float(-np.interp(vdd / 2, waves["sweep"], waves["i(vsupply_mid)"]))

    # the follower alone sets vtrk in preset
    lines = [f"vsweep vc 0 {vdd / 2:.6g}", "rvc_pre vc vc_pre 1", "ven_pre en_pre 0 0", f"vpre_pre pre_pre 0 {vdd:g}",
             *_instance("pre")]
    waves = run_sweep("trk_transfer_pre", "\n".join(lines), ["v(vt_pre)", "i(vsupply_pre)"], sweep)
    result["v_pre"] = float(np.mean(waves["v(vt_pre)"]))
    result["supply_preset"] = float(-np.mean(waves["i(vsupply_pre)"]))
    return result


def extremes(vdd):
    """gm_t and the centre with vtrk at VDD/2 at each temperature extreme, at the corner's process
    and supply."""
    source = environment_file("SIGNOFF_HEADER").read_text()
    folder = environment_file("SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"vsweep vc 0 {vdd / 2:.6g}", "rvc_mid vc vc_mid 1", f"ven_mid en_mid 0 {vdd:g}",
             "vpre_mid pre_mid 0 0", *_instance("mid", vdd / 2)]
    sweep = f"vsweep {vdd / 2 - SWING:.6g} {vdd / 2 + SWING:.6g} {SWEEP_STEP:g}"
    result = {}
    for name, temp in (("cold", COLD), ("hot", HOT)):
        header = folder / f"header_{name}.spice"
        header.write_text(header_at(source, temp, vdd))
        waves = run_sweep(f"trk_transfer_{name}", "\n".join(lines), ["i(vhold_mid)"], sweep, header)
        zero, gm = centre(waves["sweep"], waves["i(vhold_mid)"])
        result[name] = {"centre": zero, "gm": gm}
    return result


def _case_lines(key, vctrl, en, pre, start, vdd):
    lines = [f"vsvc_{key} svc_{key} 0 {vctrl:.6g}", f"rvc_{key} svc_{key} vc_{key} {VCTRL_RESISTANCE:g}"]
    lines += _logic(f"en_{key}", *en, vdd) + _logic(f"pre_{key}", *pre, vdd) + _instance(key)
    return lines + [f".ic v(vt_{key})={start:.6g}"]


def dynamics(vdd):
    """Preset from both ends, the clamped slew both ways, Ct from a current step in hold, and the
    slew after a supply ramp."""
    low, high = working_range(vdd)
    mid = vdd / 2
    on, off, preset = (1, 1, None), (0, 0, None), (0, 1, PRESET_AT)

    lines = []
    for key, start in (("pre_low", low), ("pre_high", high)):
        lines += _case_lines(key, mid, off, preset, start, vdd)
    stop = PRESET_AT + PRESET_WINDOW + 0.5e-6
    waves = simulate("trk_preset", "\n".join(lines), ["v(vt_pre_low)", "v(vt_pre_high)"], stop, PRESET_STEP,
                     cells=["trk"])
    time = waves["time"]
    result = {}
    for key in ("pre_low", "pre_high"):
        final = value_at(time, waves[f"v(vt_{key})"], PRESET_AT + PRESET_WINDOW)
        # the edge's midpoint starts the preset
        result[key] = settling_time(time, waves[f"v(vt_{key})"], PRESET_AT + EDGE / 2, final, PRESET_TOLERANCE)
        result[f"{key}_final"] = final

    lines = []
    for key, vctrl, en in (("up", mid + SWING, on), ("down", mid - SWING, on), ("inject", mid, off)):
        lines += _case_lines(key, vctrl, en, off, mid, vdd)
    lines.append(f"iinject 0 vt_inject pwl(0 0 {INJECT_FROM:g} 0 {INJECT_FROM + 1e-9:g} {INJECTION:g})")
    # from a supply ramp, since the operating point alone cannot show that the reference starts
    lines += [f"vsvc_start svc_start 0 {mid + SWING:.6g}", f"rvc_start svc_start vc_start {VCTRL_RESISTANCE:g}",
              *_logic("en_start", *on, vdd), *_logic("pre_start", *off, vdd),
              *_instance("start", supply=_pwl([(0, 0), (RAMP, vdd)])), f".ic v(vt_start)={mid:.6g}"]
    signals = ["v(vt_up)", "v(vt_down)", "v(vt_inject)", "v(vt_start)"]
    stop = max(SLEW_TO, INJECT_TO) + 5e-6
    waves = simulate("trk_slew", "\n".join(lines), signals, stop, SLEW_STEP, cells=["trk"])
    time = waves["time"]
    result["up"] = slope(time, waves["v(vt_up)"], SLEW_FROM, SLEW_TO)
    result["down"] = slope(time, waves["v(vt_down)"], SLEW_FROM, SLEW_TO)
    result["ct"] = capacitance(time, waves["v(vt_inject)"], INJECTION, INJECT_FROM + 1e-6, INJECT_TO)
    result["start"] = slope(time, waves["v(vt_start)"], START_FROM, SLEW_TO)
    result["up_late"] = slope(time, waves["v(vt_up)"], START_FROM, SLEW_TO)
    return result


def started(start, up):
    """Refuse a power-up whose vtrk does not slew at the clamp like the instance biased from the
    operating point."""
    if up <= 0 or not start >= 0.9 * up:
        raise ValueError(f"after the supply ramp vtrk slews at {start:.4g} V/s against {up:.4g} V/s: "
                         "the reference did not start")
    return True


def hold(vdd):
    """vtrk's drift over HOLD_TIME in hold at HOLD_TEMP, from both ends and the middle of its
    range with vctrl at either side, and after a preset."""
    header = environment_file("SIGNOFF_HEADER")
    folder = environment_file("SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    hot = folder / "header_hold.spice"
    hot.write_text(header_at(header.read_text(), HOLD_TEMP, vdd))
    low, high = working_range(vdd)
    mid = vdd / 2
    cases = {}
    for level_name, level in (("low", low), ("mid", mid), ("high", high)):
        for side, vctrl in (("above", mid + SWING), ("below", mid - SWING)):
            cases[f"{level_name}_{side}"] = (vctrl, (1, 0, HOLD_AT), (0, 0, None), level)
    cases["preset"] = (mid, (0, 0, None), (1, 0, HOLD_AT), mid)
    lines = []
    for key, (vctrl, en, pre, start) in cases.items():
        lines += _case_lines(key, vctrl, en, pre, start, vdd)
    signals = [f"v(vt_{key})" for key in cases]
    stop = HOLD_AT + HOLD_SETTLE + HOLD_TIME + 1e-6
    environment = {"SIGNOFF_HEADER": str(hot)}
    waves = _with_environment(environment, simulate, "trk_hold", "\n".join(lines), signals, stop, HOLD_STEP,
                              cells=["trk"])
    start = HOLD_AT + HOLD_SETTLE
    return {key: drift(waves["time"], waves[f"v(vt_{key})"], start, HOLD_TIME) for key in cases}


def _with_environment(values, function, *arguments, **keywords):
    saved = {key: os.environ.get(key) for key in values}
    os.environ.update(values)
    try:
        return function(*arguments, **keywords)
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


def summary(transfer_result, dynamics_result, hold_result, vdd, extremes_result=None):
    """The interface's figures from the runs, and gm_t and the offset at the temperature extremes
    when extremes_result is given."""
    levels = ("low", "mid", "high")
    if any(key not in transfer_result for key in levels):
        raise ValueError("the transfer run lacks a vtrk level")
    offsets = [transfer_result[key]["centre"] - vdd / 2 for key in levels]
    return {
        "gm_t": transfer_result["mid"]["gm"],
        "ct": dynamics_result["ct"],
        "offset": worst(offsets),
        "i_clamp": min(transfer_result[key]["clamp"] for key in levels),
        "v_pre": transfer_result["v_pre"],
        "droop": abs(worst(hold_result.values())),
        "preset_time": max(dynamics_result["pre_low"], dynamics_result["pre_high"]),
        "slew": min(abs(dynamics_result["up"]), abs(dynamics_result["down"])),
        "gm_t_low": transfer_result["low"]["gm"],
        "gm_t_high": transfer_result["high"]["gm"],
        "supply": transfer_result["supply"],
        "supply_preset": transfer_result["supply_preset"],
    } | ({} if extremes_result is None else {
        "gm_t_cold": extremes_result["cold"]["gm"],
        "gm_t_hot": extremes_result["hot"]["gm"],
        "offset_cold": extremes_result["cold"]["centre"] - vdd / 2,
        "offset_hot": extremes_result["hot"]["centre"] - vdd / 2,
    })


def measure():
    """trk's figures at the corner of $SIGNOFF_HEADER, the hold at 125 C, and gm_t and the offset
    at -40 and 125 C."""
    vdd = supply()
    transfer_result = transfer(vdd)
    dynamics_result = dynamics(vdd)
    hold_result = hold(vdd)
    extremes_result = extremes(vdd)
    if dynamics_result["up"] <= 0 or dynamics_result["down"] >= 0:
        raise SimulationError("vtrk does not slew up with vctrl above VDD/2 and down below it")
    started(dynamics_result["start"], dynamics_result["up_late"])
    return summary(transfer_result, dynamics_result, hold_result, vdd, extremes_result)


def tracking_ratio(vtrk, vctrl, tail, at_vtrk, at_vctrl):
    """K_t/Kvco at one point of a grid of the converter's tail reference current.

    tail is indexed [vtrk, vctrl]. The ring's frequency follows the tail current, so K_t/Kvco is
    the slope of ln I_tail against vtrk over its slope against vctrl, each a central difference
    at the grid points nearest to at_vtrk and at_vctrl.
    """
    vtrk, vctrl = _samples(vtrk, vtrk)[0], _samples(vctrl, vctrl)[0]
    tail = np.asarray(tail, dtype=float)
    if tail.shape != (len(vtrk), len(vctrl)) or not np.all(np.isfinite(tail)) or np.any(tail <= 0):
        raise ValueError("the tail grid must hold a positive current for every (vtrk, vctrl) point")
    row = int(np.argmin(np.abs(vtrk - at_vtrk)))
    column = int(np.argmin(np.abs(vctrl - at_vctrl)))
    rows = [max(row - 1, 0), min(row + 1, len(vtrk) - 1)]
    columns = [max(column - 1, 0), min(column + 1, len(vctrl) - 1)]
    if rows[0] == rows[1] or columns[0] == columns[1]:
        raise ValueError("the grid needs two points on each axis")
    ln = np.log(tail)
    k = (ln[rows[1], column] - ln[rows[0], column]) / (vtrk[rows[1]] - vtrk[rows[0]])
    g = (ln[row, columns[1]] - ln[row, columns[0]]) / (vctrl[columns[1]] - vctrl[columns[0]])
    if k <= 0 or g <= 0:
        raise ValueError("the tail current must rise with vtrk and with vctrl")
    return float(k / g)


def unity_hz(gm_t, ct, ratio):
    """The tracking loop's unity gain gm_t*K_t/(Ct*Kvco) in Hz."""
    if gm_t <= 0 or ct <= 0 or ratio <= 0:
        raise ValueError("gm_t, Ct and K_t/Kvco must be positive")
    return gm_t * ratio / (2 * np.pi * ct)


def converter_figures(block, law, vtrk, vctrl, tail, vdd):
    """The converter's figures of the trk bench.

    block is this cell's measure(), law the multiplier's measure(), and vtrk, vctrl and tail the
    multiplier's DC grid of the tail reference current. K_t/Kvco comes from the grid at each end
    of M's range and at VDD/2, with vctrl at VDD/2.
    """
    missing = [key for key in ("m_low", "m_high", "epsilon_low", "epsilon_high", "v_low", "v_high") if key not in law]
    if missing:
        raise ValueError(f"the multiplier's figures lack {', '.join(missing)}")
    figures = {key: float(law[key]) for key in ("m_low", "m_high", "epsilon_low", "epsilon_high")}
    ratios = {end: tracking_ratio(vtrk, vctrl, tail, at, vdd / 2)
              for end, at in (("low", law["v_low"]), ("mid", vdd / 2), ("high", law["v_high"]))}
    for end in ("low", "high"):
        figures[f"unity_khz_{end}"] = unity_hz(block["gm_t"], block["ct"], ratios[end]) * 1e-3
    figures["slew_v_per_ms"] = block["slew"] * ratios["mid"] * 1e-3
    return figures
