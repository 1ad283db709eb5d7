"""Phase spacing bench"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import line as line_bench  # noqa: E402
from pitch_skew import lock_code, mismatch, spacing, spice, waves  # noqa: E402

PERIOD = 250e-12
FINE_UNITS = lock_code.FINE_UNITS

# Mismatch run: delvtrand of sigma 20 mV / sqrt(nfin) on every device of every block in the deck, drawn by
# pitch_skew.mismatch, the named seeds first and then 22 more fixed seeds
SEEDS = list(mismatch.NAMED_SEEDS.items()) + [(str(seed), seed) for seed in (
    1201, 1409, 1613, 1811, 2017, 2213, 2417, 2609, 2803, 3001, 3203,
    3407, 3607, 3803, 4001, 4201, 4409, 4603, 4801, 5003, 5209, 5407)]

# Seed runs start from the operating point, where every released plate sits at vss, so the line reads 42 ps short
# on the first edge at ss. The referred spacings settle much faster than the line delay, but slowest at ss, so
# WARM_CYCLES edges go unmeasured and the last two measured rows must agree within SETTLE_LIMIT.
WARM_CYCLES = {"ss": 9}
WARM_DEFAULT = 5
MEASURED_EDGES = 3
SETTLE_LIMIT = 0.05e-12
SEED_STEP = 2e-12

# Nominal run: fine codes within CURVE_SPREAD of the guess, each held for FINE_EDGES edges
CURVE_SPREAD = 2
FINE_EDGES = 3
ATTEMPTS = 3
MOVE_CODES = 4

CPU_SECONDS = {}

NOMINAL_FILE = "mismatch_none.spice"
TABLE_FILE = "spacing_seeds.txt"


def warm_cycles():
    return WARM_CYCLES.get(os.environ.get("SIGNOFF_CORNER", ""), WARM_DEFAULT)


def write_deck(folder, name, mismatch_file, stimulus, stop, step):
    text = (ROOT / "benches" / "spacing.sp").read_text()
    words = {"HEADER_FILE": os.environ["SIGNOFF_HEADER"], "NETLIST_FILE": os.environ["SIGNOFF_NETLIST"],
             "ARB_WIRE_SCALE": os.environ.get("SIGNOFF_ARB_WIRE_SCALE", "1"), "STIMULUS_FILE": stimulus,
             "MISMATCH_FILE": mismatch_file, "STOP_TIME": f"{round(stop * 1e12)}p",
             "MAX_STEP": f"{step * 1e12:g}p", "WAVE_FILE": f"{name}_waves.txt"}
    for word, value in words.items():
        if word not in text:
            raise spice.SimulationError(f"spacing.sp holds no {word}")
        text = text.replace(word, str(value))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def simulate(folder, name, mismatch_file, stimulus, stop, step):
    deck = write_deck(folder, name, mismatch_file, stimulus, stop, step)
    started = os.times().children_user
    spice.run(deck, minutes=20)
    used = os.times().children_user - started
    CPU_SECONDS[name] = used
    spice.log(f"{name}: {used:.1f} s of ngspice CPU for {stop * 1e9:.2f} ns")
    return waves.read_wrdata(folder / f"{name}_waves.txt")


def write_stimulus(folder, name, cycles, changes):
    path = folder / f"{name}_stimulus.spice"
    path.write_text(f"* Stimulus of {name}, written by benches/spacing.py\n"
                    + line_bench.pwl_source("Vck", "ck_src", line_bench.clock_pairs(cycles)) + "\n"
                    + line_bench.code_sources([], tail=changes) + "\n")
    return path.name


def hold_rows(vectors, level, hold):
    """Raw and referred spacings of one hold's measured edges, checked against its code change and end."""
    line_bench.hold_edges(line_bench.rising_edges(vectors, level), hold)
    taps, phases = spacing.cycle_edges(vectors, level, hold.rises, hold.period)
    return spacing.referred_spacings(phases, taps[:, 0], taps[:, -1], hold.period)


# Lock code and fine move without mismatch

def probe_line(folder, level, corner):
    """Code 0 and the longest code as single pulses, as the line bench probes them.

    Returns the two line delays, the input delay and the lead cell share.
    """
    low, high, input_delay = line_bench.PROBE_GUESS.get(corner, line_bench.PROBE_UNKNOWN)
    probe = [line_bench.Point(0, 0), line_bench.Point(line_bench.COARSE_CODES - 1, FINE_UNITS)]
    line_bench.build_schedule(probe, line_bench.linear_estimate(low, high), input_delay, line_bench.PROBE_LEAD,
                              line_bench.PROBE_SPREAD, grid=line_bench.PULSE_STEP)
    name = "spacing_probe"
    stimulus = folder / f"{name}_stimulus.spice"
    stimulus.write_text(f"* Stimulus of {name}, written by benches/spacing.py\n"
                        + line_bench.clock_source(probe) + "\n" + line_bench.code_sources(probe) + "\n")
    vectors = simulate(folder, name, NOMINAL_FILE, stimulus.name, probe[-1].end + 20e-12, line_bench.PULSE_STEP)
    edges = [line_bench.edge_times(vectors, point, level) for point in probe]
    low, high = (times[-1] - times[1] for times in edges)
    input_delay = float(np.mean([times[0] - point.rise for times, point in zip(edges, probe)]))
    lead_share = max((times[1] - times[0]) / (times[-1] - times[1]) for times in edges) * 1.1
    spice.log(f"probe: line {low * 1e12:.1f} to {high * 1e12:.1f} ps, input {input_delay * 1e12:.0f} ps,"
              f" lead cell {lead_share:.3f} of the line")
    return low, high, input_delay, lead_share


def nominal_holds(coarse, guess):
    """Holds of one attempt: the fine codes around the guess, then the next coarse code at fine 0."""
    first = int(np.clip(guess - CURVE_SPREAD, 0, FINE_UNITS - 2 * CURVE_SPREAD))
    codes = range(first, first + 2 * CURVE_SPREAD + 1)
    holds = [line_bench.Hold(coarse, code, period=PERIOD, edges=FINE_EDGES,
                             warm=line_bench.SETTLE_CYCLES if number == 0 else 0)
             for number, code in enumerate(codes)]
    if coarse < line_bench.COARSE_CODES - 1:
        holds.append(line_bench.Hold(coarse + 1, 0, period=PERIOD, warm=1))
    return holds


def run_holds(folder, name, holds, estimate, input_delay, lead_share, mismatch_file):
    """Simulate holds under the running clock; returns the waveform."""
    cycles, changes = line_bench.clock_schedule(holds, estimate, input_delay, lead_share, grid=SEED_STEP)
    stop = round((holds[-1].end + 20e-12) / SEED_STEP) * SEED_STEP
    cycles = line_bench.carry_on(cycles, stop, PERIOD, grid=SEED_STEP)
    stimulus = write_stimulus(folder, name, cycles, changes)
    return simulate(folder, name, mismatch_file, stimulus, stop, SEED_STEP)


def nominal_lock(folder, level, corner):
    """Lock code at 4.0 GHz and the referred spacings of the fine codes around it, without mismatch.

    The coarse code is the one that the search keeps: the next code at fine 0 is longer than one period, and
    a measured fine code at or under one period shows that fine 0 is too. An attempt moves the coarse code
    where that fails, by the measured coarse step, and moves the fine codes where the period falls outside
    two consecutive measured ones. Returns the coarse and fine code, the referred spacings and their
    settling by fine code, and the schedule's delay guesses.
    """
    low, high, input_delay, lead_share = probe_line(folder, level, corner)
    estimate = line_bench.linear_estimate(low, high)
    step = (high - low) / (line_bench.COARSE_CODES - 1 + line_bench.FINE_RANGE_GUESS)
    unit = step * line_bench.FINE_RANGE_GUESS / FINE_UNITS
    base = [low + code * step for code in range(line_bench.COARSE_CODES)]
    coarse = lock_code.search_code(base, PERIOD)
    fine = line_bench.fine_guess(base[coarse], unit, PERIOD)
    for attempt in range(ATTEMPTS):
        spice.log(f"attempt {attempt}: coarse {coarse}, fine codes around {fine}")
        holds = nominal_holds(coarse, fine)
        vectors = run_holds(folder, f"spacing_nominal{attempt}", holds, estimate, input_delay, lead_share,
                            NOMINAL_FILE)
        edges = line_bench.rising_edges(vectors, level)
        curve, rows, above = {}, {}, None
        for hold in holds:
            found = line_bench.hold_edges(edges, hold)
            if hold.coarse == coarse:
                curve[hold.fine] = found[-1][-1] - found[-1][1]
                raw, referred = hold_rows(vectors, level, hold)
                rows[hold.fine] = (referred[-1], spacing.settling(raw, referred, PERIOD))
            else:
                above = found[-1][-1] - found[-1][1]
        spice.log("fine curve " + " ".join(f"{code}:{curve[code] * 1e12:.2f}" for code in sorted(curve)) + " ps"
                  + ("" if above is None else f", coarse {coarse + 1} at fine 0 {above * 1e12:.2f} ps"))
        lowest = min(curve)
        slope = (curve[max(curve)] - curve[lowest]) / max(max(curve) - lowest, 1)
        if above is not None and above <= PERIOD:
            moves = 1 + int((PERIOD - above) // step)
            coarse = min(coarse + moves, line_bench.COARSE_CODES - 1)
            fine = line_bench.fine_guess(above + (moves - 1) * step, unit, PERIOD)
        elif curve[lowest] > PERIOD and lowest == 0:
            if coarse == 0:
                raise ValueError(f"the line at code 0 ({curve[0] * 1e12:.1f} ps) is longer than the period")
            coarse -= 1
            fine = line_bench.fine_guess(curve[0] - step, unit, PERIOD)
        elif curve[lowest] > PERIOD:
            fine = max(0, int(round(lowest - (curve[lowest] - PERIOD) / slope)))
        elif lock_code.bracket(curve, PERIOD) is None:
            fine = int(np.clip(lock_code.fine_for_period(curve, PERIOD), 0, FINE_UNITS))
        else:
            fine = lock_code.fine_for_period(curve, PERIOD)
            return coarse, fine, rows, (estimate, input_delay, lead_share)
    raise ValueError(f"the lock code was not found in {ATTEMPTS} attempts")


def move_codes(codes, fine, count=MOVE_CODES):
    """`count` consecutive measured fine codes around the lock code, as centred on it as the codes allow."""
    codes = set(codes)
    starts = [start for start in sorted(codes) if all(start + k in codes for k in range(count))]
    if not starts:
        raise ValueError(f"no {count} consecutive fine codes were measured around fine {fine}")
    centre = fine - (count - 1) / 2
    first = min(starts, key=lambda start: (abs(start - centre), start))
    return [first + k for k in range(count)]


# Mismatch run

def seed_run(folder, level, name, seed, coarse, fine, estimate, input_delay, lead_share):
    """Errors of the four referred spacings against a quarter period for one seed, and its settling.

    Every seed runs at the lock code of the line without mismatch, untrimmed. The loop would hold this seed's
    tap4 one period after tap0, and every fine unit is split equally over the four segments, so the seed's
    line is referred to lock: its excess e = (tap4 - tap0) - T on the taps that the detector sees comes off
    each of the first three spacings in quarters, and the fourth is T less their sum (see
    pitch_skew.spacing.referred_spacings).
    """
    path = folder / f"mismatch_{name}.spice"
    path.write_text("\n".join(mismatch.seed_lines(seed, f"seed {name} ({seed})")) + "\n")
    hold = line_bench.Hold(coarse, fine, period=PERIOD, edges=MEASURED_EDGES, warm=warm_cycles())
    vectors = run_holds(folder, f"spacing_{name}", [hold], estimate, input_delay, lead_share, path.name)
    raw, referred = hold_rows(vectors, level, hold)
    return referred[-1] - PERIOD / 4, spacing.settling(raw, referred, PERIOD)


# Share of each block group, a study outside sign-off

BLOCK_GROUPS = {"delay cells": ("line_lead", "line_seg", "line_dummy"), "phase buffers": ("line_buf",),
                "input buffer, code drivers and muxes": ("inbuf", "drv", "line_mux", "mux_a", "mux_b")}


def group_lines(seed, title, prefixes):
    """The .param lines of a seed with every offset outside the given instance prefixes set to 0."""
    drawn = mismatch.draw_all(seed)
    kept = {path: (row if path.startswith(prefixes) else np.zeros(len(row))) for path, row in drawn.items()}
    return [f"* Generated by benches/spacing.py for {title}, mismatch only on {', '.join(prefixes)}"] \
        + mismatch.value_lines(kept)


def block_study(folder, level, coarse, fine):
    """Spread over the named seeds with mismatch on one block group at a time, at a given lock code."""
    low, high, input_delay, lead_share = probe_line(folder, level, os.environ.get("SIGNOFF_CORNER", ""))
    timing = (line_bench.linear_estimate(low, high), input_delay, lead_share)
    for group, prefixes in BLOCK_GROUPS.items():
        errors = []
        for name, seed in mismatch.NAMED_SEEDS.items():
            path = folder / f"mismatch_{name}_{prefixes[0]}.spice"
            path.write_text("\n".join(group_lines(seed, f"seed {name} ({seed})", prefixes)) + "\n")
            hold = line_bench.Hold(coarse, fine, period=PERIOD, edges=MEASURED_EDGES, warm=warm_cycles())
            vectors = run_holds(folder, f"spacing_{name}_{prefixes[0]}", [hold], *timing, path.name)
            raw, referred = hold_rows(vectors, level, hold)
            errors.append(referred[-1] - PERIOD / 4)
            spice.log(f"  {group}, {name:>7s} " + " ".join(f"{value * 1e12:+7.3f}" for value in errors[-1]))
        sigmas = np.array(errors).std(axis=0, ddof=1) * 1e12
        means = np.array(errors).mean(axis=0) * 1e12
        spice.log(f"{group}: sigma " + " ".join(f"{value:.3f}" for value in sigmas) + " ps, mean "
                  + " ".join(f"{value:+.3f}" for value in means) + " ps over the named seeds")
    spice.log(f"block study: {sum(CPU_SECONDS.values()):.0f} s of ngspice CPU")


def main():
    folder = spice.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    wire_scale = float(os.environ.get("SIGNOFF_ARB_WIRE_SCALE", "1"))
    spice.log(f"spacing bench at {corner}, vdd {vdd} V, arbiter wire scale {wire_scale:g}, {len(SEEDS)} seeds,"
              f" sigma {mismatch.SIGMA_ONE_FIN * 1e3:g} mV / sqrt(nfin) on every device")
    (folder / NOMINAL_FILE).write_text("\n".join(mismatch.zero_lines()) + "\n")

    # Find the lock code and the fine move without mismatch
    coarse, fine, rows, timing = nominal_lock(folder, level, corner)
    codes = move_codes(rows, fine)
    spice.log(f"lock code {coarse}/{fine}")
    spice.log("referred spacings without mismatch (ps), fine code then ph0 to ph90, ph90 to ph180,"
              " ph180 to ph270, ph270 to ph0, and the move between the last two edges:")
    for code in sorted(rows):
        spice.log(f"  {code:2d} " + " ".join(f"{value * 1e12:8.3f}" for value in rows[code][0])
                  + f"  {rows[code][1] * 1e12:.3f}")
    unsettled = [code for code in codes if rows[code][1] > SETTLE_LIMIT]
    if unsettled:
        raise ValueError(f"the spacings at fine {unsettled} move by more than {SETTLE_LIMIT * 1e12:g} ps")
    move = spacing.spacing_drift([rows[code][0] for code in codes])
    spice.log(f"fine move over codes {codes[0]} to {codes[-1]}: {move * 1e12:.4f} ps")
    nominal = rows[fine][0] - PERIOD / 4
    spice.log("spacing errors at the lock code without mismatch: "
              + " ".join(f"{value * 1e12:+.3f}" for value in nominal) + " ps")

    # Run every seed at the lock code
    spice.log(f"seed runs at {coarse}/{fine}, {warm_cycles()} warm cycles, {MEASURED_EDGES} measured edges")
    errors, rows_out = [], []
    for name, seed in SEEDS:
        error, settle = seed_run(folder, level, name, seed, coarse, fine, *timing)
        if settle > SETTLE_LIMIT:
            raise ValueError(f"seed {name}: the spacings still move by {settle * 1e12:.3f} ps between the last"
                             f" two edges, over {SETTLE_LIMIT * 1e12:g} ps")
        errors.append(error)
        rows_out.append((seed, name, error * 1e12))
        spice.log(f"  {name:>7s} {seed:5d} " + " ".join(f"{value * 1e12:+7.3f}" for value in error)
                  + f"  settled within {settle * 1e12:.3f} ps")
    spacing.write_table(folder / TABLE_FILE, rows_out)

    # Take the worst pair over the seeds
    spread = spacing.seed_spread(np.array(errors) * 1e12)
    for pair, value in enumerate(spread.pair_figures):
        column = np.array(errors)[:, pair] * 1e12
        spice.log(f"{spacing.PAIRS[pair]:15s} mean {column.mean():+.3f} ps, sigma {column.std(ddof=1):.3f} ps,"
                  f" |mean| + 3 sigma {value:.3f} ps")
    spice.log(f"worst pair {spread.worst_pair} ({spacing.PAIRS[spread.worst_pair]})")

    spice.figure("lock_coarse", coarse)
    spice.figure("lock_fine", fine)
    spice.figure("fine_spacing_move_ps", move * 1e12)
    spice.figure("nominal_error_ps", float(np.max(np.abs(nominal))) * 1e12)
    spice.figure("error_3sigma_ps", spread.figure)
    spice.figure("spacing_worst_pair", spread.worst_pair)
    spice.figure("spacing_mean_error_ps", spread.mean)
    spice.figure("spacing_sigma_ps", spread.sigma)
    spice.figure("spacing_cpu_s", sum(CPU_SECONDS.values()))


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["blocks"]:
            (spice.run_folder() / NOMINAL_FILE).write_text("\n".join(mismatch.zero_lines()) + "\n")
            block_study(spice.run_folder(), float(os.environ["SIGNOFF_VDD"]) / 2, int(sys.argv[2]), int(sys.argv[3]))
        else:
            main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        spice.log(f"spacing bench failed: {error}")
        sys.exit(1)
