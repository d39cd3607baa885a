import csv
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from julock import blocks, drift, model, multiplier, ring, trk  # noqa: E402
from julock.spice import child_cpu, corner, environment_file, figure, run_bench  # noqa: E402

# two supply and temperature conditions run side by side, each one ngspice thread
LANES = 2
# the search takes three trials, a fourth on band 0, and the next band up, which it has counted
SEARCH_ROUNDS = 4
# the taps and the secant's start, up to SETTLE_POINTS secant points, and the pairs
SETTLE_ROUNDS = 2 + drift.SETTLE_POINTS + drift.PAIR_ROUNDS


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


def counter(prefix):
    """A count function for julock.drift.run_rounds whose sweeps are numbered in order."""
    rounds = iter(range(1000))

    def count(points, expected):
        return drift.sweep(points, f"{prefix}{next(rounds)}", expected)

    return count


def search(base, header, vdd, temp):
    """What the logic finds at one condition with M at its preset: the band that its search keeps
    for each target and the points that it counted, and the multiplier, pump, filter and ring
    load there, and the tracking integrator at the cold extreme."""
    enter(base, header, vdd, temp)
    preset = vdd / 2
    cache = {}
    tasks = {target: drift.search_task(target, vdd / 2, preset) for target in drift.TARGETS}
    found = drift.run_rounds(tasks, counter("drift_search"), cache, SEARCH_ROUNDS)
    # the integrator measured cold gives gm_t and its offset at both extremes of this supply
    integrator = trk.measure() if temp < 0 else None
    return {"picks": {target: band for target, (band, _) in found.items()}, "cache": cache,
            "multiplier": drift.multiplier_table(multiplier.measure()), "integrator": integrator,
            "icp": blocks.pump_currents(), "filter": blocks.filter_values(), "ring_load": blocks.ring_load()}


def settle(base, header, vdd, temp, gains, points, found):
    """The counted gain of each band in gains and the settled tracking of each (band, target) in
    points at one condition, reusing the points that the search counted there."""
    enter(base, header, vdd, temp)
    preset = vdd / 2
    cache = dict(found["cache"])
    middle = drift.point(0, vdd / 2, preset)[1:]
    counted = {band: hertz for (band, *volts), hertz in cache.items() if tuple(volts) == middle}
    table = found["multiplier"]
    bounds = ring.DELTA, vdd - ring.DELTA
    tasks = {("gain", band): drift.gain_task(band, vdd, preset, drift.middle_estimate(counted, band, max(drift.TARGETS)))
             for band in gains}
    tasks |= {("settled", band, target): drift.settle_task(band, target, vdd, preset, table, bounds,
                                                           drift.middle_estimate(counted, band, target))
              for band, target in points}
    results = drift.run_rounds(tasks, counter("drift_settle"), cache, SETTLE_ROUNDS)
    return ({band: results["gain", band] for band in gains},
            {(band, target): results["settled", band, target] for band, target in points},
            len(cache) - len(found["cache"]))


def report(judged, name):
    folder = environment_file("SIGNOFF_DIR")
    with open(folder / "drift.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "kind", "vdd_v", "first_c", "other_c", "target_mhz", "band", "code", "unclipped",
                         "vtrk_v", "m", "clipped", "vctrl_v", "margin_mv", "trk_margin_pct", "kvco_mhz_per_v",
                         "gain_ratio", "track_khz", "bw_mhz", "peaking_db"])
        for case in judged:
            writer.writerow([name, case["kind"], f"{case['vdd']:g}", f"{case['first']:g}", f"{case['other']:g}",
                             f"{case['target'] / 1e6:g}", case["band"], case["code"], case["unclipped"],
                             f"{case['vtrk']:.4f}", f"{case['m']:.4f}", int(case["clipped"]), f"{case['vctrl']:.4f}",
                             f"{case['margin'] * 1e3:.1f}", f"{case['trk_margin'] * 100:.1f}",
                             f"{case['kvco'] / 1e6:.1f}", f"{case['ratio']:.4f}", f"{case['track_hz'] / 1e3:.3f}",
                             f"{case['bandwidth'] / 1e6:.3f}",
                             f"{case['peaking']:.3f}"])
    for case in judged:
        ratio = f", Kvco {case['ratio']:.3f} of the first's" if case["kind"] == drift.HELD else ""
        clipped = " (clipped)" if case["clipped"] else ""
        print(f"{case['vdd']:g} V, {case['first']:g} to {case['other']:g} C, {case['kind']}, "
              f"{case['target'] / 1e6:.0f} MHz: band {case['band']} code {case['code']}, vtrk {case['vtrk']:.3f} V, "
              f"M {case['m']:.3f}{clipped} (margin {case['trk_margin'] * 100:.0f}%), vctrl {case['vctrl']:.3f} V "
              f"(margin {case['margin'] * 1e3:.0f} mV), Kvco {case['kvco'] / 1e6:.1f} MHz/V{ratio}, "
              f"bandwidth {case['bandwidth'] / 1e6:.3f} MHz, peaking {case['peaking']:.2f} dB")


def ramp(base, picks, gains, taps, conditions):
    """The phase-domain view's die ramp from -40 to 125 C and back at 800 MHz, started cold at each
    supply end from the bench's own measurements."""
    runs = []
    for vdd in drift.SUPPLIES:
        found = model.ramp(**drift.ramp_case(vdd, picks, gains, taps, conditions), folder=Path(base) / "ramp",
                           name=f"ramp_{vdd:g}v")
        print(f"ramp at {vdd:g} V: held {found.held}, vctrl within {found.vctrl_offset_mv:.1f} mV of V_mid "
              f"({found.heating_mv:.1f} mV heating, {found.cooling_mv:.1f} mV cooling), phase error within "
              f"{found.phase_peak_ps:.1f} ps, M {found.m_lowest:.3f} to {found.m_highest:.3f}"
              f"{' (clipped)' if found.clipped else ''}")
        runs.append(found)
    figure("ramp_held", min(found.held for found in runs))
    figure("vctrl_offset_mv", max(found.vctrl_offset_mv for found in runs))
    figure("phase_peak_ps", max(found.phase_peak_ps for found in runs))


def main():
    name = corner()
    base = environment_file("SIGNOFF_DIR")
    header = environment_file("SIGNOFF_HEADER").read_text()
    conditions = [(vdd, temp) for vdd in drift.SUPPLIES for temp in drift.TEMPERATURES]
    with ProcessPoolExecutor(LANES, mp_context=multiprocessing.get_context("fork")) as pool:
        found = dict(zip(conditions, pool.map(search, *zip(*[(base, header, *at) for at in conditions]))))
        for (vdd, temp), result in found.items():
            cold = found[vdd, min(drift.TEMPERATURES)]["integrator"]
            result["tracking"] = drift.tracking_at(cold, result["multiplier"], temp)
        picks = {(*at, target): band for at, result in found.items() for target, band in result["picks"].items()}
        cases, gains, points = drift.plan(picks)
        futures = {at: pool.submit(settle, base, header, *at,
                                   sorted(band for vdd, temp, band in gains if (vdd, temp) == at),
                                   sorted((band, target) for vdd, temp, band, target in points if (vdd, temp) == at),
                                   found[at])
                   for at in conditions}
        measured = {at: future.result() for at, future in futures.items()}

    counted = {(*at, band): gain for at, (by_band, _, _) in measured.items() for band, (gain, _) in by_band.items()}
    taps = {(*at, band): curve for at, (by_band, _, _) in measured.items() for band, (_, curve) in by_band.items()}
    settled = {(*at, *key): value for at, (_, by_point, _) in measured.items() for key, value in by_point.items()}
    judged = drift.judge(cases, found, counted, settled)
    report(judged, name)
    worst = drift.worst(judged)
    figure("drift_margin_mv", worst["margin"] * 1e3)
    figure("drift_bw_mhz", worst["bandwidth"] / 1e6)
    figure("drift_bw_low_mhz", min(case["bandwidth"] for case in judged) / 1e6)
    figure("drift_bw_high_mhz", max(case["bandwidth"] for case in judged) / 1e6)
    figure("drift_peaking_db", worst["peaking"])
    figure("trk_margin_pct", worst["trk_margin"] * 100)
    figure("drift_gain_ratio", worst["ratio"])
    figure("drift_code_low", min(case["code"] for case in judged))
    figure("drift_code_high", max(case["code"] for case in judged))
    ramp(base, picks, counted, taps, found)
    print(f"ring points: {sum(len(result['cache']) for result in found.values())} in the searches and "
          f"{sum(added for _, _, added in measured.values())} for the gains and the {len(settled)} settled points",
          file=sys.stderr)
    print(f"ngspice cpu time {child_cpu():.1f} s", file=sys.stderr)


if __name__ == "__main__":
    run_bench("drift", main)
