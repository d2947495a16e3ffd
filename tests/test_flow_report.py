"""Flow report parsing"""
import pytest

from clamon import bench_flow, flow_report
from clamon.flow_report import ReportError

SLACKS = """time_unit ps
slow setup 1250.000
slow hold 35.500
fast setup 2400.000
fast hold 12.250
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 126.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {count}.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

VIOLATION = """violation type: Short
\tsrcs: net_a net_b
\tbbox = ( 10.1, 12.3 ) - ( 10.2, 12.4 ) on Layer M2
"""

REPORT_LOG = """Design area 512 um^2 41% utilization.
report_metrics
Design area 624.5 um^2 47.25% utilization.
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def flow_folders(tmp_path, violations=0, nets=0, pins=0, slacks=SLACKS):
    logs = tmp_path / "logs"
    reports = tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    write(logs, "5_2_route.log", ROUTE_LOG.format(count=violations, nets=nets, pins=pins))
    write(logs, "6_report.log", REPORT_LOG)
    write(reports, "5_route_drc.rpt", VIOLATION * violations)
    write(reports, "corner_slack.rpt", slacks)
    return logs, reports


def test_slacks_convert_from_ps(tmp_path):
    print("slack report in ps to ns")
    slacks = flow_report.corner_slacks(write(tmp_path, "slack.rpt", SLACKS))
    assert slacks[("slow", "setup")] == pytest.approx(1.25)
    assert slacks[("slow", "hold")] == pytest.approx(0.0355)
    assert slacks[("fast", "setup")] == pytest.approx(2.4)
    assert slacks[("fast", "hold")] == pytest.approx(0.01225)


def test_slacks_in_ns_are_kept(tmp_path):
    print("slack report in ns")
    text = SLACKS.replace("time_unit ps", "time_unit ns").replace("1250.000", "1.25")
    assert flow_report.corner_slacks(write(tmp_path, "slack.rpt", text))[("slow", "setup")] == pytest.approx(1.25)


def test_negative_slack_keeps_its_sign(tmp_path):
    print("negative slack")
    text = SLACKS.replace("slow setup 1250.000", "slow setup -3996.5")
    slacks = flow_report.corner_slacks(write(tmp_path, "slack.rpt", text))
    assert flow_report.worst_slack(slacks, "setup") == pytest.approx(-3.9965)


@pytest.mark.parametrize("slow, fast", [(-120.0, 80.0), (80.0, -120.0)])
def test_worst_slack_over_corners_in_both_orders(tmp_path, slow, fast):
    print(f"worst of slow {slow} ps and fast {fast} ps")
    text = f"time_unit ps\nslow setup 500\nslow hold {slow}\nfast setup 900\nfast hold {fast}\n"
    slacks = flow_report.corner_slacks(write(tmp_path, "slack.rpt", text))
    assert flow_report.worst_slack(slacks, "hold") == pytest.approx(-0.12)
    assert flow_report.worst_slack(slacks, "setup") == pytest.approx(0.5)


@pytest.mark.parametrize("text", [
    SLACKS.replace("fast hold 12.250\n", ""),
    SLACKS.replace("time_unit ps\n", ""),
    SLACKS.replace("time_unit ps", "time_unit fs"),
    SLACKS.replace("12.250", "12,250"),
    SLACKS.replace("12.250", "1e+30"),
    SLACKS.replace("12.250", "nan"),
    SLACKS + "fast hold 15.0\n",
    SLACKS + "typical setup 15.0\n",
    SLACKS + "Error: sta.tcl, 9\n",
    "",
])
def test_garbled_slack_report_fails(tmp_path, text):
    print("garbled slack report")
    with pytest.raises(ReportError):
        flow_report.corner_slacks(write(tmp_path, "slack.rpt", text))


def test_missing_reports_fail(tmp_path):
    print("missing reports")
    with pytest.raises(ReportError):
        flow_report.corner_slacks(tmp_path / "none.rpt")
    with pytest.raises(ReportError):
        flow_report.design_area(tmp_path / "none.log")
    with pytest.raises(ReportError):
        flow_report.antenna_violations(tmp_path / "none.log")
    log = write(tmp_path, "route.log", ROUTE_LOG.format(count=0, nets=0, pins=0))
    with pytest.raises(ReportError):
        flow_report.route_violations(tmp_path / "none.rpt", log)


def test_route_violations_counted(tmp_path):
    print("two routing violations")
    log = write(tmp_path, "route.log", ROUTE_LOG.format(count=2, nets=0, pins=0))
    drc = write(tmp_path, "drc.rpt", VIOLATION * 2)
    assert flow_report.route_violations(drc, log) == 2


def test_clean_route_has_no_violations(tmp_path):
    print("clean route")
    log = write(tmp_path, "route.log", ROUTE_LOG.format(count=0, nets=0, pins=0))
    assert flow_report.route_violations(write(tmp_path, "drc.rpt", ""), log) == 0


@pytest.mark.parametrize("count, listed", [(0, 1), (3, 1)])
def test_route_report_and_log_must_agree(tmp_path, count, listed):
    print(f"log counts {count}, report lists {listed}")
    log = write(tmp_path, "route.log", ROUTE_LOG.format(count=count, nets=0, pins=0))
    with pytest.raises(ReportError):
        flow_report.route_violations(write(tmp_path, "drc.rpt", VIOLATION * listed), log)


def test_garbled_route_report_fails(tmp_path):
    print("garbled routing report")
    log = write(tmp_path, "route.log", ROUTE_LOG.format(count=0, nets=0, pins=0))
    with pytest.raises(ReportError):
        flow_report.route_violations(write(tmp_path, "drc.rpt", "Segmentation fault\n"), log)
    with pytest.raises(ReportError):
        flow_report.route_violations(write(tmp_path, "drc.rpt", ""), write(tmp_path, "cut.log", "[INFO DRT-0195]\n"))


def test_antenna_violations_take_the_last_check(tmp_path):
    print("antenna nets")
    text = ROUTE_LOG.format(count=0, nets=4, pins=6) + "[INFO ANT-0002] Found 1 net violations.\n" \
        "[INFO ANT-0001] Found 2 pin violations.\n"
    assert flow_report.antenna_violations(write(tmp_path, "route.log", text)) == 1
    with pytest.raises(ReportError):
        flow_report.antenna_violations(write(tmp_path, "bad.log", ROUTE_LOG.format(count=0, nets=3, pins=1)))


def test_design_area_takes_the_last_line(tmp_path):
    print("design area")
    assert flow_report.design_area(write(tmp_path, "report.log", REPORT_LOG)) == (624.5, 47.25)
    with pytest.raises(ReportError):
        flow_report.design_area(write(tmp_path, "bad.log", "Design area 0 um^2 0% utilization.\n"))
    with pytest.raises(ReportError):
        flow_report.design_area(write(tmp_path, "none.log", "report_design_area\n"))


def test_figures_add_routing_and_antenna_violations(tmp_path):
    print("all figures")
    found = flow_report.figures(*flow_folders(tmp_path, violations=2, nets=3, pins=4))
    assert found["violations"] == 5
    assert found["setup_slack_ns"] == pytest.approx(1.25)
    assert found["hold_slack_ns"] == pytest.approx(0.01225)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.0355)
    assert found["area_um2"] == 624.5
    assert found["utilisation_pct"] == 47.25


def test_figures_fail_without_the_slack_report(tmp_path):
    print("no slack report")
    logs, reports = flow_folders(tmp_path)
    (reports / "corner_slack.rpt").unlink()
    with pytest.raises(ReportError):
        flow_report.figures(logs, reports)


def fake_flow(tmp_path, monkeypatch, body):
    script = tmp_path / "run.sh"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setattr(bench_flow, "ROOT", tmp_path)
    monkeypatch.setattr(bench_flow, "SCRIPT", script)


def test_bench_fails_when_the_flow_fails(tmp_path, monkeypatch):
    print("flow script exits 1")
    fake_flow(tmp_path, monkeypatch, "exit 1")
    with pytest.raises(SystemExit) as stopped:
        bench_flow.run()
    assert stopped.value.code == 1


def test_bench_fails_without_reports(tmp_path, monkeypatch):
    print("flow script writes nothing")
    fake_flow(tmp_path, monkeypatch, "exit 0")
    with pytest.raises(SystemExit) as stopped:
        bench_flow.run()
    assert stopped.value.code == 1


def test_bench_reads_the_reports(tmp_path, monkeypatch):
    print("flow script with reports")
    fake_flow(tmp_path, monkeypatch, "exit 0")
    design = tmp_path / bench_flow.RESULTS
    logs, reports = flow_folders(tmp_path, violations=1, nets=0, pins=0)
    for kind, folder in (("logs", logs), ("reports", reports)):
        target = design / kind / bench_flow.DESIGN
        target.parent.mkdir(parents=True)
        folder.rename(target)
    found = bench_flow.run()
    assert found["violations"] == 1
    assert found["setup_slack_ns"] == pytest.approx(1.25)


STOP = """time_unit ps
worst_setup -1796.000
fastest_period 1131.000
"""

CTS_SLACKS = """time_unit ps
slow setup -1796.000
slow hold -184.000
fast setup -815.000
fast hold 20.500
"""


def stopped_folders(tmp_path, stop=STOP, slacks=CTS_SLACKS):
    logs = tmp_path / "logs"
    reports = tmp_path / "reports"
    logs.mkdir(parents=True)
    reports.mkdir()
    write(reports, "cts_stop.rpt", stop)
    write(reports, "cts_slack.rpt", slacks)
    return logs, reports


def test_stop_report_in_ns(tmp_path):
    print("stop report in ps to ns")
    worst, period = flow_report.stop_report(write(tmp_path, "stop.rpt", STOP))
    assert worst == pytest.approx(-1.796)
    assert period == pytest.approx(1.131)


@pytest.mark.parametrize("text", [
    STOP.replace("-1796.000", "-200.000"),
    STOP.replace("-1796.000", "1796.000"),
    STOP.replace("1131.000", "-1131.000"),
    STOP.replace("time_unit ps\n", ""),
    STOP.replace("fastest_period 1131.000\n", ""),
    STOP.replace("-1796.000", "-1796,0"),
    STOP.replace("-1796.000", "-inf"),
    STOP + "worst_setup -1800.0\n",
    STOP + "Error: post_cts.tcl, 30\n",
    "",
])
def test_garbled_or_unfounded_stop_fails(tmp_path, text):
    print("garbled stop report, or a slack that is no reason to stop")
    with pytest.raises(ReportError):
        flow_report.stop_report(write(tmp_path, "stop.rpt", text))


@pytest.mark.parametrize("slow, fast", [(-1796.0, -815.0), (-815.0, -1796.0)])
def test_stopped_flow_gives_the_worst_slacks_of_the_stage(tmp_path, slow, fast):
    print(f"stopped flow, setup slack {slow} ps slow and {fast} ps fast")
    slacks = CTS_SLACKS.replace("slow setup -1796.000", f"slow setup {slow}") \
        .replace("fast setup -815.000", f"fast setup {fast}")
    found, period = flow_report.stopped_figures(*stopped_folders(tmp_path, slacks=slacks))
    assert found["setup_slack_ns"] == pytest.approx(-1.796)
    assert found["hold_slack_ns"] == pytest.approx(-0.184)
    assert found["setup_slack_fast_ns"] == pytest.approx(fast / 1000)
    assert "violations" not in found and "area_um2" not in found
    assert period == pytest.approx(1.131)


def test_stopped_flow_fails_on_a_disagreeing_or_missing_report(tmp_path):
    print("stop and stage slacks disagree, or the stage slacks are missing")
    logs, reports = stopped_folders(tmp_path, slacks=CTS_SLACKS.replace("-1796.000", "-1500.000"))
    with pytest.raises(ReportError):
        flow_report.stopped_figures(logs, reports)
    (reports / "cts_slack.rpt").unlink()
    with pytest.raises(ReportError):
        flow_report.stopped_figures(logs, reports)


def test_stopped_flow_with_a_routed_design_fails(tmp_path):
    print("stop report beside a finished design")
    logs, reports = stopped_folders(tmp_path)
    write(reports, "corner_slack.rpt", SLACKS)
    with pytest.raises(ReportError):
        flow_report.stopped_figures(logs, reports)


def place_reports(tmp_path, logs, reports):
    for kind, folder in (("logs", logs), ("reports", reports)):
        target = tmp_path / bench_flow.RESULTS / kind / bench_flow.DESIGN
        target.parent.mkdir(parents=True)
        folder.rename(target)


def test_bench_gives_the_slacks_of_a_stopped_flow(tmp_path, monkeypatch, capsys):
    print("flow script stopped after the tree")
    fake_flow(tmp_path, monkeypatch, "exit 0")
    place_reports(tmp_path, *stopped_folders(tmp_path / "made"))
    found = bench_flow.run()
    assert found["setup_slack_ns"] == pytest.approx(-1.796)
    assert set(found) == {"setup_slack_ns", "hold_slack_ns", "setup_slack_slow_ns", "hold_slack_slow_ns",
                          "setup_slack_fast_ns", "hold_slack_fast_ns"}
    assert "STOPPED" in capsys.readouterr().out


def test_bench_fails_on_an_unfounded_stop(tmp_path, monkeypatch):
    print("flow script stopped on a slack that is no reason to stop")
    fake_flow(tmp_path, monkeypatch, "exit 0")
    place_reports(tmp_path, *stopped_folders(tmp_path / "made", stop=STOP.replace("-1796.000", "-100.000"),
                                             slacks=CTS_SLACKS.replace("-1796.000", "-100.000")))
    with pytest.raises(SystemExit) as stopped:
        bench_flow.run()
    assert stopped.value.code == 1
