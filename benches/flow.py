#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "flow", "hoiru_counter")
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2


class ReportError(Exception):
    pass


# REPORTS
def number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what} not found exactly once")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"{what} reads {found[0]}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} reads {found[0]}, so nothing was measured")
    return value


def drc_violations(text):
    lines = [line for line in text.splitlines() if line.strip()]
    count = sum(line.startswith("violation type:") for line in lines)
    boxes = sum(line.lstrip().startswith("bbox = ") for line in lines)
    stray = [line for line in lines if not (line.startswith("violation type:") or line[0].isspace())]
    if stray or boxes != count:
        raise ReportError("detailed-route DRC report is garbled")
    return count


def antenna_violations(log):
    return int(number(r"\[INFO ANT-0002\] Found (\d+) net violations", log, "antenna net count"))


def unrouted_nets(log):
    return int(number(r"^unrouted nets (\d+)$", log, "unrouted net count"))


def core_area(log):
    area = number(r"^core area (\S+) um2$", log, "core area")
    if area <= 0:
        raise ReportError(f"core area of {area} um2")
    return area


def corner_slacks(log):
    if number(r"^Found (\d+) unannotated drivers", log, "parasitic annotation"):
        raise ReportError("nets without parasitics")
    # OpenSTA prints INF where no path is constrained.
    return (number(r"^worst slack max (\S+)$", log, "worst setup slack"),
            number(r"^worst slack min (\S+)$", log, "worst hold slack"))


def worst_slacks(logs):
    if not logs:
        raise ReportError("no corner was timed")
    setup, hold = zip(*(corner_slacks(log) for log in logs))
    return min(setup), min(hold)


# RUNS
def run(command, folder, log_path, env=None):
    with open(log_path, "w") as log:
        done = subprocess.run(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise ReportError(f"{os.path.basename(command[0])} stopped with status {done.returncode}, see {log_path}")
    with open(log_path) as log:
        return log.read()


def read(path):
    with open(path) as report:
        return report.read()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReportError("FLOW_HOME is not set")
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    work_home = os.path.join(work, "orfs")
    shutil.rmtree(work_home, ignore_errors=True)
    os.makedirs(work_home)

    # FLOW
    # make runs in the work folder, never in FLOW_HOME, because extraction writes its .totCap
    # file into the current folder.
    run(["make", "-f", os.path.join(flow_home, "Makefile"),
         "DESIGN_CONFIG=" + os.path.join(DESIGN, "config.mk"),
         "WORK_HOME=" + work_home, f"NUM_CORES={CORES}"],
        work_home, os.path.join(work, "flow.log"))

    results = os.path.join(work_home, "results", PLATFORM, "hoiru_counter", "base")
    reports = os.path.join(work_home, "reports", PLATFORM, "hoiru_counter", "base")
    for name in ("6_final.odb", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise ReportError(f"{name} is missing")

    # TIMING
    # Both corners read the flow's one extraction, made with the platform's nominal rules.
    logs = {}
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ,
                   HOIRU_ODB=os.path.join(results, "6_final.odb"),
                   HOIRU_SPEF=os.path.join(results, "6_final.spef"),
                   HOIRU_SDC=os.path.join(DESIGN, "constraint.sdc"),
                   HOIRU_LIBERTY=os.path.join(flow_home, "platforms", PLATFORM, "lib", liberty))
        logs[corner] = run(["openroad", "-exit", "-no_init", "-threads", str(CORES),
                            os.path.join(DESIGN, "timing.tcl")],
                           work, os.path.join(work, f"timing_{corner}.log"), env)

    layout = logs["slow"]
    violations = (drc_violations(read(os.path.join(reports, "5_route_drc.rpt")))
                  + antenna_violations(layout) + unrouted_nets(layout))
    setup, hold = worst_slacks(list(logs.values()))
    area = core_area(layout)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"core_area_um2 = {area:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError) as error:
        print(f"no figure: {error}")
        sys.exit(1)
