#!/usr/bin/env python3
"""Controller through the OpenROAD flow"""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchutil import Progress, cpu_seconds  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "wiska_controller"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CLOCKS = ("clk_logic", "clk_cnt")
CHECKS = ("setup", "hold")

SLACK_LINE = re.compile(r"^slack (setup|hold) (\S+) (\S+) (\S+)$")
COUNT_LINE = re.compile(r"^(unconstrained_endpoints|open_nets) (\d+)$")
STAGE_LINE = re.compile(r"^Running \S+, stage (\S+)")
BBOX_LINE = re.compile(r"^\s*bbox = .* on Layer \S+")


class FlowError(RuntimeError):
    pass


progress = Progress("flow")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def parse_figures(text, corners=CORNERS, clocks=CLOCKS):
    """Slacks by (check, corner, clock) and the two counts of the flow's figures report."""
    slacks = {}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        slack = SLACK_LINE.match(line)
        count = COUNT_LINE.match(line)
        if slack:
            check, corner, clock, value = slack.groups()
            if value == "none":
                raise FlowError(f"no {check} path is timed to {clock} at the {corner} corner")
            try:
                seconds = float(value)
            except ValueError:
                raise FlowError(f"line {number} of the figures report has no number: {line}") from None
            if not math.isfinite(seconds):
                raise FlowError(f"line {number} of the figures report has no finite slack: {line}")
            slacks[(check, corner, clock)] = seconds
        elif count:
            counts[count.group(1)] = int(count.group(2))
        else:
            raise FlowError(f"line {number} of the figures report is not understood: {line}")

    # Require every corner and clock domain
    for check in CHECKS:
        for corner in corners:
            for clock in clocks:
                if (check, corner, clock) not in slacks:
                    raise FlowError(f"the figures report lacks the {check} slack of {clock} at {corner}")
    for name in ("unconstrained_endpoints", "open_nets"):
        if name not in counts:
            raise FlowError(f"the figures report lacks {name}")
    return slacks, counts


def worst_slack(slacks, check):
    """The least slack of one check over every corner and clock."""
    values = [value for (kind, _, _), value in slacks.items() if kind == check]
    if not values:
        raise FlowError(f"no {check} slack to judge")
    return min(values)


def count_drc_markers(text):
    """Markers in the detailed router's DRC report. An empty report is a clean route."""
    markers = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    boxes = sum(1 for line in text.splitlines() if BBOX_LINE.match(line))
    if markers != boxes:
        raise FlowError(f"the DRC report has {markers} violation types against {boxes} boxes")
    if markers == 0 and text.strip():
        raise FlowError("the DRC report has text but no violation in the router's format")
    return markers


def parse_route_metrics(text):
    """DRC markers and antenna nets that the detailed route stage recorded, its final check last."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("the route metrics are not a JSON object")
    found = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"the route metrics have no count {key}")
        found[key] = value
    return found["detailedroute__route__drc_errors"], found["detailedroute__antenna__violating__nets"]


def run_flow(work):
    """Run the flow script, log it, and report each stage as it starts."""
    work.mkdir(parents=True, exist_ok=True)
    log_path = work / "flow.log"
    environment = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "2"))
    with open(log_path, "w") as log:
        process = subprocess.Popen(["bash", str(FLOW_SCRIPT), str(work / "orfs")], cwd=ROOT, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = STAGE_LINE.match(line)
            if stage:
                progress(f"stage {stage.group(1)}")
        process.wait()
    if process.returncode != 0:
        tail = "\n".join(read_text(log_path).splitlines()[-20:])
        raise FlowError(f"the flow script exited with {process.returncode}, see {log_path}\n{tail}")
    return work / "orfs"


def measure(orfs):
    reports = orfs / "reports" / PLATFORM / DESIGN / "base"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"

    slacks, counts = parse_figures(read_text(reports / "6_figures.rpt"))
    markers = count_drc_markers(read_text(reports / "5_route_drc.rpt"))
    recorded_markers, antenna_nets = parse_route_metrics(read_text(logs / "5_2_route.json"))
    if recorded_markers != markers:
        raise FlowError(f"the DRC report has {markers} markers and the route metrics {recorded_markers}")

    for (check, corner, clock), value in sorted(slacks.items()):
        progress(f"{check} slack {value:.3f} ns, {clock} at {corner}")
    progress(f"{markers} DRC markers, {antenna_nets} antenna nets, {counts['open_nets']} open nets")
    return {
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "violations": markers + antenna_nets + counts["open_nets"],
        "unconstrained_endpoints": counts["unconstrained_endpoints"],
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        progress(f"running the flow in {work}")
        figures = measure(run_flow(work))
    except FlowError as error:
        progress(str(error))
        return 1

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    print(f"unconstrained_endpoints = {figures['unconstrained_endpoints']}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if figures["unconstrained_endpoints"]:
        progress(f"{figures['unconstrained_endpoints']} endpoints are unconstrained")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
