import math
import shutil
from dataclasses import replace

import numpy as np
import pytest

from julock import blocks, measure, model, ring
from julock.spice import SimulationError
from model.loop import CORNERS, Loop

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# the plan's loop at 800 MHz with a band of 240 MHz/V at code 6, 7.2 uA against the design product's 7.1
LOCKED = replace(model.nominal(), lock_band=4, lock_v=0.9, lock_f=800e6, lock_k=240e6)
ICP = LOCKED.icp[6]


def first_order(corner_hz):
    frequency = np.logspace(3, 8, 2001)
    return frequency, -10 * np.log10(1 + (frequency / corner_hz) ** 2)


def second_order(natural_hz, quality):
    frequency = np.logspace(3, 8, 4001)
    x = frequency / natural_hz
    return frequency, -10 * np.log10((1 - x ** 2) ** 2 + (x / quality) ** 2)


def test_bandwidth_of_known_responses():
    assert model.bandwidth(*first_order(1e6)) == pytest.approx(1e6, rel=1e-3)
    assert model.bandwidth(*first_order(2e6)) == pytest.approx(2e6, rel=1e-3)

    # Q = 1: |H|^2 = 1/2 at x^2 = (1 + sqrt 5)/2
    assert model.bandwidth(*second_order(1e6, 1.0)) == pytest.approx(1e6 * math.sqrt((1 + math.sqrt(5)) / 2), rel=1e-3)


def test_peaking_of_known_responses():
    assert model.peaking(*first_order(1e6)) == 0.0

    # Q = 1 peaks at 1/sqrt(1 - 1/4), 1.249 dB; Q = 2 at 2/sqrt(1 - 1/16), 6.301 dB
    assert model.peaking(*second_order(1e6, 1.0)) == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=2e-3)
    assert model.peaking(*second_order(1e6, 2.0)) == pytest.approx(20 * math.log10(2 / math.sqrt(15 / 16)), abs=2e-3)


@pytest.mark.parametrize("frequency, gain", [
    ([1e3, 1e4], [0.0, -1.0]),
    ([1e3, 1e4, 1e5], [0.0, -1.0]),
    ([1e3, 1e4, 1e4], [0.0, -1.0, -4.0]),
    ([1e3, 1e5, 1e4], [0.0, -1.0, -4.0]),
    ([1e3, 1e4, 1e5], [0.0, float("nan"), -4.0]),
    ([-1e3, 1e4, 1e5], [0.0, -1.0, -4.0]),
])
def test_garbled_response_fails(frequency, gain):
    with pytest.raises(ValueError):
        model.bandwidth(frequency, gain)
    with pytest.raises(ValueError):
        model.peaking(frequency, gain)


def test_response_that_never_falls_fails():
    frequency, gain = first_order(1e9)
    with pytest.raises(ValueError):
        model.bandwidth(frequency, gain)


def test_response_off_unity_fails():
    frequency, gain = first_order(1e6)
    with pytest.raises(ValueError):
        model.peaking(frequency, gain - 6)


def test_count_between_interpolates_both_ends():
    edges = np.arange(0, 100) * 5e-9
    assert model.count_between(edges, 10e-9, 100e-9) == pytest.approx(20.0)
    assert model.count_between(edges, 12.5e-9, 100e-9) == pytest.approx(20.0)
    assert model.count_between(edges, 10e-9, 52.5e-9) == pytest.approx(10.5)

    # a pattern of 5, 4, 4 and 4 cycles counts exactly over whole patterns only
    pattern = np.cumsum(np.tile([5, 4, 4, 4], 20)) * 1e-9
    assert model.count_between(pattern, pattern[3], 17e-9 * 8) == pytest.approx(32.0)


@pytest.mark.parametrize("edges, start, window", [
    ([1e-9], 0.0, 1e-9),
    ([1e-9, 3e-9, 2e-9], 1e-9, 1e-9),
    ([1e-9, 2e-9, 3e-9], 0.5e-9, 1e-9),
    ([1e-9, 2e-9, 3e-9], 1e-9, 5e-9),
    ([1e-9, 2e-9, 3e-9], 1e-9, 0.0),
])
def test_count_between_rejects_bad_windows(edges, start, window):
    with pytest.raises(ValueError):
        model.count_between(edges, start, window)


def test_blocks_reject_wrong_shapes():
    with pytest.raises(ValueError):
        replace(LOCKED, icp=LOCKED.icp[:15])
    with pytest.raises(ValueError):
        replace(LOCKED, curves=LOCKED.curves[:7])
    with pytest.raises(ValueError):
        replace(LOCKED, lock_band=8)
    with pytest.raises(ValueError):
        replace(LOCKED, r=-43e3)


def test_lock_point_passes_through_the_model_curve():
    assert LOCKED.frequency(4, 0.9) == pytest.approx(800e6, rel=1e-12)
    slope = (LOCKED.frequency(4, 0.91) - LOCKED.frequency(4, 0.89)) / 0.02
    assert slope == pytest.approx(240e6, rel=1e-9)
    assert model.tune(LOCKED, 4, 800e6) == pytest.approx(0.9, abs=1e-9)
    assert LOCKED.frequency(3, 0.9) < LOCKED.frequency(4, 0.9) < LOCKED.frequency(5, 0.9)


def test_ratio_bits():
    assert model.ratio_bits(16) == (4, 0)
    assert model.ratio_bits(13) == (3, 1)
    for wrong in (11, 17, 12.5):
        with pytest.raises(ValueError):
            model.ratio_bits(wrong)


def test_garbled_event_file_fails(tmp_path):
    good = "Time or Step\nxm.refd\n\n0.0 0s\n1e-9 1s\n"
    (tmp_path / "good.edges").write_text(good)
    times, levels = model.read_events(tmp_path / "good.edges", ["xm.refd"])["xm.refd"]
    assert list(levels) == [0, 1] and times[1] == pytest.approx(1e-9)
    (tmp_path / "bad.edges").write_text(good + "2e-9\n")
    with pytest.raises(SimulationError):
        model.read_events(tmp_path / "bad.edges", ["xm.refd"])
    with pytest.raises(SimulationError):
        model.read_events(tmp_path / "missing.edges", ["xm.refd"])


@needs_ngspice
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_phase_view_agrees_with_loop_equations(tmp_path, corner):
    r_scale, c_scale = CORNERS[corner]
    loop = Loop(icp=ICP, kvco=240e6, n=32, r=43e3, c1=40e-12, c2=1.33e-12).at_corner(r_scale, c_scale)
    bandwidth, peaking, _ = model.phase_view(loop.icp, loop.kvco, loop.n, loop.r, loop.c1, loop.c2 - 30e-15,
                                             30e-15, tmp_path)
    assert bandwidth == pytest.approx(loop.bandwidth_hz(), rel=0.02)
    assert peaking == pytest.approx(loop.peaking_db(), abs=0.02)


@needs_ngspice
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_phase_view_with_tracking_agrees_with_loop_equations(tmp_path, corner):
    # a tracker at 20 kHz, ten times the design's, so that its zero shows against the 2% tolerance
    tracking = replace(model.nominal_tracking(), gm_t=3.14e-6)
    r_scale, c_scale = CORNERS[corner]
    base = Loop(icp=ICP, kvco=240e6, n=32, r=43e3, c1=40e-12, c2=1.33e-12).at_corner(r_scale, c_scale)
    loop = replace(base, track_hz=tracking.unity_hz(800e6, 240e6))
    assert loop.track_hz == pytest.approx(20e3, rel=0.2)
    bandwidth, peaking, _ = model.phase_view(loop.icp, loop.kvco, loop.n, loop.r, loop.c1, loop.c2 - 30e-15,
                                             30e-15, tmp_path, tracking=tracking)
    assert bandwidth == pytest.approx(loop.bandwidth_hz(), rel=0.02)
    assert peaking == pytest.approx(loop.peaking_db(), abs=0.02)
    assert peaking > base.peaking_db() + 0.1


@needs_ngspice
def test_phase_view_follows_pump_current(tmp_path):
    low, _, _ = model.phase_view(ICP, 240e6, 32, 43e3, 40e-12, 1.3e-12, 30e-15, tmp_path / "low")
    high, _, _ = model.phase_view(2 * ICP, 240e6, 32, 43e3, 40e-12, 1.3e-12, 30e-15, tmp_path / "high")
    assert 1.5 < high / low < 2.2


@needs_ngspice
def test_free_running_counts(tmp_path):
    for m, (reset, expected_reset, running, expected_running) in model.count_check(LOCKED, tmp_path).items():
        assert abs(reset - expected_reset) < 0.2, m
        assert abs(running - expected_running) < 0.2, m


@needs_ngspice
def test_event_view_step_follows_loop_equations(tmp_path):
    found, _ = model.response(LOCKED, 4, 6, 16, 0.9, 0.9, 2e-9, 100, tmp_path)
    times = np.array([at for _, at, _ in found])
    errors = np.array([error for _, _, error in found])
    assert [kind for kind, _, _ in found[:4]] == ["rise", "fall", "rise", "fall"]
    assert errors[0] == pytest.approx(2e-9, abs=20e-12)

    loop = Loop(icp=ICP, kvco=240e6, n=32, r=43e3, c1=40e-12, c2=1.33e-12)
    grid, linear = loop.step_error(errors[0], 5e-6, points=50001)
    assert np.max(np.abs(errors - np.interp(times, grid, linear))) < 0.05 * errors[0]
    assert measure.locked(found)


def comparisons_from(errors, start=0.0):
    return [("rise" if index % 2 == 0 else "fall", start + index * 20e-9, error) for index, error in enumerate(errors)]


def test_lock_time_from_known_comparisons():
    errors = [2e-9, 1e-9, 500e-12, 300e-12, -450e-12] + [100e-12] * 60
    found = comparisons_from(errors, start=1e-6)
    always = ([0.0], [1])
    # the last comparison outside the window is the fifth, at 1.08 us
    assert model.lock_time(0.5e-6, found, always) == pytest.approx(1.1e-6 - 0.5e-6)

    # the flag rises later than the errors settle, so it sets the time
    late = ([0.0, 1.5e-6], [0, 1])
    assert model.lock_time(0.5e-6, found, late) == pytest.approx(1.5e-6 - 0.5e-6)

    # the flag falls again near the end, so lock does not hold
    drop = ([0.0, 2.0e-6], [1, 0])
    assert model.lock_time(0.5e-6, found, drop) is None


def test_lock_time_needs_a_held_tail():
    found = comparisons_from([2e-9] * 10 + [0.0] * (model.HELD - 1))
    assert model.lock_time(0.0, found, ([0.0], [1])) is None
    found = comparisons_from([2e-9] * 10 + [0.0] * model.HELD)
    assert model.lock_time(0.0, found, ([0.0], [1])) == pytest.approx(200e-9)
    with pytest.raises(ValueError):
        model.lock_time(0.0, [], ([0.0], [1]))


def test_edge_errors_pair_edges_of_one_kind():
    ref = (np.array([0.0, 10e-9, 30e-9, 50e-9, 70e-9]), np.array([0, 1, 0, 1, 0]))
    # fb rises 1 ns late and falls 2 ns early
    fb = (np.array([0.0, 11e-9, 28e-9, 51e-9, 68e-9]), np.array([0, 1, 0, 1, 0]))
    found = model.edge_errors(ref, fb, 5e-9)
    assert [kind for kind, _, _ in found] == ["rise", "fall", "rise", "fall"]
    assert [error for _, _, error in found] == pytest.approx([1e-9, -2e-9, 1e-9, -2e-9])
    assert model.edge_errors(ref, fb, 40e-9)[0][1] == pytest.approx(50e-9)


@needs_ngspice
def test_event_view_pump_follows_the_code(tmp_path):
    # the first comparisons pull the error in by the pump's charge, so the pull scales with Icp
    pulls = {}
    for code in (0, 15):
        found, _ = model.response(LOCKED, 4, code, 16, 0.9, 0.9, 2e-9, 3, tmp_path / f"code{code}")
        pulls[code] = found[0][2] - found[4][2]
    assert pulls[0] > 0
    assert pulls[15] / pulls[0] == pytest.approx(LOCKED.icp[15] / LOCKED.icp[0], rel=0.1)


def bent(volts):
    return 700e6 + 300e6 * (np.asarray(volts) - 0.9) - 120e6 * (np.asarray(volts) - 0.9) ** 2


TAPS = (0.6, 0.9, 1.2)
SPAN = np.linspace(0.5, 1.3, 7)


def test_curve_from_taps_gives_the_parabola_through_them():
    found = model.curve_from_taps(TAPS, bent(TAPS), SPAN)
    assert found == pytest.approx(bent(SPAN), rel=1e-12)
    assert found[3] == pytest.approx(700e6, rel=1e-12)

    # a straight band stays straight, and each tap moves the curve its own way
    straight = model.curve_from_taps(TAPS, [600e6, 700e6, 800e6], SPAN)
    assert straight == pytest.approx(700e6 + (SPAN - 0.9) / 0.3 * 100e6, rel=1e-12)
    raised = model.curve_from_taps(TAPS, [600e6, 700e6, 820e6], SPAN)
    assert raised[-1] - straight[-1] == pytest.approx(20e6 * (1.3 - 0.6) * (1.3 - 0.9) / (0.6 * 0.3), rel=1e-9)
    assert raised[0] - straight[0] == pytest.approx(20e6 * (0.5 - 0.6) * (0.5 - 0.9) / (0.6 * 0.3), rel=1e-9)


@pytest.mark.parametrize("taps, hertz, volts", [
    (TAPS[:2], [600e6, 700e6], SPAN),
    (TAPS, [600e6, 700e6], SPAN),
    ((0.9, 0.6, 1.2), [600e6, 700e6, 800e6], SPAN),
    (TAPS, [700e6, 600e6, 800e6], SPAN),
    (TAPS, [0.0, 700e6, 800e6], SPAN),
    (TAPS, [600e6, float("nan"), 800e6], SPAN),
    (TAPS, [600e6, 700e6, 800e6], SPAN[::-1]),
    (TAPS, [600e6, 700e6, 800e6], [0.9]),
    # bends so hard that the parabola falls before the top of the range
    (TAPS, [400e6, 700e6, 710e6], SPAN),
])
def test_curve_from_taps_rejects_garbled_bands(taps, hertz, volts):
    with pytest.raises(ValueError):
        model.curve_from_taps(taps, hertz, volts)


def test_superposed_currents_add_each_bit():
    measured = {0: 5e-6, 1: 5.3e-6, 2: 5.6e-6, 4: 6.2e-6, 8: 7.4e-6}
    found = blocks.superposed_currents(measured)
    assert len(found) == 16
    assert found[0] == pytest.approx(5e-6) and found[8] == pytest.approx(7.4e-6)
    assert found[5] == pytest.approx(5e-6 + 0.3e-6 + 1.2e-6)
    assert found[10] == pytest.approx(5e-6 + 0.6e-6 + 2.4e-6)
    assert found[15] == pytest.approx(9.5e-6)


@pytest.mark.parametrize("measured", [
    {0: 5e-6, 1: 5.3e-6, 2: 5.6e-6, 4: 6.2e-6},
    {0: 5e-6, 1: 5.3e-6, 2: 5.6e-6, 4: 6.2e-6, 8: -7.4e-6},
    {0: 5e-6, 1: 0.3e-6, 2: 0.6e-6, 4: 1.2e-6, 8: 1.4e-6},
])
def test_superposed_currents_reject_garbled_runs(measured):
    with pytest.raises(SimulationError):
        blocks.superposed_currents(measured)


def pulses(widths, period=40e-9, first=10e-9, step=10e-12):
    time = np.arange(0, first + len(widths) * period / 2 + period, step)
    values = np.zeros_like(time)
    for index, width in enumerate(widths):
        start = first + index * period / 2
        values[(time >= start) & (time < start + width)] = 1.8
    return time, values


def test_pulse_width_of_known_pulses():
    time, up = pulses([300e-12, 280e-12, 280e-12, 280e-12, 280e-12])
    _, dn = pulses([320e-12, 300e-12, 300e-12, 300e-12, 300e-12])
    # the window holds the last four pulses of each
    found = blocks.pulse_width(time, up, dn, 0.9, 25e-9, 105e-9, 4)
    assert found == pytest.approx(290e-12, abs=11e-12)
    assert blocks.pulse_width(time, up, up, 0.9, 25e-9, 105e-9, 4) == pytest.approx(280e-12, abs=11e-12)
    assert blocks.pulse_width(time, dn, dn, 0.9, 25e-9, 105e-9, 4) == pytest.approx(300e-12, abs=11e-12)


def test_pulse_width_needs_every_pulse():
    time, up = pulses([280e-12] * 5)
    _, dn = pulses([280e-12, 280e-12, 0.0, 280e-12, 280e-12])
    with pytest.raises(SimulationError):
        blocks.pulse_width(time, up, dn, 0.9, 25e-9, 105e-9, 4)
    with pytest.raises(SimulationError):
        blocks.pulse_width(time, up, up, 0.9, 25e-9, 105e-9, 5)
    with pytest.raises(ValueError):
        blocks.pulse_width(time, up, up[:-1], 0.9, 25e-9, 105e-9, 4)


def test_curves_from_taps_fill_every_band(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    found = {(band, index): float(bent(tap)) * 1.1 ** band for band in range(8) for index, tap in enumerate(TAPS)}
    volts, table = blocks.curves_from_taps(found)
    assert volts == pytest.approx(SPAN)
    for band in range(8):
        assert table[band] == pytest.approx(bent(SPAN) * 1.1 ** band, rel=1e-12)
    del found[(5, 2)]
    with pytest.raises(SimulationError):
        blocks.curves_from_taps(found)


def bent_ring(band, vctrl):
    return float(bent(vctrl)) * 1.1 ** (band - 4)


def fake_ring(monkeypatch, curve, swept=None):

    def sweep(points, name="ring_sweep", window=None, fastest=None):
        if swept is not None:
            swept.append(list(points))
        return np.array([curve(band, vctrl) for band, vctrl in points]), {}

    def frequency(band, vctrl, fastest=None, name=None):
        return curve(band, vctrl)

    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(ring, "sweep", sweep)
    monkeypatch.setattr(ring, "frequency", frequency)


def test_lock_point_of_a_known_ring(monkeypatch):
    swept = []
    fake_ring(monkeypatch, bent_ring, swept)
    volts = SPAN
    table = np.array([[bent_ring(band, v) for v in volts] for band in range(8)])
    band, vctrl, kvco = blocks.lock_point(volts, table, 800e6)

    assert abs(vctrl - np.mean([point for _, point in swept[-1]])) <= ring.CENTRED

    # band 5 runs at 770 MHz at VDD/2, band 6 at 847 MHz
    assert band == 5
    roots = np.roots(np.array([-120e6, 300e6, 700e6 - 800e6 / 1.1]))
    exact = 0.9 + min(root.real for root in roots if root.real > 0)
    assert vctrl == pytest.approx(exact, abs=2e-3)
    assert kvco == pytest.approx(1.1 * (300e6 - 240e6 * (exact - 0.9)), rel=0.01)

    # a target below VDD/2 in its band moves the other way
    band, vctrl, _ = blocks.lock_point(volts, table, 760e6)
    assert band == 5 and vctrl < 0.9


def test_lock_point_of_a_ring_that_does_not_tune_fails(monkeypatch):
    fake_ring(monkeypatch, lambda band, vctrl: 700e6 * 1.1 ** (band - 4))
    table = np.array([[700e6 * 1.1 ** (band - 4)] * 7 for band in range(8)])
    with pytest.raises(SimulationError):
        blocks.lock_point(SPAN, table, 800e6)


def test_tap_sweep_snakes_through_the_taps_and_reads_each_window(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    swept = []

    def sweep(points, name="ring_sweep", window=None, fastest=None):
        swept.extend(points)
        time = np.linspace(0, ring.LEAD + len(points) * ring.WINDOW, 20001)
        ring_p = np.full_like(time, 0.9)
        for position, (band, vctrl) in enumerate(points):
            start, stop = ring.window_of(position)
            inside = (time >= start) & (time <= stop)
            # each window swings by its band and tap, so a shifted window reads another swing
            ring_p[inside] = 0.9 + (0.1 * band + vctrl / 10) * np.sin(2e9 * np.pi * time[inside])
        return np.array([1e8 * band + 1e9 * vctrl for band, vctrl in points]), {"time": time, "v(ring_p)": ring_p}

    monkeypatch.setattr(ring, "sweep", sweep)
    found, levels = blocks.tap_sweep((2, 3), "taps")
    assert swept == [(2, 0.6), (2, 0.9), (2, 1.2), (3, 1.2), (3, 0.9), (3, 0.6)]
    assert found[(3, 0)] == pytest.approx(3e8 + 0.6e9)
    assert found[(2, 2)] == pytest.approx(2e8 + 1.2e9)
    high, low = levels[(3, 2)]
    assert high == pytest.approx(0.9 + 0.3 + 0.12, abs=2e-3)
    assert low == pytest.approx(0.9 - 0.3 - 0.12, abs=2e-3)
    assert levels[(2, 0)][0] == pytest.approx(0.9 + 0.2 + 0.06, abs=2e-3)


def test_lock_point_moves_an_off_centre_pair(monkeypatch):
    def steep(band, vctrl):
        return 700e6 * 1.1 ** (band - 4) * (1 + 0.5 * (vctrl - 0.9) - 1.0 * (vctrl - 0.9) ** 2)

    swept = []
    fake_ring(monkeypatch, steep, swept)
    table = np.array([[steep(band, v) for v in SPAN] for band in range(8)])
    band, vctrl, kvco = blocks.lock_point(SPAN, table, 800e6)

    # the secant's bend leaves the first pair off centre, so a second pair is centred on the lock point
    centres = [np.mean([point for _, point in pair]) for pair in swept]
    assert band == 5 and len(swept) == 2
    assert abs(vctrl - centres[0]) > ring.CENTRED >= abs(vctrl - centres[1])
    # the pair's chord reads the bend's 0.24% at the lock point, and its slope is the slope at its centre
    assert steep(5, vctrl) == pytest.approx(800e6, rel=3e-3)
    assert kvco == pytest.approx(770e6 * (0.5 - 2.0 * (centres[1] - 0.9)), rel=1e-9)
