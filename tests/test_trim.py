import math

import pytest

from julock import trim


def test_constant_follows_the_design_product():
    exact = trim.DESIGN_PRODUCT * trim.NOMINAL_VDD / (3 * trim.UNIT_CURRENT)
    assert trim.GAIN_CONSTANT == pytest.approx(exact, rel=1e-3)


def test_nominal_gain_gives_code_5():
    # 290 MHz/V at 800 MHz and 1.8 V: 4.275 / 0.2175 = 19.66
    assert trim.code(0.2175) == (4, 4)
    assert trim.code(0.2) == (5, 5)
    assert trim.exact_code(0.2) == pytest.approx(4.275 / 0.2 - 16)


def test_factor_of_two_in_gain_moves_the_code_far():
    assert trim.code(0.2 / 2) == (27, 15)
    assert trim.code(0.2 * 2) == (-5, 0)


def test_clipping_at_both_ends():
    assert trim.code(4.275 / 40) == (24, 15)
    assert trim.code(4.275 / 12) == (-4, 0)
    assert trim.code(4.275 / 16) == (0, 0)
    assert trim.code(4.275 / 31) == (15, 15)


def test_half_rounds_up():
    assert trim.code(4.275 / 23.5) == (8, 8)
    assert trim.code(4.275 / 22.5) == (7, 7)


def test_code_from_kvco():
    # 250 MHz/V at 750 MHz and 1.8 V is g = 0.2, code 5
    assert trim.normalised_gain(250e6, 750e6, 1.8) == pytest.approx(0.2)
    assert trim.code_from_kvco(250e6, 750e6, 1.8) == (5, 5)
    # the supply enters as VDD/3 of the taps
    assert trim.normalised_gain(250e6, 750e6, 1.71) == pytest.approx(0.19)
    # half the gain, or twice the frequency, moves the code up
    assert trim.code_from_kvco(125e6, 750e6, 1.8)[0] == 27
    assert trim.code_from_kvco(250e6, 1500e6, 1.8)[0] == 27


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
    assert trim.pump_current(4) == pytest.approx(20 * 0.30e-6)
    assert trim.pump_current(0, unit=1.0) == 16
    for bad in (-1, 16, 2.5):
        with pytest.raises(ValueError):
            trim.pump_current(bad)
