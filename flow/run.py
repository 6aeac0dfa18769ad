#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = Path(__file__).resolve().parent
DESIGN = "eldcol_bist"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SOURCES = [
    ROOT / "rtl" / "eldcol_bist.sv",
    FLOW / "config.mk",
    FLOW / "eldcol_bist.sdc",
    FLOW / "post_cts.tcl",
    FLOW / "post_grt.tcl",
    FLOW / "corner_slack.tcl",
]
DERATES = {"set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"}
FLOW_FOLDERS = ("design", "logs", "objects", "reports", "results")

# OpenSTA gives 1e30 when no path reaches a check
UNTIMED_NS = 1e6
# the stock report keeps full precision, the corner report four digits
AGREEMENT_NS = 0.001


class FlowError(Exception):
    pass


def last_count(log, tag, pattern, what):
    # take the last line with the tag, so that a garbled final count never falls back to an earlier pass
    lines = [(number, line) for number, line in enumerate(log.splitlines()) if line.startswith(tag)]
    if not lines:
        raise FlowError(f"the route log has no {what}")
    number, line = lines[-1]
    found = re.fullmatch(pattern, line.strip())
    if not found:
        raise FlowError(f"unreadable {what} in the route log: {line!r}")
    return number, int(found.group(1))


def route_violations(log):
    drc_line, drc = last_count(log, "[INFO DRT-0199]", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                               "detailed-route violation count")
    antenna_line, antenna = last_count(log, "[INFO ANT-0002]", r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                                       "antenna check")

    # the antenna count must come from the check after the last routing pass
    if antenna_line < drc_line:
        raise FlowError("the route log has no antenna check after the last routing pass")
    return drc + antenna


def slack_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"unreadable slack {text!r} in {where}") from None
    if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
        raise FlowError(f"no timed path behind slack {text!r} in {where}")
    return value


def corner_slacks(report):
    lines = [line.split() for line in report.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "check", "slack_ns"]:
        raise FlowError("the corner report has no heading")

    slacks = {}
    for fields in lines[1:]:
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"unreadable line in the corner report: {' '.join(fields)!r}")
        corner, check, value = fields
        if (corner, check) in slacks:
            raise FlowError(f"{corner} {check} twice in the corner report")
        slacks[corner, check] = slack_number(value, "the corner report")

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"the corner report lacks {', '.join(missing)}")
    return {check: min(slacks[corner, check] for corner in CORNERS) for check in CHECKS}


def stock_slacks(metrics):
    try:
        values = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable final metrics: {error}") from None
    found = {}
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        if not isinstance(values, dict) or key not in values:
            raise FlowError(f"the final metrics lack {key}")
        found[check] = slack_number(str(values[key]), "the final metrics")
    return found


def check_derates(sdc):
    written = {" ".join(line.split()) for line in sdc.splitlines() if line.startswith("set_timing_derate")}
    if written != DERATES:
        raise FlowError(f"the final SDC holds derates {sorted(written)}, not {sorted(DERATES)}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(folder):
    variant = Path(PLATFORM) / DESIGN / "base"
    logs = folder / "logs" / variant
    reports = folder / "reports" / variant
    results = folder / "results" / variant

    violations = route_violations(read(logs / "5_2_route.log"))
    check_derates(read(results / "6_final.sdc"))
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    stock = stock_slacks(read(logs / "6_report.json"))

    for check in CHECKS:
        if abs(slacks[check] - stock[check]) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {slacks[check]} over the corners differs from the final report's {stock[check]}")
    return {"violations": violations, "setup_slack_ns": slacks["setup"], "hold_slack_ns": slacks["hold"]}


def run_folder(arguments):
    if len(arguments) > 1:
        raise FlowError("usage: run.py [RUN_FOLDER]; under signoff, SIGNOFF_DIR names the folder")
    place = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not place:
        raise FlowError("no run folder: give one, or set SIGNOFF_DIR")
    folder = Path(place).resolve()
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise FlowError(f"{folder} is in the repository outside build/")
    return folder


def stage(folder):
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    design = folder / "design"
    design.mkdir(parents=True)
    for source in SOURCES:
        if not source.is_file():
            raise FlowError(f"missing {source}")
        shutil.copy(source, design / source.name)
    return design / "config.mk"


def run_flow(folder, config):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"missing {makefile}")

    # yosys-abc needs a writable TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={config}", "finish"]
    log = folder / "flow.log"

    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                stdout=output, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    print(f"cpu time: {cpu:.1f} s, flow on {wall:.0f} s of wall time, log in {log}", file=sys.stderr)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log}")


def main(arguments):
    try:
        folder = run_folder(arguments)
        folder.mkdir(parents=True, exist_ok=True)
        run_flow(folder, stage(folder))
        found = figures(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
