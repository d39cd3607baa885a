import math
import re
import subprocess
from pathlib import Path

from julock.trim import CODES, FIXED_UNITS, GAIN_CONSTANT

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^gain (\d+) code (\d+) usable ([01])$")


def rule(gain):
    """Unclipped code of the trim rule on a stored gain G = 512 g, halves rounded up."""
    return math.floor(GAIN_CONSTANT * 512 / gain + 0.5) - FIXED_UNITS


def logic_table(tmp_path):
    binary = tmp_path / "trim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "julock_ctrl.sv"),
                    str(ROOT / "tests" / "cases" / "trim_rule_tb.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    table = {}
    for line in done.stdout.splitlines():
        if match := LINE.match(line):
            table[int(match[1])] = (int(match[2]), match[3] == "1")
    assert sorted(table) == list(range(256)), "the logic printed an incomplete table"
    return table


def test_logic_trim_matches_the_rule(tmp_path):
    table = logic_table(tmp_path)
    for gain, (code, usable) in table.items():
        expected = rule(gain) if gain else None
        assert usable == (expected is not None and 0 <= expected <= 15), f"G = {gain}"
        if usable:
            assert code == expected, f"G = {gain}"


def test_logic_constants_follow_the_unit():
    text = (ROOT / "rtl" / "julock_ctrl.sv").read_text()
    assert int(re.search(r"localparam int GAIN_RANGE = (\d+);", text)[1]) == math.floor(1024 * GAIN_CONSTANT)
    assert int(re.search(r"localparam int FIXED_UNITS = (\d+);", text)[1]) == FIXED_UNITS
    # the logic bench's harness checks every code against its own copy of the rule
    harness = (ROOT / "tb" / "julock_harness.sv").read_text()
    assert int(re.search(r"localparam int RULE_NUMERATOR = (\d+);", harness)[1]) == round(512 * GAIN_CONSTANT, 9)


def test_known_points_of_the_rule():
    # g = 0.24 (G = 123) gives round(11.12) - 6 = 5, g = 0.18 (G = 92) gives 9
    assert rule(123) == 5
    assert rule(92) == 9
    assert rule(64) == 15 and rule(63) == 16
    assert rule(248) == 0 and rule(249) == -1


def test_logic_ends_and_resolution(tmp_path):
    table = logic_table(tmp_path)
    usable = [gain for gain, (_, ok) in table.items() if ok]
    assert (min(usable), max(usable)) == (64, 248)
    assert usable == list(range(64, 249))
    # every code holds at least three stored gains, the fewest at the smallest g
    per_code = {code: [gain for gain in usable if table[gain][0] == code] for code in range(CODES)}
    assert min(len(gains) for gains in per_code.values()) == 3
    assert per_code[15] == [64, 65, 66]
    assert per_code[0] == list(range(211, 249))
