import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from julock import logic, model
from julock.spice import SimulationError, run_deck, environment_file, figure, run_bench
from tb import scripts

DECK = ROOT / "benches" / "logic.sp"
STEP_LIMIT = model.OSDI / "step_limit.osdi"
LIBRARY = ROOT / "build" / "cosim" / "julock_cosim.so"
# signoff counts a command bench as one core, so only two of its runs go at once
PARALLEL = 2
MINUTES = 20

# the last script is the model bench's; run lengths are reference cycles
SCRIPTS = {run: scripts.cases_of(run) for run in range(4)}
STOP_CYCLES = {0: 12500, 1: 36000, 2: 8500, 3: 4600}

# the fast ring runs 15% above the plan's typical ring, so 600 MHz needs band 0; band 2 has
# no gain, band 7 too little for the trim and band 3 a gain of its own
FAST = 1.15
FAST_SLOPES = {2: 0.0, 3: 0.3, 7: 0.12}
TYPICAL_SLOPE = 0.4


def fast_ring(blocks):
    volts = np.linspace(blocks.vlow, blocks.vhigh, model.CURVE_POINTS)
    curves = []
    for band in range(model.BANDS):
        centre = FAST * blocks.frequency(band, 0.9)
        slope = FAST_SLOPES.get(band, TYPICAL_SLOPE)
        curves.append(tuple(float(centre * (1 + slope * (v - 0.9))) for v in volts))
    return replace(blocks, curves=tuple(curves))


# The tracking path runs ten times faster than the plan's, so that M moves 10% within a few hundred
# reference cycles; its preset is the slowest that trk may have (1% in 1 us).
TRACK_SPEED = 10
PRESET_TIME = 1e-6


def tracking_of(blocks):
    tracking = blocks.tracking
    return replace(tracking, gm_t=TRACK_SPEED * tracking.gm_t, i_clamp=TRACK_SPEED * tracking.i_clamp,
                   r_pre=PRESET_TIME / (model.PRESET_SETTLED * tracking.ct))


def loop_of(run):
    blocks = model.nominal()
    blocks = replace(blocks, tracking=tracking_of(blocks))
    return fast_ring(blocks) if run == 2 else blocks


# a copied tree keeps no file times, so the rebuild is left to make
def check_library():
    if not LIBRARY.is_file():
        raise SimulationError(f"missing {LIBRARY.relative_to(ROOT)}: run make cosim")
    if not STEP_LIMIT.is_file():
        raise SimulationError(f"missing {STEP_LIMIT.relative_to(ROOT)}: run make osdi")


def substitute(text, pattern, replacement):
    text, count = re.subn(pattern, lambda _: replacement, text, flags=re.M)
    if count != 1:
        raise SimulationError(f"{DECK.relative_to(ROOT)}: {count} lines match {pattern!r}, expected one")
    return text


def deck(run, folder):
    """The bench deck with absolute paths, the run's script, its length and its loop parameters."""
    text = DECK.read_text()
    for path in model.osdi_files():
        text = substitute(text, rf"^pre_osdi build/osdi/{path.name}$", f"pre_osdi {path}")
    text = substitute(text, rf"^pre_osdi build/osdi/{STEP_LIMIT.name}$", f"pre_osdi {STEP_LIMIT}")
    parameters = folder / f"logic_run{run}_parameters.sp"
    parameters.write_text(f"* loop parameters of logic run {run}\n{model.parameter_lines(loop_of(run))}\n")
    text = substitute(text, r"^\.include model/event\.sp$", f".include {ROOT / 'model' / 'event.sp'}")
    text = substitute(text, r"^\.include model/event_typical\.sp$", f".include {parameters}")
    text = substitute(text, r"^\.param run=\d+$", f".param run={run}")
    text = substitute(text, r"^\.param stop_cycles=\d+$", f".param stop_cycles={STOP_CYCLES[run]}")
    text = substitute(text, r'simulation="build/cosim/julock_cosim\.so"', f'simulation="{LIBRARY}"')
    text = substitute(text, r"^run$", f"stop when v(finished) > {model.nominal().vdd / 2}\nrun")
    return text


def simulate(run, folder):
    name = f"logic_run{run}"
    path = folder / f"{name}.sp"
    path.write_text(deck(run, folder))
    return logic.parse(run_deck(path, MINUTES, serial=True), run, SCRIPTS[run])


def main():
    check_library()
    folder = environment_file("SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = {run: pool.submit(simulate, run, folder) for run in SCRIPTS}
        logs = {run: future.result() for run, future in futures.items()}

    failed = logic.failures(logs, SCRIPTS)
    for run, log in logs.items():
        if log.gains:
            blocks = loop_of(run)
            expected = {band: logic.expected_gain(lambda v, band=band: blocks.frequency(band, v), blocks.vdd)
                        for band in range(model.BANDS)}
            misses = logic.gain_misses(log.gains, expected)
            if misses and log.gain_case not in {name for name, _ in failed}:
                failed.append((log.gain_case, "; ".join(misses)))

    for name, reason in failed:
        print(f"failed case {name}: {reason}", flush=True)
    figure("failures", len(failed))
    figure("cases", sum(len(log.verdicts) for log in logs.values()))
    change = logs[0].lock_cycles
    if change:
        figure("ratio_change_lock_us", change[0] * logic.REFERENCE_PERIOD * 1e6)
    tracked = logs[1].lock_cycles
    if tracked:
        figure("tracked_ratio_change_lock_us", tracked[0] * logic.REFERENCE_PERIOD * 1e6)


if __name__ == "__main__":
    run_bench("logic", main)
