import csv
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from julock import blocks, drift, measure, model, ring  # noqa: E402
from julock.spice import child_cpu, corner, environment_file, figure, run_bench  # noqa: E402

# two supply and temperature conditions run side by side, each one ngspice thread
LANES = 2
# the lock pairs lie near 600 and 800 MHz, and a faster point makes the sweep run again
LOCK_BOUND = 0.9e9
# a pair on a band's flat floor or top moves to the bound in the third round
LOCK_ROUNDS = 3


def condition_name(vdd, temp):
    return f"{vdd:g}v_{'m' if temp < 0 else 'p'}{abs(temp):g}c"


def enter(base, header, vdd, temp):
    """Point this process's runs at one supply and temperature, each in a folder of its own."""
    folder = Path(base) / condition_name(vdd, temp)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(drift.header_at(header, temp, vdd))
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(path), SIGNOFF_VDD=f"{vdd:g}",
                      SIGNOFF_TEMP=f"{temp:g}")


def calibrate(base, header, vdd, temp):
    """What the logic counts at one extreme, every band at its three taps, and the pump, filter
    and ring load there."""
    enter(base, header, vdd, temp)
    found = {}
    for half in blocks.HALVES:
        found.update(blocks.tap_sweep(*half)[0])
    taps = {band: [found[band, index] for index in range(len(model.TAPS))] for band in ring.BANDS}
    return {"taps": taps,
            "middle": {band: hertz[1] for band, hertz in taps.items()},
            "gain": {band: measure.counted_gain(*hertz) for band, hertz in taps.items()},
            "icp": blocks.pump_currents(), "filter": blocks.filter_values(), "ring_load": blocks.ring_load()}


def lock_points(base, header, vdd, temp, wanted, taps):
    """Control voltage and Kvco of each (band, target) at one extreme, started from its taps."""
    enter(base, header, vdd, temp)
    volts = [vdd * share for share in model.TAPS]
    starts = [(band, drift.estimate_lock(volts, taps[band], target), target) for band, target in wanted]
    # a band that no longer reaches its target gives the chord's crossing past the supply, a negative margin
    found = ring.lock_pairs(starts, "drift_lock", (ring.DELTA, vdd - ring.DELTA), fastest=LOCK_BOUND, beyond=True,
                            rounds=LOCK_ROUNDS)
    return dict(zip(wanted, found))


def report(judged, name):
    folder = environment_file("SIGNOFF_DIR")
    with open(folder / "drift.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "kind", "vdd_v", "first_c", "other_c", "target_mhz", "band", "code",
                         "unclipped", "vctrl_v", "margin_mv", "kvco_mhz_per_v", "gain_ratio", "bw_mhz", "peaking_db"])
        for case in judged:
            writer.writerow([name, case["kind"], f"{case['vdd']:g}", f"{case['first']:g}", f"{case['other']:g}",
                             f"{case['target'] / 1e6:g}", case["band"], case["code"], case["unclipped"],
                             f"{case['vctrl']:.4f}", f"{case['margin'] * 1e3:.1f}", f"{case['kvco'] / 1e6:.1f}",
                             f"{case['ratio']:.4f}", f"{case['bandwidth'] / 1e6:.3f}", f"{case['peaking']:.3f}"])
    for case in judged:
        ratio = f", Kvco {case['ratio']:.3f} of the first's" if case["kind"] == drift.HELD else ""
        print(f"{case['vdd']:g} V, {case['first']:g} to {case['other']:g} C, {case['kind']}, "
              f"{case['target'] / 1e6:.0f} MHz: band {case['band']} code {case['code']}, vctrl {case['vctrl']:.3f} V "
              f"(margin {case['margin'] * 1e3:.0f} mV), Kvco {case['kvco'] / 1e6:.1f} MHz/V{ratio}, "
              f"bandwidth {case['bandwidth'] / 1e6:.3f} MHz, peaking {case['peaking']:.2f} dB")


def main():
    name = corner()
    base = environment_file("SIGNOFF_DIR")
    header = environment_file("SIGNOFF_HEADER").read_text()
    conditions = [(vdd, temp) for vdd in drift.SUPPLIES for temp in drift.TEMPERATURES]
    with ProcessPoolExecutor(LANES, mp_context=multiprocessing.get_context("fork")) as pool:
        calibrations = dict(zip(conditions, pool.map(calibrate, *zip(*[(base, header, *at) for at in conditions]))))
        cases, wanted = drift.plan(calibrations)
        jobs = {at: sorted((band, target) for vdd, temp, band, target in wanted if (vdd, temp) == at)
                for at in conditions}
        futures = {at: pool.submit(lock_points, base, header, *at, jobs[at], calibrations[at]["taps"])
                   for at in conditions if jobs[at]}
        locks = {(*at, *point): value for at, future in futures.items() for point, value in future.result().items()}

    judged = drift.judge(cases, calibrations, locks)
    report(judged, name)
    found = drift.worst(judged)
    figure("drift_margin_mv", found["margin"] * 1e3)
    figure("drift_bw_mhz", found["bandwidth"] / 1e6)
    figure("drift_bw_low_mhz", min(case["bandwidth"] for case in judged) / 1e6)
    figure("drift_bw_high_mhz", max(case["bandwidth"] for case in judged) / 1e6)
    figure("drift_peaking_db", found["peaking"])
    figure("drift_gain_ratio", found["ratio"])
    figure("drift_code_low", min(case["code"] for case in judged))
    figure("drift_code_high", max(case["code"] for case in judged))
    print(f"ngspice cpu time {child_cpu():.1f} s", file=sys.stderr)


if __name__ == "__main__":
    run_bench("drift", main)
