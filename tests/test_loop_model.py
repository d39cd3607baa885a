import math
from dataclasses import replace

import numpy as np
import pytest

from model.loop import CORNERS, NOMINAL, Loop, budget


# Kd = 10 uA/rad, Ko = 1e9 rad/s/V, N = 10, C1 = 1 nF: wn = 1e6 rad/s, and R = 2 kOhm gives zeta = 1
CRITICAL = Loop(icp=math.pi * 10e-6, kvco=1e9 / (2 * math.pi), n=10, r=2e3, c1=1e-9, c2=0.0)


def test_critical_loop_by_hand():
    assert CRITICAL.kd == pytest.approx(10e-6)
    assert CRITICAL.wn == pytest.approx(1e6)
    assert CRITICAL.zeta == pytest.approx(1.0)

    # |H|^2 = (1 + 4x^2)/(1 + x^2)^2 peaks at x^2 = 1/2 with 4/3
    assert CRITICAL.peaking_db() == pytest.approx(10 * math.log10(4 / 3), abs=1e-3)

    # w3dB = wn sqrt(3 + sqrt(10)) for zeta = 1
    assert CRITICAL.bandwidth_hz() == pytest.approx(1e6 * math.sqrt(3 + math.sqrt(10)) / (2 * math.pi), rel=1e-4)

    # |G| = 1 at x^4 = 1 + 4x^2, so the margin is atan(2 sqrt(2 + sqrt 5))
    assert CRITICAL.phase_margin() == pytest.approx(math.degrees(math.atan(2 * math.sqrt(2 + math.sqrt(5)))), abs=0.01)

    assert CRITICAL.slow_pole_tau() == pytest.approx(1e-6, rel=1e-4)


def test_critical_step_by_hand():
    times, error = CRITICAL.step_error(1.0, 10e-6)
    expected = (1 - 1e6 * times) * np.exp(-1e6 * times)
    assert np.max(np.abs(error - expected)) < 1e-6

    # (wn t - 1) exp(-wn t) = 0.01 at wn t = 6.26654
    assert CRITICAL.settling_time(step=2e-9, tolerance=20e-12) == pytest.approx(6.26654e-6, rel=1e-4)


def test_overdamped_step_matches_two_exponentials():
    loop = Loop(icp=math.pi * 10e-6, kvco=1e9 / (2 * math.pi), n=10, r=4e3, c1=1e-9, c2=0.0)
    fast, slow = sorted(np.roots([1, 2 * loop.zeta * loop.wn, loop.wn ** 2]).real)
    times, error = loop.step_error(2e-9, 20e-6)
    expected = 2e-9 * (fast * np.exp(fast * times) - slow * np.exp(slow * times)) / (fast - slow)
    assert np.max(np.abs(error - expected)) < 1e-15
    assert loop.slow_pole_tau() == pytest.approx(-1 / slow, rel=1e-6)


def test_dual_detector_doubles_gain():
    single = Loop(icp=NOMINAL.icp, kvco=NOMINAL.kvco, n=NOMINAL.n, r=NOMINAL.r, c1=NOMINAL.c1, c2=NOMINAL.c2,
                  comparisons=1)
    assert NOMINAL.kd == pytest.approx(2 * single.kd)
    assert NOMINAL.kd == pytest.approx(NOMINAL.icp / math.pi)
    assert NOMINAL.fn == pytest.approx(math.sqrt(2) * single.fn)

    doubled = Loop(icp=2 * NOMINAL.icp, kvco=NOMINAL.kvco, n=NOMINAL.n, r=NOMINAL.r, c1=NOMINAL.c1, c2=NOMINAL.c2,
                   comparisons=1)
    assert doubled.bandwidth_hz() == pytest.approx(NOMINAL.bandwidth_hz(), rel=1e-6)
    assert single.bandwidth_hz() < 0.8 * NOMINAL.bandwidth_hz()


def test_nominal_loop():
    # fn and zeta by hand: Kd Ko / (N C1) = (9.5u/pi)(2pi 180M)/(32 40p)
    wn = math.sqrt(9.5e-6 / math.pi * 2 * math.pi * 180e6 / (32 * 40e-12))
    assert NOMINAL.fn == pytest.approx(wn / (2 * math.pi), rel=1e-9)
    assert NOMINAL.fn == pytest.approx(260.2e3, rel=1e-3)
    assert NOMINAL.zeta == pytest.approx(43e3 * 40e-12 * wn / 2, rel=1e-9)
    assert NOMINAL.zeta == pytest.approx(1.406, abs=1e-3)

    figures = NOMINAL.summary()
    assert figures["bw_mhz"] == pytest.approx(1.0, abs=0.01)
    assert figures["peaking_db"] == pytest.approx(0.87, abs=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(69.1, abs=0.2)
    assert figures["slow_tau_us"] == pytest.approx(1.466, abs=0.005)


def test_ripple_pole_lowers_margin_and_raises_bandwidth():
    bare = Loop(icp=NOMINAL.icp, kvco=NOMINAL.kvco, n=NOMINAL.n, r=NOMINAL.r, c1=NOMINAL.c1, c2=0.0)

    # without C2 the margin is atan(wc R C1); the pole at 1/(R Cs) takes atan(wc R Cs) off it
    crossover = 2 * math.pi * NOMINAL.crossover_hz()
    series = NOMINAL.c1 * NOMINAL.c2 / (NOMINAL.c1 + NOMINAL.c2)
    margin = math.degrees(math.atan(crossover * NOMINAL.r * NOMINAL.c1) - math.atan(crossover * NOMINAL.r * series))
    assert NOMINAL.phase_margin() == pytest.approx(margin, abs=1e-6)
    assert NOMINAL.phase_margin() < bare.phase_margin() - 10
    assert NOMINAL.bandwidth_hz() > bare.bandwidth_hz()


def test_transfer_limits():
    assert abs(NOMINAL.closed_loop(1.0)) == pytest.approx(1.0, abs=1e-6)
    assert abs(NOMINAL.error_transfer(1.0)) < 1e-6
    assert abs(NOMINAL.closed_loop(1e9)) < 1e-3
    times, error = NOMINAL.step_error(2e-9, 20e-6)
    assert error[0] == pytest.approx(2e-9)
    assert abs(error[-1]) < 1e-12


def test_corners_scale_with_rc():
    slow = NOMINAL.at_corner(*CORNERS["ss"])
    fast = NOMINAL.at_corner(*CORNERS["ff"])
    assert slow.icp * slow.r == pytest.approx(NOMINAL.icp * NOMINAL.r)
    assert slow.fn == pytest.approx(NOMINAL.fn / math.sqrt(1.21 * 1.115))
    assert fast.fn == pytest.approx(NOMINAL.fn / math.sqrt(0.83 * 0.885))
    assert slow.slow_pole_tau() > NOMINAL.slow_pole_tau() > fast.slow_pole_tau()
    assert slow.settling_time() > NOMINAL.settling_time() > fast.settling_time()


def test_settling_is_independent_of_step_sign():
    assert NOMINAL.settling_time(step=-2e-9) == pytest.approx(NOMINAL.settling_time(step=2e-9), rel=1e-9)


@pytest.mark.parametrize("field, value", [("icp", 0.0), ("kvco", -1.0), ("r", float("nan")), ("c2", -1e-12),
                                          ("comparisons", 4)])
def test_bad_parameters_fail(field, value):
    values = dict(icp=9.5e-6, kvco=180e6, n=32, r=43e3, c1=40e-12, c2=1.3e-12)
    values[field] = value
    with pytest.raises(ValueError):
        Loop(**values)


def test_bad_tolerance_fails():
    with pytest.raises(ValueError):
        NOMINAL.settling_time(step=2e-9, tolerance=3e-9)
    with pytest.raises(ValueError):
        NOMINAL.settling_time(step=2e-9, tolerance=0.0)


def test_budget_without_error_spans_the_corners():
    figures = [NOMINAL.at_corner(*scales) for scales in CORNERS.values()]
    low, high, peaking = budget(NOMINAL, 0.0)
    assert low == pytest.approx(min(loop.bandwidth_hz() for loop in figures))
    assert high == pytest.approx(max(loop.bandwidth_hz() for loop in figures))
    assert peaking == pytest.approx(max(loop.peaking_db() for loop in figures))


def test_budget_of_the_former_trim():
    # half step 3.1%, counted gain 1% and chord 10%: 0.85 to 1.18 MHz and 1.21 dB, low and peaking at
    # ff with the product low, high at ss with the product high
    low, high, peaking = budget(NOMINAL, 0.141)
    assert low == pytest.approx(0.847e6, rel=2e-3)
    assert high == pytest.approx(1.179e6, rel=2e-3)
    assert peaking == pytest.approx(1.21, abs=0.01)
    ff = NOMINAL.at_corner(*CORNERS["ff"])
    assert low == pytest.approx(replace(ff, icp=ff.icp * 0.859).bandwidth_hz())


def test_budget_widens_with_the_error_in_either_corner_order():
    narrow, wide = budget(NOMINAL, 0.141), budget(NOMINAL, 0.193)
    assert wide[0] < narrow[0] and wide[1] > narrow[1] and wide[2] > narrow[2]
    reversed_corners = dict(reversed(list(CORNERS.items())))
    assert budget(NOMINAL, 0.193, reversed_corners) == pytest.approx(wide)
    # one corner alone gives a narrower span than all three
    ss = budget(NOMINAL, 0.193, {"ss": CORNERS["ss"]})
    assert ss[0] > wide[0] and ss[1] == pytest.approx(wide[1])


@pytest.mark.parametrize("error", [-0.1, 1.0, float("nan")])
def test_budget_refuses_a_garbled_error(error):
    with pytest.raises(ValueError):
        budget(NOMINAL, error)


def test_budget_needs_corners():
    with pytest.raises(ValueError):
        budget(NOMINAL, 0.1, {})


TRACKED = replace(NOMINAL, track_hz=2e3)


def test_tracking_adds_a_zero_at_its_unity_gain_and_a_pole_at_zero():
    for f in (500.0, 2e3, 20e3, 1e6):
        assert TRACKED.open_loop(f) / NOMINAL.open_loop(f) == pytest.approx(1 + 2e3 / (1j * f))
    # the tracking pole of the closed loop sits at the tracker's unity gain, the loop's high gain there
    assert TRACKED.slow_pole_tau() == pytest.approx(1 / (2 * math.pi * 2e3), rel=2e-3)
    fast = sorted(TRACKED.poles().real)[:3]
    assert fast == pytest.approx(sorted(NOMINAL.poles().real), rel=0.01)


def test_tracking_at_one_to_five_hundred_barely_moves_the_loop():
    assert TRACKED.bandwidth_hz() == pytest.approx(NOMINAL.bandwidth_hz(), rel=0.005)
    assert TRACKED.bandwidth_hz() > NOMINAL.bandwidth_hz()
    assert 0 < TRACKED.peaking_db() - NOMINAL.peaking_db() < 0.1
    assert TRACKED.settling_time() == pytest.approx(NOMINAL.settling_time(), rel=0.02)


def test_tracked_step_matches_its_residues():
    denominator = TRACKED.characteristic()
    numerator = np.array([TRACKED.r * TRACKED.c1 * TRACKED.c2, TRACKED.c1 + TRACKED.c2, 0.0, 0.0])
    poles = np.roots(denominator)
    slope = np.polyder(denominator)
    times, error = TRACKED.step_error(1.0, 200e-6, points=4001)
    expected = sum(np.polyval(numerator, pole) / np.polyval(slope, pole) * np.exp(pole * times) for pole in poles).real
    assert np.max(np.abs(error - expected)) < 1e-9
    assert error[0] == pytest.approx(1.0)
    # the tracking pole leaves a small tail that decays at the tracker's unity gain
    tail = error[times >= 20e-6]
    assert 0 < np.max(np.abs(tail)) < 1e-4
    assert tail[-1] / tail[0] == pytest.approx(math.exp(-2 * math.pi * 2e3 * 180e-6), rel=0.01)


@pytest.mark.parametrize("value", [-1.0, float("nan"), float("inf")])
def test_bad_tracking_fails(value):
    with pytest.raises(ValueError):
        replace(NOMINAL, track_hz=value)
