"""Run the behavioural loop deck and compare its phase-step settling with the linear model."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from julock.measure import MeasureError, phase_errors  # noqa: E402
from julock.wave import read_wrdata  # noqa: E402
from model.loop import NOMINAL  # noqa: E402

DECK = ROOT / "model" / "loop_behavioural.sp"
STOP = 8e-6
STEP = 2e-9
TOLERANCE = 20e-12
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|no such command|measure .* failed", re.I | re.M)


class RunError(RuntimeError):
    pass


def run_deck(folder):
    if not DECK.is_file():
        raise RunError(f"missing deck {DECK}")
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("loop_behavioural.dat", "loop_behavioural_edges.txt"):
        (folder / name).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=1800)
    log = done.stdout + done.stderr
    (folder / "loop_behavioural.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        raise RunError(f"ngspice failed ({found.group(0) if found else 'exit ' + str(done.returncode)}); "
                       f"see {folder / 'loop_behavioural.log'}")
    return log


def read_edges(path):
    """Event times of the digital nodes printed by eprint, as {node: (times, levels)}."""
    if not path.is_file():
        raise RunError(f"missing edge file {path}")
    lines = [line.strip() for line in path.read_text().splitlines()]
    try:
        start = lines.index("Time or Step") + 1
    except ValueError:
        raise RunError(f"{path}: no eprint table") from None
    names = []
    while start < len(lines) and lines[start]:
        names.append(lines[start])
        start += 1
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
            raise RunError(f"{path}: garbled row {line!r}") from None
        levels.append([{"0s": 0, "1s": 1}.get(word, -1) for word in words[1:]])
    if not times:
        raise RunError(f"{path}: no events")
    levels = np.array(levels)
    return {name: (np.array(times), levels[:, column]) for column, name in enumerate(names)}


def trace(times, levels, stop):
    """A digital node as a waveform that steps at each event, for the edge measurements."""
    keep = np.concatenate(([True], levels[1:] != levels[:-1]))
    times, levels = times[keep], levels[keep]
    if np.any(levels < 0):
        raise RunError("unknown level on a clock node")
    steps = np.repeat(times, 2)[1:]
    values = np.repeat(levels, 2)[:-1]
    return np.append(steps, stop), np.append(values, levels[-1])


def comparisons(edges, stop):
    """Reference edge times and fb lag at each, rising and falling edges both."""
    for name in ("refd", "fbd"):
        if name not in edges:
            raise RunError(f"edge file has no node {name}")
    try:
        found = phase_errors(*trace(*edges["refd"], stop), *trace(*edges["fbd"], stop), 0.5)
    except MeasureError as error:
        raise RunError(str(error)) from None
    return np.array([(at, error) for _, at, error in found])


def settled_after(times, errors, tolerance):
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    if len(outside) == 0:
        return times[0]
    if outside[-1] == len(errors) - 1:
        raise RunError(f"phase error still above {tolerance * 1e12:g} ps at the end of the run")
    return times[outside[-1] + 1]


def echoed(log, label):
    match = re.search(rf"{label}: ([-+0-9.eE]+)", log)
    if not match:
        raise RunError(f"deck printed no '{label}'")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "model")
    parser.add_argument("--plot", action="store_true", help="write the phase error plot beside the data")
    options = parser.parse_args()

    try:
        log = run_deck(options.folder)
        waves = read_wrdata(options.folder / "loop_behavioural.dat")
        edges = read_edges(options.folder / "loop_behavioural_edges.txt")
        if waves["time"][-1] < 0.999 * STOP:
            raise RunError(f"simulation stopped early at {waves['time'][-1]:.4g} s")
        pairs = comparisons(edges, waves["time"][-1])
        start = pairs[0, 0]
        times, errors = pairs[:, 0] - start, pairs[:, 1]
        settle_edges = settled_after(times, errors, TOLERANCE)
        settle_continuous = echoed(log, "settle to 20 ps after the step")
    except RunError as error:
        sys.exit(f"run_behavioural: {error}")

    # vctrl swing inside each comparison window
    vctrl = waves["v(vctrl)"]
    bounds = np.searchsorted(waves["time"], pairs[:, 0])
    swings = np.array([np.ptp(vctrl[low:high]) for low, high in zip(bounds[:-1], bounds[1:]) if high > low])
    late = swings[-20:]

    linear_settle = NOMINAL.settling_time(STEP, TOLERANCE)
    _, linear = NOMINAL.step_error(STEP, STOP, points=40001)
    expected = np.interp(times, np.linspace(0, STOP, 40001), linear)
    agreement = np.max(np.abs(errors - expected)) / STEP * 100

    print(f"behavioural loop: {len(times)} comparisons over {times[-1] * 1e6:.2f} us, first lag {errors[0] * 1e12:.1f} ps")
    print(f"settling to {TOLERANCE * 1e12:g} ps, detector edges: {settle_edges * 1e6:.3f} us")
    print(f"settling to {TOLERANCE * 1e12:g} ps, continuous phase: {settle_continuous * 1e6:.3f} us")
    print(f"settling to {TOLERANCE * 1e12:g} ps, linear model: {linear_settle * 1e6:.3f} us")
    print(f"largest difference from the linear model: {agreement:.2f} % of the step")
    print(f"peak vctrl ripple in one comparison: {swings.max() * 1e3:.2f} mV, "
          f"last 20 comparisons: {late.max() * 1e3:.3f} mV")
    print(f"lag over the last 20 comparisons: mean {errors[-20:].mean() * 1e12:.2f} ps, "
          f"largest {np.abs(errors[-20:]).max() * 1e12:.2f} ps")

    if options.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        figure, axis = plt.subplots(figsize=(7, 4))
        axis.plot(times * 1e6, errors * 1e12, ".", markersize=2, label="behavioural loop, detector edges")
        axis.plot(np.linspace(0, STOP, 40001) * 1e6, linear * 1e12, label="linear model")
        axis.axhline(TOLERANCE * 1e12, color="grey", linewidth=0.5)
        axis.axhline(-TOLERANCE * 1e12, color="grey", linewidth=0.5)
        axis.set_xlabel("time after the step (us)")
        axis.set_ylabel("fb lag (ps)")
        axis.set_ylim(-400, 2100)
        axis.legend()
        figure.tight_layout()
        figure.savefig(options.folder / "loop_behavioural.png", dpi=120)
        print(f"plot in {options.folder / 'loop_behavioural.png'}")


if __name__ == "__main__":
    main()
