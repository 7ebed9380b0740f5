#!/usr/bin/env python3
"""Take the sequencer through the stock OpenROAD flow and print its slack and routing figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
CORNERS = ("slow", "fast")
STAGE = "ihp-sg13g2/baril_sequencer/base"

SECTION = re.compile(r"^=== corner (\S+) path_delay (max|min)$", re.M)
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowError(Exception):
    pass


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack (ns) over the corners of the per-corner timing report."""
    heads = list(SECTION.finditer(text))
    sections = {}
    for number, head in enumerate(heads):
        key = (head.group(1), head.group(2))
        if key in sections:
            raise FlowError(f"corner {key[0]} {key[1]} is reported twice")
        end = heads[number + 1].start() if number + 1 < len(heads) else len(text)
        sections[key] = text[head.end():end]

    slacks = {"max": [], "min": []}
    for corner in corners:
        for delay in slacks:
            if (corner, delay) not in sections:
                raise FlowError(f"no {delay} paths reported at corner {corner}")
            slacks[delay] += section_slacks(sections[(corner, delay)], corner, delay)
    unknown = set(sections) - {(corner, delay) for corner in corners for delay in ("max", "min")}
    if unknown:
        raise FlowError(f"unexpected report sections {sorted(unknown)}")
    return min(slacks["max"]), min(slacks["min"])


def section_slacks(section, corner, delay):
    slacks = []
    for line in section.splitlines():
        if "slack" in line:
            found = SLACK.match(line)
            if not found:
                raise FlowError(f"unparsed slack line at corner {corner}: {line.strip()!r}")
            value, violated = float(found.group(1)), found.group(2) == "VIOLATED"
            if found.group(1).startswith("-") != violated:
                raise FlowError(f"slack {value} marked {found.group(2)} at corner {corner}")

            # A miss smaller than the printed digits reads -0.0000 and must still fail a row at 0.
            if violated and value == 0:
                value = -0.5 * 10 ** -len(found.group(1).split(".")[1])
            slacks.append(value)
        elif line.startswith("Corner:") and line.split()[1:] != [corner]:
            raise FlowError(f"a path of {line.strip()!r} in the section of corner {corner}")
        elif line.startswith("Path Type:") and line.split()[2:] != [delay]:
            raise FlowError(f"a path of {line.strip()!r} in the {delay} section of corner {corner}")
        elif "No paths found" in line:
            raise FlowError(f"no constrained {delay} path at corner {corner}")
    if not slacks:
        raise FlowError(f"no slack in the {delay} section of corner {corner}")
    return slacks


def route_violations(route_log, drc_report):
    """Detailed-routing markers left at the end of routing plus nets that break the antenna rule."""
    counts = DRT_COUNT.findall(route_log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    if "Complete detail routing" not in route_log:
        raise FlowError("the route log does not reach the end of detailed routing")
    markers = int(counts[-1])

    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    other = [line for line in drc_report.splitlines()
             if line.strip() and not line.startswith(("violation type:", "\tsrcs:", "\tbbox", "  srcs:", "  bbox"))]
    if other:
        raise FlowError(f"unparsed line in the routing DRC report: {other[0]!r}")
    if listed != markers:
        raise FlowError(f"the route log counts {markers} violations and its DRC report lists {listed}")

    # The last antenna count is the flow's own check after routing.
    antennas = ANTENNA_NETS.findall(route_log)
    if not antennas:
        raise FlowError("the route log gives no antenna count")
    return markers + int(antennas[-1])


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def figures(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    setup, hold = worst_slacks(read(reports / "6_corners.rpt"))
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    return setup, hold, violations


def run_flow(work):
    # A previous run's reports must never be read as this one's.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's abc hangs under a long TMPDIR. The block has about 60 cells, so one core is enough.
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=os.environ.get("FLOW_CORES", "1"))
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    with open(work / "make.log", "w") as log:
        done = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode}, see {work / 'make.log'}")


def main():
    if not os.environ.get("FLOW_HOME"):
        print("run_flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow")
    work = folder / "orfs"
    try:
        run_flow(work)
        setup, hold, violations = figures(work)
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.5f}")
    print(f"hold_slack_ns = {hold:.5f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
