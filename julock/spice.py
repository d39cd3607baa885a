import os
import threading
import resource
import sys
import re
import subprocess
from pathlib import Path

import numpy as np

from julock.wave import read_wrdata

ROOT = Path(__file__).resolve().parents[1]

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|unable to open input file|no such command|"
                   r"too (few|many) parameters for subcircuit|undefined parameter|"
                   r"message: .*(failed to|cannot open)", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff sim or signoff run")
    path = Path(value).resolve()
    if name != "SIGNOFF_DIR" and not path.is_file():
        raise SimulationError(f"{name} names a missing file: {path}")
    return path


def corner():
    """The name of signoff's corner, a label only.

    A bench takes the process, supply, temperature and passives from SIGNOFF_PROCESS,
    SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_RES and SIGNOFF_CAP, so a crossed corner of any name serves.
    """
    name = os.environ.get("SIGNOFF_CORNER", "").strip()
    if not name:
        raise SimulationError("SIGNOFF_CORNER is not set: run this bench through signoff sim or signoff run")
    return name


def supply():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        value = parse_number(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_VDD is not a supply voltage: {text!r}") from None
    if value <= 0:
        raise SimulationError(f"SIGNOFF_VDD is not a supply voltage: {text!r}")
    return value


def schematic_includes(netlist, cells):
    """Include lines for the cells a deck needs that the netlist leaves out.

    A configuration that lists only the drawn ring gives its bench the ring alone, so the
    bias and output buffers come from their schematics under cells/.
    """
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist.read_text(), re.I | re.M))
    lines = []
    for cell in cells:
        if cell.lower() in {name.lower() for name in defined}:
            continue
        path = ROOT / "cells" / f"{cell}.sp"
        if not path.is_file():
            raise SimulationError(f"cell {cell} is neither in {netlist} nor in cells/")
        lines.append(f'.include "{path}"')
    return lines


# an extracted transistor line: name, drain, gate, source, body, kit model, then key=value pairs
DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.I)
FINGER_KEYS = {"ad", "as", "pd", "ps", "w", "l"}


def merge_fingers(text):
    """The netlist with each set of parallel fingers as one kit instance of multiplicity m.

    Magic extracts every finger as a device of its own, and the simulator's cost goes with their
    count. Within one subcircuit, fingers of one model, gate, body, length and width whose drain
    and source join the same two nets become one instance of that width with m and the kit's mult
    set to their count, so the simulator evaluates one finger for all of them and the mismatch
    term scales with their whole area. Each area and perimeter is the fingers' mean, taken drain
    to drain (a finger drawn the other way round gives its source side to the drain). A device
    without a parallel partner, and every other line, stays as it was.
    """
    lines = text.splitlines()
    out = []
    groups, order = {}, []

    def flush():
        for key in order:
            group = groups[key]
            if group["count"] == 1:
                out.append((group["index"], group["line"]))
                continue
            means = " ".join(f"{name}={group[name] / group['count']:.6g}" for name in ("ad", "pd", "as", "ps"))
            out.append((group["index"],
                        f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['body']} "
                        f"{group['model']} {means} w={group['w']:.6g} l={group['l']:.6g} "
                        f"mult={group['count']} m={group['count']}"))
        groups.clear()
        order.clear()

    for index, line in enumerate(lines):
        if re.match(r"^\s*\.(subckt|ends)\b", line, re.I):
            flush()
            out.append((index, line))
            continue
        match = DEVICE.match(line.split("$", 1)[0].strip())
        if not match:
            out.append((index, line))
            continue
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise SimulationError(f"extracted device {match.group(1)} runs on to a continuation line")
        name, drain, gate, source, body, model, rest = match.groups()
        fields = {}
        for item in rest.split():
            key, equals, value = item.partition("=")
            if not equals:
                raise SimulationError(f"extracted device {name}: unreadable field {item!r}")
            fields[key.lower()] = value
        if set(fields) != FINGER_KEYS:
            out.append((index, line))
            continue
        try:
            values = {key: parse_number(value) for key, value in fields.items()}
        except ValueError:
            raise SimulationError(f"extracted device {name}: unreadable value in {rest!r}") from None
        key = (model.lower(), gate, body, frozenset((drain, source)), round(values["l"], 6), round(values["w"], 6))
        if key not in groups:
            groups[key] = {"index": index, "line": line, "name": name, "drain": drain, "source": source,
                           "count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "model": model, "gate": gate,
                           "body": body, "w": values["w"], "l": values["l"]}
            order.append(key)
        group = groups[key]
        turned = drain != group["drain"]
        group["count"] += 1
        group["ad"] += values["as" if turned else "ad"]
        group["as"] += values["ad" if turned else "as"]
        group["pd"] += values["ps" if turned else "pd"]
        group["ps"] += values["pd" if turned else "ps"]
    flush()
    return "\n".join(line for _, line in sorted(out, key=lambda pair: pair[0])) + "\n"


def netlist():
    """The run's netlist with parallel fingers merged, written once into the run folder."""
    source = environment_file("SIGNOFF_NETLIST")
    folder = environment_file("SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    merged = folder / "cells_merged.spice"
    text = merge_fingers(source.read_text())
    if not merged.is_file() or merged.read_text() != text:
        # threads of one bench share the pid, so the partial file names both
        partial = merged.with_suffix(f".{os.getpid()}.{threading.get_ident()}.part")
        partial.write_text(text)
        partial.replace(merged)
    return merged


def simulate(name, body, signals, stop, step, options="", minutes=60, cells=()):
    """Run one transient deck in the run folder and return its saved signals by name.

    body holds the circuit lines; signals are the vectors to save, such as v(vctrl) or i(vsupply).
    cells names the subcircuits that body instantiates, each taken from its schematic when
    the netlist lacks it.
    """
    if not signals:
        raise SimulationError(f"{name}: no signals to save")
    folder = environment_file("SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    header = environment_file("SIGNOFF_HEADER")
    merged = netlist()
    data = folder / f"{name}.dat"
    log = folder / f"{name}.log"
    data.unlink(missing_ok=True)
    saves = " ".join(signals)
    deck = "\n".join([
        f"* {name}",
        f'.include "{header}"',
        f'.include "{merged}"',
        *schematic_includes(merged, cells),
        body,
        f".options method=trap {options}",
        f".save {saves}",
        f".tran {step} {stop} 0 {step}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        f"wrdata {data.name} {saves}",
        ".endc",
        ".end",
        "",
    ])
    path = folder / f"{name}.sp"
    path.write_text(deck)
    run_deck(path, minutes)
    try:
        waves = read_wrdata(data)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}; see {log}") from None
    end = waves["time"][-1]
    if end < (1 - 1e-6) * parse_number(stop):
        raise SimulationError(f"{name}: simulation stopped early at {end:.4g} s; see {log}")

    # ngspice respells some vectors in the header (V(A) comes out as v(A)), so the columns
    # take the requested names in order
    columns = list(waves.values())
    if len(columns) != len(signals) + 1:
        raise SimulationError(f"{name}: {len(columns) - 1} columns written for {len(signals)} signals; see {log}")
    return {"time": columns[0]} | dict(zip(signals, columns[1:]))


SERIAL = ROOT / "tb" / "openmp_serial.c"


def serial_openmp(library):
    """Build the library that runs ngspice's OpenMP regions on the calling thread, at library.

    ngspice loads each compiled Verilog-A model inside an OpenMP region, whose barrier makes futex
    calls at every iteration even on one thread, 36 to 40% of a model run's CPU. Preloaded, the
    library replaces the region's entry, so each model loads directly with the same arithmetic.
    """
    library = Path(library)
    library.unlink(missing_ok=True)
    try:
        done = subprocess.run(["cc", "-O2", "-shared", "-fPIC", "-o", str(library), str(SERIAL)],
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError(f"no C compiler to build {SERIAL}") from None
    if done.returncode != 0 or not library.is_file():
        raise SimulationError(f"{SERIAL} did not build: {done.stderr.strip()}")
    return library


def run_deck(path, minutes=60, serial=False):
    """Run one written deck in its own folder, keep its log beside it, and return the log's text.

    serial preloads serial_openmp's library, for decks whose cost is in compiled models.
    """
    path = Path(path)
    name, log = path.stem, path.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if serial:
        library = serial_openmp(path.with_suffix(".openmp.so"))
        environment["LD_PRELOAD"] = " ".join(filter(None, [str(library), environment.get("LD_PRELOAD", "")]))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                              timeout=minutes * 60, env=environment)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    except FileNotFoundError:
        raise SimulationError(f"{name}: ngspice is not installed") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"{name}: ngspice failed ({found.group(0) if found else 'exit ' + str(done.returncode)}); see {log}")
    return text


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def parse_number(text):
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        value = float(text)
    elif isinstance(text, str):
        match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", text.strip().lower())
        if not match:
            raise ValueError(f"not a SPICE number: {text!r}")
        value = float(match[1]) * SCALE.get(match[2] or "", 1.0)
    else:
        raise ValueError(f"not a SPICE number: {text!r}")
    if not np.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def figure(name, value):
    """Print one figure as signoff reads it."""
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise SimulationError(f"figure name {name!r} is not an identifier")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SimulationError(f"figure {name} has no value: {value!r}") from None
    if not np.isfinite(value):
        raise SimulationError(f"figure {name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)


def child_cpu():
    """CPU seconds of the simulations that this process has run."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_bench(name, main):
    """Run a bench, and exit non-zero with a message that names what failed."""
    try:
        main()
    except (SimulationError, ValueError, KeyError, IndexError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    # every simulation and tool that the bench ran, for the CI budget
    figure("cpu_s", child_cpu())
