import importlib.util
from pathlib import Path

import pytest

from julock.spice import SimulationError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "spur.py"


@pytest.fixture
def bench():
    spec = importlib.util.spec_from_file_location("spur_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def nominal_slope(bench, current):
    return 2 * current / (bench.PERIOD * (bench.C1 + bench.C2))


def test_a_working_pump_passes(bench):
    slope = nominal_slope(bench, 6e-6)
    first, second = (100e-12, -3e3), (300e-12, -3e3 + slope * 200e-12)
    assert bench.check_response(first, second, 6e-6) == pytest.approx(1.0)
    # the tt run: -2.896 and -1.412 mV/us at 100 and 300 ps with 20 units of 0.3 uA
    assert bench.check_response((100e-12, -2896.0), (300e-12, -1412.0), 6e-6) == pytest.approx(1.022, rel=2e-3)


def test_order_of_the_points_does_not_matter(bench):
    slope = nominal_slope(bench, 6e-6)
    first, second = (100e-12, 0.0), (300e-12, slope * 200e-12)
    assert bench.check_response(second, first, 6e-6) == pytest.approx(1.0)


def test_half_the_response_is_the_bound(bench):
    slope = nominal_slope(bench, 6e-6)
    assert bench.check_response((0, 0), (1e-10, 0.55 * slope * 1e-10), 6e-6) == pytest.approx(0.55)
    with pytest.raises(SimulationError, match="does not respond"):
        bench.check_response((0, 0), (1e-10, 0.45 * slope * 1e-10), 6e-6)


@pytest.mark.parametrize("second", [(300e-12, 0.0), (300e-12, -1e3), (300e-12, float("nan"))])
def test_a_still_or_reversed_drift_fails(bench, second):
    # the ss, -40 C run before the keeper was weakened: the drift did not move with the offset
    with pytest.raises(SimulationError, match="does not respond"):
        bench.check_response((100e-12, 0.0), second, 6e-6)


def test_equal_offsets_fail(bench):
    with pytest.raises(SimulationError, match="equal"):
        bench.check_response((100e-12, 0.0), (100e-12, 1.0), 6e-6)
