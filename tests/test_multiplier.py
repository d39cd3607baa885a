from pathlib import Path

import numpy as np
import pytest

from julock import multiplier
from julock.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def vdd(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return 1.8


def exponential(vtrk, k, middle=0.9):
    return np.exp(k * (np.asarray(vtrk) - middle))


def test_law_reads_m_and_k_at_both_ends():
    vtrk = np.arange(0.54, 1.26 + 1e-9, 0.045)
    m_low, m_high, k_low, k_high = multiplier.law(vtrk, exponential(vtrk, 1.5), 0.54, 1.26)
    assert m_low == pytest.approx(np.exp(-0.54))
    assert m_high == pytest.approx(np.exp(0.54))
    assert k_low == pytest.approx(1.5)
    assert k_high == pytest.approx(1.5)
    # twice the slope reads twice
    assert multiplier.law(vtrk, exponential(vtrk, 3.0), 0.54, 1.26)[2] == pytest.approx(3.0)


def test_law_tells_the_ends_apart():
    vtrk = np.arange(0.54, 1.26 + 1e-9, 0.045)
    # steeper at the low end than at the high end, and the other way round
    steep_low = np.where(vtrk < 0.9, exponential(vtrk, 2.0), exponential(vtrk, 1.0))
    _, _, k_low, k_high = multiplier.law(vtrk, steep_low, 0.54, 1.26)
    assert (k_low, k_high) == (pytest.approx(2.0), pytest.approx(1.0))
    steep_high = np.where(vtrk < 0.9, exponential(vtrk, 1.0), exponential(vtrk, 2.0))
    _, _, k_low, k_high = multiplier.law(vtrk, steep_high, 0.54, 1.26)
    assert (k_low, k_high) == (pytest.approx(1.0), pytest.approx(2.0))


def test_law_keeps_a_falling_multiplier_negative():
    vtrk = np.arange(0.54, 1.26 + 1e-9, 0.045)
    m_low, m_high, k_low, k_high = multiplier.law(vtrk, exponential(vtrk, -1.5), 0.54, 1.26)
    assert k_low == pytest.approx(-1.5) and k_high == pytest.approx(-1.5)
    assert m_low > 1 > m_high


def test_law_refuses_bad_input():
    vtrk = np.arange(0.54, 1.26 + 1e-9, 0.045)
    with pytest.raises(ValueError, match="rise"):
        multiplier.law(vtrk[::-1], exponential(vtrk, 1.5), 0.54, 1.26)
    with pytest.raises(ValueError, match="above zero"):
        multiplier.law(vtrk, np.zeros_like(vtrk), 0.54, 1.26)
    with pytest.raises(ValueError, match="does not reach"):
        multiplier.law(vtrk[2:], exponential(vtrk[2:], 1.5), 0.54, 1.26)
    with pytest.raises(ValueError, match="three"):
        multiplier.law(vtrk[:2], exponential(vtrk[:2], 1.5), 0.54, 1.26)


def test_epsilon_of_a_proportional_and_a_power_law_multiplier():
    converter = np.linspace(200e-6, 400e-6, 9)
    assert multiplier.epsilon(1.7 * converter, converter) == pytest.approx(1.0)
    # a factor of two in the tail does not move epsilon, a square law doubles it
    assert multiplier.epsilon(3.4 * converter, converter) == pytest.approx(1.0)
    assert multiplier.epsilon(1e3 * converter ** 2, converter) == pytest.approx(2.0)
    assert multiplier.epsilon(converter ** 1.03, converter) == pytest.approx(1.03, abs=1e-6)


def test_epsilon_picks_the_worst_step_in_either_order():
    converter = np.linspace(200e-6, 400e-6, 3)
    # the first step at 0.97, the second at 1.02, then the other way round
    for gains, expected in (((0.97, 1.02), 0.97), ((1.02, 0.97), 0.97), ((1.03, 0.98), 1.03)):
        tail = [1e-3]
        for gain, low, high in zip(gains, converter[:-1], converter[1:]):
            tail.append(tail[-1] * (high / low) ** gain)
        assert multiplier.epsilon(tail, converter) == pytest.approx(expected)


def test_epsilon_leaves_out_clamped_steps_and_fails_when_all_are():
    converter = np.linspace(200e-6, 400e-6, 5)
    tail = 3 * converter
    tail[-1] = tail[-2]
    assert multiplier.epsilon(tail, converter) == pytest.approx(0.0)
    assert multiplier.epsilon(tail, converter, limit=0.95 * tail.max()) == pytest.approx(1.0)
    with pytest.raises(ValueError, match="clamp"):
        multiplier.epsilon(tail, converter, limit=0.5 * tail.min())


def test_epsilon_refuses_bad_input():
    converter = np.linspace(200e-6, 400e-6, 5)
    with pytest.raises(ValueError, match="rise"):
        multiplier.epsilon(converter[::-1], converter[::-1])
    with pytest.raises(ValueError, match="above zero"):
        multiplier.epsilon(-converter, converter)
    with pytest.raises(ValueError, match="two points"):
        multiplier.epsilon(converter[:1], converter[:1])


def test_worst_is_farthest_from_one_in_either_order():
    assert multiplier.worst([0.97, 1.02]) == pytest.approx(0.97)
    assert multiplier.worst([1.02, 0.97]) == pytest.approx(0.97)
    assert multiplier.worst([1.03, 0.98]) == pytest.approx(1.03)
    with pytest.raises(ValueError):
        multiplier.worst([])


def test_exponent_of_a_known_power_law():
    assert multiplier.exponent(800e6, 800e6 * 1.2 ** 0.55, 500e-6, 600e-6) == pytest.approx(0.55)
    # the two points in either order give the same exponent, a factor of two in the frequencies none
    assert multiplier.exponent(800e6 * 1.2 ** 0.55, 800e6, 600e-6, 500e-6) == pytest.approx(0.55)
    assert multiplier.exponent(1600e6, 1600e6 * 1.2 ** 0.55, 500e-6, 600e-6) == pytest.approx(0.55)
    with pytest.raises(ValueError):
        multiplier.exponent(800e6, 0, 500e-6, 600e-6)
    with pytest.raises(ValueError, match="same"):
        multiplier.exponent(800e6, 900e6, 500e-6, 500e-6)


def test_grid_is_read_and_arranged(vdd):
    text = (CASES / "multiplier_grid.txt").read_text()
    vtrk, vctrl = np.array([0.54, 0.9, 1.26]), np.array([0.5, 1.3])
    table = multiplier.read_grid(text, 6)
    tail = multiplier.arrange(table, vtrk, vctrl)
    assert tail.shape == (3, 2)
    assert tail[1, 0] == pytest.approx(0.0301)
    assert tail[2, 1] == pytest.approx(0.0702)
    assert tail[0, 1] == pytest.approx(0.0221)


def test_grid_of_other_points_fails(vdd):
    table = multiplier.read_grid((CASES / "multiplier_grid.txt").read_text(), 6)
    with pytest.raises(SimulationError, match="not the deck"):
        multiplier.arrange(table, np.array([0.54, 0.9, 1.2]), np.array([0.5, 1.3]))


@pytest.mark.parametrize("name, message", [
    ("multiplier_grid_garbled.txt", "not a number"),
    ("multiplier_grid_short.txt", "points"),
    ("multiplier_grid_missing.txt", "no column"),
])
def test_broken_grid_fails(name, message):
    with pytest.raises(SimulationError, match=message):
        multiplier.read_grid((CASES / name).read_text(), 6)


def test_empty_grid_fails():
    with pytest.raises(SimulationError, match="empty"):
        multiplier.read_grid("", 6)


def test_grid_without_its_table_fails(tmp_path, monkeypatch, vdd):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing_netlist.spice"))
    with pytest.raises(SimulationError, match="missing file"):
        multiplier.grid()


def test_axes_hold_the_preset_and_both_ends(vdd):
    vtrk, vctrl = multiplier.axes()
    assert vtrk[0] == pytest.approx(0.45) and vtrk[-1] == pytest.approx(1.44)
    assert np.any(np.isclose(vtrk, 0.9))
    assert vctrl[0] == pytest.approx(0.5) and vctrl[-1] == pytest.approx(1.3)


def tail_grid(k=1.5, vdd=1.8, power=1.0):
    """The tail current on the multiplier's grid: exp(k*(vtrk - VDD/2)) times the converter's
    current to the power given, which is proportional at 1."""
    vtrk = np.round(np.arange(0.25, 0.8 + 0.0125, 0.025), 6) * vdd
    vctrl = np.linspace(0.5, vdd - 0.5, 9)
    converter = 20e-6 * (1 + 0.8 * (vctrl - vdd / 2))
    tail = exponential(vtrk, k, vdd / 2)[:, None] * converter[None, :] ** power
    return vtrk, vctrl, tail


def test_grid_figures_of_a_proportional_multiplier():
    vtrk, vctrl, tail = tail_grid()
    figures = multiplier.grid_figures(vtrk, vctrl, tail, 1.8)
    assert figures["m_low"] == pytest.approx(np.exp(1.5 * (0.45 - 0.9)))
    assert figures["m_high"] == pytest.approx(np.exp(1.5 * (1.44 - 0.9)))
    assert figures["k_low"] == pytest.approx(1.5) and figures["k_high"] == pytest.approx(1.5)
    assert figures["epsilon_low"] == pytest.approx(1.0) and figures["epsilon_high"] == pytest.approx(1.0)
    assert (figures["v_low"], figures["v_high"]) == (pytest.approx(0.45), pytest.approx(1.44))
    assert figures["gain_per_v"] == pytest.approx(0.8, rel=1e-9)


def test_grid_figures_tell_a_steeper_multiplier_and_a_square_law():
    vtrk, vctrl, tail = tail_grid(k=3.0)
    figures = multiplier.grid_figures(vtrk, vctrl, tail, 1.8)
    assert figures["k_low"] == pytest.approx(3.0)
    assert figures["m_high"] == pytest.approx(np.exp(3.0 * 0.54))
    # a tail that follows the converter's current squared at every M has twice its gain
    vtrk, vctrl, tail = tail_grid(power=2.0)
    figures = multiplier.grid_figures(vtrk, vctrl, tail, 1.8)
    assert figures["epsilon_low"] == pytest.approx(1.0) and figures["gain_per_v"] == pytest.approx(1.6, rel=1e-9)


def test_grid_figures_end_m_where_the_clamp_holds_the_middle():
    vtrk, vctrl, tail = tail_grid()
    # a clamp at the level of vtrk's row 16 at VDD/2 flattens every point above it
    level = tail[16, 4]
    clamped = np.minimum(tail, level)
    figures = multiplier.grid_figures(vtrk, vctrl, clamped, 1.8)
    below = np.flatnonzero(clamped[:, 4] < multiplier.CLAMP_SHARE * clamped.max()).max()
    assert figures["v_high"] == pytest.approx(vtrk[below]) and figures["v_high"] < 1.44
    assert figures["m_high"] == pytest.approx(np.exp(1.5 * (vtrk[below] - 0.9)))
    assert figures["v_low"] == pytest.approx(0.45)


def test_grid_figures_take_each_end_in_its_own_place():
    vtrk, vctrl, tail = tail_grid()
    # the top row follows the converter's current to the power 1.03, the bottom to 0.97
    tail[0] = tail[0, 4] * (tail[4] / tail[4, 4]) ** 0.97
    tail[-1] = tail[-1, 4] * (tail[4] / tail[4, 4]) ** 1.03
    figures = multiplier.grid_figures(vtrk, vctrl, tail, 1.8)
    assert figures["epsilon_low"] == pytest.approx(0.97, abs=1e-9)
    assert figures["epsilon_high"] == pytest.approx(1.03, abs=1e-9)


def test_grid_figures_keep_a_falling_multiplier_negative():
    vtrk, vctrl, tail = tail_grid(k=-1.5)
    figures = multiplier.grid_figures(vtrk, vctrl, tail, 1.8)
    assert figures["k_low"] == pytest.approx(-1.5) and figures["m_low"] > 1 > figures["m_high"]


def test_grid_figures_refuse_bad_grids():
    vtrk, vctrl, tail = tail_grid()
    with pytest.raises(ValueError, match="every"):
        multiplier.grid_figures(vtrk, vctrl, tail[:, :-1], 1.8)
    with pytest.raises(ValueError, match="preset"):
        multiplier.grid_figures(vtrk, vctrl + 0.05, tail, 1.8)
    with pytest.raises(ValueError, match="preset"):
        multiplier.grid_figures(vtrk + 0.01, vctrl, tail, 1.8)
    with pytest.raises(ValueError, match="does not reach"):
        multiplier.grid_figures(vtrk[:-3], vctrl, tail[:-3], 1.8)
    with pytest.raises(ValueError, match="rise"):
        multiplier.grid_figures(vtrk, vctrl[::-1], tail[:, ::-1], 1.8)
    garbled = tail.copy()
    garbled[3, 4] = np.nan
    with pytest.raises(ValueError, match="finite"):
        multiplier.grid_figures(vtrk, vctrl, garbled, 1.8)
    with pytest.raises(ValueError, match="above zero"):
        multiplier.grid_figures(vtrk, vctrl, -tail, 1.8)
