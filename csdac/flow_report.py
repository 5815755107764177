"""Figures of the routed csdac_logic, read from the reports of the OpenROAD flow."""

import argparse
import re
import sys
from pathlib import Path

STAGE = Path("ihp-sg13g2") / "csdac_logic" / "base"

SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$", re.M)
PATH_TYPE_LINE = re.compile(r"^Path Type: (\S+)\s*$", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_FIELDS = ("nets checked", "unrouted nets", "antenna nets")
POWER_SECTION = "finish report_power"
POWER_CORNERS = ("slow", "fast")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$")


class ReportError(ValueError):
    pass


def worst_slack(text, corner, path_type):
    if "No paths found" in text:
        raise ReportError("the timing report found no path")
    paths = text.split("Startpoint:")[1:]
    if not paths:
        raise ReportError("the timing report holds no path")

    slacks = []
    for path in paths:
        if CORNER_LINE.findall(path) != [corner]:
            raise ReportError(f"a path of the timing report is not at the {corner} corner")
        if PATH_TYPE_LINE.findall(path) != [path_type]:
            raise ReportError(f"a path of the timing report is not of type {path_type}")
        found = SLACK_LINE.findall(path)
        if len(found) != 1:
            raise ReportError("a path of the timing report has no single slack line")
        value, verdict = found[0]
        slack = float(value)
        if (verdict == "MET") != (slack >= 0):
            raise ReportError(f"slack {value} is marked {verdict}")
        slacks.append(slack)
    return min(slacks)


def drc_violations(report_text, log_text):
    # the router's last count must agree with the markers that it wrote
    counts = DRC_COUNT.findall(log_text)
    if not counts:
        raise ReportError("the detailed-route log has no violation count")
    final = int(counts[-1])
    listed = len(DRC_ENTRY.findall(report_text))
    if listed != final:
        raise ReportError(f"the DRC report lists {listed} violations and the router counted {final}")
    return final


def route_checks(text):
    fields = {}
    listed = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("unrouted: "):
            listed += 1
            continue
        name, _, value = line.partition(": ")
        if name not in ROUTE_FIELDS or name in fields or not value.isdigit():
            raise ReportError(f"unexpected line in the route checks: {line!r}")
        fields[name] = int(value)

    missing = [name for name in ROUTE_FIELDS if name not in fields]
    if missing:
        raise ReportError(f"the route checks lack {', '.join(missing)}")
    if fields["nets checked"] == 0:
        raise ReportError("the route checks found no net")
    if listed != fields["unrouted nets"]:
        raise ReportError(f"the route checks name {listed} unrouted nets and count "
                          f"{fields['unrouted nets']}")
    return fields["unrouted nets"], fields["antenna nets"]


def logic_power(text):
    """Total power of each corner in the final report, in watts, at the SDC's clock."""
    sections = text.split(POWER_SECTION)
    if len(sections) != 2:
        raise ReportError("the final report has no single power section")
    body = sections[1].split("=" * 20)[0]

    power, corner = {}, None
    for line in body.splitlines():
        if line.startswith("Corner: "):
            corner = line.split(": ", 1)[1].strip()
            continue
        found = POWER_TOTAL.match(line)
        if line.startswith("Total") and not found:
            raise ReportError(f"unreadable power line {line!r}")
        if found:
            if corner is None or corner in power:
                raise ReportError("a power total has no corner of its own")
            try:
                internal, switching, leakage, total = (float(value) for value in found.groups())
            except ValueError as error:
                raise ReportError(f"unreadable power line {line!r}") from error
            if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
                raise ReportError(f"the power total of corner {corner} is not its sum")
            power[corner] = total
    missing = [name for name in POWER_CORNERS if name not in power]
    if missing:
        raise ReportError(f"the power report lacks corner {', '.join(missing)}")
    return power


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    setup = worst_slack(_read(reports / "6_setup_slow.rpt"), "slow", "max")
    hold = worst_slack(_read(reports / "6_hold_fast.rpt"), "fast", "min")
    drc = drc_violations(_read(reports / "5_route_drc.rpt"), _read(logs / "5_2_route.log"))
    unrouted, antenna = route_checks(_read(reports / "6_route_checks.rpt"))
    power = logic_power(_read(reports / "6_finish.rpt"))
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "unrouted_nets": unrouted,
        "violations": drc + antenna + unrouted,
        "power_slow_mw": power["slow"] * 1e3,
        "power_fast_mw": power["fast"] * 1e3,
        "power_mw": max(power.values()) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", default="build/flow",
                        help="WORK_HOME of the flow run (default: build/flow)")
    arguments = parser.parse_args(argv)
    try:
        values = figures(arguments.work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if isinstance(value, float):
            print(f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
