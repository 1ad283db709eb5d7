"""Arbiter bench"""

import os
import sys
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

sys.path.insert(0, str(Path(__file__).resolve().parent))

import line as line_bench  # noqa: E402
from pitch_skew import lock_code, mismatch, model, spice, waves, zero_point  # noqa: E402
from pitch_skew.model import zero_lead  # noqa: E402

ARBITERS = 16
CYCLES_PER_SAMPLE = 8
EDGE = 20e-12
FIRST_EDGE = 300e-12
PERIOD_4G0 = 1 / 4.0e9
# 3.2 GHz on a whole-picosecond period, so that its half period falls on a PWL breakpoint grid
PERIOD_3G2 = 312e-12
PERIOD_2G5 = 1 / 2.5e9

# Rates whose lock codes carry a calibration count, as figure suffix and period
RATES = (("4g0", PERIOD_4G0), ("3g2", PERIOD_3G2), ("2g5", PERIOD_2G5))
ZERO_MIDDLE = 8
FINE_UNITS = 32
COARSE_CODES = 32

# Cal switches while both taps are low, and the code lines switch while no edge is in the lead cells.
CAL_SWITCH = 40e-12
CODE_SWITCH = -10e-12

# Least delay from a source edge to the arbiter inputs, below which a sample is put in the wrong cycle
MIN_LATENCY = 40e-12

# The divider's first samples come at irregular cycles, so no group is measured before this.
# At tt they land in cycles 1 and 3 and the regular ones in every eighth cycle from 11.
START_CYCLES = 5

# Tap4 leads in ps of the threshold sweep, 1 ps apart where the thresholds crowd and 4 ps apart out to the
# ladder's outer loads, which reach about 17 ps at ss
THRESHOLD_LEADS = (-24, -20, -16, -12, -9, -7, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6, 7, 9, 12, 16, 20, 24)

# Threshold leads within this many fine units of the zero point lie a quarter unit apart or closer, on a grid
# rounded down to GRID_ROUNDING
FINE_SPAN_UNITS = 2.0
GRID_ROUNDING = 0.025

# Beyond them and up to MIDDLE_SPAN_PS from the zero point, where the count nears saturation, leads lie
# MIDDLE_STEP_PS apart
MIDDLE_SPAN_PS = 3.0
MIDDLE_STEP_PS = 0.5

# Tap4 leads in ps of the bench's own sweep, which with its settling cycles spans four samples
# The outer leads come after the first thirteen, so the first two samples keep their leads. They read
# thresholds that the ladder's outer loads, the ss corner or a slip in the bank's routes push past 9 ps.
# The sweep holds a whole number of samples, because the calibration groups after it must not start on one.
SWEEP_LEADS = (-9, -6, -4, -3, -2, -1, 0, 1, 2, 3, 4, 6, 9, 12, 16, -12, -16, 7, -7, 5, -5, 20, -20, 24, -24, 28, -28,
               10, -10)
SWEEP_SETTLE = 3

# Leads that set the gain and the sign check
GAIN_HALF_WIDTH = 1.0
SIGN_LEAD = 5.0

# Arbiter outputs are read where the earlier input has fallen to this share of the supply
READ_LEVEL = 0.9

# Sampled instances of the zero-point spread, and the detector netlist that holds the offset ladder
ZERO_DRAWS = 200000
DETECTOR = Path(__file__).resolve().parent.parent / "circuits" / "dll_detector.sp"


# One read cycle: arbiter bits, tap4 lead, each tap's delay from its source edge, and input b less input a
CycleRead = namedtuple("CycleRead", "bits lead tap0_delay tap4_delay fan_skew")


@dataclass(frozen=True)
class Group:
    """Input cycles at one rate, mode and code.

    offset_ps moves the tap4 source edge, negative for an earlier edge. A group with offsets_ps takes one
    offset a cycle instead. A measured group's flop samples give figures, and a read group's arbiter latches
    are read on every cycle.
    """
    name: str
    period: float
    cal: int
    offset_ps: float
    coarse: int
    measured: bool = True
    fine: int = None
    cycles: int = CYCLES_PER_SAMPLE
    offsets_ps: tuple = ()
    read: bool = False

    def shifts(self):
        if self.offsets_ps:
            return [offset * 1e-12 for offset in self.offsets_ps]
        return [self.offset_ps * 1e-12] * self.cycles


def sweep_groups(coarse, fine, leads=SWEEP_LEADS, settle=SWEEP_SETTLE, measured=True):
    """Tracking cycles that step the tap4 lead once a cycle, after a few cycles at the first lead."""
    offsets = tuple(-lead for lead in leads)
    return [Group("settle", PERIOD_4G0, 0, offsets[0], coarse, measured=False, fine=fine, cycles=settle),
            Group("sweep", PERIOD_4G0, 0, 0.0, coarse, measured=measured, fine=fine, offsets_ps=offsets, read=True)]


def schedule(codes):
    """Both ends of the search range and the lock code of every rate, in rising code order.

    codes maps each rate's suffix to its lock code. Coarse 0 is where the search starts at either rate,
    and coarse 31 at full fine is reached only at 2.5 GHz. Each rate's calibration runs at its own period.
    """
    coarse, fine = codes["4g0"]
    groups = [Group("start", PERIOD_4G0, 1, 0.0, 0, measured=False, fine=0, cycles=START_CYCLES),
              Group("cal_c0", PERIOD_4G0, 1, 0.0, 0, fine=0),
              Group("cal_4g0", PERIOD_4G0, 1, 0.0, coarse, fine=fine, read=True)]
    groups += sweep_groups(coarse, fine)
    for suffix, period in RATES[1:]:
        coarse, fine = codes[suffix]
        groups.append(Group(f"cal_{suffix}", period, 1, 0.0, coarse, fine=fine, read=True))
    groups.append(Group("cal_2g5_c31", PERIOD_2G5, 1, 0.0, COARSE_CODES - 1, fine=FINE_UNITS))
    return groups


def farthest_from_middle(counts, middle=ZERO_MIDDLE):
    """The count farthest from the middle of the detector's range, the later one on a tie."""
    counts = [float(count) for count in counts]
    if not counts or not all(np.isfinite(counts)):
        raise ValueError("no finite calibration count")
    return max(reversed(counts), key=lambda count: abs(count - middle))


def cycle_table(groups, fine=FINE_UNITS):
    """Source edge, period, group index, tap4 shift, cal level and codes of every input cycle."""
    table = {key: [] for key in ("starts", "periods", "owners", "shifts", "cal", "coarse", "fine")}
    time = FIRST_EDGE
    for index, group in enumerate(groups):
        shifts = group.shifts()
        if not shifts:
            raise ValueError(f"group {group.name} has no cycles")
        code = fine if group.fine is None else group.fine
        if not (0 <= group.coarse < COARSE_CODES and 0 <= code <= FINE_UNITS):
            raise ValueError(f"group {group.name} has codes outside the line's range")
        for shift in shifts:
            if abs(shift) >= group.period / 4:
                raise ValueError(f"group {group.name} moves tap4 by a quarter period or more")
            if abs(shift * 1e15 - round(shift * 1e15)) > 1e-6:
                raise ValueError(f"group {group.name} moves tap4 off a whole femtosecond")
            for key, value in (("starts", time), ("periods", group.period), ("owners", index),
                               ("shifts", shift), ("cal", group.cal), ("coarse", group.coarse), ("fine", code)):
                table[key].append(value)
            time += group.period
    return {key: np.array(values) for key, values in table.items()}


def picoseconds(moment):
    """A PWL time on a whole picosecond, because one at 10415.5 ps stopped a run with "timestep too small"."""
    whole = round(moment * 1e12)
    if abs(moment * 1e12 - whole) > 1e-3:
        raise ValueError(f"the breakpoint at {moment * 1e12:.4f} ps is off a whole picosecond")
    return f"{whole}p"


def edge_points(moment, rising):
    """PWL points of one EDGE ramp whose mid-point lies at moment + EDGE / 2, every breakpoint on a whole picosecond.

    A moment between picoseconds starts the ramp at the picosecond before it and sets the levels of two inner
    breakpoints, one picosecond after the start and one before the end, on the ramp moved by the fraction. The
    slope between them is the ramp's own, so the mid-point moves by the fraction alone.
    """
    whole = float(np.floor(round(moment * 1e12, 6)))
    fraction = round(moment * 1e12 - whole, 6)
    span = round(EDGE * 1e12)
    start = whole * 1e-12
    if fraction == 0:
        shares = [(start, 0.0), (start + EDGE, 1.0)]
    else:
        shares = [(start, 0.0), (start + 1e-12, (1 - fraction) / span),
                  (start + EDGE, (span - fraction) / span), (start + EDGE + 1e-12, 1.0)]
    points = []
    for time, share in shares:
        level = share if rising else 1 - share
        word = "0" if level == 0 else "{vdd}" if level == 1 else f"{{{level:.6f}*vdd}}"
        points.append(f"{picoseconds(time)} {word}")
    return points


def clock_pwl(starts, periods, shifts):
    """A clock whose rises move by shifts, each fall moving with the next rise.

    Every low time is then exactly half a period. The detector mux remembers the low time before an edge
    (about 0.3 ps a ps at ss), so a sweep that moved whole pulses would bias every cycle after a step.
    """
    points = ["0 0"]
    following = np.append(shifts[1:], shifts[-1:])
    for start, period, shift, next_shift in zip(starts, periods, shifts, following):
        points += edge_points(start + shift, True) + edge_points(start + period / 2 + next_shift, False)
    return " ".join(points)


def level_pwl(starts, levels, delay):
    """A logic line that takes each cycle's level at delay after its source edge, with 10 ps edges."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for start, before, after in zip(starts[1:], levels[:-1], levels[1:]):
        if before != after:
            moment = start + delay
            points += [f"{picoseconds(moment)} {{{before}*vdd}}", f"{picoseconds(moment + 10e-12)} {{{after}*vdd}}"]
    return " ".join(points)


def stimulus(groups, fine=FINE_UNITS, tail=2):
    """Sources of the bench, the source edge of every cycle and the group that owns it.

    fine is the code of groups that name none, and the run ends tail periods after the last source edge.
    """
    table = cycle_table(groups, fine)
    starts, owners = table["starts"], table["owners"]
    stop = starts[-1] + tail * table["periods"][-1]

    # Write the sources
    # The tap4 source repeats each reference edge one period later, which at a steady rate is the same waveform.
    lines = ["* Generated by benches/arbiter.py", f".param t_stop={stop:.6e}",
             f"Vsrc_ref src_ref 0 PWL({clock_pwl(starts, table['periods'], np.zeros(len(starts)))})",
             f"Vsrc_tap4 src_tap4 0 PWL({clock_pwl(starts, table['periods'], table['shifts'])})",
             f"Vcal cal 0 PWL({level_pwl(starts, table['cal'], CAL_SWITCH)})"]
    for bit in range(5):
        levels = [(code >> bit) & 1 for code in table["coarse"]]
        lines.append(f"Vc{bit} c{bit} 0 PWL({level_pwl(starts, levels, CODE_SWITCH)})")

    # Drive the lead cell's fine loads, which are units 4i+2 (true rail) and 4i+3 (complement) of the line
    for index in range(8):
        for rail, unit in (("t", 4 * index + 2), ("c", 4 * index + 3)):
            levels = [int(unit < code) for code in table["fine"]]
            lines.append(f"Vf{rail}{index} f{rail}{index} 0 PWL({level_pwl(starts, levels, CODE_SWITCH)})")
    return "\n".join(lines) + "\n", starts, owners


# Measurements

def sample_instants(time, ck_smp, vdd, after=0.0):
    """Rising crossings of the sampling clock at half the supply."""
    found = waves.crossings(time, ck_smp, vdd / 2)
    found = found[found > after]
    if len(found) == 0:
        raise ValueError("the sampling clock never rises")
    return found


def count_at(time, bits, instant, vdd):
    """Number of pd outputs that read 1 at an instant; a level between the rails is an error."""
    if len(bits) == 0:
        raise ValueError("no pd outputs")
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"instant {instant:g} lies outside the waveform")
    levels = np.array([np.interp(instant, time, values) for values in bits])
    if np.any(np.abs(levels - vdd / 2) < vdd / 4):
        raise ValueError(f"a pd output is between the rails at {instant:g}")
    return int(np.sum(levels > vdd / 2))


def decision_time(time, q, qb, start, stop, vdd):
    """Last moment in [start, stop] at which the arbiter outputs part by more than half the supply.

    An arbiter still undecided at stop is given stop, so that its margin comes out negative.
    """
    time, q, qb = (np.asarray(values, float) for values in (time, q, qb))
    if not time.shape == q.shape == qb.shape or time.ndim != 1:
        raise ValueError("time, q and qb must be equal one-dimensional vectors")
    if not start < stop:
        raise ValueError("the decision window is empty")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("the decision window holds no waveform")
    apart = np.abs(q[inside] - qb[inside])
    if apart[-1] < vdd / 2:
        return stop
    rises = waves.crossings(time[inside], apart, vdd / 2)
    return rises[-1] if len(rises) else start


def cycle_window(edges_a, edges_b, falls_a, falls_b, instant, period):
    """Rise of both arbiter inputs in the cycle before an instant and the earliest fall after them."""
    rise_a = edges_a[edges_a < instant]
    if len(rise_a) == 0:
        raise ValueError(f"no rise of input a before {instant:g}")
    rise_a = rise_a[-1]
    near = edges_b[np.abs(edges_b - rise_a) < period / 4]
    if len(near) != 1:
        raise ValueError(f"input b has no rise paired with input a at {rise_a:g}")
    rise_b = near[0]
    fall_a = falls_a[falls_a > rise_a]
    fall_b = falls_b[falls_b > rise_b]
    if len(fall_a) == 0 or len(fall_b) == 0:
        raise ValueError(f"an input does not fall after the cycle at {rise_a:g}")
    return rise_a, rise_b, min(fall_a[0], fall_b[0])


def margins(time, fan_a, fan_b, arbiters, instant, period, vdd):
    """Margin of one sample to the latest arbiter decision and to the earliest input fall."""
    level = vdd / 2
    rise_a, rise_b, fall = cycle_window(waves.crossings(time, fan_a, level), waves.crossings(time, fan_b, level),
                                        waves.crossings(time, fan_a, level, rising=False),
                                        waves.crossings(time, fan_b, level, rising=False), instant, period)
    start = min(rise_a, rise_b)
    latest = max(decision_time(time, q, qb, start, fall, vdd) for q, qb in arbiters)
    return instant - latest, fall - instant, rise_a


def latch_bits(time, fan_a, fan_b, arbiters, rise_a, period, vdd):
    """Decisions of every arbiter in the cycle whose input a rises at rise_a, True where tap4 won.

    They are read just before the earlier input falls, and an arbiter still undecided there is an error.
    """
    if len(arbiters) == 0:
        raise ValueError("no arbiters to read")
    level = READ_LEVEL * vdd
    _, _, read = cycle_window(np.array([rise_a]), waves.crossings(time, fan_b, vdd / 2),
                              waves.crossings(time, fan_a, level, rising=False),
                              waves.crossings(time, fan_b, level, rising=False), rise_a + 1e-15, period)
    bits = []
    for index, (q, qb) in enumerate(arbiters):
        apart = np.interp(read, time, q) - np.interp(read, time, qb)
        if abs(apart) < vdd / 2:
            raise ValueError(f"arbiter {index} is undecided at {read:g}")
        bits.append(bool(apart > 0))
    return np.array(bits)


def thresholds(leads, decisions):
    """Tap4 lead at which each arbiter turns from 0 to 1, midway between the leads on either side.

    leads holds one lead a cycle and decisions one row of arbiter bits a cycle. An arbiter that does not
    turn exactly once within the leads is an error.
    """
    leads = np.asarray(leads, float)
    decisions = np.asarray(decisions, bool)
    if leads.ndim != 1 or decisions.ndim != 2 or decisions.shape[0] != len(leads):
        raise ValueError("one row of decisions is needed for every lead")
    if not np.all(np.isfinite(leads)):
        raise ValueError("a lead is not finite")
    found = []
    for index, column in enumerate(decisions.T):
        lows, highs = leads[~column], leads[column]
        if len(lows) == 0 or len(highs) == 0:
            raise ValueError(f"arbiter {index} does not turn within {leads.min():g} to {leads.max():g} ps")
        if lows.max() >= highs.min():
            raise ValueError(f"arbiter {index} turns more than once")
        found.append((lows.max() + highs.min()) / 2)
    return np.array(found)


def gain_at(thresholds_ps, count, half_width=GAIN_HALF_WIDTH):
    """Counts per ps of tap4 lead across half_width either side of the zero point, as the loop model takes it."""
    return model.detector_gain(thresholds_ps, count, half_width)


def counts_from(thresholds_ps, leads):
    """Count at each lead: the thresholds below it."""
    thresholds_ps = np.asarray(thresholds_ps, float)
    return np.array([int(np.sum(thresholds_ps < lead)) for lead in np.atleast_1d(leads)])


def path_offset(cal, tracking):
    """Tap4 lead at which the arbiter inputs are skewed as in calibration, so the loop locks there.

    It is what the paths from tap0 and tap4 to the arbiters add in tracking and not in calibration.
    """
    if len(cal) == 0 or len(tracking) == 0:
        raise ValueError("a path offset needs cal and tracking cycles")
    return float(np.mean([read.fan_skew + read.lead for read in tracking]) - np.mean([read.fan_skew for read in cal]))


def skew_before(reference, other, instant, window):
    """Time from the last reference rise before instant to the other rise paired with it."""
    reference, other = np.asarray(reference, float), np.asarray(other, float)
    before = reference[reference < instant]
    if len(before) == 0:
        raise ValueError(f"no reference rise before {instant:g}")
    near = other[np.abs(other - before[-1]) < window]
    if len(near) != 1:
        raise ValueError(f"no single rise paired with the reference at {before[-1]:g}")
    return float(near[0] - before[-1])


def least_separation(edges, references):
    """Least distance from any edge to any reference time."""
    edges, references = np.asarray(edges, float), np.asarray(references, float)
    if len(edges) == 0 or len(references) == 0:
        raise ValueError("no edges to compare")
    return float(np.min(np.abs(edges[:, None] - references[None, :])))


def cycle_of(rise_a, starts):
    """Index of the input cycle whose source edge gave this rise of input a."""
    index = np.searchsorted(starts, rise_a, side="right") - 1
    if index < 0:
        raise ValueError(f"the rise at {rise_a:g} comes before the first input edge")
    return int(index)


# Mux pairs

# Cycles in each mode, of which the last PAIR_READS are read
PAIR_CYCLES = 4
PAIR_READS = 2

# Code lines of a cell loaded like a segment's cell B
CELL_CODES = "cg0 cg1 cg2 cg3 cg4 fg2 fg6 fg10 fg14 fg18 fg22 fg26 fg30 fg3 fg7 fg11 fg15 fg19 fg23 fg27 fg31"


def pair_groups(coarse, fine):
    """Tracking cycles, then calibration cycles, at the 4.0 GHz lock code with tap4 on time."""
    return [Group("pair_track", PERIOD_4G0, 0, 0.0, coarse, fine=fine, cycles=PAIR_CYCLES),
            Group("pair_cal", PERIOD_4G0, 1, 0.0, coarse, fine=fine, cycles=PAIR_CYCLES)]


def device_params(row):
    return " ".join(f"dv{device}={value:.6e}" for device, value in enumerate(row, start=1))


def seed_pairs(seeds):
    """Mux offsets of every named seed, as pair_netlist takes them."""
    pairs = {}
    for name, seed in seeds.items():
        draws = mismatch.draw_all(seed)
        pairs[name] = {"mux_a": draws["mux_a"], "mux_b": draws["mux_b"]}
    return pairs


def pair_netlist(pairs, title="Mux pairs"):
    """One detector input pair a name, each on its own tap0 and tap4 with the line's tap loads.

    pairs maps a name to the offsets in volts of its mux_a and mux_b. SLVT gates of the arbiters' fin count
    stand for the arbiter bank on each fan-out net, and the sample flops and the sampling clock are left out
    on both nets alike. On the old mux this read the fixed seed's path offset within 0.03 ps of the full bench.
    """
    lines = [f"* {title}: {', '.join(pairs)}"]
    for name, draws in pairs.items():

        # Build both taps as the arbiter bench does, with the line's loads on each
        for side, source in (("0", "ck_in"), ("4", "ck_in4")):
            tap, lin, nxt = f"tap{side}_{name}", f"lin{side}_{name}", f"next{side}_{name}"
            lines += [f"Xinbuf{side}_{name} {source} vdd ckref{side}_{name} {lin}_t {lin}_c vdd vss dll_inbuf",
                      f"Xlead{side}_{name} {lin}_t {lin}_c {tap} {tap}_c {CELL_CODES} vdd vss dll_delay_cell",
                      f"Xnext{side}_{name} {tap} {tap}_c {nxt}_t {nxt}_c {CELL_CODES} vdd vss dll_delay_cell",
                      f"Xbuf{side}_{name} {tap} ph{side}_{name} vdd vss dll_phase_buf",
                      f"Cph{side}_{name} ph{side}_{name} vss {{36e-15*cap_scale}}"]
            for node in (f"ckref{side}_{name}", f"{lin}_t", f"{lin}_c", tap, f"{tap}_c", f"{nxt}_t", f"{nxt}_c"):
                lines.append(f"Cw_{node} {node} vss {{0.15e-15*cap_scale}}")
            lines.append(f"Cw_in_{tap} {tap} vss {{0.5e-15*cap_scale*arb_wire_scale}}")

        # Connect the muxes as the detector does
        lines += [f"Xmux_a_{name} tap0_{name} tap4_{name} vss fan_a_{name} vdd_det vss dll_pd_mux "
                  f"{device_params(draws['mux_a'])}",
                  f"Xmux_b_{name} tap4_{name} tap0_{name} cal fan_b_{name} vdd_det vss dll_pd_mux "
                  f"{device_params(draws['mux_b'])}"]
        for node in (f"fan_a_{name}", f"fan_b_{name}"):
            lines += [f"Np_load_{node} vdd_det {node} vdd_det vdd_det pmos_slvt nfin={ARBITERS} l=20n",
                      f"Nn_load_{node} vss {node} vss vss nmos_slvt nfin={ARBITERS} l=20n",
                      f"Cw_{node} {node} vss {{2.5e-15*cap_scale*arb_wire_scale}}"]
    return "\n".join(lines) + "\n"


def pair_vectors(seeds):
    found = [f"v({net}_{name})" for name in seeds for net in ("tap0", "tap4", "fan_a", "fan_b")]
    return found + [f"v(x{mux}_{name}.mid_b)" for name in seeds for mux in ("mux_a", "mux_b")]


def settle_shortfall(time, node, rises, vdd):
    """Worst distance below vdd of a late-fall node at its highest in each low time before an input rise.

    node is the shared stage's output, which rises slowly while the input is low, and rises holds the
    input rises that end each low time. A node that has not settled when the next rise comes leaves the
    mux delay dependent on the low time.
    """
    time, node, rises = (np.asarray(values, float) for values in (time, node, rises))
    if time.ndim != 1 or time.shape != node.shape or not np.all(np.isfinite(node)):
        raise ValueError("time and node must be equal one-dimensional finite vectors")
    if len(rises) < 2:
        raise ValueError("a settling check needs at least two input rises")
    worst = 0.0
    for before, after in zip(rises[:-1], rises[1:]):
        inside = (time > before) & (time < after)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"no waveform between the rises at {before:g} and {after:g}")
        worst = max(worst, vdd - float(np.max(node[inside])))
    return worst


def pair_offset(time, taps, fans, starts, owners, groups, vdd, reads=PAIR_READS):
    """Offset of one mux pair that calibration cannot see, as path_offset takes it, from the last cycles of each mode.

    taps holds the tap0 and tap4 waveforms and fans those of arbiter inputs a and b. groups must hold
    exactly one tracking group and one calibration group.
    """
    if sorted(group.cal for group in groups) != [0, 1]:
        raise ValueError("a pair offset needs one tracking group and one calibration group")
    level = vdd / 2
    tap0, tap4 = (waves.crossings(time, values, level) for values in taps)
    edges_a, edges_b = (waves.crossings(time, values, level) for values in fans)
    owners = np.asarray(owners)
    wanted = {}
    for index, group in enumerate(groups):
        cycles = np.nonzero(owners == index)[0]
        if len(cycles) < reads + 1:
            raise ValueError(f"group {group.name} has too few cycles to settle and read")
        wanted.update({int(cycle): group for cycle in cycles[-reads:]})
    found = {}
    for rise_a in edges_a[edges_a >= starts[0]]:
        cycle = cycle_of(rise_a, starts)
        if cycle not in wanted:
            continue
        if cycle in found:
            raise ValueError(f"input a rises twice in cycle {cycle}")
        period = wanted[cycle].period
        if not MIN_LATENCY < rise_a - starts[cycle] < period:
            raise ValueError(f"input a rises {(rise_a - starts[cycle]) * 1e12:.0f} ps after its source edge")
        lead = -skew_before(tap0, tap4, rise_a, period / 4)
        found[cycle] = CycleRead(None, lead, None, None, skew_before(edges_a, edges_b, rise_a + 1e-15, period / 4))
    absent = sorted(set(wanted) - set(found))
    if absent:
        raise ValueError(f"no rise of input a in cycles {absent}")
    cal = [read for cycle, read in found.items() if wanted[cycle].cal]
    tracking = [read for cycle, read in found.items() if not wanted[cycle].cal]
    return path_offset(cal, tracking)


def group_skews(time, fans, starts, owners, groups, names, vdd, reads):
    """Mean rise of input b less that of input a in seconds over the last reads cycles of each named group."""
    owners = np.asarray(owners)
    edges_a, edges_b = (waves.crossings(time, values, vdd / 2) for values in fans)
    indices = {group.name: index for index, group in enumerate(groups)}
    found = {}
    for name in names:
        if name not in indices:
            raise ValueError(f"no group {name}")
        cycles = np.nonzero(owners == indices[name])[0]
        if len(cycles) < reads + 1:
            raise ValueError(f"group {name} has too few cycles to settle and read")
        period = groups[indices[name]].period
        skews = []
        for cycle in cycles[-reads:]:
            inside = edges_a[(edges_a > starts[cycle] + MIN_LATENCY) & (edges_a < starts[cycle] + period)]
            if len(inside) != 1:
                raise ValueError(f"input a rises {len(inside)} times in cycle {cycle} of {name}")
            skews.append(skew_before(edges_a, edges_b, inside[0] + 1e-15, period / 4))
        found[name] = float(np.mean(skews))
    return found


def run_pair_deck(folder, name, title, pairs, groups, vectors, wire_scale):
    """Run mux pairs through a copy of mux_pairs.sp named after name, and return its waveforms, the source edge
    and group of every cycle, and the ngspice CPU it took."""
    text, starts, owners = stimulus(groups)
    (folder / f"{name}_stimulus.spice").write_text(text)
    (folder / f"{name}_instances.spice").write_text(pair_netlist(pairs, title))
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    deck = spice.place_deck("mux_pairs.sp", folder, target=f"{name}.sp", replace={
        "Mux pairs: offset that calibration cannot see, one pair a named seed": f"Mux pairs: {title}",
        ".include cells.spice": f".include {netlist}",
        ".param arb_wire_scale=1": f".param arb_wire_scale={float(wire_scale):g}",
        ".include mux_pairs_stimulus.spice": f".include {name}_stimulus.spice",
        ".include mux_pairs_instances.spice": f".include {name}_instances.spice",
        "WRITE_VECTORS": f"wrdata {name}_waves.txt " + " ".join(vectors)})
    started = os.times().children_user
    spice.run(deck, analyses=1, minutes=30)
    used = os.times().children_user - started
    spice.log(f"{name} deck: {used:.0f} s of ngspice CPU for {len(pairs)} pairs")
    found = waves.read_wrdata(folder / f"{name}_waves.txt")
    missing = [vector for vector in vectors if vector not in found]
    if missing:
        raise spice.SimulationError(f"{name} waveforms lack {', '.join(missing)}")
    return found, starts, owners, used


def run_pairs(folder, coarse, fine, wire_scale, vdd, seeds=None):
    """Offset that calibration cannot see for every named seed in seconds, the late-fall node's worst
    shortfall from vdd, the ngspice CPU it took, and each seed's skew of input b after input a in calibration."""
    seeds = dict(mismatch.NAMED_SEEDS if seeds is None else seeds)
    groups = pair_groups(coarse, fine)
    found, starts, owners, used = run_pair_deck(folder, "mux_pairs", "offset that calibration cannot see, one pair a"
                                                " named seed", seed_pairs(seeds), groups, pair_vectors(seeds), wire_scale)
    offsets, skews, shortfall = {}, {}, 0.0
    for name in seeds:
        taps = [found[f"v(tap0_{name})"], found[f"v(tap4_{name})"]]
        fans = [found[f"v(fan_a_{name})"], found[f"v(fan_b_{name})"]]
        offsets[name] = pair_offset(found["time"], taps, fans, starts, owners, groups, vdd)
        skews[name] = group_skews(found["time"], fans, starts, owners, groups, ["pair_cal"], vdd, PAIR_READS)["pair_cal"]
        for mux, fan in (("mux_a", fans[0]), ("mux_b", fans[1])):
            rises = waves.crossings(found["time"], fan, vdd / 2)
            shortfall = max(shortfall, settle_shortfall(found["time"], found[f"v(x{mux}_{name}.mid_b)"],
                                                        rises[rises > starts[1]], vdd))
        spice.log(f"seed {name:8s} {seeds[name]:5d}: offset calibration cannot see {offsets[name] * 1e12:+.3f} ps")
    spice.log(f"late-fall node of the muxes at most {shortfall * 1e3:.1f} mV below vdd before an input rise")
    return offsets, shortfall, used, skews


# Skew between the muxes in calibration

# Devices of mux B in the path from tap0 to its output while cal is high, which set the skew between the muxes
SKEW_DEVICES = ("Nn_pass1", "Np_pass1", "Np_in", "Nn_in", "Np_out", "Nn_out")
NOMINAL_PAIR = "nominal"
SKEW_SETTLE = 1
SKEW_READS = 2


def skew_groups(codes):
    """Calibration cycles at each rate's own code and period, after one cycle at the 4.0 GHz code."""
    coarse, fine = codes["4g0"]
    groups = [Group("skew_start", PERIOD_4G0, 1, 0.0, coarse, measured=False, fine=fine, cycles=1)]
    for suffix, period in RATES:
        coarse, fine = codes[suffix]
        groups.append(Group(f"skew_{suffix}", period, 1, 0.0, coarse, measured=False, fine=fine,
                            cycles=SKEW_SETTLE + SKEW_READS))
    return groups


def skew_pairs(devices=SKEW_DEVICES, cells=None):
    """Mux pairs of the skew deck: one without mismatch, the fixed seed's, and one a device of mux B moved by
    one sigma."""
    cell = (mismatch.read_cells() if cells is None else cells)["dll_pd_mux"]
    zero = np.zeros(len(cell.fins))
    fixed = mismatch.draw_all(mismatch.FIXED_SEED, cells)
    pairs = {NOMINAL_PAIR: {"mux_a": zero, "mux_b": zero},
             mismatch.FIXED_NAME: {"mux_a": fixed["mux_a"], "mux_b": fixed["mux_b"]}}
    for device in devices:
        if device not in cell.devices:
            raise ValueError(f"the detector mux has no device {device}")
        index = cell.devices.index(device)
        moved = zero.copy()
        moved[index] = mismatch.SIGMA_ONE_FIN / np.sqrt(cell.fins[index])
        pairs[device] = {"mux_a": zero, "mux_b": moved}
    return pairs


def run_skew_pairs(folder, codes, wire_scale, vdd):
    """Skew of input b after input a in calibration, in seconds, for every pair of skew_pairs at every rate,
    and the ngspice CPU it took."""
    pairs = skew_pairs()
    groups = skew_groups(codes)
    vectors = [f"v({net}_{name})" for name in pairs for net in ("fan_a", "fan_b")]
    found, starts, owners, used = run_pair_deck(folder, "skew_pairs", "skew between the muxes in calibration", pairs,
                                                groups, vectors, wire_scale)
    names = [f"skew_{suffix}" for suffix, _ in RATES]
    skews = {}
    for name in pairs:
        fans = [found[f"v(fan_a_{name})"], found[f"v(fan_b_{name})"]]
        by_group = group_skews(found["time"], fans, starts, owners, groups, names, vdd, SKEW_READS)
        skews[name] = {suffix: by_group[f"skew_{suffix}"] for suffix, _ in RATES}
        spice.log(f"pair {name:10s} skew in calibration " + "  ".join(
            f"{suffix} {skews[name][suffix] * 1e12:+.3f} ps" for suffix, _ in RATES))
    return skews, used


def calibration_leads(reads, groups, owners, suffixes, skip=2):
    """Mean lead of input b over input a in ps in each rate's calibration group cal_<suffix>, after its first
    cycles, which follow a change of code or rate."""
    found = {}
    for suffix in suffixes:
        leads = [-read.fan_skew * 1e12 for cycle, read in sorted(reads.items())
                 if groups[owners[cycle]].name == f"cal_{suffix}"]
        if len(leads) <= skip:
            raise ValueError(f"calibration at {suffix} has {len(leads)} read cycles, not more than {skip}")
        found[suffix] = float(np.mean(leads[skip:]))
    return found


def zero_spread(found_inputs, loads, calibration, skews, draws=ZERO_DRAWS, seed=mismatch.FIXED_SEED):
    """Ladder fit and the share of instances outside 3 to 13 at each rate, from the arbiter deck's thresholds in
    input terms, the designed loads, the fixed seed's calibration leads and the skew deck's skews in seconds."""
    nominal, fixed = skews[NOMINAL_PAIR], skews[mismatch.FIXED_NAME]
    devices = [name for name in skews if name not in (NOMINAL_PAIR, mismatch.FIXED_NAME)]
    if not devices:
        raise ValueError("the skew deck moved no device")
    suffixes = list(calibration)
    fixed_lead = {suffix: -(fixed[suffix] - nominal[suffix]) * 1e12 for suffix in suffixes}
    moves = {suffix: [(skews[name][suffix] - nominal[suffix]) * 1e12 for name in devices] for suffix in suffixes}
    return zero_point.spread_by_rate(found_inputs, loads, calibration, fixed_lead, moves, draws, seed)


# Runs

def run_deck(folder, groups, fine, wire_scale, tail=2):
    """Write the fixed-seed instance and the stimulus, run the deck, and return its waveforms."""
    mismatch.place(folder)
    text, starts, owners = stimulus(groups, fine, tail)
    (folder / "arbiter_stimulus.spice").write_text(text)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    deck = spice.place_deck("arbiter.sp", folder, replace={
        ".include cells.spice": f".include {netlist}",
        ".param arb_wire_scale=1": f".param arb_wire_scale={float(wire_scale):g}"})
    started = os.times().children_user
    spice.run(deck, analyses=1, minutes=30)
    used = os.times().children_user - started
    spice.log(f"arbiter deck: {used:.0f} s of ngspice CPU for {(starts[-1] + tail * groups[-1].period) * 1e9:.2f} ns")
    return read_waves(folder / "arbiter_waves.txt"), starts, owners, used


def read_waves(path):
    """Waveforms of the deck, with every vector that the measurements read."""
    vectors = waves.read_wrdata(path)
    names = ["v(xdet.fan_a)", "v(xdet.fan_b)", "v(xdet.ck_smp)", "v(xdet.xsmp.ck_d)", "v(smp_en)", "v(tap0_t)",
             "v(tap4_t)", "i(vdd_det)"]
    names += [f"v(xdet.arb_q{index})" for index in range(ARBITERS)]
    names += [f"v(xdet.arb_qb{index})" for index in range(ARBITERS)]
    names += [f"v(pd{index})" for index in range(ARBITERS)]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise spice.SimulationError(f"waveforms lack {', '.join(missing)}")
    return vectors


def cycle_reads(vectors, groups, starts, owners, vdd):
    """A CycleRead for every cycle of the read groups."""
    shifts = np.concatenate([group.shifts() for group in groups])
    time = vectors["time"]
    fan_a, fan_b = vectors["v(xdet.fan_a)"], vectors["v(xdet.fan_b)"]
    arbiters = [(vectors[f"v(xdet.arb_q{index})"], vectors[f"v(xdet.arb_qb{index})"]) for index in range(ARBITERS)]
    tap0 = waves.crossings(time, vectors["v(tap0_t)"], vdd / 2)
    tap4 = waves.crossings(time, vectors["v(tap4_t)"], vdd / 2)
    edges_a, edges_b = waves.crossings(time, fan_a, vdd / 2), waves.crossings(time, fan_b, vdd / 2)
    found = {}
    for rise_a in edges_a:
        if rise_a < starts[0]:
            continue
        cycle = cycle_of(rise_a, starts)
        group = groups[owners[cycle]]
        if not group.read:
            continue
        if cycle in found:
            raise ValueError(f"input a rises twice in cycle {cycle}")
        period = group.period
        latency = rise_a - starts[cycle]
        if not MIN_LATENCY < latency < period:
            raise ValueError(f"input a rises {latency * 1e12:.0f} ps after its source edge")
        skew = skew_before(tap0, tap4, rise_a, period / 4)
        rise_tap0 = tap0[tap0 < rise_a][-1]
        found[cycle] = CycleRead(latch_bits(time, fan_a, fan_b, arbiters, rise_a, period, vdd), -skew,
                                 rise_tap0 - starts[cycle], rise_tap0 + skew - starts[cycle] - shifts[cycle],
                                 skew_before(edges_a, edges_b, rise_a + 1e-15, period / 4))
    wanted = [cycle for cycle, owner in enumerate(owners) if groups[owner].read]
    absent = sorted(set(wanted) - set(found))
    if absent:
        raise ValueError(f"no arbiter decision in cycles {absent[0]} to {absent[-1]}")
    return {cycle: found[cycle] for cycle in wanted}


def threshold_leads(unit_ps, center=0.0, coarse=THRESHOLD_LEADS, span_units=FINE_SPAN_UNITS):
    """Tap4 leads in ps of a threshold sweep, and the fine step and fine region.

    Leads within span_units of center lie at most a quarter unit apart, on a step rounded down to
    GRID_ROUNDING. Beyond them the leads lie MIDDLE_STEP_PS apart up to MIDDLE_SPAN_PS from center, then
    on the coarse leads. Every lead is rounded to a femtosecond.
    """
    if not unit_ps > 0 or not np.isfinite(center):
        raise ValueError("a threshold grid needs a positive fine unit and a finite centre")
    step = np.floor(unit_ps / 4 / GRID_ROUNDING + 1e-9) * GRID_ROUNDING
    if not step > 0:
        raise ValueError(f"a fine unit of {unit_ps:g} ps is below the finest grid")
    count = int(np.ceil(span_units * unit_ps / step - 1e-9))
    edge = count * step
    fine = {round(float(center + number * step), 3) for number in range(-count, count + 1)}
    middle = {round(float(center + number * MIDDLE_STEP_PS), 3)
              for number in range(-int(MIDDLE_SPAN_PS / MIDDLE_STEP_PS), int(MIDDLE_SPAN_PS / MIDDLE_STEP_PS) + 1)}
    middle = {lead for lead in middle if abs(lead - center) > edge + step / 2}
    reach = max(edge, MIDDLE_SPAN_PS)
    outside = {float(lead) for lead in coarse if abs(lead - center) > reach + MIDDLE_STEP_PS / 2}
    return tuple(sorted(fine | middle | outside)), float(step), (float(center - edge), float(center + edge))


def thresholds_at(folder, vdd, wire_scale, coarse, fine, unit_ps):
    """Thresholds of the fixed-seed instance in tracking at one line code at 4.0 GHz, and its zero-point count.

    Each threshold is the tap4 lead in ps, positive for a tap4 edge earlier than the input edge one period
    later, at which that arbiter turns from 0 to 1. The latches are read on every cycle while the lead steps
    once a cycle, and the zero point is the mean count of the cal cycles. Leads within FINE_SPAN_UNITS of
    lead 0 lie at most a quarter of unit_ps apart. Where the zero point falls within a unit of that region's
    edge, a second deck repeats the sweep centred on it.
    """
    found, zero, _ = detector_sweep(folder, vdd, wire_scale, coarse, fine, unit_ps)
    return found, zero


def detector_fit_at(folder, vdd, wire_scale, codes, unit_ps):
    """Thresholds at the 4.0 GHz lock code and the zero-point count of every rate, from one deck.

    codes maps 2.5, 3.2 and 4.0 (GHz) to a (coarse, fine) code. The thresholds and the 4.0 GHz count come
    from the same cycles as in thresholds_at, and the deck then calibrates at 3.2 and 2.5 GHz, each at its own
    code and period (see rate_groups). Returns the thresholds, the 4.0 GHz count and the counts by rate.
    """
    rates = {2.5: "2g5", 3.2: "3g2", 4.0: "4g0"}
    if sorted(codes) != sorted(rates):
        raise ValueError(f"calibration counts need codes at {', '.join(f'{rate:g}' for rate in rates)} GHz")
    coarse, fine = codes[4.0]
    slower = {rates[rate]: codes[rate] for rate in (3.2, 2.5)}
    found, zero, counts = detector_sweep(folder, vdd, wire_scale, coarse, fine, unit_ps, slower)
    counts["4g0"] = zero
    spice.log("calibration counts " + ", ".join(f"{counts[rates[rate]]:g} at {rate:g} GHz on {codes[rate][0]}/"
                                                f"{codes[rate][1]}" for rate in (2.5, 3.2, 4.0)))
    return found, zero, {rate: counts[suffix] for rate, suffix in rates.items()}


# Calibration of each slower rate after the sweep, settling cycles then reads
# The first cycle at a new rate or cal level reads apart from the rest, because the muxes remember the low time
# before an edge. In the calibration decks of the sign-off run of commit c3a7c19 the input skew held within
# 0.001 ps from the second cycle on, and every cycle read the count that the flops took at the eighth, so
# 3.2 GHz, which also leaves tracking, settles for two cycles.
RATE_SETTLE = {"3g2": 2, "2g5": 1}
RATE_READS = 2


def rate_groups(slower):
    """Settling and read groups of each slower rate, in the order given, from a suffix to (coarse, fine) map."""
    periods = dict(RATES)
    groups = []
    for suffix, (coarse, fine) in slower.items():
        if suffix not in RATE_SETTLE:
            raise ValueError(f"no calibration cycles are set for the rate {suffix}")
        groups += [Group(f"settle_{suffix}", periods[suffix], 1, 0.0, coarse, measured=False, fine=fine,
                         cycles=RATE_SETTLE[suffix]),
                   Group(f"cal_{suffix}", periods[suffix], 1, 0.0, coarse, measured=False, fine=fine,
                         cycles=RATE_READS, read=True)]
    return groups


def group_counts(reads, groups, owners, names):
    """Mean latch count of the read cycles of each named group; a group without a read is an error."""
    found = {}
    for name in names:
        counts = [int(np.sum(read.bits)) for cycle, read in reads.items() if groups[owners[cycle]].name == name]
        if not counts:
            raise ValueError(f"no latch read in group {name}")
        found[name] = float(np.mean(counts))
    return found


def detector_sweep(folder, vdd, wire_scale, coarse, fine, unit_ps, slower=None):
    """Thresholds and zero count at one code (see thresholds_at), and the counts of any slower rates by suffix.

    slower maps a rate suffix to its (coarse, fine) code. Its calibration cycles follow the sweep of the first
    deck alone, so a second, re-centred sweep does not repeat them.
    """
    folder = Path(folder)
    slower = dict(slower or {})
    center, counts = 0.0, {}
    for attempt in range(2):
        leads, step, (low, high) = threshold_leads(unit_ps, center)
        groups = [Group("start", PERIOD_4G0, 1, 0.0, coarse, measured=False, fine=fine, cycles=2),
                  Group("cal", PERIOD_4G0, 1, 0.0, coarse, measured=False, fine=fine, cycles=2, read=True)]
        groups += sweep_groups(coarse, fine, leads=leads, settle=1, measured=False)
        if attempt == 0:
            groups += rate_groups(slower)
        vectors, starts, owners, used = run_deck(folder, groups, fine, wire_scale)
        reads = cycle_reads(vectors, groups, starts, owners, vdd)

        # Split the cal cycles from the sweep
        zero = group_counts(reads, groups, owners, ["cal"])["cal"]
        sweep = [read for cycle, read in reads.items() if groups[owners[cycle]].name == "sweep"]
        found = thresholds([read.lead * 1e12 for read in sweep], [read.bits for read in sweep])
        if attempt == 0:
            named = group_counts(reads, groups, owners, [f"cal_{suffix}" for suffix in slower])
            counts = {suffix: named[f"cal_{suffix}"] for suffix in slower}
        lead = zero_lead(found, zero)
        spice.log(f"thresholds at coarse {coarse} fine {fine}: {used:.0f} s of ngspice CPU for {len(leads)} leads,"
                  f" {step:.3f} ps apart from {low:+.3f} to {high:+.3f} ps; zero count {zero:.2f} at"
                  f" {lead:+.3f} ps")
        if low + unit_ps <= lead <= high - unit_ps:
            return found, zero, counts
        center = round(lead / step) * step
        spice.log(f"the zero point lies within a unit of the fine grid's edge: sweep again around {center:+.3f} ps")
    raise ValueError(f"the zero point at {lead:+.3f} ps stays near the edge of the fine grid")


def flop_samples(vectors, groups, starts, owners, reads, vdd):
    """(group, count, margin to decision, margin to fall) of every flop sample that falls in a measured group.

    Each sample is placed in the cycle of the last rise of input a before it, must fall after its group's first
    cycle, hold its bits until just before the next sample, and agree with the latches where they were read.
    Every measured group must hold a sample, and a group that is not read must hold exactly one.
    """
    time = vectors["time"]
    fan_a, fan_b = vectors["v(xdet.fan_a)"], vectors["v(xdet.fan_b)"]
    arbiters = [(vectors[f"v(xdet.arb_q{index})"], vectors[f"v(xdet.arb_qb{index})"]) for index in range(ARBITERS)]
    bits = [vectors[f"v(pd{index})"] for index in range(ARBITERS)]
    level = vdd / 2
    edges_a = waves.crossings(time, fan_a, level)
    taps = [waves.crossings(time, vectors[name], level) for name in ("v(tap0_t)", "v(tap4_t)")]
    samples = []
    for instant in sample_instants(time, vectors["v(xdet.ck_smp)"], vdd, after=starts[0]):
        before = edges_a[edges_a < instant]
        if len(before) == 0:
            raise spice.SimulationError(f"no rise of input a before the sample at {instant:g}")
        cycle = cycle_of(before[-1], starts)
        group = groups[owners[cycle]]
        if not group.measured:
            continue
        latency = before[-1] - starts[cycle]
        if not MIN_LATENCY < latency < group.period:
            raise spice.SimulationError(f"input a rises {latency * 1e12:.0f} ps after its source edge")
        if cycle == 0 or owners[cycle - 1] != owners[cycle]:
            raise spice.SimulationError(f"the sample of {group.name} falls in its first cycle")
        read = instant + group.period
        if read > time[-1]:
            raise spice.SimulationError(f"the sample of {group.name} comes too late in the run")
        decision, fall, _ = margins(time, fan_a, fan_b, arbiters, instant, group.period, vdd)
        count = count_at(time, bits, read, vdd)

        # Check that the bits hold until just before the next sample
        last_read = instant + (CYCLES_PER_SAMPLE - 1) * group.period
        if last_read < time[-1] and count_at(time, bits, last_read, vdd) != count:
            raise spice.SimulationError(f"the pd bits of {group.name} change between samples")

        # Check the flops against the latches they sampled
        if cycle in reads and int(np.sum(reads[cycle].bits)) != count:
            raise spice.SimulationError(f"the flops of {group.name} read {count}, the latches"
                                        f" {int(np.sum(reads[cycle].bits))}")
        skew = skew_before(*taps, instant, PERIOD_4G0 / 4)
        samples.append((group, count, decision, fall))
        spice.log(f"{group.name:12s} tap4 skew {skew * 1e12:+6.2f} ps  count {count:2d}"
                  f"  margin to decision {decision * 1e12:6.1f} ps  to fall {fall * 1e12:6.1f} ps")
    absent = [group.name for group in groups if group.measured and group.name not in {s[0].name for s in samples}]
    if absent:
        raise spice.SimulationError(f"no sample in {', '.join(absent)}")
    twice = [group.name for group in groups if not group.read and sum(s[0] is group for s in samples) > 1]
    if twice:
        raise spice.SimulationError(f"{', '.join(twice)} hold two samples")
    return samples


def zero_counts(samples, suffixes):
    """Mean flop count of each rate's calibration group cal_<suffix>; a rate without a sample is an error."""
    found = {}
    for suffix in suffixes:
        counts = [count for group, count, _, _ in samples if group.name == f"cal_{suffix}"]
        if not counts:
            raise ValueError(f"no calibration sample at {suffix}")
        found[suffix] = float(np.mean(counts))
    return found


def find_lock_code(folder, level, periods=(PERIOD_4G0,)):
    """Code of one period at each rate, from the end codes and both fine ends of the codes around each guess.

    Returns one (coarse, fine) a period, in the order given. One probe run and one run of all the codes
    serve every rate.
    """
    Point = line_bench.Point
    low, high, input_delay = line_bench.PROBE_GUESS.get(os.environ.get("SIGNOFF_CORNER", ""), line_bench.PROBE_UNKNOWN)
    probe = [Point(0, 0), Point(31, lock_code.FINE_UNITS)]
    line_bench.build_schedule(probe, line_bench.linear_estimate(low, high), input_delay, line_bench.PROBE_LEAD,
                              line_bench.PROBE_SPREAD, grid=line_bench.PULSE_STEP)
    vectors = line_bench.simulate(folder, "lock_probe", probe, probe[-1].end + 20e-12, step=line_bench.PULSE_STEP)
    edges = [line_bench.edge_times(vectors, point, level) for point in probe]
    low, high = (times[-1] - times[1] for times in edges)
    input_delay = float(np.mean([times[0] - point.rise for times, point in zip(edges, probe)]))
    lead_share = max((times[1] - times[0]) / (times[-1] - times[1]) for times in edges) * 1.1
    guesses = [lock_code.coarse_guess(low, high, period) for period in periods]
    spice.log(f"line {low * 1e12:.1f} to {high * 1e12:.1f} ps, coarse guesses {guesses}")

    # Measure both fine ends of the codes around every guess
    codes = sorted({code for guess in guesses for code in (guess - 1, guess, guess + 1) if 0 <= code <= 31})
    points = line_bench.warm_up(codes[0], 0)
    for code in codes:
        points += [Point(code, 0), Point(code, lock_code.FINE_UNITS)]
    line_bench.build_schedule(points, line_bench.linear_estimate(low, high), input_delay, lead_share,
                              grid=line_bench.PULSE_STEP)
    vectors = line_bench.simulate(folder, "lock_codes", points, points[-1].end + 20e-12, step=line_bench.PULSE_STEP)
    delays = {}
    for point in points:
        if point.measured:
            times = line_bench.edge_times(vectors, point, level)
            delays[point.coarse, point.fine] = times[-1] - times[1]
    return [lock_code.choose(delays, period) for period in periods]


def main():
    folder = spice.run_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(os.environ["SIGNOFF_VDD"])
    wire_scale = float(os.environ.get("SIGNOFF_ARB_WIRE_SCALE", "1"))
    spice.log(f"arbiter bench at {corner}, vdd {vdd} V, arbiter wire scale {wire_scale}")

    # Find the lock code of every rate on the line
    codes = dict(zip((suffix for suffix, _ in RATES), find_lock_code(folder, vdd / 2, [period for _, period in RATES])))
    for suffix, (coarse, fine) in codes.items():
        spice.log(f"lock code at {suffix}: coarse {coarse} fine {fine}")
    coarse, fine = codes["4g0"]

    # Measure the offset that calibration cannot see on a mux pair of every named seed
    offsets, shortfall, pair_cpu, seed_skews = run_pairs(folder, coarse, fine, wire_scale, vdd)
    blind = mismatch.seed_spread({name: value * 1e12 for name, value in offsets.items()})
    spice.log(f"offset calibration cannot see: mean {blind.mean:+.3f} ps, sigma {blind.sigma:.3f} ps,"
              f" worst seed {blind.worst_name} {blind.worst_value:+.3f} ps, |mean| + 3 sigma {blind.figure:.3f} ps")
    seed_skew = mismatch.seed_spread({name: value * 1e12 for name, value in seed_skews.items()})
    spice.log(f"skew between the muxes in calibration over the named seeds: mean {seed_skew.mean:+.3f} ps, sigma"
              f" {seed_skew.sigma:.3f} ps, worst seed {seed_skew.worst_name} {seed_skew.worst_value:+.3f} ps")

    # Measure how each device of the mux path moves the skew in calibration at every rate's code
    skews, skew_cpu = run_skew_pairs(folder, codes, wire_scale, vdd)

    # Run the schedule
    groups = schedule(codes)
    spice.log(f"mismatch seed {mismatch.label()}, {len(groups)} groups: {', '.join(group.name for group in groups)}")
    vectors, starts, owners, used = run_deck(folder, groups, fine, wire_scale)
    time = vectors["time"]
    level = vdd / 2
    reads = cycle_reads(vectors, groups, starts, owners, vdd)

    # Place each sample in its cycle
    samples = flop_samples(vectors, groups, starts, owners, reads, vdd)

    # Check that smp_en stays clear of the gate latch closing
    closing = waves.crossings(time, vectors["v(xdet.xsmp.ck_d)"], level)
    enable = np.concatenate([waves.crossings(time, vectors["v(smp_en)"], level, rising=rising)
                             for rising in (True, False)])
    separation = least_separation(enable[enable > starts[0]], closing[closing > starts[0]])

    # Thresholds and counts of the tracking sweep
    sweep = [read for cycle, read in reads.items() if not groups[owners[cycle]].cal]
    leads = np.array([read.lead for read in sweep]) * 1e12
    found = thresholds(leads, [read.bits for read in sweep])
    spice.log("thresholds " + " ".join(f"{value:+.2f}" for value in found) + " ps")
    for read in sweep:
        spice.log(f"tap4 lead {read.lead * 1e12:+6.2f} ps  count {int(np.sum(read.bits)):2d}")

    # Spread of the zero-point count over instances, from the thresholds in the arbiters' own input terms
    found_inputs = thresholds([-read.fan_skew * 1e12 for read in sweep], [read.bits for read in sweep])
    calibration = calibration_leads(reads, groups, owners, [suffix for suffix, _ in RATES])
    fit, spread = zero_spread(found_inputs, zero_point.ladder_loads(DETECTOR.read_text()), calibration, skews)
    spice.log(f"ladder {fit.ps_per_ff:.2f} ps/fF, random threshold sigma {fit.random_sigma_ps:.2f} ps; outside 3 to"
              f" 13 of {ZERO_DRAWS} instances: " + ", ".join(
                  f"{suffix} {spread[suffix].outside * 100:.3f}% (skew sigma {spread[suffix].skew_sigma_ps:.2f} ps,"
                  f" centre {spread[suffix].centre_ps:+.2f} ps)" for suffix, _ in RATES))
    spice.log(f"instances whose loop can rest more than {zero_point.REST_LIMIT:g} ps from the zero point: " + ", ".join(
        f"{suffix} {spread[suffix].beyond * 100:.3f}%" for suffix, _ in RATES))

    # Zero count of every rate, and the gain where the loop holds the 4.0 GHz one
    zeros = zero_counts(samples, [suffix for suffix, _ in RATES])
    zero = zeros["4g0"]
    early, late = counts_from(found, [SIGN_LEAD, -SIGN_LEAD])
    kpd = gain_at(found, zero)
    spice.log(f"zero count {zero:g} at tap4 lead {zero_lead(found, zero):+.2f} ps")

    # Offset that calibration leaves in the detector's paths
    cal = [read for cycle, read in reads.items() if groups[owners[cycle]].cal]
    offset = path_offset(cal, [read for read in sweep if abs(read.lead * 1e12) <= GAIN_HALF_WIDTH + 1e-3])

    # Kick-back, as the spread of each tap's delay from its source edge over the sweep
    kickback = max(waves.peak_to_peak([read.tap0_delay for read in sweep]),
                   waves.peak_to_peak([read.tap4_delay for read in sweep]))

    # Margins over both rates
    margin_decision = min(decision for _, _, decision, _ in samples)
    margin_fall = min(fall for _, _, _, fall in samples)

    # Detector power over the sweep
    swept = np.nonzero([groups[owner].read and not groups[owner].cal for owner in owners])[0]
    power = waves.average_power(time, vectors["i(vdd_det)"], vdd, starts[swept[0]],
                                starts[swept[-1]] + PERIOD_4G0)

    spice.figure("zero_outside_pct", max(value.outside for value in spread.values()) * 100)
    spice.figure("rest_far_pct", spread["4g0"].beyond * 100)
    for suffix, _ in RATES:
        spice.figure(f"zero_outside_pct_{suffix}", spread[suffix].outside * 100)
        spice.figure(f"rest_far_pct_{suffix}", spread[suffix].beyond * 100)
        spice.figure(f"skew_sigma_ps_{suffix}", spread[suffix].skew_sigma_ps)
        spice.figure(f"ladder_centre_ps_{suffix}", spread[suffix].centre_ps)
    spice.figure("ladder_ps_per_ff", fit.ps_per_ff)
    spice.figure("threshold_random_sigma_ps", fit.random_sigma_ps)
    spice.figure("skew_seed_sigma_ps", seed_skew.sigma)
    spice.figure("zero_count", farthest_from_middle(zeros.values()))
    for suffix, _ in RATES:
        spice.figure(f"zero_count_{suffix}", zeros[suffix])
    spice.figure("sample_margin_ps", min(margin_decision, margin_fall) * 1e12)
    spice.figure("margin_decision_ps", margin_decision * 1e12)
    spice.figure("margin_fall_ps", margin_fall * 1e12)
    spice.figure("smp_en_separation_ps", separation * 1e12)
    spice.figure("count_early5", early)
    spice.figure("count_late5", late)
    spice.figure("sign_ok", 1 if early > zero > late else 0)
    spice.figure("kpd_counts_per_ps", kpd)
    spice.figure("dead_band_ps", model.dead_band(found, zero))
    spice.figure("threshold_sigma_ps", float(np.std(found)))
    spice.figure("kickback_pp_ps", kickback * 1e12)
    spice.figure("path_offset_ps", offset * 1e12)
    spice.figure("cal_blind_offset_ps", blind.figure)
    spice.figure("cal_blind_mean_ps", blind.mean)
    spice.figure("cal_blind_sigma_ps", blind.sigma)
    spice.figure("cal_blind_worst_ps", blind.worst_value)
    fixed = next(name for name, seed in mismatch.NAMED_SEEDS.items() if seed == mismatch.FIXED_SEED)
    spice.figure("cal_blind_fixed_seed_ps", offsets[fixed] * 1e12)
    spice.figure("late_fall_shortfall_mv", shortfall * 1e3)
    spice.figure("power_mw", power * 1e3)
    spice.figure("lock_coarse", coarse)
    spice.figure("lock_fine", fine)
    spice.figure("arbiter_cpu_s", used)
    spice.figure("pair_cpu_s", pair_cpu)
    spice.figure("skew_cpu_s", skew_cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        spice.log(f"arbiter bench failed: {error}")
        sys.exit(1)
