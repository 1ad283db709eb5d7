"""Real-number loop model"""

import argparse
import hashlib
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

# delay(0,0) of the cold starts past one period at 4.0 GHz, which must end with a range failure
RANGE_FAILURE_DELAYS_PS = (251.0, 252.0)

# The worst rate for bandwidth is 4.0 GHz, whose controller updates at 500 MHz
WORST_UPDATE_HZ = 4.0e9 / 8

# The arbiter bench takes the detector gain from the counts at -1 and +1 ps of tap4 offset
GAIN_HALF_WIDTH_PS = 1.0
TIE_PS = 0.1

# Thresholds within this many ps of the zero point bound the dead band
DEAD_BAND_SPAN_PS = 3.0

PRESET_RANGES = {"coarse": (0, COARSE_TOP), "fine": (0, FINE_UNITS), "gain": (0, 7), "slew": (0, 15),
                 "window": (0, 15), "hold": (1, 16), "step": (0, 63), "zero": (0.0, 15.9375),
                 "zero_update": (0, 100000)}


class ModelError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


# Temperatures of the drift holds, 40 C either side of the corner's own where that stays within -40 to 125 C
CORNER_TEMP_C = {"tt": 25.0, "ss": 125.0, "ff": -40.0}
DRIFT_STEP_C = 40.0
TEMP_RANGE_C = (-40.0, 125.0)
CAL_RATES_GHZ = (2.5, 3.2, 4.0)

# Thresholds lie within a quarter period at 4.0 GHz, beyond which the level-sensitive detector decides on the
# other edge
LEAD_RANGE_PS = 62.5

# A coarse code and the first point of the fine curve are one reading, written twice
SAME_READING_PS = 0.01


def drift_temperatures(corner):
    temperature = CORNER_TEMP_C[corner]
    low, high = TEMP_RANGE_C
    return tuple(temperature + sign * DRIFT_STEP_C for sign in (-1, 1)
                 if low <= temperature + sign * DRIFT_STEP_C <= high)


@dataclass(frozen=True)
class Fit:
    corner: str
    kind: str
    lock_coarse: int
    lock_fine: int
    fine_codes: tuple
    fine_ps: tuple
    thresholds_ps: tuple
    cal_count: float
    coarse_ps: tuple = None
    fine_range_ps: tuple = None
    cal_rates_ghz: tuple = None
    cal_counts: tuple = None
    relock_coarse: int = None
    relock_fine: int = None
    drift_temps_c: tuple = None
    drift_ps: tuple = None

    @property
    def fine_unit_ps(self):
        return fine_unit_ps(self)


# Key, number of values (a pair for a range) and type of every line of a fit file, in file order, and whether a
# local fit holds it
FIT_KEYS = (("corner", 1, str, True), ("kind", 1, str, True), ("lock_coarse", 1, int, True),
            ("lock_fine", 1, int, True), ("fine_codes", (3, 12), int, True), ("fine_ps", "fine_codes", float, True),
            ("coarse_ps", COARSE_TOP + 1, float, False), ("fine_range_ps", COARSE_TOP + 1, float, False),
            ("thresholds_ps", ARBITERS, float, True), ("cal_rates_ghz", 3, float, False),
            ("cal_counts", 3, float, False), ("cal_count", 1, float, True), ("relock_coarse", 1, int, False),
            ("relock_fine", 1, int, False), ("drift_temps_c", (1, 2), float, False),
            ("drift_ps", "drift_temps_c", float, False))
KINDS = ("full", "local")
SCALAR_KEYS = {key for key, count, _, _ in FIT_KEYS if count == 1}


def fit_keys(kind):
    return [key for key, _, _, local in FIT_KEYS if kind == "full" or local]


def _number(kind, text, where):
    try:
        value = kind(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not {'an integer' if kind is int else 'a number'}") from None
    if kind is float and not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


def parse_fit(text, name="fit"):
    """A fit from the text of a fit file.

    A missing, doubled, unknown, misplaced, wrongly sized or garbled key is an error, and so is a value the model
    cannot run on.
    """
    shapes = {key: (count, kind) for key, count, kind, _ in FIT_KEYS}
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
        if isinstance(count, str):
            if count not in values:
                raise ValueError(f"{where}: {key} comes before {count}")
            low = high = len(values[count])
        elif isinstance(count, tuple):
            low, high = count
        else:
            low = high = count
        if not low <= len(items) <= high:
            wanted = f"{low}" if low == high else f"{low} to {high}"
            raise ValueError(f"{where}: {key} needs {wanted} values, not {len(items)}")
        parsed = [item if kind is str else _number(kind, item, where) for item in items]
        values[key] = parsed[0] if key in SCALAR_KEYS else tuple(parsed)

    # Check the set and order of keys against the kind
    kind = values.get("kind")
    if kind not in KINDS:
        raise ValueError(f"{name}: kind {kind} is not one of {', '.join(KINDS)}")
    wanted = fit_keys(kind)
    missing = [key for key in wanted if key not in values]
    if missing:
        raise ValueError(f"{name} lacks {', '.join(missing)}")
    extra = [key for key in values if key not in wanted]
    if extra:
        raise ValueError(f"{name}: a {kind} fit holds no {', '.join(extra)}")
    if list(values) != wanted:
        raise ValueError(f"{name}: keys are out of order, {' '.join(values)}")
    return check_fit(Fit(**values), name)


def check_fit(fit, name="fit"):
    """The fit itself, or an error where it holds a value the model cannot run on."""
    def fail(message):
        raise ValueError(f"{name}: {message}")

    if fit.corner not in CORNERS:
        fail(f"corner {fit.corner} is not one of {', '.join(CORNERS)}")
    if fit.kind not in KINDS:
        fail(f"kind {fit.kind} is not one of {', '.join(KINDS)}")
    if not 0 <= fit.lock_coarse <= COARSE_TOP or not 0 <= fit.lock_fine <= FINE_UNITS:
        fail(f"lock code ({fit.lock_coarse}, {fit.lock_fine}) is out of range")

    # Fine curve at the lock code
    codes = list(fit.fine_codes)
    if not 3 <= len(codes) <= 12 or len(fit.fine_ps) != len(codes):
        fail(f"{len(codes)} fine codes and {len(fit.fine_ps)} delays, not 3 to 12 of each")
    if codes[0] != 0 or codes[-1] != FINE_UNITS or any(b <= a for a, b in zip(codes, codes[1:])):
        fail(f"fine codes {codes} do not rise from 0 to {FINE_UNITS}")
    if fit.lock_fine not in codes or not {fit.lock_fine - 1, fit.lock_fine + 1} & set(codes):
        fail(f"fine codes {codes} lack lock_fine {fit.lock_fine} and a code next to it")
    if any(b <= a for a, b in zip(fit.fine_ps, fit.fine_ps[1:])) or not fit.fine_ps[0] > 0:
        fail(f"fine delays {fit.fine_ps} do not rise with the code")

    # Detector
    if len(fit.thresholds_ps) != ARBITERS or not all(abs(value) <= LEAD_RANGE_PS for value in fit.thresholds_ps):
        fail(f"a threshold lies outside +-{LEAD_RANGE_PS} ps")
    if not 0 <= fit.cal_count <= ARBITERS:
        fail(f"cal_count {fit.cal_count} is not a count of 0 to {ARBITERS}")
    if fit.kind == "local":
        return fit
    missing = [key for key in fit_keys("full") if getattr(fit, key) is None]
    if missing:
        fail(f"a full fit needs {', '.join(missing)}")

    # Table of every coarse code
    if len(fit.coarse_ps) != COARSE_TOP + 1 or len(fit.fine_range_ps) != COARSE_TOP + 1:
        fail("the table needs a delay and a fine range for each of the 32 coarse codes")
    if min(fit.coarse_ps) <= 0 or min(fit.fine_range_ps) <= 0:
        fail("a coarse delay or fine range is not positive")
    if abs(fit.coarse_ps[fit.lock_coarse] - fit.fine_ps[0]) > SAME_READING_PS:
        fail(f"coarse_ps at the lock code ({fit.coarse_ps[fit.lock_coarse]}) differs from fine_ps at fine 0"
             f" ({fit.fine_ps[0]})")

    # Calibration counts by rate
    if tuple(fit.cal_rates_ghz) != CAL_RATES_GHZ:
        fail(f"cal_rates_ghz {fit.cal_rates_ghz} are not {CAL_RATES_GHZ}")
    if len(fit.cal_counts) != len(CAL_RATES_GHZ) or not all(0 <= count <= ARBITERS for count in fit.cal_counts):
        fail(f"cal_counts {fit.cal_counts} are not three counts of 0 to {ARBITERS}")

    # Relock code and drift
    if not 0 <= fit.relock_coarse <= COARSE_TOP or not 0 <= fit.relock_fine <= FINE_UNITS:
        fail(f"relock code ({fit.relock_coarse}, {fit.relock_fine}) is out of range")
    if tuple(fit.drift_temps_c) != drift_temperatures(fit.corner):
        fail(f"drift temperatures {fit.drift_temps_c} are not {drift_temperatures(fit.corner)} at {fit.corner}")
    if len(fit.drift_ps) != len(fit.drift_temps_c) or any(value == 0 for value in fit.drift_ps):
        fail(f"drift_ps {fit.drift_ps} is not one drift other than 0 for each temperature")
    return fit


def read_fit(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    return parse_fit(path.read_text(), str(path))


def _format(value, kind):
    return str(value) if kind is not float else f"{value:.6g}"


def fit_text(fit, header):
    """The text of a fit file, led by its header as comment lines."""
    lines = header.splitlines() if isinstance(header, str) else list(header)
    if not lines:
        raise ValueError("a fit file needs a header that says where it comes from")
    text = [line if line.startswith("#") else f"# {line}".rstrip() for line in lines]
    kinds = {key: kind for key, _, kind, _ in FIT_KEYS}
    for key in fit_keys(fit.kind):
        value = getattr(fit, key)
        if value is None:
            raise ValueError(f"a {fit.kind} fit needs {key}")
        items = (value,) if key in SCALAR_KEYS else value
        text.append(" ".join([key] + [_format(item, kinds[key]) for item in items]))
    return "\n".join(text) + "\n"


def write_fit(fit, path, header):
    text = fit_text(fit, header)
    parse_fit(text, str(path))
    Path(path).write_text(text)
    return text


# Line

def fine_curve(fit, fine):
    """Delay of the lock code's coarse code at a fine code, on the measured fine curve."""
    if not 0 <= fine <= FINE_UNITS:
        raise ValueError(f"fine {fine} is out of range")
    return float(np.interp(fine, fit.fine_codes, fit.fine_ps))


def line_delay(fit, coarse, fine, drift_ps=0.0):
    """Line delay in ps at a code.

    Other coarse codes than the lock code take the fine curve's shape, scaled to their own fine range.
    """
    if not 0 <= coarse <= COARSE_TOP:
        raise ValueError(f"coarse {coarse} is out of range")
    if coarse == fit.lock_coarse:
        return fine_curve(fit, fine) + drift_ps
    if fit.kind != "full":
        raise ValueError(f"a {fit.kind} fit holds no delay at coarse {coarse}")
    bend = fine_curve(fit, fine) - fine_curve(fit, 0)
    span = fine_curve(fit, FINE_UNITS) - fine_curve(fit, 0)
    return fit.coarse_ps[coarse] + bend * fit.fine_range_ps[coarse] / span + drift_ps


def lock_delay(fit):
    """Line delay at the lock code of 4.0 GHz."""
    return line_delay(fit, fit.lock_coarse, fit.lock_fine)


def segment_unit_ps(fine_codes, fine_ps, lock_fine):
    """Slope of the fine curve's one-unit segment at lock_fine, upward where it was measured."""
    codes = list(fine_codes)
    if lock_fine + 1 in codes and lock_fine in codes:
        low = lock_fine
    elif lock_fine - 1 in codes and lock_fine in codes:
        low = lock_fine - 1
    else:
        raise ValueError(f"fine codes {codes} hold no unit segment at lock_fine {lock_fine}")
    return fine_ps[codes.index(low + 1)] - fine_ps[codes.index(low)]


def fine_unit_ps(fit):
    """Local fine unit at the lock code."""
    return segment_unit_ps(fit.fine_codes, fit.fine_ps, fit.lock_fine)


def period_code(fit, period_ps):
    """Code of one period, of the coarse codes whose fine range holds it the one with fine nearest mid-range."""
    found = []
    for coarse in range(COARSE_TOP + 1):
        if fit.kind != "full" and coarse != fit.lock_coarse:
            continue
        delays = [line_delay(fit, coarse, fine) for fine in range(FINE_UNITS + 1)]
        if delays[0] <= period_ps <= delays[-1]:
            fine = min(range(FINE_UNITS + 1), key=lambda code: abs(delays[code] - period_ps))
            found.append((abs(fine - FINE_UNITS // 2), coarse, fine))
    if not found:
        raise ValueError(f"no code of the {fit.corner} fit reaches {period_ps} ps")
    _, coarse, fine = min(found)
    return coarse, fine


def mean_unit_ps(fit, coarse):
    """Mean fine unit of a coarse code, which a handover's step is judged in."""
    if coarse == fit.lock_coarse:
        return (fine_curve(fit, FINE_UNITS) - fine_curve(fit, 0)) / FINE_UNITS
    return fit.fine_range_ps[coarse] / FINE_UNITS


def cal_count_at(fit, rate_ghz):
    """Zero-point count at a rate, linear in period between the measured rates and held past them."""
    if fit.kind != "full":
        return fit.cal_count
    periods = [1000.0 / rate for rate in fit.cal_rates_ghz]
    order = np.argsort(periods)
    return float(np.interp(1000.0 / rate_ghz, np.array(periods)[order], np.array(fit.cal_counts)[order]))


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


def dead_band(thresholds_ps, cal_count, span_ps=DEAD_BAND_SPAN_PS):
    """Widest gap between adjacent thresholds within span_ps of the zero point, in ps.

    The nearest threshold on each side of the zero point always takes part, so a gap that holds the zero
    point counts in full even where its ends lie farther out than span_ps.
    """
    if not span_ps > 0:
        raise ValueError("the span must be positive")
    zero = zero_lead(thresholds_ps, cal_count)
    ordered = np.sort(np.asarray(thresholds_ps, float))
    below, above = ordered[ordered <= zero], ordered[ordered > zero]
    if len(below) == 0 or len(above) == 0:
        raise ValueError(f"no threshold on one side of the zero point at {zero:+.3f} ps")
    near = ordered[np.abs(ordered - zero) <= span_ps]
    chosen = np.unique(np.concatenate([near, [below[-1], above[0]]]))
    return float(np.max(np.diff(chosen)))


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


def closed_loop_transfer(g, frequency, f_update):
    """L/(1+L) with L(z) = g z^-2 / (1 - z^-1), as a complex transfer."""
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / f_update)
    return g * z ** -2 / (1 - z ** -1 + g * z ** -2)


def closed_loop(g, frequency, f_update):
    """Magnitude of L/(1+L) with L(z) = g z^-2 / (1 - z^-1)."""
    return np.abs(closed_loop_transfer(g, frequency, f_update))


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
RECORD = re.compile(r"^update (\d+) coarse (\d+) fine (\d+) acc (\d+) count (\d+) locked ([01])"
                    r" phase_error_ps (-?\d+\.\d+)$")
RECORD_FIELDS = ("update", "coarse", "fine", "acc", "count", "locked")
PROGRESS = re.compile(r"^(dll_model_tb: |  )\S")

COMMON_KEYS = ("gain_register", "step_register", "code_errors")
RUN_KEYS = {
    "cold": ("locked", "lock_ns", "lead_ps", "coarse", "fine", "zero", "cal_done", "range_failure", "delay_zero_ps"),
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
            *fields, error = found.groups()
            record = {name: int(value) for name, value in zip(RECORD_FIELDS, fields)}
            if record["acc"] > 31:
                raise ValueError(f"line {number}: accumulator {record['acc']} is not 0 to 31")
            record["phase_error_ps"] = float(error)
            records.append(record)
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


def fit_args(fit, period_ps, folder):
    """Plusargs of a run: the period and the fit, written to a file of its own in folder for the testbench."""
    text = fit_text(fit, ["Written by the loop model for its testbench runs"])
    path = Path(folder) / f"fit_{fit.corner}_{hashlib.sha1(text.encode()).hexdigest()[:12]}.txt"
    if not path.is_file():
        write_fit(fit, path, ["Written by the loop model for its testbench runs"])
    return [f"+period_ps={period_ps:.6f}", f"+fit={path.resolve()}"]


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


def _need_full(fit, what):
    if fit.kind != "full":
        raise ValueError(f"{what} needs a full fit, and the {fit.corner} fit is {fit.kind}")


def cold_start(fit, rate_ghz, testbench, gain=None, delay_zero_ps=None):
    """Cold start from reset with calibration at one rate, with delay(0,0) moved by a drift where asked."""
    _need_full(fit, "a cold start")
    args = fit_args(fit, 1000.0 / rate_ghz, Path(testbench).parent) + _gain_args(gain) + [f"+limit_ns={COLD_RUN_NS}"]
    if delay_zero_ps is not None:
        args.append(f"+delay_zero_ps={delay_zero_ps:.6f}")
    results, _ = simulate(testbench, "cold", args)
    results["one_period"] = int(bool(results["locked"]) and at_one_period(fit, results["lead_ps"]))
    log(f"{fit.corner} {rate_ghz:.1f} GHz: locked {results['locked']} after {results['lock_ns']:.1f} ns at coarse "
        f"{results['coarse']} fine {results['fine']}, lead {results['lead_ps']:.2f} ps, one period "
        f"{results['one_period']}, ZERO {results['zero']:.4f}, range failure {results['range_failure']}")
    return results


def relock(fit, drift_ps, testbench, gain=None):
    """Lock at 2.5 GHz, sleep through a drift of the whole line in ps, and relock."""
    _need_full(fit, "a relock")
    results, _ = simulate(testbench, "relock", fit_args(fit, 1000.0 / RELOCK_RATE_GHZ, Path(testbench).parent)
                          + _gain_args(gain) + [f"+limit_ns={COLD_RUN_NS}", f"+relock_limit_ns={RELOCK_RUN_NS}",
                                                f"+drift_ps={drift_ps:.6f}"])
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


def range_failures_reported(runs):
    """Starts past one period that end with the range failure in STATUS and no lock."""
    reported = 0
    for delay, run in runs.items():
        ended = "reported the range failure" if run["range_failure"] else "reported no range failure"
        log(f"delay(0,0) {delay:.1f} ps: {ended}, locked {run['locked']} at coarse {run['coarse']} fine "
            f"{run['fine']}")
        reported += int(bool(run["range_failure"]) and not run["locked"])
    return reported


def relock_drifts(fit):
    """The signed drifts to relock from, each an error where missing or zero."""
    _need_full(fit, "the relock")
    drifts = fit.drift_ps or ()
    if not drifts or any(not value or not math.isfinite(value) for value in drifts):
        raise ModelError(f"the {fit.corner} fit holds no usable drift: {drifts}")
    return drifts


def figures(fit, build_dir=BUILD, gain=None):
    """Closed-loop figures of one fit: cold lock, relock, rate sweep, bandwidth and code checks."""
    check_fit(fit, f"{fit.corner} fit")
    drifts = relock_drifts(fit)
    testbench = build(build_dir)

    # Start cold at every rate
    runs = {rate: cold_start(fit, rate, testbench, gain) for rate in RATES_GHZ}

    # Relock from every measured drift, each with its own sign
    relocks = [relock(fit, drift, testbench, gain) for drift in drifts]
    cold = runs[RELOCK_RATE_GHZ]
    log(f"{fit.corner}: the model locks at 2.5 GHz on coarse {cold['coarse']} fine {cold['fine']}, the drift was"
        f" held at coarse {fit.relock_coarse} fine {fit.relock_fine}")

    # Start at 4.0 GHz with the line a little past one period
    past = {delay: cold_start(fit, STEP_RATE_GHZ, testbench, gain, delay) for delay in RANGE_FAILURE_DELAYS_PS}

    # Read the controller settings in force
    # The search measures STEP where the lock lies in two codes, so it differs from run to run.
    every = list(runs.values()) + relocks + list(past.values())
    gains = {run["gain_register"] for run in every}
    if len(gains) != 1:
        raise ModelError(f"the runs read different GAIN registers: {sorted(gains)}")
    gain_register = gains.pop()
    step_register = runs[RELOCK_RATE_GHZ]["step_register"]
    log(f"{fit.corner}: STEP after the cold starts from 2.5 to 4.0 GHz: "
        f"{' '.join(str(runs[rate]['step_register']) for rate in RATES_GHZ)}")
    shift = gain_register & 7

    # Take the small-signal loop at the worst rate
    per_unit = counts_per_unit(fit)
    g = per_unit * 2.0 ** -shift
    bandwidth = loop_bandwidth(g, WORST_UPDATE_HZ)

    # Count bad codes of the runs that should lock, and of the starts past one period apart
    errors = sum(run["code_errors"] for run in list(runs.values()) + relocks)
    past_errors = sum(run["code_errors"] for run in past.values())
    if past_errors:
        log(f"{fit.corner}: the starts past one period saw {past_errors} bad codes")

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
        "code_errors": errors,
        "range_failures_reported": range_failures_reported(past),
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
    args = fit_args(fit, 1000.0 / rate_ghz, testbench.parent) + [f"+coarse={preset['coarse']}", f"+fine={preset['fine']}",
                                               f"+shift={preset['gain']}", f"+slew={preset['slew']}",
                                               f"+window={preset['window']}", f"+hold={preset['hold']}",
                                               f"+step={preset['step']}", f"+zero={preset['zero']:.4f}",
                                               f"+zero_update={preset['zero_update']}", f"+updates={updates}"]
    results, records = simulate(testbench, "step", args)
    if results["code_errors"]:
        raise ModelError(f"{fit.corner} step response: the line and detector models saw {results['code_errors']}"
                         " bad codes")
    return records


# Fit files

def copy_cases(run_folders, run, folder=CASES):
    """Copy the fit.txt of each run folder into fit_<corner>.txt, with a generated-file header naming the run."""
    if not run or not run.strip():
        raise ValueError("name the run that measured the fits")
    folder = Path(folder)
    found = {}
    for run_folder in run_folders:
        source = Path(run_folder) / "fit.txt"
        fit = read_fit(source)
        if fit.kind != "full":
            raise ValueError(f"{source} is a {fit.kind} fit, and the test cases need full ones")
        if fit.corner in found:
            raise ValueError(f"{source} and {found[fit.corner][0]} are both at {fit.corner}")
        comments = [line for line in source.read_text().splitlines() if line.startswith("#")]
        found[fit.corner] = (source, fit, comments)
    folder.mkdir(parents=True, exist_ok=True)
    for corner, (source, fit, comments) in found.items():
        header = [f"Generated by python3 -m pitch_skew.model cases from the fit.txt of {run.strip()}, {corner}."
                  " Do not edit."] + comments
        write_fit(fit, folder / f"fit_{corner}.txt", header)
        log(f"wrote {folder / f'fit_{corner}.txt'} from {source}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pitch_skew.model",
                                     description="Fit files and closed-loop runs of the real-number loop model.")
    commands = parser.add_subparsers(dest="command", required=True)
    cases = commands.add_parser("cases", help="copy the fit.txt of measuring runs into the test cases")
    cases.add_argument("runs", nargs="+")
    cases.add_argument("--out", default=str(CASES))
    cases.add_argument("--run", required=True, help="the run that measured the fits, as the header names it")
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
            copy_cases(options.runs, options.run, options.out)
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
