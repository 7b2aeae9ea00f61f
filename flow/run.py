#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
WORK = ROOT / "build" / "flow"
DESIGN = "mbaro_seq"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
STA_FIGURES = (
    "setup_slack_ns",
    "hold_slack_ns",
    "max_slew_violations",
    "max_capacitance_violations",
    "max_fanout_violations",
    "constraint_problems",
)


class FlowError(Exception):
    pass


# REPORT READERS

def parse_sta(text):
    figures = {}
    for line in text.splitlines():
        if not line.startswith("figure "):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in STA_FIGURES:
            raise FlowError(f"unparsed timing line: {line!r}")
        if fields[1] in figures:
            raise FlowError(f"timing figure {fields[1]} printed twice")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"unparsed timing line: {line!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"timing figure {fields[1]} is {fields[2]}")
        figures[fields[1]] = value
    missing = [name for name in STA_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"timing report lacks {', '.join(missing)}")
    return figures


def route_drc_count(report_text, log_text):
    """Violations left by the detailed router, from its report and its log."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts or "Complete detail routing." not in log_text:
        raise FlowError("the detailed route log gives no final violation count")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if report_text.strip() and not listed:
        raise FlowError("the detailed route DRC report has text but no violation")
    return max(int(counts[-1]), listed)


def antenna_count(log_text):
    """Antenna violations of the last check after detailed routing."""
    nets = re.findall(r"Found (\d+) net violations\.", log_text)
    pins = re.findall(r"Found (\d+) pin violations\.", log_text)
    if not nets or not pins:
        raise FlowError("the detailed route log gives no antenna check")
    return int(nets[-1]) + int(pins[-1])


def klayout_drc_count(lyrdb_text):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC report does not parse: {error}") from None
    if root.tag != "report-database":
        raise FlowError(f"the KLayout DRC report starts with <{root.tag}>")
    items = root.find("items")
    if items is None:
        raise FlowError("the KLayout DRC report has no <items>")
    return len(items.findall("item"))


def worst(values):
    values = list(values)
    if not values:
        raise FlowError("no value to pick the worst of")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"cannot pick the worst of {value!r}")
    return min(values)


def worst_slacks(timing):
    """Worst setup and hold slack over the corners, each a dict from parse_sta."""
    if set(timing) != set(CORNERS):
        raise FlowError(f"timing for {sorted(timing)}, expected {list(CORNERS)}")
    setup = worst(figures["setup_slack_ns"] for figures in timing.values())
    hold = worst(figures["hold_slack_ns"] for figures in timing.values())
    return setup, hold


# FLOW

def flow_make(targets, log):
    command = [
        "make", "-C", os.environ["FLOW_HOME"],
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", *targets,
    ]
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(targets)} failed, see {log}")


def flow_variable(name):
    result = subprocess.run(
        ["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={WORK}", f"print-{name}"],
        capture_output=True, text=True,
    )
    match = re.search(rf"^{name}\s*[:=]\s*(.+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise FlowError(f"the flow does not give {name}")
    return match.group(1).split()


def time_corner(corner, results):
    libraries = flow_variable(f"{corner.upper()}_LIB_FILES")
    if len(libraries) != 1 or not Path(libraries[0]).is_file():
        raise FlowError(f"{corner} corner needs one Liberty file, has {libraries}")
    environment = dict(
        os.environ,
        FLOW_ODB=str(results / "6_final.odb"),
        FLOW_SPEF=str(results / "6_final.spef"),
        FLOW_SDC=str(SDC),
        FLOW_LIB=libraries[0],
    )
    log = WORK / f"sta_{corner}.log"
    with open(log, "w") as stream:
        result = subprocess.run(
            ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(STA_SCRIPT)],
            stdout=stream, stderr=subprocess.STDOUT, env=environment,
        )
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\[?error", text, re.MULTILINE | re.IGNORECASE):
        raise FlowError(f"timing at the {corner} corner failed, see {log}")
    return parse_sta(text)


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def main():
    if "FLOW_HOME" not in os.environ or "PDK_ROOT" not in os.environ:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    os.environ["TMPDIR"] = "/tmp"
    start = time.monotonic()

    # PLACE AND ROUTE FROM SCRATCH
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    flow_make(["finish"], WORK / "finish.log")
    flow_make(["drc"], WORK / "drc.log")

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"

    # TIMING, ONE CORNER AT A TIME
    timing = {corner: time_corner(corner, results) for corner in CORNERS}
    for corner in CORNERS:
        figures = timing[corner]
        print(f"flow {corner}: setup slack {figures['setup_slack_ns']:.3f} ns, "
              f"hold slack {figures['hold_slack_ns']:.3f} ns")
        if figures["constraint_problems"]:
            raise FlowError(f"check_setup finds unconstrained or unclocked paths at the {corner} corner")

    # DESIGN RULES
    route_log = read(logs / "5_2_route.log")
    route = route_drc_count(read(reports / "5_route_drc.rpt"), route_log)
    antenna = antenna_count(route_log)
    klayout = klayout_drc_count(read(reports / "6_drc.lyrdb"))
    electrical = sum(
        int(timing[corner][name])
        for corner in CORNERS
        for name in ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
    )
    print(f"flow violations: {route} routing, {antenna} antenna, {klayout} KLayout DRC, "
          f"{electrical} slew, capacitance and fanout")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow time: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")

    setup, hold = worst_slacks(timing)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {route + antenna + klayout + electrical}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
