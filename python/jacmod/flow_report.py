"""Figures of the routed test-mode logic, read from the flow's reports and the per-corner timing reports."""

import argparse
import json
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

PLATFORM_PATH = "ihp-sg13g2/jacmod_test/base"
CORNERS = ("slow", "fast")

# Density and fill rules of the minimal deck are met by the chip's own fill,
# never by a block alone, so they are counted apart.
DENSITY_RULE = re.compile(r"^(AFil|GFil|M\dFil|TM\dFil|M\d\.j/k|TM\d\.c/d)")

# CTS leaves dummy loads whose outputs drive nothing
DUMMY_LOAD = re.compile(r"^clkload\d+/[A-Z]+$")

SECTIONS = ("check setup", "worst slack", "limits", "parasitics")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


class ReportError(ValueError):
    pass


def split_sections(text, path):
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in sections:
                raise ReportError(f"{path}: section '{current}' appears twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise ReportError(f"{path}: no section {', '.join(missing)}")
    return sections


def read_worst_slack(lines, path):
    slack = {}
    for line in lines:
        line = line.strip()
        if not line:
            continue
        match = SLACK_LINE.match(line)
        if not match or not NUMBER.match(match.group(2)):
            raise ReportError(f"{path}: cannot read '{line}'")
        kind = "setup" if match.group(1) == "max" else "hold"
        if kind in slack:
            raise ReportError(f"{path}: two {kind} slacks")
        slack[kind] = float(match.group(2))
    for kind in ("setup", "hold"):
        if kind not in slack:
            raise ReportError(f"{path}: no {kind} slack")
    return slack


def count_limit_violations(lines):
    return sum(1 for line in lines if "VIOLATED" in line)


# unconstrained or unclocked paths would pass with no slack at all
def check_constraints(lines, path):
    problems = [line.strip() for line in lines if line.strip()]
    if problems:
        raise ReportError(f"{path}: check_setup found: {'; '.join(problems)}")


def check_parasitics(lines, path):
    text = "\n".join(lines)
    unannotated = re.search(r"^Found (\d+) unannotated drivers\.$", text, re.M)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.$", text, re.M)
    if not unannotated or not partial:
        raise ReportError(f"{path}: no parasitic annotation summary")
    names = []
    for line in lines:
        line = line.strip()
        if line and not line.startswith("Found "):
            names.append(line)
    real = [name for name in names if not DUMMY_LOAD.match(name)]
    if real or int(partial.group(1)) != 0:
        raise ReportError(f"{path}: nets without routed parasitics: {', '.join(real) or partial.group(0)}")
    if int(unannotated.group(1)) != len(names):
        raise ReportError(f"{path}: {unannotated.group(1)} unannotated drivers, {len(names)} listed")


def read_timing(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    sections = split_sections(path.read_text(), path)
    check_constraints(sections["check setup"], path)
    slack = read_worst_slack(sections["worst slack"], path)
    limits = count_limit_violations(sections["limits"])
    check_parasitics(sections["parasitics"], path)
    return slack, limits


def count_route_drc(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    count = sum(1 for line in lines if line.startswith("violation type:"))
    if lines and count == 0:
        raise ReportError(f"{path}: holds no violation entries but is not empty")
    return count


def read_metrics(path, keys):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    values = {}
    for key in keys:
        if key not in metrics:
            raise ReportError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{path}: {key} is {value!r}")
        values[key] = value
    return values


def count_klayout_drc(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise ReportError(f"{path}: not a KLayout report database")
    density = other = 0
    rules = {}
    for item in root.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if not rule:
            raise ReportError(f"{path}: an item without a rule")
        rules[rule] = rules.get(rule, 0) + 1
        if DENSITY_RULE.match(rule):
            density += 1
        else:
            other += 1
    return density, other, rules


ROUTE_KEYS = ("detailedroute__route__drc_errors",
              "detailedroute__antenna__violating__nets",
              "detailedroute__antenna__violating__pins")
FINISH_KEYS = ("finish__timing__drv__max_slew",
               "finish__timing__drv__max_cap",
               "finish__timing__drv__max_fanout",
               "finish__timing__drv__setup_violation_count",
               "finish__timing__drv__hold_violation_count",
               "finish__design__instance__area__stdcell")


def figures(work):
    work = pathlib.Path(work)
    reports = work / "reports" / PLATFORM_PATH
    logs = work / "logs" / PLATFORM_PATH

    result = {}
    limit_violations = 0
    for corner in CORNERS:
        slack, limits = read_timing(work / "timing" / f"{corner}.rpt")
        result[f"setup_slack_{corner}_ns"] = slack["setup"]
        result[f"hold_slack_{corner}_ns"] = slack["hold"]
        result[f"slack_{corner}_ns"] = min(slack["setup"], slack["hold"])
        limit_violations += limits

    route = read_metrics(logs / "5_2_route.json", ROUTE_KEYS)
    finish = read_metrics(logs / "6_report.json", FINISH_KEYS)
    route_drc = max(count_route_drc(reports / "5_route_drc.rpt"), int(route[ROUTE_KEYS[0]]))
    antenna = int(route[ROUTE_KEYS[1]] + route[ROUTE_KEYS[2]])
    flow_counts = int(sum(finish[key] for key in FINISH_KEYS[:5]))
    density, layout_drc, _ = count_klayout_drc(reports / "6_drc.lyrdb")

    result["route_drc"] = route_drc
    result["antenna_violations"] = antenna
    result["limit_violations"] = limit_violations + flow_counts
    result["layout_drc"] = layout_drc
    result["density_rules_open"] = density
    result["violations"] = route_drc + antenna + limit_violations + flow_counts + layout_drc
    result["area_um2"] = finish["finish__design__instance__area__stdcell"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's work folder (WORK_HOME)")
    arguments = parser.parse_args(argv)
    try:
        result = figures(arguments.work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
