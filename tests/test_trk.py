import math
from pathlib import Path

import numpy as np
import pytest

from julock import trk
from julock.spice import SimulationError
from julock.wave import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"

# a weak-inversion pair: 9 nA clamp over 2 n ut = 75 mV, so gm = 120 nS
CLAMP = 9e-9
SPAN = 75e-3
GM = CLAMP / SPAN


def pair(vctrl, centre, clamp=CLAMP, span=SPAN):
    return clamp * np.tanh((np.asarray(vctrl) - centre) / span)


def sweep(mid=0.9, step=trk.SWEEP_STEP):
    return np.arange(mid - trk.SWING, mid + trk.SWING + step / 2, step)


# centre and slope

def test_centre_finds_the_zero_and_the_gm():
    vctrl = sweep()
    zero, slope = trk.centre(vctrl, pair(vctrl, 0.9043))
    assert zero == pytest.approx(0.9043, abs=0.2e-3)
    assert slope == pytest.approx(GM, rel=0.02)


def test_centre_tells_a_gm_twice_as_large():
    vctrl = sweep()
    _, slope = trk.centre(vctrl, pair(vctrl, 0.9, span=SPAN / 2))
    assert slope == pytest.approx(2 * GM, rel=0.03)


def test_centre_below_the_middle():
    vctrl = sweep()
    zero, _ = trk.centre(vctrl, pair(vctrl, 0.8871))
    assert zero - 0.9 == pytest.approx(-12.9e-3, abs=0.2e-3)


def test_centre_refuses_a_swapped_sign():
    vctrl = sweep()
    with pytest.raises(ValueError, match="swapped"):
        trk.centre(vctrl, -pair(vctrl, 0.9))


def test_centre_needs_a_crossing():
    vctrl = sweep()
    with pytest.raises(ValueError, match="does not cross"):
        trk.centre(vctrl, pair(vctrl, 0.9) + 2 * CLAMP)


def test_centre_refuses_two_crossings():
    vctrl = sweep()
    current = pair(vctrl, 0.8) * pair(vctrl, 1.0) / CLAMP - 0.5 * CLAMP
    with pytest.raises(ValueError, match="more than once"):
        trk.centre(vctrl, current)


@pytest.mark.parametrize("garbled", [
    ([0.8, 0.9, 1.0], [-1e-9, 0.0]),
    ([0.8, 0.9, 1.0], [-1e-9, np.nan, 1e-9]),
    ([0.8, 0.8, 1.0], [-1e-9, 0.0, 1e-9]),
    ([0.8], [-1e-9]),
])
def test_centre_refuses_garbled_samples(garbled):
    with pytest.raises(ValueError):
        trk.centre(*garbled)


# clamp

def test_clamp_takes_the_lesser_end_in_either_order():
    vctrl = sweep()
    current = pair(vctrl, 0.9)
    low = np.where(current < 0, 0.8 * current, current)
    high = np.where(current > 0, 0.8 * current, current)
    assert trk.clamp(low) == pytest.approx(0.8 * CLAMP, rel=1e-3)
    assert trk.clamp(high) == pytest.approx(0.8 * CLAMP, rel=1e-3)


def test_clamp_refuses_ends_of_one_sign():
    with pytest.raises(ValueError, match="not a sink and a source"):
        trk.clamp([1e-9, 2e-9, 3e-9])
    with pytest.raises(ValueError, match="not a sink and a source"):
        trk.clamp([9e-9, 0.0, -9e-9])


# worst pick

@pytest.mark.parametrize("values, expected", [
    ([1e-3, -3e-3, 2e-3], -3e-3),
    ([-3e-3, 2e-3, 1e-3], -3e-3),
    ([2e-3, 1e-3, 4e-3], 4e-3),
    ([4e-3, -1e-3], 4e-3),
])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert trk.worst(values) == expected


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(ValueError):
        trk.worst([])
    with pytest.raises(ValueError):
        trk.worst([1.0, float("nan")])


# transient helpers

def test_settling_time_of_an_exponential():
    time = np.linspace(0, 5e-6, 5001)
    start, tau, step = 1e-6, 0.1e-6, 0.6
    voltage = np.where(time < start, 0.3, 0.9 - step * np.exp(-(time - start) / tau))
    expected = tau * math.log(step / 2e-3)
    assert trk.settling_time(time, voltage, start, 0.9, 2e-3) == pytest.approx(expected, rel=0.01)


def test_settling_time_fails_when_never_settled():
    time = np.linspace(0, 5e-6, 501)
    voltage = 0.9 + 0.01 * np.sin(2 * math.pi * time / 1e-6)
    with pytest.raises(ValueError, match="does not settle"):
        trk.settling_time(time, voltage, 1e-6, 0.9, 2e-3)


def test_slope_of_a_ramp_and_its_sign():
    time = np.linspace(0, 120e-6, 1201)
    assert trk.slope(time, 0.9 + 500 * time, 20e-6, 120e-6) == pytest.approx(500, rel=1e-9)
    assert trk.slope(time, 0.9 - 250 * time, 20e-6, 120e-6) == pytest.approx(-250, rel=1e-9)


def test_drift_keeps_its_sign():
    time = np.linspace(0, 25e-6, 251)
    voltage = 0.9 - 50 * time
    assert trk.drift(time, voltage, 2.5e-6, 20e-6) == pytest.approx(-1e-3, rel=1e-6)


def test_drift_outside_the_run_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError, match="outside"):
        trk.drift(time, np.full_like(time, 0.9), 2.5e-6, 20e-6)


def test_capacitance_less_the_drift_before():
    time = np.linspace(0, 80e-6, 8001)
    current, capacitance, leak = 50e-9, 20e-12, -30.0
    voltage = 0.9 + leak * time + np.where(time > 20e-6, current / capacitance * (time - 20e-6), 0.0)
    assert trk.capacitance(time, voltage, current, 21e-6, 80e-6) == pytest.approx(capacitance, rel=1e-3)


def test_capacitance_refuses_a_falling_vtrk():
    time = np.linspace(0, 80e-6, 801)
    with pytest.raises(ValueError, match="does not rise"):
        trk.capacitance(time, 0.9 - 100 * time, 50e-9, 21e-6, 80e-6)


# summary of the three runs

def transfer_result(centres=(0.9, 0.9, 0.9), clamps=(9e-9, 9e-9, 9e-9)):
    result = {key: {"vtrk": level, "centre": centre, "gm": GM, "clamp": current}
              for key, level, centre, current in zip(("low", "mid", "high"), (0.54, 0.9, 1.26), centres, clamps)}
    return result | {"v_pre": 0.898, "supply": 3e-6, "supply_preset": 90e-6}


def dynamics_result(pre_low=0.6e-6, pre_high=0.7e-6):
    return {"pre_low": pre_low, "pre_high": pre_high, "up": 470.0, "down": -460.0, "ct": 20e-12}


def test_summary_figures():
    figures = trk.summary(transfer_result((0.901, 0.8995, 0.904)), dynamics_result(), {"a": 1e-4, "b": -2e-4}, 1.8)
    assert set(trk.KEYS) <= set(figures)
    assert figures["offset"] == pytest.approx(4e-3)
    assert figures["gm_t"] == GM
    assert figures["droop"] == pytest.approx(2e-4)
    assert figures["slew"] == 460.0
    assert figures["ct"] == 20e-12


@pytest.mark.parametrize("centres, expected", [((0.9, 0.893, 0.905), -7e-3), ((0.905, 0.893, 0.9), -7e-3),
                                               ((0.895, 0.9, 0.906), 6e-3)])
def test_summary_offset_is_the_worst_level(centres, expected):
    figures = trk.summary(transfer_result(centres), dynamics_result(), {"a": 0.0}, 1.8)
    assert figures["offset"] == pytest.approx(expected)


@pytest.mark.parametrize("clamps", [(9e-9, 7e-9, 8e-9), (8e-9, 9e-9, 7e-9)])
def test_summary_clamp_is_the_least_level(clamps):
    assert trk.summary(transfer_result(clamps=clamps), dynamics_result(), {"a": 0.0}, 1.8)["i_clamp"] == 7e-9


@pytest.mark.parametrize("times", [(0.9e-6, 0.4e-6), (0.4e-6, 0.9e-6)])
def test_summary_preset_is_the_slower_end(times):
    assert trk.summary(transfer_result(), dynamics_result(*times), {"a": 0.0}, 1.8)["preset_time"] == 0.9e-6


def test_summary_needs_every_level():
    result = transfer_result()
    del result["high"]
    with pytest.raises(ValueError, match="lacks"):
        trk.summary(result, dynamics_result(), {"a": 0.0}, 1.8)


def test_summary_needs_a_droop():
    with pytest.raises(ValueError):
        trk.summary(transfer_result(), dynamics_result(), {}, 1.8)


# the transfer run, with ngspice replaced by a table of known curves

@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(".subckt trk vctrl trk_en trk_pre vtrk vdd vss\n.ends trk\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path / "run"


def fake_sweep(monkeypatch, columns):
    """Make run_deck write columns, given as functions of the swept vctrl, as ngspice would."""
    def run_deck(path, minutes=60, serial=False):
        text = path.read_text()
        sweep_line = next(line for line in text.splitlines() if line.startswith(".dc"))
        _, _, start, stop, step = sweep_line.split()
        vctrl = np.arange(float(start), float(stop) + float(step) / 2, float(step))
        saved = next(line for line in text.splitlines() if line.startswith(".save")).split()[1:]
        wanted = {name: function for name, function in columns.items() if name in saved}
        names = ["v-sweep"] + list(wanted)
        rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in (v, *(f(v) for f in wanted.values())))
                                    for v in vctrl]
        path.with_suffix(".dat").write_text("\n".join(rows) + "\n")
        return ""
    monkeypatch.setattr(trk, "run_deck", run_deck)


def known_columns(sign=1.0):
    return {"i(vhold_low)": lambda v: sign * pair(v, 0.903),
            "i(vhold_mid)": lambda v: sign * pair(v, 0.901),
            "i(vhold_high)": lambda v: sign * pair(v, 0.8975, clamp=8e-9),
            "v(vt_pre)": lambda v: 0.8985,
            "i(vsupply_low)": lambda v: -3.1e-6,
            "i(vsupply_mid)": lambda v: -3e-6,
            "i(vsupply_high)": lambda v: -2.9e-6,
            "i(vsupply_pre)": lambda v: -90e-6}


def test_transfer_reads_the_source_currents(run_folder, monkeypatch):
    fake_sweep(monkeypatch, known_columns())
    result = trk.transfer(1.8)
    assert result["low"]["centre"] == pytest.approx(0.903, abs=0.2e-3)
    assert result["high"]["centre"] == pytest.approx(0.8975, abs=0.2e-3)
    assert result["mid"]["gm"] == pytest.approx(GM, rel=0.02)
    assert result["high"]["clamp"] == pytest.approx(8e-9, rel=1e-3)
    assert result["v_pre"] == pytest.approx(0.8985)
    assert result["supply"] == pytest.approx(3e-6)
    assert result["supply_preset"] == pytest.approx(90e-6)
    assert "vhold_low vt_low 0 0.54" in (run_folder / "trk_transfer_low.sp").read_text()
    assert "vhold_mid vt_mid 0 0.9" in (run_folder / "trk_transfer_mid.sp").read_text()
    assert "vhold_high vt_high 0 1.26" in (run_folder / "trk_transfer_high.sp").read_text()


def test_transfer_refuses_a_swapped_output(run_folder, monkeypatch):
    fake_sweep(monkeypatch, known_columns(sign=-1.0))
    with pytest.raises(ValueError, match="swapped"):
        trk.transfer(1.8)


def test_transfer_refuses_a_missing_column(run_folder, monkeypatch):
    columns = known_columns()
    del columns["i(vhold_high)"]
    fake_sweep(monkeypatch, columns)
    with pytest.raises(SimulationError, match="columns"):
        trk.transfer(1.8)


def test_transfer_refuses_a_missing_table(run_folder, monkeypatch):
    monkeypatch.setattr(trk, "run_deck", lambda path, minutes=60, serial=False: "")
    with pytest.raises(SimulationError, match="missing"):
        trk.transfer(1.8)


def test_transfer_needs_its_environment(run_folder, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST"):
        trk.transfer(1.8)


def test_garbled_sweep_table_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "trk_transfer_garbled.dat", scale="v-sweep")


def test_sweep_table_needs_its_scale():
    with pytest.raises(WaveformError, match="v-sweep"):
        read_wrdata(CASES / "rc_pulse.dat", scale="v-sweep")


def test_extremes_run_at_both_temperatures(run_folder, monkeypatch):
    fake_sweep(monkeypatch, {"i(vhold_mid)": lambda v: pair(v, 0.9021)})
    result = trk.extremes(1.8)
    assert result["cold"]["centre"] == pytest.approx(0.9021, abs=0.2e-3)
    assert result["hot"]["gm"] == pytest.approx(GM, rel=0.02)
    assert ".temp -40" in (run_folder / "header_cold.spice").read_text()
    assert ".temp 125" in (run_folder / "header_hot.spice").read_text()
    assert "header_hot.spice" in (run_folder / "trk_transfer_hot.sp").read_text()


def test_summary_with_the_extremes():
    extremes = {"cold": {"centre": 0.897, "gm": 0.8 * GM}, "hot": {"centre": 0.904, "gm": 1.2 * GM}}
    figures = trk.summary(transfer_result(), dynamics_result(), {"a": 0.0}, 1.8, extremes)
    assert figures["gm_t_cold"] == pytest.approx(0.8 * GM)
    assert figures["gm_t_hot"] == pytest.approx(1.2 * GM)
    assert figures["offset_cold"] == pytest.approx(-3e-3)
    assert figures["offset_hot"] == pytest.approx(4e-3)


# the converter's side of the tracking loop

def converter_grid(k=2.0, g=0.7, vdd=1.8):
    """A tail current exp(k*(vtrk - VDD/2)) * exp(g*(vctrl - VDD/2)) on the multiplier's grid."""
    vtrk = np.arange(0.25, 0.8 + 0.0125, 0.025) * vdd
    vctrl = np.linspace(0.5, vdd - 0.5, 9)
    tail = np.exp(k * (vtrk[:, None] - vdd / 2)) * np.exp(g * (vctrl[None, :] - vdd / 2)) * 20e-6
    return vtrk, vctrl, tail


def test_tracking_ratio_of_a_known_grid():
    vtrk, vctrl, tail = converter_grid()
    assert trk.tracking_ratio(vtrk, vctrl, tail, 0.9, 0.9) == pytest.approx(2.0 / 0.7, rel=1e-9)
    assert trk.tracking_ratio(vtrk, vctrl, tail, 0.54, 0.9) == pytest.approx(2.0 / 0.7, rel=1e-9)


def test_tracking_ratio_tells_a_steeper_multiplier():
    vtrk, vctrl, tail = converter_grid(k=4.0)
    assert trk.tracking_ratio(vtrk, vctrl, tail, 0.9, 0.9) == pytest.approx(4.0 / 0.7, rel=1e-9)


def test_tracking_ratio_refuses_a_falling_multiplier():
    vtrk, vctrl, tail = converter_grid(k=-2.0)
    with pytest.raises(ValueError, match="rise"):
        trk.tracking_ratio(vtrk, vctrl, tail, 0.9, 0.9)


def test_tracking_ratio_refuses_a_garbled_grid():
    vtrk, vctrl, tail = converter_grid()
    with pytest.raises(ValueError):
        trk.tracking_ratio(vtrk, vctrl, tail[:, :-1], 0.9, 0.9)
    tail[3, 4] = np.nan
    with pytest.raises(ValueError):
        trk.tracking_ratio(vtrk, vctrl, tail, 0.9, 0.9)


def test_unity_of_the_designed_loop():
    # 90 nS into 22.2 pF with K_t/Kvco of 2.88 is 1.86 kHz; twice gm_t is twice that
    assert trk.unity_hz(90e-9, 22.2e-12, 2.88) == pytest.approx(1858, rel=1e-3)
    assert trk.unity_hz(180e-9, 22.2e-12, 2.88) == pytest.approx(3716, rel=1e-3)
    with pytest.raises(ValueError):
        trk.unity_hz(90e-9, 0.0, 2.88)


def test_started_accepts_a_matching_slew_and_refuses_a_dead_reference():
    assert trk.started(468.0, 470.0)
    with pytest.raises(ValueError, match="did not start"):
        trk.started(3.0, 470.0)
    with pytest.raises(ValueError, match="did not start"):
        trk.started(-470.0, 470.0)
    with pytest.raises(ValueError, match="did not start"):
        trk.started(float("nan"), 470.0)


def multiplier_law(vdd=1.8):
    return {"m_low": 0.55, "m_high": 1.54, "epsilon_low": 1.024, "epsilon_high": 0.987,
            "v_low": 0.3 * vdd, "v_high": 0.65 * vdd}


def test_converter_figures_of_a_known_loop():
    vtrk, vctrl, tail = converter_grid(k=1.4, g=0.7)
    block = {"gm_t": 90e-9, "ct": 22.2e-12, "slew": 300.0}
    figures = trk.converter_figures(block, multiplier_law(), vtrk, vctrl, tail, 1.8)
    # K_t/Kvco is 2: 2 pi * 1.29 kHz * 22.2 pF / 2 = 90 nS, and 0.3 V/ms of vtrk is 0.6 at vctrl
    assert figures["unity_khz_low"] == pytest.approx(1.2904, rel=1e-3)
    assert figures["unity_khz_high"] == pytest.approx(1.2904, rel=1e-3)
    assert figures["slew_v_per_ms"] == pytest.approx(0.6, rel=1e-6)
    assert figures["epsilon_low"] == 1.024 and figures["m_high"] == 1.54


def test_converter_figures_take_each_end_in_its_own_place():
    vdd = 1.8
    vtrk = np.arange(0.3, 0.7 + 0.0125, 0.025) * vdd
    vctrl = np.linspace(0.5, vdd - 0.5, 9)
    # k rises from 1 to 3 /V across the range; each end takes the step next to it, where k is a
    # sixteenth of the rise inside the end
    k = 1 + 2 * (vtrk - vtrk[0]) / (vtrk[-1] - vtrk[0])
    ln_m = np.concatenate([[0], np.cumsum((k[1:] + k[:-1]) / 2 * np.diff(vtrk))])
    tail = np.exp(ln_m[:, None]) * np.exp(0.7 * (vctrl[None, :] - vdd / 2))
    block = {"gm_t": 90e-9, "ct": 22.2e-12, "slew": 300.0}
    figures = trk.converter_figures(block, multiplier_law() | {"v_high": 0.7 * vdd}, vtrk, vctrl, tail, vdd)
    assert figures["unity_khz_high"] / figures["unity_khz_low"] == pytest.approx((3 - 1 / 16) / (1 + 1 / 16), rel=1e-9)


def test_converter_figures_need_the_multiplier_range():
    vtrk, vctrl, tail = converter_grid()
    law = multiplier_law()
    del law["v_high"]
    with pytest.raises(ValueError, match="v_high"):
        trk.converter_figures({"gm_t": 90e-9, "ct": 22.2e-12, "slew": 300.0}, law, vtrk, vctrl, tail, 1.8)


def test_converter_figures_of_the_multiplier_grid():
    from julock import multiplier
    vtrk, vctrl, tail = converter_grid(k=1.4, g=0.7)
    block = {"gm_t": 90e-9, "ct": 22.2e-12, "slew": 300.0}
    law = multiplier.grid_figures(vtrk, vctrl, tail, 1.8)
    figures = trk.converter_figures(block, law, vtrk, vctrl, tail, 1.8)
    assert figures["m_low"] == pytest.approx(math.exp(1.4 * (0.45 - 0.9)))
    assert figures["m_high"] == pytest.approx(math.exp(1.4 * (1.44 - 0.9)))
    # M apart from vctrl is proportional, so epsilon is 1 at each end
    assert figures["epsilon_low"] == pytest.approx(1.0) and figures["epsilon_high"] == pytest.approx(1.0)
    assert figures["unity_khz_low"] == pytest.approx(1.2904, rel=1e-3)
    assert figures["slew_v_per_ms"] == pytest.approx(0.6, rel=1e-6)
