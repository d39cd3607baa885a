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
    # the chord of ln M over the range, not the mean of the end slopes
    assert found.k == pytest.approx(math.log(4.0) / 1.2)
    # settled to 1% in the preset time
    assert found.r_pre * found.ct * math.log(100) == pytest.approx(0.5e-6)


@pytest.mark.parametrize("trk, multiplier", [
    (None, MULTIPLIER), (TRK, None), ({k: v for k, v in TRK.items() if k != "gm_t"}, MULTIPLIER),
    (TRK, {k: v for k, v in MULTIPLIER.items() if k != "exponent"}), (TRK | {"ct": "fifty"}, MULTIPLIER),
    (TRK | {"gm_t": -1e-7}, MULTIPLIER), (TRK | {"i_clamp": float("nan")}, MULTIPLIER),
    (TRK, MULTIPLIER | {"m_low": 1.2}), (TRK, MULTIPLIER | {"m_high": 0.9}), (TRK, MULTIPLIER | {"k_low": -1.0}),
    (TRK, MULTIPLIER | {"v_high": 0.3}), (TRK, {k: v for k, v in MULTIPLIER.items() if k != "v_low"}),
    (TRK | {"preset_time": 0.0}, MULTIPLIER)])
def test_tracking_from_garbled_measurements_fails(trk, multiplier):
    with pytest.raises(ValueError):
        model.tracking_from(trk, multiplier)


# a band of 260 MHz/V through 800 MHz at V_mid
VOLTS = np.linspace(0.5, 1.3, 7)
ICP, R, C1, C2, CVCO = 6e-6, 43e3, 40e-12, 1.3e-12, 30e-15


def band(centre, slope=260e6):
    return VOLTS, centre + slope * (VOLTS - 0.9)


def run_ramp(folder, cold, hot, tracking=TRACKING, **options):
    return model.ramp(cold, hot, 800e6, ICP, R, C1, C2, CVCO, tracking, VDD, folder, **options)


def lag_mv(cold, hot, tracking=TRACKING, leg=model.RAMP_LEG):
    """A first-order tracker's lag: the drift of vctrl at fixed M over the tracking loop's unity gain."""
    kvco = 260e6
    drift = (np.interp(0.9, *cold) - np.interp(0.9, *hot)) / kvco / leg
    return 1e3 * drift / (2 * math.pi * tracking.unity_hz(800e6, kvco))


@needs_ngspice
def test_ramp_without_drift_gives_no_offset(tmp_path):
    found = run_ramp(tmp_path, band(800e6), band(800e6))
    assert found.held == 1
    assert found.vctrl_offset_mv < 0.5
    assert found.phase_peak_ps < 1
    assert found.start_vctrl == pytest.approx(0.9)
    assert found.m_lowest == pytest.approx(1, abs=1e-3) and found.m_highest == pytest.approx(1, abs=1e-3)


@needs_ngspice
def test_ramp_lag_follows_the_drift_and_its_direction(tmp_path):
    # the ring slows by 12% from cold to hot at fixed vctrl and M
    cold, hot = band(850e6), band(754e6)
    found = run_ramp(tmp_path / "slows", cold, hot)
    expected = lag_mv(cold, hot)
    assert found.held == 1
    assert found.heating_mv == pytest.approx(expected, rel=0.1)
    assert found.cooling_mv == pytest.approx(-expected, rel=0.1)
    assert found.m_highest > 1.1 and not found.clipped

    # a ring that speeds up when hot lags the other way
    faster = run_ramp(tmp_path / "speeds", hot, cold)
    assert faster.heating_mv == pytest.approx(-expected, rel=0.1)
    assert faster.cooling_mv == pytest.approx(expected, rel=0.1)

    # started hot, the first leg cools
    reverse = run_ramp(tmp_path / "reverse", cold, hot, start="hot")
    assert reverse.cooling_mv == pytest.approx(-expected, rel=0.1)
    assert reverse.heating_mv == pytest.approx(expected, rel=0.1)

    # twice the rate, twice the lag of a first-order tracker
    doubled = run_ramp(tmp_path / "doubled", cold, hot, leg=model.RAMP_LEG / 2)
    assert doubled.heating_mv / found.heating_mv == pytest.approx(2, rel=0.1)
    assert doubled.vctrl_offset_mv > 1.8 * found.vctrl_offset_mv


@needs_ngspice
def test_ramp_that_m_cannot_follow_is_not_held(tmp_path):
    narrow = replace(TRACKING, m_high=1.05)
    found = run_ramp(tmp_path, band(850e6), band(754e6), tracking=narrow)
    assert found.clipped
    assert found.m_highest == pytest.approx(1.05)
    assert found.held == 0
    assert found.vctrl_offset_mv > 100


@needs_ngspice
def test_ramp_phase_limit_alone_fails_the_hold(tmp_path):
    # a pump a hundred times weaker leaves vctrl near the middle but the phase error far out
    weak = model.ramp(band(850e6), band(754e6), 800e6, ICP / 100, R, C1, C2, CVCO, TRACKING, VDD, tmp_path)
    assert weak.phase_peak_ps > 400
    assert weak.held == 0


@pytest.mark.parametrize("change", [
    {"cold": (VOLTS, 800e6 - 260e6 * (VOLTS - 0.9))}, {"hot": (VOLTS, [float("nan")] * 7)},
    {"cold": (VOLTS[:1], [800e6])}, {"hot": "curve"}, {"cold": band(1000e6)}, {"tracking": None},
    {"icp": 0.0}, {"c1": float("inf")}, {"vdd": "1.8"}, {"leg": -1e-3}, {"start": "warm"}])
def test_ramp_refuses_garbled_inputs(tmp_path, change):
    values = dict(cold=band(800e6), hot=band(800e6), frequency=800e6, icp=ICP, r=R, c1=C1, c2=C2, cvco=CVCO,
                  tracking=TRACKING, vdd=VDD, folder=tmp_path) | change
    with pytest.raises(ValueError):
        model.ramp(**values)


def ramp_waves(stop=2.4e-3, count=1000):
    time = np.linspace(0, stop, count)
    return {"time": time, "v(vctrl)": np.full(count, 0.9), "v(vtrk)": np.full(count, 0.9), "v(phase_fb)": np.zeros(count)}


def test_judge_ramp_of_known_waves():
    waves = ramp_waves()
    time = waves["time"]
    # 50 mV high in the first leg, 120 mV low for a moment in the second, and 300 ps of phase
    waves["v(vctrl)"] = 0.9 + 0.05 * ((time > 0.4e-3) & (time < 1.4e-3)) - 0.12 * ((time > 2e-3) & (time < 2.01e-3))
    waves["v(phase_fb)"] = -2 * math.pi * 25e6 * 300e-12 * (time > 1e-3)
    found = model.judge_ramp(waves, TRACKING, VDD, 0.4e-3, 1e-3)
    assert found.vctrl_offset_mv == pytest.approx(120)
    assert found.phase_peak_ps == pytest.approx(300)
    assert found.held == 0
    assert found.heating_mv == pytest.approx(50, rel=0.02)
    assert found.cooling_mv < 0

    # the settling before the legs is not judged
    waves = ramp_waves()
    waves["v(vctrl)"] = 0.9 + 0.3 * (waves["time"] < 0.3e-3)
    assert model.judge_ramp(waves, TRACKING, VDD, 0.4e-3, 1e-3).held == 1

    # a late fb is a positive error, and 500 ps alone fails the hold
    waves = ramp_waves()
    waves["v(phase_fb)"] = np.full(len(waves["time"]), -2 * math.pi * 25e6 * 500e-12)
    found = model.judge_ramp(waves, TRACKING, VDD, 0.4e-3, 1e-3)
    assert found.held == 0 and found.phase_peak_ps == pytest.approx(500)


@pytest.mark.parametrize("damage", ["missing", "nan", "short", "early"])
def test_judge_ramp_refuses_garbled_runs(damage):
    waves = ramp_waves()
    if damage == "missing":
        del waves["v(vtrk)"]
    elif damage == "nan":
        waves["v(vctrl)"][500] = float("nan")
    elif damage == "short":
        waves["v(phase_fb)"] = waves["v(phase_fb)"][:-1]
    else:
        waves = ramp_waves(stop=2e-3)
    with pytest.raises(model.SimulationError):
        model.judge_ramp(waves, TRACKING, VDD, 0.4e-3, 1e-3)


def test_half_step_puts_the_target_between_two_band_centres():
    base = replace(model.nominal(), lock_band=4, lock_v=0.95, lock_f=790e6, lock_k=250e6)
    for target in (800e6, 600e6, 1000e6):
        found, scale = model.half_step(base, target)
        centres = sorted(found.frequency(band, 0.9) for band in range(8))
        below = max(centre for centre in centres if centre < target)
        above = min(centre for centre in centres if centre > target)
        assert target / below == pytest.approx(above / target, rel=1e-9)
        # the nearest band before scaling is one of the two
        nearest = model.band_for(base, target)
        assert found.frequency(nearest, 0.9) in (pytest.approx(below), pytest.approx(above))
        # every band and the lock line scale by one factor
        for band, vctrl in ((0, 0.6), (4, 0.95), (4, 1.02), (7, 1.2)):
            assert found.frequency(band, vctrl) == pytest.approx(scale * base.frequency(band, vctrl), rel=1e-12)
        assert abs(scale - 1) < 0.1


def test_half_step_of_a_target_on_a_centre_moves_it_half_a_step():
    base = model.nominal()
    centre = base.frequency(3, 0.9)
    step = base.frequency(4, 0.9) / centre
    found, scale = model.half_step(base, centre * 1.001)
    assert scale == pytest.approx(1.001 / math.sqrt(step), rel=1e-9)
    # below the centre it goes the other way, and beyond band 7 it takes bands 6 and 7
    assert model.half_step(base, centre * 0.999)[1] == pytest.approx(0.999 * math.sqrt(step), rel=1e-9)
    top = base.frequency(7, 0.9) * 1.02
    assert model.half_step(base, top)[1] == pytest.approx(1.02 * math.sqrt(step), rel=1e-6)


@pytest.mark.parametrize("target", [0.0, float("nan"), 5e9, 100e6])
def test_half_step_refuses_garbled_targets(target):
    with pytest.raises(ValueError):
        model.half_step(model.nominal(), target)


def test_relative_gain_of_a_straight_band():
    base = model.nominal()
    # the plan's bands are 420 MHz/V at 1050 MHz in band 7 at 0.9 V, one scale a band
    assert model.relative_gain(base, 7, 0.9) == pytest.approx(420 / 1050, rel=1e-9)
    assert model.relative_gain(base, 2, 0.9) == pytest.approx(420 / 1050, rel=1e-9)
    assert model.relative_gain(base, 7, 1.1) == pytest.approx(420 / (1050 + 84), rel=1e-9)


def test_lock_state_reads_the_first_rise_after_the_write():
    waves = {"time": np.linspace(0, 10e-6, 101), "v(xm.vctrl)": np.linspace(0.7, 0.8, 101),
             "v(vtrk)": np.linspace(0.9, 0.8, 101)}
    lock = (np.array([0.0, 1e-6, 2e-6, 5e-6]), np.array([0, 1, 0, 1]))
    assert model.lock_state(3e-6, lock, waves) == pytest.approx((0.75, 0.85))
    assert model.lock_state(0.5e-6, lock, waves) == pytest.approx((0.71, 0.89))
    with pytest.raises(model.SimulationError):
        model.lock_state(6e-6, lock, waves)


def test_missing_tracking_measurement_fails_plainly(monkeypatch):
    from julock import blocks
    real = blocks.importlib.import_module

    def absent(name):
        if name == "julock.trk":
            raise ModuleNotFoundError(f"No module named {name!r}", name=name)
        return real(name)

    monkeypatch.setattr(blocks.importlib, "import_module", absent)
    with pytest.raises(model.SimulationError, match="julock/trk.py"):
        blocks.tracking_modules()


def test_tracking_values_of_known_and_garbled_measurements():
    from julock import blocks

    class Stub:
        def __init__(self, found):
            self.found = found

        def measure(self):
            return self.found

    found = blocks.tracking_values({"trk": Stub(TRK), "multiplier": Stub(MULTIPLIER)})
    assert found.gm_t == 0.3e-6 and found.k == pytest.approx(math.log(4.0) / 1.2)
    with pytest.raises(model.SimulationError):
        blocks.tracking_values({"trk": Stub(TRK | {"ct": None}), "multiplier": Stub(MULTIPLIER)})
    with pytest.raises(model.SimulationError):
        blocks.tracking_values({"trk": Stub(TRK), "multiplier": Stub("no figures")})


@needs_ngspice
def test_event_view_tracking_slews_vctrl_back(tmp_path):
    # locked 150 mV above V_mid on a 240 MHz/V line: the clamped integrator raises vtrk at i_clamp/Ct,
    # and the loop brings vctrl down K_t/Kvco times as fast, K_t = 800 MHz a k
    locked = replace(model.nominal(), lock_band=4, lock_v=1.05, lock_f=800e6, lock_k=240e6)
    cycles = 250
    found, waves = model.response(locked, 4, 9, 16, 1.05, 1.05, 2e-9, cycles, tmp_path, tracking=True,
                                  signals=["v(vtrk)"])
    time = waves["time"]
    late = time > time[-1] - 2e-6
    early = (time > time[-1] - 6e-6) & (time < time[-1] - 4e-6)
    span = np.mean(time[late]) - np.mean(time[early])
    vtrk_rate = (np.mean(waves["v(vtrk)"][late]) - np.mean(waves["v(vtrk)"][early])) / span
    vc1_rate = (np.mean(waves["v(xm.vc1)"][late]) - np.mean(waves["v(xm.vc1)"][early])) / span
    assert vtrk_rate == pytest.approx(TRACKING.i_clamp / TRACKING.ct, rel=0.02)
    assert vc1_rate == pytest.approx(-vtrk_rate * 800e6 * TRACKING.exponent * TRACKING.k / 240e6, rel=0.1)
    # the standing error that the slew costs, fb early while vctrl falls: the pump's mean current
    # C dV/dt over Icp/pi per radian
    standing = vc1_rate * (locked.c1 + locked.c2 + locked.cvco) / (locked.icp[9] / math.pi) / (2 * math.pi * 25e6)
    late_errors = [error for _, at, error in found if at > 6e-6]
    assert np.mean(late_errors) == pytest.approx(standing, rel=0.15)


@needs_ngspice
def test_event_view_with_m_at_its_preset_holds_vtrk(tmp_path):
    locked = replace(model.nominal(), lock_band=4, lock_v=1.05, lock_f=800e6, lock_k=240e6)
    _, waves = model.response(locked, 4, 6, 16, 1.05, 1.05, 2e-9, 20, tmp_path, signals=["v(vtrk)"])
    assert np.max(np.abs(waves["v(vtrk)"] - TRACKING.v_pre)) == 0


def test_block_measurements_stop_before_any_run_without_the_tracking_measurement(monkeypatch):
    from julock import blocks
    cells = {"bias", "vco", "obuf", "cp", "lpf", "dpfd", "refbuf", "div", "trk", "vpre"}
    monkeypatch.setattr(blocks, "netlist_cells", lambda: cells)
    runs = []
    monkeypatch.setattr(blocks, "tap_sweep", lambda *args, **kwargs: runs.append(args))

    def absent():
        raise model.SimulationError("the tracking path's measurement julock/multiplier.py is missing")

    monkeypatch.setattr(blocks, "tracking_modules", absent)
    with pytest.raises(model.SimulationError, match="multiplier"):
        blocks.measure_blocks(800e6, tracking=True)
    assert runs == []

    # and the trk cell must be in the netlist
    monkeypatch.setattr(blocks, "netlist_cells", lambda: cells - {"trk"})
    with pytest.raises(model.SimulationError, match="trk"):
        blocks.measure_blocks(800e6, tracking=True)
