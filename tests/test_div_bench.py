import re
from pathlib import Path

import numpy as np
import pytest

from julock import blocks
from julock.spice import SimulationError

FREQUENCY = 1e9
PERIOD = 1 / FREQUENCY
VDD = 1.8
STEP = PERIOD / 200
FPRE_DELAY = 0.2 * PERIOD
FB_DELAY = 0.4 * PERIOD


@pytest.fixture
def bench():
    return blocks._bench("div")


def levels(time, rises, falls):
    """A logic wave from its rising and falling edge times, low before the first edge."""
    events = sorted([(at, VDD) for at in rises] + [(at, 0.0) for at in falls])
    wave = np.zeros_like(time)
    for at, value in events:
        wave[time >= at] = value
    return wave


def divider(bench, modulus, phase=0, cleared=0.3 * PERIOD, late=0, high_extra=0.0, reset_count=4,
            fpre_per_half=None):
    """Waves of an ideal divider held in reset and released as the bench releases it.

    fb starts high and clears at cleared; the first fb rise is launched by clk edge modulus + late
    after the release; each fb high time is modulus periods plus high_extra.
    """
    program, swallow = bench.SETTINGS[modulus]
    release = (bench.HOLD_CYCLES + phase + 0.5) * PERIOD
    first_edge = bench.HOLD_CYCLES + phase + 1
    base = first_edge - 1
    launch = base + modulus + late
    launches = [launch + half * modulus for half in range(2 * bench.FB_PERIODS + 2)]
    stop = (launches[-1] + 3) * PERIOD
    time = np.arange(0.0, stop, STEP)

    clk = np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)
    rst = np.where(time < release, VDD, 0.0)

    rises = [at * PERIOD + FB_DELAY for at in launches[0::2]]
    falls = [cleared] + [at * PERIOD + FB_DELAY + high_extra for at in launches[1::2]]
    fb = levels(time, [0.0] + rises, falls)

    # fpre every reset_count edges in reset, then counts of the program ending on each launch
    edges = list(range(reset_count, base + 1, reset_count))
    counts = fpre_per_half or [5] * swallow + [4] * (program - swallow)
    at = launch - modulus
    while at < launches[-1]:
        for count in counts:
            at += count
            edges.append(at)
    fpre = levels(time, [edge * PERIOD + FPRE_DELAY for edge in edges],
                  [(edge + 1) * PERIOD + FPRE_DELAY for edge in edges])
    return {"time": time, "v(clk)": clk, "v(rst)": rst, "v(fb)": fb, "v(fpre)": fpre}


def examined(bench, waves, modulus):
    report = bench.Report()
    found = bench.examine(waves, modulus, FREQUENCY, VDD, report)
    return found, report.errors


@pytest.mark.parametrize("modulus", [12, 13, 14, 15, 16])
def test_an_ideal_divider_passes(bench, modulus):
    found, errors = examined(bench, divider(bench, modulus), modulus)
    assert errors == 0
    assert found["ratio"] == pytest.approx(2 * modulus, abs=0.01)
    assert found["pulses"] == 2 * bench.SETTINGS[modulus][0]
    assert found["duty"] == pytest.approx(50, abs=0.05)
    assert found["delay"] == pytest.approx(FB_DELAY, abs=2 * STEP)
    assert found["gap"] == 4


def test_fb_cleared_before_the_fourth_period_passes(bench):
    _, errors = examined(bench, divider(bench, 16, cleared=3.5 * PERIOD), 16)
    assert errors == 0


def test_fb_high_in_reset_fails(bench, capsys):
    # the old reset path cleared fb some seven periods into the run at slow cold
    _, errors = examined(bench, divider(bench, 16, cleared=7 * PERIOD), 16)
    assert errors == 1
    assert "fb rose while rst was high" in capsys.readouterr().err


def test_fb_that_never_clears_in_reset_fails(bench, capsys):
    waves = divider(bench, 16)
    held = waves["time"] < (bench.HOLD_CYCLES + 0.5) * PERIOD
    waves["v(fb)"][held] = VDD
    _, errors = examined(bench, waves, 16)
    assert errors >= 1
    assert "fb rose while rst was high" in capsys.readouterr().err


def test_a_start_that_was_not_forced_high_is_refused(bench):
    waves = divider(bench, 16)
    waves["v(fb)"][0] = 0.0
    with pytest.raises(SimulationError, match="not high as forced"):
        examined(bench, waves, 16)


@pytest.mark.parametrize("late", [-1, 1])
def test_a_first_edge_a_cycle_off_fails(bench, late, capsys):
    _, errors = examined(bench, divider(bench, 14, late=late), 14)
    assert errors == 1
    assert f"launched by clk edge {14 + late} after the release" in capsys.readouterr().err


@pytest.mark.parametrize("extra", [-30e-12, 30e-12])
def test_a_high_time_off_half_the_period_fails(bench, extra, capsys):
    _, errors = examined(bench, divider(bench, 13, high_extra=extra), 13)
    assert errors == 1
    assert "high time off half the period by" in capsys.readouterr().err


def test_a_high_time_within_the_skew_passes(bench):
    found, errors = examined(bench, divider(bench, 13, high_extra=10e-12), 13)
    assert errors == 0
    assert found["duty"] == pytest.approx(50 + 100 * 10e-12 / (26 * PERIOD), abs=0.01)


def test_a_prescaler_by_five_in_reset_fails(bench, capsys):
    _, errors = examined(bench, divider(bench, 12, reset_count=5), 12)
    assert errors == 1
    assert "fpre spacing in reset" in capsys.readouterr().err


def test_a_divider_by_the_next_modulus_fails(bench, capsys):
    _, errors = examined(bench, divider(bench, 15), 14)
    assert errors == 2
    messages = capsys.readouterr().err
    assert "launched by clk edge 15 after the release" in messages
    assert "fb periods of [30, 30] clk cycles" in messages


def test_two_releases_are_refused(bench):
    waves = divider(bench, 12)
    waves["v(rst)"][(waves["time"] > 30 * PERIOD) & (waves["time"] < 31 * PERIOD)] = VDD
    with pytest.raises(SimulationError, match="2 releases of rst"):
        examined(bench, waves, 12)


def test_a_missing_release_is_refused(bench):
    waves = divider(bench, 12)
    waves["v(rst)"][:] = VDD
    with pytest.raises(SimulationError, match="0 releases of rst"):
        examined(bench, waves, 12)


def test_a_release_next_to_a_clk_edge_is_refused(bench):
    waves = divider(bench, 12)
    release = (bench.HOLD_CYCLES + 0.1) * PERIOD
    waves["v(rst)"] = np.where(waves["time"] < release, VDD, 0.0)
    with pytest.raises(SimulationError, match="within a quarter period"):
        examined(bench, waves, 12)


def test_too_few_fb_edges_are_refused(bench):
    waves = divider(bench, 16)
    waves = {name: values[waves["time"] < 60 * PERIOD] for name, values in waves.items()}
    with pytest.raises(SimulationError, match="fb rises after the release"):
        examined(bench, waves, 16)


def test_start_high_forces_the_toggle_and_fb(bench):
    line = bench.start_high(1.71)
    assert line.startswith(".ic ")
    forced = dict(re.findall(r"v\(([\w.]+)\)=(\S+)", line))
    assert {name: float(value) for name, value in forced.items()} == {
        "xdiv.xtg.m": 1.71, "xdiv.xtg.mb": 0.0, "xdiv.xtg.mf": 1.71, "xdiv.xtg.s": 0.0,
        "xdiv.fbq": 1.71, "xdiv.fbqb": 0.0, "xdiv.fbb": 0.0, "fb": 1.71}


def test_every_deck_starts_the_toggle_high(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    text = bench.deck(1e9, (1.3, 0.5), 16, 20e-9)
    assert text.count(".ic ") == 1
    assert "v(xdiv.fbq)=1.89" in text and "v(fb)=1.89" in text and "v(xdiv.xtg.s)=0" in text


def test_the_forced_nodes_are_in_the_divider_cell(bench):
    cell = (Path(__file__).resolve().parent.parent / "cells" / "div.sp").read_text()
    body = cell[cell.index(".subckt div clk"):]
    toggle = re.search(r"^xtg (.*) (\w+)$", body, re.M)
    assert toggle, "no toggle instance xtg"
    flop = re.search(rf"^\.subckt {toggle.group(2)} .*?^\.ends", cell, re.M | re.S).group(0)
    nodes = {name.split(".", 1)[1] for name in bench.TOGGLE_HIGH if name.startswith("xdiv.")}
    for node in nodes:
        inside = node.split(".", 1)[1] if node.startswith("xtg.") else None
        if inside:
            assert re.search(rf"^x\w+ {inside} ", flop, re.M), node
        else:
            assert re.search(rf"^x\w+ {node} |\s{node}\s", body, re.M), node
