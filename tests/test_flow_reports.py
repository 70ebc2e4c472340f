"""Known answers for the flow bench's report reader."""
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import read_reports  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_each_corner_read_on_its_own():
    slacks = read_reports.corner_slacks(case("flow_corner_slack.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(12.0433)
    assert slacks[("slow", "hold")] == pytest.approx(0.8425)
    assert slacks[("fast", "setup")] == pytest.approx(15.4861)
    assert slacks[("fast", "hold")] == pytest.approx(-0.2328)


def test_worst_group_in_either_order():
    slacks = read_reports.corner_slacks(case("flow_corner_slack_swapped.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(-1.25)
    assert slacks[("slow", "hold")] == pytest.approx(0.12)
    assert slacks[("fast", "setup")] == pytest.approx(15.0433)


@pytest.mark.parametrize("name", ["flow_corner_slack_no_fast.rpt", "flow_corner_slack_no_paths.rpt",
                                  "flow_corner_slack_garbled.rpt"])
def test_incomplete_slack_report_fails(name):
    with pytest.raises(read_reports.FlowError):
        read_reports.corner_slacks(case(name))


def test_route_counts():
    assert read_reports.route_violations(case("flow_route.log"), "") == 0
    assert read_reports.route_violations(case("flow_route_left.log"), case("flow_route_left_drc.rpt")) == 2
    assert read_reports.antenna_violations(case("flow_route.log")) == 0
    assert read_reports.antenna_violations(case("flow_route_left.log")) == 3


def test_route_that_never_finished_fails():
    with pytest.raises(read_reports.FlowError):
        read_reports.route_violations(case("flow_route_unfinished.log"), "")
    with pytest.raises(read_reports.FlowError):
        read_reports.antenna_violations(case("flow_route_unfinished.log"))


def test_route_count_against_its_markers():
    with pytest.raises(read_reports.FlowError):
        read_reports.route_violations(case("flow_route_left.log"), "")
    with pytest.raises(read_reports.FlowError):
        read_reports.route_violations(case("flow_route.log"), case("flow_route_left_drc.rpt"))


def test_drc_items():
    assert read_reports.drc_items(case("flow_drc_clean.lyrdb")) == 0
    assert read_reports.drc_items(case("flow_drc_density.lyrdb")) == 2
    with pytest.raises(read_reports.FlowError):
        read_reports.drc_items(case("flow_drc_truncated.lyrdb"))


def work_tree(root, slack, route, markers, drc, drc_all):
    reports = root / "reports" / read_reports.PLACE
    logs = root / "logs" / read_reports.PLACE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for source, folder, name in ((slack, reports, "6_corner_slack.rpt"), (route, logs, "5_2_route.log"),
                                 (markers, reports, "5_route_drc.rpt"), (drc, reports, "6_drc_no_density.lyrdb"),
                                 (drc_all, reports, "6_drc.lyrdb")):
        if source:
            shutil.copyfile(os.path.join(CASES, source), folder / name)
        else:
            (folder / name).write_text("")
    return str(root)


def test_whole_run_takes_the_worst_corner_and_sums_violations(tmp_path):
    work = work_tree(tmp_path, "flow_corner_slack.rpt", "flow_route_left.log", "flow_route_left_drc.rpt",
                     "flow_drc_density.lyrdb", "flow_drc_density.lyrdb")
    values = read_reports.figures(work)
    assert values["setup_slack_ns"] == pytest.approx(12.0433)
    assert values["hold_slack_ns"] == pytest.approx(-0.2328)
    assert values["violations"] == 2 + 3 + 2
    assert values["density_violations"] == 0


def test_density_markers_stay_out_of_the_count(tmp_path):
    work = work_tree(tmp_path, "flow_corner_slack_swapped.rpt", "flow_route.log", None,
                     "flow_drc_clean.lyrdb", "flow_drc_density.lyrdb")
    values = read_reports.figures(work)
    assert values["setup_slack_ns"] == pytest.approx(-1.25)
    assert values["violations"] == 0
    assert values["density_violations"] == 2


def test_missing_report_fails(tmp_path):
    work = work_tree(tmp_path, "flow_corner_slack.rpt", "flow_route.log", None,
                     "flow_drc_clean.lyrdb", "flow_drc_clean.lyrdb")
    os.remove(os.path.join(work, "reports", read_reports.PLACE, "6_corner_slack.rpt"))
    with pytest.raises(read_reports.FlowError):
        read_reports.figures(work)
    assert read_reports.main(["read_reports.py", work]) == 1
