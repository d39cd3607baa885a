import math
import shutil
from dataclasses import replace

import numpy as np
import pytest

from julock import measure, model

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

TRACKING = model.nominal_tracking()
VDD = 1.8


def trk_deck(vctrl, enable, preset, start):
    tracking = TRACKING
    return "\n".join([
        f"vsupply vdd 0 {VDD:g}", f"vvctrl vctrl 0 {vctrl:.6g}", f"ven trk_en 0 {VDD * enable:g}",
        f"vpre trk_pre 0 {VDD * preset:g}", "ntrk vctrl trk_en trk_pre vtrk vdd 0 trk_model",
        f".model trk_model trk (gm_t={tracking.gm_t:g} ct={tracking.ct:g} offset={tracking.offset:g} "
        f"i_clamp={tracking.i_clamp:g} v_pre={tracking.v_pre:g} r_pre={tracking.r_pre:g})",
        f".ic v(vtrk)={start:g}"])


def trk_run(folder, vctrl, enable, preset, start, stop=2e-6):
    waves = model.run("trk", trk_deck(vctrl, enable, preset, start), ["v(vtrk)"], stop, folder,
                      step=10e-9 if stop > 1e-6 else model.MAX_STEP, analysis=f".tran 10n {stop:g} 0 10n",
                      modules=("trk",))
    return waves["time"], waves["v(vtrk)"]


@needs_ngspice
@pytest.mark.parametrize("error, expected", [(0.01, 0.314e-6 * 0.01 / 50e-12), (-0.01, -0.314e-6 * 0.01 / 50e-12),
                                             (0.3, 25e-9 / 50e-12), (-0.3, -25e-9 / 50e-12)])
def test_trk_integrates_the_error_up_to_its_clamp(tmp_path, error, expected):
    time, vtrk = trk_run(tmp_path, VDD / 2 + error, 1, 0, VDD / 2, stop=20e-6)
    slope = (vtrk[-1] - vtrk[0]) / (time[-1] - time[0])
    assert slope == pytest.approx(expected, rel=0.01)


@needs_ngspice
def test_trk_centre_carries_the_offset(tmp_path):
    shifted = replace(TRACKING, offset=0.02)
    body = trk_deck(VDD / 2 + 0.02, 1, 0, VDD / 2).replace(f"offset={TRACKING.offset:g}", f"offset={shifted.offset:g}")
    waves = model.run("trk_offset", body, ["v(vtrk)"], 20e-6, tmp_path, analysis=".tran 10n 20u 0 10n", modules=("trk",))
    assert abs(waves["v(vtrk)"][-1] - VDD / 2) < 1e-6


@needs_ngspice
@pytest.mark.parametrize("start", [0.3, 1.5])
def test_trk_preset_within_a_microsecond(tmp_path, start):
    # the preset wins over the integrating input
    time, vtrk = trk_run(tmp_path, VDD / 2 + 0.3, 1, 1, start, stop=2e-6)
    assert abs(np.interp(1e-6, time, vtrk) - TRACKING.v_pre) < 1e-3
    assert abs(np.interp(0.05e-6, time, vtrk) - TRACKING.v_pre) > 0.05


@needs_ngspice
def test_trk_holds_with_both_inputs_low(tmp_path):
    time, vtrk = trk_run(tmp_path, VDD / 2 + 0.3, 0, 0, 1.2, stop=20e-6)
    assert np.max(np.abs(vtrk - 1.2)) < 1e-6


def vco_deck(vtrk, tracking, band=4):
    levels = {"en": 1, "rst": 1} | {f"b{bit}": (band >> bit) & 1 for bit in range(3)} | {"p0": 1, "p1": 1}
    lines = [f"vsupply vdd 0 {VDD:g}", "vvctrl vctrl 0 0.9", f"vvtrk vtrk 0 {vtrk:.6g}"]
    lines += [f"v{node} {node} 0 {VDD * value:g}" for node, value in levels.items()]
    lines += ["vs0 s0 0 0", "vs1 s1 0 0", "vp2 p2 0 0",
              "nring vctrl vtrk en rst b0 b1 b2 p0 p1 p2 s0 s1 fb fpre vdd 0 ring_model",
              f".model ring_model vco_div (k={tracking.k:g} v_pre={tracking.v_pre:g} m_low={tracking.m_low:g} "
              f"m_high={tracking.m_high:g} a={tracking.exponent:g})"]
    return "\n".join(lines)


def ring_frequency(folder, vtrk, tracking):
    # in reset the prescaler output runs at a quarter of the ring
    stop = 200e-9
    waves = model.run("vco", vco_deck(vtrk, tracking), ["v(fpre)"], stop, folder, step=10e-12,
                      modules=("vco_div",))
    edges = measure.crossings(waves["time"], waves["v(fpre)"], VDD / 2, "rise")
    return 4 * (len(edges) - 1) / (edges[-1] - edges[0])


# band 4 of the oscillator's default curves at 0.9 V
BAND4 = 768e6


@needs_ngspice
@pytest.mark.parametrize("vtrk", [0.9, 0.6, 1.3])
def test_ring_scales_by_m_to_the_exponent(tmp_path, vtrk):
    expected = BAND4 * math.exp(TRACKING.k * (vtrk - 0.9)) ** TRACKING.exponent
    assert ring_frequency(tmp_path, vtrk, TRACKING) == pytest.approx(expected, rel=2e-3)


@needs_ngspice
@pytest.mark.parametrize("vtrk, bound", [(0.1, "m_low"), (1.8, "m_high")])
def test_ring_multiplier_clips_at_its_range(tmp_path, vtrk, bound):
    expected = BAND4 * getattr(TRACKING, bound) ** TRACKING.exponent
    assert ring_frequency(tmp_path, vtrk, TRACKING) == pytest.approx(expected, rel=2e-3)


def test_tracking_scale_and_unity():
    assert TRACKING.scale(TRACKING.v_pre) == 1.0
    assert TRACKING.scale(TRACKING.v_pre + 0.1) == pytest.approx(math.exp(0.12 * 0.54))
    assert TRACKING.multiplier(0.0) == TRACKING.m_low
    assert TRACKING.multiplier(1.8) == TRACKING.m_high
    # gm_t f a k / (2 pi Ct Kvco) at 800 MHz and 270 MHz/V
    assert TRACKING.unity_hz(800e6, 270e6) == pytest.approx(0.314e-6 * 800e6 * 0.54 * 1.2 / (2 * math.pi * 50e-12 * 270e6))
    assert 1.5e3 < TRACKING.unity_hz(800e6, 270e6) < 2.5e3


TRK = {"gm_t": 0.3e-6, "ct": 48e-12, "offset": 0.004, "i_clamp": 24e-9, "v_pre": 0.9, "droop": 1e-3,
       "preset_time": 0.5e-6}
MULTIPLIER = {"vtrk": [0.3, 0.9, 1.5], "m": [0.5, 1.0, 2.0], "m_low": 0.5, "m_high": 2.0, "k_low": 1.1,
              "k_high": 1.3, "epsilon_low": 1.0, "epsilon_high": 1.0, "exponent": 0.55, "v_low": 0.3, "v_high": 1.5}


def test_tracking_from_measurements():
    found = model.tracking_from(TRK, MULTIPLIER)
    assert (found.gm_t, found.ct, found.offset, found.i_clamp, found.v_pre) == (0.3e-6, 48e-12, 0.004, 24e-9, 0.9)
    assert (found.m_low, found.m_high, found.exponent) == (0.5, 2.0, 0.55)
    assert found.k == pytest.approx(1.2)
    # settled to 1% in the preset time
    assert found.r_pre * found.ct * math.log(100) == pytest.approx(0.5e-6)


@pytest.mark.parametrize("trk, multiplier", [
    (None, MULTIPLIER), (TRK, None), ({k: v for k, v in TRK.items() if k != "gm_t"}, MULTIPLIER),
    (TRK, {k: v for k, v in MULTIPLIER.items() if k != "exponent"}), (TRK | {"ct": "fifty"}, MULTIPLIER),
    (TRK | {"gm_t": -1e-7}, MULTIPLIER), (TRK | {"i_clamp": float("nan")}, MULTIPLIER),
    (TRK, MULTIPLIER | {"m_low": 1.2}), (TRK, MULTIPLIER | {"m_high": 0.9}), (TRK, MULTIPLIER | {"k_low": -1.0}),
    (TRK | {"preset_time": 0.0}, MULTIPLIER)])
def test_tracking_from_garbled_measurements_fails(trk, multiplier):
    with pytest.raises(ValueError):
        model.tracking_from(trk, multiplier)
