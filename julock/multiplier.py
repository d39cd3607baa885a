import re
from pathlib import Path

import numpy as np

from julock import ring
from julock.spice import SimulationError, environment_file, run_deck, schematic_includes, supply
from julock.spice import netlist as merged_netlist

# vtrk grid over the working range, in shares of the supply, and vctrl over the compliance range
STEP_SHARE = 0.025
VCTRL_POINTS = 9
# the tail reference current reads as the drop across its degeneration, a net labelled in the
# drawn cell. The converter's current I_c is taken as the tail current with M at its preset,
# where the calibration counts the band's gain, so epsilon compares the tail's slope at any M
# with its slope there
TAIL = "v(xvco.vbns)"
# a vctrl step counts towards epsilon only while the tail current stays this far below the
# clamp's level, the largest tail current of the whole grid
CLAMP_SHARE = 0.9
# the ring's exponent is read from band 7 at VDD/2 with vtrk this far either side of its preset
EXPONENT_SHARE = 0.05


def axes():
    """The vtrk and vctrl values of the grid at this supply."""
    volts = supply()
    low, high = ring.TRACK_RANGE
    shares = np.round(np.arange(low, high + STEP_SHARE / 2, STEP_SHARE), 6)
    if not np.any(np.isclose(shares, ring.TRACK_PRESET)):
        raise ValueError("the vtrk grid misses the preset")
    bottom, top = ring.compliance()
    return shares * volts, np.linspace(bottom, top, VCTRL_POINTS)


def dc_deck(vtrk, vctrl, header, netlist, includes=()):
    """A DC deck of the vco cell over the (vtrk, vctrl) grid, vtrk swept fastest, written to grid.txt."""
    volts = supply()
    step_trk, step_ctrl = vtrk[1] - vtrk[0], vctrl[1] - vctrl[0]
    sweep = (f"dc vvtrk {vtrk[0]:.6g} {vtrk[-1] + step_trk / 1e3:.6g} {step_trk:.6g} "
             f"vvctrl {vctrl[0]:.6g} {vctrl[-1] + step_ctrl / 1e3:.6g} {step_ctrl:.6g}")
    return "\n".join([
        "* multiplier grid", f'.include "{header}"', f'.include "{netlist}"', *includes,
        f"vsupply vdd 0 {volts:.6g}", "vvtrk vtrk 0 0", "vvctrl vctrl 0 0",
        *[f"vb{bit} b{bit} 0 {volts:.6g}" for bit in range(3)],
        # the clamp's reference takes the bias cell's own temperature law
        "xbias vdd icp ivco ibuf1 ibuf2 iamp vdd 0 bias",
        *[f"x{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
          for name in ("icp", "ibuf1", "ibuf2", "iamp")],
        "xvco vctrl vtrk b0 b1 b2 ivco ring_p ring_n vdd 0 vco",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        sweep, f"wrdata grid.txt v(vtrk) v(vctrl) {TAIL}", ".endc", ".end", ""])


COLUMNS = ["v(vtrk)", "v(vctrl)", TAIL]


def read_grid(text, count):
    """The vtrk, vctrl and tail columns of count operating points from the written table."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SimulationError("the multiplier grid is empty")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise SimulationError(f"the multiplier grid has no column {', '.join(missing)}")
    rows = lines[1:]
    if len(rows) != count:
        raise SimulationError(f"the multiplier grid holds {len(rows)} points, {count} expected")
    try:
        values = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise SimulationError("the multiplier grid holds a value that is not a number") from None
    if values.shape[1] != len(names):
        raise SimulationError("a row of the multiplier grid is short")
    if not np.all(np.isfinite(values)):
        raise SimulationError("the multiplier grid holds a value that is not finite")
    return values[:, [names.index(name) for name in COLUMNS]]


def arrange(table, vtrk, vctrl):
    """The tail current, in volts across its resistor, as a [vtrk, vctrl] array."""
    shape = (len(vctrl), len(vtrk))
    for column, axis, order in ((0, vtrk, 1), (1, vctrl, 0)):
        read = table[:, column].reshape(shape)
        expected = np.broadcast_to(axis[None, :] if order else axis[:, None], shape)
        if not np.allclose(read, expected, atol=1e-6):
            raise SimulationError("the multiplier grid's points are not the deck's")
    tail = table[:, 2].reshape(shape).T
    if np.any(tail <= 0):
        raise SimulationError("a tail current of the multiplier grid is not above zero")
    return tail


def law(vtrk, m, low, high):
    """M at both ends of the range and k = d ln M/d vtrk there, from M against vtrk."""
    vtrk, m = np.asarray(vtrk, float), np.asarray(m, float)
    if vtrk.shape != m.shape or vtrk.size < 3:
        raise ValueError("M needs at least three vtrk points")
    if np.any(np.diff(vtrk) <= 0):
        raise ValueError("vtrk must rise through the grid")
    if np.any(m <= 0):
        raise ValueError("M must be above zero")
    first = int(np.argmin(np.abs(vtrk - low)))
    last = int(np.argmin(np.abs(vtrk - high)))
    step = vtrk[1] - vtrk[0]
    if abs(vtrk[first] - low) > step / 2 or abs(vtrk[last] - high) > step / 2 or last - first < 2:
        raise ValueError(f"the grid does not reach the range {low:.3f} to {high:.3f} V")
    ln = np.log(m)
    k_low = (ln[first + 1] - ln[first]) / (vtrk[first + 1] - vtrk[first])
    k_high = (ln[last] - ln[last - 1]) / (vtrk[last] - vtrk[last - 1])
    return float(m[first]), float(m[last]), float(k_low), float(k_high)


def epsilon(tail, converter, limit=None):
    """Small-signal gain over large-signal ratio, d ln I_t/d ln I_c, of each step along a row.

    tail and converter hold one vtrk's tail current and the converter's current against rising
    vctrl. Steps whose tail current reaches limit, the clamp's level, are left out. Returns the
    value farthest from 1.
    """
    tail, converter = np.asarray(tail, float), np.asarray(converter, float)
    if tail.shape != converter.shape or tail.size < 2:
        raise ValueError("epsilon needs at least two points")
    if np.any(tail <= 0) or np.any(converter <= 0):
        raise ValueError("currents must be above zero")
    steps = np.diff(np.log(converter))
    if np.any(steps <= 0):
        raise ValueError("the converter's current must rise with vctrl")
    gains = np.diff(np.log(tail)) / steps
    if limit is not None:
        gains = gains[np.maximum(tail[:-1], tail[1:]) < limit]
    if gains.size == 0:
        raise ValueError("every step of the row reaches the clamp")
    return float(gains[np.argmax(np.abs(gains - 1))])


def worst(values):
    """The value farthest from 1."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values")
    return max(values, key=lambda value: abs(value - 1))


def exponent(low_hz, high_hz, low_tail, high_tail):
    """The ring's exponent d ln f/d ln M from two points that differ in M alone."""
    values = [float(value) for value in (low_hz, high_hz, low_tail, high_tail)]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"exponent needs positive frequencies and currents: {values}")
    if values[3] == values[2]:
        raise ValueError("the two points carry the same tail current")
    return float(np.log(values[1] / values[0]) / np.log(values[3] / values[2]))


def grid():
    """Run the DC grid and return vtrk, vctrl and the tail current [vtrk, vctrl]."""
    vtrk, vctrl = axes()
    folder = environment_file("SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = environment_file("SIGNOFF_HEADER"), merged_netlist()
    output = folder / "grid.txt"
    output.unlink(missing_ok=True)
    path = folder / "multiplier_grid.sp"
    path.write_text(dc_deck(vtrk, vctrl, header, netlist, schematic_includes(netlist, ["vco", "bias"])))
    run_deck(path, minutes=10)
    if not output.is_file():
        raise SimulationError(f"the multiplier grid wrote no table; see {path.with_suffix('.log')}")
    table = read_grid(output.read_text(), len(vtrk) * len(vctrl))
    return vtrk, vctrl, arrange(table, vtrk, vctrl)


def grid_figures(vtrk, vctrl, tail, volts):
    """M against vtrk, its range and slope, epsilon at both ends and the tail's gain, from the DC
    grid of the tail reference current [vtrk, vctrl] at supply volts.

    M is the tail reference current over its value at vtrk's preset, both at vctrl = VDD/2.
    Epsilon is (dI_t/dI_c)/(I_t/I_c) over the compliance range at each end of M's range, the
    worst step, with steps that reach the clamp left out. M's range ends at vtrk's range or at
    the last vtrk whose tail at VDD/2 stays below the clamp's share, whichever comes first.
    gain_per_v is G/I_0 as the tail sees it with M at its preset.
    """
    vtrk, vctrl, tail = (np.asarray(values, dtype=float) for values in (vtrk, vctrl, tail))
    if vtrk.ndim != 1 or vctrl.ndim != 1 or tail.shape != (vtrk.size, vctrl.size):
        raise ValueError("the tail grid must hold one current for every (vtrk, vctrl) point")
    if vtrk.size < 3 or vctrl.size < 3:
        raise ValueError("the grid needs at least three points on each axis")
    if not (np.all(np.isfinite(vtrk)) and np.all(np.isfinite(vctrl)) and np.all(np.isfinite(tail))):
        raise ValueError("the grid holds a value that is not finite")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl must rise through the grid")
    low, high = (share * volts for share in ring.TRACK_RANGE)
    middle = int(np.argmin(np.abs(vctrl - volts / 2)))
    preset = int(np.argmin(np.abs(vtrk - ring.TRACK_PRESET * volts)))
    if abs(vctrl[middle] - volts / 2) > 1e-6 or abs(vtrk[preset] - ring.TRACK_PRESET * volts) > 1e-6:
        raise ValueError("the grid misses vtrk's preset or vctrl = VDD/2")
    if vtrk[0] > low + 1e-6 or vtrk[-1] < high - 1e-6:
        raise ValueError(f"the grid does not reach the range {low:.3f} to {high:.3f} V")
    m = tail[:, middle] / tail[preset, middle]
    limit = CLAMP_SHARE * tail.max()
    # where the clamp holds the tail at VDD/2 (ff at -40 C), M's range ends below it
    free = np.flatnonzero(tail[:, middle] < limit)
    top = int(free[free >= preset].max()) if np.any(free >= preset) else preset
    if top <= preset:
        raise ValueError("the clamp holds the tail at VDD/2 from vtrk's preset up")
    high = min(high, float(vtrk[top]))
    m_low, m_high, k_low, k_high = law(vtrk, m, low, high)
    ends = [int(np.argmin(np.abs(vtrk - value))) for value in (low, high)]
    epsilon_low, epsilon_high = (epsilon(tail[index], tail[preset], limit) for index in ends)
    gain = float(np.gradient(tail[preset], vctrl)[middle] / tail[preset, middle])
    return {"vtrk": [float(value) for value in vtrk], "m": [float(value) for value in m],
            "m_low": m_low, "m_high": m_high, "k_low": k_low, "k_high": k_high,
            "epsilon_low": epsilon_low, "epsilon_high": epsilon_high,
            "v_low": float(low), "v_high": float(high), "gain_per_v": gain}


def measure():
    """The grid's figures at the corner, as grid_figures gives them, and the ring's exponent."""
    volts = supply()
    result = grid_figures(*grid(), volts)

    # band 7 at VDD/2 with vtrk either side of its preset
    shift = EXPONENT_SHARE * volts
    points = [(7, volts / 2), (7, volts / 2)]
    found, waves = ring.sweep(points, name="multiplier_exponent", vtrk=[ring.preset() - shift, ring.preset() + shift],
                              means=[(TAIL, 0), (TAIL, 1)])
    result["exponent"] = exponent(found[0], found[1], waves["means"][(TAIL, 0)], waves["means"][(TAIL, 1)])
    return result
