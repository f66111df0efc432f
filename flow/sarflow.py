#!/usr/bin/env python3
# ==============================================================================
# sarflow.py : trim_sar through the kit's OpenROAD flow
# ==============================================================================
"""Run from the project root: python3 flow/sarflow.py WORKDIR

The stock flow of $FLOW_HOME takes flow/config.mk into WORKDIR/orfs. The
routed design is then timed once per corner with that corner's Liberty
alone, and its idle power taken at the typical Liberty.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
CORNER_SCRIPT = FLOW / "corner.tcl"

TIME_UNITS_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
FORMATS = {"route_violations": ".0f", "cells": ".0f", "area_um2": ".1f"}
FORMATS.update({f"{kind}_slack_{corner}_ns": ".3f" for kind in ("setup", "hold") for corner in ("slow", "fast")})
EXCLUDED_CLASSES = re.compile(r"\b(fill|tap|decap|endcap)\b", re.I)


class ReportError(ValueError):
    """A report is missing, or a section of it is missing or garbled."""


# ==============================================================================
# Report parsers
# ==============================================================================
def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ReportError(f"no {what} line")
    return int(found[-1])


def route_violations(route_log, drc_report):
    """Detailed-route violations plus antenna nets, after the last pass."""
    drc = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                     "detailed-route violation count")
    antenna = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$",
                         "antenna check")
    if not re.search(r"\[INFO DRT-0198\] Complete detail routing\.", route_log):
        raise ReportError("detailed routing did not complete")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != drc:
        raise ReportError(f"the route DRC report lists {listed} violations, the log {drc}")
    return drc + antenna


def cell_usage(text):
    """Standard cells and their area from the flow's cell type report,
    without fill, tap, decap and endcap cells."""
    head = text.rfind("Cell type report:")
    if head < 0:
        raise ReportError("no cell type report")
    rows = {}
    total = None
    for line in text[head:].splitlines()[1:]:
        match = re.match(r"^\s+(\S.*?)\s+(\d+)\s+([0-9.]+)\s*$", line)
        if not match:
            break
        name, count, area = match.group(1), int(match.group(2)), float(match.group(3))
        if name == "Total":
            total = (count, area)
            break
        rows[name] = (count, area)
    if total is None or not rows:
        raise ReportError("cell type report without its rows or total")
    if sum(count for count, _ in rows.values()) != total[0] \
            or abs(sum(area for _, area in rows.values()) - total[1]) > 0.01 * len(rows):
        raise ReportError("cell type rows do not add up to the total")
    kept = [value for name, value in rows.items() if not EXCLUDED_CLASSES.search(name)]
    return sum(count for count, _ in kept), sum(area for _, area in kept)


def time_unit_ns(text):
    match = re.search(r"^\s*time\s+1(ps|ns|us)\s*$", text, re.M)
    if not match:
        raise ReportError("no time unit in the report")
    return TIME_UNITS_NS[match.group(1)]


def section(text, command):
    """The lines that corner.tcl recorded under one command."""
    head = re.search(rf"^# {re.escape(command)}\s*$", text, re.M)
    if not head:
        raise ReportError(f"no {command} section")
    body = text[head.end():]
    end = re.search(r"^# ", body, re.M)
    return body[:end.start()] if end else body


def worst_slacks(text):
    """Setup (max) and hold (min) worst slack, in ns. An unclocked register or
    an unconstrained endpoint would leave paths out, so check_setup must be
    clean."""
    scale = time_unit_ns(text)
    if section(text, "check_setup -verbose").strip():
        raise ReportError("check_setup is not clean")
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"expected one worst slack {side} line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"worst slack {side} is {found[0]}") from None
        # an unconstrained design reports an infinite slack
        if not math.isfinite(value) or abs(value) >= 1e20:
            raise ReportError(f"worst slack {side} is {found[0]}, nothing timed")
        slacks[side] = value * scale
    return slacks["max"], slacks["min"]


def total_power_w(text):
    power = section(text, "report_power -digits 4")
    if "(Watts)" not in power:
        raise ReportError("power report without its unit")
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[0-9.]+%\s*$", power, re.M)
    if not match:
        raise ReportError("no total row in the power report")
    try:
        internal, switching, leakage, total = (float(value) for value in match.groups())
    except ValueError:
        raise ReportError("garbled total row in the power report") from None
    if abs(internal + switching + leakage - total) > 0.01 * abs(total) + 1e-15:
        raise ReportError("power total is not the sum of its parts")
    return total


def nominal_voltage(liberty_text):
    match = re.search(r"^\s*nom_voltage\s*:\s*([0-9.]+)\s*;", liberty_text, re.M)
    if not match:
        raise ReportError("no nom_voltage in the Liberty")
    return float(match.group(1))


# ==============================================================================
# Flow
# ==============================================================================
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "GNUMAKEFLAGS", "MAKELEVEL", "MAKEFILES", "MAKEOVERRIDES")


def orfs_command(flow_home, work_home, *targets):
    return ["make", "--no-print-directory", f"--file={flow_home}/Makefile",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}", "NUM_CORES=2", *targets]


def orfs_variables(flow_home, work_home, names, cwd, environment):
    result = subprocess.run(orfs_command(flow_home, work_home, *(f"print-{name}" for name in names)),
                            cwd=cwd, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"the flow's make could not be read:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(": ")
        if sep and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise RuntimeError(f"the flow sets no {', '.join(missing)}")
    return values


def run_logged(command, log, cwd, environment):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text().splitlines()[-25:]
        print("\n".join(tail), file=sys.stderr)
        raise RuntimeError(f"{command[0]} failed ({status}), see {log}")


def corner_report(task, liberty, results, work, openroad, environment):
    report = work / f"{task}_{Path(liberty).stem.split('__')[-1]}.rpt"
    settings = dict(environment, SARFLOW_ODB=str(results / "6_final.odb"),
                    SARFLOW_SPEF=str(results / "6_final.spef"), SARFLOW_LIBERTY=liberty,
                    SARFLOW_SDC=str(SDC), SARFLOW_REPORT=str(report), SARFLOW_TASK=task)
    if report.exists():
        report.unlink()
    run_logged([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(CORNER_SCRIPT)],
               report.with_suffix(".log"), work, settings)
    return report


def main(argv):
    if len(argv) != 2:
        print("usage: sarflow.py WORKDIR", file=sys.stderr)
        return 2
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("sarflow: FLOW_HOME does not hold the flow's Makefile", file=sys.stderr)
        return 1

    work = Path(argv[1]).resolve()
    work_home = work / "orfs"
    if work_home.exists():
        shutil.rmtree(work_home)
    work_home.mkdir(parents=True)

    # abc can hang on a long TMPDIR. The flow's make must not inherit the
    # flags of a make that runs this script: under make -j the stock flow
    # asks for 2_1_floorplan.sdc before the step that writes it.
    environment = {name: value for name, value in os.environ.items() if name not in MAKE_VARIABLES}
    environment["TMPDIR"] = "/tmp"
    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "OPENROAD_EXE",
             "SLOW_LIB_FILES", "FAST_LIB_FILES", "SARFLOW_TYPICAL_LIB"]

    # ------------------------------------------------------------------ flow
    # make runs in the work folder, so no step writes into FLOW_HOME
    started = time.monotonic()
    try:
        found = orfs_variables(flow_home, work_home, names, work, environment)
        run_logged(orfs_command(flow_home, work_home, "finish"), work / "orfs.log", work, environment)
    except RuntimeError as error:
        print(f"sarflow: {error}", file=sys.stderr)
        return 1
    flow_seconds = time.monotonic() - started
    results = Path(found["RESULTS_DIR"])
    logs = Path(found["LOG_DIR"])
    reports = Path(found["REPORTS_DIR"])

    # ------------------------------------------------------------------ timing and power
    corners = {"slow": found["SLOW_LIB_FILES"], "fast": found["FAST_LIB_FILES"]}
    for corner, liberty in corners.items():
        if len(liberty.split()) != 1:
            print(f"sarflow: the {corner} corner must have exactly one Liberty", file=sys.stderr)
            return 1
    try:
        timing = {corner: corner_report("timing", liberty, results, work, found["OPENROAD_EXE"], environment)
                  for corner, liberty in corners.items()}
        power = corner_report("power", found["SARFLOW_TYPICAL_LIB"], results, work,
                              found["OPENROAD_EXE"], environment)
    except RuntimeError as error:
        print(f"sarflow: {error}", file=sys.stderr)
        return 1

    # ------------------------------------------------------------------ figures
    figures = []
    failed = []

    def figure(names, reader):
        try:
            values = reader()
        except ReportError as error:
            failed.append(f"{', '.join(names)}: {error}")
            return
        figures.extend(zip(names, values if isinstance(values, tuple) else (values,)))

    figure(["route_violations"],
           lambda: route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt")))
    for corner, report in timing.items():
        figure([f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns"], lambda report=report: worst_slacks(read(report)))
    figure(["cells", "area_um2"], lambda: cell_usage(read(logs / "6_report.log")))

    def idle():
        watts = total_power_w(read(power))
        return watts * 1e6, watts / nominal_voltage(read(found["SARFLOW_TYPICAL_LIB"])) * 1e6

    figure(["power_uw", "idle_current_ua"], idle)

    print(f"flow wall time {flow_seconds:.0f} s, outputs in {work_home}")
    for name, value in figures:
        print(f"{name} = {value:{FORMATS.get(name, '.4g')}}")
    for message in failed:
        print(f"sarflow: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
