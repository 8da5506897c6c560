# ------------------------------------------------------------------------------
# flow.py    pll_ctrl through OpenROAD, slack and violations
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from benches.spice import ROOT

CONFIG       = ROOT / "flow" / "config.mk"
DESIGN       = "pll_ctrl"
PLATFORM     = "ihp-sg13g2"
CORNERS      = ("slow", "fast")
THREADS      = 2
TOLERANCE_NS = 0.0006               # report_checks prints four decimals

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} reads {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} reads {text!r}")
    return value


SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
CHECKS = {"setup": "max", "hold": "min"}


def parse_corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack in ns by corner, from 6_corner_slack.rpt.

    Each section holds report_checks paths, one for each path group, under a
    line 'corner NAME CHECK'; its worst path is the corner's worst."""
    sections, current = {}, None
    for line in text.splitlines():
        header = re.match(r"^corner (\S+) (setup|hold)\s*$", line)
        if header:
            current = header.groups()
            if current in sections:
                raise FlowError(f"{current[1]} of corner {current[0]} is reported twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
        elif line.strip():
            raise FlowError(f"unread line ahead of the first corner: {line.strip()!r}")

    slacks = {}
    for (corner, check), lines in sections.items():
        if corner not in corners:
            raise FlowError(f"corner {corner} is not one of the flow's")
        slacks.setdefault(corner, {})[check] = _section_slack(lines, corner, check)
    for corner in corners:
        for check in CHECKS:
            if check not in slacks.get(corner, {}):
                raise FlowError(f"no {check} paths for corner {corner}")
    return slacks


def _section_slack(lines, corner, check):
    starts = sum(1 for line in lines if line.startswith("Startpoint:"))
    kinds = [line.split(":", 1)[1].strip() for line in lines if line.startswith("Path Type:")]
    named = [line.split(":", 1)[1].strip() for line in lines if line.startswith("Corner:")]
    values = []
    for line in lines:
        found = SLACK.match(line)
        if found:
            value = _number(found.group(1), f"{check} slack of corner {corner}")
            if (value < 0) != (found.group(2) == "VIOLATED"):
                raise FlowError(f"{check} slack {value} of corner {corner} is marked {found.group(2)}")
            values.append(value)
    where = f"{check} paths of corner {corner}"
    if not values:
        raise FlowError(f"no slack in the {where}")
    if not starts == len(kinds) == len(named) == len(values):
        raise FlowError(f"the {where} hold {starts} start points, {len(kinds)} path types, "
                        f"{len(named)} corners and {len(values)} slacks")
    if set(kinds) != {CHECKS[check]} or set(named) != {corner}:
        raise FlowError(f"the {where} include paths of type {sorted(set(kinds))} at {sorted(set(named))}")
    return min(values)


def worst_slack(slacks):
    """The least setup and hold slack over the corners, with the corner of each."""
    worst = {}
    for check in CHECKS:
        corner = min(slacks, key=lambda name: slacks[name][check])
        worst[check] = (slacks[corner][check], corner)
    return worst


def parse_finish_metrics(text):
    """Worst setup and hold slack over the corners from 6_report.json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as problem:
        raise FlowError(f"6_report.json is no JSON: {problem}") from None
    if not isinstance(metrics, dict):
        raise FlowError("6_report.json is no table of metrics")
    found = {}
    for check in CHECKS:
        value = metrics.get(f"finish__timing__{check}__ws")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise FlowError(f"6_report.json reads the worst {check} slack as {value!r}")
        found[check] = float(value)
    return found


DRC_LINES = (re.compile(r"^\s*violation type:\s*\S.*$"),
             re.compile(r"^\s*srcs:.*$"),
             re.compile(rf"^\s*bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+\s*$"))


def parse_drc(text):
    """Count of violations in the detailed router's 5_route_drc.rpt."""
    count, expected = 0, 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if DRC_LINES[0].match(line):
            if expected not in (0, 2, 3):
                raise FlowError(f"unfinished violation before {line.strip()!r}")
            count += 1
            expected = 1
        elif expected in (1, 2) and DRC_LINES[expected].match(line):
            expected += 1
        else:
            raise FlowError(f"unread line in the DRC report: {line.strip()!r}")
    if expected in (1, 2):
        raise FlowError("the DRC report ends inside a violation")
    return count


def parse_router_violations(log):
    """The detailed router's own count after its last iteration."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.M)
    if not found:
        raise FlowError("the routing log reports no final violation count")
    return int(found[-1])


def parse_antenna(log):
    """Net and pin violations of the last check_antennas in the routing log."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", log, re.M)
    if not nets or not pins:
        raise FlowError("the routing log holds no antenna check")
    return int(nets[-1]), int(pins[-1])


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_flow(work, threads=THREADS):
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={home}",
               f"WORK_HOME={work}", f"NUM_CORES={threads}", "finish"]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit {done.returncode}; see {work / 'flow.log'}")
    return minutes


def _read(path):
    if not path.exists():
        raise FlowError(f"the flow wrote no {path.name}")
    return path.read_text(errors="replace")


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    if not (results / "6_final.odb").exists():
        raise FlowError("the flow wrote no 6_final.odb")

    slacks = parse_corner_slack(_read(reports / "6_corner_slack.rpt"))
    worst = worst_slack(slacks)
    finish = parse_finish_metrics(_read(logs / "6_report.json"))
    for check in CHECKS:
        if abs(finish[check] - worst[check][0]) > TOLERANCE_NS:
            raise FlowError(f"worst {check} slack of the corners ({worst[check][0]} ns) is not "
                            f"the {finish[check]} ns of 6_report.json")

    route_log = _read(logs / "5_2_route.log")
    drc = parse_drc(_read(reports / "5_route_drc.rpt"))
    if drc != parse_router_violations(route_log):
        raise FlowError(f"5_route_drc.rpt lists {drc} violations, the router counted "
                        f"{parse_router_violations(route_log)}")
    antenna_nets, antenna_pins = parse_antenna(route_log)
    return {"slacks": slacks, "worst": worst, "drc": drc,
            "antenna_nets": antenna_nets, "antenna_pins": antenna_pins}


def main():
    if len(sys.argv) > 1:
        work = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"
    work = work.resolve()
    minutes = run_flow(work)
    result = figures(work)
    for corner, values in result["slacks"].items():
        print(f"corner {corner}: setup {values['setup']:.4f} ns, hold {values['hold']:.4f} ns")
    print(f"detailed-route DRC {result['drc']}, antenna nets {result['antenna_nets']}, "
          f"antenna pins {result['antenna_pins']}")
    print(f"flow run time {minutes:.1f} min on {THREADS} threads")
    print(f"setup_slack_ns = {result['worst']['setup'][0]:.4f}")
    print(f"hold_slack_ns = {result['worst']['hold'][0]:.4f}")
    print(f"violations = {result['drc'] + result['antenna_nets']}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as problem:
        print(f"flow failed: {problem}", file=sys.stderr)
        sys.exit(1)
