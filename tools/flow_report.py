#!/usr/bin/env python3
"""Figures of a routed sequencer from a run folder of flow/run.sh."""
import json
import math
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN = "jasmine_seq"
PLATFORM_PATH = Path("ihp-sg13g2", DESIGN, "base")
DESIGN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# KLayout's rules on global density and fill coverage (AFil, GFil, Mn.j/k,
# MnFil, TMn.c/d, LBE.i) judge a chip after its fill, not a block, so they
# are counted apart from the violations.
DENSITY = re.compile(r"density|coverage ratio", re.IGNORECASE)


class ReportError(Exception):
    pass


def platform_path(design=DESIGN):
    """The flow's folder of one design under reports/ and logs/."""
    if not DESIGN_NAME.fullmatch(design):
        raise ReportError(f"design name '{design}' is not a plain identifier")
    return Path("ihp-sg13g2", design, "base")


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def worst_slacks(text, source="timing log"):
    """Setup and hold slack (ns) from one corner's report_worst_slack lines."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{source}: {len(found)} lines 'worst slack {kind}', expected 1")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{source}: worst slack {kind} is '{found[0]}'") from None
        if not math.isfinite(value):
            raise ReportError(f"{source}: worst slack {kind} is {found[0]} (nothing timed)")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def route_drc_count(text):
    """Violations in the detailed router's DRC report (empty when clean)."""
    entries = re.findall(r"^violation type:", text, re.MULTILINE)
    boxes = re.findall(r"^\s*bbox = ", text, re.MULTILINE)
    if len(entries) != len(boxes):
        raise ReportError(f"route DRC report: {len(entries)} violations but {len(boxes)} boxes")
    if not entries and text.strip():
        raise ReportError("route DRC report: text without a violation entry")
    return len(entries)


def load_metrics(text, source):
    """A flow metrics file's table, checked."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{source}: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{source}: not a table of metrics")
    return metrics


def route_metrics(text, source="route metrics"):
    """The router's DRC count and antenna-violating nets from its metrics."""
    metrics = load_metrics(text, source)
    counts = []
    for key in ("detailedroute__route__drc_errors",
                "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{source}: {key} is {value!r}")
        counts.append(value)
    return tuple(counts)


def design_size(text, source="final metrics"):
    """Standard cells (fill aside) and their area in um2."""
    metrics = load_metrics(text, source)
    count = metrics.get("finish__design__instance__count__stdcell")
    area = metrics.get("finish__design__instance__area__stdcell")
    if not isinstance(count, int) or isinstance(count, bool) or count <= 0:
        raise ReportError(f"{source}: cell count is {count!r}")
    if not isinstance(area, (int, float)) or isinstance(area, bool) or not area > 0:
        raise ReportError(f"{source}: cell area is {area!r}")
    return count, float(area)


def drc_database(text, source="DRC database"):
    """KLayout's items, split into density rules and all other rules."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as error:
        raise ReportError(f"{source}: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise ReportError(f"{source}: not a KLayout report database")
    density_rules = set()
    for category in root.find("categories").findall("category"):
        name = category.findtext("name")
        if name and DENSITY.search(category.findtext("description") or ""):
            density_rules.add(name)
    items = root.find("items")
    if items is None:
        raise ReportError(f"{source}: no item list")
    density = other = 0
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if not rule:
            raise ReportError(f"{source}: an item without a rule")
        if rule in density_rules:
            density += 1
        else:
            other += 1
    return other, density


def figures(work, design=DESIGN):
    work = Path(work)
    reports = work / "reports" / platform_path(design)
    logs = work / "logs" / platform_path(design)
    values = {}

    for corner in CORNERS:
        log = work / f"sta_{corner}.log"
        setup, hold = worst_slacks(read_text(log), str(log))
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold

    route_drc = route_drc_count(read_text(reports / "5_route_drc.rpt"))
    router_drc, antenna = route_metrics(read_text(logs / "5_2_route.json"),
                                        str(logs / "5_2_route.json"))
    if route_drc != router_drc:
        raise ReportError(f"route DRC report holds {route_drc} violations, "
                          f"the router's metrics {router_drc}")
    drc, density = drc_database(read_text(reports / "6_drc.lyrdb"),
                                str(reports / "6_drc.lyrdb"))
    cells, area = design_size(read_text(logs / "6_report.json"),
                              str(logs / "6_report.json"))

    result = {
        "setup_slack_ns": min(values[f"setup_slack_{c}_ns"] for c in CORNERS),
        "hold_slack_ns": min(values[f"hold_slack_{c}_ns"] for c in CORNERS),
        "violations": route_drc + antenna + drc,
    }
    result.update(values)
    result.update({
        "route_drc_violations": route_drc,
        "antenna_violations": antenna,
        "drc_violations": drc,
        "drc_density_violations": density,
        "cell_count": cells,
        "cell_area_um2": area,
    })
    return result


def main(argv):
    args = argv[1:]
    design = DESIGN
    if args[:1] == ["--design"] and len(args) == 3:
        design, args = args[1], args[2:]
    if len(args) != 1 or args[0].startswith("-"):
        print("usage: flow_report.py [--design NAME] RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(args[0], design)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
