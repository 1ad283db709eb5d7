"""Real-number loop model"""

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
TESTBENCH = "dll_model_tb.vvp"
CASES = ROOT / "tests" / "cases"

CORNERS = ("tt", "ss", "ff")
COARSE_BITS = 5
COARSE_TOP = 31
FINE_UNITS = 32
ARBITERS = 16

# The rate sweep counts a start that locks later than the cold-lock limit of the specification as failed
COLD_LOCK_LIMIT_NS = 1000.0

# Runs end past their limits, so that a run which never locks still gives a figure that fails
COLD_RUN_NS = 1500.0
RELOCK_RUN_NS = 320.0

RATES_GHZ = tuple(round(2.5 + 0.1 * step, 1) for step in range(16))
RELOCK_RATE_GHZ = 2.5
STEP_RATE_GHZ = 4.0

# The worst rate for bandwidth is 4.0 GHz, whose controller updates at 500 MHz
WORST_UPDATE_HZ = 4.0e9 / 8

# The arbiter bench takes the detector gain from the counts at -1 and +1 ps of tap4 offset
GAIN_HALF_WIDTH_PS = 1.0
TIE_PS = 0.1

PRESET_RANGES = {"coarse": (0, COARSE_TOP), "fine": (0, FINE_UNITS), "gain": (0, 7), "slew": (0, 15),
                 "window": (0, 15), "hold": (1, 16), "step": (0, 63), "zero": (0.0, 15.9375),
                 "zero_update": (0, 100000)}


class ModelError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


@dataclass(frozen=True)
class Fit:
    corner: str
    lock_coarse: int
    lock_fine: int
    delay_lock_ps: float
    bit_ps: tuple
    fine_unit_ps: float
    delay_min_ps: float
    delay_max_ps: float
    drift_ps: float
    drift_temp_c: float
    thresholds_ps: tuple
    cal_count: float


# Key, number of values and type of every line of a fit file
FIT_KEYS = (("corner", 1, str), ("lock_coarse", 1, int), ("lock_fine", 1, int), ("delay_lock_ps", 1, float),
            ("bit_ps", COARSE_BITS, float), ("fine_unit_ps", 1, float), ("delay_min_ps", 1, float),
            ("delay_max_ps", 1, float), ("drift_ps", 1, float), ("drift_temp_c", 1, float),
            ("thresholds_ps", ARBITERS, float), ("cal_count", 1, float))


def _number(kind, text, where):
    try:
        value = kind(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not {'an integer' if kind is int else 'a number'}") from None
    if kind is float and not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


def parse_fit(text, name="fit"):
    """A fit from the text of a fit file. A missing, doubled, unknown or garbled key is an error."""
    shapes = {key: (count, kind) for key, count, kind in FIT_KEYS}
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{name} line {number}"
        key, items = fields[0], fields[1:]
        if key not in shapes:
            raise ValueError(f"{where}: unknown key {key}")
        if key in values:
            raise ValueError(f"{where}: {key} given twice")
        count, kind = shapes[key]
        if len(items) != count:
            raise ValueError(f"{where}: {key} needs {count} values, not {len(items)}")
        parsed = [item if kind is str else _number(kind, item, where) for item in items]
        values[key] = tuple(parsed) if count > 1 else parsed[0]
    missing = [key for key, _, _ in FIT_KEYS if key not in values]
    if missing:
        raise ValueError(f"{name} lacks {', '.join(missing)}")
    fit = Fit(**values)

    # Refuse values the model cannot run on
    if fit.corner not in CORNERS:
        raise ValueError(f"{name}: corner {fit.corner} is not one of {', '.join(CORNERS)}")
    if not 0 <= fit.lock_coarse <= COARSE_TOP or not 0 <= fit.lock_fine <= FINE_UNITS:
        raise ValueError(f"{name}: lock code ({fit.lock_coarse}, {fit.lock_fine}) is out of range")
    if min(fit.delay_lock_ps, fit.fine_unit_ps, fit.delay_min_ps, fit.delay_max_ps) <= 0:
        raise ValueError(f"{name}: a line delay or the fine unit is not positive")
    if not 0 <= fit.cal_count <= ARBITERS:
        raise ValueError(f"{name}: cal_count {fit.cal_count} is not a count of 0 to {ARBITERS}")
    return fit


def read_fit(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    return parse_fit(path.read_text(), str(path))


def fit_text(fit, header):
    """The text of a fit file, led by its header as comment lines."""
    lines = header.splitlines() if isinstance(header, str) else list(header)
    if not lines:
        raise ValueError("a fit file needs a header that says where it comes from")
    text = [line if line.startswith("#") else f"# {line}".rstrip() for line in lines]
    for key, count, kind in FIT_KEYS:
        value = getattr(fit, key)
        items = value if count > 1 else (value,)
        text.append(" ".join([key] + [str(item) if kind is not float else f"{item:.6g}" for item in items]))
    return "\n".join(text) + "\n"


def write_fit(fit, path, header):
    text = fit_text(fit, header)
    parse_fit(text, str(path))
    Path(path).write_text(text)
    return text


# Line

def line_delay(fit, coarse, fine, drift_ps=0.0):
    """Line delay in ps at a code, by the line model's own equation."""
    bits = sum(((coarse >> bit & 1) - (fit.lock_coarse >> bit & 1)) * weight for bit, weight in enumerate(fit.bit_ps))
    return fit.delay_lock_ps + bits + fine * fit.fine_unit_ps + drift_ps


def lock_delay(fit):
    """Line delay at the lock code of 4.0 GHz."""
    return line_delay(fit, fit.lock_coarse, fit.lock_fine)


# Detector

def count_at(thresholds_ps, lead_ps):
    """Count of a sample at a tap4 lead near one period: the thresholds below the lead."""
    return int(np.sum(np.asarray(thresholds_ps, float) < lead_ps))


def zero_lead(thresholds_ps, cal_count):
    """Tap4 lead at which the count equals the zero point.

    Between the k-th and (k+1)-th threshold the count is k, so the lead of count k is taken in the middle of that
    step, and a fractional count is interpolated between the steps on either side.
    """
    ordered = np.sort(np.asarray(thresholds_ps, float))
    if len(ordered) < 2 or not np.all(np.isfinite(ordered)):
        raise ValueError("the detector needs at least two finite thresholds")
    counts = np.arange(1, len(ordered))
    if not counts[0] <= cal_count <= counts[-1]:
        raise ValueError(f"zero point {cal_count} lies outside the counts 1 to {counts[-1]} that have a step")
    return float(np.interp(cal_count, counts, (ordered[:-1] + ordered[1:]) / 2))


def detector_gain(thresholds_ps, cal_count, half_width_ps=GAIN_HALF_WIDTH_PS):
    """Counts per ps at the zero point, from the counts half_width_ps either side of it.

    Measured thresholds lie on a 1 ps grid, so a window edge often falls on one. A threshold within TIE_PS
    of an edge counts half, which is its chance of lying below the edge.
    """
    if not half_width_ps > 0:
        raise ValueError("the half width must be positive")
    zero = zero_lead(thresholds_ps, cal_count)
    thresholds = np.asarray(thresholds_ps, float)

    def below(lead):
        return np.sum(thresholds < lead - TIE_PS) + 0.5 * np.sum(np.abs(thresholds - lead) <= TIE_PS)

    return float(below(zero + half_width_ps) - below(zero - half_width_ps)) / (2 * half_width_ps)


def counts_per_unit(fit):
    """Count change of one fine unit at the zero point.

    A zero point of 0 or 16 has no step of its own, and calibration then fails, so the gain is taken at the
    nearest count that has one.
    """
    zero = min(max(fit.cal_count, 1.0), ARBITERS - 1.0)
    if zero != fit.cal_count:
        log(f"{fit.corner}: the zero point {fit.cal_count:g} lies at the end of the count range, so the gain is"
            f" taken at a count of {zero:g}")
    return detector_gain(fit.thresholds_ps, zero) * fit.fine_unit_ps


def linear_range(fit):
    """Tap4 leads between which the count is neither 0 nor 16."""
    return min(fit.thresholds_ps), max(fit.thresholds_ps)


def at_one_period(fit, lead_ps):
    low, high = linear_range(fit)
    return low <= lead_ps <= high


# Small-signal loop

def loop_gain(fit, shift):
    return counts_per_unit(fit) * 2.0 ** -shift


def closed_loop(g, frequency, f_update):
    """Magnitude of L/(1+L) with L(z) = g z^-2 / (1 - z^-1)."""
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / f_update)
    return np.abs(g * z ** -2 / (1 - z ** -1 + g * z ** -2))


def loop_bandwidth(g, f_update):
    """Closed-loop -3 dB bandwidth in Hz, with the detector register's update of delay."""
    if not g > 0 or not f_update > 0:
        raise ValueError(f"loop gain {g} and update rate {f_update} must both be positive")
    poles = np.roots([1.0, -1.0, g])
    if np.max(np.abs(poles)) >= 1:
        raise ValueError(f"the loop is unstable at a gain of {g:.3f} a update")
    level = 1 / math.sqrt(2)
    grid = np.geomspace(f_update * 1e-7, f_update / 2, 20001)
    below = np.nonzero(closed_loop(g, grid, f_update) < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError(f"no -3 dB point between {grid[0]:.3g} Hz and the Nyquist rate at a gain of {g:.3g}")

    # Refine by bisection between the grid points around the first crossing
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(100):
        middle = (low + high) / 2
        if closed_loop(g, middle, f_update) < level:
            high = middle
        else:
            low = middle
    return float((low + high) / 2)


# Testbench output

RESULT = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?)$")
RECORD = re.compile(r"^update (\d+) coarse (\d+) fine (\d+) acc (\d+) count (\d+) locked ([01]) phase_error_ps (-?\d+\.\d+)$")
PROGRESS = re.compile(r"^(dll_model_tb: |  )\S")

COMMON_KEYS = ("gain_register", "step_register", "model_delay_min_ps", "model_delay_max_ps", "code_errors")
RUN_KEYS = {
    "cold": ("locked", "lock_ns", "lead_ps", "coarse", "fine", "zero", "cal_done"),
    "relock": ("cold_locked", "drift_ps", "standby_held", "relocked", "relock_ns", "lead_ps", "coarse", "fine"),
    "step": ("updates",),
}


def parse_output(text, run):
    """Results and update records of one testbench run. A garbled, doubled, unknown or missing line is an error."""
    if run not in RUN_KEYS:
        raise ValueError(f"unknown run {run}")
    expected = set(RUN_KEYS[run] + COMMON_KEYS)
    results, records = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("dll_model_tb: error"):
            raise ModelError(f"line {number}: {line}")
        if found := RESULT.match(line):
            key, value = found.groups()
            if key not in expected:
                raise ValueError(f"line {number}: unexpected result {key}")
            if key in results:
                raise ValueError(f"line {number}: {key} given twice")
            results[key] = float(value) if "." in value else int(value)
        elif found := RECORD.match(line):
            update, coarse, fine, acc, count, locked, error = found.groups()
            records.append({"update": int(update), "coarse": int(coarse), "fine": int(fine), "acc": int(acc),
                            "count": int(count), "locked": int(locked), "phase_error_ps": float(error)})
        elif not PROGRESS.match(line):
            raise ValueError(f"line {number} cannot be parsed: {line!r}")
    missing = sorted(expected - results.keys())
    if missing:
        raise ValueError(f"the {run} run printed no {', '.join(missing)}")
    if run == "step":
        if [record["update"] for record in records] != list(range(results["updates"] + 1)):
            raise ValueError(f"the step run printed updates {[record['update'] for record in records]}")
    elif records:
        raise ValueError(f"the {run} run printed update records")
    return results, records


# Runs in Icarus

def build(build_dir=BUILD):
    """Compile the testbench into build_dir through the make rules, and return it."""
    build_dir = Path(build_dir).resolve()
    log(f"make model-build into {build_dir}")
    done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), f"MODEL_DIR={build_dir}", "model-build"],
                          stdout=sys.stderr, stderr=sys.stderr)
    if done.returncode != 0:
        raise ModelError(f"make model-build exited {done.returncode}")
    return build_dir / TESTBENCH


def fit_args(fit, period_ps):
    args = [f"+period_ps={period_ps:.6f}", f"+lock_coarse={fit.lock_coarse}", f"+delay_lock_ps={fit.delay_lock_ps:.6f}",
            f"+fine_unit_ps={fit.fine_unit_ps:.6f}", f"+cal_count={fit.cal_count:.6f}"]
    args += [f"+bit{bit}_ps={weight:.6f}" for bit, weight in enumerate(fit.bit_ps)]
    args += [f"+threshold{index}_ps={value:.6f}" for index, value in enumerate(fit.thresholds_ps)]
    return args


def simulate(testbench, run, args, timeout=120):
    """Run the testbench once and return its results and records."""
    testbench = Path(testbench)
    if not testbench.is_file():
        raise ModelError(f"{testbench} does not exist")
    try:
        done = subprocess.run(["vvp", "-n", str(testbench), f"+run={run}", *args], cwd=ROOT, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the {run} run did not end within {timeout} s") from None
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise ModelError(f"vvp exited {done.returncode} in the {run} run:\n{text[-2000:]}")
    for line in text.splitlines():
        if line.startswith("  ") and "error" in line:
            log(line)
    return parse_output(done.stdout, run)


def _gain_args(gain):
    if gain is None:
        return []
    if not 0 <= gain <= 255:
        raise ValueError(f"GAIN {gain} is not a register value")
    return [f"+gain={gain}"]


def cold_start(fit, rate_ghz, testbench, gain=None):
    """Cold start from reset with calibration at one rate."""
    results, _ = simulate(testbench, "cold", fit_args(fit, 1000.0 / rate_ghz) + _gain_args(gain)
                          + [f"+limit_ns={COLD_RUN_NS}"])
    results["one_period"] = int(bool(results["locked"]) and at_one_period(fit, results["lead_ps"]))
    log(f"{fit.corner} {rate_ghz:.1f} GHz: locked {results['locked']} after {results['lock_ns']:.1f} ns at coarse "
        f"{results['coarse']} fine {results['fine']}, lead {results['lead_ps']:.2f} ps, one period "
        f"{results['one_period']}, ZERO {results['zero']:.4f}")
    return results


def relock(fit, drift_fraction, testbench, gain=None):
    """Lock at 2.5 GHz, sleep through a drift of drift_fraction of the line delay, and relock."""
    results, _ = simulate(testbench, "relock", fit_args(fit, 1000.0 / RELOCK_RATE_GHZ) + _gain_args(gain)
                          + [f"+limit_ns={COLD_RUN_NS}", f"+relock_limit_ns={RELOCK_RUN_NS}",
                             f"+drift_fraction={drift_fraction:.8f}"])
    results["one_period"] = int(bool(results["relocked"]) and at_one_period(fit, results["lead_ps"]))
    log(f"{fit.corner} relock after {results['drift_ps']:+.2f} ps: relocked {results['relocked']} after "
        f"{results['relock_ns']:.1f} ns at coarse {results['coarse']} fine {results['fine']}, lead "
        f"{results['lead_ps']:.2f} ps")
    return results


# Figures

def lock_time(run, fit, label):
    """Time to lock of a cold start, or the run length where it did not lock at one period."""
    if not run["locked"]:
        log(f"{label}: no lock within {COLD_RUN_NS:.0f} ns, the figure is the run length")
        return COLD_RUN_NS
    if not at_one_period(fit, run["lead_ps"]):
        log(f"{label}: locked with a lead of {run['lead_ps']:.1f} ps, away from one period, so the figure is the "
            f"run length")
        return COLD_RUN_NS
    return run["lock_ns"]


def sweep_failures(runs, fit):
    """Cold starts that do not lock at one period within the limit."""
    failures = 0
    for rate, run in runs.items():
        if lock_time(run, fit, f"{rate:.1f} GHz") > COLD_LOCK_LIMIT_NS:
            failures += 1
    return failures


def relock_time(runs, fit):
    """Worst relock time of the runs, where a run that does not relock at one period counts as its length."""
    if not runs:
        raise ValueError("no relock run")
    times = []
    for run in runs:
        if not run["cold_locked"] or not run["standby_held"]:
            log(f"relock after {run['drift_ps']:+.2f} ps: no lock before sleep or codes not held in standby, "
                f"the figure is the run length")
            times.append(RELOCK_RUN_NS)
        elif not run["relocked"] or not at_one_period(fit, run["lead_ps"]):
            log(f"relock after {run['drift_ps']:+.2f} ps: no relock at one period within {RELOCK_RUN_NS:.0f} ns, "
                f"the figure is the run length")
            times.append(RELOCK_RUN_NS)
        else:
            times.append(run["relock_ns"])
    return max(times)


def figures(fit, build_dir=BUILD, gain=None):
    """Closed-loop figures of one fit: cold lock, relock, rate sweep and bandwidth."""
    testbench = build(build_dir)

    # Start cold at every rate
    runs = {rate: cold_start(fit, rate, testbench, gain) for rate in RATES_GHZ}

    # Relock after the drift in both directions, scaled from the 4.0 GHz lock code to the line delay at 2.5 GHz
    fraction = abs(fit.drift_ps) / lock_delay(fit)
    if fit.drift_ps == 0:
        log(f"{fit.corner}: the fit holds no drift, so the relock runs wake with the codes still right")
    relocks = [relock(fit, sign * fraction, testbench, gain) for sign in (1, -1)]

    # Read the controller settings in force
    every = list(runs.values()) + relocks
    registers = {(run["gain_register"], run["step_register"]) for run in every}
    if len(registers) != 1:
        raise ModelError(f"the runs read different GAIN and STEP registers: {sorted(registers)}")
    gain_register, step_register = registers.pop()
    shift = gain_register & 7

    # Take the small-signal loop at the worst rate
    per_unit = counts_per_unit(fit)
    g = per_unit * 2.0 ** -shift
    bandwidth = loop_bandwidth(g, WORST_UPDATE_HZ)

    # Compare the model's own range with the measured one
    first = runs[RATES_GHZ[0]]
    for name, code in (("min", "(0, 0)"), ("max", "(31, 32)")):
        predicted, measured = first[f"model_delay_{name}_ps"], getattr(fit, f"delay_{name}_ps")
        log(f"{fit.corner}: model delay at {code} {predicted:.1f} ps against {measured:.1f} ps measured "
            f"({100 * (predicted / measured - 1):+.1f}%)")

    return {
        "cold_lock_ns": lock_time(runs[2.5], fit, "2.5 GHz"),
        "cold_lock_4g_ns": lock_time(runs[4.0], fit, "4.0 GHz"),
        "relock_ns": relock_time(relocks, fit),
        "loop_bw_mhz": bandwidth / 1e6,
        "counts_per_unit": per_unit,
        "loop_gain": g,
        "kpd_counts_per_ps": per_unit / fit.fine_unit_ps,
        "rate_sweep_failures": sweep_failures(runs, fit),
        "relock_drift_ps": max(abs(run["drift_ps"]) for run in relocks),
        "gain_register": gain_register,
        "step_register": step_register,
        "code_errors": sum(run["code_errors"] for run in every),
        "model_delay_min_ps": first["model_delay_min_ps"],
        "delay_min_ps": fit.delay_min_ps,
        "model_delay_max_ps": first["model_delay_max_ps"],
        "delay_max_ps": fit.delay_max_ps,
    }


# Step response

def parse_preset(text, name="preset"):
    """A track-only preset in the co-simulation wrapper's format: one key and value a line, every key required."""
    preset = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ValueError(f"{name} line {number} is not a key and one value")
        key, value = fields
        if key not in PRESET_RANGES or key in preset:
            raise ValueError(f"{name} line {number}: unknown or doubled key {key}")
        preset[key] = _number(float if key == "zero" else int, value, f"{name} line {number}")
    return check_preset(preset)


def read_preset(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    return parse_preset(path.read_text(), str(path))


def check_preset(preset):
    missing = [key for key in PRESET_RANGES if key not in preset]
    if missing:
        raise ValueError(f"the preset lacks {', '.join(missing)}")
    for key, (low, high) in PRESET_RANGES.items():
        if not low <= preset[key] <= high:
            raise ValueError(f"preset {key} {preset[key]} lies outside {low} to {high}")
    return dict(preset)


def step_response(fit, preset, updates, build_dir=BUILD, rate_ghz=STEP_RATE_GHZ):
    """Codes and phase error of the line (positive when it is too long) at every update of a track-only start.

    Record 0 is the preset as tracking begins, and record k follows the k-th tracking update. count is the
    detector register after the update, which the next update acts on. As in the co-simulation wrapper,
    ZERO is 8.0 until update zero_update writes the preset's zero, and the preset's zero from the start if
    zero_update is 0.
    """
    preset = read_preset(preset) if isinstance(preset, (str, Path)) else check_preset(preset)
    if updates < 1:
        raise ValueError("the step response needs at least one update")
    testbench = build(build_dir)
    args = fit_args(fit, 1000.0 / rate_ghz) + [f"+coarse={preset['coarse']}", f"+fine={preset['fine']}",
                                               f"+shift={preset['gain']}", f"+slew={preset['slew']}",
                                               f"+window={preset['window']}", f"+hold={preset['hold']}",
                                               f"+step={preset['step']}", f"+zero={preset['zero']:.4f}",
                                               f"+zero_update={preset['zero_update']}", f"+updates={updates}"]
    results, records = simulate(testbench, "step", args)
    if results["code_errors"]:
        log(f"{fit.corner} step response: the line model saw {results['code_errors']} bad codes")
    return records


# Fit files

def copy_cases(run_folders, folder=CASES, run=None):
    """Copy the fit.txt of each run folder into fit_<corner>.txt, with a generated-file header naming the run."""
    folder = Path(folder)
    found = {}
    for run_folder in run_folders:
        source = Path(run_folder) / "fit.txt"
        fit = read_fit(source)
        if fit.corner in found:
            raise ValueError(f"{source} and {found[fit.corner][0]} are both at {fit.corner}")
        comments = [line for line in source.read_text().splitlines() if line.startswith("#")]
        found[fit.corner] = (source, fit, comments)
    folder.mkdir(parents=True, exist_ok=True)
    for corner, (source, fit, comments) in found.items():
        origin = f"the fit.txt of {run}, {fit.corner}" if run else str(source)
        header = [f"Generated by python3 -m pitch_skew.model cases from {origin}. Do not edit."] + comments
        write_fit(fit, folder / f"fit_{corner}.txt", header)
        log(f"wrote {folder / f'fit_{corner}.txt'} from {source}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pitch_skew.model",
                                     description="Fit files and closed-loop runs of the real-number loop model.")
    commands = parser.add_subparsers(dest="command", required=True)
    cases = commands.add_parser("cases", help="copy the fit.txt of measuring runs into the test cases")
    cases.add_argument("runs", nargs="+")
    cases.add_argument("--out", default=str(CASES))
    cases.add_argument("--run", help="name of the run that measured the fits, for the header")
    run = commands.add_parser("figures", help="print the closed-loop figures of one fit")
    run.add_argument("fit")
    run.add_argument("--gain", type=lambda text: int(text, 0), help="GAIN register written before each start")
    run.add_argument("--build", default=str(BUILD))
    step = commands.add_parser("step", help="print the step response of a track-only start")
    step.add_argument("fit")
    step.add_argument("preset")
    step.add_argument("--updates", type=int, required=True)
    step.add_argument("--build", default=str(BUILD))
    options = parser.parse_args(argv)

    try:
        if options.command == "cases":
            copy_cases(options.runs, options.out, options.run)
        elif options.command == "figures":
            fit = read_fit(options.fit)
            for name, value in figures(fit, options.build, options.gain).items():
                print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
        else:
            fit = read_fit(options.fit)
            for record in step_response(fit, options.preset, options.updates, options.build):
                print(" ".join(f"{key} {value}" for key, value in record.items()), flush=True)
    except (ModelError, ValueError, OSError) as error:
        log(f"model: error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
