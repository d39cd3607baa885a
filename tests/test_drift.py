import math

import numpy as np
import pytest

from julock import drift, ring, trim
from model.loop import Loop

HEADER = "* ss\n.include x.spice\n.option seed=1 \n.temp 125\n.param vdd=1.71\n"


def test_header_takes_the_new_temperature_and_supply():
    text = drift.header_at(HEADER, -40, 1.89)
    assert ".temp -40\n" in text and ".param vdd=1.89\n" in text
    assert ".temp 125" not in text and "1.71" not in text
    assert text.startswith("* ss\n.include x.spice\n")


@pytest.mark.parametrize("text", [HEADER.replace(".temp 125\n", ""), HEADER.replace(".param vdd=1.71\n", ""),
                                  HEADER + ".temp 27\n"])
def test_header_without_one_temperature_and_supply_fails(text):
    with pytest.raises(ValueError, match="times, not once"):
        drift.header_at(text, 27, 1.8)


def parabola(volts):
    return 500e6 + 400e6 * (volts - 0.5) - 60e6 * (volts - 0.5) ** 2


@pytest.mark.parametrize("target", [560e6, 700e6, 780e6, 840e6])
def test_lock_estimate_meets_the_parabola_inside_and_beyond_the_taps(target):
    volts = np.array([0.6, 0.9, 1.2])
    vctrl = drift.estimate_lock(volts, parabola(volts), target)
    assert parabola(vctrl) == pytest.approx(target, rel=1e-9)
    assert 0.5 < vctrl < 1.6


@pytest.mark.parametrize("hertz", [[700e6, 650e6, 800e6], [700e6, 800e6], [700e6, float("nan"), 800e6]])
def test_lock_estimate_of_a_garbled_band_fails(hertz):
    with pytest.raises(ValueError):
        drift.estimate_lock([0.6, 0.9, 1.2][:len(hertz)], hertz, 750e6)


def test_margin_is_signed_and_takes_the_nearer_end():
    assert drift.margin(0.58, 1.8) == pytest.approx(0.08)
    assert drift.margin(1.22, 1.8) == pytest.approx(0.08)
    assert drift.margin(1.0, 1.71) == pytest.approx(0.21)
    assert drift.margin(0.45, 1.8) == pytest.approx(-0.05)
    assert drift.margin(1.36, 1.8) == pytest.approx(-0.06)


def test_response_is_the_dual_detector_loop_with_the_ring_beside_c2():
    filter_values = (43e3, 40e-12, 1.3e-12)
    bandwidth, peaking = drift.response(9.5e-6, 180e6, 800e6, filter_values, 0.4e-12)
    loop = Loop(icp=9.5e-6, kvco=180e6, n=32, r=43e3, c1=40e-12, c2=1.7e-12, comparisons=2)
    assert bandwidth == pytest.approx(loop.bandwidth_hz(), rel=1e-9)
    assert peaking == pytest.approx(loop.peaking_db(), rel=1e-9)
    single = Loop(icp=9.5e-6, kvco=180e6, n=32, r=43e3, c1=40e-12, c2=1.7e-12, comparisons=1)
    assert bandwidth > 1.4 * single.bandwidth_hz()
    # at 600 MHz N is 24, so the same product gives a wider loop
    assert drift.response(9.5e-6, 180e6, 600e6, filter_values, 0.4e-12)[0] > 1.2 * bandwidth


def calibration(scale, gain_shift=0.0):
    """Bands 1.11 apart whose speed scales with temperature, and gains that follow it."""
    middle = {band: 480e6 * scale * 1.11 ** band for band in ring.BANDS}
    gain = {band: 0.22 + gain_shift + 0.005 * band for band in ring.BANDS}
    icp = tuple(0.6e-6 * (6 + code) * (1 + gain_shift) for code in range(16))
    return {"middle": middle, "gain": gain, "icp": icp, "filter": (40e3, 40e-12, 2e-12), "ring_load": 0.4e-12}


@pytest.fixture
def calibrations():
    found = {}
    for vdd in drift.SUPPLIES:
        found[vdd, -40.0] = calibration(1.10, 0.04)
        found[vdd, 125.0] = calibration(0.92)
    return found


def test_plan_holds_the_band_of_the_first_extreme_and_searches_afresh_after_a_ratio_change(calibrations):
    cases, wanted = drift.plan(calibrations)
    assert len(cases) == 16
    held = [case for case in cases if case["kind"] == drift.HELD]
    changed = [case for case in cases if case["kind"] == drift.RATIO_CHANGE]
    assert len(held) == len(changed) == 8
    for case in held:
        first = calibrations[case["vdd"], case["first"]]
        assert case["band"] == ring.search_rule(first["middle"], case["target"])
        assert case["gain"] == first["gain"][case["band"]]
        assert (case["vdd"], case["other"], case["band"], case["target"]) in wanted
        assert (case["vdd"], case["first"], case["band"], case["target"]) in wanted
    for case in changed:
        other = calibrations[case["vdd"], case["other"]]
        assert case["band"] == ring.search_rule(other["middle"], case["target"])
        # the stale table: the gain counted at the first extreme
        assert case["gain"] == calibrations[case["vdd"], case["first"]]["gain"][case["band"]]
    # cold bands run faster, so cold picks a lower band than hot for the same target
    cold = next(case for case in held if case["first"] == -40.0 and case["target"] == 800e6)
    hot = next(case for case in held if case["first"] == 125.0 and case["target"] == 800e6)
    assert cold["band"] < hot["band"]


def test_plan_of_a_missing_band_fails(calibrations):
    del calibrations[1.71, 125.0]["middle"][3]
    with pytest.raises(ValueError, match="bands \\[3\\]"):
        drift.plan(calibrations)


def locks_for(wanted, kvco_cold=300e6, kvco_hot=240e6, vctrl=0.9):
    return {key: (vctrl, kvco_cold if key[1] < 0 else kvco_hot) for key in wanted}


def test_judge_trims_at_the_first_extreme_and_acts_at_the_other(calibrations):
    cases, wanted = drift.plan(calibrations)
    judged = drift.judge(cases, calibrations, locks_for(wanted))
    for case in judged:
        there = calibrations[case["vdd"], case["other"]]
        assert case["code"] == trim.code(case["gain"])[1]
        kvco = 300e6 if case["other"] < 0 else 240e6
        expected = drift.response(there["icp"][case["code"]], kvco, case["target"], there["filter"], there["ring_load"])
        assert case["bandwidth"] == pytest.approx(expected[0])
        assert case["peaking"] == pytest.approx(expected[1])
        if case["kind"] == drift.HELD:
            # cooled, the ring's gain rises by 300/240; heated it falls by the inverse
            assert case["ratio"] == pytest.approx(1.25 if case["other"] < 0 else 0.8)
        else:
            assert math.isnan(case["ratio"])
    assert drift.worst(judged)["ratio"] == pytest.approx(1.25)


def test_judge_of_a_missing_lock_point_fails(calibrations):
    cases, wanted = drift.plan(calibrations)
    locks = locks_for(wanted)
    del locks[sorted(wanted)[0]]
    with pytest.raises(KeyError):
        drift.judge(cases, calibrations, locks)


def case(kind=drift.HELD, margin=0.2, bandwidth=1.0e6, peaking=0.9, ratio=1.05):
    return {"kind": kind, "margin": margin, "bandwidth": bandwidth, "peaking": peaking, "ratio": ratio}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_each_figure_in_either_order(order):
    judged = [case(margin=0.21, bandwidth=0.72e6, peaking=1.2, ratio=0.8),
              case(margin=0.06, bandwidth=1.38e6, peaking=0.7, ratio=1.1),
              case(kind=drift.RATIO_CHANGE, margin=0.12, bandwidth=1.0e6, peaking=1.4, ratio=math.nan)][::order]
    found = drift.worst(judged)
    assert found["margin"] == pytest.approx(0.06)
    # 1.38 MHz lies farther from the centre on a log scale than 0.72 MHz
    assert found["bandwidth"] == pytest.approx(1.38e6)
    assert found["peaking"] == pytest.approx(1.4)
    assert found["ratio"] == pytest.approx(1.25)


def test_worst_bandwidth_below_the_window_is_found():
    found = drift.worst([case(bandwidth=0.6e6), case(bandwidth=1.3e6)])
    assert found["bandwidth"] == pytest.approx(0.6e6)


@pytest.mark.parametrize("judged", [[], [case(kind=drift.RATIO_CHANGE, ratio=math.nan)], [case(ratio=math.nan)]])
def test_worst_without_held_cases_fails(judged):
    with pytest.raises(ValueError):
        drift.worst(judged)


def test_search_rule_from_a_table_matches_the_counted_search():
    middle = {band: 480e6 * 1.11 ** band for band in ring.BANDS}
    assert ring.search_rule(middle, 600e6) == int(np.argmin([abs(value - 600e6) for value in middle.values()]))
    assert ring.search_rule(middle, 800e6) == int(np.argmin([abs(value - 800e6) for value in middle.values()]))
    with pytest.raises(ValueError):
        ring.search_rule(middle, 0)


def test_judge_pins_a_lock_point_past_the_supply_at_the_rail(calibrations):
    cases, wanted = drift.plan(calibrations)
    locks = {key: ((2.6 if key[1] > 0 else -3.0), 240e6) for key in wanted}
    judged = drift.judge(cases, calibrations, locks)
    for case in judged:
        assert case["vctrl"] == pytest.approx(case["vdd"] if case["other"] > 0 else 0.0)
        assert case["margin"] == pytest.approx(-0.5)
