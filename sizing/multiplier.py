"""Multiplier candidates on the vco schematic: M, epsilon, tail flicker and headroom at one corner."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from julock import multiplier, ring  # noqa: E402

KIT = "/opt/pdk/sky130A/libs.tech/combined"
CORNERS = {"tt": ("tt", "nom", "typical", 1.8, 27), "ss": ("ss", "high", "high", 1.71, 125),
           "ff": ("ff", "low", "low", 1.89, -40)}
# flicker band of the comparison, and the spot frequencies printed beside it
BAND = (10e3, 1e6)
SPOTS = (10e3, 100e3, 1e6)
ERROR = re.compile(r"^\s*(error|fatal)\b|no such|unable to open", re.I | re.M)

# candidate mirror: the converter's diode and one output device, both degenerated, the output's
# degeneration shunted by a triode pfet on vtrk (the plan's first proposal)
MIRROR = """* multiplier, candidate: degenerated mirror, output degeneration shunted by a triode device
xmpi vi vi vis vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1.0 nf=13 ad=58 as=58 pd=407.5 ps=407.5
xrpi vdd vis vss sky130_fd_pr__res_high_po_1p41 l=3.2
xmpo vbn vi vos vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1.0 nf=40 ad=174 as=174 pd=1223 ps=1223
xrpo vdd vos vss sky130_fd_pr__res_high_po_5p73 l=14.0
xmpr vos vtrk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=61 ps=61
"""

# reference: the converter's diode and a fixed 1:3 output, no multiplier
PLAIN = """* no multiplier: a fixed 1:3 output of the converter's diode
xmpi vi vi vis vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1.0 nf=13 ad=58 as=58 pd=407.5 ps=407.5
xrpi vdd vis vss sky130_fd_pr__res_high_po_5p73 l=2.305
xmpo vbn vi vos vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1.0 nf=40 ad=174 as=174 pd=1223 ps=1223
xrpo vdd vos vss sky130_fd_pr__res_high_po_5p73 l=1.0
"""


def header(corner, folder):
    process, res, rescap, vdd, temp = CORNERS[corner]
    cap = {"nom": "nom", "high": "high", "low": "low"}[res]
    pair = f"res_{rescap}__cap_{rescap}"
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{res}.spice",
             f".include {KIT}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {KIT}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{pair}.spice", f".include {KIT}/rescap/{pair}__lin.spice",
              ".option seed=1", f".temp {temp}", f".param vdd={vdd}", ""]
    path = folder / f"header_{corner}.spice"
    path.write_text("\n".join(lines))
    return path, vdd


def candidate(name):
    """The vco cell with the chosen multiplier, or its multiplier and clamp swapped for another."""
    text = (ROOT / "cells" / "vco.sp").read_text()
    if name == "steering":
        return text
    start = text.index("* multiplier")
    stop = text.index("* tail reference")
    # the chosen converter's own diode goes with its multiplier; each candidate brings its own
    converter = re.sub(r"^x(mpi|rpi) .*\n", "", text[:start], flags=re.M)
    return converter + {"mirror": MIRROR, "plain": PLAIN}[name] + text[stop:]


def run(path):
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    if done.returncode != 0 or ERROR.search(text):
        raise RuntimeError(f"{path.name} failed; see {path.with_suffix('.log')}")
    return text


def noise(netlist, head, vdd, vtrk, folder, tag):
    """Tail reference current noise, relative to its current, integrated over BAND and at SPOTS."""
    deck = folder / f"noise_{tag}.sp"
    deck.write_text("\n".join([
        f"* tail noise {tag}", f'.include "{head}"', f'.include "{netlist}"',
        f"vsupply vdd 0 {vdd}", f"vvctrl vctrl 0 dc {vdd / 2} ac 1", f"vvtrk vtrk 0 {vtrk}",
        *[f"vb{bit} b{bit} 0 {vdd}" for bit in range(3)], "iivco 0 ivco 20u",
        "xvco vctrl vtrk b0 b1 b2 ivco ring_p ring_n vdd 0 vco",
        ".control", "set num_threads=1", "op", "let level = v(xvco.vbns)", "print level",
        "noise v(xvco.vbns) vvctrl dec 40 1k 10meg 1", "setplot noise1",
        "wrdata spectrum.txt onoise_spectrum", ".endc", ".end", ""]))
    text = run(deck)
    level = float(re.search(r"^level\s*=\s*(\S+)", text, re.M).group(1))
    data = np.loadtxt(folder / "spectrum.txt")
    freq, density = data[:, 0], data[:, 1]
    inside = (freq >= BAND[0]) & (freq <= BAND[1])
    power = np.trapezoid(density[inside] ** 2, freq[inside])
    spots = [float(np.interp(np.log(spot), np.log(freq), density)) / level for spot in SPOTS]
    return float(np.sqrt(power)) / level, spots


def headroom(netlist, head, vdd, vtrk, folder, tag):
    """The multiplier's output devices' margin: vdd less vbn at vctrl = VDD/2, and vbn itself."""
    deck = folder / f"op_{tag}.sp"
    deck.write_text("\n".join([
        f"* op {tag}", f'.include "{head}"', f'.include "{netlist}"', f"vsupply vdd 0 {vdd}",
        f"vvctrl vctrl 0 {vdd / 2}", f"vvtrk vtrk 0 {vtrk}", *[f"vb{bit} b{bit} 0 {vdd}" for bit in range(3)],
        "iivco 0 ivco 20u", "xvco vctrl vtrk b0 b1 b2 ivco ring_p ring_n vdd 0 vco",
        ".control", "set num_threads=1", "op", "print v(xvco.vbn)", ".endc", ".end", ""]))
    return float(re.search(r"^v\(xvco\.vbn\)\s*=\s*(\S+)", run(deck), re.M).group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--temp", type=float, help="temperature in C, the corner's own unless given")
    args = parser.parse_args()
    folder = ROOT / "build" / "sizing" / f"multiplier_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    head, vdd = header(args.corner, folder)
    if args.temp is not None:
        head.write_text(re.sub(r"^\.temp .*$", f".temp {args.temp:g}", head.read_text(), flags=re.M))
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(head), SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER=args.corner)
    low, high = ring.track_range()
    print(f"corner {args.corner}, {vdd} V; M at vtrk {low:.3f} and {high:.3f} V; flicker integrated "
          f"{BAND[0]:.0e} to {BAND[1]:.0e} Hz, relative to the tail current")
    for name in ("plain", "mirror", "steering"):
        netlist = folder / f"vco_{name}.sp"
        netlist.write_text(candidate(name))
        os.environ["SIGNOFF_NETLIST"] = str(netlist)
        vtrk, vctrl, tail = multiplier.grid()
        middle = int(np.argmin(np.abs(vctrl - vdd / 2)))
        preset = int(np.argmin(np.abs(vtrk - ring.preset())))
        limit = multiplier.CLAMP_SHARE * tail.max()
        ends = [int(np.argmin(np.abs(vtrk - value))) for value in (low, high)]
        m = [tail[index, middle] / tail[preset, middle] for index in ends]
        eps = [multiplier.epsilon(tail[index], tail[preset], limit) for index in ends]
        for index, value in zip(ends + [preset], (low, high, ring.preset())):
            relative, spots = noise(netlist, head, vdd, value, folder, f"{name}_{index}")
            vbn = headroom(netlist, head, vdd, value, folder, f"{name}_{index}")
            print(f"{name:9s} vtrk {value:.3f} V: M {tail[index, middle] / tail[preset, middle]:.3f}, "
                  f"tail flicker {1e6 * relative:.1f} ppm rms, spots "
                  + ", ".join(f"{1e9 * spot:.2f}" for spot in spots) + " ppb/rtHz, "
                  f"vbn {vbn:.3f} V")
        print(f"{name:9s} m_low {m[0]:.3f} m_high {m[1]:.3f} epsilon_low {eps[0]:.4f} epsilon_high {eps[1]:.4f}")


if __name__ == "__main__":
    main()
