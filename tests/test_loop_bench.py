import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = bench.PERIOD
VDD = 1.8
C1, C2, CVCO = 40e-12, 1.3e-12, 0.43e-12
ICP = 6e-6
ZERO = {"rise": -20e-12, "fall": -60e-12}
EXCESS = 30e-12
STEP = 5e-12


def square(time, delay, high):
    phase = np.mod(time - delay, PERIOD)
    return np.where(phase < high, VDD, 0.0)


def record(redistributed=0.4e-15, share=0.3):
    """A settling loop whose pump charge is ICP times each comparison's distance from its zero.

    Across each comparison a share of the charge lands on C1 and the rest on vctrl's node, and a
    fixed charge moves from vctrl's node to C1 through the filter resistor, so only the whole
    capacitance on vctrl accounts for every comparison's charge.
    """
    time = np.arange(0.0, 24 * PERIOD, STEP)
    vc1 = np.full_like(time, 1.0)
    vctrl = np.full_like(time, 1.0)
    errors = []
    for index in range(2, 44):
        kind = "rise" if index % 2 == 0 else "fall"
        at = index * PERIOD / 2
        error = ZERO[kind] + 1.5e-9 * 0.8 ** index * (1 if index % 3 else -1)
        charge = ICP * (error - ZERO[kind])
        after = time >= at
        vc1[after] += (share * charge + redistributed) / C1
        vctrl[after] += ((1 - share) * charge - redistributed) / (C2 + CVCO)
        errors.append((kind, at, error))
    waves = {"time": time, "v(xtop.vc1)": vc1, "v(xtop.vctrl)": vctrl,
             "v(ref)": square(time, 0.0, PERIOD / 2), "v(fb)": square(time, 1e-9, PERIOD / 2 + EXCESS)}
    return waves, errors


def test_static_phase_counts_the_ring_input_on_vctrl():
    waves, errors = record()
    _, zero_rise, zero_fall, excess, rise, fall = bench.static_phase(waves, errors, C1, C2 + CVCO, VDD, PERIOD)
    assert zero_rise == pytest.approx(ZERO["rise"], abs=0.5e-12)
    assert zero_fall == pytest.approx(ZERO["fall"], abs=0.5e-12)
    assert excess == pytest.approx(EXCESS, abs=STEP)
    expected = (ZERO["rise"] + ZERO["fall"] - EXCESS) / 2
    assert rise == pytest.approx(expected, abs=3e-12)
    assert fall == pytest.approx(expected + EXCESS, abs=3e-12)


def test_static_phase_without_the_ring_input_is_biased():
    waves, errors = record()
    _, zero_rise, zero_fall, *_ = bench.static_phase(waves, errors, C1, C2, VDD, PERIOD)
    assert abs(zero_rise - ZERO["rise"]) > 20e-12
    assert abs(zero_fall - ZERO["fall"]) > 20e-12


def test_static_phase_without_redistribution_needs_no_ring_input():
    waves, errors = record(redistributed=0.0)
    _, zero_rise, zero_fall, *_ = bench.static_phase(waves, errors, C1, C2, VDD, PERIOD)
    assert zero_rise == pytest.approx(ZERO["rise"], abs=0.5e-12)
    assert zero_fall == pytest.approx(ZERO["fall"], abs=0.5e-12)


def test_static_phase_with_a_missing_trace_fails():
    waves, errors = record()
    del waves["v(xtop.vctrl)"]
    with pytest.raises(KeyError):
        bench.static_phase(waves, errors, C1, C2 + CVCO, VDD, PERIOD)
