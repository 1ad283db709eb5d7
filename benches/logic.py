"""Controller testbench figures"""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "ctrl"
MINUTES = 15

# Failed cases kept in the testbench, each with its reason
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"

CASE = re.compile(r"^case \S")
PASSED = re.compile(r"^  pass$")
FAILED = re.compile(r"^  (\d+) checks failed$")
CHECK_FAILED = re.compile(r"^  FAIL ")
DETAIL = re.compile(r"^  \S")
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$")


class BenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def build(target):
    """Build a testbench through the controller's make rules."""
    log(f"make {target}")
    done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), target],
                          stdout=sys.stderr, stderr=sys.stderr)
    if done.returncode != 0:
        raise BenchError(f"make {target} exited {done.returncode}")


def simulate(vvp, log_name):
    """Run a compiled testbench in Icarus, echo its lines and return its output."""
    if not Path(vvp).is_file():
        raise BenchError(f"{vvp} does not exist")
    log(f"running {Path(vvp).name}")
    process = subprocess.Popen(["vvp", "-n", str(vvp)], cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    watchdog = threading.Timer(MINUTES * 60, process.kill)
    watchdog.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            log(line.rstrip("\n"))
        code = process.wait()
    finally:
        watchdog.cancel()
    text = "".join(lines)

    # Keep the log beside the other results of a sign-off run
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        Path(folder, log_name).write_text(text)

    if code != 0:
        raise BenchError(f"vvp exited {code}")
    return text


def parse(text):
    """Number of cases, and the names of the failed cases, in a testbench log."""
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or not CLOSING.match(lines[-1]):
        raise BenchError("the log lacks its closing line 'N passed, N failed'")
    passed, failed = (int(number) for number in CLOSING.match(lines[-1]).groups())

    # Walk the cases, each closed by one result line
    results = []
    missed = []
    open_case = None
    name = None
    check_failures = 0
    for number, line in enumerate(lines[:-1], 1):
        if CASE.match(line):
            if open_case is not None:
                raise BenchError(f"line {number}: case at line {open_case} has no result")
            open_case = number
            name = line[len("case "):]
            check_failures = 0
        elif open_case is None:
            if number > 1:
                raise BenchError(f"line {number} lies outside a case: {line!r}")
        elif PASSED.match(line):
            if check_failures:
                raise BenchError(f"line {number}: a case with failed checks reads pass")
            results.append(True)
            open_case = None
        elif found := FAILED.match(line):
            if int(found.group(1)) != check_failures or check_failures == 0:
                raise BenchError(f"line {number}: {found.group(1)} checks failed, but "
                                 f"{check_failures} FAIL lines precede it")
            results.append(False)
            missed.append(name)
            open_case = None
        elif CHECK_FAILED.match(line):
            check_failures += 1
        elif not DETAIL.match(line):
            raise BenchError(f"line {number} cannot be parsed: {line!r}")
    if open_case is not None:
        raise BenchError(f"case at line {open_case} has no result")

    # The closing line must agree with the cases
    if not results:
        raise BenchError("the log holds no case")
    if passed != results.count(True) or failed != results.count(False):
        raise BenchError(f"closing line reads {passed} passed, {failed} failed, but the cases give "
                         f"{results.count(True)} and {results.count(False)}")
    return len(results), missed


def read_misses(path):
    """Listed misses: one case name a line, a tab, then the reason; every case needs a reason."""
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        name, tab, reason = line.partition("\t")
        if not tab or not name.strip() or not reason.strip():
            raise BenchError(f"{path} line {number} is not a case name, a tab and a reason")
        if name in misses:
            raise BenchError(f"{path} line {number} lists {name} twice")
        misses[name] = reason.strip()
    return misses


def main():
    try:
        listed = read_misses(MISSES)
        build("logic-tb-build")
        cases, missed = parse(simulate(BUILD / "dll_ctrl_tb.vvp", "logic_tb.log"))
    except (BenchError, OSError) as error:
        log(f"logic: error: {error}")
        return 1

    # Name every failed case, so that each listed miss shows in the log
    # A listed miss stays in the bench and is counted apart. Any other failed case fails the bench.
    for name in missed:
        log(f"logic: miss: {name}" + (f" (listed: {listed[name]})" if name in listed else " (not listed)"))
    for name in sorted(set(listed) - set(missed)):
        log(f"logic: listed miss now passes or is gone, take it off the list: {name}")
    unlisted = [name for name in missed if name not in listed]
    log(f"{cases} cases, {len(missed)} failed, {len(missed) - len(unlisted)} of them listed misses")
    print(f"failures = {len(unlisted)}", flush=True)
    print(f"listed_misses = {len(missed) - len(unlisted)}", flush=True)
    print(f"cases = {cases}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
