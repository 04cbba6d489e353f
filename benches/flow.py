#!/usr/bin/env python3
"""Flow bench"""

import argparse
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
POWER_CORNER = "fast"
# The router takes every core it is given: with two it was still on its third pass after
# 2100 s in the clean-clone run of 400e544, and with eight it took 5 minutes a pass here.
# Run at normal priority beside CI's simulations, its eight threads slowed them until the
# noise bench ran over its time-out, so the flow runs niced and takes the cores they leave.
CORES = 8
NICENESS = 10
# Niced, it runs mostly on the cores that the loop bench's runs leave when they end, so its
# time-out spans the spec phase
FLOW_TIMEOUT_S = 6600
TIMING_TIMEOUT_S = 600
PHYSICAL_ONLY = ("FILLER", "DECAP", "TAPCELL")
SETTINGS = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES", "LOG_DIR", "REPORTS_DIR",
            "RESULTS_DIR")

UNITS_LINE = re.compile(r"\s*(\w+) 1(\w+)")
CLOCK_LINE = re.compile(r"(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)")
SLACK_LINE = re.compile(r"worst slack (max|min) (-?\d+\.\d+)")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTED_LINE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
DRC_LINES = (re.compile(r"violation type: \S.*"), re.compile(r"\tsrcs: .*"),
             re.compile(r"\tbbox = \(.*\) - \(.*\) on Layer \S+"))
POWER_ROW = re.compile(r"(\w+)\s+(-?\d\.\d+e[-+]\d+)\s+(-?\d\.\d+e[-+]\d+)\s+(-?\d\.\d+e[-+]\d+)"
                       r"\s+(-?\d\.\d+e[-+]\d+)\s+(\d+\.\d+)%")
NS_PER_UNIT = {"ps": 1e-3, "ns": 1.0}


class BenchError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def descendants(pid):
    """Every process below pid, from the parent ids in /proc"""
    children = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        children.setdefault(int(fields[1]), []).append(int(stat.parent.name))
    found = []
    waiting = [pid]
    while waiting:
        for child in children.get(waiting.pop(), []):
            found.append(child)
            waiting.append(child)
    return found


def run(command, log, timeout, env=None, niceness=0):
    """Run a command to a log, and end it with everything it started if it runs over"""
    # Keep the children in this process group, so that a time-out of the caller reaches them too
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, env=env,
                                   preexec_fn=(lambda: os.nice(niceness)) if niceness else None)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired as error:
            for pid in [process.pid] + descendants(process.pid):
                try:
                    os.kill(pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass
            process.wait()
            raise BenchError(f"{command[0]} ran over {timeout} s, see {log}") from error
    if status != 0:
        raise BenchError(f"{command[0]} exited with {status}, see {log}")


def parse_units(text):
    """Nanoseconds in one time unit of the timer"""
    found = []
    for line in text.splitlines():
        match = UNITS_LINE.fullmatch(line)
        if match and match[1] == "time":
            found.append(match[2])
    if len(found) != 1:
        raise BenchError(f"units report: {len(found)} time lines")
    if found[0] not in NS_PER_UNIT:
        raise BenchError(f"units report: time unit 1{found[0]} is not known")
    return NS_PER_UNIT[found[0]]


def parse_period(text, clock="clk"):
    """The period of one clock from report_clock_properties"""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Clock", "Period", "Waveform"] \
            or set(lines[1]) != {"-"}:
        raise BenchError("clock report: no table")
    periods = {}
    for line in lines[2:]:
        match = CLOCK_LINE.fullmatch(line.strip())
        if match is None:
            raise BenchError(f"clock report: garbled line {line!r}")
        periods[match[1]] = float(match[2])
    if clock not in periods:
        raise BenchError(f"clock report: no clock {clock}")
    if periods[clock] <= 0:
        raise BenchError(f"clock report: period {periods[clock]} of {clock}")
    return periods[clock]


def parse_slack(text, side):
    """Worst slack of one side (max or min) from report_worst_slack"""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1:
        raise BenchError(f"{side} slack report: {len(lines)} lines")
    match = SLACK_LINE.fullmatch(lines[0])
    if match is None or match[1] != side:
        raise BenchError(f"{side} slack report: garbled line {lines[0]!r}")
    return float(match[2])


def parse_route(log_text, drc_text):
    """Violations left by the detailed router, from its log and its final report"""
    if not ROUTED_LINE.search(log_text):
        raise BenchError("route log: detailed routing did not complete")
    counts = [int(match[1]) for match in VIOLATIONS_LINE.finditer(log_text)]
    if not counts:
        raise BenchError("route log: no violation count")
    listed = 0
    for line in drc_text.splitlines():
        if not line.strip():
            continue
        if not any(pattern.fullmatch(line) for pattern in DRC_LINES):
            raise BenchError(f"route report: garbled line {line!r}")
        listed += line.startswith("violation type:")
    if listed != counts[-1]:
        raise BenchError(f"route report lists {listed} violations against {counts[-1]} in the log")
    return counts[-1]


def parse_cells(text):
    """Standard cells and their area from report_cell_usage -file, fill, decap and taps left out"""
    try:
        usage = json.loads(text)["cell_usage_info"]
        rows = [(row["name"], int(row["count"]), float(row["area"])) for row in usage]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"cell report: {error}") from error
    cells = [(name, count, area) for name, count, area in rows
             if not name.startswith(PHYSICAL_ONLY)]
    if not cells or any(count < 0 or area <= 0 for _, count, area in cells):
        raise BenchError("cell report: no cells or a cell without area")
    return sum(count for _, count, _ in cells), sum(count * area for _, count, area in cells)


def parse_power(text):
    """Total power in mW from report_power"""
    if "(Watts)" not in text:
        raise BenchError("power report: no unit line")
    totals = []
    for line in text.splitlines():
        match = POWER_ROW.fullmatch(line.strip())
        if match and match[1] == "Total":
            totals.append(float(match[5]))
    if len(totals) != 1:
        raise BenchError(f"power report: {len(totals)} total rows")
    return totals[0] * 1e3


def worst(values):
    """The corner with the least value, and that value"""
    if sorted(values) != sorted(CORNERS):
        raise BenchError(f"results for {sorted(values)}, not for {sorted(CORNERS)}")
    corner = min(CORNERS, key=lambda name: values[name])
    return corner, values[corner]


def read_report(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


# asap7 times in ps, and no clock of ctrl is faster than 100 ps or slower than 100 ns
PERIOD_RANGE_PS = (100.0, 100000.0)
SET_LINE = re.compile(r"set\s+(\w+)\s+(-?\d+(?:\.\d+)?)\s*$")
CLOCK_SDC_LINE = re.compile(r"create_clock\s.*-period\s+(\S+)")


def clock_periods_ps(text):
    """Periods of the SDC's clocks, with the plain numeric set variables resolved"""
    values = {}
    periods = []
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        match = SET_LINE.fullmatch(line)
        if match:
            values[match.group(1)] = float(match.group(2))
            continue
        match = CLOCK_SDC_LINE.search(line)
        if match:
            word = match.group(1)
            if word.startswith("$"):
                if word[1:] not in values:
                    raise BenchError(f"clock period {word} is not a plain number in the SDC")
                periods.append(values[word[1:]])
            else:
                try:
                    periods.append(float(word))
                except ValueError as error:
                    raise BenchError(f"clock period {word} is not a number") from error
    if not periods:
        raise BenchError("the SDC creates no clock")
    return periods


def check_units(text):
    """Stop before the flow when a clock period cannot be in ps"""
    low, high = PERIOD_RANGE_PS
    for period in clock_periods_ps(text):
        if not low <= period <= high:
            raise BenchError(f"a clock period of {period:g} in the SDC is outside {low:g} to "
                             f"{high:g} ps: asap7 SDC times are in ps, not ns")


def flow_settings(make):
    """The flow's own values of the variables the timing step needs"""
    result = subprocess.run(make + ["-s"] + [f"print-{name}" for name in SETTINGS],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise BenchError(f"make print failed:\n{result.stdout}{result.stderr}")
    settings = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in SETTINGS:
            settings[name] = value.split()
    missing = [name for name in SETTINGS if not settings.get(name)]
    if missing:
        raise BenchError(f"the flow sets no {', '.join(missing)}")
    return settings


def time_corner(settings, run_dir, corner):
    """Time the routed block at one corner and parse every report"""
    reports = run_dir / corner
    reports.mkdir()
    env = dict(os.environ,
               CTRL_LIBS=" ".join(settings[f"{corner.upper()}_LIB_FILES"]),
               CTRL_ODB=str(Path(settings["RESULTS_DIR"][0]) / "5_route.odb"),
               CTRL_RCX_RULES=settings["RCX_RULES"][0],
               CTRL_SDC=str(FLOW / "constraint.sdc"),
               CTRL_REPORTS=str(reports))
    progress(f"timing the routed block at the {corner} corner")
    run([tool("openroad"), "-exit", "-no_init", "-no_splash", "-threads", "1",
         str(FLOW / "timing.tcl")], reports / "timing.log", TIMING_TIMEOUT_S, env)
    result = read_corner(reports)
    progress(f"{corner}: setup slack {result['setup_ns']:.3f} ns, "
             f"hold slack {result['hold_ns']:.3f} ns, power {result['power_mw']:.3f} mW")
    return result


def read_corner(reports):
    """One corner's figures from the reports of the timing step"""
    scale = parse_units(read_report(reports / "units.rpt"))
    result = {
        "period_ns": parse_period(read_report(reports / "clocks.rpt")) * scale,
        "setup_ns": parse_slack(read_report(reports / "setup.rpt"), "max") * scale,
        "hold_ns": parse_slack(read_report(reports / "hold.rpt"), "min") * scale,
        "power_mw": parse_power(read_report(reports / "power.rpt")),
    }
    result["cells"], result["area_um2"] = parse_cells(read_report(reports / "cells.rpt"))
    return result


def summarise(corners, violations):
    """The bench's figures from both corners and the router"""
    periods = {result["period_ns"] for result in corners.values()}
    if len(periods) != 1:
        raise BenchError(f"the corners disagree on the period: {sorted(periods)}")
    if len({(result["cells"], round(result["area_um2"], 2)) for result in corners.values()}) != 1:
        raise BenchError("the corners disagree on the cells")
    setup_corner, setup = worst({name: result["setup_ns"] for name, result in corners.items()})
    hold_corner, hold = worst({name: result["hold_ns"] for name, result in corners.items()})
    progress(f"worst setup slack at {setup_corner}, worst hold slack at {hold_corner}")
    return {
        "period_ns": periods.pop(),
        "setup_slack_ns": round(setup, 4),
        "hold_slack_ns": round(hold, 4),
        "route_violations": violations,
        "cells": corners["slow"]["cells"],
        "area_um2": round(corners["slow"]["area_um2"], 2),
        "power_mw": round(corners[POWER_CORNER]["power_mw"], 4),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "runs" / "flow")
    args = parser.parse_args(argv)
    run_dir = Path(os.environ.get("SIGNOFF_DIR", args.run_dir)).resolve()

    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise BenchError("FLOW_HOME does not hold the OpenROAD flow")

        # Check the SDC's units, because a period in ns costs a whole flow to find
        check_units(read_report(FLOW / "constraint.sdc"))

        # Start from an empty work folder, so that make rebuilds every step
        work = run_dir / "orfs"
        shutil.rmtree(work, ignore_errors=True)
        for corner in CORNERS:
            shutil.rmtree(run_dir / corner, ignore_errors=True)
        run_dir.mkdir(parents=True, exist_ok=True)
        make = [tool("make"), "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
        settings = flow_settings(make)

        progress(f"running the flow to detailed routing in {work}")
        run(make + ["route"], run_dir / "flow.log", FLOW_TIMEOUT_S, niceness=NICENESS)

        progress("reading the router's violations")
        violations = parse_route(read_report(Path(settings["LOG_DIR"][0]) / "5_2_route.log"),
                                 read_report(Path(settings["REPORTS_DIR"][0]) / "5_route_drc.rpt"))
        progress(f"route violations {violations}")

        corners = {corner: time_corner(settings, run_dir, corner) for corner in CORNERS}
        figures = summarise(corners, violations)
    except BenchError as error:
        progress(f"flow bench error: {error}")
        return 1

    own = resource.getrusage(resource.RUSAGE_SELF)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {seconds:.1f}")
    (run_dir / "finished").write_text(f"{seconds:.1f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
