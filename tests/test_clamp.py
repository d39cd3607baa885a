import importlib.util
from pathlib import Path

import numpy as np
import pytest

from julock.spice import SimulationError
from julock.wave import WaveformError

SCRIPT = Path(__file__).resolve().parents[1] / "sizing" / "clamp.py"
spec = importlib.util.spec_from_file_location("clamp_sizing", SCRIPT)
clamp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clamp)

VDD = 1.8
POINTS = clamp.shares()
VTRK = POINTS * VDD


def currents(top):
    """A tail current that rises from 1 mA at the preset to top at 0.7 VDD and stays there."""
    return np.interp(POINTS, [0.5, 0.7, 1.0], [1e-3, top, top])


# the tail's degeneration that the script checks the drop against
OHMS = clamp.DEGENERATION


def sweep(current, ohms, reference):
    """read_sweep's columns for a tail current, its degeneration and a constant reference."""
    return {"current": current, "drop": ohms * current, "reference": np.full_like(current, reference)}


def write(path, temp=-40.0, current=None, ohms=None, shunt=1e-3, vctrl=VDD, reference=8e-5, rows=None):
    current = currents(1.1e-3) if current is None else current
    ohms = OHMS if ohms is None else ohms
    names = ["v-sweep", *clamp.SIGNALS]
    table = np.column_stack([VTRK, np.full_like(VTRK, temp), np.full_like(VTRK, vctrl), current * ohms,
                             current, np.full_like(VTRK, -shunt), np.full_like(VTRK, reference)])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines if rows is None else rows(lines)) + "\n")
    return path


def test_shares_run_from_the_preset_to_vdd_through_the_printed_points():
    assert POINTS[0] == pytest.approx(0.5) and POINTS[-1] == pytest.approx(1.0)
    for share in clamp.SHOWN + (clamp.FLAT_FROM,):
        assert np.any(np.isclose(POINTS, share))


def test_known_answer():
    cold = sweep(currents(1.1e-3), OHMS, 5e-5)
    hot = sweep(currents(1.54e-3), 1.05 * OHMS, 7.8e-5)
    result = clamp.figures(POINTS, cold, hot)
    assert result["i_max_ua"] == pytest.approx(1000.0)
    assert result["i_clamp_cold_ua"] == pytest.approx(1100.0)
    assert result["clamp_ratio_cold"] == pytest.approx(1.1)
    assert result["i_clamp_hot_ua"] == pytest.approx(1540.0)
    assert result["hot_rise"] == pytest.approx(1.4)
    # the degeneration 5% higher hot reads as a larger rise of the drop
    assert result["drop_rise"] == pytest.approx(1.47)
    assert result["reference_rise"] == pytest.approx(1.56)


def test_twice_the_clamp_reads_twice_the_ratio():
    cold = sweep(currents(2.2e-3), OHMS, 5e-5)
    hot = sweep(currents(3.08e-3), OHMS, 7.8e-5)
    result = clamp.figures(POINTS, cold, hot)
    assert result["clamp_ratio_cold"] == pytest.approx(2.2)
    assert result["hot_rise"] == pytest.approx(1.4)


def test_swapped_cold_and_hot_invert_the_rise():
    cold = sweep(currents(1.1e-3), OHMS, 5e-5)
    hot = sweep(currents(1.54e-3), OHMS, 7.8e-5)
    assert clamp.figures(POINTS, hot, cold)["hot_rise"] == pytest.approx(1 / 1.4)
    assert clamp.figures(POINTS, hot, cold)["i_max_ua"] == pytest.approx(1000.0)


def test_figures_refuse_bad_input():
    good = sweep(currents(1.1e-3), OHMS, 5e-5)
    with pytest.raises(ValueError, match="each vtrk point"):
        clamp.figures(POINTS, good, {name: value[:-1] for name, value in good.items()})
    with pytest.raises(ValueError, match="above zero"):
        clamp.figures(POINTS, good, good | {"current": -good["current"]})
    with pytest.raises(ValueError, match="above zero"):
        clamp.figures(POINTS, good, good | {"reference": 0 * good["reference"]})
    with pytest.raises(ValueError, match="finite"):
        clamp.figures(POINTS, good, good | {"current": good["current"] * np.nan})
    with pytest.raises(ValueError, match="preset"):
        clamp.figures(POINTS[1:], *[{name: value[1:] for name, value in good.items()}] * 2)
    with pytest.raises(KeyError):
        clamp.figures(POINTS, good, {"current": good["current"]})


def test_read_sweep_reads_the_written_columns(tmp_path):
    path = write(tmp_path / "sweep.txt", temp=125.0, current=currents(1.54e-3), ohms=68.0, shunt=2e-3)
    found = clamp.read_sweep(path, VTRK, VDD, 125.0)
    assert found["current"] == pytest.approx(currents(1.54e-3))
    assert found["drop"] == pytest.approx(68.0 * currents(1.54e-3))
    # the shunt's drain current comes out of the pfet's drain, and reads as its size
    assert found["shunt"] == pytest.approx(np.full_like(VTRK, 2e-3))
    assert found["reference"] == pytest.approx(np.full_like(VTRK, 8e-5))


def test_read_sweep_refuses_a_sweep_of_the_other_temperature(tmp_path):
    hot = write(tmp_path / "hot.txt", temp=125.0)
    cold = write(tmp_path / "cold.txt", temp=-40.0)
    with pytest.raises(SimulationError, match="125 C, not -40 C"):
        clamp.read_sweep(hot, VTRK, VDD, -40.0)
    with pytest.raises(SimulationError, match="-40 C, not 125 C"):
        clamp.read_sweep(cold, VTRK, VDD, 125.0)


def test_read_sweep_refuses_a_current_off_by_two(tmp_path):
    for ohms in (OHMS / 2, 2 * OHMS):
        path = write(tmp_path / "sweep.txt", ohms=ohms)
        with pytest.raises(SimulationError, match="degeneration"):
            clamp.read_sweep(path, VTRK, VDD, -40.0)


def test_read_sweep_refuses_missing_and_garbled_output(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        clamp.read_sweep(tmp_path / "none.txt", VTRK, VDD, -40.0)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(WaveformError, match="empty"):
        clamp.read_sweep(tmp_path / "empty.txt", VTRK, VDD, -40.0)
    garbled = {
        "numeric": lambda lines: lines[:3] + [lines[3].replace("e-03", "x-03", 1)] + lines[4:],
        "does not hold": lambda lines: lines[:3] + [" ".join(lines[3].split()[:-1])] + lines[4:],
        "first column": lambda lines: [lines[0].replace("v-sweep", "time")] + lines[1:],
        "non-finite": lambda lines: lines[:2] + [lines[2].replace(lines[2].split()[3], "nan")] + lines[3:],
    }
    for message, rows in garbled.items():
        path = write(tmp_path / "sweep.txt", rows=rows)
        with pytest.raises(WaveformError, match=message):
            clamp.read_sweep(path, VTRK, VDD, -40.0)
    # a column short, and rows missing
    path = write(tmp_path / "sweep.txt", rows=lambda lines: [" ".join(line.split()[:-1]) for line in lines])
    with pytest.raises(SimulationError, match="columns written"):
        clamp.read_sweep(path, VTRK, VDD, -40.0)
    path = write(tmp_path / "sweep.txt", rows=lambda lines: lines[:-2])
    with pytest.raises(SimulationError, match="points are not the deck's"):
        clamp.read_sweep(path, VTRK, VDD, -40.0)


def test_read_sweep_refuses_vctrl_left_at_zero_and_a_dead_tail(tmp_path):
    with pytest.raises(SimulationError, match="vctrl is 0 V"):
        clamp.read_sweep(write(tmp_path / "sweep.txt", vctrl=0.0), VTRK, VDD, -40.0)
    with pytest.raises(SimulationError, match="not above zero"):
        clamp.read_sweep(write(tmp_path / "sweep.txt", current=-currents(1.1e-3)), VTRK, VDD, -40.0)
    with pytest.raises(SimulationError, match="reference is not above zero"):
        clamp.read_sweep(write(tmp_path / "sweep.txt", reference=0.0), VTRK, VDD, -40.0)


def test_holds_needs_a_flat_top_and_a_conducting_shunt():
    flat = currents(1.1e-3)
    held, rise = clamp.holds(POINTS, flat, np.full_like(POINTS, 1e-3))
    assert held and rise == pytest.approx(0.0)
    rising = flat * np.interp(POINTS, [0.85, 1.0], [1.0, 1.05])
    held, rise = clamp.holds(POINTS, rising, np.full_like(POINTS, 1e-3))
    assert not held and rise == pytest.approx(0.05)
    held, _ = clamp.holds(POINTS, flat, np.full_like(POINTS, 1e-6))
    assert not held


def test_deck_sets_band_7_vctrl_at_vdd_and_the_bias_cell(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    text = clamp.deck(VTRK, VDD, tmp_path / "header.spice", clamp.ROOT / "cells" / "vco.sp")
    lines = text.splitlines()
    for bit in range(3):
        assert f"vb{bit} b{bit} 0 1.8" in lines
    assert "alter vvctrl = 1.8" in lines
    assert "dc vvtrk 0.9 1.80009 0.09" in lines
    assert any(line.startswith("xbias vdd icp ivco") for line in lines)
    assert any(line.endswith("cells/bias.sp\"") for line in lines)
    assert f"wrdata sweep.txt {' '.join(clamp.SIGNALS)}" in lines
    assert text.count(".control") == 1
