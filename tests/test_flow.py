from pathlib import Path

import pytest

from julock import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_route_violations_take_the_last_iteration():
    assert flow.route_violations(case("flow_route.log")) == 2


def test_route_log_cut_short_fails():
    text = case("flow_route.log").split("[INFO DRT-0198]")[0]
    with pytest.raises(flow.ReportError, match="end of routing"):
        flow.route_violations(text)


def test_route_log_without_counts_fails():
    with pytest.raises(flow.ReportError, match="no count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_report_entries():
    assert flow.drc_entries(case("flow_drc.rpt")) == 2
    assert flow.drc_entries("") == 0


def test_unrouted_nets_counted_and_checked():
    assert flow.unrouted_nets(case("flow_routed.rpt")) == 3
    assert flow.unrouted_nets("unrouted nets = 0\n") == 0


@pytest.mark.parametrize("text", [
    "unrouted net a\nunrouted nets = 2\n",
    "unrouted net a\n",
    "unrouted nets = two\n",
    "unrouted nets = 0\nunrouted nets = 0\n",
    "",
])
def test_unrouted_report_garbled_or_missing_fails(text):
    with pytest.raises(flow.ReportError):
        flow.unrouted_nets(text)


def test_worst_slack_reads_setup_and_hold_in_either_order():
    assert flow.worst_slack(case("flow_corner_slow.rpt")) == (0.120, 0.350)
    assert flow.worst_slack("worst slack min 0.350\nworst slack max 0.120\n") == (0.120, 0.350)


def test_corner_slack_keeps_setup_and_hold_apart():
    # setup is the worse at slow, hold (and negative) at fast
    assert flow.corner_slack(case("flow_corner_slow.rpt"), "slow") == (0.120, 0.350)
    assert flow.corner_slack(case("flow_corner_fast.rpt"), "fast") == (0.882, -0.046)


def test_corner_worst_picks_the_worse_of_setup_and_hold():
    assert flow.corner_worst(case("flow_corner_slow.rpt"), "slow") == pytest.approx(0.120)
    assert flow.corner_worst(case("flow_corner_fast.rpt"), "fast") == pytest.approx(-0.046)


def test_swapped_corner_reports_fail():
    with pytest.raises(flow.ReportError, match="names corner"):
        flow.corner_slack(case("flow_corner_fast.rpt"), "slow")
    with pytest.raises(flow.ReportError, match="names corner"):
        flow.corner_slack(case("flow_corner_slow.rpt"), "fast")


@pytest.mark.parametrize("text", [
    "corner slow\nworst slack max 0.120\n",
    "corner slow\nworst slack min 0.350\n",
    "corner slow\nworst slack max abc\nworst slack min 0.350\n",
    "corner slow\nworst slack max 0.1 ns\nworst slack min 0.350\n",
    "corner slow\nworst slack max 0.120\nworst slack max 0.130\nworst slack min 0.350\n",
    "worst slack max 0.120\nworst slack min 0.350\n",
    "",
])
def test_garbled_or_missing_slack_fails(text):
    with pytest.raises(flow.ReportError):
        flow.corner_slack(text, "slow")


def test_core_area():
    assert flow.core_area(case("flow_routed.rpt")) == pytest.approx(57121.3)


@pytest.mark.parametrize("text", [
    "unrouted nets = 0\n",
    "core area = 57121.30\n",
    "core area = big um2\n",
    "core area = 0 um2\n",
    "core area = 1 um2\ncore area = 2 um2\n",
])
def test_core_area_missing_or_garbled_fails(text):
    with pytest.raises(flow.ReportError):
        flow.core_area(text)


def test_cell_count_leaves_out_fill_and_tap_cells():
    assert flow.cell_count(case("flow_finish.log")) == 6929 - 3526 - 742


@pytest.mark.parametrize("cut", ["Cell type report:", "  Total"])
def test_cell_count_without_its_table_fails(cut):
    text = case("flow_finish.log").split(cut)[0]
    with pytest.raises(flow.ReportError):
        flow.cell_count(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing report"):
        flow.read(tmp_path / "6_corner_slow.rpt")


def test_prune_keeps_only_the_final_layout(tmp_path):
    reports, logs, results = flow.folders(tmp_path)
    for folder in (reports, logs, results, tmp_path / "objects" / "x"):
        folder.mkdir(parents=True)
    for path in (reports / "6_finish.rpt", logs / "6_report.json", results / "6_final.def",
                 results / "6_final.gds", results / "6_final.odb", results / "1_synth.odb"):
        path.write_text("x")
    flow.prune(tmp_path)
    left = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*") if path.is_file())
    assert left == ["results/sky130hd/julock_ctrl/base/6_final.gds",
                    "results/sky130hd/julock_ctrl/base/6_final.odb"]


def test_prune_without_the_final_layout_fails(tmp_path):
    _, _, results = flow.folders(tmp_path)
    results.mkdir(parents=True)
    (results / "6_final.odb").write_text("x")
    with pytest.raises(flow.ReportError, match="6_final.gds"):
        flow.prune(tmp_path)
