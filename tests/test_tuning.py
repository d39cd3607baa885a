import math

import numpy as np
import pytest

from julock import trim, tuning

VOLTS = np.linspace(0.5, 1.3, 7)


def straight(centre, slope):
    return centre + slope * (VOLTS - 0.9)


def test_straight_curve_gives_its_slope_and_voltage():
    vctrl, kvco = tuning.lock_point(VOLTS, straight(700e6, 250e6), 725e6)
    assert vctrl == pytest.approx(1.0)
    assert kvco == pytest.approx(250e6)


def test_bent_curve_gives_the_local_slope():
    hertz = 600e6 + 300e6 * (VOLTS - 0.5) - 100e6 * (VOLTS - 0.5) ** 2
    vctrl, kvco = tuning.lock_point(VOLTS, hertz, 700e6)
    expected = 0.5 + (3 - math.sqrt(9 - 4)) / 2
    assert vctrl == pytest.approx(expected, rel=1e-9)
    assert kvco == pytest.approx(300e6 - 200e6 * (expected - 0.5), rel=1e-9)


def test_target_outside_the_band_is_none():
    hertz = straight(700e6, 250e6)
    assert tuning.lock_point(VOLTS, hertz, hertz[0] - 1) is None
    assert tuning.lock_point(VOLTS, hertz, hertz[-1] + 1) is None
    assert tuning.lock_point(VOLTS, hertz, hertz[-1])[0] == pytest.approx(1.3)


def test_known_slope_gives_known_code():
    # 250 MHz/V at 750 MHz and 1.8 V is g = 0.2, code 7
    table = {4: straight(750e6, 250e6)}
    points = tuning.lock_points(VOLTS, table, 1.8, ratios=[15])
    assert len(points) == 1
    assert points[0]["gain"] == pytest.approx(0.2)
    assert points[0]["code"] == 7
    assert tuning.margin(points) == 7
    # with six fixed units, 0.64 of the slope takes the top code and a third of it passes the top
    points = tuning.lock_points(VOLTS, {4: straight(750e6, 160e6)}, 1.8, ratios=[15])
    assert points[0]["code"] == 15
    assert tuning.margin(points) == 0
    points = tuning.lock_points(VOLTS, {4: straight(750e6, 250e6 / 3)}, 1.8, ratios=[15])
    assert points[0]["code"] == 34
    assert tuning.margin(points) == -19


def test_every_band_that_holds_a_ratio_counts():
    table = {band: straight(560e6 * 1.11 ** band, 0.33 * 560e6 * 1.11 ** band) for band in range(8)}
    points = tuning.lock_points(VOLTS, table, 1.8)
    for ratio in tuning.RATIOS:
        target = 50e6 * ratio
        bands = {point["band"] for point in points if point["ratio"] == ratio}
        expected = {band for band in table if table[band][0] <= target <= table[band][-1]}
        assert bands == expected and bands


def test_margin_is_the_least_in_either_order():
    low = {"code": 2}
    high = {"code": 12}
    middle = {"code": 7}
    assert tuning.margin([low, middle, high]) == 2
    assert tuning.margin([high, middle, low]) == 2
    assert tuning.margin([{"code": 13}, {"code": 3}]) == 2
    assert tuning.margin([{"code": 3}, {"code": 14}]) == 1
    assert tuning.margin([{"code": 14}, {"code": 3}]) == 1
    assert tuning.margin([{"code": -2}, {"code": 7}]) == -2
    assert tuning.margin([{"code": 7}, {"code": 18}]) == -3


def test_loop_band_is_nearest_at_half_supply():
    table = {band: straight(600e6 + 80e6 * band, 200e6) for band in range(4)}
    assert tuning.loop_band(VOLTS, table, 1.8, 800e6) == 2
    assert tuning.loop_band(VOLTS, table, 1.8, 770e6) == 2
    assert tuning.loop_band(VOLTS, table, 1.8, 715e6) == 1
    assert tuning.loop_band(VOLTS, table, 1.8, 610e6) == 0
    # the middle is read at VDD/2 of the supply given
    assert tuning.loop_band(VOLTS, table, 1.0, 700e6) == 2


def test_code_at_a_missing_band_fails():
    points = tuning.lock_points(VOLTS, {4: straight(750e6, 250e6)}, 1.8, ratios=[15])
    assert tuning.code_at(points, 4, 15) == 7
    with pytest.raises(ValueError):
        tuning.code_at(points, 5, 15)
    with pytest.raises(ValueError):
        tuning.code_at(points, 4, 16)


def test_empty_table_fails():
    with pytest.raises(ValueError, match="empty"):
        tuning.lock_points(VOLTS, {}, 1.8)
    with pytest.raises(ValueError, match="empty"):
        tuning.loop_band(VOLTS, {}, 1.8, 800e6)


def test_short_or_mismatched_curve_fails():
    with pytest.raises(ValueError, match="three or more"):
        tuning.lock_point(VOLTS[:2], straight(700e6, 200e6)[:2], 700e6)
    with pytest.raises(ValueError, match="three or more"):
        tuning.lock_point(VOLTS, straight(700e6, 200e6)[:5], 700e6)


def test_nan_in_the_table_fails():
    hertz = straight(700e6, 200e6)
    hertz[3] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        tuning.lock_points(VOLTS, {3: hertz}, 1.8)


def test_falling_curve_fails():
    with pytest.raises(ValueError, match="rise"):
        tuning.lock_point(VOLTS, straight(700e6, -200e6), 700e6)


def test_ratio_no_band_holds_fails():
    with pytest.raises(ValueError, match="no band holds 600 MHz"):
        tuning.lock_points(VOLTS, {5: straight(800e6, 275e6)}, 1.8)


def test_no_points_fails():
    with pytest.raises(ValueError):
        tuning.margin([])


def test_codes_use_the_trim_rule():
    table = {4: straight(750e6, 240e6)}
    point = tuning.lock_points(VOLTS, table, 1.71, ratios=[15])[0]
    assert point["code"] == trim.code_from_kvco(240e6, 750e6, 1.71)[0]
