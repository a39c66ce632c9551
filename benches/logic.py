#!/usr/bin/env python3
"""Checks of lofcal_ctrl around the channel model, and its reset test, in Icarus; with the argument iq, the same
for lofcal_iq_ctrl around two channel models."""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import BadData, build_main

ROOT = Path(__file__).resolve().parents[1]

# The self-checking testbench, then the reset test, of each build. None is the single channel.
BUILDS = {
    None: {
        "logic_tb": ("benches/logic_tb.sv", "rtl/lofcal_channel_model.sv", "rtl/lofcal_ctrl.sv"),
        "reset_tb": ("benches/reset_tb.sv", "rtl/lofcal_ctrl.sv"),
    },
    "iq": {
        "logic_iq_tb": ("benches/logic_iq_tb.sv", "rtl/lofcal_channel_model.sv", "rtl/lofcal_iq_ctrl.sv",
                        "rtl/lofcal_ctrl.sv"),
        "reset_iq_tb": ("benches/reset_iq_tb.sv", "rtl/lofcal_iq_ctrl.sv", "rtl/lofcal_ctrl.sv"),
    },
}
USAGE = "usage: logic.py [iq]  (reads $SIGNOFF_DIR)"

CHECK = re.compile(r"check (\S+) (pass|fail (\S.*))")
UNKNOWN = re.compile(r"unknown (\S+) ([xz]) at (\d+) ns")


def summary(log, name):
    """The value of the one line 'NAME = N' in a log."""
    values = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            if len(fields) != 3 or fields[1] != "=" or not fields[2].isdigit():
                raise BadData(f"garbled line: {line!r}")
            values.append(int(fields[2]))
    if len(values) != 1:
        raise BadData(f"{len(values)} lines of {name} in the log, where one is expected")
    return values[0]


def check_results(log):
    """The failures of the self-checking testbench and its failed checks as (name, what). The summary must agree
    with the check lines, one a check."""
    names, misses = set(), []
    for line in log.splitlines():
        if line.split()[:1] != ["check"]:
            continue
        match = CHECK.fullmatch(line.rstrip())
        if not match:
            raise BadData(f"garbled line: {line!r}")
        if match[1] in names:
            raise BadData(f"check {match[1]} twice")
        names.add(match[1])
        if match[3]:
            misses.append((match[1], match[3]))
    failures, checks = summary(log, "failures"), summary(log, "checks")
    if checks == 0 or checks != len(names):
        raise BadData(f"{len(names)} check lines, where the testbench counts {checks} checks")
    if failures != len(misses):
        raise BadData(f"{len(misses)} failed checks, where the testbench counts {failures}")
    return failures, misses


def reset_results(log):
    """Output bits that the reset test saw unknown, as (bit, value, ns), one line a bit."""
    seen = []
    for line in log.splitlines():
        if line.split()[:1] != ["unknown"]:
            continue
        match = UNKNOWN.fullmatch(line.rstrip())
        if not match:
            raise BadData(f"garbled line: {line!r}")
        if match[1] in (bit for bit, _, _ in seen):
            raise BadData(f"output bit {match[1]} reported twice")
        seen.append((match[1], match[2], int(match[3])))

    # a declaration initialiser makes no event, and every output would then read unknown for want of a reset
    falls = re.findall(r"(?m)^en_falls (\S+)$", log)
    if len(falls) != 1 or not falls[0].isdigit():
        raise BadData("no count of en falls in the reset test's log")
    if int(falls[0]) < 1:
        raise BadData("en never fell before the first clock edge, so the reset test did not reset")

    count = summary(log, "reset_unknowns")
    if count != len(seen):
        raise BadData(f"{len(seen)} unknown output bits listed, where the reset test counts {count}")
    return seen


def simulate(name, sources, folder):
    """Compile and run one testbench, keeping both logs in the folder, and return what it printed."""
    program = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-s", name, "-o", str(program),
                            *map(str, sources)],
                           cwd=folder, capture_output=True, text=True)
    (folder / f"{name}_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BadData(f"iverilog failed on {name}; see {folder / f'{name}_build.log'}")
    done = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BadData(f"vvp failed on {name}; see {folder / f'{name}.log'}")
    return done.stdout


def run(build=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    checks, reset = BUILDS[build]
    logs = {name: simulate(name, [ROOT / source for source in sources], folder)
            for name, sources in BUILDS[build].items()}
    failures, misses = check_results(logs[checks])
    unknowns = reset_results(logs[reset])
    for name, what in misses:
        print(f"logic miss: {name}: {what}")
    for bit, value, time in unknowns:
        print(f"reset miss: {bit} reads {value} at {time} ns")
    return {"failures": failures, "reset_unknowns": len(unknowns)}


def main(argv):
    return build_main(argv, BUILDS, USAGE, run)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
