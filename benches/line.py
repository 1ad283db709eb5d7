"""Delay line bench"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pitch_skew import lock_code, mismatch, spice, waves  # noqa: E402
from pitch_skew.spacing import spacing_drift  # noqa: E402

COARSE_CODES = 32
FINE_UNITS = 32
TAPS = ["v(tap0_t)", "v(xline.tap1_t)", "v(xline.tap2_t)", "v(xline.tap3_t)", "v(tap4_t)"]
INPUT = "v(lin_t)"
SUPPLY = "i(vline)"

# Fine sweep at one coarse code: R5 takes the four codes from 12, the rest show every unit position
SWEEP_COARSE = 4
SWEEP_FINE = list(range(12, 17))
SPACING_FINE = [12, 13, 14, 15]

# Timing of the stimulus
CODE_EDGE = 10e-12
# The code drivers take up to about 50 ps to swing the bit 4 switches at ss
CODE_SETTLE = 60e-12
CLOCK_EDGE = 20e-12
CELLS = 8
SETTLE_CELLS = 3.0
LOW_MIN = 60e-12
GLITCH_CELLS = 1.2
HIGH_CELLS = 3.0
RELEASE_SLOWING = 0.25
MARGIN = 0.02
MARGIN_TIME = 5e-12
LEAD_TIME = 5e-12
FINE_RANGE_GUESS = 1.5

# The decks ramp their supplies from zero, and the line takes up to about 300 ps at ss to settle at the
# clock's high level, so the first code of a single-pulse run starts after that
SCHEDULE_START = 400e-12
RAMP_LOADS_END = 150e-12

# Probe guesses of the shortest and longest line delay and the input delay, generous for each corner
PROBE_GUESS = {"tt": (175e-12, 800e-12, 70e-12), "ss": (255e-12, 1250e-12, 90e-12), "ff": (120e-12, 490e-12, 50e-12)}
PROBE_UNKNOWN = (400e-12, 2000e-12, 100e-12)
PROBE_LEAD = 0.25
PROBE_SPREAD = 50e-12

# Lead cell share of the line for the model's first run, measured at 0.127 to 0.129 at tt, ss and ff
FIT_LEAD = 0.15

# Largest simulator steps
# The handover run keeps 1 ps (250 steps a 4.0 GHz cycle), because the handover hit is a jitter figure.
# Single-pulse runs take 2 ps, which moved no difference between two codes by more than 0.04 ps at ss or ff,
# and so do the model's holds, which it moved by under 0.1 ps at the lock code and 1% in the fine unit. Their
# breakpoints must sit on multiples of the step, because one on an odd picosecond stopped a 2 ps run, so a hold's
# 125 ps half period becomes 124 ps low and 126 ps high.
RUNNING_STEP = 1e-12
PULSE_STEP = 2e-12
FIT_STEP = 2e-12

# ngspice CPU seconds of each run, by run name
CPU_SECONDS = {}


class Point:
    def __init__(self, coarse, fine, measured=True):
        self.coarse, self.fine, self.measured = coarse, fine, measured
        self.kind = self.estimate = self.code_time = self.fall = self.rise = self.end = None


def linear_estimate(low, high):
    """Line delay guess from the delays at the shortest and longest codes, with a margin."""
    span = COARSE_CODES - 1 + FINE_RANGE_GUESS

    def estimate(coarse, fine):
        steps = coarse + FINE_RANGE_GUESS * fine / FINE_UNITS
        return (low + (high - low) * steps / span) * (1 + MARGIN) + MARGIN_TIME
    return estimate


def build_schedule(points, estimate, input_delay, lead_share, input_spread=8e-12, start=None, grid=1e-12):
    """Place code changes and clock edges so that every measured edge crosses the line at one code.

    A point that switches loads off changes its code while the whole line is high. The falling edge
    that follows settles every released plate, which clamps below vss once and slows that edge, so the
    low time before the measured rising edge grows with the released delay. A point that only switches
    loads in changes its code as soon as the previous edge has left tap4. input_delay is the delay from
    the clock source to the lead cell input, within input_spread, and lead_share the lead cell's delay as a
    share of the line's. Every time falls on a multiple of grid.
    """
    def on_grid(value):
        return round(value / grid) * grid

    now, previous = on_grid(SCHEDULE_START if start is None else start), None
    for point in points:
        point.estimate = estimate(point.coarse, point.fine)
        cell = point.estimate / CELLS
        low = max(SETTLE_CELLS * cell, LOW_MIN)
        point.code_time = on_grid(now)
        grows = previous is not None and previous.coarse & point.coarse == previous.coarse and point.fine >= previous.fine
        if grows:
            point.kind = "grow"
            rise = point.code_time + CODE_SETTLE + GLITCH_CELLS * cell - (input_delay - input_spread)
            fall = max(rise - low, previous.rise + CLOCK_EDGE + HIGH_CELLS * cell)
            point.fall = on_grid(fall)
            point.rise = on_grid(max(rise, fall + low))
        else:
            point.kind = "reset"
            # At the operating point every plate sits at vss under a high rail, as if just released
            if previous is None:
                released = estimate(COARSE_CODES - 1, FINE_UNITS) - point.estimate
            else:
                released = previous.estimate - estimate(previous.coarse & point.coarse, min(previous.fine, point.fine))
            point.fall = on_grid(point.code_time + CODE_SETTLE - (input_delay - input_spread))
            point.rise = on_grid(point.fall + low + RELEASE_SLOWING * max(released, 0.0))
        point.end = on_grid(point.rise + input_delay + input_spread + (1 + lead_share) * point.estimate + LEAD_TIME)
        now, previous = point.end, point
    return points


def clock_source(points, vdd="{vdd}", tail=()):
    """The clock source: high at the start, one low pulse a point, then any extra (time, level) pairs."""
    pairs = [(0.0, vdd)]
    for point in points:
        pairs += [(point.fall, vdd), (point.fall + CLOCK_EDGE, 0), (point.rise, 0), (point.rise + CLOCK_EDGE, vdd)]
    pairs += list(tail)
    return pwl_source("Vck", "ck_src", pairs)


def code_sources(points, vdd="{vdd}", tail=()):
    """One source a code line, switching with CODE_EDGE edges at each point's code time.

    Every load is in while the supplies ramp, so that each plate starts at vss under its rail as at a DC
    operating point, and the first code follows at RAMP_LOADS_END or at its own code time if later.
    """
    changes = [(p.code_time, p.coarse, p.fine) for p in points] + list(tail)
    if not changes:
        raise ValueError("no code to drive")
    first_time, first_coarse, first_fine = changes[0]
    changes = [(0.0, COARSE_CODES - 1, FINE_UNITS),
               (max(first_time, RAMP_LOADS_END), first_coarse, first_fine)] + changes[1:]
    lines = []
    names = [(f"Vc{bit}", f"c{bit}", lambda c, f, bit=bit: (c >> bit) & 1) for bit in range(5)]
    names += [(f"Vf{unit}", f"f{unit}", lambda c, f, unit=unit: unit < f) for unit in range(FINE_UNITS)]
    for name, node, level in names:
        pairs, state = [], None
        for when, coarse, fine in changes:
            value = level(coarse, fine)
            if state is None:
                pairs.append((0.0, vdd if value else 0))
            elif value != state:
                pairs += [(when, vdd if state else 0), (when + CODE_EDGE, vdd if value else 0)]
            state = value
        lines.append(pwl_source(name, node, pairs) if len(pairs) > 1 else f"{name} {node} 0 {pairs[0][1]}")
    return "\n".join(lines)


def pwl_source(name, node, pairs):
    # Put breakpoints on whole picoseconds, because one at 9380.5 ps stopped a run with "timestep too small"
    words = [f"{round(t * 1e12)}p {value}" for t, value in pairs]
    times = [round(t * 1e12) for t, _ in pairs]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError(f"{name}: breakpoints are not strictly increasing")
    rows = [" ".join(words[i:i + 8]) for i in range(0, len(words), 8)]
    return f"{name} {node} 0 pwl(" + "\n+ ".join(rows) + ")"


def single_crossing(time, values, level, start, stop, what):
    """The one rising crossing of level in [start, stop); anything else is an error."""
    found = waves.in_window(waves.crossings(time, values, level, rising=True), start, stop)
    if len(found) != 1:
        raise ValueError(f"{what}: {len(found)} rising crossings between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    return float(found[0])


def edge_times(vectors, point, level):
    """Rising crossings of the lead cell input and of tap0 to tap4 for one point's measured edge."""
    time = vectors["time"]
    times = [single_crossing(time, vectors[INPUT], level, point.code_time, point.end, f"{INPUT} at {point.coarse}/{point.fine}")]
    for name in TAPS:
        times.append(single_crossing(time, vectors[name], level, point.code_time, point.end, f"{name} at {point.coarse}/{point.fine}"))
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"edges out of order at {point.coarse}/{point.fine}")
    if times[1] < point.code_time + CODE_SETTLE:
        raise ValueError(f"tap0 rose before the code settled at {point.coarse}/{point.fine}")
    return times


def overlap_steps(fine0, fine_full):
    """Overlap of each coarse code's full fine range with the next code, in that pair's own coarse step.

    Where a coarse step is not positive the mean step is the unit, so a broken line still reads as a poor overlap.
    """
    fine0, fine_full = np.asarray(fine0, float), np.asarray(fine_full, float)
    if fine0.shape != fine_full.shape or len(fine0) < 2:
        raise ValueError("overlap needs equal delay lists of at least two coarse codes")
    steps = np.diff(fine0)
    mean_step = (fine0[-1] - fine0[0]) / (len(fine0) - 1)
    if not mean_step > 0:
        raise ValueError("the coarse range does not grow")
    unit = np.where(steps > 0, steps, mean_step)
    return (fine_full[:-1] - fine0[1:]) / unit


def is_monotonic(*sequences):
    """1 when every sequence of delays rises strictly, else 0."""
    for sequence in sequences:
        sequence = np.asarray(sequence, float)
        if len(sequence) < 2 or not np.all(np.isfinite(sequence)):
            raise ValueError("a monotonic check needs at least two finite delays")
        if np.any(np.diff(sequence) <= 0):
            return 0
    return 1


def fine_range_steps(fine0, fine_full):
    """Least fine range over the coarse codes, in mean coarse steps."""
    fine0, fine_full = np.asarray(fine0, float), np.asarray(fine_full, float)
    mean_step = (fine0[-1] - fine0[0]) / (len(fine0) - 1)
    if not mean_step > 0:
        raise ValueError("the coarse range does not grow")
    return float(np.min(fine_full - fine0) / mean_step)


def carries_in_units(fine0, fine_full):
    """Every carry in fine units of the code it leaves.

    A carry is the fine-0 delay of one coarse code less that of the code below. Each carry is divided by the fine
    unit measured at its lower code, because a handover there takes STEP units of that code's fine bank, and the
    unit grows by about 5% from code 0 to the middle codes as the edges slow. The mean unit would count that
    growth as a carry error.
    """
    fine0, fine_full = np.asarray(fine0, float), np.asarray(fine_full, float)
    if fine0.shape != fine_full.shape or fine0.ndim != 1 or len(fine0) < 2:
        raise ValueError("the carry spread needs equal delay lists of at least two coarse codes")
    if not (np.all(np.isfinite(fine0)) and np.all(np.isfinite(fine_full))):
        raise ValueError("the carry spread needs finite delays")
    units = (fine_full - fine0) / FINE_UNITS
    if not np.all(units > 0):
        raise ValueError("the fine range does not lengthen the line at every code")
    return np.diff(fine0) / units[:-1]


def carry_spread(fine0, fine_full):
    """Worst distance of a carry from the mean coarse step, in fine units, and the code the carry leaves.

    The mean coarse step is the mean of the carries in units of their own codes (see carries_in_units).
    """
    carries = carries_in_units(fine0, fine_full)
    misses = carries - carries.mean()
    worst = int(np.argmax(np.abs(misses)))
    return float(abs(misses[worst])), worst


def write_deck(folder, name, points, stop, tail_clock=(), tail_codes=(), temperature=None, step=RUNNING_STEP):
    """The bench deck with this run's stimulus beside it, at the corner's temperature unless one is given."""
    if not 0 < step <= CLOCK_EDGE / 4:
        raise ValueError(f"a largest step of {step * 1e12:g} ps does not resolve the clock edges")
    stimulus = folder / f"{name}_stimulus.spice"
    stimulus.write_text(f"* Stimulus of {name}, written by benches/line.py\n"
                        + clock_source(points, tail=tail_clock) + "\n" + code_sources(points, tail=tail_codes) + "\n")
    text = (ROOT / "benches" / "line.sp").read_text()
    words = {"HEADER_FILE": os.environ["SIGNOFF_HEADER"], "NETLIST_FILE": os.environ["SIGNOFF_NETLIST"],
             "ARB_WIRE_SCALE": os.environ.get("SIGNOFF_ARB_WIRE_SCALE", "1"), "STIMULUS_FILE": stimulus.name,
             "STOP_TIME": f"{round(stop * 1e12)}p", "WAVE_FILE": f"{name}_waves.txt",
             "TEMPERATURE_CARD": "" if temperature is None else f".temp {temperature:g}",
             "MISMATCH_FILE": mismatch.place(folder).name}

    # Set the largest step on the .tran card, where line.sp holds 1 ps
    card = "STOP_TIME 0 1p"
    if card not in text:
        raise spice.SimulationError("line.sp holds no .tran card ending in STOP_TIME 0 1p")
    text = text.replace(card, f"STOP_TIME 0 {step * 1e12:g}p")
    for word, value in words.items():
        if word not in text:
            raise spice.SimulationError(f"line.sp holds no {word}")
        text = text.replace(word, str(value))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def simulate(folder, name, points, stop, **options):
    deck = write_deck(folder, name, points, stop, **options)
    started = os.times().children_user
    spice.run(deck, minutes=40)
    used = os.times().children_user - started
    CPU_SECONDS[name] = used
    spice.log(f"{name}: {used:.0f} s of ngspice CPU for {stop * 1e9:.1f} ns")
    return waves.read_wrdata(folder / f"{name}_waves.txt")


def warm_up(coarse, fine):
    # Run unmeasured edges first, so the floating plates reach their steady levels
    return [Point(coarse, fine, measured=False) for _ in range(2)]


# Running clock
CLOCK_PERIOD = 250e-12
PERIOD_2G5 = 400e-12
CLOCK_START = 100e-12

# Handovers at the heaviest carries that drift can bring, each direction at four clock phases
HANDOVER_CARRIES = (7, 15)
HANDOVER_PHASES = 4
HANDOVER_CYCLES = 4
HANDOVER_WARM = 2
PHASES = ["v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)"]
JUDGED_NAMES = ["ph0", "ph90", "ph180", "ph270", "tap4"]

# Released plates reach their running level slowly after the operating point, where every plate of a
# high rail sits at vss. At ss code 0 reads 16 ps short on the first edge and comes within 0.1 ps after
# 12 cycles, so the code-0 row waits MIN_CYCLES. The model's figures wait SETTLE_CYCLES, within 1 ps.
SETTLE_CYCLES = 6
MIN_CYCLES = 12

# Largest fine step of the lock code's curve that needs no settling cycles
JUMP_UNITS = 2


class Hold:
    """A code held under a running clock, with `warm` unmeasured cycles before `edges` measured ones.

    Without a period the hold runs at 4.0 GHz, or slower where a half period would be shorter than
    SETTLE_CELLS cell delays, because such pulses die in the line.
    """

    def __init__(self, coarse, fine, period=None, edges=1, warm=0):
        self.coarse, self.fine, self.period, self.edges, self.warm = coarse, fine, period, edges, warm
        self.code_time = self.end = self.low = None
        self.rises = []


def hold_period(delay):
    """The clock period of a hold: 4.0 GHz, unless the half period would be under SETTLE_CELLS cell delays."""
    half = math.ceil(SETTLE_CELLS * delay / CELLS * 1e12) * 1e-12
    return max(CLOCK_PERIOD, 2 * half)


def low_time(period, grid):
    """Low pulse of a clock cycle: the half period rounded down to the grid, the high pulse taking the rest."""
    return math.floor(period / 2 / grid + 1e-6) * grid


def clock_schedule(holds, estimate, input_delay, lead_share, input_spread=8e-12, start=CLOCK_START, grid=1e-12):
    """Source cycles (fall, rise) and code changes (time, coarse, fine) for a list of holds.

    Each hold changes the code once the previous hold's last measured edge has left tap4, lets the next
    falling edge reach the lead cell after the code has settled, so that every released plate clamps on it,
    and measures the rising edges that follow. After the high pulse behind a hold's last measured edge the
    cycles run at the next hold's period, so the edges in flight at a code change already belong to the
    next rate. hold.rises holds the source rise times of the measured edges. Every time falls on a multiple
    of grid.
    """
    def picoseconds(value):
        return round(value / grid) * grid

    cycles, changes = [], []
    last_rise = None
    for number, hold in enumerate(holds):
        if hold.period is None:
            hold.period = hold_period(estimate(hold.coarse, hold.fine))
        if round(hold.period * 1e12) % 2 or abs(hold.period / grid - round(hold.period / grid)) > 1e-6:
            raise ValueError("every period must be an even number of picoseconds and a multiple of the grid")
        hold.low = low_time(hold.period, grid)
        high = hold.period - hold.low
        hold.code_time = 0.0 if number == 0 else holds[number - 1].end
        changes.append((hold.code_time, hold.coarse, hold.fine))

        # Keep the high pulse behind the last measured edge at least as long as that hold's, because a
        # shorter one dies in the slower line and takes the measured edge with it
        if last_rise is None:
            fall = start
        else:
            previous = holds[number - 1]
            fall = picoseconds(last_rise + max(high, previous.period - previous.low))
        ready = hold.code_time + CODE_SETTLE - (input_delay - input_spread)
        while fall < ready:
            cycles.append((fall, picoseconds(fall + hold.low)))
            fall = picoseconds(fall + hold.period)
        for _ in range(hold.warm):
            cycles.append((fall, picoseconds(fall + hold.low)))
            fall = picoseconds(fall + hold.period)
        hold.rises = []
        for _ in range(hold.edges):
            cycles.append((fall, picoseconds(fall + hold.low)))
            hold.rises.append(cycles[-1][1])
            fall = picoseconds(fall + hold.period)
        last_rise = cycles[-1][1]
        delay = (1 + lead_share) * estimate(hold.coarse, hold.fine)
        hold.end = picoseconds(last_rise + input_delay + input_spread + delay + LEAD_TIME)
    return cycles, changes


def carry_on(cycles, stop, period, grid=1e-12):
    """The cycles, carried on at `period` while a whole cycle fits before the stop time, on multiples of grid."""
    cycles = list(cycles)
    low = low_time(period, grid)
    fall = cycles[-1][1] + period - low
    while fall + low + CLOCK_EDGE < stop:
        cycles.append((round(fall / grid) * grid, round((fall + low) / grid) * grid))
        fall += period
    return cycles


def clock_pairs(cycles, vdd="{vdd}"):
    """PWL pairs of a running clock that starts high."""
    pairs = []
    for fall, rise in cycles:
        pairs += [(fall, vdd), (fall + CLOCK_EDGE, 0), (rise, 0), (rise + CLOCK_EDGE, vdd)]
    return pairs


def rising_edges(vectors, level):
    """Rising crossings of the lead cell input and of every tap, in order from the start of the run."""
    time = vectors["time"]
    return [waves.crossings(time, vectors[name], level, rising=True) for name in [INPUT] + TAPS]


def follow_edge(edges, source_rise, window, what):
    """Lead cell input and tap times of the edge that leaves the source at `source_rise`.

    Each node's edge is the first rising crossing after the previous node's, which is the same edge as long
    as every hop takes less than one period, because the edge ahead left that node a period earlier. A hop
    longer than `window` means a lost pulse.
    """
    times, start = [], source_rise
    for found in edges:
        index = int(np.searchsorted(found, start, side="right"))
        if index == len(found) or found[index] - start > window:
            raise ValueError(f"{what}: no edge within {window * 1e12:.0f} ps of {start * 1e12:.0f} ps")
        start = float(found[index])
        times.append(start)
    return times


def hold_edges(edges, hold):
    """Input and tap times of each measured edge of a hold, checked against the hold's code change and end."""
    found = []
    for rise in hold.rises:
        what = f"{hold.coarse}/{hold.fine} edge at {rise * 1e12:.0f} ps"
        times = follow_edge(edges, rise, hold.period, what)
        if times[1] < hold.code_time + CODE_SETTLE:
            raise ValueError(f"{what}: tap0 rose before the code settled")
        if times[-1] > hold.end:
            raise ValueError(f"{what}: tap4 rose after the next code change")
        found.append(times)
    return found


def run_holds(folder, name, holds, estimate, input_delay, lead_share, level, temperature=None):
    """Simulate a list of holds under a running clock, at the largest step FIT_STEP.

    Returns each hold's line delay by code, the longest delay from the source to the lead cell input and
    the largest lead cell delay as a share of the line's.
    """
    cycles, changes = clock_schedule(holds, estimate, input_delay, lead_share, grid=FIT_STEP)
    stop = round((holds[-1].end + 20e-12) / FIT_STEP) * FIT_STEP
    pairs = clock_pairs(carry_on(cycles, stop, holds[-1].period, grid=FIT_STEP))
    vectors = simulate(folder, name, [], stop, tail_clock=pairs, tail_codes=changes, temperature=temperature,
                       step=FIT_STEP)
    edges = rising_edges(vectors, level)
    delays, inputs, shares = {}, [], []
    for hold in holds:
        found = hold_edges(edges, hold)
        delays[hold.coarse, hold.fine] = float(np.mean([times[-1] - times[1] for times in found]))
        inputs += [times[0] - rise for times, rise in zip(found, hold.rises)]
        shares += [(times[1] - times[0]) / (times[-1] - times[1]) for times in found]
    return delays, max(inputs), max(shares)


def handover_codes(coarse, step):
    """The codes of a coarse handover up from full-scale tracking: (coarse, 31), then (coarse + 1, 31 - step)."""
    top = FINE_UNITS - 1
    if not 0 <= coarse < COARSE_CODES - 1 or not 0 < step <= top:
        raise ValueError(f"no handover from coarse {coarse} with a step of {step} units")
    return (coarse, top), (coarse + 1, top - step)


def phase_hit(source_rises, tap_times, last_times, switch, stable, back):
    """Worst move of any tap's phase against its phase before a code switch, over the edges after it.

    tap_times holds one row an edge and one column a judged tap, and last_times the time at which each edge
    left the line. Edges that left after `stable` and before `switch` give the reference, and edges that
    left after `switch` and before `back` are judged.
    """
    source_rises, tap_times = np.asarray(source_rises, float), np.asarray(tap_times, float)
    last_times = np.asarray(last_times, float)
    if tap_times.ndim != 2 or not len(tap_times) == len(source_rises) == len(last_times):
        raise ValueError("a phase hit needs tap times and an exit time for every source rise")
    if not (np.all(np.isfinite(tap_times)) and np.all(np.isfinite(last_times))):
        raise ValueError("a phase hit needs finite tap times")
    phases = tap_times - source_rises[:, None]
    reference = (last_times >= stable) & (last_times < switch)
    judged = (last_times > switch) & (last_times < back)
    if not reference.any() or not judged.any():
        raise ValueError("a phase hit needs edges both before and after the switch")
    moves = phases[judged] - phases[reference].mean(axis=0)
    return float(np.max(np.abs(moves)))


def handover_switches(first_rise, period, cycles=HANDOVER_CYCLES, phases=HANDOVER_PHASES, grid=1e-12):
    """Code switch times of one carry: up at even numbers, back at odd ones.

    Switches lie `cycles` periods apart from `cycles` periods after first_rise, and each up and back pair lands
    1/phases of a period later in the clock than the pair before, so either direction meets the edges in
    flight at every phase. Every time falls on a multiple of grid.
    """
    if cycles < 1 or phases < 1:
        raise ValueError("a handover needs at least one cycle between switches and one phase")
    shift = period / phases
    return [round((first_rise + (number + 1) * cycles * period + (number // 2) * shift) / grid) * grid
            for number in range(2 * phases)]


def handover_edges(phases):
    """Measured edges of a carry's hold: enough for every switch and a judged window after the last one."""
    return (2 * phases + 1) * HANDOVER_CYCLES + 2


def output_times(output_edges, tap_times, window, what):
    """Rising crossings of ph0 to ph270, each the first after its tap's crossing and within `window` of it."""
    times = []
    for name, found, start in zip(PHASES, output_edges, tap_times):
        index = int(np.searchsorted(found, start, side="right"))
        if index == len(found) or found[index] - start > window:
            raise ValueError(f"{what}: no {name} edge within {window * 1e12:.0f} ps of its tap")
        times.append(float(found[index]))
    return times


def worst_handover(hits):
    """The largest hit of a list of (hit, where) pairs; an empty list or one that is not finite is an error."""
    if not hits:
        raise ValueError("no handover was judged")
    values = np.array([hit for hit, _ in hits], float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a handover hit is not finite")
    return hits[int(np.argmax(values))]


def handover_plan(carries, lock, estimate, input_delay, lead_share, with_power):
    """Holds, clock cycles, code changes and stop time of the running-clock run.

    carries holds (coarse, step) pairs. Each carry holds (coarse, 31) at 4.0 GHz, or slower where the line is too
    long for that (see hold_period), then hands over up and back at HANDOVER_PHASES clock phases. At tt the lock
    coarse code with fine 31 is held at 4.0 GHz for the power. Returns the holds, the (hold, first, second) of
    each carry, the cycles, the code changes in time order and the stop time.
    """
    holds = [Hold(0, 0, warm=MIN_CYCLES, edges=2, period=CLOCK_PERIOD)]
    if with_power:
        holds.append(Hold(lock, FINE_UNITS - 1, edges=4, period=CLOCK_PERIOD))
    handovers = []
    for coarse, step in carries:
        first, second = handover_codes(coarse, step)
        period = hold_period(max(estimate(*first), estimate(*second)))
        hold = Hold(*first, warm=HANDOVER_WARM, edges=handover_edges(HANDOVER_PHASES), period=period)
        holds.append(hold)
        handovers.append((hold, first, second))
    cycles, changes = clock_schedule(holds, estimate, input_delay, lead_share)
    for hold, first, second in handovers:
        hold.switches = handover_switches(hold.rises[0], hold.period)
        if hold.switches[-1] + HANDOVER_CYCLES * hold.period > hold.rises[-1] + hold.period / 2:
            raise ValueError(f"the hold of {first[0]}/{first[1]} ends before its last judged window")
        changes += [(time, *(second if number % 2 == 0 else first)) for number, time in enumerate(hold.switches)]
    changes.sort(key=lambda change: change[0])
    stop = holds[-1].end + 20e-12
    return holds, handovers, carry_on(cycles, stop, holds[-1].period), changes, stop


def clock_run(folder, level, vdd, carries, lock, estimate, input_delay, lead_share, with_power):
    """Code 0 and coarse handovers under a running clock, in one transient (see handover_plan).

    ph0 to ph270 and tap4 are judged at every switch against the two edges before it.
    """
    holds, handovers, cycles, changes, stop = handover_plan(carries, lock, estimate, input_delay, lead_share,
                                                            with_power)
    vectors = simulate(folder, "line_clock", [], stop, tail_clock=clock_pairs(cycles), tail_codes=changes)

    # Line delay at code 0, which must have settled
    edges = rising_edges(vectors, level)
    zero = [times[-1] - times[1] for times in hold_edges(edges, holds[0])]
    if abs(zero[1] - zero[0]) > 0.2e-12:
        raise ValueError(f"code 0 still moves by {(zero[1] - zero[0]) * 1e12:.2f} ps a cycle")
    result = {"delay_min": float(np.mean(zero))}
    if with_power:
        power_hold = holds[1]
        hold_edges(edges, power_hold)
        result["power"] = waves.average_power(vectors["time"], vectors[SUPPLY], vdd, power_hold.rises[0],
                                              power_hold.rises[-1] + power_hold.period)

    # Judge ph0 to ph270 and tap4 at every switch of every carry
    outputs = [waves.crossings(vectors["time"], vectors[name], level, rising=True) for name in PHASES]
    hits = []
    for hold, first, second in handovers:
        hits += judge_handover(edges, outputs, hold, first, second)
    result["handover"] = hits
    return result


def judge_handover(edges, outputs, hold, first, second):
    """(hit, where) pairs of one carry's switches, for ph0 to ph270 and tap4.

    An edge that is lost in the line or in a phase buffer outranks any phase hit, so it counts as one hit
    of a whole period and the carry's switches are not judged further.
    """
    rises = np.array(hold.rises)
    judged, last = [], []
    try:
        settled = hold_edges(edges, hold)[0][-1]
        for rise in rises:
            what = f"handover at {first[0]}/{first[1]}, edge at {rise * 1e12:.0f} ps"
            times = follow_edge(edges, rise, hold.period, what)
            judged.append(output_times(outputs, times[1:5], hold.period, what) + [times[-1]])
            last.append(times[-1])
    except ValueError as error:
        spice.log(f"{error}: counted as a hit of one period")
        return [(hold.period, f"{first[0]} to {second[0]}, an edge lost ({error})")]
    judged, last = np.array(judged), np.array(last)
    hits = []
    for number, switch in enumerate(hold.switches):
        stable = max(settled, switch - 2 * hold.period)
        until = hold.switches[number + 1] if number + 1 < len(hold.switches) else hold.end
        direction = "up" if number % 2 == 0 else "down"
        phase = (number // 2) * 360 // HANDOVER_PHASES
        for column, name in enumerate(JUDGED_NAMES):
            hit = phase_hit(rises, judged[:, [column]], last, switch, stable, until)
            hits.append((hit, f"{first[0]} to {second[0]} {direction}, clock phase {phase} degrees, {name}"))
    return hits


def releases(previous, code):
    """True where going from one (coarse, fine) code to the next switches any load out."""
    return bool(previous[0] & ~code[0]) or code[1] < previous[1]


def bit_estimate(zero, bits, unit):
    """Line delay guess from code 0, the bit weights and the fine unit, with a margin."""
    def estimate(coarse, fine):
        return lock_code.bit_code_delay(zero, bits, coarse) * (1 + 3 * MARGIN) + fine * unit * 1.2 + 2 * MARGIN_TIME
    return estimate


def table_estimate(fine0, fine_full):
    """Line delay guess from the sweep's delays at fine 0 and full fine, with a margin for the running clock."""
    def estimate(coarse, fine):
        delay = fine0[coarse] + (fine_full[coarse] - fine0[coarse]) * fine / FINE_UNITS
        return delay * (1 + 3 * MARGIN) + 2 * MARGIN_TIME
    return estimate


def fine_guess(delay_zero, unit, period):
    """Fine code of one period on a straight fine range from a code's fine-0 delay and fine unit."""
    if not unit > 0:
        raise ValueError("the fine unit must be positive")
    return int(np.clip(round((period - delay_zero) / unit), 0, FINE_UNITS))


def probe_bits(folder, level, corner):
    """Code 0, full fine at code 0 and each bit alone under a running clock, with a clamp cycle after every release.

    Returns the delay at code 0, the five bit weights, the fine unit at code 0, the input delay and the lead
    cell share.
    """
    low, high, input_delay = PROBE_GUESS.get(corner, PROBE_UNKNOWN)
    codes = [(0, 0), (0, FINE_UNITS)] + [(1 << bit, 0) for bit in range(5)]
    holds = [Hold(0, 0, warm=SETTLE_CYCLES)]
    for previous, code in zip(codes, codes[1:]):
        holds.append(Hold(*code, warm=int(releases(previous, code))))
    delays, input_delay, lead_share = run_holds(folder, "fit_probe", holds, linear_estimate(low, high), input_delay,
                                                FIT_LEAD, level)
    zero = delays[0, 0]
    bits = [delays[1 << bit, 0] - zero for bit in range(5)]
    unit = (delays[0, FINE_UNITS] - zero) / FINE_UNITS
    spice.log(f"fit probe: code 0 {zero * 1e12:.2f} ps, unit {unit * 1e12:.3f} ps,"
              f" bits {' '.join(f'{b * 1e12:.2f}' for b in bits)} ps")
    return zero, bits, unit, input_delay, lead_share * (1 + 5 * MARGIN)


def lock_curve(folder, level, coarse, base, unit, estimate, input_delay, lead_share, period=CLOCK_PERIOD,
               attempts=3, spread=3):
    """Code of one period at 4.0 GHz and the fine curve of its coarse code, under a running clock.

    Each attempt holds the coarse code at fine 0, every code within `spread` of the fine guess and full fine,
    then the next coarse code at fine 0, in one deck. base(coarse) and unit(coarse) give the guesses of a code's
    fine-0 delay and fine unit that the first fine guess comes from. An attempt moves the coarse code where the
    search would not keep it, and moves the fine codes where the period falls outside consecutive measured ones,
    then to within 2 codes of the measured curve's guess. A move of the coarse code carries the difference
    between the guess and the reading nearest the new code into its fine guess. Returns the coarse and fine
    code, the curve by fine code and the next code's fine-0 delay (None at coarse 31).
    """
    offset = 0.0
    fine = fine_guess(base(coarse), unit(coarse), period)
    near = spread
    for attempt in range(attempts):
        codes = lock_code.curve_codes(fine, near)

        # Give the jump from fine 0 to the codes near one period settling cycles, because the first reading after
        # it read 0.6 ps short at ss and the next ones recovered over about 12 cycles
        holds = [Hold(coarse, codes[0], warm=SETTLE_CYCLES)]
        holds += [Hold(coarse, code, warm=SETTLE_CYCLES if previous == 0 and code > JUMP_UNITS else 0)
                  for previous, code in zip(codes, codes[1:])]
        if coarse < COARSE_CODES - 1:
            holds.append(Hold(coarse + 1, 0, warm=1))
        found, _, _ = run_holds(folder, f"fit_lock{attempt}", holds, estimate, input_delay, lead_share, level)
        curve = {code: found[coarse, code] for code in codes}
        above = found.get((coarse + 1, 0))
        if curve[0] > period:
            if coarse == 0:
                raise ValueError(f"the line at code 0 ({curve[0] * 1e12:.1f} ps) is longer than the period")
            offset = curve[0] - base(coarse)
            coarse -= 1
            fine, near = fine_guess(base(coarse) + offset, unit(coarse), period), spread
        elif above is not None and above <= period:
            offset = above - base(coarse + 1)
            coarse += 1
            fine, near = fine_guess(base(coarse) + offset, unit(coarse), period), spread
        elif lock_code.bracket(curve, period) is None:
            fine = int(np.clip(lock_code.fine_for_period(curve, period), 0, FINE_UNITS))
            near = min(spread, 2)
        else:
            return coarse, lock_code.fine_for_period(curve, period), curve, above
        spice.log(f"attempt {attempt}: one period lies outside the measured codes, next at {coarse}/{fine}")
    raise ValueError(f"the lock code did not settle within {attempts} attempts")


def line_fit(folder, level, vdd, full=True):
    """Line figures for the loop model at this corner, in picoseconds, under a running clock.

    The lock code of 4.0 GHz and its fine curve come from one deck at 4.0 GHz. With full, the sweep of the
    line bench gives every coarse code at fine 0 and full fine, moved by one offset onto the lock code's
    running-clock reading, and the code of 2.5 GHz on that table is held at 2.5 GHz at the corner's temperature
    and 40 C either side of it where that stays in range. Without full, a probe of code 0 and the single bits
    finds the search code, and only the lock code and its curve are returned.
    """
    corner = os.environ.get("SIGNOFF_CORNER", "")
    period = CLOCK_PERIOD

    # Find the search code and a fine guess
    if full:
        sweep_run = measure_sweep(folder, level, corner)
        fine0, fine_full = table_of(sweep_run["delays"])
        input_delay, lead_share = sweep_run["input_delay"], sweep_run["lead_share"]
        estimate = table_estimate(fine0, fine_full)
        coarse = lock_code.search_code(fine0, period)

        def base(code):
            return fine0[code]

        def unit(code):
            return (fine_full[code] - fine0[code]) / FINE_UNITS
    else:
        zero, bits, unit_zero, input_delay, lead_share = probe_bits(folder, level, corner)
        estimate = bit_estimate(zero, bits, unit_zero)
        coarse = lock_code.search_coarse(zero, bits, period)

        def base(code):
            return lock_code.bit_code_delay(zero, bits, code)

        def unit(code):
            return unit_zero

    # Measure the lock code's fine curve
    coarse, fine, curve, above = lock_curve(folder, level, coarse, base, unit, estimate, input_delay, lead_share,
                                            spread=3 if full else 2)
    codes = sorted(curve)
    pair = lock_code.bracket(curve, period)
    spice.log(f"lock code {coarse}/{fine}: fine curve " + " ".join(f"{code}:{curve[code] * 1e12:.2f}" for code in codes)
              + f" ps, unit {(curve[pair[1]] - curve[pair[0]]) * 1e12:.3f} ps from fine {pair[0]} to {pair[1]}")
    result = {"lock_coarse": coarse, "lock_fine": fine, "fine_codes": codes,
              "fine_ps": [curve[code] * 1e12 for code in codes]}
    if not full:
        return result

    # Move the sweep onto the lock code's reading under the clock
    coarse_s, ranges = lock_code.shifted_table(fine0, fine_full, coarse, curve[0])
    spice.log(f"sweep moved by {(curve[0] - fine0[coarse]) * 1e12:+.2f} ps onto the running clock at coarse {coarse}")
    if above is not None:
        spice.log(f"coarse {coarse + 1} at fine 0 under the clock {above * 1e12:.2f} ps, on the moved table"
                  f" {coarse_s[coarse + 1] * 1e12:.2f} ps")
    result.update({"coarse_ps": [value * 1e12 for value in coarse_s],
                   "fine_range_ps": [value * 1e12 for value in ranges]})
    relock = lock_code.table_code(result, PERIOD_2G5)

    # Hold the 2.5 GHz code at each temperature in decks alike but for the temperature
    temperature = float(os.environ["SIGNOFF_TEMP"])
    others = lock_code.drift_temperatures(temperature)
    readings = []
    for other in [None] + others:
        name = "fit_drift" if other is None else f"fit_drift_{other:+.0f}c".replace("+", "p").replace("-", "m")
        hold = Hold(*relock, period=PERIOD_2G5, warm=SETTLE_CYCLES)
        found, _, _ = run_holds(folder, name, [hold], estimate, input_delay, 2 * lead_share, level,
                                temperature=other)
        readings.append(found[relock])
    drift = lock_code.drifts(readings[0], readings[1:])
    spice.log(f"2.5 GHz code {relock[0]}/{relock[1]}: {readings[0] * 1e12:.2f} ps under the clock at"
              f" {temperature:g} C, {lock_code.table_delay(result, *relock):.2f} ps on the table; drift "
              + ", ".join(f"{value * 1e12:+.2f} ps at {other:g} C" for value, other in zip(drift, others)))
    result.update({"relock_coarse": relock[0], "relock_fine": relock[1],
                   "drift_temps_c": others, "drift_ps": [value * 1e12 for value in drift]})
    return result


def measure_sweep(folder, level, corner):
    """Every coarse code at fine 0 and at full fine, with the fine sweep inside its coarse code, in one transient.

    A probe of the shortest and longest codes sizes the run first. Returns the delays and segment delays by
    code, and the probe's line delays, input delay and lead cell share.
    """
    low, high, input_delay = PROBE_GUESS.get(corner, PROBE_UNKNOWN)
    probe = [Point(0, 0), Point(COARSE_CODES - 1, FINE_UNITS)]
    build_schedule(probe, linear_estimate(low, high), input_delay, PROBE_LEAD, PROBE_SPREAD, grid=PULSE_STEP)
    vectors = simulate(folder, "line_probe", probe, probe[-1].end + 20e-12, step=PULSE_STEP)
    edges = [edge_times(vectors, point, level) for point in probe]
    low, high = (times[-1] - times[1] for times in edges)
    input_delay = float(np.mean([times[0] - point.rise for times, point in zip(edges, probe)]))
    lead_share = max((times[1] - times[0]) / (times[-1] - times[1]) for times in edges) * 1.1
    spice.log(f"probe: line {low * 1e12:.1f} to {high * 1e12:.1f} ps, input {input_delay * 1e12:.0f} ps, lead cell {lead_share:.3f} of the line")

    # Give each point its own low pulse rather than a 4 GHz clock, because at ss the longest codes hold
    # 1.2 ns of line and a 125 ps half period would not survive their cells
    points = warm_up(0, 0)
    for coarse in range(COARSE_CODES):
        points.append(Point(coarse, 0))
        if coarse == SWEEP_COARSE:
            points += [Point(coarse, fine) for fine in SWEEP_FINE]
        points.append(Point(coarse, FINE_UNITS))
    build_schedule(points, linear_estimate(low, high), input_delay, lead_share, grid=PULSE_STEP)
    vectors = simulate(folder, "line", points, points[-1].end + 10e-12, step=PULSE_STEP)

    # Measure every point
    delays, segments = {}, {}
    for point in points:
        if point.measured:
            times = edge_times(vectors, point, level)
            delays[point.coarse, point.fine] = times[-1] - times[1]
            segments[point.coarse, point.fine] = np.diff(times[1:])
    return {"delays": delays, "segments": segments, "low": low, "high": high, "input_delay": input_delay,
            "lead_share": lead_share}


def table_of(delays):
    """Delays at fine 0 and at full fine of every coarse code, in coarse order."""
    fine0 = np.array([delays[coarse, 0] for coarse in range(COARSE_CODES)])
    fine_full = np.array([delays[coarse, FINE_UNITS] for coarse in range(COARSE_CODES)])
    return fine0, fine_full


def main():
    folder = spice.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    wire_scale = float(os.environ.get("SIGNOFF_ARB_WIRE_SCALE", "1"))
    spice.log(f"line bench at {corner}, vdd {vdd} V, arbiter wire scale {wire_scale:g}, mismatch seed {mismatch.label()}")

    # Sweep every code
    sweep_run = measure_sweep(folder, level, corner)
    delays, segments = sweep_run["delays"], sweep_run["segments"]
    low, high = sweep_run["low"], sweep_run["high"]
    input_delay, lead_share = sweep_run["input_delay"], sweep_run["lead_share"]
    fine0, fine_full = table_of(delays)
    sweep = np.array([delays[SWEEP_COARSE, f] for f in SWEEP_FINE])
    spacing = np.array([segments[SWEEP_COARSE, f] for f in SPACING_FINE])

    mean_step = (fine0[-1] - fine0[0]) / (COARSE_CODES - 1)
    fine_unit = float(np.mean(fine_full - fine0) / FINE_UNITS)

    spice.log("coarse, delay at fine 0 and at full fine (ps):")
    for coarse in range(COARSE_CODES):
        spice.log(f"  {coarse:2d} {fine0[coarse] * 1e12:8.2f} {fine_full[coarse] * 1e12:8.2f}")
    spice.log("fine sweep at coarse %d: %s ps" % (SWEEP_COARSE, " ".join(f"{d * 1e12:.2f}" for d in sweep)))

    in_units = carries_in_units(fine0, fine_full)
    spread, worst_carry = carry_spread(fine0, fine_full)
    spice.log("carries in units of their code: " + " ".join(f"{carry:.2f}" for carry in in_units))
    spice.log(f"worst carry {worst_carry} to {worst_carry + 1}, {spread:.2f} units off the mean;"
              f" in the mean unit the worst is {np.max(np.abs(np.diff(fine0) - mean_step)) / fine_unit:.2f} units")

    spice.figure("delay_max_ps", fine_full[-1] * 1e12)
    spice.figure("overlap_min_steps", float(np.min(overlap_steps(fine0, fine_full))))
    spice.figure("monotonic", is_monotonic(fine0, fine_full, sweep, *zip(fine0, fine_full)))
    spice.figure("carry_7_8_ps", (fine0[8] - fine0[7]) * 1e12)
    spice.figure("carry_15_16_ps", (fine0[16] - fine0[15]) * 1e12)
    spice.figure("fine_unit_ps", fine_unit * 1e12)
    spice.figure("fine_range_steps", fine_range_steps(fine0, fine_full))
    spice.figure("coarse_step_units", mean_step / fine_unit)
    spice.figure("seg_spacing_drift_ps", spacing_drift(spacing) * 1e12)
    spice.figure("carry_spread_units", spread)

    # Skip the running-clock run where the arbiter wire loads are scaled, because only the coarse overlap is
    # judged there and the handover deck is the bench's longest
    if wire_scale != 1:
        spice.log(f"running-clock deck skipped at an arbiter wire scale of {wire_scale:g}: only the coarse overlap"
                  " is judged here, so code 0 under the clock, the handovers and the power are not measured")
        spice.figure("line_cpu_s", sum(CPU_SECONDS.values()))
        return

    # Run code 0 and the handovers at the heaviest carries under a running clock
    try:
        lock = min(lock_code.search_code(fine0, CLOCK_PERIOD), COARSE_CODES - 2)
    except ValueError as error:
        spice.log(f"{error}: the power is taken at code 0")
        lock = 0
    carries = []
    for coarse in HANDOVER_CARRIES:
        step = round(in_units[coarse])
        first, second = handover_codes(coarse, step)
        spice.log(f"handover {first[0]}/{first[1]} to {second[0]}/{second[1]} and back")
        carries.append((coarse, step))
    with_power = corner == "tt"
    clock = clock_run(folder, level, vdd, carries, lock, linear_estimate(low, high), input_delay, lead_share,
                      with_power)
    hit, where = worst_handover(clock["handover"])
    spice.log(f"code 0 under the 4.0 GHz clock {clock['delay_min'] * 1e12:.2f} ps, single pulse {fine0[0] * 1e12:.2f} ps")
    spice.log(f"worst handover hit {hit * 1e12:.2f} ps, {where}")

    spice.figure("delay_min_ps", clock["delay_min"] * 1e12)
    spice.figure("handover_jump_ps", hit * 1e12)
    if with_power:
        spice.figure("power_mw", clock["power"] * 1e3)
    spice.figure("line_cpu_s", sum(CPU_SECONDS.values()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        spice.log(f"line bench failed: {error}")
        sys.exit(1)
