#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py : trim register through the stock OpenROAD flow
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

CONFIG        = ROOT / "logic" / "config.mk"
DESIGN        = "ishrms_trim"
PLATFORM      = "ihp-sg13g2"
VARIANT       = "base"
NETLIST       = "ishrms_trim.v"
CORNERS       = ("slow", "fast")
DELAYS        = {"max": "setup", "min": "hold"}
CORES         = 2
AGREEMENT_NS  = 1e-3
TAIL_LINES    = 20

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ATTRIBUTE  = re.compile(r"^\s*\(\*.*\*\)\s*$")
SECTION    = re.compile(r"^corner (\S+) (max|min)$")
GROUP      = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
RULE       = re.compile(r"^-+$")


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Flow run
# ---------------------------------------------------------------------------

def flow_home():
    home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    if not (home / "Makefile").is_file():
        raise FlowError(f"{home}: no ORFS Makefile")
    return home


def stage_folder(work, kind):
    return work / kind / PLATFORM / DESIGN / VARIANT


def run_make(work, target, cores, log_path):
    home = flow_home()
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_HOME={home}", f"NUM_CORES={cores}", target]
    environment = dict(os.environ, FLOW_HOME=str(home), PDK_ROOT=os.environ.get("PDK_ROOT") or "/opt/pdk")
    start = time.monotonic()
    with open(log_path, "w") as log:
        run = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    seconds = time.monotonic() - start
    if run.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-TAIL_LINES:]
        raise FlowError(f"make {target} exited with {run.returncode}, see {log_path}:\n" + "\n".join(tail))
    return seconds


def clean_netlist(source, target):
    """The flow's netlist without Yosys attributes, which carry the clone's absolute paths."""
    if not source.is_file():
        raise FlowError(f"{source}: missing")
    lines = [line for line in source.read_text().splitlines() if not ATTRIBUTE.match(line)]
    if not any(line.startswith(f"module {DESIGN}(") for line in lines):
        raise FlowError(f"{source}: no module {DESIGN}")
    target.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

def metric(path, name):
    try:
        metrics = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"{path}: cannot read ({error})") from None
    if name not in metrics:
        raise FlowError(f"{path}: no metric {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {name} = {value!r}")
    return value


def route_violations(log_path, metrics_path):
    """DRC violations after the last detailed routing pass, and antenna nets."""
    if not log_path.is_file():
        raise FlowError(f"{log_path}: missing")
    counts = VIOLATIONS.findall(log_path.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"{log_path}: no violation count from detailed routing")
    drc = int(counts[-1])
    recorded = metric(metrics_path, "detailedroute__route__drc_errors")
    if recorded != drc:
        raise FlowError(f"{metrics_path}: {recorded} DRC errors against {drc} in {log_path.name}")
    antenna = metric(metrics_path, "detailedroute__antenna__violating__nets")
    if antenna < 0:
        raise FlowError(f"{metrics_path}: antenna check did not run")
    return drc, int(antenna)


def corner_slacks(report_path):
    """Worst slack of each corner and delay from the slack_only report."""
    if not report_path.is_file():
        raise FlowError(f"{report_path}: missing")
    slacks = {}
    section = None
    for number, line in enumerate(report_path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or RULE.match(line) or line.split() == ["Group", "Slack"]:
            continue
        match = SECTION.match(line)
        if match:
            section = (match.group(1), match.group(2))
            if section in slacks:
                raise FlowError(f"{report_path}:{number}: corner {section[0]} {section[1]} repeated")
            slacks[section] = []
            continue
        match = GROUP.match(line)
        if match is None or section is None:
            raise FlowError(f"{report_path}:{number}: unread line '{line}'")
        slacks[section].append(float(match.group(2)))

    worst = {}
    for corner in CORNERS:
        for delay in DELAYS:
            groups = slacks.get((corner, delay))
            if not groups:
                raise FlowError(f"{report_path}: no {delay} slack at corner {corner}")
            worst[corner, delay] = min(groups)
    return worst


def worst_slacks(report_path, metrics_path):
    """Worst setup and hold slack over the corners, held against the flow's own metrics."""
    per_corner = corner_slacks(report_path)
    worst = {}
    for delay, check in DELAYS.items():
        worst[check] = min(per_corner[corner, delay] for corner in CORNERS)
        recorded = metric(metrics_path, f"finish__timing__{check}__ws")
        if abs(recorded - worst[check]) > AGREEMENT_NS:
            raise FlowError(f"{metrics_path}: {check} slack {recorded} against {worst[check]} "
                            f"in {report_path.name}")
    return worst, per_corner


# ---------------------------------------------------------------------------
# Modes
# ---------------------------------------------------------------------------

def fresh_work(out):
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    return work


def synthesis(out, cores):
    work = fresh_work(out)
    seconds = run_make(work, "synth", cores, out / "synth.log")
    clean_netlist(stage_folder(work, "results") / "1_2_yosys.v", out / NETLIST)
    print(f"# synthesis in {seconds:.0f} s, netlist {out / NETLIST}")
    return 0


def implementation(out, cores):
    work = fresh_work(out)
    seconds = run_make(work, "finish", cores, out / "flow.log")
    clean_netlist(stage_folder(work, "results") / "1_2_yosys.v", out / NETLIST)

    logs = stage_folder(work, "logs")
    drc, antenna = route_violations(logs / "5_2_route.log", logs / "5_2_route.json")
    worst, per_corner = worst_slacks(stage_folder(work, "reports") / "6_corner_slack.rpt",
                                     logs / "6_report.json")

    print(f"# flow to finish in {seconds:.0f} s on {cores} cores, work folder {work}")
    print(f"# detailed routing: {drc} DRC violations, {antenna} nets with antenna violations")
    for corner in CORNERS:
        print(f"# {corner}: setup {per_corner[corner, 'max']:.4f} ns, hold {per_corner[corner, 'min']:.4f} ns")
    print(f"route_violations = {drc + antenna}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Run the trim register through the stock ORFS flow.")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--synth-only", action="store_true", help=f"stop after synthesis, netlist in OUT/{NETLIST}")
    parser.add_argument("--cores", type=int, default=CORES)
    arguments = parser.parse_args()

    out = arguments.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if out is None:
        raise FlowError("give --out or set SIGNOFF_DIR")
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    if arguments.synth_only:
        return synthesis(out, arguments.cores)
    return implementation(out, arguments.cores)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
