# ============================================================================
# test_flow.py    Figures of the flow from its reports
# ============================================================================

import json

import pytest

from piestack import flow
from piestack.runs import RunError

BASE = ("ihp-sg13g2", "piestack_cal", "base")


def flow_folder(tmp_path, grt=None, route=None, report=""):
    logs = tmp_path.joinpath("logs", *BASE)
    reports = tmp_path.joinpath("reports", *BASE)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    grt = {"globalroute__design__violations": 0, "globalroute__antenna__violating__nets": 0} if grt is None else grt
    route = {"detailedroute__route__drc_errors": 0,
             "detailedroute__antenna__violating__nets": 0} if route is None else route
    (logs / "5_1_grt.json").write_text(json.dumps(grt))
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (reports / "5_route_drc.rpt").write_text(report)
    return tmp_path


def test_clean_route_has_no_violations(tmp_path):
    assert flow.violations(flow_folder(tmp_path)) == 0


def test_violations_are_summed(tmp_path):
    folder = flow_folder(tmp_path,
                         grt={"globalroute__design__violations": 2, "globalroute__antenna__violating__nets": 0},
                         route={"detailedroute__route__drc_errors": 3,
                                "detailedroute__antenna__violating__nets": 1})
    assert flow.violations(folder) == 6


def test_report_counts_when_above_metric(tmp_path):
    report = "  violation type: Short\n    srcs: a b\n  violation type: Metal Spacing\n    srcs: c\n"
    assert flow.violations(flow_folder(tmp_path, report=report)) == 2


def test_missing_metric_or_report_fails(tmp_path):
    folder = flow_folder(tmp_path, route={"detailedroute__antenna__violating__nets": 0})
    with pytest.raises(RunError):
        flow.violations(folder)
    folder = flow_folder(tmp_path / "second")
    folder.joinpath("reports", *BASE, "5_route_drc.rpt").unlink()
    with pytest.raises(RunError):
        flow.violations(folder)
    folder = flow_folder(tmp_path / "third")
    folder.joinpath("logs", *BASE, "5_1_grt.json").write_text("{not json")
    with pytest.raises(RunError):
        flow.violations(folder)


def test_worst_slack_in_both_orders():
    assert flow.worst_slack("setup_ns = 0.0290\nhold_ns = 0.1300\n", "log")[0] == pytest.approx(0.029)
    assert flow.worst_slack("setup_ns = 0.4100\nhold_ns = -0.0200\n", "log")[0] == pytest.approx(-0.02)


def test_untimed_or_missing_slack_fails():
    with pytest.raises(RunError):
        flow.worst_slack("setup_ns = 0.0290\n", "log")
    with pytest.raises(RunError):
        flow.worst_slack("setup_ns = 1e+30\nhold_ns = 0.1\n", "log")
    with pytest.raises(RunError):
        flow.worst_slack("setup_ns = 0.1\nsetup_ns = 0.2\nhold_ns = 0.1\n", "log")


def test_reset_reaching_the_synchroniser_alone_passes():
    flow.reset_loads("setup_ns = 0.1\nrst_n_loads = 2\nhold_ns = 0.1\n", "log")


def test_reset_reaching_more_or_fewer_pins_fails():
    for count in (0, 1, 3, 51):
        with pytest.raises(RunError):
            flow.reset_loads(f"rst_n_loads = {count}\n", "log")


def test_missing_or_repeated_reset_count_fails():
    with pytest.raises(RunError):
        flow.reset_loads("setup_ns = 0.1\nhold_ns = 0.1\n", "log")
    with pytest.raises(RunError):
        flow.reset_loads("rst_n_loads = 2\nrst_n_loads = 2\n", "log")
    with pytest.raises(RunError):
        flow.reset_loads("rst_n_loads = two\n", "log")
