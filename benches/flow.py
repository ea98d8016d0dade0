#!/usr/bin/env python3

import json
import math
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/flow"
DESIGN = "ihp-sg13g2/bitrim_modulator/base"
LOG = ROOT / "build/flow.log"  # outside the work folder, which the flow script empties
EXTREMES = ("slow", "fast")
TYPICAL = "typ"
DERATES = {"early": 0.95, "late": 1.05}
CHECKS = {"setup": "finish report_checks -path_delay max", "hold": "finish report_checks -path_delay min"}


class FlowError(Exception):
    pass


# METRICS JSON

def metrics(text):
    """Each key and value of a metrics file in the order written, repeated keys kept."""
    try:
        pairs = json.loads(text, object_pairs_hook=lambda pairs: pairs)
    except json.JSONDecodeError as error:
        raise FlowError(f"metrics unreadable: {error}") from None
    if not isinstance(pairs, list) or not all(isinstance(pair, tuple) for pair in pairs):
        raise FlowError("metrics are not one JSON object")
    return pairs


def metric(pairs, key, last=False):
    values = [value for name, value in pairs if name == key]
    if not values or (len(values) > 1 and not last):
        raise FlowError(f"{key} is in the metrics {len(values)} times")
    value = values[-1]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} = {value!r} is not a number")
    return float(value)


def count(pairs, key, last=False):
    value = metric(pairs, key, last)
    if value < 0 or value != int(value):
        raise FlowError(f"{key} = {value:g} is not a count")
    return int(value)


# FINAL REPORT

def sections(report):
    """The final report's sections by their titles."""
    found = {}
    for part in re.split(r"^=+\n", report, flags=re.M)[1:]:
        title, _, body = part.partition("\n")
        rule, _, body = body.partition("\n")
        if not title or not re.fullmatch(r"-+", rule):
            raise FlowError(f"report section {title!r} has no rule under its title")
        if title in found:
            raise FlowError(f"report section {title!r} is there twice")
        found[title] = body
    return found


def section(report, title):
    found = sections(report)
    if title not in found:
        raise FlowError(f"report has no section {title!r}")
    return found[title]


def paths(body):
    """Corner and slack of each path that a report_checks section prints."""
    found = []
    for block in re.split(r"^Startpoint:", body, flags=re.M)[1:]:
        corners = re.findall(r"^Corner: (\S+)$", block, re.M)
        slacks = re.findall(r"^\s+(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$", block, re.M)
        if len(corners) != 1 or len(slacks) != 1:
            raise FlowError(f"a path has {len(corners)} corners and {len(slacks)} slacks")
        found.append((corners[0], float(slacks[0])))
    if not found:
        raise FlowError("report_checks printed no path")
    return found


def worst_slack(pairs, report, check):
    """Worst setup or hold slack in ns over the slow and fast corners."""
    # The metric is the worst over every corner of the session, typ too. The report prints
    # each path group's worst path with its corner; when all of those lie at slow or fast,
    # the metric is the worst of the two extremes.
    worst = metric(pairs, f"finish__timing__{check}__ws")
    found = paths(section(report, CHECKS[check]))
    others = sorted({corner for corner, _ in found} - set(EXTREMES))
    if others:
        raise FlowError(f"the worst {check} path of a group is at {', '.join(others)}, not at slow or fast")
    printed = min(slack for _, slack in found)
    if abs(printed - worst) > 0.0051:
        raise FlowError(f"{check} slack metric {worst:g} ns against {printed:g} ns in the report")
    return worst


def typical_power_uw(report):
    tables = re.split(r"^Corner: (\S+)\n", section(report, "finish report_power"), flags=re.M)[1:]
    corners = tables[0::2]
    if corners.count(TYPICAL) != 1:
        raise FlowError(f"report_power has corner {TYPICAL} {corners.count(TYPICAL)} times")
    table = tables[2 * corners.index(TYPICAL) + 1]
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", table, re.M)
    if len(totals) != 1:
        raise FlowError(f"report_power at {TYPICAL} has {len(totals)} total lines")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0])
    except ValueError:
        raise FlowError(f"report_power total at {TYPICAL} unreadable: {' '.join(totals[0])}") from None
    if not total > 0 or not math.isclose(internal + switching + leakage, total, rel_tol=0.01):
        raise FlowError(f"report_power total {total:g} W at {TYPICAL} is not the sum of its parts")
    return total * 1e6


def cell_area_um2(pairs):
    # The final report writes finish__design__instance__area twice, first with the filler cells
    # (the whole core) and then without, so the standard-cell key is read, which is written once.
    area = metric(pairs, "finish__design__instance__area__stdcell")
    if not area > 0:
        raise FlowError(f"standard-cell area {area:g} um2 is not above zero")
    return area


def check_derates(sdc):
    for side, factor in DERATES.items():
        found = re.findall(rf"^set_timing_derate -{side} (\d+\.\d+)$", sdc, re.M)
        if len(found) != 1 or not math.isclose(float(found[0]), factor):
            raise FlowError(f"the final SDC sets no single {side} derate of {factor}")


# VIOLATIONS

def drc_items(text):
    """Items of a KLayout report database."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC report unreadable: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError("KLayout DRC report has no list of items")
    return len(items.findall("item"))


def violations(route, finish, drc):
    # Detailed routing's DRC and the antenna check of the final routing (5_2_route.json),
    # slew, capacitance and fanout violations after extraction (6_report.json), and the
    # items of the flow's KLayout DRC deck (6_drc.lyrdb). The router and the antenna check
    # run again after each antenna repair, and the last of their metrics is the final one.
    return (count(route, "detailedroute__route__drc_errors", last=True)
            + count(route, "detailedroute__antenna__violating__nets", last=True)
            + count(finish, "finish__timing__drv__max_slew")
            + count(finish, "finish__timing__drv__max_cap")
            + count(finish, "finish__timing__drv__max_fanout")
            + drc_items(drc))


# RUN

def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def figures(work):
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    finish = metrics(read(logs / "6_report.json"))
    route = metrics(read(logs / "5_2_route.json"))
    report = read(reports / "6_finish.rpt")
    check_derates(read(work / "results" / DESIGN / "6_final.sdc"))
    return {
        "setup_slack_ns": worst_slack(finish, report, "setup"),
        "hold_slack_ns": worst_slack(finish, report, "hold"),
        "violations": violations(route, finish, read(reports / "6_drc.lyrdb")),
        "power_uw": typical_power_uw(report),
        "area_um2": cell_area_um2(finish),
    }


def run_flow():
    with open(LOG, "w") as log:
        status = subprocess.run(["flow/run.sh"], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = "\n".join(LOG.read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"the flow stopped with status {status}; the end of {LOG}:\n{tail}")


def main():
    try:
        LOG.parent.mkdir(parents=True, exist_ok=True)
        run_flow()
        found = figures(WORK)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
