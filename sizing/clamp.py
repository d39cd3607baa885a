"""Current clamp on the vco schematic: the tail current on band 7 at vctrl = VDD against vtrk, cold and hot."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from julock import multiplier, ring  # noqa: E402
from julock.spice import SimulationError, run_bench, run_deck, schematic_includes  # noqa: E402
from julock.wave import read_wrdata  # noqa: E402
from sizing.kit import CORNERS, header as kit_header  # noqa: E402

# the corners' devices, passives and supply, at the clamp's own temperatures
COLD, HOT = -40.0, 125.0

# vtrk from its preset up to VDD in shares of the supply, and the shares printed
STEP_SHARE = 0.05
SHOWN = (ring.TRACK_PRESET, 0.7, 0.85, 1.0)
# the clamp holds at vtrk = VDD when the current rises less than this share from 0.85 VDD up
# and its shunt xmsh carries at least this share of the tail current there, so that the flat top
# is the clamp's and not the last leg's
FLAT_FROM = 0.85
FLAT = 0.02
SHUNT_SHARE = 0.1
# the tail current is multiplier.TAIL's: the tail reference, read here as xmbn's drain current, so
# that cold and hot compare currents and not drops across a resistor that moves with temperature.
# The drop over that current must read as the degeneration, two 107 ohm res_high_po_5p73 in
# parallel, within the kit's spread of corner and temperature
CURRENT = "@m.xvco.xmbn.msky130_fd_pr__nfet_01v8[id]"
DEGENERATION = 53.4
DEGENERATION_SPREAD = 0.35
# the deck's temperature and vctrl, written beside every point, so that a cold sweep cannot pass
# for a hot one nor a sweep whose vctrl stayed at zero for one at VDD
CELSIUS = "v(celsius)"
SHUNT = "@m.xvco.xmsh.msky130_fd_pr__pfet_01v8_lvt[id]"
# the constant-gm share of the clamp's reference, copied from ivco
REFERENCE = "@m.xvco.xmcb.msky130_fd_pr__nfet_01v8[id]"
SIGNALS = [CELSIUS, "v(vctrl)", multiplier.TAIL, CURRENT, SHUNT, REFERENCE]


def header(corner, temp, folder):
    return kit_header(corner, folder, temp=temp)[0]


def shares():
    """vtrk's points in shares of the supply, from the preset to VDD."""
    points = np.round(np.arange(ring.TRACK_PRESET, 1 + STEP_SHARE / 2, STEP_SHARE), 6)
    missing = [share for share in SHOWN + (FLAT_FROM,) if not np.any(np.isclose(points, share))]
    if missing or not np.isclose(points[-1], 1.0):
        raise ValueError(f"vtrk's points miss the shares {missing or [1.0]}")
    return points


def deck(vtrk, volts, head, netlist):
    """The multiplier grid's circuit on band 7 with vctrl at VDD, swept over vtrk, written to sweep.txt."""
    # the grid's own circuit, bias cell and loads included; only its analysis is replaced
    circuit = multiplier.dc_deck(vtrk, np.array([volts - 0.1, volts]), head, netlist,
                                 schematic_includes(netlist, ["vco", "bias"]))
    circuit = circuit[:circuit.index(".control")].splitlines()[1:]
    step = vtrk[1] - vtrk[0]
    return "\n".join([
        "* clamp sweep", *circuit, "* the deck's temperature, read back beside every point, on a node of its own",
        "bcelsius celsius 0 v=temper",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        f"save v(vtrk) {' '.join(SIGNALS)}", f"alter vvctrl = {volts:.6g}",
        f"dc vvtrk {vtrk[0]:.6g} {vtrk[-1] + step / 1e3:.6g} {step:.6g}",
        f"wrdata sweep.txt {' '.join(SIGNALS)}", ".endc", ".end", ""])


def read_sweep(path, vtrk, vctrl, temp):
    """The tail current, its drop across the degeneration, the shunt's current and the constant-gm
    share of the clamp's reference, in A and V at each vtrk, from a written sweep, after checking
    its points, its temperature and vctrl and that its drop and current read as the degeneration."""
    waves = read_wrdata(path, scale="v-sweep")
    # ngspice respells some vectors in the header, so the columns take the requested names in order
    columns = list(waves.values())
    if len(columns) != len(SIGNALS) + 1:
        raise SimulationError(f"{path}: {len(columns) - 1} columns written for {len(SIGNALS)} signals")
    swept, celsius, control, drop, current, shunt, reference = columns
    if swept.shape != np.shape(vtrk) or not np.allclose(swept, vtrk, atol=1e-6):
        raise SimulationError(f"{path}: the sweep's points are not the deck's")
    if not np.allclose(celsius, temp, atol=0.01):
        raise SimulationError(f"{path}: the sweep ran at {celsius[0]:g} C, not {temp:g} C")
    if not np.allclose(control, vctrl, atol=1e-6):
        raise SimulationError(f"{path}: vctrl is {control[0]:g} V, not {vctrl:g} V")
    if np.any(current <= 0) or np.any(drop <= 0):
        raise SimulationError(f"{path}: a tail current is not above zero")
    if np.any(reference <= 0):
        raise SimulationError(f"{path}: the clamp's constant-gm reference is not above zero")
    ohms = drop / current
    if np.any(np.abs(ohms / DEGENERATION - 1) > DEGENERATION_SPREAD):
        raise SimulationError(f"{path}: the drop over the tail current reads {ohms.min():.1f} to "
                              f"{ohms.max():.1f} ohm, not the {DEGENERATION:g} ohm degeneration")
    return {"current": current, "drop": drop, "shunt": np.abs(shunt), "reference": reference}


def holds(points, current, shunt):
    """Whether the clamp holds at vtrk = VDD, and the current's rise from FLAT_FROM of the supply
    up to VDD as a share."""
    points, current, shunt = (np.asarray(values, float) for values in (points, current, shunt))
    start = int(np.argmin(np.abs(points - FLAT_FROM)))
    if not np.isclose(points[start], FLAT_FROM) or not np.isclose(points[-1], 1.0):
        raise ValueError(f"the points must hold {FLAT_FROM} of the supply and end at VDD")
    rise = float(current[-1] / current[start] - 1)
    return rise < FLAT and shunt[-1] > SHUNT_SHARE * current[-1], rise


def figures(points, cold, hot):
    """The clamp's figures from the cold and hot sweeps, as read_sweep gives them, against vtrk's shares.

    i_max is the cold tail current at vtrk's preset, the clamp's the tail current at vtrk = VDD.
    drop_rise is hot_rise as the drop across the degeneration reads it, which moves with the
    resistor's temperature; reference_rise the rise of the reference's constant-gm share there.
    """
    points = np.asarray(points, float)
    values = {(temp, name): np.asarray(found[name], float)
              for temp, found in (("cold", cold), ("hot", hot)) for name in ("current", "drop", "reference")}
    if points.size < 2 or any(value.shape != points.shape for value in values.values()):
        raise ValueError("cold and hot need one of each current and drop at each vtrk point")
    if any(not np.all(np.isfinite(value)) or np.any(value <= 0) for value in values.values()):
        raise ValueError("currents and drops must be finite and above zero")
    preset = np.flatnonzero(np.isclose(points, ring.TRACK_PRESET))
    if preset.size != 1 or not np.isclose(points[-1], 1.0):
        raise ValueError("the points must hold vtrk's preset once and end at VDD")
    i_max, clamp_cold, clamp_hot = (values["cold", "current"][preset[0]], values["cold", "current"][-1],
                                    values["hot", "current"][-1])
    return {"i_max_ua": 1e6 * i_max, "i_clamp_cold_ua": 1e6 * clamp_cold, "clamp_ratio_cold": clamp_cold / i_max,
            "i_clamp_hot_ua": 1e6 * clamp_hot, "hot_rise": clamp_hot / clamp_cold,
            "drop_rise": values["hot", "drop"][-1] / values["cold", "drop"][-1],
            "reference_rise": values["hot", "reference"][-1] / values["cold", "reference"][-1]}


def sweep(corner, temp, points):
    """Run one corner at one temperature and return read_sweep's columns at each share of vtrk."""
    volts = CORNERS[corner][3]
    folder = ROOT / "build" / "sizing" / f"clamp_{corner}_{temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    head = header(corner, temp, folder)
    os.environ["SIGNOFF_VDD"] = str(volts)
    vtrk = points * volts
    output = folder / "sweep.txt"
    output.unlink(missing_ok=True)
    path = folder / "clamp.sp"
    path.write_text(deck(vtrk, volts, head, ROOT / "cells" / "vco.sp"))
    run_deck(path, minutes=10)
    return read_sweep(output, vtrk, volts, temp)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss,ff")
    args = parser.parse_args()
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise ValueError(f"no corner {', '.join(unknown)}")
    points = shares()
    shown = [int(np.argmin(np.abs(points - share))) for share in SHOWN]
    print("tail reference current (one tail's) and the clamp's shunt xmsh on band 7 at vctrl = VDD, "
          "schematic; vtrk in shares of VDD")
    for corner in corners:
        sweeps = {temp: sweep(corner, temp, points) for temp in (COLD, HOT)}
        for temp, found in sweeps.items():
            current, shunt = found["current"], found["shunt"]
            held, rise = holds(points, current, shunt)
            print(f"{corner} {CORNERS[corner][3]} V {temp:4.0f} C: " + ", ".join(
                f"{points[index]:.2f} {1e6 * current[index]:.1f} uA (xmsh {1e6 * shunt[index]:.1f} uA)"
                for index in shown) + f"; {100 * rise:.2f}% from {FLAT_FROM} VDD up")
            if not held:
                raise SimulationError(f"{corner} at {temp:g} C: the clamp does not hold at vtrk = VDD")
        result = figures(points, sweeps[COLD], sweeps[HOT])
        for name, value in result.items():
            if not np.isfinite(value):
                raise ValueError(f"{corner}: {name} is not finite")
        print(f"{corner}: i_max_ua {result['i_max_ua']:.1f} i_clamp_cold_ua {result['i_clamp_cold_ua']:.1f} "
              f"clamp_ratio_cold {result['clamp_ratio_cold']:.3f} i_clamp_hot_ua {result['i_clamp_hot_ua']:.1f} "
              f"hot_rise {result['hot_rise']:.3f}; drop_rise {result['drop_rise']:.3f}, "
              f"reference_rise {result['reference_rise']:.3f}")


if __name__ == "__main__":
    run_bench("clamp", main)
