import importlib.util
from pathlib import Path

import numpy as np
import pytest

from julock import ring
from julock.spice import SimulationError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "ring.py"


@pytest.fixture
def bench():
    spec = importlib.util.spec_from_file_location("ring_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def vdd(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return 1.8


def test_frequency_of_a_known_sine():
    time = np.linspace(0, 10e-9, 5001)
    wave = 0.2 * np.sin(2 * np.pi * 437e6 * time + 0.3)
    assert ring._frequency(time, wave, "sine") == pytest.approx(437e6, rel=1e-4)


def test_frequency_of_a_stopped_ring_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(SimulationError, match="does not oscillate"):
        ring._frequency(time, np.full_like(time, 0.05), "flat")


def test_band_bits_follow_the_code(vdd):
    assert ring._bits(6) == ["0", "1.8", "1.8"]
    assert ring._bits(1) == ["1.8", "0", "0"]
    with pytest.raises(ValueError):
        ring._bits(8)


def test_pwl_holds_each_value_for_one_window():
    text = ring._pwl([0.5, 1.3], 8e-9)
    numbers = [float(word) for word in text[4:-1].split()]
    times, values = numbers[0::2], numbers[1::2]
    assert values == [0.5, 0.5, 1.3, 1.3]
    assert times[1] == pytest.approx(ring.LEAD + 8e-9)
    assert times[3] == pytest.approx(ring.LEAD + 16e-9)


def test_overlap_is_the_least_pair_in_either_order(bench):
    spans = {band: np.array([100.0, 120.0]) * 1.1 ** band for band in ring.BANDS}
    spans[3] = np.array([100.0, 130.0]) * 1.1 ** 3
    assert bench.overlap_pct(spans) == pytest.approx(100 * (1.2 - 1.1) / 0.2)
    # a wider gap between bands 5 and 6, then between 1 and 2, must each be found
    for low, high in ((5, 6), (1, 2)):
        gapped = dict(spans)
        gapped[high] = gapped[high] * 1.05
        expected = 100 * (gapped[low][1] - gapped[high][0]) / min(np.ptp(gapped[low]), np.ptp(gapped[high]))
        assert bench.overlap_pct(gapped) == pytest.approx(expected)


def test_overlap_of_bands_that_do_not_meet_is_negative(bench):
    spans = {band: np.array([100.0, 105.0]) * 1.2 ** band for band in ring.BANDS}
    assert bench.overlap_pct(spans) < 0
