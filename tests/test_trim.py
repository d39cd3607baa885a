import math

import pytest

from julock import trim


def test_constant_follows_the_design_product():
    exact = trim.DESIGN_PRODUCT * trim.NOMINAL_VDD / (3 * trim.UNIT_CURRENT)
    assert trim.GAIN_CONSTANT == pytest.approx(exact, rel=1e-3)


def test_nominal_gain_gives_code_7():
    assert trim.code(0.20625) == (7, 7)
    assert trim.exact_code(0.20625) == pytest.approx(4.84 / 0.20625 - 16)


def test_factor_of_two_in_gain_moves_the_code_far():
    assert trim.code(0.20625 / 2) == (31, 15)
    assert trim.code(0.20625 * 2) == (-4, 0)


def test_clipping_at_both_ends():
    assert trim.code(4.84 / 40) == (24, 15)
    assert trim.code(4.84 / 12) == (-4, 0)
    assert trim.code(4.84 / 16) == (0, 0)
    assert trim.code(4.84 / 31) == (15, 15)


def test_half_rounds_up():
    assert trim.code(4.84 / 23.5) == (8, 8)
    assert trim.code(4.84 / 22.5) == (7, 7)


def test_code_from_kvco():
    # 275 MHz/V at 800 MHz and 1.8 V
    gain = 275e6 / 800e6 * 1.8 / 3
    assert trim.normalised_gain(275e6, 800e6, 1.8) == pytest.approx(0.20625)
    assert trim.code_from_kvco(275e6, 800e6, 1.8) == trim.code(gain) == (7, 7)
    # half the gain, or twice the frequency, moves the code up
    assert trim.code_from_kvco(137.5e6, 800e6, 1.8)[0] == 31
    assert trim.code_from_kvco(275e6, 1600e6, 1.8)[0] == 31


@pytest.mark.parametrize("gain", [0, -0.2, math.nan, math.inf, None, "abc"])
def test_garbled_gain_raises(gain):
    with pytest.raises(ValueError):
        trim.code(gain)


@pytest.mark.parametrize("arguments", [(0, 800e6, 1.8), (275e6, -1, 1.8), (275e6, 800e6, math.nan),
                                       (-275e6, 800e6, 1.8)])
def test_garbled_kvco_raises(arguments):
    with pytest.raises(ValueError):
        trim.code_from_kvco(*arguments)


def test_pump_current():
    assert trim.pump_current(7) == pytest.approx(23 * 0.265e-6)
    assert trim.pump_current(0, unit=1.0) == 16
    for bad in (-1, 16, 2.5):
        with pytest.raises(ValueError):
            trim.pump_current(bad)
