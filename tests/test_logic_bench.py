import importlib.util
import re
from pathlib import Path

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
    assert round(512 * gain[7]) < 51
    assert trim.code(gain[3]) == (6, 6)
    assert trim.code(gain[0]) == (3, 3)
    assert trim.code(logic.expected_gain(lambda v: typical.frequency(4, v), typical.vdd)) == (3, 3)


def test_case_lists_follow_the_scripts():
    assert bench.SCRIPTS[0][0] == "registers"
    assert "dead_ring" in bench.SCRIPTS[3]
    assert sum(len(cases) for cases in bench.SCRIPTS.values()) == 14
    assert set(bench.SCRIPTS) == set(bench.STOP_CYCLES)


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
    assert sorted(outputs) == sorted("ref en pre sel1 sel0 rst clr b2 b1 b0 d3 d2 d1 d0 p2 p1 p0 s1 s0 finished".split())
