import subprocess
import sys
from pathlib import Path

import pytest

from csdac import flow_report
from csdac.flow_report import ReportError

ROOT = Path(__file__).resolve().parents[1]


def path_text(corner, path_type, slack, verdict=None):
    if verdict is None:
        verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: T[14]$_DFF_NN0_ (rising edge-triggered flip-flop clocked by CLK')
Endpoint: T[14] (output port clocked by CLK)
Path Group: CLK
Path Type: {path_type}
Corner: {corner}

   Delay     Time   Description
-----------------------------------------------------------
   2.500    2.500   clock CLK' (rise edge)
   0.293    3.321 ^ T[14]$_DFF_NN0_/Q (sg13g2_dfrbpq_1)
            3.496   data arrival time
-----------------------------------------------------------
            4.517   data required time
           -3.496   data arrival time
-----------------------------------------------------------
{slack:16.3f}   slack ({verdict})


"""


DRC_REPORT = """  violation type: Short
    srcs: net12 net40
    bbox = ( 31.2, 40.1 ) - ( 31.4, 40.3 ) on Layer Metal2
  violation type: Metal2.MinArea
    srcs: net7
    bbox = ( 50.0, 60.0 ) - ( 50.2, 60.4 ) on Layer Metal2
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 9.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
"""

ROUTE_CHECKS = """unrouted: net90
nets checked: 366
unrouted nets: 1
antenna nets: 3
"""

FINISH_REPORT = """==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             6.95e-04   2.77e-06   1.82e-07   6.98e-04  70.4%
Clock                  1.31e-04   1.42e-04   4.35e-08   2.73e-04  27.6%
----------------------------------------------------------------
Total                  8.33e-04   1.57e-04   3.48e-07   9.91e-04 100.0%
                          84.1%      15.8%       0.0%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.04e-03   4.15e-06   9.94e-08   1.05e-03  69.7%
Clock                  2.12e-04   2.12e-04   3.00e-08   4.25e-04  28.3%
----------------------------------------------------------------
Total                  1.27e-03   2.35e-04   2.00e-07   1.50e-03 100.0%
                          84.4%      15.6%       0.0%

==========================================================================
finish report_design_area
"""


def write_run(folder):
    reports = folder / "reports" / flow_report.STAGE
    logs = folder / "logs" / flow_report.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_setup_slow.rpt").write_text(
        path_text("slow", "max", 1.103) + path_text("slow", "max", 1.021))
    (reports / "6_hold_fast.rpt").write_text(
        path_text("fast", "min", 0.331) + path_text("fast", "min", -0.012))
    (reports / "5_route_drc.rpt").write_text(DRC_REPORT)
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    (reports / "6_route_checks.rpt").write_text(ROUTE_CHECKS)
    (reports / "6_finish.rpt").write_text(FINISH_REPORT)
    return reports, logs


# timing

def test_worst_slack_is_the_smallest_of_the_groups():
    text = path_text("slow", "max", 1.103) + path_text("slow", "max", 1.021)
    assert flow_report.worst_slack(text, "slow", "max") == pytest.approx(1.021)


def test_violated_slack_keeps_its_sign():
    text = path_text("fast", "min", 0.097) + path_text("fast", "min", -0.250)
    assert flow_report.worst_slack(text, "fast", "min") == pytest.approx(-0.250)


def test_report_of_the_other_corner_or_check_is_refused():
    with pytest.raises(ReportError):
        flow_report.worst_slack(path_text("slow", "max", 1.0), "fast", "max")
    with pytest.raises(ReportError):
        flow_report.worst_slack(path_text("slow", "max", 1.0), "slow", "min")


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    path_text("slow", "max", 1.0).replace("slack (MET)", "slack"),
    path_text("slow", "max", 1.0).replace("   1.000   slack", "   1.0x0   slack"),
    path_text("slow", "max", -0.5, verdict="MET"),
    path_text("slow", "max", 1.0).replace("Corner: slow\n", ""),
])
def test_garbled_timing_report_raises(text):
    with pytest.raises(ReportError):
        flow_report.worst_slack(text, "slow", "max")


# routing

def test_drc_count_is_the_last_iteration():
    assert flow_report.drc_violations(DRC_REPORT, ROUTE_LOG) == 2


def test_clean_route_has_an_empty_drc_report():
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow_report.drc_violations("", log) == 0


def test_drc_report_and_log_must_agree():
    with pytest.raises(ReportError):
        flow_report.drc_violations("", ROUTE_LOG)
    with pytest.raises(ReportError):
        flow_report.drc_violations(DRC_REPORT, "[INFO DRT-0194] Start detail routing.\n")


def test_route_checks_give_unrouted_and_antenna_nets():
    assert flow_report.route_checks(ROUTE_CHECKS) == (1, 3)


@pytest.mark.parametrize("text", [
    "",
    ROUTE_CHECKS.replace("antenna nets: 3\n", ""),
    ROUTE_CHECKS.replace("unrouted nets: 1", "unrouted nets: one"),
    ROUTE_CHECKS.replace("unrouted: net90\n", ""),
    ROUTE_CHECKS.replace("nets checked: 366", "nets checked: 0"),
    ROUTE_CHECKS + "antenna nets: 0\n",
    ROUTE_CHECKS + "warning: something else\n",
])
def test_garbled_route_checks_raise(text):
    with pytest.raises(ReportError):
        flow_report.route_checks(text)


# power

def test_power_of_each_corner_in_watts():
    power = flow_report.logic_power(FINISH_REPORT)
    assert power == {"slow": pytest.approx(9.91e-4), "fast": pytest.approx(1.50e-3)}


def test_corners_in_either_order_keep_their_own_totals():
    slow, fast = FINISH_REPORT.split("Corner: fast\n")
    head, slow_body = slow.split("Corner: slow\n")
    fast_body, tail = fast.split("\n\n", 1)
    swapped = head + "Corner: fast\n" + fast_body + "\nCorner: slow\n" + slow_body.rstrip("\n") + "\n\n" + tail
    power = flow_report.logic_power(swapped)
    assert power == {"slow": pytest.approx(9.91e-4), "fast": pytest.approx(1.50e-3)}


@pytest.mark.parametrize("text", [
    "",
    FINISH_REPORT.replace("finish report_power", "finish report_other"),
    FINISH_REPORT.replace("Corner: fast\n", ""),
    FINISH_REPORT.replace("1.50e-03 100.0%", "1.5Oe-03 100.0%"),
    FINISH_REPORT.replace("1.50e-03 100.0%", "3.00e-03 100.0%"),
    FINISH_REPORT.replace("Total                  8.33e-04", "Total                  8.33e-04 extra"),
])
def test_garbled_power_report_raises(text):
    with pytest.raises(ReportError):
        flow_report.logic_power(text)


# whole run

def test_figures_of_a_run(tmp_path):
    write_run(tmp_path)
    values = flow_report.figures(tmp_path)
    assert values["setup_slack_ns"] == pytest.approx(1.021)
    assert values["hold_slack_ns"] == pytest.approx(-0.012)
    assert values["drc_violations"] == 2
    assert values["unrouted_nets"] == 1
    assert values["antenna_violations"] == 3
    assert values["violations"] == 6
    assert values["power_mw"] == pytest.approx(1.50)
    assert values["power_slow_mw"] == pytest.approx(0.991)


@pytest.mark.parametrize("name", [
    "6_setup_slow.rpt", "6_hold_fast.rpt", "5_route_drc.rpt", "6_route_checks.rpt", "6_finish.rpt"])
def test_missing_report_raises(tmp_path, name):
    reports, _ = write_run(tmp_path)
    (reports / name).unlink()
    with pytest.raises(ReportError):
        flow_report.figures(tmp_path)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "csdac.flow_report", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_cli_prints_the_figures(tmp_path):
    write_run(tmp_path)
    result = run_cli(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 1.021",
        "hold_slack_ns = -0.012",
        "drc_violations = 2",
        "antenna_violations = 3",
        "unrouted_nets = 1",
        "violations = 6",
        "power_slow_mw = 0.991",
        "power_fast_mw = 1.500",
        "power_mw = 1.500",
    ]


def test_cli_fails_without_reports(tmp_path):
    result = run_cli(str(tmp_path / "none"))
    assert result.returncode != 0
    assert "=" not in result.stdout
