import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from julock import blocks, measure, noise, ring, trim, trk
from julock.spice import (ERROR, SimulationError, corner, environment_file, figure, merge_fingers, netlist,
                          run_bench, supply)
from julock.wave import read_wrdata
from model.loop import Loop

BENCHES = Path(__file__).resolve().parent
TARGET = 800e6
REFERENCE = 25e6
COMPARISONS = 2
DIVIDE = 32
BAND_LOW, BAND_HIGH = 10e3, 100e6
OFFSETS = np.logspace(4, 8, 161)
PARALLEL = 2

# charge kicks, 200 steps a cycle
STEPS_PER_CYCLE = 200
CHARGE = 5e-15
LINEARITY_CHARGE = 10e-15
SPACING = 8
SKIP = 3
FIRST_KICK = 25e-9
RING_KICKS = 30
TAIL_KICKS = 20
LINEARITY_PHASES = (0.1, 0.35, 0.6, 0.85)
SYMMETRY_PHASES = (0.05, 0.22, 0.38, 0.55, 0.72, 0.88)

BIAS_POINTS = 24
RING_NODES = {"p1": "xvco.p1", "n1": "xvco.n1", "p2": "xvco.p2", "n2": "xvco.n2",
              "p3": "xvco.p3", "n3": "xvco.n3", "outp": "ring_p", "outn": "ring_n"}
TAILS = {f"tail{stage}": f"xvco.tail{stage}" for stage in range(1, 5)}
STAGE_OUTPUTS = {1: "p1", 2: "p2", 3: "p3", 4: "outp"}
STAGE_NODES = {1: ("n1", "p1"), 2: ("n2", "p2"), 3: ("n3", "p3"), 4: ("outn", "outp")}
MIRROR = "xmbn"

# the reference crystal oscillator, a stated input of the datasheet (dBc/Hz at 1 kHz and far out)
REFERENCE_AT_1KHZ = -130.0
REFERENCE_FLOOR = -150.0


@dataclass(frozen=True)
class Stage:
    """A gate of an edge path: its held input and output in the stage deck, and its output in a transient.

    fixed holds the gate's other inputs, as fractions of the supply, at their level during the edge.
    kind names the output's edges that the path passes, and share the fraction of the path's edges
    that pass the gate. cell, when given, is the instance line that stands in the stage deck for
    the whole divider."""
    held: str
    output: str
    edge: str
    fixed: tuple = ()
    kind: str = "both"
    share: float = 1.0
    cell: str = ""


REFBUF_STAGES = [Stage("ref_in", "xrefbuf.n1", "xrefbuf.n1"), Stage("xrefbuf.n1", "xrefbuf.n2", "xrefbuf.n2"),
                 Stage("xrefbuf.n2", "xrefbuf.n3", "xrefbuf.n3"), Stage("xrefbuf.n3", "ref", "ref")]
DIVIDER_STAGES = [Stage("xdiv.xtg.s", "xdiv.fbq", "xdiv.fbq"), Stage("xdiv.fbq", "xdiv.fbb", "xdiv.fbb"),
                  Stage("xdiv.fbb", "fb", "div_fb")]

# the divider's clock path to the toggle: a rising clk edge discharges the last prescaler flop's y
# node, its output p4 rises, and two inverters raise pclk, whose rising edge moves the toggle's
# slave. The slave's pass gate turns on as pclkb falls for a rising s and as pclk rises for a
# falling s, so pclk's inverter and each direction of the pass gate time half the fb edges.
# A clk held part way sets every flop of the divider between states, and Newton then takes some
# hundred iterations at each point of the sweep, so the first gate is swept in a copy of its flop
# alone, with p4 held low as it still is while y falls.
CLOCK_PATH_STAGES = [
    Stage("clk", "xq4.y", "xdiv.xq4.y", (("xq4.x", 1.0), ("p4", 0.0)), "fall",
          cell="xq4 0 0 0 clk p4 vdd 0 div_tspc_nor3"),
    Stage("xdiv.xq4.y", "xdiv.p4", "xdiv.p4", (("clk", 1.0),), "rise"),
    Stage("xdiv.p4", "xdiv.pclkb", "xdiv.pclkb", (), "fall"),
    Stage("xdiv.pclkb", "xdiv.pclk", "xdiv.pclk", (), "rise", 0.5),
    Stage("xdiv.pclkb", "xdiv.xtg.s", "xdiv.xtg.s",
          (("xdiv.pclk", 0.0), ("xdiv.xtg.mb", 1.0), ("xdiv.fbqb", 0.0)), "rise", 0.5),
    Stage("xdiv.pclk", "xdiv.xtg.s", "xdiv.xtg.s",
          (("xdiv.pclkb", 0.0), ("xdiv.xtg.mb", 0.0), ("xdiv.fbqb", 1.0)), "fall", 0.5),
]


def converter_stages(copy, output, edge_output, kind):
    """The converter stages of an output buffer copy after its input pair, on its a side.

    Each inverter of a cross-coupled pair is held with its partner at mid-supply, where the two
    cross during the edge, so that the pair does not regenerate in the sweep. The next pair's b3
    is held low, its level before a rising output edge, lest that pair sit balanced with a2 at
    mid-supply. kind gives the directions of a2, a3 and the output that the path passes."""
    return [Stage(f"{copy}.a1", f"{copy}.a2", f"{copy}.a2", ((f"{copy}.b2", 0.5), (f"{copy}.b3", 0.0)), kind[0]),
            Stage(f"{copy}.a2", f"{copy}.a3", f"{copy}.a3", ((f"{copy}.b3", 0.5),), kind[1]),
            Stage(f"{copy}.a3", output, edge_output, (), kind[2])]


# the clock copy's edges in the ring's transient, both directions at clk_out; the feed copy's in
# the edge deck, where it clocks the divider on its rising edges. The feed copy's driver, whose
# load is the divider, is held at the clock copy's driver's switching point (stage_jobs).
CLOCK_CONVERTER_STAGES = converter_stages("xclk", "clk_out", "clk_out", ("both", "both", "both"))
FEED_CONVERTER_STAGES = converter_stages("xfeed", "clk", "clk", ("rise", "fall", "rise"))

# held input's sweep of each stage deck, as fractions of the supply, and its step in volts
SWEEPS = {"refbuf": (0.0, 1.0, 2e-3), "divider": (0.35, 0.65, 3e-3), "clock_path": (0.3, 0.7, 5e-3),
          "clock_converter": (0.0, 1.0, 5e-3), "feed_converter": (0.0, 1.0, 5e-3)}


def deck(name, values=None, lines=None):
    """A bench deck from benches/ with its parameters and some element lines replaced.

    The deck takes the run's netlist with parallel fingers merged (julock.spice.netlist): a merged
    instance of multiplicity m gives m fingers' noise, and its parts keep one finger's name."""
    path = BENCHES / name
    if not path.is_file():
        raise SimulationError(f"missing deck {path}")
    text = path.read_text()
    header = environment_file("SIGNOFF_HEADER")
    merged = netlist()
    text, found = re.subn(r"^\.include header\.spice$", f'.include "{header}"', text, flags=re.M)
    text, other = re.subn(r"^\.include cells\.spice$", f'.include "{merged}"', text, flags=re.M)
    if found != 1 or other != 1:
        raise SimulationError(f"{name} does not include header.spice and cells.spice once each")
    for key, value in (values or {}).items():
        text, count = re.subn(rf"^(\.param\b.*?\s{key}=)(\S+)", lambda match: match.group(1) + _number(value),
                              text, flags=re.M)
        if count != 1:
            raise SimulationError(f"{name} has no parameter {key}")
    for prefix, new in (lines or {}).items():
        pattern = re.compile(rf"^{re.escape(prefix)}.*$\n?", re.M)
        match = pattern.search(text)
        if not match:
            raise SimulationError(f"{name} has no line starting {prefix!r}")
        text = text[:match.start()] + "".join(line + "\n" for line in new) + pattern.sub("", text[match.end():])
    return text


def _number(value):
    return value if isinstance(value, str) else f"{float(value):.9g}"


def start(folder, name, text, outputs):
    """Write a deck into its own folder and start ngspice on it, with no output left from an earlier run."""
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = (folder / f"{name}.log").open("w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    return process, folder, name, log


def finish(job, outputs):
    process, folder, name, log = job
    process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    found = ERROR.search(text)
    if process.returncode != 0 or found:
        reason = found.group(0) if found else f"exit {process.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {folder / name}.log")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{name}: ngspice wrote no {output}; see {folder / name}.log")
    return folder


def run_all(jobs):
    """Run (folder, name, text, outputs) decks, PARALLEL at a time, and return their folders."""
    running, folders = [], []
    for folder, name, text, outputs in jobs:
        if len(running) == PARALLEL:
            folders.append(finish(*running.pop(0)))
        running.append((start(folder, name, text, outputs), outputs))
    while running:
        folders.append(finish(*running.pop(0)))
    return folders


def single_plot(path):
    plots = noise.read_raw(path)
    if len(plots) != 1:
        raise SimulationError(f"{path}: {len(plots)} plots, one expected")
    return plots[0][1]


def spectrum(vectors, name="onoise_spectrum"):
    if name not in vectors or "frequency" not in vectors:
        raise SimulationError(f"noise plot has no {name}")
    return np.real(vectors["frequency"]), np.abs(vectors[name]) ** 2


def on_offsets(frequency, density):
    """A density from .noise frequencies onto the offsets, log-log."""
    if frequency[0] > OFFSETS[0] or frequency[-1] < OFFSETS[-1]:
        raise SimulationError("the noise sweep does not span the offsets")
    return np.exp(np.interp(np.log(OFFSETS), np.log(frequency), np.log(np.maximum(density, 1e-300))))


# lock point and trim

def lock_point():
    band, vctrl, gain = ring.lock(TARGET)
    _, code = trim.code_from_kvco(gain, TARGET, supply())
    return band, vctrl, gain, code


def band_levels(band):
    volts = supply()
    return {f"b{bit}": volts * ((band >> bit) & 1) for bit in range(3)}


# impulse sensitivity

def kick_source(name, node, kicks, step):
    points = ["0 0"]
    for time, charge in kicks:
        peak = charge / step
        points += [f"{time - step:.12g} 0", f"{time:.12g} {peak:.6g}", f"{time + step:.12g} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def kick_plan():
    period = 1 / TARGET
    schedule = [("p1", phase / RING_KICKS, CHARGE) for phase in range(RING_KICKS)]
    schedule += [("p1", phase, LINEARITY_CHARGE) for phase in LINEARITY_PHASES]
    schedule += [("n3", phase, CHARGE) for phase in SYMMETRY_PHASES]
    ring_run = [(node, FIRST_KICK + (index * SPACING + phase) * period, charge)
                for index, (node, phase, charge) in enumerate(schedule)]
    tail_run = [("tail1", FIRST_KICK + (index * SPACING + index / TAIL_KICKS) * period, CHARGE)
                for index in range(TAIL_KICKS)]
    return ring_run, tail_run


def kick_deck(band, vctrl, kicks):
    step = 1 / TARGET / STEPS_PER_CYCLE
    stop = kicks[-1][1] + (SPACING + 2) / TARGET
    sources = []
    for node in ("p1", "n3", "tail1"):
        chosen = [(time, charge) for name, time, charge in kicks if name == node]
        target = RING_NODES.get(node) or TAILS[node]
        sources.append(kick_source(f"ikick_{node}", target, chosen, step) if chosen else f"* no kick on {node}")
    values = {"vdd": supply(), "vctrl": vctrl, "step": step, "stop": stop} | band_levels(band)
    return deck("noise_kick.sp", values, {"ikick_": sources})


def kick_response(waves, kicks):
    time = waves["time"]
    difference = waves["v(ring_p)"] - waves["v(ring_n)"]
    rises = measure.crossings(time, difference, 0.0, "rise")
    rises = rises[rises > FIRST_KICK - 12 / TARGET]
    phases, shifts, period = noise.kick_shifts(rises, [time for _, time, _ in kicks], skip=SKIP)
    charges = np.array([charge for _, _, charge in kicks])
    return phases, noise.isf(shifts, period, 1.0) / charges, period


def node_delays(waves, period):
    """Delay of each ring node's waveform behind the reference crossing, in cycles, before the first kick."""
    time = waves["time"]
    window = (time > FIRST_KICK - 10 * period) & (time < FIRST_KICK - period)
    reference = measure.crossings(time[window], (waves["v(ring_p)"] - waves["v(ring_n)"])[window], 0.0, "rise")
    if reference.size < 3:
        raise SimulationError("the ring gives under three cycles before the first kick")
    delays = {}
    for name, node in RING_NODES.items():
        values = waves[f"v({node})"][window]
        rises = measure.crossings(time[window], values, 0.5 * (values.max() + values.min()), "rise")
        if rises.size == 0:
            raise SimulationError(f"ring node {name} does not swing")
        delays[name] = float(np.mod((rises[0] - reference[0]) / period, 1.0))
    return reference, delays


def bias_points(waves, reference, period):
    """Held node voltages at BIAS_POINTS phases of the last whole cycle before the first kick."""
    time = waves["time"]
    origin = reference[-2]
    points = []
    for index in range(BIAS_POINTS):
        at = origin + index / BIAS_POINTS * period
        points.append({name: float(np.interp(at, time, waves[f"v({node})"]))
                       for name, node in (RING_NODES | TAILS).items()})
    return points


# ring device noise at the bias points

def ring_noise_jobs(band, vctrl, points):
    jobs = []
    base = environment_file("SIGNOFF_DIR")
    for index, point in enumerate(points):
        values = {"vdd": supply(), "vctrl": vctrl} | band_levels(band) | {f"v_{name}": value for name, value in point.items()}
        jobs.append((base / f"ring_noise_{index:02d}", "noise_ring", deck("noise_ring.sp", values),
                     ["ring_nodes.raw", "ring_tails.raw", "ring_vbn.raw"]))
    return jobs


def device_table(folders, roles):
    """Thermal density (A^2/Hz) and flicker on the offsets of every ring device at every bias point,
    the control-referred densities (V^2/Hz) of the tail mirror, the multiplier and the rest of the
    V-to-I and bias, the tail mirror's share of the four tail currents' sum at every bias point,
    and (K_t/Kvco)^2 on the offsets.

    roles maps each instance of the vco subcircuit to its role (ring_devices), so that the
    fingers of a drawn device add up. A noise part of the vco cell whose instance has no role fails."""
    thermal, flicker = {}, {}
    parts_at_vbn = {MIRROR: [], MULTIPLIER: [], "rest": []}
    ratios = []
    common_thermal, common_flicker = [], []
    for folder in folders:
        found = {}
        reference = []
        for raw, kinds in (("ring_nodes.raw", ("a", "b", "la", "lb")), ("ring_tails.raw", ("t", "rt"))):
            vectors = single_plot(folder / raw)
            frequency = np.real(vectors["frequency"])
            white_at = int(np.argmin(np.abs(frequency - 10e6)))
            for device, (white, slow) in vco_parts(vectors, roles).items():
                role = roles[instance_of(device)]
                if role == MIRROR:
                    if raw == "ring_tails.raw":
                        reference.append((white, slow))
                    continue
                if role in GROUPS or re.sub(r"^x[mr]|[1-4]$", "", role) not in kinds:
                    continue
                if not (np.all(np.isfinite(white)) and np.all(np.isfinite(slow))):
                    raise SimulationError(f"ring device {role} has no finite noise in {folder / raw}")
                total_white, total_slow = found.get(role, (0.0, 0.0))
                found[role] = (total_white + float(white[white_at]), total_slow + on_offsets(frequency, slow))
            if raw == "ring_tails.raw":
                if not reference:
                    raise SimulationError(f"the tail mirror's reference gives no noise in {folder / raw}")
                common_thermal.append(sum(float(white[white_at]) for white, _ in reference))
                common_flicker.append(sum(on_offsets(frequency, slow) for _, slow in reference))
        for role, (white, slow) in found.items():
            thermal.setdefault(role, []).append(white)
            flicker.setdefault(role, []).append(slow)

        vectors = single_plot(folder / "ring_vbn.raw")
        frequency, output = spectrum(vectors)
        _, referred = spectrum(vectors, "inoise_spectrum")
        gain = output / referred
        split = vbn_split(vco_parts(vectors, roles), roles)
        for name in (MIRROR, MULTIPLIER):
            parts_at_vbn[name].append(on_offsets(frequency, split[name] / gain))
        rest = referred - (split[MIRROR] + split[MULTIPLIER] + split["ring"]) / gain
        parts_at_vbn["rest"].append(on_offsets(frequency, np.maximum(rest, 0.0)))

        tracking_frequency, tracking_output = spectrum(single_plot(folder / "ring_vtrk.raw"))
        _, tracking_referred = spectrum(single_plot(folder / "ring_vtrk.raw"), "inoise_spectrum")
        if not np.allclose(tracking_frequency, frequency, rtol=1e-9, atol=0.0):
            raise SimulationError(f"the vtrk and vctrl noise plots of {folder} differ in frequency")
        ratios.append(on_offsets(frequency, (tracking_output / tracking_referred) / gain))
    expected = len(set(roles.values()) - {MIRROR} - set(GROUPS))
    if len(thermal) != expected or any(len(values) != len(folders) for values in thermal.values()):
        raise SimulationError(f"{len(thermal)} ring devices found at every bias point of the noise plots, {expected} expected")
    return ({name: np.array(values) for name, values in thermal.items()},
            {name: np.array(values) for name, values in flicker.items()},
            {name: np.mean(values, axis=0) for name, values in parts_at_vbn.items()},
            (np.array(common_thermal), np.array(common_flicker)), np.mean(ratios, axis=0))


def vco_parts(vectors, roles):
    """Every noise part of the vco cell in a noise plot, {device: (thermal, flicker)}, each of a known instance."""
    parts = noise.device_noise(vectors, "m.xvco.") | noise.resistor_noise(vectors, "r.xvco.")
    unknown = sorted({instance_of(device) for device in parts} - set(roles))
    if unknown:
        raise SimulationError(f"noise parts of vco instances with no role: {', '.join(unknown[:8])}")
    return parts


def vbn_split(parts, roles):
    """The vco cell's output noise at vbn (V^2/Hz) by role: the tail mirror's reference, the
    multiplier, the ring devices and the V-to-I with the band's devices."""
    split = {}
    for device, (white, slow) in parts.items():
        role = roles[instance_of(device)]
        name = role if role in (MIRROR, MULTIPLIER) else CONVERTER if role in GROUPS else "ring"
        if not (np.all(np.isfinite(white)) and np.all(np.isfinite(slow))):
            raise SimulationError(f"vco instance {instance_of(device)} ({name}) has no finite noise at vbn")
        split[name] = split.get(name, 0.0) + white + slow
    for name in (MIRROR, MULTIPLIER, CONVERTER, "ring"):
        if name not in split:
            raise SimulationError(f"the vco cell's noise at vbn holds no part of the {name}")
    return split


def instance_of(device):
    """The vco subcircuit's instance in a noise part's device name (m.xvco.<instance>.<model>)."""
    return device.split(".")[2].lower() if device.count(".") >= 2 else ""


def subcircuit_lines(text, cell):
    body = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise SimulationError(f"the netlist has no {cell} subcircuit")
    lines = []
    for line in body.group(1).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def model_of(fields):
    """The kit model of an instance line's fields: the first that names one, or None."""
    for field in fields[1:]:
        if field.startswith("sky130_fd_pr__"):
            return field
    return None


def degenerated_sources(lines):
    """The degenerated source of every device gated by vbn, as {net: drain}.

    A degenerated source is a net that a kit resistor joins to vss, and it takes vss's place
    in the device's role. A source on vss is no degenerated source."""
    grounded = set()
    for line in lines:
        fields = line.lower().split()
        model = model_of(fields)
        if model and "res_" in model:
            ends = fields[1:3]
            if "vss" in ends and ends[0] != ends[1]:
                grounded.add(ends[1] if ends[0] == "vss" else ends[0])
    found = {}
    for line in lines:
        fields = line.lower().split()
        model = model_of(fields)
        if not model or "nfet" not in model or len(fields) < 6 or fields[2] != "vbn":
            continue
        drain, source = fields[1], fields[3]
        for near, far in ((source, drain), (drain, source)):
            if near in grounded:
                if found.get(near, far) != far:
                    raise SimulationError(f"degenerated source {near} serves both {found[near]} and {far}")
                found[near] = far
    return found


def device_role(drain, gate, source, model, degenerated=None):
    """The ring device that a transistor of the vco cell belongs to, from its nets, or None.

    The extraction renumbers devices, lists fingers apart and may swap drain and source, so the
    schematic's name is found from the nets alone. degenerated maps each degenerated source to
    its device's drain (degenerated_sources); such a source stands for vss."""
    if "fet" not in model:
        return None, drain, source
    if gate == "vbn" and degenerated:
        drain = "vss" if drain in degenerated else drain
        source = "vss" if source in degenerated else source
    if drain in ("vdd", "vss") or (drain.startswith("tail") and source not in ("vdd", "vss")):
        drain, source = source, drain
    if "pfet" in model:
        for stage, (a_node, b_node) in STAGE_NODES.items():
            if source == "vdd" and gate == drain == a_node:
                return f"xmla{stage}", drain, source
            if source == "vdd" and gate == drain == b_node:
                return f"xmlb{stage}", drain, source
        return None, drain, source
    if gate == "vbn" and {drain, source} == {"vbn", "vss"}:
        return MIRROR, "vbn", "vss"
    for stage, (a_node, b_node) in STAGE_NODES.items():
        tail = f"tail{stage}"
        if gate == "vbn" and {drain, source} == {tail, "vss"}:
            return f"xmt{stage}", tail, "vss"
        if source == tail and drain == a_node:
            return f"xma{stage}", drain, source
        if source == tail and drain == b_node:
            return f"xmb{stage}", drain, source
    return None, drain, source


def resistor_role(ends, model, degenerated):
    """The tail whose degeneration a kit resistor is, or None, with the nets of its noise.

    A tail's degeneration resistor injects its noise between the degenerated source and vss,
    and the held tail node sees it through the tail, so its noise takes the tail's place."""
    if "res_" not in model or "vss" not in ends or ends[0] == ends[1]:
        return None, None, None
    near = ends[1] if ends[0] == "vss" else ends[0]
    drain = degenerated.get(near, "")
    if re.fullmatch(r"tail[1-4]", drain):
        return f"xrt{drain[4:]}", drain, "vss"
    return None, None, None


TAIL_RESISTORS = {f"xrt{stage}" for stage in range(1, 5)}

# the vco cell's other devices by the nets of their channel or ends. The multiplier's legs,
# steering pairs, the upper legs' feed chain and collector and the clamp come first, since the
# legs' gates lie on the converter's diode vi; the converter's ladders and the tail reference's
# degeneration go with the V-to-I, and the band decoder and bank with the band
CONVERTER = "vtoi"
MULTIPLIER = "multiplier"
BAND = "band"
GROUPS = {
    MULTIPLIER: re.compile(r"pl\d0|ml\d0s|mlfs|pf|mpfs|vf|vfd|pu\d0|pu|vu|cmp|cms|vq|crs|cqs2?|ivco"),
    CONVERTER: re.compile(r"vi|vy|vs[1-3]|vys2?|vis|vbns|[tk]\d0"),
    BAND: re.compile(r"th[0-6]|d[0-6][ab]"),
}
RAILS = ("vdd", "vss")


def net_group(net):
    return next((group for group, pattern in GROUPS.items() if pattern.fullmatch(net)), None)


def device_group(drain, gate, source):
    """The group of a transistor of the vco cell that is no ring device, or None.

    A bank device has its drain and source on one ring node and its gate on a band line."""
    for net in (drain, source):
        group = net_group(net)
        if group in (MULTIPLIER, CONVERTER):
            return group
    if BAND in (net_group(drain), net_group(source), net_group(gate)) or gate in ("b0", "b1", "b2"):
        return BAND
    return None


def resistor_groups(resistors, fixed):
    """The group of every kit resistor that is no tail's, from its ends.

    resistors maps each instance to its two ends, and fixed holds every net that a transistor
    or the cell's ports use. The extraction names only the ladders' used taps, so a net that
    resistors alone join is taken as inside one resistor chain, whose outer ends give the group
    of all of its resistors."""
    inner = {net for ends in resistors.values() for net in ends
             if net not in fixed and net not in RAILS and net_group(net) is None}
    chain = {name: name for name in resistors}

    def root(name):
        while chain[name] != name:
            chain[name] = chain[chain[name]]
            name = chain[name]
        return name

    by_net = {}
    for name, ends in resistors.items():
        for net in ends:
            if net in inner:
                by_net.setdefault(net, []).append(name)
    for names in by_net.values():
        for other in names[1:]:
            chain[root(other)] = root(names[0])
    found = {}
    for name, ends in resistors.items():
        found.setdefault(root(name), set()).update(net_group(net) for net in ends if net_group(net))
    groups = {}
    for name in resistors:
        members = found[root(name)]
        if len(members) != 1:
            chained = sorted(other for other in resistors if root(other) == root(name))
            reason = "no known net" if not members else f"nets of {', '.join(sorted(members))}"
            raise SimulationError(f"the resistor chain {', '.join(chained)} of the vco subcircuit ends on {reason}")
        groups[name] = next(iter(members))
    return groups


def ring_devices():
    """The role of every instance in the netlist's vco subcircuit, and each ring device's drain and source.

    A ring device's role is its schematic name, the tail mirror's reference is MIRROR, and every
    other device belongs to the V-to-I, the multiplier or the band (GROUPS). A degenerated tail's
    resistors are ring devices too (xrt1 to xrt4), each joined to its tail. An instance that fits
    no role fails, and so does a line that is no instance of a kit device or a capacitor.

    The netlist is read with its parallel fingers merged, as the decks include it (deck), so each
    merged instance keeps the role of the finger whose name it keeps."""
    text = merge_fingers(environment_file("SIGNOFF_NETLIST").read_text())
    lines = subcircuit_lines(text, "vco")
    header = re.search(r"^\.subckt\s+vco\b(.*)$", text, re.M | re.I).group(1).lower().split()
    degenerated = degenerated_sources(lines)
    roles, nodes, resistors = {}, {}, {}
    fixed = set(header)
    for line in lines:
        fields = line.lower().split()
        if fields[0].startswith("c"):
            continue
        if fields[0][0] not in "xm":
            raise SimulationError(f"the vco subcircuit holds an unexpected element: {line.strip()}")
        model = model_of(fields)
        if model is None:
            raise SimulationError(f"the vco subcircuit's instance {fields[0]} names no kit device")
        if "res_" in model:
            if len(fields) < 5:
                raise SimulationError(f"the vco subcircuit's instance {fields[0]} has too few nets")
            role, drain, source = resistor_role(fields[1:3], model, degenerated)
            if role is None:
                resistors[fields[0]] = fields[1:3]
        elif "fet" in model and len(fields) >= 6 and model == fields[5]:
            role, drain, source = device_role(fields[1], fields[2], fields[3], model, degenerated)
            fixed.update(fields[1:5])
            if role is None:
                role = device_group(fields[1], fields[2], fields[3])
                if role is None:
                    raise SimulationError(f"the vco subcircuit's instance {fields[0]} ({' '.join(fields[1:4])}) "
                                          "fits no role")
                if "nfet" in model and fields[2] == "vbn" and role != MULTIPLIER:
                    raise SimulationError(f"{fields[0]} is gated by vbn but is neither a tail, the reference "
                                          "nor the clamp's sense")
        else:
            raise SimulationError(f"the vco subcircuit's instance {fields[0]} has too few nets or an unknown device")
        if role is None:
            continue
        roles[fields[0]] = role
        if role not in (MIRROR, CONVERTER, MULTIPLIER, BAND):
            nodes[role] = (drain, source)
    roles |= resistor_groups(resistors, fixed)
    resistors = TAIL_RESISTORS & set(nodes)
    if resistors and resistors != TAIL_RESISTORS:
        raise SimulationError(f"degeneration resistors under {len(resistors)} of the four tails")
    expected = 20 + len(resistors)
    if len(nodes) != expected or MIRROR not in roles.values():
        raise SimulationError(f"{len(nodes)} ring devices and {'a' if MIRROR in roles.values() else 'no'} "
                              f"tail mirror reference in the vco subcircuit, {expected} and one expected")
    return roles, nodes


def node_isf(node, phases, ring_isf, tail_isf, delays):
    """ISF of any ring node (rad/C) at phases, from p1's and tail1's by the ring's symmetry."""
    if node in ("vdd", "vss", "0"):
        return np.zeros_like(phases)
    if node in RING_NODES:
        return noise.periodic_interp(*ring_isf, phases - (delays[node] - delays["p1"]))
    if node.startswith("tail"):
        stage = int(node[-1])
        shift = delays[STAGE_OUTPUTS[stage]] - delays[STAGE_OUTPUTS[1]]
        return noise.periodic_interp(*tail_isf, phases - shift)
    raise SimulationError(f"ring device on an unexpected node {node}")


# pump, filter and edge paths

def pump_density(vctrl, code, share):
    bits = {f"d{bit}": supply() * ((code >> bit) & 1) for bit in range(4)}
    folder = environment_file("SIGNOFF_DIR") / "pump_noise"
    run_all([(folder, "noise_pump", deck("noise_pump.sp", {"vdd": supply(), "vctrl": vctrl} | bits),
              ["pump_op.raw", "pump_noise.raw"])])
    operating = single_plot(folder / "pump_op.raw")
    if "i(vicp)" not in operating:
        raise SimulationError("the pump deck gives no reference current i(vicp)")
    reference = abs(float(np.real(operating["i(vicp)"][0])))
    vectors = single_plot(folder / "pump_noise.raw")
    frequency, total = spectrum(vectors)
    parts = noise.device_noise(vectors, "m.")
    slow = sum(flicker for _, flicker in parts.values())
    if not np.all(np.isfinite(slow)) or not np.all(np.isfinite(total)):
        raise SimulationError("the pump's noise is not a finite number")
    white = np.maximum(total - slow, 0.0)

    # the kit gives a fully-on switch (the bias ladder's xmlf at ff, -40 C) no finite thermal noise,
    # and ngspice leaves that part out of the total
    silent = [device for device, (thermal, _) in parts.items() if not np.all(np.isfinite(thermal))]
    if silent:
        print(f"no finite thermal noise at this corner, left out of the pump's total: {', '.join(silent)}")

    # a gated source: white noise scales with the on-time share, slow noise with its square
    density = share * white + share ** 2 * slow
    return trim.pump_current(code, unit=reference / trim.REFERENCE_UNITS), on_offsets(frequency, density)


def tracking_density(ct, centre):
    """Noise density (V^2/Hz) of vtrk at each offset: the integrator's output current noise on Ct.

    The current is read with vtrk held at its preset and vctrl at the integrator's settled centre,
    centre volts above VDD/2. Every offset lies far above the tracking loop's unity gain, so Ct
    alone integrates it."""
    folder = environment_file("SIGNOFF_DIR") / "trk_noise"
    values = {"vdd": supply(), "vctrl": supply() / 2 + centre, "vtrk": supply() / 2}
    run_all([(folder, "noise_trk", deck("noise_trk.sp", values), ["trk_op.raw", "trk_noise.raw"])])
    frequency, current = spectrum(single_plot(folder / "trk_noise.raw"))
    if not np.all(np.isfinite(current)):
        raise SimulationError("the tracking integrator's noise is not a finite number")
    return on_offsets(frequency, current) / (2 * math.pi * OFFSETS * ct) ** 2


def filter_density(vctrl):
    folder = environment_file("SIGNOFF_DIR") / "filter_noise"
    run_all([(folder, "noise_filter", deck("noise_filter.sp", {"vctrl": vctrl}), ["filter_noise.raw"])])
    frequency, density = spectrum(single_plot(folder / "filter_noise.raw"))
    return on_offsets(frequency, density)


def edges_job():
    folder = environment_file("SIGNOFF_DIR") / "edges"
    values = {"vdd": supply(), "period": 1 / REFERENCE, "clock": 1 / TARGET, "stop": 48e-9}
    return folder, "noise_edges", deck("noise_edges.sp", values), ["edges.dat"]


def pair_sigma(common_mode, waves):
    """Rms timing noise (s) of one edge at the input pair of each output buffer copy.

    Each copy's pair is held at balance with both inputs at the ring's common mode, and its
    differential output noise is divided by that output's slope at its zero crossing in the ring's
    transient. The converter stages after the pair have their own decks (converter_stages).
    Returns the two copies' figures and the levels of their bias gates ibuf1 and ibuf2.
    """
    folder = environment_file("SIGNOFF_DIR") / "obuf_noise"
    run_all([(folder, "noise_obuf", deck("noise_obuf.sp", {"vdd": supply(), "cm": common_mode}),
              ["obuf_op.raw", "obuf_clock.raw", "obuf_divider.raw"])])
    found = []
    for raw, copy in (("obuf_clock.raw", "xclk"), ("obuf_divider.raw", "xdiv")):
        frequency, density = spectrum(single_plot(folder / raw))
        volts = math.sqrt(noise.integrate(frequency, density, BAND_LOW, frequency[-1]))
        difference = waves[f"v({copy}.a1)"] - waves[f"v({copy}.b1)"]
        found.append(volts / noise.crossing_slope(waves["time"], difference, 0.0))
    operating = single_plot(folder / "obuf_op.raw")
    levels = {}
    for node in ("ibuf1", "ibuf2"):
        if f"v({node})" not in operating:
            raise SimulationError(f"the pair deck gives no level of {node}")
        levels[node] = float(np.real(operating[f"v({node})"][0]))
        if not 0 < levels[node] < supply():
            raise SimulationError(f"the bias gate {node} sits at {levels[node]:.3f} V, outside the supply")
    return found[0], found[1], levels


def on_time(waves):
    return noise.shorter_pulse(waves["time"], waves["v(up)"], waves["v(dn)"], supply() / 2)


def stage_jobs(block, stages, common_mode=None, bias=None, held_at=None, first=0):
    """A stage deck for each gate of a path, which holds its input at the gate's switching point.

    The converter stages of the output buffer copies run in their own deck, with the divider on
    the feed copy. The divider's dynamic gates make each point of a sweep slow, so it is left
    out of the reference buffer's decks and of every converter deck but the feed copy's output.
    That deck runs no sweep: held_at gives its input's level, the clock copy's switching point,
    since the two drivers are one cell and a load of gates draws no current."""
    jobs = []
    volts = supply()
    low, high, step = SWEEPS[block]
    for index, stage in enumerate(stages, first):
        holds = [f"vfix{number} {node} 0 dc {level * volts:.6g}" for number, (node, level) in enumerate(stage.fixed)]
        level = volts / 2 if held_at is None else held_at
        lines = {"vhold ": [f"vhold {stage.held} 0 dc {level:.6g} ac 1"],
                 "* held during the edge": holds or ["* held during the edge: none"],
                 "bout ": [f"bout out 0 v=v({stage.output})"],
                 ".dc ": [f".dc vhold {low * volts:.6g} {high * volts:.6g} {step:.6g}"],
                 "meas dc trip": [f"meas dc trip find v({stage.held}) when v(out)={volts / 2:.6g}"]}
        values = {"vdd": volts, "trip": volts / 2}
        if block.endswith("converter"):
            name = "noise_obuf_stage.sp"
            values |= {"cm": common_mode} | bias
            if stage.output != "clk":
                lines["xdiv "] = ["* divider left out"]
            if held_at is not None:
                lines |= {".dc ": ["* no sweep: the input is held at the clock copy's switching point"],
                          "run": [], "meas dc trip": [], "alter vhold": []}
        else:
            name = "noise_stage.sp"
            # the divider's output loads go with it, since a node held by a capacitor alone makes
            # the matrix singular at every point of the sweep
            if block == "refbuf" or stage.cell:
                lines |= {"xdiv ": [stage.cell or "* divider left out"], "cw_fb ": [], "cfpre ": []}
            if "clk" in [stage.held] + [node for node, _ in stage.fixed]:
                lines["vclk "] = ["* clk held below"]
            # a clock held high or part way floats the dynamic flops' inner nodes, and Newton then
            # fails at every point of the sweep. 1 GOhm from every node to ground gives them a path.
            if block == "clock_path":
                lines[".options sparse"] = [".options sparse rshunt=1e9"]
        folder = environment_file("SIGNOFF_DIR") / f"stage_{block}_{index}"
        jobs.append((folder, name.removesuffix(".sp"), deck(name, values, lines), ["stage_op.raw", "stage_noise.raw"]))
    return jobs


def edge_sigma(folders, stages, waves):
    """Rms timing noise (s) of one edge through the gates of a path, each gate's output noise over its slope."""
    volts, slopes = [], []
    for folder, stage in zip(folders, stages, strict=True):
        operating = single_plot(folder / "stage_op.raw")
        level = float(np.real(operating[f"v({stage.output})"][0]))
        if abs(level - supply() / 2) > 0.1 * supply():
            raise SimulationError(f"gate output {stage.output} sits at {level:.3f} V, not near its switching point")
        frequency, density = spectrum(single_plot(folder / "stage_noise.raw"))
        volts.append(math.sqrt(noise.integrate(frequency, density, BAND_LOW, frequency[-1])))
        if f"v({stage.edge})" not in waves:
            raise SimulationError(f"the transient holds no {stage.edge}")
        slopes.append(noise.crossing_slope(waves["time"], waves[f"v({stage.edge})"], supply() / 2, stage.kind))
    return noise.path_sigma(volts, slopes, [stage.share for stage in stages])


# budget

def shaped(loop, kind, phase_noise):
    if kind == "vco":
        return np.abs(loop.error_transfer(OFFSETS)) ** 2 * phase_noise
    if kind == "output":
        return phase_noise
    return np.abs(loop.closed_loop(OFFSETS)) ** 2 * phase_noise


def jitter_split(sources):
    """The rms jitter (s) of each source's output phase noise on the offsets, and of their sum.

    Each source is close to a power law between the offsets, where noise.integrate is exact, and
    the sources are uncorrelated, so the total is the power sum of their figures. The summed
    spectrum is no power law in a step where two sources of unlike slopes meet, and the same
    rule on it gives a little more than that power sum, never less (Hoelder's inequality), and
    never more than the power sum of the sources' figures by the straight-line rule
    (noise.integrate_linear). A summed spectrum outside those two, to rounding, fails."""
    def split(rule):
        return {source: noise.jitter(OFFSETS, values, TARGET, BAND_LOW, BAND_HIGH, rule=rule)
                for source, values in sources.items()}

    jitters = split(noise.integrate)
    power = sum(value ** 2 for value in jitters.values())
    line = sum(value ** 2 for value in split(noise.integrate_linear).values())
    whole = noise.jitter(OFFSETS, sum(sources.values()), TARGET, BAND_LOW, BAND_HIGH)
    if not power * (1 - 1e-9) <= whole ** 2 <= line * (1 + 1e-9):
        raise SimulationError("the summed spectrum's jitter lies outside its sources' power sums by the power-law "
                              "and straight-line rules")
    return jitters, math.sqrt(power)


def dbc(value):
    return 10 * math.log10(value)


def main():
    name = corner()
    base = environment_file("SIGNOFF_DIR")
    base.mkdir(parents=True, exist_ok=True)
    # every device of the vco cell has its role before any run
    roles, ring_nodes = ring_devices()

    # lock point, with the edge deck alongside
    edges = start(*edges_job())
    band, vctrl, gain, code = lock_point()
    edge_folder = finish(edges, ["edges.dat"])
    print(f"lock point at {name}: band {band}, vctrl {vctrl:.4f} V, Kvco {gain / 1e6:.1f} MHz/V, trim code {code}")

    # kicks
    ring_run, tail_run = kick_plan()
    kick_folders = run_all([(base / "kick_ring", "noise_kick", kick_deck(band, vctrl, ring_run), ["kick.dat"]),
                            (base / "kick_tail", "noise_kick", kick_deck(band, vctrl, tail_run), ["kick.dat"])])
    ring_waves = read_wrdata(kick_folders[0] / "kick.dat")
    tail_waves = read_wrdata(kick_folders[1] / "kick.dat")
    phases, values, period = kick_response(ring_waves, ring_run)
    tail_phases, tail_values, _ = kick_response(tail_waves, tail_run)
    nodes = np.array([node for node, _, _ in ring_run])
    charges = np.array([charge for _, _, charge in ring_run])
    plain = (nodes == "p1") & (charges == CHARGE)
    ring_isf = (phases[plain], values[plain])
    tail_isf = (tail_phases, tail_values)
    reference, delays = node_delays(ring_waves, period)

    doubled = (nodes == "p1") & (charges == LINEARITY_CHARGE)
    scale = np.sqrt(np.mean(ring_isf[1] ** 2))
    linearity = np.sqrt(np.mean((values[doubled] - noise.periodic_interp(*ring_isf, phases[doubled])) ** 2)) / scale
    other = nodes == "n3"
    predicted = noise.periodic_interp(*ring_isf, phases[other] - (delays["n3"] - delays["p1"]))
    symmetry = np.sqrt(np.mean((values[other] - predicted) ** 2)) / scale

    # device noise over the cycle
    points = bias_points(ring_waves, reference, period)
    noise_folders = run_all(ring_noise_jobs(band, vctrl, points))
    thermal, flicker, at_vbn, common, tracking_ratio = device_table(noise_folders, roles)
    grid = np.arange(BIAS_POINTS) / BIAS_POINTS
    ring_free = np.zeros_like(OFFSETS)
    ring_flicker = np.zeros_like(OFFSETS)
    for device, (drain, source) in ring_nodes.items():
        sensitivity = node_isf(drain, grid, ring_isf, tail_isf, delays) - node_isf(source, grid, ring_isf, tail_isf, delays)
        ring_free += noise.ring_phase_noise(OFFSETS, sensitivity, thermal[device], flicker[device])
        ring_flicker += noise.ring_phase_noise(OFFSETS, sensitivity, np.zeros(BIAS_POINTS), flicker[device])
    mirror_free = noise.fm_phase_noise(OFFSETS, gain, at_vbn[MIRROR])
    multiplier_free = noise.fm_phase_noise(OFFSETS, gain, at_vbn[MULTIPLIER])

    # the tail mirror again, through the tails' ISF with its current shared equally by the four
    # tails, as a check on the control-referred figure
    shared = np.mean([node_isf(tail, grid, ring_isf, tail_isf, delays) for tail in TAILS], axis=0)
    mirror_check = noise.ring_phase_noise(OFFSETS, shared, *common)
    rest_free = noise.fm_phase_noise(OFFSETS, gain, at_vbn["rest"])

    # the tracking integrator's current on Ct, into the ring through M's gain K_t
    if not (np.all(np.isfinite(tracking_ratio)) and np.all(tracking_ratio > 0)):
        raise SimulationError("the vtrk to vbn gain is not a positive finite number")
    integrator = trk.measure()
    if not integrator["ct"] > 0:
        raise SimulationError(f"the tracking integrator's Ct reads {integrator['ct']:.4g} F")
    tracking = tracking_density(integrator["ct"], integrator["offset"])
    tracking_free = noise.fm_phase_noise(OFFSETS, gain, tracking * tracking_ratio)

    # loop at the trim code
    share = COMPARISONS * REFERENCE * on_time(read_wrdata(edge_folder / "edges.dat"))
    icp, pump = pump_density(vctrl, code, share)
    # the filter as measured at the corner, and the ring's input, which loads vctrl beside C2
    resistance, c1, c2 = blocks.filter_values()
    ring_load = blocks.ring_load()
    figure("ring_load_ff", ring_load * 1e15)
    loop = Loop(icp=icp, kvco=gain, n=DIVIDE, r=resistance, c1=c1, c2=c2 + ring_load,
                f_ref=REFERENCE, comparisons=COMPARISONS)
    resistor = filter_density(vctrl)

    # edge paths, every gate's deck in one batch
    edge_waves = read_wrdata(edge_folder / "edges.dat")
    early = (ring_waves["time"] > FIRST_KICK - 10 / TARGET) & (ring_waves["time"] < FIRST_KICK)
    common_mode = float(np.mean(0.5 * (ring_waves["v(ring_p)"] + ring_waves["v(ring_n)"])[early]))
    paths = {"refbuf": (REFBUF_STAGES, edge_waves), "divider": (DIVIDER_STAGES, edge_waves),
             "clock_path": (CLOCK_PATH_STAGES, edge_waves), "clock_converter": (CLOCK_CONVERTER_STAGES, ring_waves),
             "feed_converter": (FEED_CONVERTER_STAGES, edge_waves)}
    obuf_sigma, feed_sigma, bias = pair_sigma(common_mode, ring_waves)
    # the feed copy's driver waits for the clock copy's switching point, so it runs last, and the
    # feed copy stays last among the paths
    *feed_stages, feed_driver = FEED_CONVERTER_STAGES
    jobs = [job for block, (stages, _) in paths.items()
            for job in stage_jobs(block, feed_stages if block == "feed_converter" else stages, common_mode, bias)]
    folders = run_all(jobs)
    clock_driver = folders[len(jobs) - len(feed_stages) - 1]
    held_at = float(np.real(single_plot(clock_driver / "stage_op.raw")[f"v({CLOCK_CONVERTER_STAGES[-1].held})"][0]))
    folders += run_all(stage_jobs("feed_converter", [feed_driver], common_mode, bias, held_at, len(feed_stages)))
    folders = iter(folders)
    sigmas = {block: edge_sigma([next(folders) for _ in stages], stages, waves)
              for block, (stages, waves) in paths.items()}
    refbuf_sigma = sigmas["refbuf"]

    # the divider's buffer copy clocks it, so its input pair's edge noise joins the divider's, and
    # its converter stages join the converter's source at the detector
    divider_sigma = math.hypot(sigmas["divider"], feed_sigma)
    edge_rate = COMPARISONS * REFERENCE

    # each source at the output, as single-sideband phase noise of the 800 MHz carrier
    sources = {
        "ring": shaped(loop, "vco", ring_free),
        "tail_mirror": shaped(loop, "vco", mirror_free),
        "vtoi": shaped(loop, "vco", rest_free),
        "multiplier": shaped(loop, "vco", multiplier_free),
        "tracking": shaped(loop, "vco", tracking_free),
        "resistor": shaped(loop, "vco", noise.fm_phase_noise(OFFSETS, gain, resistor)),
        "pump": shaped(loop, "input", (DIVIDE / loop.kd) ** 2 * pump / 2),
        # the crystal's phase at 25 MHz, multiplied by N at the output
        "reference": shaped(loop, "input", DIVIDE ** 2 * noise.crystal_phase_noise(
            OFFSETS, REFERENCE_FLOOR, REFERENCE_AT_1KHZ)),
        "refbuf": shaped(loop, "input", noise.timing_to_phase_noise(
            noise.edge_timing_density(refbuf_sigma, edge_rate, OFFSETS), TARGET)),
        "divider": shaped(loop, "input", noise.timing_to_phase_noise(
            noise.edge_timing_density(divider_sigma, edge_rate, OFFSETS), TARGET)),
        "clock_path": shaped(loop, "input", noise.timing_to_phase_noise(
            noise.edge_timing_density(sigmas["clock_path"], edge_rate, OFFSETS), TARGET)),
        "obuf": shaped(loop, "output", noise.timing_to_phase_noise(
            noise.edge_timing_density(obuf_sigma, 2 * TARGET, OFFSETS), TARGET)),
        "converter": shaped(loop, "output", noise.timing_to_phase_noise(
            noise.edge_timing_density(sigmas["clock_converter"], 2 * TARGET, OFFSETS), TARGET))
        + shaped(loop, "input", noise.timing_to_phase_noise(
            noise.edge_timing_density(sigmas["feed_converter"], edge_rate, OFFSETS), TARGET)),
    }
    total = sum(sources.values())
    jitters, overall = jitter_split(sources)
    largest = max(jitters, key=jitters.get)
    vco_free = ring_free + mirror_free + rest_free + multiplier_free
    at_1mhz = int(np.argmin(np.abs(OFFSETS - 1e6)))

    figure("jitter_ps", overall * 1e12)
    figure("largest_share_pct", 100 * (jitters[largest] / overall) ** 2)
    print(f"largest source: {largest}")
    for source, value in jitters.items():
        figure(f"jitter_{source}_ps", value * 1e12)
    figure("ring_pn_1mhz_dbc", dbc(vco_free[at_1mhz]))
    figure("ring_devices_pn_1mhz_dbc", dbc(ring_free[at_1mhz]))
    figure("mirror_check_db", dbc(mirror_check[at_1mhz]) - dbc(mirror_free[at_1mhz]))
    figure("ring_corner_khz", noise.flicker_corner(OFFSETS, ring_free, ring_flicker) / 1e3)
    figure("isf_rms_rad_per_fc", 1e-15 * math.sqrt(np.mean(ring_isf[1] ** 2)))
    figure("isf_dc_rad_per_fc", 1e-15 * np.mean(noise.periodic_interp(*ring_isf, grid)))
    figure("isf_tail_rms_rad_per_fc", 1e-15 * math.sqrt(np.mean(tail_isf[1] ** 2)))
    figure("isf_tail_dc_rad_per_fc", 1e-15 * np.mean(noise.periodic_interp(*tail_isf, grid)))
    figure("isf_linearity_pct", 100 * linearity)
    figure("isf_symmetry_pct", 100 * symmetry)
    figure("kicks", len(ring_run) + len(tail_run))
    figure("band", band)
    figure("vctrl_v", vctrl)
    figure("kvco_mhz_per_v", gain / 1e6)
    figure("kt_mhz_per_v", gain * math.sqrt(tracking_ratio[0]) / 1e6)
    figure("ct_pf", integrator["ct"] * 1e12)
    figure("trim_code", code)
    figure("icp_ua", icp * 1e6)
    figure("pump_share_pct", 100 * share)
    figure("loop_bw_mhz", loop.bandwidth_hz() / 1e6)
    figure("refbuf_edge_fs", refbuf_sigma * 1e15)
    figure("divider_edge_fs", divider_sigma * 1e15)
    figure("obuf_edge_fs", obuf_sigma * 1e15)
    figure("clock_path_edge_fs", sigmas["clock_path"] * 1e15)
    figure("converter_edge_fs", sigmas["clock_converter"] * 1e15)
    figure("feed_converter_edge_fs", sigmas["feed_converter"] * 1e15)

    with (base / "phase_noise.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "offset_hz", "free_ring_dbc", "free_vco_dbc"] + [f"{source}_dbc" for source in sources] + ["total_dbc"])
        for index, offset in enumerate(OFFSETS):
            row = [name, f"{offset:.6g}", f"{dbc(ring_free[index]):.3f}", f"{dbc(vco_free[index]):.3f}"]
            row += [f"{dbc(values[index]):.3f}" for values in sources.values()] + [f"{dbc(total[index]):.3f}"]
            writer.writerow(row)
    with (base / "isf.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node", "phase", "charge_fc", "isf_rad_per_fc"])
        for node, phase, charge, value in zip(nodes, phases, charges, values):
            writer.writerow([node, f"{phase:.4f}", f"{charge * 1e15:.2f}", f"{value * 1e-15:.6g}"])
        for phase, value in zip(*tail_isf):
            writer.writerow(["tail1", f"{phase:.4f}", f"{CHARGE * 1e15:.2f}", f"{value * 1e-15:.6g}"])


if __name__ == "__main__":
    run_bench("noise", main)
