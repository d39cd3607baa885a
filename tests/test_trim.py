import math

import pytest

from julock import trim


def test_constant_follows_the_design_product():
    exact = trim.DESIGN_PRODUCT * trim.NOMINAL_VDD / (3 * trim.UNIT_CURRENT)
    assert trim.GAIN_CONSTANT == pytest.approx(exact, rel=1e-12)
    # 2.1375 uA/V times 0.6 V over the 0.48 uA unit
    assert trim.GAIN_CONSTANT == pytest.approx(2.671875, rel=1e-9)


def test_codes_span_six_to_twenty_one_units():
    assert trim.FIXED_UNITS == 6 and trim.CODES == 16
    assert trim.pump_current(trim.CODES - 1) / trim.pump_current(0) == pytest.approx(3.5)
    # cp's ten reference units share the bias cell's 4.8 uA
    assert trim.REFERENCE_UNITS * trim.UNIT_CURRENT == pytest.approx(4.8e-6)


def test_unit_centres_the_spread():
    # lock points that need 3.35 to 9.08 uA for the design product (the extracted ring at the
    # corners and crossings) sit at codes 0.98 and 12.92, whose geometric centre lies within half
    # a code of the range's (6 and 21 units)
    low, high = (current / trim.UNIT_CURRENT for current in (3.3504e-6, 9.0816e-6))
    assert low - trim.FIXED_UNITS == pytest.approx(0.98)
    assert high - trim.FIXED_UNITS == pytest.approx(12.92)
    centre = math.sqrt(low * high)
    ends = math.sqrt(trim.FIXED_UNITS * (trim.FIXED_UNITS + trim.CODES - 1))
    assert abs(centre - ends) < 0.5


def test_nominal_gain_gives_code_5():
    # 290 MHz/V at 800 MHz and 1.8 V: 2.671875 / 0.2175 = 12.28 units
    assert trim.code(0.2175) == (6, 6)
    assert trim.code(0.25) == (5, 5)
    assert trim.exact_code(0.2) == pytest.approx(2.671875 / 0.2 - 6)


def test_factor_of_two_in_gain_moves_the_code_far():
    assert trim.code(0.25 / 2) == (15, 15)
    assert trim.code(0.25 * 2) == (-1, 0)
    assert trim.code(0.2) == (7, 7)
    assert trim.code(0.1) == (21, 15)
    assert trim.code(0.4) == (1, 1)


def test_clipping_at_both_ends():
    assert trim.code(2.671875 / 40) == (34, 15)
    assert trim.code(2.671875 / 2) == (-4, 0)
    assert trim.code(2.671875 / 6) == (0, 0)
    assert trim.code(2.671875 / 21) == (15, 15)


def test_half_rounds_up():
    assert trim.code(2.671875 / 13.5) == (8, 8)
    assert trim.code(2.671875 / 12.5) == (7, 7)
    # exact codes -0.5 and 15.5 round to 0 and 16, the ends of the usable range
    assert trim.code(2.671875 / 5.5) == (0, 0)
    assert trim.code(2.671875 / 21.5) == (16, 15)


def test_code_from_kvco():
    # 250 MHz/V at 750 MHz and 1.8 V is g = 0.2, code 7
    assert trim.normalised_gain(250e6, 750e6, 1.8) == pytest.approx(0.2)
    assert trim.code_from_kvco(250e6, 750e6, 1.8) == (7, 7)
    # the supply enters as VDD/3 of the taps
    assert trim.normalised_gain(250e6, 750e6, 1.71) == pytest.approx(0.19)
    # half the gain, or twice the frequency, moves the code up
    assert trim.code_from_kvco(125e6, 750e6, 1.8)[0] == 21
    assert trim.code_from_kvco(250e6, 1500e6, 1.8)[0] == 21
    assert trim.code_from_kvco(500e6, 750e6, 1.8)[0] == 1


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
    assert trim.pump_current(4) == pytest.approx(10 * 0.48e-6)
    assert trim.pump_current(15) == pytest.approx(21 * 0.48e-6)
    assert trim.pump_current(0, unit=1.0) == 6
    for bad in (-1, 16, 2.5):
        with pytest.raises(ValueError):
            trim.pump_current(bad)


def test_dac_error_of_a_linear_dac_is_zero():
    currents = {code: 0.6e-6 * (6 + code) for code in range(16)}
    assert trim.dac_error(currents) == pytest.approx(0, abs=1e-12)


def test_dac_error_finds_the_worst_code_with_its_sign():
    currents = {code: 0.6e-6 * (6 + code) for code in range(16)}
    currents[15] *= 0.98
    currents[3] *= 1.01
    assert trim.dac_error(currents) == pytest.approx(-0.02)
    currents[15] = 0.6e-6 * 21 * 0.995
    assert trim.dac_error(currents) == pytest.approx(0.01)


def test_dac_error_reads_the_fixed_units():
    # a DAC of 16 fixed units, read as one of 6, falls 45% short at code 15
    currents = {code: 0.3e-6 * (16 + code) for code in range(16)}
    assert trim.dac_error(currents, fixed=16) == pytest.approx(0, abs=1e-12)
    assert trim.dac_error(currents) == pytest.approx((31 / 16) / (21 / 6) - 1)


@pytest.mark.parametrize("change", [{15: None}, {7: 0.0}, {0: -1e-6}, {4: math.nan}, {2: "x"}])
def test_dac_error_needs_every_code_positive(change):
    currents = {code: 0.6e-6 * (6 + code) for code in range(16)}
    for code, value in change.items():
        if value is None:
            del currents[code]
        else:
            currents[code] = value
    with pytest.raises(ValueError):
        trim.dac_error(currents)
