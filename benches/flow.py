import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
PLATFORM_PATH = Path("sky130hd") / "probe_ctrl" / "base"

SLACK_LINE = re.compile(r"corner (\S+) setup_slack (-?\d+\.\d+) hold_slack (-?\d+\.\d+)")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
# OpenSTA reports a corner without any constrained path as a slack of 1e30
SLACK_BOUND = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def read_slacks(path):
    """Setup and hold slack in ns, keyed by corner, from the corner report of the final stage."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: cannot read '{line.strip()}'")
        corner, setup, hold = match.group(1), float(match.group(2)), float(match.group(3))
        if corner in slacks:
            raise ReportError(f"{path}:{number}: corner {corner} given twice")
        for value in (setup, hold):
            if not math.isfinite(value) or abs(value) > SLACK_BOUND:
                raise ReportError(f"{path}:{number}: corner {corner} has no constrained path")
        slacks[corner] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for corner {', '.join(missing)}")
    return slacks


def count_drc(path):
    """Violations listed in the detailed router's DRC report; an empty report means none."""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"{path}:{number}: cannot read '{line.strip()}'")
    return count


def last_count(path, pattern, what):
    counts = pattern.findall(read_text(path))
    if not counts:
        raise ReportError(f"{path}: no {what} count")
    return int(counts[-1])


def route_violations(reports, logs):
    listed = count_drc(reports / "5_route_drc.rpt")
    route_log = logs / "5_2_route.log"
    routed = last_count(route_log, ROUTE_COUNT, "routing violation")
    if routed != listed:
        raise ReportError(f"{route_log}: {routed} routing violations, but the DRC report lists {listed}")
    return listed + last_count(route_log, ANTENNA_COUNT, "antenna violation")


def figures(work):
    reports = Path(work) / "reports" / PLATFORM_PATH
    logs = Path(work) / "logs" / PLATFORM_PATH
    slacks = read_slacks(reports / "6_corner_slack.rpt")
    result = {"route_violations": route_violations(reports, logs)}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[corner][0]
        result[f"hold_slack_{corner}_ns"] = slacks[corner][1]
    return result


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise ReportError("FLOW_HOME does not point to the OpenROAD flow")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"PROJECT_DIR={ROOT}", "NUM_CORES=2"]
    # the flow's targets must run one after another: under a parallel make of the project the
    # inherited job flags let it ask for a floorplan file before the step that writes it
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        tail = log.read_text().splitlines()[-20:]
        raise ReportError("\n".join([f"flow failed with exit code {done.returncode}, see {log}"] + tail))


def main(argv):
    run_folder = os.environ.get("SIGNOFF_DIR")
    work = (Path(run_folder) if run_folder else ROOT / "build") / "flow"
    try:
        run_flow(work)
        result = figures(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
