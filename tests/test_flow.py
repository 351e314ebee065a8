import json

import pytest

import flow


def test_figure_needs_exactly_one_line():
    text = "[INFO ORD-0030] Using 2 thread(s).\nhold_slack_fast_ns = 0.1181\nsetup_slack_fast_ns = -1.5e-2\n"
    assert flow.figure(text, "hold_slack_fast_ns", "log") == 0.1181
    assert flow.figure(text, "setup_slack_fast_ns", "log") == -0.015
    with pytest.raises(flow.FlowError):
        flow.figure(text, "hold_slack_slow_ns", "log")
    with pytest.raises(flow.FlowError):
        flow.figure(text + "hold_slack_fast_ns = 0.2\n", "hold_slack_fast_ns", "log")
    with pytest.raises(flow.FlowError):
        flow.figure("hold_slack_fast_ns = INF\n", "hold_slack_fast_ns", "log")


def write_route(folder, listed, counted):
    lines = []
    for index in range(listed):
        lines += ["violation type: Short", "\tsrcs: net%d net%d" % (index, index + 1),
                  "\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2"]
    (folder / "5_route_drc.rpt").write_text("\n".join(lines))
    (folder / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": counted}))


def test_router_violations_counted_and_listed(tmp_path):
    write_route(tmp_path, 0, 0)
    assert flow.router_violations(tmp_path, tmp_path) == 0
    write_route(tmp_path, 3, 3)
    assert flow.router_violations(tmp_path, tmp_path) == 3


def test_router_violations_refused(tmp_path):
    write_route(tmp_path, 2, 0)
    with pytest.raises(flow.FlowError):
        flow.router_violations(tmp_path, tmp_path)
    (tmp_path / "5_2_route.json").write_text("{}")
    with pytest.raises(flow.FlowError):
        flow.router_violations(tmp_path, tmp_path)
    (tmp_path / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.router_violations(tmp_path, tmp_path)
