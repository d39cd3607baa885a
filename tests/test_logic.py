from pathlib import Path

import pytest

from julock import logic

CASES = Path(__file__).parent / "cases"
SCRIPT = ["registers", "cold_start_800", "ratio_change_600_800", "reference_stops"]


def sample():
    return (CASES / "logic_run.log").read_text()


def test_parse_reads_verdicts_gains_and_lock_time():
    log = logic.parse(sample(), 0, SCRIPT)
    assert log.verdicts["registers"] == (True, 69, "")
    assert log.verdicts["cold_start_800"] == (True, 4267, "")
    assert log.verdicts["ratio_change_600_800"] == (False, 4900, "band 2 in use, expected 4")
    assert "reference_stops" not in log.verdicts
    assert log.gains == {0: 124, 1: 122, 2: 123, 3: 123, 4: 124, 5: 123, 6: 123, 7: 123}
    assert log.gain_case == "cold_start_800"
    assert log.lock_cycles == [312]
    assert log.finished


def test_failures_count_failed_and_missing_cases():
    logs = {0: logic.parse(sample(), 0, SCRIPT)}
    failed = logic.failures(logs, {0: SCRIPT, 1: ["dead_ring"]})
    assert failed == [("ratio_change_600_800", "band 2 in use, expected 4"),
                      ("reference_stops", "no verdict (run 0 finished)"),
                      ("dead_ring", "run 1 gave no log")]


def test_unfinished_run_says_so():
    text = sample().replace("run 0 finished at cycle 5100\n", "")
    log = logic.parse(text, 0, SCRIPT)
    assert not log.finished
    assert logic.failures({0: log}, {0: SCRIPT})[-1] == ("reference_stops", "no verdict (run 0 stopped first)")


@pytest.mark.parametrize("old, new", [
    ("case registers passed at cycle 69", "case registers passed at cycle"),
    ("case cold_start_800 started", "case cold_start_900 started"),
    ("case cold_start_800 passed at cycle 4267", "case registers passed at cycle 4267"),
    ("failed at cycle 4900: band 2 in use, expected 4", "failed at cycle 4900"),
    ("gain band 7 = 123", "gain band 9 = 123"),
    ("gain band 7 = 123", "gain band 7 = x"),
    ("run 0 finished", "run 2 finished"),
])
def test_garbled_logs_fail(old, new):
    text = sample()
    assert old in text
    with pytest.raises(logic.LogError):
        logic.parse(text.replace(old, new), 0, SCRIPT)


def test_gain_printed_outside_a_case_fails():
    with pytest.raises(logic.LogError):
        logic.parse("gain band 0 = 12\n", 0, SCRIPT)


def test_expected_gain_of_a_straight_curve():
    # f = 800 MHz (1 + 0.4 (v - 0.9)) gives g = 0.4 * 1.8 / 3
    g = logic.expected_gain(lambda v: 800e6 * (1 + 0.4 * (v - 0.9)), 1.8)
    assert g == pytest.approx(0.24, rel=1e-9)
    falling = logic.expected_gain(lambda v: 800e6 * (1 - 0.4 * (v - 0.9)), 1.8)
    assert falling == pytest.approx(-0.24, rel=1e-9)


def test_expected_gain_needs_a_running_ring():
    with pytest.raises(ValueError):
        logic.expected_gain(lambda v: 0.0, 1.8)


def test_gain_misses_catch_a_factor_of_two_and_a_missing_band():
    expected = {0: 0.24, 1: 0.18, 2: 0.0}
    assert logic.gain_misses({0: 123, 1: 92, 2: 0}, expected) == []
    assert len(logic.gain_misses({0: 246, 1: 92, 2: 0}, expected)) == 1
    assert len(logic.gain_misses({0: 61, 1: 92, 2: 0}, expected)) == 1
    assert len(logic.gain_misses({0: 123, 2: 0}, expected)) == 1
    assert len(logic.gain_misses({0: 123, 1: 92, 2: 7}, expected)) == 1


def test_unknowns_read_once():
    assert logic.unknowns("unknown output lock in reset at 1.0 ns\nunknowns = 1\n") == 1
    assert logic.unknowns("unknowns = 0\n") == 0
    for text in ("", "unknowns = \n", "unknowns = 0\nunknowns = 0\n", "unknowns = -1\n"):
        with pytest.raises(logic.LogError):
            logic.unknowns(text)
