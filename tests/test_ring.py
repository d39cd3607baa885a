import importlib.util
from pathlib import Path

import numpy as np
import pytest

from julock import measure, ring
from julock.spice import SimulationError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "ring.py"


@pytest.fixture
def bench():
    spec = importlib.util.spec_from_file_location("ring_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def vdd(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return 1.8


def test_frequency_of_a_known_sine():
    time = np.linspace(0, 10e-9, 5001)
    wave = 0.2 * np.sin(2 * np.pi * 437e6 * time + 0.3)
    assert ring._frequency(time, wave, "sine") == pytest.approx(437e6, rel=1e-4)


def test_frequency_of_a_stopped_ring_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(SimulationError, match="does not oscillate"):
        ring._frequency(time, np.full_like(time, 0.05), "flat")


def test_band_bits_follow_the_code(vdd):
    assert ring._bits(6) == ["0", "1.8", "1.8"]
    assert ring._bits(1) == ["1.8", "0", "0"]
    with pytest.raises(ValueError):
        ring._bits(8)


def test_pwl_holds_each_value_for_one_window():
    text = ring._pwl([0.5, 1.3], 8e-9)
    numbers = [float(word) for word in text[4:-1].split()]
    times, values = numbers[0::2], numbers[1::2]
    assert values == [0.5, 0.5, 1.3, 1.3]
    assert times[1] == pytest.approx(ring.LEAD + 8e-9)
    assert times[3] == pytest.approx(ring.LEAD + 16e-9)


def test_overlap_is_the_least_pair_in_either_order(bench):
    spans = {band: np.array([100.0, 120.0]) * 1.1 ** band for band in ring.BANDS}
    spans[3] = np.array([100.0, 130.0]) * 1.1 ** 3
    assert bench.overlap_pct(spans) == pytest.approx(100 * (1.2 - 1.1) / 0.2)
    # a wider gap between bands 5 and 6, then between 1 and 2, must each be found
    for low, high in ((5, 6), (1, 2)):
        gapped = dict(spans)
        gapped[high] = gapped[high] * 1.05
        expected = 100 * (gapped[low][1] - gapped[high][0]) / min(np.ptp(gapped[low]), np.ptp(gapped[high]))
        assert bench.overlap_pct(gapped) == pytest.approx(expected)


def test_overlap_of_bands_that_do_not_meet_is_negative(bench):
    spans = {band: np.array([100.0, 105.0]) * 1.2 ** band for band in ring.BANDS}
    assert bench.overlap_pct(spans) < 0


def test_step_is_a_fiftieth_of_the_bound_cycle():
    assert ring.step_for(2e9) == pytest.approx(10e-12)
    assert ring.step_for(800e6) == pytest.approx(25e-12)
    for value in (0, -1e9, float("nan"), float("inf"), "fast"):
        with pytest.raises(ValueError):
            ring.step_for(value)


@pytest.fixture
def runs(monkeypatch, vdd):
    """The sweep's transients replaced by a table of frequencies, recording each run's step."""
    class Runs(list):
        hertz = []

    made = Runs()

    def run(points, name, window, step, means=(), vtrk=None):
        made.append((name, step, list(points)))
        return np.array(made.hertz[len(made) - 1][:len(points)]), {}

    monkeypatch.setattr(ring, "_run", run)
    return made


def test_a_sweep_within_its_bound_runs_once(runs):
    runs.hertz = [[700e6, 790e6]]
    found, _ = ring.sweep([(4, 0.9), (4, 1.0)], fastest=800e6)
    assert list(found) == [700e6, 790e6]
    assert [step for _, step, _ in runs] == [pytest.approx(25e-12)]


def test_a_sweep_without_a_bound_keeps_ten_picoseconds(runs):
    runs.hertz = [[1.3e9]]
    ring.sweep([(7, 1.8)])
    assert runs[0][1] == pytest.approx(10e-12)


@pytest.mark.parametrize("order", [(900e6, 700e6), (700e6, 900e6)])
def test_a_point_above_the_bound_runs_again_at_its_step(runs, order):
    runs.hertz = [list(order), list(order)]
    found, _ = ring.sweep([(4, 0.9), (4, 1.0)], name="pair", fastest=800e6)
    assert list(found) == list(order)
    assert [name for name, _, _ in runs] == ["pair", "pair_again"]
    assert runs[1][1] == pytest.approx(1 / (50 * 900e6 * 1.02), rel=1e-3)


def test_a_point_above_the_bound_twice_fails(runs):
    runs.hertz = [[900e6], [1000e6]]
    with pytest.raises(SimulationError, match="above"):
        ring.sweep([(4, 0.9)], fastest=800e6)


def curve(band, vctrl):
    """A ring whose bands step by 1.11 and whose gain falls over the control range."""
    return 480e6 * 1.11 ** band * (1 + 0.45 * (vctrl - 0.5) - 0.08 * (vctrl - 0.5) ** 2)


@pytest.fixture
def model_ring(monkeypatch, vdd):
    """Every ring point from curve(), each sweep recorded with its points and bound."""
    made = []

    def sweep(points, name="ring_sweep", window=None, fastest=None):
        made.append((name, list(points), fastest))
        return np.array([curve(band, vctrl) for band, vctrl in points]), {}

    monkeypatch.setattr(ring, "sweep", sweep)
    return made


def nearest(target):
    return int(np.argmin([abs(curve(band, 0.9) - target) for band in ring.BANDS]))


@pytest.mark.parametrize("target", [420e6, 560e6, 600e6, 700e6, 800e6, 1000e6, 1400e6])
def test_search_picks_the_nearest_band_in_three_or_four_points(model_ring, target):
    band, counted = ring.search(target)
    assert band == nearest(target)
    assert counted == {other: pytest.approx(curve(other, 0.9)) for other in counted}
    assert len(model_ring) == len(counted) <= (4 if 0 in counted else 3)
    assert all(points == [(other, 0.9)] for (_, points, _), other in zip(model_ring, counted))


def test_search_counts_band_zero_as_a_fourth_step(model_ring):
    band, counted = ring.search(300e6)
    assert band == 0
    assert list(counted) == [4, 2, 1, 0]


def test_search_order_and_bounds(model_ring):
    ring.search(900e6)
    trials = [points[0][0] for _, points, _ in model_ring]
    assert trials == [4, 6, 5]
    # the first trial at twice the target, a faster band from the band below, a slower one from above
    assert model_ring[0][2] == pytest.approx(1.8e9)
    assert model_ring[1][2] == pytest.approx(curve(4, 0.9) * 1.25 ** 2)
    assert model_ring[2][2] == pytest.approx(curve(6, 0.9) * 1.02)


def test_search_tie_keeps_the_lower_band(model_ring):
    middle = 0.5 * (curve(4, 0.9) + curve(5, 0.9))
    assert ring.search(middle)[0] == 4
    assert ring.search(middle * 1.001)[0] == 5


def test_search_needs_a_target():
    for value in (0, -8e8, float("nan")):
        with pytest.raises(ValueError):
            ring.search(value)


def exact_lock(band, target):
    volts = np.linspace(0.3, 1.5, 120001)
    hertz = curve(band, volts)
    vctrl = float(np.interp(target, hertz, volts))
    return vctrl, float(np.gradient(hertz, volts)[np.argmin(np.abs(volts - vctrl))])


@pytest.mark.parametrize("target", [600e6, 650e6, 700e6, 750e6, 800e6])
def test_lock_finds_the_lock_point_and_its_gain(model_ring, target):
    band, vctrl, gain = ring.lock(target)
    exact, slope = exact_lock(band, target)
    assert band == nearest(target)
    assert vctrl == pytest.approx(exact, abs=1e-3)
    assert gain == pytest.approx(slope, rel=5e-3)
    points = sum(len(points) for _, points, _ in model_ring)
    searched = 4 if any(points == [(0, 0.9)] for _, points, _ in model_ring) else 3
    assert points == searched + 1 + 2


def test_lock_outside_the_compliance_range_fails(model_ring):
    # band 7 at VDD/2 is the nearest band, and 1.6 GHz needs more than VDD - 0.5 there
    with pytest.raises(SimulationError, match="compliance|outside"):
        ring.lock(1.6e9)


def test_pair_gives_the_crossing_and_the_chord():
    vctrl, gain = ring.lock_from_pair(1.0, 790e6, 820e6, 800e6)
    assert gain == pytest.approx(300e6)
    assert vctrl == pytest.approx(0.95 + 10e6 / 300e6)
    # the target above the pair reads beyond it, not inside
    vctrl, _ = ring.lock_from_pair(1.0, 790e6, 820e6, 830e6)
    assert vctrl == pytest.approx(1.0 + 0.05 + 10e6 / 300e6)


@pytest.mark.parametrize("pair", [(820e6, 790e6), (800e6, 800e6), (float("nan"), 800e6), (0.0, 800e6)])
def test_pair_that_does_not_tune_fails(pair):
    with pytest.raises(SimulationError, match="does not tune"):
        ring.lock_from_pair(1.0, *pair, 800e6)


@pytest.mark.parametrize("miss", [-0.02, 0.004, 0.08])
def test_a_pair_off_the_lock_point_moves_once(model_ring, monkeypatch, miss):
    secant = ring._secant
    monkeypatch.setattr(ring, "_secant", lambda *points: secant(*points) + miss)
    band, vctrl, gain = ring.lock(800e6)
    exact, slope = exact_lock(band, 800e6)
    pairs = [points for name, points, _ in model_ring if name.startswith("ring_lock")]
    assert len(pairs) == 2
    assert pairs[0][0][1] == pytest.approx(exact + miss - ring.DELTA, abs=1e-3)
    assert pairs[1][0][1] == pytest.approx(exact - ring.DELTA, abs=1e-3)
    assert vctrl == pytest.approx(exact, abs=1e-3)
    assert gain == pytest.approx(slope, rel=2e-3)


def test_a_lock_point_outside_the_last_pair_fails(model_ring, monkeypatch):
    secant = ring._secant
    monkeypatch.setattr(ring, "_secant", lambda *points: secant(*points) + 0.08)
    monkeypatch.setattr(ring, "PAIRS", 1)
    with pytest.raises(SimulationError, match="outside the last pair"):
        ring.lock(800e6)


def test_plan_ends_with_the_tap_the_top_point_and_the_multiplier_ends(bench, vdd):
    volts, points, vtrk = bench.plan()
    grid = len(ring.BANDS) * bench.POINTS_PER_BAND
    assert len(points) == len(vtrk) == grid + 5
    assert points[grid] == (7, pytest.approx(1.2))
    assert points[grid + 1] == (7, pytest.approx(1.8))
    # the grid ends high in band 7 beside the tap, and the tap is no grid point
    assert points[grid - 1] == (7, pytest.approx(1.3))
    assert not np.any(np.isclose(volts, 1.2))
    # the multiplier sits at its preset until band 7 runs at VDD/2 at its range ends, high then
    # low, and last where the tracking integrator can take it, 0.3 V below the supply
    assert vtrk[:grid + 2] == [pytest.approx(0.9)] * (grid + 2)
    assert points[grid + 2:] == [(7, pytest.approx(0.9))] * 3
    assert vtrk[grid + 2:] == [pytest.approx(0.8 * 1.8), pytest.approx(0.25 * 1.8), pytest.approx(1.5)]


def test_ring_body_drives_vtrk_at_its_preset_unless_given(vdd):
    assert "vvtrk vtrk 0 0.9\n" in ring.ring_body(3, 0.9) + "\n"
    assert "vvtrk vtrk 0 1.26\n" in ring.ring_body(3, 0.9, vtrk=1.26) + "\n"
    assert "xvco vctrl vtrk b0 b1 b2 ivco" in ring.ring_body(3, 0.9)


def test_track_range_follows_the_supply(vdd, monkeypatch):
    assert ring.track_range() == (pytest.approx(0.45), pytest.approx(1.44))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert ring.track_range() == (pytest.approx(0.4275), pytest.approx(1.368))
    assert ring.preset() == pytest.approx(0.855)


def test_sweep_refuses_a_vtrk_list_of_the_wrong_length(vdd):
    with pytest.raises(ValueError, match="vtrk values"):
        ring.sweep([(7, 0.9), (7, 1.0)], vtrk=[0.9])


def tail_means(index=57, gate=0.78, drains=(0.42, 0.40, 0.43, 0.41), sources=(0.045, 0.046, 0.044, 0.047)):
    means = {(ring.TAIL_GATE, index): gate}
    means |= {(signal, index): value for signal, value in zip(ring.TAIL_DRAINS, drains)}
    means |= {(signal, index): value for signal, value in zip(ring.TAIL_SOURCES, sources)}
    return means


def test_tail_bias_pairs_each_drain_with_its_own_source():
    means = tail_means() | tail_means(index=50, gate=0.7, drains=(0.3, 0.3, 0.3, 0.3))
    assert ring.tail_bias(means, 57) == [(0.78, 0.42, 0.045), (0.78, 0.40, 0.046), (0.78, 0.43, 0.044), (0.78, 0.41, 0.047)]
    assert ring.tail_bias(means, 50)[1] == (0.7, 0.3, 0.046)


def test_tail_bias_without_a_mean_fails():
    means = tail_means()
    del means[(ring.TAIL_SOURCES[2], 57)]
    with pytest.raises(SimulationError, match="tail3s"):
        ring.tail_bias(means, 57)
    with pytest.raises(SimulationError):
        ring.tail_bias(tail_means(), 56)


def test_window_mean_is_time_weighted_over_the_measured_window():
    start, stop = ring.window_of(1)
    # coarse samples before the window and a ramp inside it, finer in its second half
    time = np.concatenate([np.linspace(0, start, 7, endpoint=False), np.linspace(start, start + 2e-9, 5),
                           np.linspace(start + 2.1e-9, stop, 400), [stop + 1e-9]])
    values = np.where(time < start, 9.0, 0.3 + 0.1 * (time - start) / (stop - start))
    assert ring.window_mean(time, values, 1) == pytest.approx(0.35, rel=1e-4)


def test_window_mean_of_a_bad_signal_fails():
    start, stop = ring.window_of(0)
    time = np.linspace(0, stop, 2001)
    values = np.full_like(time, 0.4)
    values[-3] = np.nan
    with pytest.raises(measure.MeasureError, match="non-finite"):
        ring.window_mean(time, values, 0)
    with pytest.raises(measure.MeasureError, match="not inside the run"):
        ring.window_mean(time, np.full_like(time, 0.4), 3)
    with pytest.raises(measure.MeasureError):
        ring.window_mean(time, values[:-1], 0)


def test_a_sweep_measures_each_mean_over_its_points_window(monkeypatch, vdd):
    made = {}

    def simulate(name, body, signals, stop, step, cells=()):
        made["signals"] = signals
        time = np.arange(0, stop, 1e-12)
        wave = 0.2 * np.sin(2 * np.pi * 1e9 * time)
        # the tail sits at 0.42 V in the second point's window and 0.30 V elsewhere
        start, end = ring.window_of(1)
        tail = np.where((time >= start) & (time <= end), 0.42, 0.30)
        return {"time": time, "v(ring_p)": wave, "v(ring_n)": -wave, "i(vsupply)": time, "i(vring)": time,
                "v(xvco.tail1)": tail, "v(xvco.tail1s)": np.full_like(time, 0.05)}

    monkeypatch.setattr(ring, "simulate", simulate)
    found, waves = ring.sweep([(7, 1.2), (7, 1.3)], name="pair", fastest=1.1e9,
                              means=[("v(xvco.tail1)", 1), ("v(xvco.tail1)", 0), ("v(xvco.tail1s)", 0)])
    assert found == pytest.approx([1e9, 1e9], rel=1e-4)
    assert made["signals"][4:] == ["v(xvco.tail1)", "v(xvco.tail1s)"]
    assert waves["means"] == {("v(xvco.tail1)", 1): pytest.approx(0.42), ("v(xvco.tail1)", 0): pytest.approx(0.30),
                              ("v(xvco.tail1s)", 0): pytest.approx(0.05)}
    with pytest.raises(ValueError):
        ring.sweep([(7, 1.2)], means=[("v(xvco.tail1)", 1)])


@pytest.mark.parametrize("order", [(0.12, 0.08), (0.08, 0.12)])
def test_headroom_is_the_least_tail_in_either_order(order):
    biases = [(0.78, 0.42, 0.05), (0.78, 0.40, 0.05)]
    assert ring.headroom(biases, list(order)) == pytest.approx(min(0.42 - 0.05 - order[0], 0.40 - 0.05 - order[1]))
    # the source counts against the drain, not for it
    assert ring.headroom([(0.78, 0.42, 0.10)], [0.1]) == pytest.approx(0.22)
    with pytest.raises(ValueError):
        ring.headroom(biases, [0.1])
    with pytest.raises(ValueError):
        ring.headroom([], [])


CELL = """.subckt vco vctrl b0 b1 b2 ivco outp outn vdd vss
xmbn vbn vbn vbns vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=10 $ reference
xmt1 tail1 vbn tail1s vss sky130_fd_pr__nfet_01v8 w=500 l=0.5 nf=20 ad=72.5 as=76.13 $ tail, 500 um
.ends vco
"""


def test_tail_size_is_read_from_the_first_tail():
    assert ring.tail_size(CELL) == "w=500 l=0.5 nf=20 ad=72.5 as=76.13"


@pytest.mark.parametrize("text", [CELL.replace("xmt1", "xmt9"),
                                  CELL.replace("w=500 l=0.5", "500 0.5"),
                                  CELL.replace("sky130_fd_pr__nfet_01v8 w=500", "sky130_fd_pr__pfet_01v8 w=500")])
def test_a_missing_or_garbled_tail_fails(text):
    with pytest.raises(SimulationError):
        ring.tail_size(text)


def test_saturation_deck_holds_each_bias(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    deck = ring.saturation_deck([(0.78, 0.42, 0.05), (0.70, 0.30, 0.04)], "w=500 l=0.5 nf=20")
    assert "vg1 g1 0 0.700000" in deck and "vd1 d1 0 0.300000" in deck and "vs1 s1 0 0.040000" in deck
    assert "xtail0 d0 g0 s0 0 sky130_fd_pr__nfet_01v8 w=500 l=0.5 nf=20" in deck
    assert "print @m.xtail1.msky130_fd_pr__nfet_01v8[vdsat]" in deck


LOG = """Circuit: * tail saturation voltage
@m.xtail1.msky130_fd_pr__nfet_01v8[vdsat] = 9.500000e-02
@m.xtail0.msky130_fd_pr__nfet_01v8[vdsat] = 1.100000e-01
"""


def test_saturation_voltages_are_read_in_order():
    assert ring.saturation_voltages(LOG, 2) == [pytest.approx(0.11), pytest.approx(0.095)]


@pytest.mark.parametrize("text", ["", LOG.replace("xtail1", "xtail2"), LOG.replace("9.500000e-02", "nan"),
                                  LOG.replace("9.500000e-02", "-9.5e-02"), LOG.replace("9.500000e-02", "9.5e-0x2")])
def test_missing_or_garbled_saturation_voltages_fail(text):
    with pytest.raises(SimulationError):
        ring.saturation_voltages(text, 2)


def test_tail_headroom_reads_each_group_from_one_deck(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = []

    def run_deck(path, minutes=60):
        decks.append(path.read_text())
        return "\n".join(f"@m.xtail{index}.msky130_fd_pr__nfet_01v8[vdsat] = {0.1 + 0.01 * index}" for index in range(3))

    monkeypatch.setattr(ring, "run_deck", run_deck)
    groups = [[(0.78, 0.42, 0.05), (0.78, 0.30, 0.05)], [(0.78, 0.40, 0.06)]]
    assert ring.tail_headroom(groups) == [pytest.approx(0.30 - 0.05 - 0.11), pytest.approx(0.40 - 0.06 - 0.12)]
    assert len(decks) == 1 and "xtail2 d2 g2 s2 0 sky130_fd_pr__nfet_01v8 w=" in decks[0]


def flat_top(band, vctrl):
    """A band that flattens at 790 MHz, so it never reaches 800 MHz."""
    return 790e6 - 40e6 * max(1.2 - vctrl, 0.0) - 1e6 * (1.8 - vctrl)


def test_lock_pairs_past_the_bound_return_the_chord_when_asked(monkeypatch, vdd):
    monkeypatch.setattr(ring, "sweep", lambda points, name=None, fastest=None: (
        np.array([flat_top(band, vctrl) for band, vctrl in points]), {}))
    [(vctrl, gain)] = ring.lock_pairs([(3, 1.5, 800e6)], "pairs", (0.05, 1.75), beyond=True)
    assert gain == pytest.approx(1e6)
    assert vctrl > 1.75
    with pytest.raises(SimulationError, match="outside the last pair"):
        ring.lock_pairs([(3, 1.5, 800e6)], "pairs", (0.05, 1.75))


def test_lock_pairs_below_the_low_bound(monkeypatch, vdd):
    monkeypatch.setattr(ring, "sweep", lambda points, name=None, fastest=None: (
        np.array([600e6 + 300e6 * vctrl for _, vctrl in points]), {}))
    [(vctrl, gain)] = ring.lock_pairs([(0, 0.3, 600e6)], "pairs", (0.2, 1.6), beyond=True)
    assert vctrl == pytest.approx(0.0)
    assert gain == pytest.approx(300e6)
    with pytest.raises(SimulationError, match="outside the last pair"):
        ring.lock_pairs([(0, 0.3, 600e6)], "pairs", (0.2, 1.6))


def test_lock_pairs_in_one_sweep_each_round(monkeypatch, vdd):
    made = []

    def sweep(points, name=None, fastest=None):
        made.append((name, list(points)))
        return np.array([curve(band, vctrl) for band, vctrl in points]), {}

    monkeypatch.setattr(ring, "sweep", sweep)
    wanted = [(band, exact_lock(band, target)[0] + miss, target) for band, target, miss in ((3, 700e6, 0.02), (5, 880e6, -0.03))]
    found = ring.lock_pairs(wanted, "pairs", (0.5, 1.3))
    for (band, _, target), (vctrl, gain) in zip(wanted, found):
        exact, slope = exact_lock(band, target)
        assert vctrl == pytest.approx(exact, abs=1e-3)
        assert gain == pytest.approx(slope, rel=5e-3)
    assert len(made[0][1]) == 4 and made[0][0] == "pairs0"
    # both pairs were off by more than CENTRED, so both move together once
    assert len(made) == 2 and len(made[1][1]) == 4


def test_lock_pairs_on_a_flat_floor_reach_the_bound_in_a_third_round(monkeypatch, vdd):
    # a band held up by its floor current near 612 MHz never reaches 600 MHz
    made = []

    def sweep(points, name=None, fastest=None):
        made.append(list(points))
        return np.array([612e6 + 0.3e6 * vctrl + 200e6 * max(vctrl - 0.5, 0.0) for _, vctrl in points]), {}

    monkeypatch.setattr(ring, "sweep", sweep)
    with pytest.raises(SimulationError, match="outside the last pair"):
        ring.lock_pairs([(1, 0.55, 600e6)], "pairs", (0.05, 1.84), beyond=True)
    made.clear()
    [(vctrl, gain)] = ring.lock_pairs([(1, 0.55, 600e6)], "pairs", (0.05, 1.84), beyond=True, rounds=3)
    assert len(made) == 3
    assert made[-1][0][1] == pytest.approx(0.0)
    assert gain == pytest.approx(0.3e6)
    assert vctrl < -30
