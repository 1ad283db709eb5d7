"""Controller flow figures"""

import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
STAGE_PATH = Path("asap7") / "dll_ctrl" / "base"
SLACK_REPORT = WORK / "reports" / STAGE_PATH / "6_corner_slack.rpt"
ROUTE_LOG = WORK / "logs" / STAGE_PATH / "5_2_route.log"
FINAL_LOG = WORK / "logs" / STAGE_PATH / "6_report.log"
CORNERS = ("slow", "fast")
MINUTES = 30

TIME_UNIT = re.compile(r"^time 1(ps|ns)$")
OTHER_UNIT = re.compile(r"^(capacitance|resistance|voltage|current|power|distance) 1\S+$")
CORNER = re.compile(r"^corner (\S+)$")
SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?) at \S+$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\] +Number of violations = (\d+)\.$")
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$")
DESIGN_AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+)% utilization\.$")
CELL_TOTAL = re.compile(r"^\s+Total\s+(\d+)\s+\d")
CELL_KIND = re.compile(r"^\s+(Fill|Tap) cell\s+(\d+)\s+\d")


class BenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def run_flow():
    """Run the flow script and echo its output."""
    log(f"running {SCRIPT.relative_to(ROOT)}")
    process = subprocess.Popen(["bash", str(SCRIPT)], cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    watchdog = threading.Timer(MINUTES * 60, process.kill)
    watchdog.start()
    try:
        for line in process.stdout:
            log(line.rstrip("\n"))
        code = process.wait()
    finally:
        watchdog.cancel()
    if code != 0:
        raise BenchError(f"the flow exited {code}")


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    return path.read_text()


def parse_slack(text):
    """Worst setup and hold slack in ps over both corners of a corner slack report."""
    scale = None
    slacks = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or OTHER_UNIT.match(line):
            continue
        if found := TIME_UNIT.match(line):
            scale = 1000.0 if found.group(1) == "ns" else 1.0
        elif found := CORNER.match(line):
            corner = found.group(1)
            if corner in slacks:
                raise BenchError(f"line {number}: corner {corner} appears twice")
            slacks[corner] = {}
        elif found := SLACK.match(line):
            check, value = found.groups()
            if corner is None:
                raise BenchError(f"line {number}: slack before any corner")
            if check in slacks[corner]:
                raise BenchError(f"line {number}: {check} slack of {corner} appears twice")
            slacks[corner][check] = float(value)
        else:
            raise BenchError(f"line {number} cannot be parsed: {line!r}")

    # Every corner needs its time unit and both checks
    if scale is None:
        raise BenchError("the report gives no time unit")
    if sorted(slacks) != sorted(CORNERS):
        raise BenchError(f"the report holds corners {sorted(slacks)}, not {sorted(CORNERS)}")
    for corner, checks in slacks.items():
        if sorted(checks) != ["max", "min"]:
            raise BenchError(f"corner {corner} lacks a setup or hold slack")
    for corner, checks in slacks.items():
        log(f"timed at the {corner} library corner: worst setup slack {checks['max'] * scale:.2f} ps, "
            f"worst hold slack {checks['min'] * scale:.2f} ps")
    setup = min(checks["max"] for checks in slacks.values()) * scale
    hold = min(checks["min"] for checks in slacks.values()) * scale
    return setup, hold


def parse_violations(text):
    """Violation count after the detailed router's last iteration."""
    count = None
    done = False
    for line in text.splitlines():
        line = line.strip()
        if found := VIOLATIONS.match(line):
            count = int(found.group(1))
            done = False
        elif ROUTE_DONE.match(line):
            done = True
    if count is None:
        raise BenchError("the route log gives no violation count")
    if not done:
        raise BenchError("the route log does not close with the end of detailed routing")
    return count


def parse_size(text):
    """Placed cells (without fill and tap cells) and design area in um2, if reported."""
    area = cells = None
    excluded = 0
    for line in text.splitlines():
        if found := DESIGN_AREA.match(line.strip()):
            area = float(found.group(1))
        elif found := CELL_KIND.match(line):
            excluded += int(found.group(2))
        elif found := CELL_TOTAL.match(line):
            cells = int(found.group(1)) - excluded
    return cells, area


def keep_reports():
    """Copy the reports that the figures come from beside the sign-off results."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return
    for path in (SLACK_REPORT, ROUTE_LOG, FINAL_LOG):
        if path.is_file():
            shutil.copy(path, Path(folder, path.name))


def main():
    try:
        run_flow()
        keep_reports()
        setup, hold = parse_slack(read(SLACK_REPORT))
        violations = parse_violations(read(ROUTE_LOG))
    except BenchError as error:
        log(f"flow: error: {error}")
        return 1

    # Size goes to the log only
    if FINAL_LOG.is_file():
        cells, area = parse_size(FINAL_LOG.read_text())
        log(f"placed cells {cells}, design area {area} um2")
    log(f"worst setup slack {setup:.2f} ps, worst hold slack {hold:.2f} ps, "
        f"{violations} route violations")
    print(f"setup_slack_ps = {setup:.2f}", flush=True)
    print(f"hold_slack_ps = {hold:.2f}", flush=True)
    print(f"route_violations = {violations}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
