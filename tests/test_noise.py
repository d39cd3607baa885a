import math

import numpy as np
import pytest

from julock import noise
from julock.measure import MeasureError, crossings

PERIOD = 1.25e-9


def sine_with_kicks(kicks, steps, cycles=120, points=200):
    """A sine of PERIOD whose phase jumps by steps[i] radians at kicks[i]."""
    time = np.arange(cycles * points) * PERIOD / points
    phase = 2 * math.pi * time / PERIOD
    for at, step in zip(kicks, steps):
        phase = phase + np.where(time >= at, step, 0.0)
    return time, np.sin(phase)


def test_known_kick_shifts_a_pure_sine():
    kicks = [20.3 * PERIOD, 40.7 * PERIOD, 60.1 * PERIOD]
    steps = [0.05, -0.02, 0.1]
    time, wave = sine_with_kicks(kicks, steps)
    phases, shifts, period = noise.kick_shifts(crossings(time, wave, 0.0, "rise"), kicks)

    assert period == pytest.approx(PERIOD, rel=1e-6)
    # an advance of the phase moves the crossings earlier
    expected = -np.array(steps) / (2 * math.pi) * PERIOD
    assert shifts == pytest.approx(expected, abs=2e-15)
    # the phase is read against the crossings before each kick, which earlier kicks moved
    assert phases == pytest.approx([0.3, 0.7 + 0.05 / (2 * math.pi), 0.1 + 0.03 / (2 * math.pi)], abs=1e-3)

    sensitivity = noise.isf(shifts, period, 2e-15)
    assert sensitivity == pytest.approx(np.array(steps) / 2e-15, rel=1e-3)


def test_kicks_too_close_fail():
    kicks = [20.3 * PERIOD, 22.1 * PERIOD]
    time, wave = sine_with_kicks(kicks, [0.05, 0.05])
    with pytest.raises(MeasureError, match="crossings after kick 1"):
        noise.kick_shifts(crossings(time, wave, 0.0, "rise"), kicks)


def test_garbled_kick_input_fails():
    with pytest.raises(MeasureError):
        noise.kick_shifts([1e-9, 2e-9, float("nan")], [1.5e-9])
    with pytest.raises(MeasureError):
        noise.kick_shifts([3e-9, 2e-9, 1e-9], [1.5e-9])
    with pytest.raises(MeasureError):
        noise.kick_shifts("crossings", [1.5e-9])
    with pytest.raises(MeasureError):
        noise.isf([1e-12], PERIOD, 0.0)


def test_flat_phase_noise_gives_known_jitter():
    offsets = np.logspace(4, 8, 41)
    level = np.full(offsets.size, 1e-12)
    # 2 x 1e-12 x (1e8 - 1e4) rad^2, over 2 pi 800 MHz
    expected = math.sqrt(2 * 1e-12 * (1e8 - 1e4)) / (2 * math.pi * 800e6)
    assert noise.jitter(offsets, level, 800e6) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(2.8134e-12, rel=1e-4)


def test_power_law_is_integrated_exactly():
    offsets = np.logspace(4, 8, 5)
    values = 1e-6 * (1e6 / offsets) ** 2
    expected = 1e-6 * 1e12 * (1 / 1e4 - 1 / 1e8)
    assert noise.integrate(offsets, values, 1e4, 1e8) == pytest.approx(expected, rel=1e-9)
    values = 1e-9 * 1e6 / offsets
    assert noise.integrate(offsets, values, 1e5, 1e7) == pytest.approx(1e-3 * math.log(100), rel=1e-9)


def test_straight_line_in_log_offset_is_integrated_exactly():
    offsets = np.logspace(4, 8, 5)
    # 1 + ln(f / 10 kHz) integrates to f ln(f / 10 kHz) from 10 kHz
    values = 1 + np.log(offsets / 1e4)
    assert noise.integrate_linear(offsets, values, 1e4, 1e8) == pytest.approx(1e8 * math.log(1e4), rel=1e-12)
    flat = np.full(5, 3e-12)
    assert noise.integrate_linear(offsets, flat, 1e5, 1e7) == pytest.approx(3e-12 * (1e7 - 1e5), rel=1e-12)


def test_the_power_law_rule_is_not_linear_and_the_straight_line_bounds_it():
    offsets = np.logspace(4, 8, 161)
    falling = 1e-10 * (1e4 / offsets) ** 2
    rising = 1e-18 * offsets / 1e4
    parts = noise.integrate(offsets, falling, 1e4, 1e8) + noise.integrate(offsets, rising, 1e4, 1e8)
    whole = noise.integrate(offsets, falling + rising, 1e4, 1e8)
    line = noise.integrate_linear(offsets, falling + rising, 1e4, 1e8)
    # slopes -2 and +1 meet at 1 MHz: the power law through their sum lies above theirs
    assert parts < whole < line
    assert whole / parts - 1 > 1e-6
    assert line == pytest.approx(noise.integrate_linear(offsets, falling, 1e4, 1e8)
                                 + noise.integrate_linear(offsets, rising, 1e4, 1e8), rel=1e-12)


def test_missing_or_garbled_spectrum_fails():
    offsets = np.logspace(4, 8, 5)
    with pytest.raises(MeasureError):
        noise.jitter(offsets, np.full(4, 1e-12), 800e6)
    with pytest.raises(MeasureError):
        noise.jitter(offsets, [1e-12, 1e-12, 0.0, 1e-12, 1e-12], 800e6)
    with pytest.raises(MeasureError):
        noise.jitter(offsets[::-1], np.full(5, 1e-12), 800e6)
    with pytest.raises(MeasureError, match="not inside"):
        noise.jitter(offsets, np.full(5, 1e-12), 800e6, low=1e3)
    with pytest.raises(MeasureError):
        noise.jitter(offsets, ["a"] * 5, 800e6)


def test_white_noise_with_flat_isf_matches_the_textbook_formula():
    offsets = np.array([1e5, 1e6])
    sensitivity = np.full(8, 1e13)
    thermal = np.full(8, 1e-22)
    found = noise.ring_phase_noise(offsets, sensitivity, thermal, np.zeros((8, 2)))
    assert found == pytest.approx(1e26 * 1e-22 / (8 * math.pi ** 2 * offsets ** 2))


def test_flicker_needs_a_dc_isf():
    offsets = np.array([1e5, 1e6])
    flicker = np.tile(1e-20 * 1e6 / offsets, (8, 1))
    odd = 1e13 * np.cos(2 * math.pi * np.arange(8) / 8)
    assert noise.ring_phase_noise(offsets, odd, np.zeros(8), flicker) == pytest.approx([0, 0], abs=1e-30)
    even = np.full(8, 1e13)
    found = noise.ring_phase_noise(offsets, even, np.zeros(8), flicker)
    assert found == pytest.approx(1e26 * flicker[0] / (8 * math.pi ** 2 * offsets ** 2))
    # a source in phase with the isf counts more than one against it
    peaked = noise.ring_phase_noise(offsets, odd, np.zeros(8), flicker * (1 + np.cos(2 * math.pi * np.arange(8) / 8))[:, None])
    assert np.all(peaked > 0)


def test_ring_noise_shapes_must_agree():
    with pytest.raises(MeasureError):
        noise.ring_phase_noise([1e6], np.ones(8), np.ones(7), np.ones((8, 1)))
    with pytest.raises(MeasureError):
        noise.ring_phase_noise([1e6], np.ones(8), np.ones(8), np.ones((8, 2)))
    with pytest.raises(MeasureError):
        noise.ring_phase_noise([1e6], np.ones(8), -np.ones(8), np.ones((8, 1)))


def test_fm_noise_of_a_control_input():
    # 1e-16 V^2/Hz on 275 MHz/V at 1 MHz: (275e6)^2 1e-16 / (2e12)
    found = noise.fm_phase_noise([1e6], 275e6, [1e-16])
    assert found[0] == pytest.approx(3.78125e-12)


def test_edge_jitter_refers_to_the_carrier():
    offsets = np.array([1e5, 1e6])
    timing = noise.edge_timing_density(1e-12, 50e6, offsets)
    assert timing == pytest.approx(2 * 1e-24 / 50e6)
    # integrated over the half rate, the density gives back the edge's own variance
    assert timing[0] * 25e6 == pytest.approx(1e-24)
    level = noise.timing_to_phase_noise(timing, 800e6)
    assert level == pytest.approx((2 * math.pi * 800e6) ** 2 * timing / 2)


def test_periodic_interpolation_wraps():
    assert noise.periodic_interp([0.1, 0.6], [1.0, 3.0], [0.35, 0.85, 1.35]) == pytest.approx([2.0, 2.0, 2.0])
    assert noise.periodic_interp([0.9, 0.1], [0.0, 2.0], [0.0]) == pytest.approx([1.0])
    with pytest.raises(MeasureError):
        noise.periodic_interp([0.2, 0.2], [1.0, 2.0], [0.5])


RAW = """Title: * pump
Date: now
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise.m.xa.msky130_fd_pr__nfet_01v8.id\tvoltage-density
\t3\tonoise.m.xa.msky130_fd_pr__nfet_01v8.1overf\tvoltage-density
Values:
 0\t1.000000000000000e+03
\t5.000000000000000e-09
\t3.000000000000000e-09
\t4.000000000000000e-09

 1\t1.000000000000000e+06
\t3.000000000000000e-09
\t3.000000000000000e-09
\t1.000000000000000e-10

"""


def test_raw_file_and_device_parts(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    (name, vectors), = noise.read_raw(path)
    assert name == "Noise Spectral Density Curves"
    assert vectors["frequency"] == pytest.approx([1e3, 1e6])
    parts = noise.device_noise(vectors, "m.xa")
    thermal, flicker = parts["m.xa.msky130_fd_pr__nfet_01v8"]
    assert thermal == pytest.approx([9e-18, 9e-18])
    assert flicker == pytest.approx([16e-18, 1e-20])
    with pytest.raises(MeasureError, match="no device noise"):
        noise.device_noise(vectors, "m.xb")


def test_missing_or_cut_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        noise.read_raw(tmp_path / "absent.raw")
    path = tmp_path / "cut.raw"
    path.write_text(RAW[:RAW.index(" 1\t")])
    with pytest.raises(MeasureError, match="values"):
        noise.read_raw(path)
    path.write_text(RAW.replace("4.000000000000000e-09", "four"))
    with pytest.raises(MeasureError, match="not a number"):
        noise.read_raw(path)


def test_flicker_corner_of_a_known_spectrum():
    offsets = np.logspace(4, 8, 81)
    white = 1e-6 / offsets ** 2
    flicker = 1e-6 * 3e5 / offsets ** 3
    assert noise.flicker_corner(offsets, white + flicker, flicker) == pytest.approx(3e5, rel=1e-3)
    assert math.isnan(noise.flicker_corner(offsets, white, np.zeros_like(offsets)))
    with pytest.raises(MeasureError):
        noise.flicker_corner(offsets, white, 2 * white)


def test_slope_and_pulse_widths_of_known_edges():
    time = np.linspace(0, 10e-9, 10001)
    ramp = np.interp(time, [0, 1e-9, 1.2e-9, 5e-9, 5.4e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])
    # 1.8 V in 200 ps rising and 400 ps falling
    assert noise.crossing_slope(time, ramp, 0.9) == pytest.approx(0.5 * (9e9 + 4.5e9), rel=1e-3)

    def pulses(starts, width):
        level = np.zeros_like(time)
        for start in starts:
            level[(time >= start) & (time < start + width)] = 1.8
        return level

    up = pulses([1e-9, 4e-9, 7e-9], 300e-12)
    down = pulses([1e-9, 4e-9, 7e-9], 500e-12)
    assert noise.shorter_pulse(time, up, down, 0.9) == pytest.approx(300e-12, abs=2e-12)
    assert noise.shorter_pulse(time, down, up, 0.9) == pytest.approx(300e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        noise.shorter_pulse(time, up, np.zeros_like(time), 0.9)
    with pytest.raises(MeasureError):
        noise.crossing_slope(time, np.zeros_like(time), 0.9)


RESISTOR_RAW = """Title: * ring
Date: now
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_r.xvco.xrt1a.x0.rbody\tvoltage-density
\t3\tonoise_r.xvco.xrt1a.x0.rbody_1overf\tvoltage-density
\t4\tonoise_r.xvco.xrt1a.x0.rbody_thermal\tvoltage-density
\t5\tonoise_r.xvco.xrt1a.x0.rhead_thermal\tvoltage-density
\t6\tonoise_r.xbias.xrs.x0.rbody_thermal\tvoltage-density
Values:
 0\t1.000000000000000e+03
\t9.000000000000000e-09
\t5.000000000000000e-09
\t4.000000000000000e-09
\t3.000000000000000e-09
\t2.000000000000000e-09
\t7.000000000000000e-09

 1\t1.000000000000000e+06
\t9.000000000000000e-09
\t3.000000000000000e-09
\t0.000000000000000e+00
\t3.000000000000000e-09
\t2.000000000000000e-09
\t7.000000000000000e-09

"""


def test_resistor_parts_by_element(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RESISTOR_RAW)
    (_, vectors), = noise.read_raw(path)
    parts = noise.resistor_noise(vectors, "r.xvco.")
    # the element's sum (rbody without a suffix) is not counted again
    assert sorted(parts) == ["r.xvco.xrt1a.x0.rbody", "r.xvco.xrt1a.x0.rhead"]
    thermal, flicker = parts["r.xvco.xrt1a.x0.rbody"]
    assert thermal == pytest.approx([9e-18, 9e-18])
    assert flicker == pytest.approx([16e-18, 0.0])
    thermal, flicker = parts["r.xvco.xrt1a.x0.rhead"]
    assert thermal == pytest.approx([4e-18, 4e-18])
    assert flicker == pytest.approx([0.0, 0.0])
    # resistors are not transistors, and a prefix that names none fails
    with pytest.raises(MeasureError, match="no device noise"):
        noise.device_noise(vectors, "m.xvco.")
    with pytest.raises(MeasureError, match="no resistor noise"):
        noise.resistor_noise(vectors, "r.xcp.")


def test_slope_of_one_direction():
    time = np.linspace(0, 10e-9, 10001)
    ramp = np.interp(time, [0, 1e-9, 1.2e-9, 5e-9, 5.4e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])
    assert noise.crossing_slope(time, ramp, 0.9, "rise") == pytest.approx(9e9, rel=1e-3)
    assert noise.crossing_slope(time, ramp, 0.9, "fall") == pytest.approx(4.5e9, rel=1e-3)
    assert noise.crossing_slope(time, 1.8 - ramp, 0.9, "rise") == pytest.approx(4.5e9, rel=1e-3)
    with pytest.raises(MeasureError):
        noise.crossing_slope(time, ramp, 0.9, "up")
    with pytest.raises(MeasureError):
        noise.crossing_slope(time, np.minimum(ramp, 0.5) + 0.6 * (time > 9.99e-9), 0.9, "fall")


def test_path_sigma_adds_stage_variances():
    # 1 mV over 1 V/ns is 1 ps, 2 mV over 4 V/ns is 0.5 ps
    assert noise.path_sigma([1e-3, 2e-3], [1e9, 4e9]) == pytest.approx(math.hypot(1e-12, 0.5e-12))
    assert noise.path_sigma([1e-3, 2e-3], [4e9, 1e9]) == pytest.approx(math.hypot(0.25e-12, 2e-12))
    # a stage that half the edges pass adds half its variance
    assert noise.path_sigma([1e-3, 2e-3], [1e9, 4e9], [1.0, 0.5]) == pytest.approx(math.sqrt(1e-24 + 0.125e-24))
    assert noise.path_sigma([1e-3, 2e-3], [1e9, 4e9], [0.5, 1.0]) == pytest.approx(math.sqrt(0.5e-24 + 0.25e-24))
    assert noise.path_sigma([0.0], [1e9]) == 0.0


@pytest.mark.parametrize("volts, slopes, shares", [
    ([1e-3], [0.0], None),
    ([1e-3], [-1e9], None),
    ([-1e-3], [1e9], None),
    ([1e-3, 1e-3], [1e9], None),
    ([1e-3], [1e9], [1.5]),
    ([1e-3], [1e9], [0.0]),
    ([1e-3], [1e9], [1.0, 1.0]),
    ([float("nan")], [1e9], None),
    (["one"], [1e9], None),
    ([], [], None),
])
def test_garbled_path_fails(volts, slopes, shares):
    with pytest.raises(MeasureError):
        noise.path_sigma(volts, slopes, shares)


def test_crystal_reference_meets_its_two_figures():
    offsets = np.array([1e3, 2e3, 4e3, 10e3, 100e6])
    level = noise.crystal_phase_noise(offsets, -150, -130)
    assert 10 * np.log10(level[0]) == pytest.approx(-130, abs=1e-9)
    assert 10 * np.log10(level[-1]) == pytest.approx(-150, abs=1e-6)
    # 20 dB a decade above the floor: at 10 kHz the two terms are nearly equal
    assert level[3] == pytest.approx(1e-15 + 0.99e-15)
    above = level - 1e-15
    assert above[1] / above[2] == pytest.approx(4.0)
    assert above[0] / above[1] == pytest.approx(4.0)
    # another corner offset moves the slope's reference point
    assert noise.crystal_phase_noise([2e3], -150, -130, corner=2e3)[0] == pytest.approx(1e-13)


@pytest.mark.parametrize("offsets, floor, level", [
    ([1e3], -130, -150),
    ([1e3], -140, -140),
    ([0.0], -150, -130),
    ([-1e3], -150, -130),
    ([1e3], float("nan"), -130),
    (["far"], -150, -130),
    ([], -150, -130),
])
def test_garbled_crystal_figures_fail(offsets, floor, level):
    with pytest.raises(MeasureError):
        noise.crystal_phase_noise(offsets, floor, level)
