import math

import numpy as np
import pytest

from julock import drift, model, ring, trim
from julock.spice import SimulationError
from model.loop import Loop

HEADER = "* ss\n.include x.spice\n.option seed=1 \n.temp 125\n.param vdd=1.71\n"


def test_header_takes_the_new_temperature_and_supply():
    text = drift.header_at(HEADER, -40, 1.89)
    assert ".temp -40\n" in text and ".param vdd=1.89\n" in text
    assert ".temp 125" not in text and "1.71" not in text
    assert text.startswith("* ss\n.include x.spice\n")


@pytest.mark.parametrize("text", [HEADER.replace(".temp 125\n", ""), HEADER.replace(".param vdd=1.71\n", ""),
                                  HEADER + ".temp 27\n"])
def test_header_without_one_temperature_and_supply_fails(text):
    with pytest.raises(ValueError, match="times, not once"):
        drift.header_at(text, 27, 1.8)


# a ring whose ln f is linear in vctrl and whose M follows ln M = k (vtrk - VDD/2) + curve (vtrk - VDD/2)^2

class Ring:
    def __init__(self, vdd=1.8, base=480e6, step=1.11, gain=0.4, k=1.2, curve=0.0, exponent=0.54):
        self.vdd, self.base, self.step, self.gain = vdd, base, step, gain
        self.k, self.curve, self.exponent = k, curve, exponent
        self.sweeps = []

    def log_m(self, vtrk):
        offset = vtrk - self.vdd / 2
        return self.k * offset + self.curve * offset ** 2

    def hertz(self, band, vctrl, vtrk):
        return (self.base * self.step ** band * math.exp(self.gain * (vctrl - self.vdd / 2))
                * math.exp(self.exponent * self.log_m(vtrk)))

    def count(self, points, expected):
        self.sweeps.append((list(points), max(expected)))
        return [self.hertz(*where) for where in points]

    def vtrk_for(self, band, target):
        """vtrk at which the band runs at target with vctrl at VDD/2."""
        wanted = math.log(target / self.hertz(band, self.vdd / 2, self.vdd / 2)) / self.exponent
        if self.curve == 0:
            return self.vdd / 2 + wanted / self.k
        roots = np.roots([self.curve, self.k, -wanted])
        return self.vdd / 2 + float(min(roots.real, key=abs))

    def vctrl_for(self, band, target, vtrk):
        return self.vdd / 2 + math.log(target / self.hertz(band, self.vdd / 2, vtrk)) / self.gain

    def table(self, v_low=0.3, v_high=1.5):
        vtrk = np.linspace(v_low, v_high, 13)
        m = np.exp([self.log_m(value) for value in vtrk])
        return {"vtrk": list(vtrk), "m": list(m), "m_low": m[0], "m_high": m[-1], "k_low": self.k,
                "k_high": self.k, "exponent": self.exponent, "v_low": v_low, "v_high": v_high,
                "epsilon_low": 1.0, "epsilon_high": 1.0}


def settle(ring_model, band, target, table=None):
    vdd = ring_model.vdd
    table = drift.multiplier_table(ring_model.table() if table is None else table)
    task = drift.settle_task(band, target, vdd, vdd / 2, table, (ring.DELTA, vdd - ring.DELTA), target)
    return drift.run_rounds({"point": task}, ring_model.count, {}, 12)["point"]


LAW = drift.multiplier_table(Ring(k=1.2).table())


# rounds

def test_rounds_share_points_and_reuse_the_cache():
    ring_model = Ring()
    seen = []

    def task(points):
        hertz = yield [(where, 1e9) for where in points]
        seen.append(hertz)
        return sum(hertz)

    cache = {drift.point(2, 0.9, 0.9): 123.0}
    tasks = {"a": task([(2, 0.9, 0.9), (3, 0.9, 0.9)]), "b": task([(3, 0.9, 0.9), (4, 0.6, 1.2)])}
    results = drift.run_rounds(tasks, ring_model.count, cache, 1)
    # one sweep of the two points not yet counted, the shared one once
    assert len(ring_model.sweeps) == 1
    assert sorted(ring_model.sweeps[0][0]) == [(3, 0.9, 0.9), (4, 0.6, 1.2)]
    assert results["a"] == pytest.approx(123.0 + ring_model.hertz(3, 0.9, 0.9))
    assert drift.point(4, 0.6, 1.2) in cache


def test_rounds_bound_the_sweep_from_the_fastest_expected_point():
    ring_model = Ring()

    def task(expected):
        yield [((1, 0.9, 0.9), expected), ((2, 0.9, 0.9), 2 * expected)]

    drift.run_rounds({"a": task(0.4e9)}, ring_model.count, {}, 1)
    assert ring_model.sweeps[0][1] == pytest.approx(0.8e9)


def test_rounds_that_run_out_fail():
    def task():
        for vctrl in (0.6, 0.7, 0.8):
            yield [((1, vctrl, 0.9), 1e9)]

    with pytest.raises(SimulationError, match="after 2 rounds"):
        drift.run_rounds({"a": task()}, Ring().count, {}, 2)


@pytest.mark.parametrize("hertz", [[float("nan")], [], [700e6, 710e6], [-1.0]])
def test_rounds_with_a_garbled_sweep_fail(hertz):
    def task():
        yield [((1, 0.9, 0.9), 1e9)]

    with pytest.raises(SimulationError, match="gave"):
        drift.run_rounds({"a": task()}, lambda points, expected: hertz, {}, 2)


def test_point_of_a_bad_band_or_voltage_fails():
    with pytest.raises(ValueError):
        drift.point(8, 0.9, 0.9)
    with pytest.raises(ValueError):
        drift.point(3, float("nan"), 0.9)


# search

@pytest.mark.parametrize("target", drift.TARGETS)
def test_search_counts_only_the_bands_that_it_visits(target):
    ring_model = Ring()
    middle = {band: ring_model.hertz(band, 0.9, 0.9) for band in ring.BANDS}
    results = drift.run_rounds({"search": drift.search_task(target, 0.9, 0.9)}, ring_model.count, {}, 4)
    band, counted = results["search"]
    assert band == ring.search_rule(middle, target)
    # three binary trials, each one sweep of one point, and the next band up among them
    assert len(ring_model.sweeps) == 3
    assert len(counted) == 3
    assert band + 1 in counted or band == max(ring.BANDS)
    assert all(vtrk == 0.9 and vctrl == 0.9 for sweep, _ in ring_model.sweeps for _, vctrl, vtrk in sweep)


def test_searches_for_both_targets_share_the_first_trial():
    ring_model = Ring()
    tasks = {target: drift.search_task(target, 0.9, 0.9) for target in drift.TARGETS}
    drift.run_rounds(tasks, ring_model.count, {}, 4)
    assert [len(sweep) for sweep, _ in ring_model.sweeps][0] == 1


def test_search_that_ends_on_band_0_counts_it():
    ring_model = Ring(base=700e6)
    band, counted = drift.run_rounds({"s": drift.search_task(650e6, 0.9, 0.9)}, ring_model.count, {}, 4)["s"]
    assert band == 0 and sorted(counted) == [0, 1, 2, 4]
    assert len(ring_model.sweeps) == 4


def test_gain_is_counted_at_the_three_taps_with_m_at_its_preset():
    ring_model = Ring()
    gain, (volts, hertz) = drift.run_rounds({"g": drift.gain_task(3, 1.8, 0.9, 700e6)}, ring_model.count, {}, 1)["g"]
    taps = [ring_model.hertz(3, 1.8 * share, 0.9) for share in (1 / 3, 1 / 2, 2 / 3)]
    assert volts == pytest.approx((0.6, 0.9, 1.2)) and hertz == pytest.approx(taps, rel=1e-12)
    assert gain == pytest.approx((taps[2] - taps[0]) / taps[1], rel=1e-9)
    # with ln f rising 0.4 /V, (e^0.12 - e^-0.12) is about 0.24
    assert gain == pytest.approx(0.2406, rel=1e-3)


# the tracking secant

def test_secant_first_step_reads_the_multiplier_law_and_its_sign():
    up = drift.next_vtrk([(0.9, 760e6)], 800e6, (0.3, 1.5), LAW)
    down = drift.next_vtrk([(0.9, 840e6)], 800e6, (0.3, 1.5), LAW)
    # ln M = 1.2 (vtrk - 0.9) and f goes as M^0.54
    assert up == pytest.approx(0.9 + math.log(800 / 760) / 0.648, abs=1e-9)
    assert down == pytest.approx(0.9 + math.log(800 / 840) / 0.648, abs=1e-9)
    assert up > 0.9 > down


def test_secant_first_step_follows_a_bent_law_from_where_it_starts():
    bent = Ring(k=1.2, curve=0.8)
    law = drift.multiplier_table(bent.table())
    found = drift.next_vtrk([(1.0, 760e6)], 800e6, (0.3, 1.5), law)
    wanted = bent.log_m(1.0) + math.log(800 / 760) / 0.54
    # the table's points lie 0.1 V apart, so its straight pieces leave about 1 mV
    assert bent.log_m(found) == pytest.approx(wanted, abs=2e-3)


def test_secant_later_steps_take_the_slope_of_ln_f():
    history = [(0.9, 700e6), (1.0, 700e6 * math.exp(0.06))]
    # 0.6 /V measured, so 800 MHz lies ln(800/700)/0.6 above 0.9 V, whatever the law
    assert drift.next_vtrk(history, 800e6, (0.3, 1.5), LAW) == pytest.approx(0.9 + math.log(8 / 7) / 0.6)


def test_secant_holds_vtrk_at_its_limits_and_then_stops():
    assert drift.next_vtrk([(0.9, 500e6)], 800e6, (0.3, 1.5), LAW) == pytest.approx(1.5)
    assert drift.next_vtrk([(0.9, 1200e6)], 800e6, (0.3, 1.5), LAW) == pytest.approx(0.3)
    assert drift.next_vtrk([(0.9, 500e6), (1.5, 600e6)], 800e6, (0.3, 1.5), LAW) is None
    assert drift.next_vtrk([(0.9, 1200e6), (0.3, 1000e6)], 800e6, (0.3, 1.5), LAW) is None


@pytest.mark.parametrize("history", [[(0.9, 800e6), (1.0, 780e6)], [(0.9, 700e6), (0.9, 720e6)]])
def test_secant_on_a_ring_that_m_does_not_raise_fails(history):
    with pytest.raises(SimulationError):
        drift.next_vtrk(history, 760e6, (0.3, 1.5), LAW)


@pytest.mark.parametrize("target, curve", [(800e6, 0.0), (650e6, 0.0), (800e6, -0.5), (620e6, 0.4)])
def test_settled_tracking_holds_the_target_at_v_mid(target, curve):
    ring_model = Ring(curve=curve)
    found = settle(ring_model, 4, target)
    assert not found["clipped"]
    assert found["vtrk"] == pytest.approx(ring_model.vtrk_for(4, target), abs=3e-3)
    assert found["vctrl"] == pytest.approx(0.9, abs=3e-3)
    # Kvco of a ring with ln f rising 0.4 /V is 0.4 f, read on a 100 mV chord
    assert found["kvco"] == pytest.approx(0.4 * target, rel=2e-3)
    assert found["kt"] == pytest.approx(0.54 * target * (1.2 + 2 * curve * (found["vtrk"] - 0.9)), rel=0.03)
    assert found["start"] == pytest.approx(ring_model.hertz(4, 0.9, 0.9))


def test_settled_tracking_converges_from_an_exponent_read_twice_too_high():
    ring_model = Ring(curve=0.3)
    table = dict(ring_model.table(), exponent=2 * 0.54)
    found = settle(ring_model, 4, 800e6, table=table)
    assert found["vtrk"] == pytest.approx(ring_model.vtrk_for(4, 800e6), abs=3e-3)
    # K_t takes the ring's own exponent from the secant, not the multiplier's figure
    local = 1.2 + 2 * 0.3 * (found["vtrk"] - 0.9)
    assert found["kt"] == pytest.approx(0.54 * local * 800e6, rel=0.03)


def test_settled_tracking_takes_one_pair_a_secant_point():
    ring_model = Ring()
    settle(ring_model, 4, 800e6)
    # the start, then pairs at the law's vtrk, which holds the target at once on a straight law
    assert [len(sweep) for sweep, _ in ring_model.sweeps] == [1, 2]


def test_settled_tracking_at_the_preset_takes_no_secant_point():
    ring_model = Ring()
    target = ring_model.hertz(5, 0.9, 0.9)
    found = settle(ring_model, 5, target)
    assert found["vtrk"] == 0.9 and not found["clipped"]
    # the start, then the pair on vctrl
    assert [len(sweep) for sweep, _ in ring_model.sweeps] == [1, 2]


@pytest.mark.parametrize("band, target, limit", [(0, 800e6, 1.5), (7, 600e6, 0.3)])
def test_clipped_tracking_reads_the_lock_point_at_the_limit(band, target, limit):
    # band 0 runs at 480 MHz at the preset, and band 7 at 995 MHz; M's range is 0.49 to 2.05
    ring_model = Ring()
    found = settle(ring_model, band, target)
    assert found["clipped"] and found["vtrk"] == pytest.approx(limit)
    expected = ring_model.vctrl_for(band, target, limit)
    assert found["vctrl"] == pytest.approx(expected, abs=2e-3)
    assert (found["vctrl"] > 0.9) == (limit > 0.9)


def test_clipped_tracking_past_the_rail_gives_the_chord_beyond_it():
    ring_model = Ring(gain=0.2)
    found = settle(ring_model, 0, 1000e6)
    # ln(1000 / (480 * e^0.648)) / 0.2 puts the lock point 0.43 V above the supply
    assert found["clipped"] and found["vctrl"] > 1.8


def test_settled_tracking_that_does_not_converge_fails():
    # M steps the ring from 1% below the target to 1% above it, and never nearer
    def count(points, expected):
        return [800e6 * (0.99 + 0.02 * (vtrk > 1.0) + 1e-4 * vtrk) for _, _, vtrk in points]

    task = drift.settle_task(4, 800e6, 1.8, 0.9, LAW, (0.05, 1.75), 800e6)
    with pytest.raises(SimulationError):
        drift.run_rounds({"point": task}, count, {}, 12)


# the multiplier

def test_multiplier_at_interpolates_ln_m():
    table = drift.multiplier_table(Ring(k=1.2).table())
    assert drift.multiplier_at(table, 0.9) == pytest.approx(1.0)
    assert drift.multiplier_at(table, 1.25) == pytest.approx(math.exp(1.2 * 0.35), rel=1e-9)
    assert drift.multiplier_at(table, 0.3) == pytest.approx(math.exp(-0.72), rel=1e-9)
    with pytest.raises(ValueError):
        drift.multiplier_at(table, 1.6)


@pytest.mark.parametrize("change", [
    {"m_low": None}, {"m": "rising"}, {"m": [1.0] * 13}, {"m_low": float("nan")}, {"m_low": 1.2},
    {"v_high": 1.6}, {"exponent": -0.5}, {"vtrk": [0.3, 0.9]}])
def test_multiplier_table_of_missing_or_garbled_figures_fails(change):
    found = Ring().table()
    for key, value in change.items():
        if value is None:
            del found[key]
        else:
            found[key] = value
    with pytest.raises(ValueError):
        drift.multiplier_table(found)


def test_trk_margin_takes_the_nearer_end_as_a_share_of_m():
    assert drift.trk_margin(1.0, 0.5, 1.6) == pytest.approx(0.5)
    assert drift.trk_margin(1.2, 0.5, 1.6) == pytest.approx(0.4 / 1.2)
    assert drift.trk_margin(0.6, 0.5, 1.6) == pytest.approx(0.1 / 0.6)
    assert drift.trk_margin(1.8, 0.5, 1.6) == pytest.approx(-0.2 / 1.8)
    with pytest.raises(ValueError):
        drift.trk_margin(1.0, 1.6, 0.5)


# cases

def test_margin_is_signed_and_takes_the_nearer_end():
    assert drift.margin(0.58, 1.8) == pytest.approx(0.08)
    assert drift.margin(1.22, 1.8) == pytest.approx(0.08)
    assert drift.margin(1.0, 1.71) == pytest.approx(0.21)
    assert drift.margin(0.45, 1.8) == pytest.approx(-0.05)
    assert drift.margin(1.36, 1.8) == pytest.approx(-0.06)


def test_response_is_the_dual_detector_loop_with_the_ring_beside_c2():
    filter_values = (43e3, 40e-12, 1.3e-12)
    bandwidth, peaking = drift.response(9.5e-6, 180e6, 800e6, filter_values, 0.4e-12)
    loop = Loop(icp=9.5e-6, kvco=180e6, n=32, r=43e3, c1=40e-12, c2=1.7e-12, comparisons=2)
    assert bandwidth == pytest.approx(loop.bandwidth_hz(), rel=1e-9)
    assert peaking == pytest.approx(loop.peaking_db(), rel=1e-9)
    single = Loop(icp=9.5e-6, kvco=180e6, n=32, r=43e3, c1=40e-12, c2=1.7e-12, comparisons=1)
    assert bandwidth > 1.4 * single.bandwidth_hz()
    # at 600 MHz N is 24, so the same product gives a wider loop
    assert drift.response(9.5e-6, 180e6, 600e6, filter_values, 0.4e-12)[0] > 1.2 * bandwidth


def picks_for(cold=(2, 4), hot=(3, 5)):
    picks = {}
    for vdd in drift.SUPPLIES:
        for temp, bands in ((-40.0, cold), (125.0, hot)):
            picks |= {(vdd, temp, target): band for target, band in zip(drift.TARGETS, bands)}
    return picks


def test_plan_holds_the_first_band_and_searches_afresh_after_a_ratio_change():
    picks = picks_for()
    cases, gains, settled = drift.plan(picks)
    assert len(cases) == 16
    held = [case for case in cases if case["kind"] == drift.HELD]
    changed = [case for case in cases if case["kind"] == drift.RATIO_CHANGE]
    assert len(held) == len(changed) == 8
    for case in held:
        assert case["band"] == picks[case["vdd"], case["first"], case["target"]]
        assert (case["vdd"], case["other"], case["band"], case["target"]) in settled
        assert (case["vdd"], case["first"], case["band"], case["target"]) in settled
        assert (case["vdd"], case["first"], case["band"]) in gains
    for case in changed:
        assert case["band"] == picks[case["vdd"], case["other"], case["target"]]
        assert case["target"] == drift.other_target(next(
            other["target"] for other in held if (other["vdd"], other["first"]) == (case["vdd"], case["first"])
            and other["target"] != case["target"]))
        # the stale table: the gain counted at the first extreme
        assert (case["vdd"], case["first"], case["band"]) in gains
    # the held band's point at the first extreme is a ratio change's point, so it costs nothing
    assert settled == {(case["vdd"], case["other"], case["band"], case["target"]) for case in cases}
    assert len(settled) == 16
    cold_bands = {band for vdd, temp, band in gains if temp < 0}
    assert cold_bands == {2, 3, 4, 5}


def test_plan_of_a_missing_pick_fails():
    picks = picks_for()
    del picks[1.71, 125.0, drift.TARGETS[1]]
    with pytest.raises(KeyError):
        drift.plan(picks)


TRACKING = model.Tracking(gm_t=0.3e-6, ct=50e-12, offset=1e-3, i_clamp=25e-9, v_pre=0.9, k=1.2, m_low=0.5,
                          m_high=2.0, exponent=0.54)


def condition(vdd, temp, tracking=TRACKING):
    return {"icp": tuple(0.6e-6 * (6 + code) for code in range(16)), "filter": (40e3, 40e-12, 2e-12),
            "ring_load": 0.4e-12, "multiplier": drift.multiplier_table(Ring(vdd=vdd).table(0.3, vdd - 0.3)),
            "tracking": tracking}


@pytest.fixture
def conditions():
    return {(vdd, temp): condition(vdd, temp) for vdd in drift.SUPPLIES for temp in drift.TEMPERATURES}


def gains_for(gains, cold=0.26, hot=0.20):
    return {key: cold if key[1] < 0 else hot for key in gains}


def settled_for(settled, kvco_cold=300e6, kvco_hot=240e6, vtrk=None, vctrl=None, clipped=False):
    return {key: {"vtrk": key[0] / 2 + 0.2 if vtrk is None else vtrk, "clipped": clipped,
                  "vctrl": key[0] / 2 if vctrl is None else vctrl, "kt": 300e6, "start": 700e6,
                  "kvco": kvco_cold if key[1] < 0 else kvco_hot} for key in settled}


def test_judge_trims_at_the_first_extreme_and_acts_at_the_other(conditions):
    cases, gains, settled = drift.plan(picks_for())
    judged = drift.judge(cases, conditions, gains_for(gains), settled_for(settled))
    for case in judged:
        there = conditions[case["vdd"], case["other"]]
        assert case["code"] == trim.code(0.26 if case["first"] < 0 else 0.20)[1]
        kvco = 300e6 if case["other"] < 0 else 240e6
        unity = drift.track_hz(there["tracking"], 300e6, kvco)
        expected = drift.response(there["icp"][case["code"]], kvco, case["target"], there["filter"], there["ring_load"],
                                  unity)
        assert case["bandwidth"] == pytest.approx(expected[0])
        assert case["peaking"] == pytest.approx(expected[1])
        assert case["margin"] == pytest.approx(case["vdd"] / 2 - 0.5)
        # M = e^(1.2 * 0.2); its range e^(-1.2 (VDD/2 - 0.3)) to e^(1.2 (VDD/2 - 0.3))
        m = math.exp(0.24)
        assert case["m"] == pytest.approx(m, rel=1e-9)
        ends = math.exp(-1.2 * (case["vdd"] / 2 - 0.3)), math.exp(1.2 * (case["vdd"] / 2 - 0.3))
        assert case["trk_margin"] == pytest.approx(min(m - ends[0], ends[1] - m) / m, rel=1e-6)
        if case["kind"] == drift.HELD:
            # cooled, the ring's gain rises by 300/240; heated it falls by the inverse
            assert case["ratio"] == pytest.approx(1.25 if case["other"] < 0 else 0.8)
        else:
            assert math.isnan(case["ratio"])
    found = drift.worst(judged)
    assert found["ratio"] == pytest.approx(1.25)
    assert found["trk_margin"] == pytest.approx((math.exp(1.2 * 0.555) - math.exp(0.24)) / math.exp(0.24), rel=1e-6)


@pytest.mark.parametrize("vtrk, m_end", [(0.3, "m_low"), (1.41, "m_high")])
def test_judge_of_a_clipped_m_takes_its_end_and_no_margin(conditions, vtrk, m_end):
    cases, gains, settled = drift.plan(picks_for())
    found = settled_for(settled, vtrk=vtrk, clipped=True)
    for key in found:
        found[key]["vtrk"] = 0.3 if vtrk < 0.9 else key[0] - 0.3
    judged = drift.judge(cases, conditions, gains_for(gains), found)
    for case in judged:
        assert case["m"] == pytest.approx(conditions[case["vdd"], case["other"]]["multiplier"][m_end])
        assert case["trk_margin"] == 0.0


def test_judge_pins_a_lock_point_past_the_supply_at_the_rail(conditions):
    cases, gains, settled = drift.plan(picks_for())
    found = settled_for(settled, clipped=True, vtrk=0.3)
    for key in found:
        found[key]["vctrl"] = 2.6 if key[1] > 0 else -3.0
    judged = drift.judge(cases, conditions, gains_for(gains), found)
    for case in judged:
        assert case["vctrl"] == pytest.approx(case["vdd"] if case["other"] > 0 else 0.0)
        assert case["margin"] == pytest.approx(-0.5)


def test_judge_of_a_missing_settled_point_or_gain_fails(conditions):
    cases, gains, settled = drift.plan(picks_for())
    found = settled_for(settled)
    del found[sorted(settled)[0]]
    with pytest.raises(KeyError):
        drift.judge(cases, conditions, gains_for(gains), found)
    counted = gains_for(gains)
    del counted[sorted(gains)[0]]
    with pytest.raises(KeyError):
        drift.judge(cases, conditions, counted, settled_for(settled))


def case(kind=drift.HELD, margin=0.2, bandwidth=1.0e6, peaking=0.9, ratio=1.05, trk_margin=0.3):
    return {"kind": kind, "margin": margin, "bandwidth": bandwidth, "peaking": peaking, "ratio": ratio,
            "trk_margin": trk_margin}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_each_figure_in_either_order(order):
    judged = [case(margin=0.21, bandwidth=0.72e6, peaking=1.2, ratio=0.8, trk_margin=0.12),
              case(margin=0.06, bandwidth=1.38e6, peaking=0.7, ratio=1.1, trk_margin=0.31),
              case(kind=drift.RATIO_CHANGE, margin=0.12, bandwidth=1.0e6, peaking=1.4, ratio=math.nan,
                   trk_margin=0.2)][::order]
    found = drift.worst(judged)
    assert found["margin"] == pytest.approx(0.06)
    # 1.38 MHz lies farther from the centre on a log scale than 0.72 MHz
    assert found["bandwidth"] == pytest.approx(1.38e6)
    assert found["peaking"] == pytest.approx(1.4)
    assert found["ratio"] == pytest.approx(1.25)
    assert found["trk_margin"] == pytest.approx(0.12)


def test_worst_bandwidth_below_the_window_is_found():
    found = drift.worst([case(bandwidth=0.6e6), case(bandwidth=1.3e6)])
    assert found["bandwidth"] == pytest.approx(0.6e6)


@pytest.mark.parametrize("judged", [[], [case(kind=drift.RATIO_CHANGE, ratio=math.nan)], [case(ratio=math.nan)],
                                    [case(trk_margin=math.nan)]])
def test_worst_without_held_cases_or_a_margin_fails(judged):
    with pytest.raises(ValueError):
        drift.worst(judged)


def test_tracking_unity_gain_is_gm_t_kt_over_ct_kvco():
    # 0.3 uS into 50 pF with K_t/Kvco = 2 is 12000 /s, 1910 Hz
    assert drift.track_hz(TRACKING, 480e6, 240e6) == pytest.approx(0.3e-6 * 2 / (2 * math.pi * 50e-12), rel=1e-12)
    assert drift.track_hz(TRACKING, 480e6, 240e6) == pytest.approx(1909.86, rel=1e-4)
    with pytest.raises(ValueError):
        drift.track_hz(TRACKING, -480e6, 240e6)


def test_judge_puts_the_tracking_zero_of_the_other_extreme_into_the_response():
    slower = model.Tracking(gm_t=0.1e-6, ct=50e-12, offset=1e-3, i_clamp=25e-9, v_pre=0.9, k=1.2, m_low=0.5,
                            m_high=2.0, exponent=0.54)
    conditions = {(vdd, temp): condition(vdd, temp, TRACKING if temp > 0 else slower)
                  for vdd in drift.SUPPLIES for temp in drift.TEMPERATURES}
    cases, gains, settled = drift.plan(picks_for())
    judged = drift.judge(cases, conditions, gains_for(gains), settled_for(settled))
    for case in judged:
        there = conditions[case["vdd"], case["other"]]
        # K_t of 300 MHz/V against Kvco of 240 MHz/V hot and 300 MHz/V cold
        if case["other"] > 0:
            assert case["track_hz"] == pytest.approx(0.3e-6 * 300e6 / (2 * math.pi * 50e-12 * 240e6))
        else:
            assert case["track_hz"] == pytest.approx(0.1e-6 / (2 * math.pi * 50e-12))
        expected = drift.response(there["icp"][case["code"]], case["kvco"], case["target"], there["filter"],
                                  there["ring_load"], case["track_hz"])
        assert case["bandwidth"] == pytest.approx(expected[0])
        assert case["peaking"] == pytest.approx(expected[1])


def test_tracking_zero_moves_the_response_only_a_little():
    plain = drift.response(9.5e-6, 180e6, 800e6, (43e3, 40e-12, 1.3e-12), 0.4e-12)
    tracked = drift.response(9.5e-6, 180e6, 800e6, (43e3, 40e-12, 1.3e-12), 0.4e-12, 2e3)
    assert tracked[0] != plain[0]
    assert tracked[0] == pytest.approx(plain[0], rel=0.01)
    assert tracked[1] == pytest.approx(plain[1], abs=0.1)


def test_ramp_starts_cold_in_the_band_and_code_picked_cold():
    conditions = {(vdd, temp): condition(vdd, temp, TRACKING) for vdd in drift.SUPPLIES for temp in drift.TEMPERATURES}
    conditions[1.71, 125.0] = dict(conditions[1.71, 125.0], icp=tuple(1e-6 for _ in range(16)))
    picks = picks_for(cold=(2, 4), hot=(3, 5))
    cases, gains, settled = drift.plan(picks)
    taps = {key: ((0.57, 0.855, 1.14), (700e6 + key[2], 800e6, 900e6)) for key in gains}
    found = drift.ramp_case(1.71, picks, gains_for(gains, cold=0.26, hot=0.20), taps, conditions)
    assert found["frequency"] == 800e6
    assert found["cold"] == taps[1.71, -40.0, 4] and found["hot"] == taps[1.71, 125.0, 4]
    code = trim.code(0.26)[1]
    assert found["icp"] == pytest.approx(0.6e-6 * (6 + code))
    assert (found["r"], found["c1"], found["c2"], found["cvco"]) == (40e3, 40e-12, 2e-12, 0.4e-12)
    assert found["tracking"] is TRACKING and found["vdd"] == 1.71


def test_ramp_without_the_hot_taps_fails():
    conditions = {(vdd, temp): condition(vdd, temp, TRACKING) for vdd in drift.SUPPLIES for temp in drift.TEMPERATURES}
    picks = picks_for()
    cases, gains, settled = drift.plan(picks)
    taps = {key: ((0.57, 0.855, 1.14), (700e6, 800e6, 900e6)) for key in gains}
    del taps[1.71, 125.0, 4]
    with pytest.raises(KeyError):
        drift.ramp_case(1.71, picks, gains_for(gains), taps, conditions)
    del conditions[1.89, -40.0]
    with pytest.raises(KeyError):
        drift.ramp_case(1.89, picks, gains_for(gains), taps, conditions)


INTEGRATOR = {"gm_t": 0.13e-6, "ct": 20e-12, "offset": 4e-3, "i_clamp": 9e-9, "v_pre": 0.855, "droop": 5e-5,
              "preset_time": 0.4e-6, "gm_t_cold": 0.11e-6, "gm_t_hot": 0.16e-6, "offset_cold": 3e-3, "offset_hot": -2e-3}


@pytest.mark.parametrize("temp, gm_t, offset", [(-40.0, 0.11e-6, 3e-3), (125.0, 0.16e-6, -2e-3)])
def test_tracking_takes_gm_t_and_offset_at_its_own_extreme(temp, gm_t, offset):
    table = drift.multiplier_table(Ring(k=1.2).table())
    found = drift.tracking_at(INTEGRATOR, table, temp)
    assert found.gm_t == gm_t and found.offset == offset
    assert (found.ct, found.i_clamp, found.v_pre) == (20e-12, 9e-9, 0.855)
    assert (found.m_low, found.m_high) == (table["m_low"], table["m_high"])
    assert found.k == pytest.approx(1.2) and found.exponent == pytest.approx(0.54)


@pytest.mark.parametrize("missing", ["gm_t_hot", "offset_hot", "ct"])
def test_tracking_without_an_integrator_figure_fails(missing):
    integrator = {key: value for key, value in INTEGRATOR.items() if key != missing}
    with pytest.raises(ValueError):
        drift.tracking_at(integrator, drift.multiplier_table(Ring().table()), 125.0)


def test_middle_estimate_takes_the_count_or_steps_from_the_nearest_band():
    counted = {4: 700e6, 6: 860e6}
    assert drift.middle_estimate(counted, 4, 800e6) == 700e6
    assert drift.middle_estimate(counted, 7, 800e6) == pytest.approx(860e6 * 1.11)
    assert drift.middle_estimate(counted, 2, 800e6) == pytest.approx(700e6 / 1.11 ** 2)
    # band 5 lies as near band 4 as band 6, and the lower one is taken
    assert drift.middle_estimate(counted, 5, 800e6) == pytest.approx(700e6 * 1.11)
    assert drift.middle_estimate({}, 4, 800e6) == pytest.approx(1.15 * 800e6)


def test_sweep_runs_each_vtrk_from_its_own_operating_point(monkeypatch):
    runs = []

    def fake(points, name, fastest, vtrk):
        runs.append((name, list(points), fastest, list(vtrk)))
        return [1e6 * band + 1e3 * vctrl + vtrk[0] for band, vctrl in points], {}

    monkeypatch.setattr(ring, "sweep", fake)
    points = [(3, 0.9, 1.1), (2, 0.8, 0.9), (3, 0.95, 1.1), (4, 0.9, 0.9)]
    found = drift.sweep(points, "settle", [700e6, 650e6, 900e6, 820e6])
    assert found == [3e6 + 900 + 1.1, 2e6 + 800 + 0.9, 3e6 + 950 + 1.1, 4e6 + 900 + 0.9]
    assert [(name, fastest, vtrk) for name, _, fastest, vtrk in runs] == [
        ("settle_0", 820e6, [0.9, 0.9]), ("settle_1", 900e6, [1.1, 1.1])]
    assert runs[0][1] == [(2, 0.8), (4, 0.9)]
    with pytest.raises(ValueError):
        drift.sweep(points, "settle", [700e6])


def test_clipped_tracking_on_a_flat_top_reaches_the_bound():
    # above 1.0 V the band's current clamps, and it creeps up by 5 MHz/V to 785 MHz at most
    ring_model = Ring()

    def count(points, expected):
        found = []
        for band, vctrl, vtrk in points:
            hertz = ring_model.hertz(band, min(vctrl, 1.0), vtrk)
            found.append(hertz + 5e6 * max(vctrl - 1.0, 0.0))
        return found

    task = drift.settle_task(0, 1000e6, 1.8, 0.9, LAW, (ring.DELTA, 1.8 - ring.DELTA), 500e6)
    found = drift.run_rounds({"point": task}, count, {}, 12)["point"]
    assert found["clipped"] and found["vctrl"] > 1.8
