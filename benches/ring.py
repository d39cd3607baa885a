import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from julock import measure, model, ring, tuning  # noqa: E402
from julock.spice import child_cpu, corner, figure, run_bench, supply  # noqa: E402

POINTS_PER_BAND = 7


def tap():
    """The highest control voltage at which calibration counts, 2 VDD / 3."""
    return model.TAPS[-1] * supply()


def plan():
    """The grid's voltages, the sweep's points and each point's vtrk: the grid of every band,
    band 7 at the calibration's highest tap and at vctrl = VDD with the multiplier at its preset,
    then band 7 at VDD/2 with vtrk at the high end of its range, at the low end, and where the
    tracking integrator's output can reach, 0.3 V below the supply, for the largest M."""
    low, high = ring.compliance()
    volts = np.linspace(low, high, POINTS_PER_BAND)
    points = []
    # snake through the bands so that every step moves either the code or vctrl by one point,
    # ending high in band 7 next to the tap and the top point
    for band in ring.BANDS:
        order = volts[::-1] if band % 2 == 0 else volts
        points += [(band, float(vctrl)) for vctrl in order]
    points += [(7, tap()), (7, supply())]
    vtrk = [ring.preset()] * len(points)
    track_low, track_high = ring.track_range()
    middle = supply() / 2
    points += [(7, middle), (7, middle), (7, middle)]
    vtrk += [track_high, track_low, supply() - ring.TRACK_REACH]
    return volts, points, vtrk


def overlap_pct(table):
    shares = []
    for band in ring.BANDS[:-1]:
        low, high = table[band][0], table[band][-1]
        next_low, next_high = table[band + 1][0], table[band + 1][-1]
        narrower = min(high - low, next_high - next_low)
        shares.append(100.0 * (high - next_low) / narrower)
    return min(shares)


def top_only():
    """Band 7 alone over the compliance range, then at vctrl = VDD: the drawn ring's one row."""
    corner()
    low, high = ring.compliance()
    volts = np.linspace(low, high, POINTS_PER_BAND)
    points = [(7, float(vctrl)) for vctrl in volts] + [(7, supply())]
    found, _ = ring.sweep(points, name="ring_top")
    figure("band_high_mhz", found[:-1].max() / 1e6)
    figure("kvco7_mhz_per_v", (found[POINTS_PER_BAND // 2 + 1] - found[POINTS_PER_BAND // 2 - 1])
           / (volts[POINTS_PER_BAND // 2 + 1] - volts[POINTS_PER_BAND // 2 - 1]) / 1e6)
    figure("top_mhz", found[-1] / 1e6)
    print(f"ngspice cpu time {child_cpu():.1f} s", file=sys.stderr)


def main():
    if sys.argv[1:] == ["top"]:
        top_only()
        return
    if sys.argv[1:]:
        raise ValueError(f"unknown ring bench mode {' '.join(sys.argv[1:])!r}: none or top")
    name = corner()
    volts, points, vtrk = plan()
    grid = len(ring.BANDS) * POINTS_PER_BAND
    top = points.index((7, float(volts[-1])))
    high_m, low_m, top_m = len(points) - 3, len(points) - 2, len(points) - 1
    found, waves = ring.sweep(points, name="ring", vtrk=vtrk,
                              means=[(signal, index) for index in (top, grid, top_m) for signal in ring.TAIL_SIGNALS])

    table = {band: np.zeros(POINTS_PER_BAND) for band in ring.BANDS}
    for (band, vctrl), hertz in zip(points[:grid], found[:grid]):
        table[band][int(np.argmin(np.abs(volts - vctrl)))] = hertz

    figure("band_low_mhz", table[0].min() / 1e6)
    figure("band_high_mhz", table[7].max() / 1e6)
    figure("overlap_pct", overlap_pct(table))
    centre = POINTS_PER_BAND // 2
    for band in ring.BANDS:
        slope = (table[band][centre + 1] - table[band][centre - 1]) / (volts[centre + 1] - volts[centre - 1])
        figure(f"kvco{band}_mhz_per_v", slope / 1e6)
    figure("top_mhz", found[grid + 1] / 1e6)
    # band 7 at VDD/2 with the multiplier at its range ends
    figure("band7_m_high_mhz", found[high_m] / 1e6)
    figure("band7_m_low_mhz", found[low_m] / 1e6)
    figure("band7_m_top_mhz", found[top_m] / 1e6)

    # trim code at every lock point from 600 to 800 MHz
    locks = tuning.lock_points(volts, table, supply())
    codes = [point["code"] for point in locks]
    loop_band = tuning.loop_band(volts, table, supply(), 2 * tuning.TOP_RATIO * tuning.REFERENCE)
    for point in locks:
        print(f"M {point['ratio']} band {point['band']}: vctrl {point['vctrl']:.3f} V, "
              f"kvco {point['kvco'] / 1e6:.1f} MHz/V, g {point['gain']:.4f}, code {point['code']}")
    figure("trim_margin", tuning.margin(locks))
    figure("trim_code_800", tuning.code_at(locks, loop_band, tuning.TOP_RATIO))
    figure("trim_code_low", min(codes))
    figure("trim_code_high", max(codes))

    # ring and v-to-i power at mid-range of band 3, the band nearest 700 MHz at typical
    index = points.index((3, float(volts[centre])))
    start, stop = ring.window_of(index)
    figure("ring_power_mw", 1e3 * measure.mean_power(waves["time"], waves["i(vring)"], supply(), start, stop))

    # tails' least headroom above saturation at band 7's top and at the calibration's highest tap
    # with the multiplier at its preset, and at VDD/2 with the largest multiplier
    at_top, at_tap, at_top_m = ring.tail_headroom([ring.tail_bias(waves["means"], index)
                                                   for index in (top, grid, top_m)])
    figure("tail_headroom_top_mv", 1e3 * at_top)
    figure("tail_headroom_tap_mv", 1e3 * at_tap)
    figure("tail_headroom_m_top_mv", 1e3 * at_top_m)
    figure("tail_headroom_mv", 1e3 * min(at_top, at_tap, at_top_m))

    output = Path(os.environ["SIGNOFF_DIR"]) / "tuning.csv"
    with output.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "band", "vctrl_v", "mhz"])
        for (band, vctrl), hertz in zip(points[:grid + 2], found):
            writer.writerow([name, band, f"{vctrl:.4f}", f"{hertz / 1e6:.2f}"])

    time, positive, negative = waves["time"], waves["v(ring_p)"], waves["v(ring_n)"]
    levels = []
    for index in range(len(points)):
        start, stop = ring.window_of(index)
        inside = (time >= start) & (time <= stop)
        levels.append((np.mean(0.5 * (positive[inside] + negative[inside])),
                       np.ptp(positive[inside]), positive[inside].min()))
    levels = np.array(levels)
    print(f"ring output at {name}: common mode {levels[:, 0].min():.3f} to {levels[:, 0].max():.3f} V, "
          f"single-ended swing {levels[:, 1].min():.3f} to {levels[:, 1].max():.3f} V peak to peak, "
          f"lowest level {levels[:, 2].min():.3f} V")
    print(f"ngspice cpu time {child_cpu():.1f} s", file=sys.stderr)


if __name__ == "__main__":
    run_bench("ring", main)
