import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/results_config.toml"

spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def table(values="results_values.csv"):
    config = results.load_config(CONFIG, ROOT)
    entries = results.read_values(CASES / values, config)
    pending = results.read_pending(CASES / "results_pending")
    rows = results.tabulate(config, entries, pending, config.corners)
    return {row["row"].split(" ")[0]: row for row in rows}


def test_configuration_follows_its_include():
    config = results.load_config(CONFIG, ROOT)
    assert config.name == "results_config"
    assert config.corners == ["tt", "ss", "ff"]
    origin = {row.name: row.specification for row in config.rows}
    assert origin["band_low"] and origin["logic_bench"]
    assert not origin["trim_margin"] and not origin["detector_gain_cold"]


def test_corners_land_in_their_own_columns():
    rows = table()
    assert rows["band_high"]["cells"] == {"tt": "1200", "ss": "900", "ff": "1600"}
    assert rows["trim_margin"]["cells"] == {"tt": "2", "ss": "3", "ff": "4"}
    assert rows["bandwidth"]["cells"] == {"tt": "1.05", "ss": "1.21", "ff": "0.88"}
    assert rows["detector_gain_cold"]["cells"] == {"tt": "2.2", "ss": "2.3", "ff": "2.1"}


@pytest.mark.parametrize("values", ["results_values.csv", "results_values_reversed.csv"])
def test_worst_sample_of_a_max_row(values):
    cells = table(values)["spur_25m_mismatch"]["cells"]
    assert cells == {"tt": "-52, worst of 4 samples", "ss": "", "ff": ""}


@pytest.mark.parametrize("values", ["results_values.csv", "results_values_reversed.csv"])
def test_worst_sample_of_a_min_row(values):
    assert table(values)["band_high_mismatch"]["cells"]["tt"] == "820, worst of 4 samples"


def test_two_sided_sample_row_gives_its_range():
    assert table()["duty_mismatch"]["cells"]["tt"] == "47.5 to 52.25 over 4 samples"


def test_both_orders_give_one_table():
    assert table("results_values.csv") == table("results_values_reversed.csv")


def test_limits_and_units():
    rows = table()
    assert rows["band_low"]["row"] == "band_low (MHz)" and rows["band_low"]["limit"] == "≤ 600"
    assert rows["band_high"]["limit"] == "≥ 800"
    assert rows["bandwidth"]["limit"] == "0.7 to 1.4"
    assert rows["logic_bench"]["row"] == "logic_bench"


def test_misses_are_shown_unmet():
    rows = table()
    assert rows["band_low"]["cells"]["ss"] == "650"
    assert rows["band_low"]["status"] == "unmet at ss"
    assert rows["jitter"]["status"] == "unmet (pending)"
    assert rows["jitter_stretch"]["status"] == "unmet (stretch)"
    for name in ("band_high", "bandwidth", "spur_25m_mismatch", "band_high_mismatch", "duty_mismatch",
                 "logic_bench", "trim_margin", "detector_gain_cold"):
        assert rows[name]["status"] == "met", name


def test_row_for_another_configuration_is_not_pending():
    config = results.load_config(CONFIG, ROOT)
    keys = results.read_pending(CASES / "results_pending")
    rows = {row.name: row for row in config.rows}
    assert results.is_pending(rows["jitter"], keys)
    assert not results.is_pending(rows["band_low"], keys)
    assert not results.is_pending(rows["jitter_stretch"], keys)


def test_limit_edges():
    config = results.load_config(CONFIG, ROOT)
    rows = {row.name: row for row in config.rows}
    assert rows["band_low"].holds(600) and not rows["band_low"].holds(600.1)
    assert rows["band_high"].holds(800) and not rows["band_high"].holds(799.9)
    assert not rows["bandwidth"].holds(0.69) and not rows["bandwidth"].holds(1.41)


def test_views():
    rows = table()
    assert rows["band_low"]["bench"] == "ring, schematic"
    assert rows["bandwidth"]["bench"] == "model"
    assert rows["jitter"]["bench"] == "noise, estimate"
    assert rows["logic_bench"]["bench"] == "logic, RTL"


def test_layout_netlist_reads_as_extracted():
    config = results.load_config(CONFIG, ROOT)
    row = next(row for row in config.rows if row.name == "band_high")
    entry = results.Entry("band_high", "tt", None, {}, 900.0, "MHz", "layout", 2)
    assert results.row_view(row, [entry]) == "extracted"
    with pytest.raises(results.ResultsError, match="netlist"):
        results.row_view(row, [results.Entry("band_high", "tt", None, {}, 900.0, "MHz", "configured", 2)])


def test_pending_row_without_a_value_is_unmet():
    rows = table("results_values_missing_pending.csv")
    assert rows["jitter"]["cells"]["tt"] == "no figure"
    assert rows["jitter"]["status"] == "unmet (pending)"


@pytest.mark.parametrize("values, message", [
    ("results_values_garbled.csv", "not a number"),
    ("results_values_short.csv", "4 fields"),
    ("results_values_unknown_corner.csv", "unknown corner 'fs'"),
    ("results_values_unparsed.csv", "cannot read 'sampel'"),
    ("results_values_missing_row.csv", "band_high has no value at tt"),
    ("results_values_header.csv", "header"),
    ("results_values_stray_sample.csv", "samples of row trim_margin"),
    ("results_values_absent.csv", "cannot read"),
    ("results_limits.toml", "header"),
])
def test_bad_values_fail(values, message):
    with pytest.raises(results.ResultsError, match=message):
        table(values)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(results.ResultsError, match="cannot read"):
        results.load_config("tests/cases/results_absent.toml", ROOT)
    with pytest.raises(results.ResultsError, match="results_pending: Expected"):
        results.load_config("tests/cases/results_pending", ROOT)


def test_where_forms():
    corners = ["tt", "ss", "ff"]
    assert results.parse_where("tt", corners) == ("tt", None, {})
    assert results.parse_where("ss sample 3", corners) == ("ss", 3, {})
    assert results.parse_where("tt_sample_12", corners) == ("tt", 12, {})
    assert results.parse_where("ff temp=-40", corners) == ("ff", None, {"temp": -40.0})
    for where in ("", "sf", "tt sample", "tt temp=cold", "tt 3"):
        with pytest.raises(results.ResultsError):
            results.parse_where(where, corners)


def run_main(tmp_path, values):
    output = tmp_path / "results.rst"
    code = results.main(["--config", CONFIG, "--values", f"tests/cases/{values}",
                         "--pending", "tests/cases/results_pending", "--root", str(ROOT),
                         "--run", "a whole run on 8 cores", "--date", "1 March", "--output", str(output)])
    return code, output


def test_main_writes_the_tables(tmp_path):
    code, output = run_main(tmp_path, "results_values.csv")
    assert code == 0
    lines = output.read_text().splitlines()
    assert lines[0].startswith(".. generated by doc/results.py")
    assert "Figures from a whole run on 8 cores, 1 March." in lines
    assert ".. list-table:: Rows of the specification" in lines
    assert ".. list-table:: Rows of the project" in lines
    assert lines.index("   * - band_low (MHz)") < lines.index("   * - trim_margin")


def test_main_fails_on_garbled_values(tmp_path, capsys):
    code, output = run_main(tmp_path, "results_values_garbled.csv")
    assert code == 1
    assert not output.exists()
    assert "not a number" in capsys.readouterr().err


def test_main_needs_the_run_named(tmp_path):
    with pytest.raises(SystemExit):
        results.main(["--config", CONFIG, "--values", "tests/cases/results_values.csv", "--root", str(ROOT),
                      "--run", " ", "--date", "1 March", "--output", str(tmp_path / "results.rst")])


def test_drawn_cell_named_in_a_schematic_view():
    config = results.load_config("tests/cases/results_drawn.toml", ROOT)
    rows = {row.name: row for row in config.rows}
    assert rows["band_high"].drawn == ["vco"]
    assert rows["duty_mismatch"].drawn == []
    entry = results.Entry("band_high", "tt", None, {}, 900.0, "MHz", "schematic", 2)
    assert results.row_view(rows["band_high"], [entry]) == "schematic with vco extracted"
    entry = results.Entry("duty_mismatch", "tt", 3, {}, 50.1, "%", "schematic", 2)
    assert results.row_view(rows["duty_mismatch"], [entry]) == "schematic"
