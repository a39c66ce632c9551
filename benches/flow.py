#!/usr/bin/env python3
"""Routed slack at the slow and fast corners and the routing violations of lofcal_ctrl, or with the argument iq of
lofcal_iq_ctrl, from the stock flow's reports."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure import BadData, build_main

ROOT = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
# flow configuration and report path of each build, None being the single channel
BUILDS = {
    None: (ROOT / "flow" / "config.mk", "sky130hd/lofcal_ctrl/base"),
    "iq": (ROOT / "flow" / "iq" / "config.mk", "sky130hd/lofcal_iq_ctrl/base"),
}
USAGE = "usage: flow.py [iq]  (reads $SIGNOFF_DIR)"
BANNER = re.compile(r"^={10,}$")
NUMBER = r"-?\d+(?:\.\d+)?"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path}: no such file")
    return path.read_text()


def section(text, title):
    """Lines of the report section under the given title, up to the next banner."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == title]
    if len(starts) != 1:
        raise BadData(f"{len(starts)} sections {title!r} in the report, where there must be one")
    body = []
    for line in lines[starts[0] + 1:]:
        if BANNER.match(line.strip()):
            break
        body.append(line.strip())
    return body


def worst_group_slack(lines):
    """Worst slack in a report_checks -format slack_only table, over its path groups."""
    slacks = []
    header = False
    for line in lines:
        if not line or set(line) == {"-"}:
            continue
        if re.fullmatch(r"Group\s+Slack", line):
            header = True
            continue
        row = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", line)
        if not header or not row:
            raise BadData(f"garbled line: {line!r}")
        slacks.append(float(row[2]))
    if not slacks:
        raise BadData("a slack table with no path group")
    return min(slacks)


def corner_slack(text, corner):
    """Worst of setup and hold slack at one corner, from the per-corner tables."""
    return min(worst_group_slack(section(text, f"finish report_checks -path_delay {side} -scenes {corner}"))
               for side in ("max", "min"))


def flow_worst_setup(text):
    """The flow's own worst setup slack over both corners, from its report_worst_slack section."""
    lines = [line for line in section(text, "finish report_worst_slack") if line and set(line) != {"-"}]
    if len(lines) != 1 or not re.fullmatch(rf"worst slack max {NUMBER}", lines[0]):
        raise BadData(f"garbled report_worst_slack section: {lines!r}")
    return float(lines[0].split()[-1])


def drc_violations(text):
    """Violations in the detailed router's DRC report, which is empty when routing is clean."""
    count = len(re.findall(r"(?m)^\s*violation type:", text))
    if text.strip() and not count:
        raise BadData("a DRC report with no violation entries")
    return count


def antenna_nets(text):
    """Nets in check_antennas' report, which lists only the nets that break a rule."""
    count = len(re.findall(r"(?m)^Net: \S", text))
    if text.strip() and not count:
        raise BadData("an antenna report with no net entries")
    return count


def last_count(log, pattern, what):
    found = re.findall(pattern, log)
    if not found:
        raise BadData(f"the route log has no {what}")
    return int(found[-1])


def figures(reports, logs):
    timing = read(reports / "6_finish_corners.rpt")
    slacks = {corner: corner_slack(timing, corner) for corner in CORNERS}

    # the per-corner tables come from a hook, so they must agree with the flow's own figure to its two digits
    setup = min(worst_group_slack(section(timing, f"finish report_checks -path_delay max -scenes {corner}"))
                for corner in CORNERS)
    stock = flow_worst_setup(read(reports / "6_finish.rpt"))
    if abs(setup - stock) > 0.006:
        raise BadData(f"worst setup slack {setup:g} ns over the corners, where the flow's report gives {stock:g} ns")

    # an empty report means clean, so the router's last counts in its log must agree
    drc = drc_violations(read(reports / "5_route_drc.rpt"))
    antennas = antenna_nets(read(reports / "drt_antennas.log"))
    log = read(logs / "5_2_route.log")
    logged = (last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", "DRC count"),
              last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna count"))
    if (drc, antennas) != logged:
        raise BadData(f"the reports list {drc} DRC violations and {antennas} antenna nets, the route log "
                      f"{logged[0]} and {logged[1]}")

    return {
        "slack_slow_ns": slacks["slow"],
        "slack_fast_ns": slacks["fast"],
        "violations": drc + antennas,
    }


def run(build=None):
    config, design_path = BUILDS[build]
    folder = Path(os.environ["SIGNOFF_DIR"])
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(["sh", str(RUN_SCRIPT), str(work), str(config)], cwd=ROOT, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BadData(f"the flow exited with {done.returncode}; see {folder / 'flow.log'}")
    return figures(work / "reports" / design_path, work / "logs" / design_path)


def main(argv):
    return build_main(argv, BUILDS, USAGE, run)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
