#!/usr/bin/env python3
"""trugate_ctrl flow runner"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGE_DIR = Path("sky130hd") / "trugate_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Metrics whose counts are violations, by the flow's log that holds them.
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
)
FINISH_SLACKS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}

# The corner report is written to 4 decimals.
SLACK_TOLERANCE_NS = 1e-3

SECTION = re.compile(r"^Corner:\s+(\S+)\s+(\S+)\s*$")
GROUP_SLACK = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)\s*$")
STAGE = re.compile(r"^Running (\S+), stage (\S+)|^\S*synth\.sh \S*/(\w+)\.tcl")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def parse_corner_slack(text):
    """Return {corner: {check: worst slack in ns}} from the corner report."""
    slacks = {}
    section = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            corner, check = match.groups()
            if check not in CHECKS:
                raise FlowError(f"unknown check {check!r} in the corner report")
            if check in slacks.get(corner, {}):
                raise FlowError(f"{corner} {check} reported twice")
            section = (corner, check)
            slacks.setdefault(corner, {})[check] = None
            continue
        if section is None or not line.strip() or line.startswith("-") or line.startswith("Group"):
            continue
        match = GROUP_SLACK.match(line)
        if not match:
            raise FlowError(f"unreadable line in the corner report: {line!r}")
        corner, check = section
        slack = float(match.group(2))
        previous = slacks[corner][check]
        slacks[corner][check] = slack if previous is None else min(previous, slack)
    for corner in CORNERS:
        for check in CHECKS:
            if slacks.get(corner, {}).get(check) is None:
                raise FlowError(f"no {check} slack for corner {corner}")
    return slacks


def worst_slack(slacks, check):
    return min(slacks[corner][check] for corner in CORNERS)


def count_route_drc(text):
    """Return the number of violations in the detailed router's DRC report."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type"))


def read_metrics(path, keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    values = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path} has no number for {key}")
        values[key] = value
    return values


def collect(reports, logs):
    """Return the flow's figures from its report and log folders."""
    reports, logs = Path(reports), Path(logs)

    # worst slack over both corners
    slacks = parse_corner_slack(read_text(reports / "6_corner_slack.rpt"))
    setup = worst_slack(slacks, "setup")
    hold = worst_slack(slacks, "hold")

    # Check the corner report against the flow's own worst slack, which
    # covers every corner at once.
    finish = read_metrics(logs / "6_report.json", FINISH_COUNTS + tuple(FINISH_SLACKS.values()))
    for check, value in (("setup", setup), ("hold", hold)):
        overall = finish[FINISH_SLACKS[check]]
        if abs(overall - value) > SLACK_TOLERANCE_NS:
            raise FlowError(f"{check} slack {value} by corner disagrees with {overall} overall")

    # count every violation
    route = read_metrics(logs / "5_2_route.json", ROUTE_COUNTS)
    drc = max(count_route_drc(read_text(reports / "5_route_drc.rpt")), route[ROUTE_COUNTS[0]])
    counts = [drc, route[ROUTE_COUNTS[1]]] + [finish[key] for key in FINISH_COUNTS]
    if any(count < 0 or count != int(count) for count in counts):
        raise FlowError(f"a violation count is not a count: {counts}")
    return {
        "violations": int(sum(counts)),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "slacks": slacks,
    }


def run_flow():
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")

    # start from an empty folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # run the stock flow, echoing each stage
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}"]
    print("$ " + " ".join(command), flush=True)
    with open(WORK / "flow.log", "w") as log, subprocess.Popen(
        command, cwd=WORK, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True
    ) as flow:
        for line in flow.stdout:
            log.write(line)
            match = STAGE.match(line)
            if match:
                print("stage " + (match.group(2) or match.group(3)), flush=True)
    if flow.returncode != 0:
        raise FlowError(f"the flow exited with {flow.returncode}, see {WORK / 'flow.log'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true", help="read the last run without running the flow")
    args = parser.parse_args(argv)
    try:
        if not args.reports_only:
            run_flow()
        figures = collect(WORK / "reports" / STAGE_DIR, WORK / "logs" / STAGE_DIR)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for corner in CORNERS:
        slack = figures["slacks"][corner]
        print(f"{corner} corner: setup {slack['setup']:.4f} ns, hold {slack['hold']:.4f} ns")
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
