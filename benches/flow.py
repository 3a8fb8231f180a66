import math
import os
import re
import subprocess
import sys
import time

import measure
from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
CONFIG = os.path.join(FLOW, "config.mk")
SDC = os.path.join(FLOW, "gamil_selftest.sdc")

DERATE_PCT = 5
FLOW_SECONDS = 25 * 60
TIMING_SECONDS = 5 * 60
RESULTS = os.path.join("results", "sky130hd", "gamil_selftest", "base")
REPORTS = os.path.join("reports", "sky130hd", "gamil_selftest", "base")
LOGS = os.path.join("logs", "sky130hd", "gamil_selftest", "base")


# REPORTS

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")


def corner_timing(text):
    """Worst setup and hold slack from one corner's timing log, and the derate it applied."""
    derates = re.findall(r"^derate_pct (\S+)$", text, re.M)
    if len(derates) != 1:
        raise MeasureError("timing log does not show one derate")
    derate = float(derates[0])
    if re.search(r"unclocked register", text):
        raise MeasureError("timing log has unclocked registers")
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match or match.group(1) in slacks:
            raise MeasureError(f"unexpected line: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"unexpected line: {line.strip()}")
        # OpenSTA prints INF, or a huge number, where no path is constrained.
        if not math.isfinite(value) or abs(value) > 1e3:
            raise MeasureError(f"no constrained path: {line.strip()}")
        slacks[match.group(1)] = value
    if set(slacks) != {"max", "min"}:
        raise MeasureError("timing log lacks a worst setup or hold slack")
    return slacks["max"], slacks["min"], derate


def route_violations(report, log):
    """Violations in the detailed router's DRC report, checked against the last count in its log."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise MeasureError(f"unexpected line in DRC report: {line.strip()}")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise MeasureError("route log has no violation count")
    if int(counts[-1]) != count:
        raise MeasureError(f"DRC report lists {count} violations, route log {counts[-1]}")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule, from check_antennas."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations\.", log)
    if len(nets) != 1 or len(pins) != 1:
        raise MeasureError("antenna log does not hold exactly one net and one pin count")
    if (int(nets[0]) == 0) != (int(pins[0]) == 0):
        raise MeasureError("antenna net and pin counts disagree")
    return int(nets[0])


def figures(corners, drc, antennas):
    """The bench's figures from each corner's (setup, hold, derate) and the violation counts."""
    if not corners:
        raise MeasureError("no corner timed")
    return {
        "setup_slack_ns": measure.worst([corner[0] for corner in corners], "min"),
        "hold_slack_ns": measure.worst([corner[1] for corner in corners], "min"),
        "corners": len(corners),
        "derate_pct": measure.worst([corner[2] for corner in corners], "min"),
        "violations": drc + antennas,
    }


# TOOLS

def run(command, log_path, seconds, env=None, cwd=None):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                    timeout=seconds)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{os.path.basename(log_path)}: timed out after {seconds} s")
    if result.returncode != 0:
        raise MeasureError(f"{os.path.basename(log_path)}: exit status {result.returncode}")
    return read_text(log_path)


def corner_libraries(out):
    """The Liberty file of each flow corner, as the flow's own make resolves them."""
    names = ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    command = ["make", "-s", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={CONFIG}"] + [f"print-{name}" for name in names]
    text = run(command, os.path.join(out, "corners.log"), 60, cwd=out)
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(":")
        values[name.strip()] = value.split()
    corners = values.get("CORNERS", [])
    if len(corners) < 2:
        raise MeasureError(f"flow has corners {corners}")
    libraries = {}
    for corner in corners:
        files = values.get(f"{corner.upper()}_LIB_FILES", [])
        if len(files) != 1:
            raise MeasureError(f"corner {corner} has Liberty files {files}")
        libraries[corner] = files[0]
    return libraries


def main():
    out = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not out:
        raise MeasureError("no run folder: set SIGNOFF_DIR or name one")
    out = os.path.abspath(out)
    os.makedirs(out, exist_ok=True)

    start = time.monotonic()
    run([os.path.join(FLOW, "run.sh"), out], os.path.join(out, "flow.log"), FLOW_SECONDS)
    flow_minutes = (time.monotonic() - start) / 60.0
    results = os.path.join(out, RESULTS)

    corners = []
    for corner, library in corner_libraries(out).items():
        env = dict(os.environ, TIMING_LIB=library, TIMING_RESULTS=results, TIMING_SDC=SDC,
                   TIMING_DERATE_PCT=str(DERATE_PCT))
        text = run(["openroad", "-no_init", "-exit", os.path.join(FLOW, "timing.tcl")],
                   os.path.join(out, f"timing_{corner}.log"), TIMING_SECONDS, env=env)
        corners.append(corner_timing(text))
        print(f"{corner}: setup {corners[-1][0]:.4f} ns, hold {corners[-1][1]:.4f} ns "
              f"({os.path.basename(library)})", file=sys.stderr)

    env = dict(os.environ, TIMING_RESULTS=results,
               ANTENNA_REPORT=os.path.join(out, "antennas.rpt"))
    antennas = antenna_violations(run(["openroad", "-no_init", "-exit", os.path.join(FLOW, "antennas.tcl")],
                                      os.path.join(out, "antennas.log"), TIMING_SECONDS, env=env))
    drc = route_violations(read_text(os.path.join(out, REPORTS, "5_route_drc.rpt")),
                           read_text(os.path.join(out, LOGS, "5_2_route.log")))

    for name, value in figures(corners, drc, antennas).items():
        measure.emit(name, value)
    print(f"flow: {flow_minutes:.1f} minutes, {drc} routing DRC and {antennas} antenna violations",
          file=sys.stderr)


if __name__ == "__main__":
    measure.run(main, "flow")
