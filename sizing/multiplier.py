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
from sizing.kit import CORNERS, header as kit_header  # noqa: E402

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


# candidate units: every leg one copy of the converter's unit, the diode two of them. The legs'
# taps sit where 6 exp(KAPPA (x - PRESET)) crosses each leg's midpoint, x in shares of vdd,
# so that ln M is linear in vtrk. Working range shifted down, so that pmos pairs serve every tap
UNITS_RANGE = (1 / 3 - 0.15, 1 / 3 + 0.15)
UNITS_PRESET = 1 / 3
UNITS_KAPPA = 5.3
UNITS_DIODE = 2
UNITS_FIXED = 2
UNITS_SWITCHED = 15
UNIT = "w=100 l=1.0 nf=5 ad=29 as=29 pd=205.8 ps=205.8"
UNIT_RES = "l=6.0"
PAIR = "w=200 l=0.5 nf=10 ad=58 as=58 pd=411.6 ps=411.6"
LADDER_OHMS = 40e3


def unit_taps():
    """Tap shares of the switched legs, each where the ideal unit count crosses its midpoint."""
    total = 3 * UNITS_DIODE
    return [UNITS_PRESET + np.log((UNITS_FIXED + index + 0.5) / total) / UNITS_KAPPA
            for index in range(UNITS_SWITCHED)]


def ladder_length(ohms):
    """res_high_po_1p41 length for a nominal resistance, head included."""
    width = 1.41 - 0.001
    head = 345.8312 / (width + 0.1558)
    return (ohms - head) * width / 325.0 - 0.247


def units_section():
    taps = unit_taps()
    lines = ["* multiplier, candidate: matched unit legs, each a copy of the diode's unit, switched in turn by vtrk",
             "* diode, two units"]
    unit = f"sky130_fd_pr__pfet_01v8_lvt {UNIT}"
    for index in range(UNITS_DIODE):
        lines += [f"xmpi{index} vi vi vis{index} vdd {unit} $ diode unit, the legs' template",
                  f"xrpi{index} vdd vis{index} vss sky130_fd_pr__res_high_po_5p73 {UNIT_RES} $ 6 um, the degeneration of every unit"]
    lines.append("* fixed units, straight into the tail reference")
    for index in range(UNITS_FIXED):
        lines += [f"xmuf{index} vbn vi muf{index}s vdd {unit} $ copy of a diode unit",
                  f"xruf{index} vdd muf{index}s vss sky130_fd_pr__res_high_po_5p73 {UNIT_RES} $ equal to rpi"]
    lines.append("* tap ladder from vss")
    shares = [0.0] + taps + [1.0]
    names = ["vss"] + [f"ut{index}" for index in range(len(taps))] + ["vdd"]
    for index in range(len(shares) - 1):
        length = ladder_length(LADDER_OHMS * (shares[index + 1] - shares[index]))
        lines.append(f"xrut{index} {names[index + 1]} {names[index]} vss sky130_fd_pr__res_high_po_1p41 "
                     f"l={length:.3f} $ step to share {shares[index + 1]:.4f}")
    lines.append("* switched units, pmos pairs: mua to the tail reference when vtrk is above the tap, mub to vss")
    for index, tap in enumerate(taps):
        lines += [f"xmu{index} pu{index} vi mu{index}s vdd {unit} $ copy of a diode unit, tap at {tap:.4f} vdd",
                  f"xru{index} vdd mu{index}s vss sky130_fd_pr__res_high_po_5p73 {UNIT_RES} $ equal to rpi",
                  f"xmua{index} vbn ut{index} pu{index} vdd sky130_fd_pr__pfet_01v8_lvt {PAIR} $ to the tail reference",
                  f"xmub{index} vss vtrk pu{index} vdd sky130_fd_pr__pfet_01v8_lvt {PAIR} $ to vss below the tap"]
    return "\n".join(lines) + "\n\n"


def header(corner, folder):
    return kit_header(corner, folder, name=f"header_{corner}.spice")


def candidate(name):
    """The vco cell with the chosen multiplier, or its multiplier and clamp swapped for another."""
    text = (ROOT / "cells" / "vco.sp").read_text()
    if name == "steering":
        return text
    # the section's heading lines, whole, since the multiplier's own comments name the tail reference
    start = re.search(r"^\* multiplier\b", text, re.M).start()
    stop = re.search(r"^\* tail reference$", text, re.M).start()
    # the chosen converter's own diode goes with its multiplier; each candidate brings its own
    converter = re.sub(r"^x(mpi|rpi) .*\n", "", text[:start], flags=re.M)
    section = units_section() if name == "units" else {"mirror": MIRROR, "plain": PLAIN}[name]
    return converter + section + text[stop:]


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


def section(name):
    """The multiplier's own device lines of a candidate, the converter's diode included."""
    if name != "steering":
        text = units_section() if name == "units" else {"mirror": MIRROR, "plain": PLAIN}[name]
        return [line for line in text.splitlines() if line.startswith("x")]
    text = candidate(name)
    start = re.search(r"^\* multiplier\b", text, re.M).start()
    stop = re.search(r"^\* tail reference$", text, re.M).start()
    diode = re.findall(r"^x(?:mpi|rpi) .*$", text[:start], re.M)
    return diode + [line for line in text[start:stop].splitlines() if line.startswith("x")]


def devices(name):
    """Device and transistor finger count of a candidate's multiplier, its clamp included."""
    lines = section(name)
    fingers = sum(int(re.search(r"\bnf=(\d+)", line).group(1)) if "nf=" in line else 1
                  for line in lines if "fet" in line.split()[5])
    return len(lines), fingers


def headroom(netlist, head, vdd, vtrk, folder, tag, name):
    """vbn, and the least vsd - vdsat of the conducting pfets that are legs or feed the tail reference."""
    watched = [line.split()[0] for line in section(name)
               if "pfet" in line.split()[5] and (line.split()[2] == "vi" or line.split()[1] == "vbn")]
    gated = {line.split()[0] for line in section(name) if line.split()[2] == "vi"}
    probes = [f"@m.xvco.{device}.m{line.split()[5]}" for device, line in
              zip(watched, [line for line in section(name) if line.split()[0] in watched])]
    deck = folder / f"op_{tag}.sp"
    deck.write_text("\n".join([
        f"* op {tag}", f'.include "{head}"', f'.include "{netlist}"', f"vsupply vdd 0 {vdd}",
        f"vvctrl vctrl 0 {vdd / 2}", f"vvtrk vtrk 0 {vtrk}", *[f"vb{bit} b{bit} 0 {vdd}" for bit in range(3)],
        "iivco 0 ivco 20u", "xvco vctrl vtrk b0 b1 b2 ivco ring_p ring_n vdd 0 vco",
        ".control", "set num_threads=1", "op", "print v(xvco.vbn)",
        *[f"print {probe}[vds] {probe}[vdsat] {probe}[id]" for probe in probes], ".endc", ".end", ""]))
    text = run(deck)
    vbn = float(re.search(r"^v\(xvco\.vbn\)\s*=\s*(\S+)", text, re.M).group(1))
    margins = []
    for probe in probes:
        key = re.escape(probe.lower())
        values = [float(re.search(rf"^{key}\[{field}\]\s*=\s*(\S+)", text, re.M | re.I).group(1))
                  for field in ("vds", "vdsat", "id")]
        if abs(values[2]) > 1e-6:
            margins.append((abs(values[0]) - abs(values[1]), probe.split(".")[2]))
    legs = [margin for margin in margins if margin[1] in gated]
    feeds = [margin for margin in margins if margin[1] not in gated]
    return vbn, min(legs), min(feeds) if feeds else None


def interior(vtrk, vctrl, tail, volts, low, high, preset):
    """Worst epsilon and the span of k over every vtrk of the range, from the DC grid."""
    middle = int(np.argmin(np.abs(vctrl - volts / 2)))
    inside = [index for index, value in enumerate(vtrk) if low - 1e-6 <= value <= high + 1e-6]
    limit = multiplier.CLAMP_SHARE * tail.max()
    worst = multiplier.worst(multiplier.epsilon(tail[index], tail[preset], limit) for index in inside)
    slope = np.diff(np.log(tail[inside, middle])) / np.diff(vtrk[inside])
    return worst, float(slope.min()), float(slope.max())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--temp", type=float, help="temperature in C, the corner's own unless given")
    parser.add_argument("--candidates", default="plain,mirror,steering,units")
    args = parser.parse_args()
    folder = ROOT / "build" / "sizing" / f"multiplier_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    head, vdd = header(args.corner, folder)
    if args.temp is not None:
        head.write_text(re.sub(r"^\.temp .*$", f".temp {args.temp:g}", head.read_text(), flags=re.M))
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(head), SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER=args.corner)
    print(f"corner {args.corner}, {vdd} V; flicker integrated {BAND[0]:.0e} to {BAND[1]:.0e} Hz, relative to "
          "the tail current; a margin is the least vsd - vdsat of the conducting legs (gate on vi) or of the "
          "other pfets whose drain is vbn")
    shares = ring.TRACK_RANGE, ring.TRACK_PRESET
    for name in args.candidates.split(","):
        # the units candidate works over a lower vtrk range, with its preset at vdd/3
        ring.TRACK_RANGE, ring.TRACK_PRESET = (UNITS_RANGE, UNITS_PRESET) if name == "units" else shares
        low, high = ring.track_range()
        netlist = folder / f"vco_{name}.sp"
        netlist.write_text(candidate(name))
        os.environ["SIGNOFF_NETLIST"] = str(netlist)
        vtrk, vctrl, tail = multiplier.grid()
        figures = multiplier.grid_figures(vtrk, vctrl, tail, vdd)
        middle = int(np.argmin(np.abs(vctrl - vdd / 2)))
        preset = int(np.argmin(np.abs(vtrk - ring.preset())))
        ends = [int(np.argmin(np.abs(vtrk - value))) for value in (low, high)]
        worst, k_least, k_most = interior(vtrk, vctrl, tail, vdd, low, high, preset)
        count, fingers = devices(name)
        for index, value in zip(ends + [preset], (low, high, ring.preset())):
            relative, spots = noise(netlist, head, vdd, value, folder, f"{name}_{index}")
            vbn, margin, feed = headroom(netlist, head, vdd, value, folder, f"{name}_{index}", name)
            print(f"{name:9s} vtrk {value:.3f} V: M {tail[index, middle] / tail[preset, middle]:.3f}, "
                  f"tail flicker {1e6 * relative:.1f} ppm rms, spots "
                  + ", ".join(f"{1e9 * spot:.2f}" for spot in spots) + " ppb/rtHz, "
                  f"vbn {vbn:.3f} V, leg margin {1e3 * margin[0]:.0f} mV at {margin[1]}"
                  + (f", tail feed margin {1e3 * feed[0]:.0f} mV at {feed[1]}" if feed else ""))
        print(f"{name:9s} vtrk {low:.3f} to {high:.3f} V, preset {ring.preset():.3f} V: "
              f"m_low {figures['m_low']:.3f} m_high {figures['m_high']:.3f} "
              f"epsilon_low {figures['epsilon_low']:.4f} epsilon_high {figures['epsilon_high']:.4f} "
              f"k_low {figures['k_low']:.3f} k_high {figures['k_high']:.3f} /V; over the range epsilon worst "
              f"{worst:.4f}, k {k_least:.3f} to {k_most:.3f} /V; {count} devices, {fingers} fingers")
    ring.TRACK_RANGE, ring.TRACK_PRESET = shares


if __name__ == "__main__":
    main()
