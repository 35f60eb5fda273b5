import json

import pytest

from jacmod import flow_report

PARASITICS = """== parasitics
Found 2 unannotated drivers.
 clkload0/Y
 clkload1/X
Found 0 partially unannotated drivers.
"""


def timing_text(setup, hold, limits=""):
    return (
        "== check setup\n"
        "== worst slack\n"
        f"worst slack max {setup}\n"
        f"worst slack min {hold}\n"
        "== limits\n"
        f"{limits}"
        f"{PARASITICS}"
        "== paths\n"
        "   0.1153   slack (MET)\n"
    )


LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.b</name></category>
 </categories>
 <items>
{items}
 </items>
</report-database>
"""


def lyrdb_item(rule):
    return f"  <item><category>'{rule}'</category><cell>jacmod_test</cell></item>"


def make_work(tmp_path, slow=(19.81, 0.3464), fast=(19.81, 0.1153), route_drc="",
              drc_rules=("M1.j/k", "GFil.g"), route_errors=0, hold_count=0):
    reports = tmp_path / "reports" / flow_report.PLATFORM_PATH
    logs = tmp_path / "logs" / flow_report.PLATFORM_PATH
    timing = tmp_path / "timing"
    for folder in (reports, logs, timing):
        folder.mkdir(parents=True)
    (timing / "slow.rpt").write_text(timing_text(*slow))
    (timing / "fast.rpt").write_text(timing_text(*fast))
    (reports / "5_route_drc.rpt").write_text(route_drc)
    (reports / "6_drc.lyrdb").write_text(LYRDB.format(items="\n".join(lyrdb_item(rule) for rule in drc_rules)))
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": route_errors,
        "detailedroute__antenna__violating__nets": 0,
        "detailedroute__antenna__violating__pins": 0,
    }))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__drv__max_slew": 0,
        "finish__timing__drv__max_cap": 0,
        "finish__timing__drv__max_fanout": 0,
        "finish__timing__drv__setup_violation_count": 0,
        "finish__timing__drv__hold_violation_count": hold_count,
        "finish__design__instance__area__stdcell": 3971.72,
    }))
    return tmp_path


def test_known_report(tmp_path):
    result = flow_report.figures(make_work(tmp_path))
    assert result["setup_slack_slow_ns"] == 19.81
    assert result["hold_slack_slow_ns"] == 0.3464
    assert result["hold_slack_fast_ns"] == 0.1153
    assert result["slack_slow_ns"] == 0.3464
    assert result["slack_fast_ns"] == 0.1153
    assert result["violations"] == 0
    assert result["density_rules_open"] == 2
    assert result["area_um2"] == 3971.72


def test_negative_slack_keeps_its_sign(tmp_path):
    result = flow_report.figures(make_work(tmp_path, slow=(-0.5, 0.2)))
    assert result["slack_slow_ns"] == -0.5
    assert result["setup_slack_slow_ns"] == -0.5


@pytest.mark.parametrize("setup, hold", [(0.7, 0.2), (0.2, 0.7)])
def test_worst_of_setup_and_hold_in_both_orders(tmp_path, setup, hold):
    result = flow_report.figures(make_work(tmp_path, fast=(setup, hold)))
    assert result["slack_fast_ns"] == 0.2
    assert result["setup_slack_fast_ns"] == setup
    assert result["hold_slack_fast_ns"] == hold


def test_corners_are_not_swapped(tmp_path):
    result = flow_report.figures(make_work(tmp_path, slow=(3.0, 0.4), fast=(5.0, 0.1)))
    assert result["slack_slow_ns"] == 0.4
    assert result["slack_fast_ns"] == 0.1


def test_setup_is_not_read_as_hold(tmp_path):
    work = make_work(tmp_path)
    report = work / "timing" / "slow.rpt"
    report.write_text(report.read_text().replace("worst slack min 0.3464", "worst slack max 0.3464"))
    with pytest.raises(flow_report.ReportError, match="two setup slacks"):
        flow_report.figures(work)


def test_route_violations_are_counted(tmp_path):
    route_drc = (
        "  violation type: Short\n"
        "    srcs: net12 net40\n"
        "    bbox = ( 30.1, 40.2 ) - ( 30.5, 40.6 ) on Layer Metal2\n"
        "  violation type: Metal2.MinStp\n"
        "    srcs: net7\n"
        "    bbox = ( 50.1, 40.2 ) - ( 50.5, 40.6 ) on Layer Metal2\n"
    )
    result = flow_report.figures(make_work(tmp_path, route_drc=route_drc, route_errors=2))
    assert result["route_drc"] == 2
    assert result["violations"] == 2


def test_layout_and_flow_violations_add_up(tmp_path):
    work = make_work(tmp_path, drc_rules=("M1.b", "M2.a", "M3.j/k"), hold_count=1)
    result = flow_report.figures(work)
    assert result["layout_drc"] == 2
    assert result["density_rules_open"] == 1
    assert result["violations"] == 3


def test_limit_violations_are_counted(tmp_path):
    work = make_work(tmp_path)
    report = work / "timing" / "fast.rpt"
    limits = "max slew\n\nPin  Limit  Slew  Slack\n_247_/A  0.79  0.95  -0.16 (VIOLATED)\n"
    report.write_text(timing_text(19.81, 0.1153, limits))
    assert flow_report.figures(work)["violations"] == 1


def test_missing_report_fails(tmp_path):
    work = make_work(tmp_path)
    (work / "timing" / "fast.rpt").unlink()
    with pytest.raises(flow_report.ReportError, match="missing"):
        flow_report.figures(work)


def test_missing_drc_report_fails(tmp_path):
    work = make_work(tmp_path)
    (work / "reports" / flow_report.PLATFORM_PATH / "6_drc.lyrdb").unlink()
    with pytest.raises(flow_report.ReportError, match="missing"):
        flow_report.figures(work)


@pytest.mark.parametrize("line", ["worst slack max INF", "worst slack max", "worst slak min 0.1", "slack 0.2"])
def test_garbled_slack_fails(tmp_path, line):
    work = make_work(tmp_path)
    report = work / "timing" / "slow.rpt"
    report.write_text(report.read_text().replace("worst slack max 19.81", line))
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(work)


def test_missing_section_fails(tmp_path):
    work = make_work(tmp_path)
    report = work / "timing" / "slow.rpt"
    report.write_text(report.read_text().replace("== parasitics", "== other"))
    with pytest.raises(flow_report.ReportError, match="no section parasitics"):
        flow_report.figures(work)


def test_unconstrained_input_fails(tmp_path):
    work = make_work(tmp_path)
    report = work / "timing" / "fast.rpt"
    report.write_text(report.read_text().replace(
        "== check setup\n",
        "== check setup\nWarning: There is 1 input port missing set_input_delay.\n  test\n"))
    with pytest.raises(flow_report.ReportError, match="missing set_input_delay"):
        flow_report.figures(work)


def test_unannotated_signal_net_fails(tmp_path):
    work = make_work(tmp_path)
    report = work / "timing" / "slow.rpt"
    report.write_text(report.read_text().replace("Found 2 unannotated", "Found 3 unannotated")
                      .replace(" clkload1/X\n", " clkload1/X\n _247_/Y\n"))
    with pytest.raises(flow_report.ReportError, match="_247_/Y"):
        flow_report.figures(work)


def test_garbled_route_report_fails(tmp_path):
    with pytest.raises(flow_report.ReportError, match="not empty"):
        flow_report.figures(make_work(tmp_path, route_drc="segmentation fault\n"))


def test_garbled_metrics_fail(tmp_path):
    work = make_work(tmp_path)
    (work / "logs" / flow_report.PLATFORM_PATH / "6_report.json").write_text("{\"finish__timing")
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(work)


def test_main_prints_figures_and_fails_without_reports(tmp_path, capsys):
    assert flow_report.main([str(make_work(tmp_path / "good"))]) == 0
    out = capsys.readouterr().out
    assert "slack_slow_ns = 0.3464\n" in out
    assert "slack_fast_ns = 0.1153\n" in out
    assert "violations = 0\n" in out
    assert "area_um2 = 3971.72\n" in out
    assert flow_report.main([str(tmp_path / "empty")]) == 1
