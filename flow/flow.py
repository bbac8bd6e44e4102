#!/usr/bin/env python3
# Stock OpenROAD flow of the control logic

import os
import shutil
import subprocess
import sys
import time

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW_DIR)
sys.path.insert(0, FLOW_DIR)

import flow_report  # noqa: E402

DESIGN = "avequad_ctrl"
PLATFORM = "sky130hd"
WORK = os.path.join(ROOT, "build", "flow")
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORES = 2
TAIL_LINES = 40


def fail(message):
    print(f"flow: error: {message}", flush=True)
    sys.exit(1)


def tail(path, count=TAIL_LINES):
    with open(path, encoding="utf-8", errors="replace") as handle:
        return "".join(handle.readlines()[-count:])


def make_command(flow_home, *targets, **variables):
    command = [
        "make", "-f", os.path.join(flow_home, "Makefile"),
        f"DESIGN_CONFIG={os.path.join(FLOW_DIR, 'config.mk')}",
        f"WORK_HOME={WORK}",
    ]
    command += [f"{name}={value}" for name, value in variables.items()]
    return command + list(targets)


def run_logged(command, log_path, what):
    with open(log_path, "a", encoding="utf-8") as log:
        log.write(f"\n$ {' '.join(command)}\n")
        log.flush()
        result = subprocess.run(command, cwd=WORK, stdout=log, stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        print(tail(log_path), end="", flush=True)
        fail(f"{what} exited with {result.returncode} (log {os.path.relpath(log_path, ROOT)})")


def main():
    start = time.monotonic()

    # Check the tools and the kit
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail(f"no OpenROAD-flow-scripts Makefile in {flow_home}")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")

    # Start from an empty work folder
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(os.path.join(WORK, folder), ignore_errors=True)
    os.makedirs(WORK, exist_ok=True)
    log_path = os.path.join(WORK, "flow.log")
    open(log_path, "w", encoding="utf-8").close()

    # Run the stock flow stage by stage
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        run_logged(make_command(flow_home, stage, NUM_CORES=CORES), log_path, f"stage {stage}")

    # Time the routed database at both corners
    print("flow: final timing at slow and fast", flush=True)
    timing_log = os.path.join(WORK, "final_timing.log")
    open(timing_log, "w", encoding="utf-8").close()
    run_logged(
        make_command(flow_home, "run", NUM_CORES=CORES,
                     RUN_SCRIPT=os.path.join(FLOW_DIR, "final_timing.tcl"),
                     RUN_LOG_NAME_STEM="final_timing"),
        timing_log, "final timing")

    # Read the figures
    results = os.path.join(WORK, "results", PLATFORM, DESIGN, "base")
    logs = os.path.join(WORK, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(WORK, "reports", PLATFORM, DESIGN, "base")
    try:
        flow_report.check_derate(flow_report.read_text(os.path.join(results, "6_final.sdc")))
        slacks = flow_report.parse_timing(flow_report.read_text(timing_log))
        count = flow_report.violations(os.path.join(reports, "5_route_drc.rpt"),
                                       os.path.join(logs, "5_2_route.json"))
        design = flow_report.design_figures(flow_report.read_text(os.path.join(logs, "6_report.json")))
    except flow_report.FlowReportError as error:
        fail(str(error))

    # Print the figures
    children = os.times()
    cpu = children.children_user + children.children_system
    for corner in flow_report.CORNERS:
        for check in flow_report.CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")
    print(f"setup_slack_ns = {flow_report.worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {flow_report.worst(slacks, 'hold'):.4f}")
    print(f"violations = {count}")
    print(f"cells = {design['cells']:.0f}")
    print(f"area_um2 = {design['area_um2']:.1f}")
    print(f"utilisation_pct = {design['utilisation_pct']:.1f}")
    print(f"flow_cores = {CORES}")
    print(f"flow_cpu_s = {cpu:.1f}")
    print(f"flow_wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    main()
