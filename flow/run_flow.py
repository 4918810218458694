#!/usr/bin/env python3
# Hawtrak trim register flow

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DEFAULT_WORK = ROOT / "build" / "flow"
NUM_CORES = 4
FLOW_TIMEOUT_S = 3600
STA_TIMEOUT_S = 600
DERATE = 0.05
FLOW_VARIABLES = ("CORNERS", "RESULTS_DIR", "LOG_DIR", "REPORTS_DIR")


class FlowError(Exception):
    pass


# Report parsing

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    return path.read_text(errors="replace")


def worst_slack(text, kind):
    found = re.findall(rf"(?m)^worst slack {kind} (\S+)\s*$", text)
    if len(found) != 1:
        raise FlowError(f"{len(found)} 'worst slack {kind}' lines in the timing report, expected 1")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"unreadable worst {kind} slack '{found[0]}'") from None
    if not math.isfinite(value):
        raise FlowError(f"worst {kind} slack is {found[0]}, so no path is timed")
    return value


def worse_slack(slacks):
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


def route_violations(route_log, drc_report):
    # The router prints a count after every pass, so the last one is the final state.
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    markers = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    if drc_report.strip() and not markers:
        raise FlowError("the route DRC report holds text but no violation entries")
    return max(int(counts[-1]), markers)


def constraint_problems(text):
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if lines:
        raise FlowError(f"check_setup is not clean: {lines[0]}")


def flow_variables(text):
    values = {}
    for name in FLOW_VARIABLES:
        found = re.findall(rf"(?m)^{name}: (.*?)\s*$", text)
        if len(found) != 1 or not found[0]:
            raise FlowError(f"the flow does not report {name}")
        values[name] = found[0]
    return values


# Tool runs

def run_tool(command, log, timeout, cwd=ROOT, env=None):
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{Path(command[0]).name} ran longer than {timeout} s, see {log}") from None
    return done.returncode


def last_lines(path, count=5):
    lines = [line.strip() for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    return " / ".join(lines[-count:]) or "no output"


def required_folder(variable):
    value = os.environ.get(variable)
    if not value or not Path(value).is_dir():
        raise FlowError(f"{variable} is not set to a folder")
    return Path(value)


def make_command(flow_home, work_home, *targets):
    return [
        "make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}",
        f"NUM_CORES={NUM_CORES}", *targets,
    ]


def sta_script(library, odb, spef, report, checks):
    derate = (
        f"set_timing_derate -early -cell_delay {1 - DERATE}\n"
        f"set_timing_derate -late -cell_delay {1 + DERATE}\n"
        f"set_timing_derate -early -net_delay {1 - DERATE}\n"
        f"set_timing_derate -late -net_delay {1 + DERATE}\n"
    )
    return (
        f"read_liberty {library}\n"
        f"read_db {odb}\n"
        f"read_sdc {SDC}\n"
        f"read_spef {spef}\n"
        "set_propagated_clock [all_clocks]\n"
        f"{derate}"
        f"tee -file {checks} {{check_setup -verbose}}\n"
        f"tee -file {report} {{report_worst_slack -max -digits 4}}\n"
        f"tee -append -file {report} {{report_worst_slack -min -digits 4}}\n"
        f"tee -append -file {report} {{report_checks -path_delay min_max -group_path_count 3 -digits 4}}\n"
    )


def time_corner(corner, library, odb, spef, work):
    script = work / f"sta_{corner}.tcl"
    report = work / f"sta_{corner}.rpt"
    log = work / f"sta_{corner}.log"
    checks = work / f"sta_{corner}_checks.rpt"
    report.unlink(missing_ok=True)
    checks.unlink(missing_ok=True)
    script.write_text(sta_script(library, odb, spef, report, checks))
    status = run_tool(["openroad", "-no_init", "-exit", str(script)], log, STA_TIMEOUT_S)
    text = read_report(log)
    if status != 0 or re.search(r"(?m)^(\[ERROR|Error)", text):
        raise FlowError(f"timing at the {corner} corner failed: {last_lines(log)}")
    constraint_problems(read_report(checks))
    report_text = read_report(report)
    return worst_slack(report_text, "max"), worst_slack(report_text, "min")


def run():
    # check the inputs
    flow_home = required_folder("FLOW_HOME")
    required_folder("PDK_ROOT")
    for path in (CONFIG, SDC, ROOT / "rtl" / "hawtrak_trim.sv"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir).resolve() if signoff_dir else DEFAULT_WORK
    work_home = work / "orfs"
    if work_home.exists():
        shutil.rmtree(work_home)
    work_home.mkdir(parents=True)

    # ask the flow for its corners and folders
    query_log = work / "flow_variables.log"
    corners_query = ["print-CORNERS", "print-RESULTS_DIR", "print-LOG_DIR", "print-REPORTS_DIR"]
    if run_tool(make_command(flow_home, work_home, "-s", *corners_query), query_log, 120) != 0:
        raise FlowError(f"the flow does not read {CONFIG}: {last_lines(query_log)}")
    variables = flow_variables(read_report(query_log))
    corners = variables["CORNERS"].split()
    library_query = [f"print-{corner.upper()}_LIB_FILES" for corner in corners]
    if run_tool(make_command(flow_home, work_home, "-s", *library_query), query_log, 120) != 0:
        raise FlowError(f"the flow does not list its corner libraries: {last_lines(query_log)}")
    query_text = read_report(query_log)
    libraries = {}
    for corner in corners:
        found = re.findall(rf"(?m)^{corner.upper()}_LIB_FILES: (\S+)\s*$", query_text)
        if len(found) != 1 or not Path(found[0]).is_file():
            raise FlowError(f"the {corner} corner does not name exactly one Liberty file that exists")
        libraries[corner] = found[0]
    print(f"flow in {work_home}, corners {' '.join(corners)}, {NUM_CORES} cores", flush=True)

    # run the stock flow to the final database
    make_log = work / "flow_make.log"
    started = time.monotonic()
    status = run_tool(make_command(flow_home, work_home), make_log, FLOW_TIMEOUT_S)
    elapsed = time.monotonic() - started
    if status != 0:
        raise FlowError(f"the flow stopped with status {status} after {elapsed:.0f} s: {last_lines(make_log)}")
    print(f"flow finished in {elapsed:.0f} s", flush=True)
    results = Path(variables["RESULTS_DIR"])
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path.name}")

    # time each corner on its own
    setup = {}
    hold = {}
    for corner in corners:
        setup[corner], hold[corner] = time_corner(corner, libraries[corner], odb, spef, work)
        print(f"{corner} corner: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns", flush=True)
    setup_corner, setup_slack = worse_slack(setup)
    hold_corner, hold_slack = worse_slack(hold)
    print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner", flush=True)

    # count what the router left
    route_log = read_report(Path(variables["LOG_DIR"]) / "5_2_route.log")
    drc_report = read_report(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt")
    violations = route_violations(route_log, drc_report)
    return setup_slack, hold_slack, violations


def main():
    try:
        setup_slack, hold_slack, violations = run()
    except FlowError as error:
        reason = str(error).replace("=", " ")
        print(f"flow failed: {reason}", file=sys.stderr, flush=True)
        return 1
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
