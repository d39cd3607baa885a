import math

import numpy as np
import pytest

from julock import measure
from julock.measure import MeasureError

VDD = 1.8
PERIOD = 40e-9
EDGE = 200e-12


def trapezoid(time, start, width, edge):
    """A pulse of VDD whose half-level width is width, with linear edges of edge seconds."""
    rise = np.clip((time - (start - edge / 2)) / edge, 0, 1)
    fall = np.clip(((start + width + edge / 2) - time) / edge, 0, 1)
    return VDD * np.minimum(rise, fall)


def grid(stop, step=10e-12, seed=1):
    """An uneven time grid like a simulator's: a regular grid with every point jittered."""
    base = np.arange(0, stop + step / 2, step)
    jitter = np.random.default_rng(seed).uniform(-0.3, 0.3, base.size) * step
    jitter[[0, -1]] = 0
    return base + jitter


def clock(time, period=PERIOD, duty=0.5, delay=5e-9, fall_shift=0.0):
    """A clock with linear edges whose mid-level crossings fall exactly on the nominal edges."""
    corners, levels = [], []
    for start in np.arange(delay, time[-1] + period, period):
        fall = start + duty * period + fall_shift
        corners += [start - EDGE / 2, start + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners, levels, left=0.0, right=0.0)


def comparisons(rising, falling, count=20, start=0.0):
    errors = []
    for index in range(count):
        kind, error = ("rise", rising) if index % 2 == 0 else ("fall", falling)
        errors.append((kind, start + index * PERIOD / 2, error))
    return errors


# crossings

def test_crossings_rise_and_fall_times():
    time = grid(400e-9)
    values = clock(time, duty=0.4)
    rises = measure.crossings(time, values, VDD / 2, "rise")
    falls = measure.crossings(time, values, VDD / 2, "fall")
    assert rises == pytest.approx(5e-9 + PERIOD * np.arange(10), abs=1e-15)
    assert falls == pytest.approx(21e-9 + PERIOD * np.arange(10), abs=1e-15)


def test_crossings_sample_on_level_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert measure.crossings(time, values, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(time, values, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_flat_signal_has_none():
    time = grid(10e-9)
    assert measure.crossings(time, np.full_like(time, 0.3), VDD / 2, "rise").size == 0


@pytest.mark.parametrize("direction", ["up", "rising", "", None])
def test_crossings_unknown_direction(direction):
    time = grid(100e-9)
    with pytest.raises(MeasureError):
        measure.crossings(time, clock(time), VDD / 2, direction)


# garbled traces, shared by every function that takes a trace

def reference(time):
    return clock(time)


def supply_current(time):
    return -1e-3 - 1e-3 * clock(time) / VDD


CALLS = {
    "crossings": (reference, lambda time, values: measure.crossings(time, values, VDD / 2, "rise")),
    "frequency": (reference, lambda time, values: measure.frequency(time, values, VDD / 2)),
    "duty": (reference, lambda time, values: measure.duty(time, values, VDD / 2)),
    "phase_errors reference": (reference, lambda time, values: measure.phase_errors(
        time, values, grid(100e-9), clock(grid(100e-9)), VDD / 2)),
    "phase_errors feedback": (reference, lambda time, values: measure.phase_errors(
        grid(100e-9), clock(grid(100e-9)), time, values, VDD / 2)),
    "mean_power": (supply_current, lambda time, values: measure.mean_power(time, values, VDD, 0.0, 50e-9)),
    "tone_amplitude": (reference, lambda time, values: measure.tone_amplitude(time, values, 50e6, 0.0, 80e-9)),
}


def garbled(make):
    time = grid(100e-9)
    values = make(time)
    with_nan = values.copy()
    with_nan[500] = np.nan
    backwards = time.copy()
    backwards[[100, 101]] = backwards[[101, 100]]
    return {
        "empty": (np.array([]), np.array([])),
        "one sample": (time[:1], values[:1]),
        "nan value": (time, with_nan),
        "inf value": (time, np.where(np.arange(time.size) == 9, np.inf, values)),
        "nan time": (np.where(np.arange(time.size) == 7, np.nan, time), values),
        "short values": (time, values[:-1]),
        "backwards time": (backwards, values),
        "two dimensional": (time[None, :], values[None, :]),
        "text": (["a", "b"], ["c", "d"]),
        "missing": (None, None),
    }


@pytest.mark.parametrize("call", CALLS)
def test_clean_trace_passes(call):
    make, function = CALLS[call]
    time = grid(100e-9)
    function(time, make(time))


@pytest.mark.parametrize("call", CALLS)
@pytest.mark.parametrize("case", garbled(reference))
def test_garbled_trace_raises(call, case):
    make, function = CALLS[call]
    time, values = garbled(make)[case]
    with pytest.raises(ValueError):
        function(time, values)


@pytest.mark.parametrize("level", [np.nan, np.inf, None, "half"])
def test_garbled_level_raises(level):
    time = grid(100e-9)
    with pytest.raises(MeasureError):
        measure.crossings(time, clock(time), level, "rise")


# frequency

def test_frequency_of_reference():
    time = grid(400e-9)
    assert measure.frequency(time, clock(time), VDD / 2) == pytest.approx(25e6, rel=1e-9)


def test_frequency_last_cycles_and_start():
    # 20 MHz for 200 ns, then 25 MHz
    time = grid(500e-9)
    slow = clock(time, period=50e-9, delay=5e-9)
    fast = clock(time, period=PERIOD, delay=205e-9)
    values = np.where(time < 200e-9, slow, fast)
    assert measure.frequency(time, values, VDD / 2, cycles=5) == pytest.approx(25e6, rel=1e-9)
    assert measure.frequency(time, values, VDD / 2, start=200e-9) == pytest.approx(25e6, rel=1e-9)
    early = values[time < 200e-9]
    assert measure.frequency(time[time < 200e-9], early, VDD / 2) == pytest.approx(20e6, rel=1e-9)


def test_frequency_needs_whole_cycles():
    time = grid(400e-9)
    values = clock(time)
    with pytest.raises(MeasureError):
        measure.frequency(time, values, VDD / 2, start=370e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, values, VDD / 2, cycles=10)
    with pytest.raises(MeasureError):
        measure.frequency(time, values, VDD / 2, cycles=0)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.zeros_like(time), VDD / 2)


# duty

@pytest.mark.parametrize("share", [0.4, 0.6, 0.5])
def test_duty_reads_high_share(share):
    time = grid(400e-9)
    assert measure.duty(time, clock(time, duty=share), VDD / 2) == pytest.approx(100 * share, abs=1e-6)


def test_duty_after_start():
    time = grid(400e-9)
    values = np.where(time < 200e-9, clock(time, duty=0.3), clock(time, duty=0.45))
    assert measure.duty(time, values, VDD / 2, start=200e-9) == pytest.approx(45.0, abs=1e-6)


def test_duty_needs_a_whole_cycle():
    time = grid(400e-9)
    with pytest.raises(MeasureError):
        measure.duty(time, clock(time), VDD / 2, start=350e-9)


# phase errors

def test_lagging_feedback_reads_positive():
    time = grid(400e-9)
    errors = measure.phase_errors(time, clock(time), time, clock(time, delay=5.3e-9), VDD / 2)
    assert [kind for kind, _, _ in errors[:4]] == ["rise", "fall", "rise", "fall"]
    assert [at for _, at, _ in errors[:3]] == pytest.approx([5e-9, 25e-9, 45e-9], abs=1e-15)
    assert [error for _, _, error in errors] == pytest.approx([300e-12] * len(errors), abs=1e-15)
    assert len(errors) == 20


def test_leading_feedback_reads_negative():
    time = grid(400e-9)
    errors = measure.phase_errors(time, clock(time), time, clock(time, delay=4.7e-9), VDD / 2)
    assert [error for _, _, error in errors] == pytest.approx([-300e-12] * len(errors), abs=1e-15)


def test_rising_and_falling_errors_kept_apart():
    # feedback rises 300 ps late and falls 100 ps early
    time = grid(400e-9)
    feedback = clock(time, delay=5.3e-9, fall_shift=-400e-12)
    errors = measure.phase_errors(time, clock(time), time, feedback, VDD / 2)
    rising = [error for kind, _, error in errors if kind == "rise"]
    falling = [error for kind, _, error in errors if kind == "fall"]
    assert rising == pytest.approx([300e-12] * 10, abs=1e-15)
    assert falling == pytest.approx([-100e-12] * 10, abs=1e-15)


def test_reference_edge_without_its_partner_is_skipped():
    # the run ends 100 ps after a reference rising edge whose feedback edge comes 300 ps later
    time = grid(365.1e-9)
    errors = measure.phase_errors(time, clock(time), time, clock(time, delay=5.3e-9), VDD / 2)
    assert errors[-1][1] < 365e-9
    assert max(abs(error) for _, _, error in errors) == pytest.approx(300e-12, abs=1e-15)


def test_first_edge_after_a_held_divider():
    # feedback held low until its first edge 2 ns after the third reference rising edge
    time = grid(400e-9)
    feedback = np.where(time > 84e-9, clock(time, delay=7e-9), 0.0)
    errors = measure.phase_errors(time, clock(time), time, feedback, VDD / 2)
    first = next(item for item in errors if item[0] == "rise" and abs(item[2]) < PERIOD / 2)
    assert first[1] == pytest.approx(85e-9, abs=1e-15)
    assert first[2] == pytest.approx(2e-9, abs=1e-15)


def test_feedback_without_edges_raises():
    time = grid(400e-9)
    with pytest.raises(MeasureError):
        measure.phase_errors(time, clock(time), time, np.zeros_like(time), VDD / 2)


# static phase

@pytest.mark.parametrize("rising, falling", [(300e-12, -100e-12), (-100e-12, 300e-12), (-300e-12, 100e-12), (100e-12, -300e-12)])
def test_static_phase_takes_the_larger_side(rising, falling):
    assert measure.static_phase(comparisons(rising, falling)) == pytest.approx(300e-12, abs=1e-18)


def test_static_phase_uses_the_last_count():
    errors = comparisons(5e-9, 5e-9) + comparisons(50e-12, -20e-12, start=1e-6)
    assert measure.static_phase(errors) == pytest.approx(50e-12, abs=1e-18)
    assert measure.static_phase(errors, count=40) > 1e-9


@pytest.mark.parametrize("errors", [
    [],
    comparisons(1e-12, 1e-12, count=19),
    comparisons(1e-12, 1e-12)[:-1] + [("fall", 1e-6, np.nan)],
    comparisons(1e-12, 1e-12)[:-1] + [("edge", 1e-6, 1e-12)],
    comparisons(1e-12, 1e-12)[:-1] + [("fall", 1e-6)],
    [("rise", index * PERIOD, 1e-12) for index in range(20)],
    None,
])
def test_static_phase_garbled(errors):
    with pytest.raises(MeasureError):
        measure.static_phase(errors)


# lock

def test_locked_inside_window():
    assert measure.locked(comparisons(150e-12, -120e-12)) == 1


@pytest.mark.parametrize("outlier", [450e-12, -450e-12])
def test_locked_one_comparison_outside(outlier):
    errors = comparisons(150e-12, -120e-12)
    errors[13] = (errors[13][0], errors[13][1], outlier)
    assert measure.locked(errors) == 0


@pytest.mark.parametrize("rising, falling", [(450e-12, 450e-12), (-450e-12, -450e-12), (410e-12, -100e-12), (-100e-12, -410e-12)])
def test_locked_steady_but_outside(rising, falling):
    assert measure.locked(comparisons(rising, falling)) == 0


@pytest.mark.parametrize("first, second, expected", [
    (0.0, 15e-12, 0), (15e-12, 0.0, 0), (0.0, -15e-12, 0), (0.0, 5e-12, 1), (5e-12, 0.0, 1)])
def test_locked_drift_between_halves(first, second, expected):
    errors = comparisons(100e-12 + first, 100e-12 + first, count=10)
    errors += comparisons(100e-12 + second, 100e-12 + second, count=10, start=1e-6)
    assert measure.locked(errors) == expected


def test_locked_ignores_older_comparisons():
    errors = comparisons(3e-9, -3e-9) + comparisons(20e-12, 20e-12, start=1e-6)
    assert measure.locked(errors) == 1


@pytest.mark.parametrize("errors", [[], comparisons(0.0, 0.0, count=19), comparisons(0.0, np.inf)])
def test_locked_garbled(errors):
    with pytest.raises(MeasureError):
        measure.locked(errors)


def test_locked_on_measured_edges():
    time = grid(1e-6)
    errors = measure.phase_errors(time, clock(time), time, clock(time, delay=5.15e-9), VDD / 2)
    assert measure.locked(errors) == 1
    assert measure.static_phase(errors) == pytest.approx(150e-12, abs=1e-15)


# power

def test_high_time_of_short_pulses():
    # four 250 ps pulses with 50 ps edges: 1 ns above the half level, whatever the slope
    time = grid(160e-9)
    values = np.zeros_like(time)
    for start in (10e-9, 50e-9, 90e-9, 130e-9):
        values = np.maximum(values, trapezoid(time, start, 250e-12, 50e-12))
    assert measure.high_time(time, values, VDD / 2, 0.0, 160e-9) == pytest.approx(1e-9, abs=2e-12)


def test_high_time_counts_a_window_that_starts_high():
    time = grid(100e-9)
    values = np.where(time < 30e-9, VDD, 0.0)
    assert measure.high_time(time, values, VDD / 2, 10e-9, 100e-9) == pytest.approx(20e-9, abs=2e-11)
    assert measure.high_time(time, VDD - values, VDD / 2, 10e-9, 100e-9) == pytest.approx(70e-9, abs=2e-11)


@pytest.mark.parametrize("start, stop", [(-10e-9, 50e-9), (60e-9, 40e-9), (np.nan, 50e-9)])
def test_high_time_garbled(start, stop):
    time = grid(100e-9)
    with pytest.raises(MeasureError):
        measure.high_time(time, np.ones_like(time), VDD / 2, start, stop)


def test_window_mean_of_a_pulse_train():
    # 25% high pulses of 1.8 V average 0.45 V, not 0.9 V
    time = grid(400e-9)
    values = np.where((time % 40e-9) < 10e-9, VDD, 0.0)
    assert measure.window_mean(time, values, 0.0, 400e-9) == pytest.approx(0.25 * VDD, rel=1e-3)


def test_window_mean_keeps_the_sign():
    time = grid(100e-9)
    assert measure.window_mean(time, np.full_like(time, -0.3), 10e-9, 90e-9) == pytest.approx(-0.3, rel=1e-12)


def test_window_mean_between_samples():
    time = np.array([0.0, 10e-9, 20e-9, 30e-9])
    values = np.array([0.0, 0.0, 2.0, 2.0])
    # 5 ns at 0, 10 ns ramping to 2, 5 ns at 2
    assert measure.window_mean(time, values, 5e-9, 25e-9) == pytest.approx((10e-9 * 1.0 + 5e-9 * 2.0) / 20e-9, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-10e-9, 50e-9), (50e-9, 50e-9), (60e-9, 40e-9), (np.nan, 50e-9)])
def test_window_mean_garbled(start, stop):
    time = grid(100e-9)
    with pytest.raises(MeasureError):
        measure.window_mean(time, np.ones_like(time), start, stop)


def test_window_mean_rejects_nan_samples():
    time = grid(100e-9)
    values = np.ones_like(time)
    values[5] = np.nan
    with pytest.raises(MeasureError):
        measure.window_mean(time, values, 0.0, 100e-9)


def test_mean_power_of_constant_draw():
    time = grid(100e-9)
    assert measure.mean_power(time, np.full_like(time, -2e-3), VDD, 10e-9, 90e-9) == pytest.approx(3.6e-3, rel=1e-12)


def test_mean_power_on_uneven_grid():
    # samples crowd the start, where a plain sample mean would read low
    span = 100e-9
    time = span * np.linspace(0, 1, 400) ** 3
    current = -(1e-3 + 2e-3 * time / span)
    assert measure.mean_power(time, current, VDD, 0.0, span) == pytest.approx(VDD * 2e-3, rel=1e-9)
    assert measure.mean_power(time, current, np.full_like(time, VDD), 0.0, span) == pytest.approx(VDD * 2e-3, rel=1e-9)


def test_mean_power_window_between_samples():
    time = np.array([0.0, 10e-9, 20e-9, 30e-9, 40e-9])
    current = -np.array([1e-3, 1e-3, 3e-3, 3e-3, 3e-3])
    # 5 ns at 1 mA, 10 ns ramping to 3 mA, 10 ns at 3 mA
    expected = VDD * (5e-9 * 1e-3 + 10e-9 * 2e-3 + 10e-9 * 3e-3) / 25e-9
    assert measure.mean_power(time, current, VDD, 5e-9, 30e-9) == pytest.approx(expected, rel=1e-12)


def test_mean_power_rejects_an_absorbing_supply():
    time = grid(100e-9)
    with pytest.raises(MeasureError):
        measure.mean_power(time, np.full_like(time, 2e-3), VDD, 0.0, 100e-9)


@pytest.mark.parametrize("start, stop, volts", [
    (-10e-9, 50e-9, VDD), (10e-9, 110e-9, VDD), (50e-9, 50e-9, VDD), (60e-9, 40e-9, VDD),
    (np.nan, 50e-9, VDD), (0.0, 50e-9, np.nan), (0.0, 50e-9, None), (0.0, 50e-9, np.ones(7))])
def test_mean_power_garbled(start, stop, volts):
    time = grid(100e-9)
    with pytest.raises(MeasureError):
        measure.mean_power(time, np.full_like(time, -1e-3), volts, start, stop)


# tones

def ripple(time, drift=2e5):
    return (0.9 + drift * time + 1e-3 * np.sin(2 * math.pi * 50e6 * time + 0.4)
            + 10e-3 * np.sin(2 * math.pi * 25e6 * time + 1.3))


@pytest.mark.parametrize("stop", [800e-9, 820e-9])
def test_small_tone_beside_a_large_one(stop):
    time = grid(1e-6, step=50e-12)
    values = ripple(time)
    assert measure.tone_amplitude(time, values, 50e6, 0.0, stop) == pytest.approx(1e-3, rel=0.01)
    assert measure.tone_amplitude(time, values, 25e6, 0.0, stop) == pytest.approx(10e-3, rel=0.01)


def test_tone_window_inside_the_run():
    time = grid(1e-6, step=50e-12)
    values = ripple(time, drift=-5e5)
    assert measure.tone_amplitude(time, values, 50e6, 123.4e-9, 923.4e-9) == pytest.approx(1e-3, rel=0.01)


def test_absent_tone_reads_small():
    time = grid(1e-6, step=50e-12)
    assert measure.tone_amplitude(time, ripple(time), 75e6, 0.0, 800e-9) < 1e-5


def test_tone_needs_a_whole_period():
    time = grid(1e-6, step=50e-12)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, ripple(time), 50e6, 0.0, 15e-9)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, ripple(time), 0.0, 0.0, 800e-9)


# spurs

def test_spur_dbc():
    # 10 mV of ripple at 50 MHz on 180 MHz/V gives a deviation ratio of 0.018
    assert measure.spur_dbc(180e6, 10e-3, 50e6) == pytest.approx(-34.894, abs=1e-3)
    assert measure.spur_dbc(180e6, 10e-3, 25e6) == pytest.approx(-28.874, abs=1e-3)


@pytest.mark.parametrize("arguments", [(180e6, 0.0, 25e6), (180e6, 1e-3, 0.0), (0.0, 1e-3, 25e6),
                                       (180e6, np.nan, 25e6), (None, 1e-3, 25e6), (180e6, -1e-3, 25e6)])
def test_spur_dbc_garbled(arguments):
    with pytest.raises(MeasureError):
        measure.spur_dbc(*arguments)


# settled figures

def settled(values, start=0.0):
    """Comparisons alternating rise and fall, with the given errors, every half period."""
    return [("rise" if index % 2 == 0 else "fall", start + index * PERIOD / 2, value) for index, value in enumerate(values)]


def test_side_means_keep_edges_apart():
    errors = comparisons(30e-12, -70e-12, count=40)
    assert measure.side_means(errors) == pytest.approx((30e-12, -70e-12), abs=1e-18)
    assert measure.side_means(comparisons(-70e-12, 30e-12, count=40)) == pytest.approx((-70e-12, 30e-12), abs=1e-18)


def test_drift_is_signed():
    errors = settled([10e-12] * 10 + [22e-12] * 10)
    assert measure.drift(errors) == pytest.approx(12e-12, abs=1e-18)
    assert measure.drift(settled([22e-12] * 10 + [10e-12] * 10)) == pytest.approx(-12e-12, abs=1e-18)


def test_scatter_ignores_a_steady_offset_and_a_slow_ramp():
    assert measure.scatter(comparisons(40e-12, -40e-12, count=40)) == pytest.approx(0.0, abs=1e-18)
    ramp = settled(np.linspace(0, 4e-12, 40))
    assert measure.scatter(ramp) < 0.2e-12


def test_scatter_of_alternating_comparisons():
    # each edge alternates +-5 ps about its mean, so successive differences are 10 ps
    values = [5e-12, 0.0, -5e-12, 0.0] * 10
    assert measure.scatter(settled(values)) == pytest.approx(np.sqrt(100e-24 / 2 / 2), rel=1e-9)


def test_wander_of_group_means():
    values = [0.0] * 10 + [8e-12] * 10 + [-3e-12] * 10 + [1e-12] * 10
    assert measure.wander(settled(values), 40, 10) == pytest.approx(11e-12, abs=1e-18)


@pytest.mark.parametrize("count, group", [(40, 40), (30, 20), (40, 1)])
def test_wander_needs_whole_groups(count, group):
    with pytest.raises(MeasureError):
        measure.wander(settled([0.0] * 40), count, group)


def test_settling_time_after_the_last_excursion():
    values = [2e-9 * 0.8 ** index for index in range(60)]
    errors = settled(values)
    found = measure.settling_time(errors, 25e-12)
    last_outside = max(index for index, value in enumerate(values) if value > 25e-12)
    assert found == pytest.approx(errors[last_outside + 1][1])


def test_settling_time_fails_when_the_end_is_outside():
    errors = settled([0.0] * 39 + [100e-12])
    with pytest.raises(MeasureError):
        measure.settling_time(errors, 25e-12)


# static phase by charge balance

ICP = 6.2e-6


def test_settled_errors_duty_difference_with_an_ideal_pump():
    rise, fall = measure.settled_errors(0.0, 0.0, 450e-12)
    assert rise == pytest.approx(-225e-12, abs=1e-18)
    assert fall == pytest.approx(225e-12, abs=1e-18)


def test_settled_errors_opposite_zero_charge_errors_cancel():
    assert measure.settled_errors(250e-12, -250e-12, 0.0) == pytest.approx((0.0, 0.0), abs=1e-18)
    assert measure.settled_errors(-250e-12, 250e-12, 0.0) == pytest.approx((0.0, 0.0), abs=1e-18)


def test_settled_errors_unequal_in_both_orders():
    assert measure.settled_errors(60e-12, 20e-12, 0.0) == pytest.approx((40e-12, 40e-12), abs=1e-18)
    assert measure.settled_errors(20e-12, 60e-12, 100e-12) == pytest.approx((-10e-12, 90e-12), abs=1e-18)


@pytest.mark.parametrize("bad", [None, "x", float("nan"), float("inf")])
def test_settled_errors_garbled(bad):
    with pytest.raises(MeasureError):
        measure.settled_errors(bad, 0.0, 0.0)


def charges_for(offsets, count=20):
    """Comparisons over a spread of errors with an ideal pump offset per edge."""
    found = []
    for index in range(count):
        kind = "rise" if index % 2 == 0 else "fall"
        error = 2e-9 * (1 - index / count) - 300e-12
        found.append((kind, index * PERIOD / 2, error, ICP * (error - offsets[kind])))
    return found


def test_zero_charge_errors_per_edge():
    rise, fall = measure.zero_charge_errors(charges_for({"rise": 30e-12, "fall": -50e-12}))
    assert rise == pytest.approx(30e-12, abs=1e-16)
    assert fall == pytest.approx(-50e-12, abs=1e-16)
    rise, fall = measure.zero_charge_errors(charges_for({"rise": -50e-12, "fall": 30e-12}))
    assert (rise, fall) == pytest.approx((-50e-12, 30e-12), abs=1e-16)


def test_zero_charge_errors_garbled():
    good = charges_for({"rise": 0.0, "fall": 0.0})
    with pytest.raises(MeasureError):
        measure.zero_charge_errors(good[:4])
    with pytest.raises(MeasureError):
        measure.zero_charge_errors([(kind, at, 1e-9, moved) for kind, at, _, moved in good])
    with pytest.raises(MeasureError):
        measure.zero_charge_errors([(kind, at, error, -moved) for kind, at, error, moved in good])
    with pytest.raises(MeasureError):
        measure.zero_charge_errors([(kind, at) for kind, at, _, _ in good])


def edge_wave(time, rises, falls):
    """A clock with 200 ps linear edges whose mid-level crossings are the given times."""
    corners, levels = [], []
    for rise, fall in zip(rises, falls):
        corners += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners, levels, left=0.0, right=0.0)


def duty_loop(excess, zero=0.0, cycles=12):
    """Reference, feedback and an ideal pump's filter charge over a decaying phase error.

    The feedback is high excess longer than the reference; every comparison moves
    ICP·(error - zero) onto the filter at its reference edge.
    """
    time = grid(cycles * PERIOD + 10e-9, step=20e-12)
    ref_rises = 5e-9 + PERIOD * np.arange(cycles)
    ref_falls = ref_rises + PERIOD / 2
    errors = 1.5e-9 * 0.8 ** np.arange(2 * cycles)
    fb_rises = ref_rises + errors[0::2]
    fb_falls = ref_falls + errors[0::2] + excess
    reference = edge_wave(time, ref_rises, ref_falls)
    feedback = edge_wave(time, fb_rises, fb_falls)
    steps = np.sort(np.concatenate([ref_rises, ref_falls]))
    moved = ICP * (np.concatenate([np.column_stack([errors[0::2], errors[0::2] + excess]).ravel()]) - zero)
    charge = np.array([np.sum(moved[steps <= at]) for at in time])
    return time, reference, feedback, charge


def test_static_phase_of_a_longer_fb_high_time():
    time, reference, feedback, charge = duty_loop(450e-12)
    errors = measure.phase_errors(time, reference, time, feedback, VDD / 2)
    charges = measure.comparison_charges(time, charge, errors, PERIOD / 4)
    zero_rise, zero_fall = measure.zero_charge_errors(charges)
    assert (zero_rise, zero_fall) == pytest.approx((0.0, 0.0), abs=1e-15)
    excess = measure.high_excess(time, reference, time, feedback, VDD / 2)
    assert excess == pytest.approx(450e-12, abs=1e-15)
    rise, fall = measure.settled_errors(zero_rise, zero_fall, excess)
    assert rise == pytest.approx(-225e-12, abs=1e-15)
    assert fall == pytest.approx(225e-12, abs=1e-15)


def test_static_phase_of_a_pump_offset():
    time, reference, feedback, charge = duty_loop(0.0, zero=40e-12)
    errors = measure.phase_errors(time, reference, time, feedback, VDD / 2)
    zero_rise, zero_fall = measure.zero_charge_errors(measure.comparison_charges(time, charge, errors, PERIOD / 4))
    assert (zero_rise, zero_fall) == pytest.approx((40e-12, 40e-12), abs=1e-15)
    assert measure.high_excess(time, reference, time, feedback, VDD / 2) == pytest.approx(0.0, abs=1e-15)


def test_high_excess_in_both_orders():
    time = grid(400e-9)
    reference = clock(time)
    feedback = clock(time, fall_shift=300e-12)
    assert measure.high_excess(time, reference, time, feedback, VDD / 2) == pytest.approx(300e-12, abs=1e-15)
    assert measure.high_excess(time, feedback, time, reference, VDD / 2) == pytest.approx(-300e-12, abs=1e-15)


def test_high_excess_needs_whole_cycles():
    time = grid(400e-9)
    with pytest.raises(MeasureError):
        measure.high_excess(time, clock(time), time, np.zeros_like(time), VDD / 2)


def test_comparison_charges_drop_windows_past_the_ends():
    time = grid(200e-9)
    charge = 1e-15 * time / 1e-9
    errors = settled([100e-12] * 10, start=5e-9)
    found = measure.comparison_charges(time, charge, errors, PERIOD / 4)
    assert [at for _, at, _, _ in found] == pytest.approx([item[1] for item in errors if item[1] >= 10e-9 and item[1] <= 190e-9])
    assert all(moved == pytest.approx(20e-15, rel=1e-9) for _, _, _, moved in found)
    with pytest.raises(MeasureError):
        measure.comparison_charges(time, charge, settled([0.0] * 2, start=195e-9), PERIOD / 4)


# the transistor run's count and sign

def test_correction_closes_and_shrinks():
    charges = charges_for({"rise": 0.0, "fall": 0.0})
    assert measure.correction_ok(charges) == 1


def test_correction_of_the_wrong_sign():
    charges = [(kind, at, error, -moved) for kind, at, error, moved in charges_for({"rise": 0.0, "fall": 0.0})]
    assert measure.correction_ok(charges) == 0


def test_correction_that_does_not_shrink():
    charges = [(kind, at, 1e-9 + 10e-12 * index, ICP * (1e-9 + 10e-12 * index))
               for index, (kind, at, _, _) in enumerate(charges_for({"rise": 0.0, "fall": 0.0}))]
    assert measure.correction_ok(charges) == 0


def test_correction_needs_enough_comparisons():
    with pytest.raises(MeasureError):
        measure.correction_ok(charges_for({"rise": 0.0, "fall": 0.0})[:6])
    with pytest.raises(MeasureError):
        measure.correction_ok([("rise", 0.0, 1e-9)] * 10)


def test_cycles_per_period_counts_the_clock():
    clock_edges = 1.25e-9 * np.arange(200)
    fb = 40e-9 * np.arange(1, 5) + 0.3e-9
    assert measure.cycles_per_period(clock_edges, fb) == [32, 32, 32]
    missing = np.delete(clock_edges, 80)
    assert measure.cycles_per_period(missing, fb) == [32, 31, 32]


@pytest.mark.parametrize("fb", [[40e-9], [80e-9, 40e-9], [10e-9, 300e-9]])
def test_cycles_per_period_garbled(fb):
    with pytest.raises(MeasureError):
        measure.cycles_per_period(1.25e-9 * np.arange(200), fb)


# agreement of two responses

def test_agreement_takes_the_largest_difference():
    reference = settled([2e-9, 1.8e-9, 1.5e-9, 1.0e-9])
    other = settled([2e-9, 1.7e-9, 1.6e-9, 0.7e-9])
    assert measure.agreement(reference, other) == pytest.approx(15.0, rel=1e-9)
    assert measure.agreement(other, reference) == pytest.approx(15.0, rel=1e-9)


def test_agreement_over_the_shorter_response():
    reference = settled([1e-9, 0.5e-9, 0.2e-9, 0.1e-9])
    assert measure.agreement(reference, settled([1e-9, 0.4e-9])) == pytest.approx(10.0, rel=1e-9)


def test_agreement_garbled():
    with pytest.raises(MeasureError):
        measure.agreement(settled([1e-9, 0.5e-9]), settled([0.5e-9, 1e-9])[::-1])
    with pytest.raises(MeasureError):
        measure.agreement(settled([0.0, 0.5e-9]), settled([0.0, 0.5e-9]))
    with pytest.raises(MeasureError):
        measure.agreement(settled([1e-9]), settled([1e-9, 0.5e-9]))


def test_zero_crossing_interpolates():
    errors = settled([2e-9, 1e-9, 300e-12, -100e-12, -200e-12])
    assert measure.zero_crossing(errors) == pytest.approx(2.75 * PERIOD / 2, rel=1e-9)
    errors = settled([-2e-9, -1e-9, 100e-12])
    assert measure.zero_crossing(errors) == pytest.approx((1 + 1e-9 / 1.1e-9) * PERIOD / 2, rel=1e-9)


def test_zero_crossing_needs_a_sign_change():
    with pytest.raises(MeasureError):
        measure.zero_crossing(settled([2e-9, 1e-9, 0.5e-9]))
    with pytest.raises(MeasureError):
        measure.zero_crossing(settled([0.0, 1e-9]))


def test_counted_gain_known_answer():
    assert measure.counted_gain(600e6, 800e6, 1000e6) == pytest.approx(0.5, rel=1e-12)
    assert measure.counted_gain(700e6, 800e6, 960e6) == pytest.approx(0.325, rel=1e-12)


def test_counted_gain_divides_by_the_middle_tap():
    assert measure.counted_gain(600e6, 900e6, 1000e6) == pytest.approx(400 / 900, rel=1e-12)


@pytest.mark.parametrize("taps", [(1000e6, 800e6, 600e6), (800e6, 600e6, 1000e6), (600e6, 1000e6, 800e6),
                                  (600e6, 600e6, 1000e6)])
def test_counted_gain_needs_rising_taps(taps):
    with pytest.raises(MeasureError):
        measure.counted_gain(*taps)


@pytest.mark.parametrize("taps", [(0.0, 800e6, 1000e6), (-600e6, 800e6, 1000e6), (600e6, float("nan"), 1000e6),
                                  (600e6, 800e6, float("inf")), (None, 800e6, 1000e6), ("fast", 800e6, 1000e6)])
def test_counted_gain_garbled(taps):
    with pytest.raises(MeasureError):
        measure.counted_gain(*taps)
