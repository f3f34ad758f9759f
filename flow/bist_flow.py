#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
THREADS = 2

# slow with max RC and fast with min RC, as signoff extracts them
RC_CORNERS = {"slow": "max", "fast": "min"}
RC_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


def parse_make_variables(text, names):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^([A-Z_]+): (.*)$", line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2).strip()
    for name in names:
        if not found.get(name):
            raise FlowError(f"the flow does not set {name}")
    return found


def parse_route_violations(text):
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"route metrics unreadable: {error}") from error
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError("route metrics hold no violation count")
    return value


def parse_slack(text):
    slack = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("setup_slack", "hold_slack"):
            if fields[0] in slack:
                raise FlowError(f"{fields[0]} reported twice")
            try:
                value = float(fields[1])
            except ValueError as error:
                raise FlowError(f"unreadable {fields[0]}: {fields[1]}") from error
            # with nothing timed OpenSTA reports INF, or 1e30 and more unformatted
            if not math.isfinite(value) or abs(value) > UNTIMED_NS:
                raise FlowError(f"{fields[0]} is {fields[1]}, so nothing was timed")
            slack[fields[0]] = value
    for name in ("setup_slack", "hold_slack"):
        if name not in slack:
            raise FlowError(f"no {name} in the slack report")
    return slack["setup_slack"], slack["hold_slack"]


def worst(slacks):
    if not slacks:
        raise FlowError("no corner was timed")
    setup = min(setup for setup, hold in slacks.values())
    hold = min(hold for setup, hold in slacks.values())
    return setup, hold


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def run(command, log, cwd, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}:\n" + "\n".join(tail))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist_flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # a fresh flow each time, because make does not see edits to the configuration
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    for stale in work.glob("slack_*"):
        stale.unlink()

    # klayout, yosys and the image writer keep state under HOME and XDG_RUNTIME_DIR, so both move here
    home = work / "home"
    runtime = work / "runtime"
    home.mkdir(exist_ok=True)
    runtime.mkdir(mode=0o700, exist_ok=True)
    tools = dict(os.environ, HOME=str(home), XDG_RUNTIME_DIR=str(runtime))

    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    run(make, work / "flow.log", work, tools)

    names = ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE"]
    printed = subprocess.run(make + [f"print-{name}" for name in names], cwd=work, env=tools,
                             capture_output=True, text=True)
    if printed.returncode != 0:
        raise FlowError(f"make could not print the flow variables: {printed.stderr.strip()}")
    variables = parse_make_variables(printed.stdout, names)

    violations = parse_route_violations(read_report(Path(variables["LOG_DIR"]) / "5_2_route.json"))

    slacks = {}
    for corner, rc in RC_CORNERS.items():
        env = dict(tools,
                   BIST_CORNER=corner,
                   BIST_LIB_FILES=variables[f"{corner.upper()}_LIB_FILES"],
                   BIST_ODB=str(Path(variables["RESULTS_DIR"]) / "6_final.odb"),
                   BIST_RC_RULES=str(Path(pdk_root) / RC_RULES.format(rc)),
                   BIST_SDC_FILE=variables["SDC_FILE"],
                   BIST_SPEF=str(work / f"slack_{corner}.spef"),
                   BIST_REPORT=str(work / f"slack_{corner}.rpt"),
                   BIST_PATHS=str(work / f"slack_{corner}_paths.rpt"))
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(FLOW / "report_slack.tcl")],
            work / f"slack_{corner}.log", work, env)
        slacks[corner] = parse_slack(read_report(work / f"slack_{corner}.rpt"))

    for corner, (setup, hold) in slacks.items():
        print(f"corner {corner} ({RC_CORNERS[corner]} RC): setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    setup, hold = worst(slacks)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"bist_flow: {error}", file=sys.stderr)
        sys.exit(1)
