import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import flow_report  # noqa: E402

SCRIPT = ROOT / "tools" / "flow_report.py"
SLACK = "slow setup 41.5000\nslow hold 0.4200\nfast setup 48.2500\nfast hold 0.0900\n"
SDC = "create_clock -name clk -period 62.5 [get_ports clk]\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
MARKER = "violation type: Short\n  srcs: net:a net:b\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"


def write_run(work, slack=SLACK, sdc=SDC, drc="", route=None, final=None):
    reports, logs, results = flow_report.folders(work)
    for folder in (reports, logs, results):
        folder.mkdir(parents=True, exist_ok=True)
    route = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0} \
        if route is None else route
    final = {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
             "finish__timing__drv__max_fanout": 0} if final is None else final
    files = {reports / "6_corner_slack.rpt": slack, results / "6_final.sdc": sdc, reports / "5_route_drc.rpt": drc,
             logs / "5_2_route.json": json.dumps(route), logs / "6_report.json": json.dumps(final)}
    for path, text in files.items():
        if text is not None:
            path.write_text(text)
    return work


def run(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# SLACK
def test_clean_run(tmp_path):
    values = figures(run(write_run(tmp_path)))
    assert values == {"setup_slack_ns": 41.5, "hold_slack_ns": 0.09, "violations": 0}


def test_worst_corner_in_either_order():
    slow_worse = "slow setup -0.3\nslow hold 0.2\nfast setup 1.0\nfast hold 0.5\n"
    fast_worse = "slow setup 2.0\nslow hold 0.7\nfast setup -1.5\nfast hold -0.05\n"
    assert flow_report.corner_slack(slow_worse)[:2] == (-0.3, 0.2)
    assert flow_report.corner_slack(fast_worse)[:2] == (-1.5, -0.05)


def test_missing_corner_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slack("slow setup 1.0\nslow hold 0.2\n")


def test_garbled_slack_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slack("slow setup 1.0\nslow hold 0.2\nfast setup INF\nfast hold 0.1\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slack(SLACK + "slow setup 3.0\n")


def test_missing_derate_fails(tmp_path):
    result = run(write_run(tmp_path, sdc="set_timing_derate -early 0.9500\n"))
    assert result.returncode != 0 and "setup_slack_ns" not in result.stdout


# VIOLATIONS
def test_violations_add_up(tmp_path):
    route = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 3}
    final = {"finish__timing__drv__max_slew": 1, "finish__timing__drv__max_cap": 0,
             "finish__timing__drv__max_fanout": 4}
    values = figures(run(write_run(tmp_path, drc=MARKER * 2, route=route, final=final)))
    assert values["violations"] == 10


def test_drc_report_must_agree_with_count(tmp_path):
    route = {"detailedroute__route__drc_errors": 1, "detailedroute__antenna__violating__nets": 0}
    assert run(write_run(tmp_path, drc="", route=route)).returncode != 0


def test_garbled_drc_report_fails(tmp_path):
    assert run(write_run(tmp_path, drc="Segmentation fault\n")).returncode != 0


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "6_final.sdc", "5_route_drc.rpt", "5_2_route.json",
                                  "6_report.json"])
def test_missing_report_fails(tmp_path, name):
    write_run(tmp_path)
    reports, logs, results = flow_report.folders(tmp_path)
    for folder in (reports, logs, results):
        if (folder / name).exists():
            (folder / name).unlink()
    result = run(tmp_path)
    assert result.returncode != 0 and "violations =" not in result.stdout


def test_garbled_metrics_fail(tmp_path):
    reports, logs, results = flow_report.folders(write_run(tmp_path))
    (logs / "6_report.json").write_text("{\"finish__timing__drv__max_slew\": 0,")
    assert run(tmp_path).returncode != 0
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__drv__max_slew": "0"}))
    assert run(tmp_path).returncode != 0
