import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from julock import logic, model, trim
from julock.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_substitute_needs_exactly_one_line():
    text = ".param run=0\n.param stop_cycles=10\n"
    assert bench.substitute(text, r"^\.param run=\d+$", ".param run=3") == ".param run=3\n.param stop_cycles=10\n"
    with pytest.raises(SimulationError):
        bench.substitute(text, r"^\.param missing=\d+$", ".param missing=1")
    with pytest.raises(SimulationError):
        bench.substitute(text + ".param run=1\n", r"^\.param run=\d+$", ".param run=3")


def test_fast_ring_curves():
    typical = model.nominal()
    fast = bench.fast_ring(typical)
    # band 4 keeps the typical slope of 0.4/V, 15% faster
    assert fast.frequency(4, 0.9) == pytest.approx(1.15 * typical.frequency(4, 0.9), rel=1e-9)
    assert fast.frequency(4, 1.2) / fast.frequency(4, 0.9) == pytest.approx(1.12, rel=1e-9)
    # band 2 is flat, band 3 and band 7 have their own slopes
    assert fast.frequency(2, 0.6) == pytest.approx(fast.frequency(2, 1.2), rel=1e-12)
    assert fast.frequency(3, 1.2) / fast.frequency(3, 0.9) == pytest.approx(1.09, rel=1e-9)
    assert fast.frequency(7, 0.6) / fast.frequency(7, 0.9) == pytest.approx(0.964, rel=1e-9)


def test_fast_ring_bands_against_the_trim_range():
    # band_out_of_range_600_800 expects band 7 marked bad for its gain, and band 3 and the
    # typical bands trimmed within the range
    fast = bench.fast_ring(model.nominal())
    typical = model.nominal()
    gain = {band: logic.expected_gain(lambda v, band=band: fast.frequency(band, v), fast.vdd) for band in range(8)}
    assert trim.code(gain[7])[0] >= 16
    assert round(512 * gain[7]) < 64
    assert trim.code(gain[3]) == (9, 9)
    assert trim.code(gain[0]) == (5, 5)
    assert trim.code(logic.expected_gain(lambda v: typical.frequency(4, v), typical.vdd)) == (5, 5)


def test_case_lists_follow_the_scripts():
    assert bench.SCRIPTS[0][0] == "registers"
    assert "dead_ring" in bench.SCRIPTS[3]
    assert "reference_stopped_1ms" in bench.SCRIPTS[1]
    assert "preset_at_every_search" in bench.SCRIPTS[2]
    assert sum(len(cases) for cases in bench.SCRIPTS.values()) == 18
    assert set(bench.SCRIPTS) == set(bench.STOP_CYCLES)


def test_tracking_runs_ten_times_faster_with_the_slowest_preset():
    typical = model.nominal().tracking
    tracking = bench.loop_of(0).tracking
    assert tracking.gm_t == pytest.approx(10 * typical.gm_t, rel=1e-12)
    assert tracking.i_clamp == pytest.approx(10 * typical.i_clamp, rel=1e-12)
    assert tracking.ct == typical.ct and tracking.k == typical.k and tracking.exponent == typical.exponent
    # vtrk settles to 1% of a step in exactly 1 us through the preset
    assert np.exp(-1e-6 / (tracking.r_pre * tracking.ct)) == pytest.approx(0.01, rel=1e-9)
    assert bench.loop_of(2).tracking == tracking


def test_reference_stop_lasts_a_millisecond():
    steps = bench.scripts.RUNS[1][1]
    start = steps.index(("case", "reference_stopped_1ms"))
    stop = steps.index(("set", "stop_ref", 1), start)
    release = steps.index(("set", "stop_ref", 0), stop)
    held = [step for step in steps[stop:release] if step[0] in ("keep", "see")]
    # the keeps alone hold the stop for 1 ms less the two watchdog sees, which take 10 to 25 cycles
    assert sum(step[2] for step in held if step[0] == "keep") + 20 >= 25000
    coarse = steps.index(("set", "coarse", 1), stop)
    fine = steps.index(("set", "coarse", 0), coarse)
    # the coarse step starts only after M is seen at its preset and ends before the reference returns
    assert steps[coarse - 1] == ("see", ("trk_pre", "m_preset"), 30)
    assert stop < coarse < fine < release and steps[fine + 1][0] == "keep"


def test_sign_masks():
    assert bench.scripts.command(("see", ("trk_pre", "m_preset"), 30)) == "c(OP_SEE, 17, 30)"
    assert bench.scripts.command(("keep", ("m_away",), 5)) == "c(OP_KEEP, 2, 5)"
    with pytest.raises(KeyError):
        bench.scripts.command(("see", ("m_unknown",), 5))


def test_missing_library_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setattr(bench, "LIBRARY", tmp_path / "build" / "cosim" / "julock_cosim.so")
    with pytest.raises(SimulationError):
        bench.check_library()


def test_deck_keeps_the_stop_condition_node(tmp_path):
    text = bench.deck(0, tmp_path)
    assert re.search(r"^\.save v\(finished\)$", text, re.M)
    assert re.search(r"^stop when v\(finished\) > 0\.9\nrun$", text, re.M)
    bridges = re.findall(r"^a\w+ \[([^]]*)\] \[([^]]*)\] drive$", text, re.M)
    outputs = [name for _, names in bridges for name in names.split()]
    assert "finished" in outputs
    # every model input comes from a bridge, and no bridge drives a node twice
    assert sorted(outputs) == sorted(("ref en pre sel1 sel0 rst clr b2 b1 b0 d3 d2 d1 d0 p2 p1 p0 s1 s0 "
                                      "trk_en trk_pre coarse finished").split())
    # the bench's step limit is loaded by its absolute path, and holds 100 ps below the tran's 2 ns
    assert re.search(rf"^pre_osdi {re.escape(str(bench.STEP_LIMIT))}$", text, re.M)
    assert re.search(r"^\.model step_model step_limit \(fine=100e-12\)$", text, re.M)
    assert re.search(r"^\.tran 100p \{stop_cycles \* 40n\} 0 2n$", text, re.M)
    # nothing ties the tracking inputs of the event view
    assert not re.search(r"^v\w* trk_(en|pre) ", text, re.M)
