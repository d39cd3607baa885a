import math
import re
import subprocess
from pathlib import Path

from julock.trim import GAIN_CONSTANT

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^gain (\d+) code (\d+) usable ([01])$")


def rule(gain):
    """Unclipped code of the trim rule on a stored gain G = 512 g, halves rounded up."""
    return math.floor(GAIN_CONSTANT * 512 / gain + 0.5) - 16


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


def test_known_points_of_the_rule():
    # g = 0.24 (G = 123) gives round(17.8) - 16 = 2, g = 0.18 (G = 92) gives 8
    assert rule(123) == 2
    assert rule(92) == 8
    assert rule(70) == 15 and rule(69) == 16
    assert rule(141) == 0 and rule(142) == -1
