"""Random-jitter budget bench"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import line as line_bench  # noqa: E402
from pitch_skew import budget, design, model, spice, waves  # noqa: E402

PERIOD = 250e-12
EDGE = 20e-12
FIRST_EDGE = 300e-12
MAX_STEP = 1e-12
CARRIER = 1 / PERIOD
UPDATE_RATE = CARRIER / 8
BAND = (1e4, 2e9)

# Cycles before the first kick, and every QUIET_EVERY-th cycle after it runs without one as the reference
WARM_CYCLES = 8
QUIET_EVERY = 6

# Lock codes at 4.0 GHz, those that the spacing bench found without mismatch in the sign-off run of commit 11415f2
# The bench fails if its own two segments miss half a period by more than CODE_TOLERANCE, a third to a half of
# their coarse step. Development runs rj_dev_tt, _ss and _ff of this bench put half a period within 3 ps of
# 7/25, 3/13 and 15/10, next to these codes.
LOCK_CODES = {"tt": (8, 6), "ss": (3, 13), "ff": (16, 1)}
CODE_TOLERANCE = 5e-12

# Lowest loop gain taken as plausible, in counts a fine unit
# The fitted gain comes from the model bench, which a bench cannot read. The sign-off run of commit b3b8310
# fitted 1.16, 0.65 and 1.19 counts a unit at tt, ss and ff. Half of that stands for a zero point in the
# detector's widest threshold gap (2.0 ps at every corner), and gives the weakest high-pass, so the figure is an
# upper bound.
LOW_COUNTS_PER_UNIT = {"tt": 0.58, "ss": 0.33, "ff": 0.60}

# Largest difference of the sensitivities from kicks of either sign at one phase
LINEARITY_LIMIT = 0.1
# Largest shift of a readout in a cycle that kicks only other groups, against the group's largest shift
CROSSTALK_LIMIT = 0.05
# Largest sensitivity at either end of a node's kicks, against its peak, beyond which the span misses too much
ENDS_LIMIT = 0.5


@dataclass(frozen=True)
class Node:
    net: str
    block: str
    rising: bool
    charge: float
    phases: int
    late: float = 1.0


# Kicked nodes, each with the direction in which it crosses for a rising tap, its kick, and how much further
# its kicks reach after the crossing than before it
# The line's inputs stay sensitive until the lead cell, with its large load, has switched.
NODES = (
    Node("inb_ck_b", "inbuf", False, 0.03e-15, 8),
    Node("ck_ref", "inbuf", True, 0.05e-15, 8),
    Node("inb_gate_n", "inbuf", False, 0.05e-15, 8),
    Node("inb_split_t", "inbuf", False, 0.05e-15, 8),
    Node("inb_split_c", "inbuf", True, 0.05e-15, 8),
    Node("lin_t", "inbuf", True, 0.2e-15, 10, 2.5),
    Node("lin_c", "inbuf", False, 0.2e-15, 10, 2.5),
    Node("mid0_t", "cell_a", True, 0.3e-15, 8),
    Node("mid0_c", "cell_a", False, 0.3e-15, 8),
    Node("tap1_t", "cell_b", True, 0.3e-15, 8),
    Node("tap1_c", "cell_b", False, 0.3e-15, 8),
    Node("pb_mid1", "buffer", False, 0.1e-15, 8),
    Node("pb_mid2", "buffer", True, 0.2e-15, 8),
    Node("pb_mid3", "buffer", False, 0.4e-15, 8),
    Node("ph90", "buffer", True, 1e-15, 8),
)

# Readout of each kick group: the mean shift of the edges that move, less that of the edges that carry earlier
# kicks. The keepers tie the line's rails, so a kick on one rail reaches the taps further on as the mean of the
# two rails' shifts, and the line is read on both rails of tap2, two segments on. The phase buffer reads the true
# rail of its tap alone.
TAP2 = (("tap2_t", True), ("tap2_c", False))
READOUTS = {"inbuf": (TAP2, ()), "cells": (TAP2, ()), "buffer": ((("ph90", True),), (("tap1_t", True),))}

# Groups kicked in the same cycles
# A kick on tap1 changes the edge that the phase buffer sees as well as its time, and the input buffer and the
# cells share a readout, so the cells take cycles of their own.
SHARES = (("inbuf", "buffer"), ("cells",))
GROUP = {"inbuf": "inbuf", "cell_a": "cells", "cell_b": "cells", "buffer": "buffer"}

# Nodes of the linearity pairs, kicked with either sign at their own crossing
PAIRS = ("lin_t", "tap1_t", "pb_mid2")

# Nets held at their transient level in the noise deck, by block, as transient net and noise-deck net
INBUF_INNER = ("ck_b", "ck_n", "m_x", "m_b", "m_f", "s_x", "en_q", "s_f", "gate_n", "split_t", "split_c")
HELD = {
    "inbuf": [("ck_in", "inb_ck_in"), ("ck_ref", "inb_ck_ref"), ("lin_t", "inb_lin_t"), ("lin_c", "inb_lin_c")]
    + [(f"inb_{net}", f"inb_{net}") for net in INBUF_INNER],
    "cell_a": [("tap0_t", "ca_in_t"), ("tap0_c", "ca_in_c"), ("mid0_t", "ca_out_t"), ("mid0_c", "ca_out_c")],
    "cell_b": [("mid0_t", "cb_in_t"), ("mid0_c", "cb_in_c"), ("tap1_t", "cb_out_t"), ("tap1_c", "cb_out_c")],
    "buffer": [("tap1_t", "pb_in"), ("pb_mid1", "pb_mid1"), ("pb_mid2", "pb_mid2"), ("pb_mid3", "pb_mid3"),
               ("ph90", "pb_out")],
}
CELL_WIRING = {"cell_a": "f0 f4 f8 f12 f16 f20 f24 f28 f1 f5 f9 f13 f17 f21 f25 f29",
               "cell_b": "f2 f6 f10 f14 f18 f22 f26 f30 f3 f7 f11 f15 f19 f23 f27 f31"}
NOISE_SWEEP = "dec 10 1k 4g"

CPU_SECONDS = {}


@dataclass
class Kick:
    node: Node
    cycle: int
    time: float
    charge: float
    paired: bool = False


def saved_nets():
    nets = {net for held in HELD.values() for net, _ in held}
    nets |= {net for pair in READOUTS.values() for edges in pair for net, _ in edges}
    return sorted(nets)


def picoseconds(moment):
    return f"{moment * 1e12:.4f}p"


def kick_source(node, kicks):
    """A current source into the node, one 2 ps triangle a kick, centred on its time on a whole picosecond.

    Breakpoints stay on whole picoseconds, as in the line bench, where one off the grid stopped a run.
    """
    pairs = [(0.0, 0.0)]
    for kick in sorted(kicks, key=lambda kick: kick.time):
        start = round(kick.time * 1e12) - 1
        peak = kick.charge / 1e-12
        pairs += [(start * 1e-12, 0.0), ((start + 1) * 1e-12, peak), ((start + 2) * 1e-12, 0.0)]
    words = [f"{round(time * 1e12)}p {value:.6g}" for time, value in pairs]
    rows = [" ".join(words[index:index + 8]) for index in range(0, len(words), 8)]
    return f"Ik_{node} 0 {node} pwl(" + "\n+ ".join(rows) + ")"


def write_deck(folder, name, netlist, coarse, fine, kicks, cycles):
    stop = FIRST_EDGE + (cycles + 0.9) * PERIOD
    inbuf = budget.flatten(netlist, "dll_inbuf", "inb", {
        "ck_in": "ck_in", "line_en": "line_en", "ck_ref": "ck_ref", "lin_t": "lin_t", "lin_c": "lin_c",
        "vdd": "vdd", "vss": "0"})
    buffer = budget.flatten(netlist, "dll_phase_buf", "pb", {"in": "tap1_t", "out": "ph90", "vdd": "vdd", "vss": "0"})
    sources = [kick_source(node, [kick for kick in kicks if kick.node.net == node])
               for node in sorted({kick.node.net for kick in kicks})]
    saved = " ".join(f"v({net})" for net in saved_nets())
    words = {"HEADER_FILE": os.environ["SIGNOFF_HEADER"], "NETLIST_FILE": os.environ["SIGNOFF_NETLIST"],
             "ARB_WIRE_SCALE": os.environ.get("SIGNOFF_ARB_WIRE_SCALE", "1"),
             "FIRST_EDGE": picoseconds(FIRST_EDGE), "HIGH_TIME": picoseconds(PERIOD / 2 - EDGE),
             "PERIOD": picoseconds(PERIOD), "INBUF_DEVICES": "\n".join(inbuf), "BUF1_DEVICES": "\n".join(buffer),
             "CODE_SOURCES": line_bench.code_sources([], tail=[(line_bench.RAMP_LOADS_END, coarse, fine)]),
             "KICK_SOURCES": "\n".join(sources) or "* none in this run", "SAVED": saved,
             "MAX_STEP": picoseconds(MAX_STEP), "STOP_TIME": picoseconds(stop), "WAVE_FILE": f"{name}_waves.txt"}
    return spice.place_deck("budget.sp", folder, words, target=f"{name}.sp")


def simulate(deck, analyses=1):
    started = os.times().children_user
    text = spice.run(deck, analyses=analyses, minutes=10)
    CPU_SECONDS[deck.stem] = os.times().children_user - started
    spice.log(f"{deck.stem}: {CPU_SECONDS[deck.stem]:.1f} s of ngspice CPU")
    return text


def node_crossings(vectors, net, level, rising=True):
    return waves.crossings(vectors["time"], vectors[f"v({net})"], level, rising=rising)


def steady_edges(vectors, net, level, rising, count, last):
    """Crossings of a net in cycles 0 to count-1, from its crossing in cycle `last`.

    Every net lags the clock edge that moves it by less than a period, so the crossing of cycle n is the first
    one after the source's n-th rising edge.
    """
    found = node_crossings(vectors, net, level, rising)
    after = found[found > FIRST_EDGE + last * PERIOD]
    if len(after) == 0 or after[0] > FIRST_EDGE + (last + 1) * PERIOD:
        raise ValueError(f"{net} does not cross in cycle {last}")
    return after[0] + (np.arange(count) - last) * PERIOD


def transition(vectors, net, vdd, rising, cycle):
    """Times of the 10%, 50% and 90% crossings of a net's transition in one cycle."""
    middle = steady_edges(vectors, net, vdd / 2, rising, cycle + 1, cycle)[cycle]
    times = []
    for fraction in (0.1, 0.9):
        found = node_crossings(vectors, net, fraction * vdd, rising)
        if len(found) == 0:
            raise ValueError(f"{net} never crosses {fraction:.0%} of the supply")
        times.append(found[np.argmin(np.abs(found - middle))])
    early, late = min(times), max(times)
    if not early <= middle <= late or late - early > PERIOD / 4:
        raise ValueError(f"{net} crosses mid-rail outside a 10% to 90% transition of its own")
    return early, middle, late


# Kick schedule

def schedule(warm, vdd):
    """Kicks of every node around its transition, in cycles after the warm ones with a quiet cycle now and then.

    A node's kicks span one and a half times its 10% to 90% transition and 4 ps more on either side of its
    mid-rail crossing, or further after it where the next stage is slow.
    """
    last = WARM_CYCLES - 1
    queues = {group: [] for group in READOUTS}
    for node in NODES:
        early, middle, late = transition(warm, node.net, vdd, node.rising, last)
        reach = 1.5 * (late - early) + 4e-12
        offsets = np.linspace(-reach, node.late * reach, node.phases)
        queue = queues[GROUP[node.block]]
        queue += [(node, middle - last * PERIOD, offset, node.charge, False) for offset in offsets]
        if node.net in PAIRS:
            queue += [(node, middle - last * PERIOD, 0.0, sign * node.charge, True) for sign in (1, -1)]
    kicks, cycle, quiet = [], 0, [0]
    for share in SHARES:
        while any(queues[group] for group in share):
            cycle += 1
            if cycle % QUIET_EVERY == 0:
                quiet.append(cycle)
                continue
            for group in share:
                if queues[group]:
                    node, crossing, offset, charge, paired = queues[group].pop(0)
                    moment = round((crossing + (WARM_CYCLES + cycle) * PERIOD + offset) * 1e12) * 1e-12
                    kicks.append(Kick(node, cycle, moment, charge, paired))
    cycles = cycle + 2
    quiet.append(cycle + 1)
    spice.log(f"{len(kicks)} kicks over {cycles} cycles, {len(quiet)} of them quiet")
    return kicks, cycles, quiet


# Sensitivity

def readout_shifts(run, vdd, quiet, cycles, warm_last):
    """Shift of every group's readout in the kicked cycles."""
    level = vdd / 2
    shifts = {}
    for net, rising in {edge for pair in READOUTS.values() for edges in pair for edge in edges}:
        expected = steady_edges(run, net, level, rising, WARM_CYCLES + cycles, warm_last)[WARM_CYCLES:]
        edges = budget.cycle_edges(node_crossings(run, net, level, rising), expected, PERIOD)
        shifts[net] = budget.edge_shifts(edges, PERIOD, quiet)

    def mean(edges):
        return sum(shifts[net] for net, _ in edges) / len(edges) if edges else 0.0
    return {group: mean(moved) - mean(earlier) for group, (moved, earlier) in READOUTS.items()}


def kick_phases(run, vdd, kicks, quiet, cycles, warm_last):
    """Each kick's time from its node's mid-rail crossing in the quiet cycles around it."""
    # Find each node's quiet crossings once, for all of its kicks
    steady_phase = {}
    for node in {kick.node for kick in kicks}:
        expected = steady_edges(run, node.net, vdd / 2, node.rising, WARM_CYCLES + cycles, warm_last)[WARM_CYCLES:]
        found = node_crossings(run, node.net, vdd / 2, node.rising)
        steady_phase[node] = budget.cycle_edges(found, expected[quiet], PERIOD) - np.asarray(quiet) * PERIOD
    phases = []
    for kick in kicks:
        steady = np.interp(kick.cycle, quiet, steady_phase[kick.node]) + kick.cycle * PERIOD
        phases.append(kick.time - steady)
    return np.array(phases)


def check_kicks(kicks, shifts, sensitivity):
    """Linearity of the paired kicks and the readouts' crosstalk; both fail the bench past their limits."""
    for net in PAIRS:
        plus, minus = [value for kick, value in zip(kicks, sensitivity) if kick.paired and kick.node.net == net]
        error = budget.linearity_error(plus, minus)
        spice.log(f"linearity at {net}: {plus * 1e-3:+.4f} and {minus * 1e-3:+.4f} ps/fC with +q and -q,"
                  f" {error:.1%} apart")
        if error > LINEARITY_LIMIT:
            raise ValueError(f"kicks at {net} are not linear: {error:.1%} apart against {LINEARITY_LIMIT:.0%}")
    for share in SHARES:
        for group in share:
            own = {kick.cycle for kick in kicks if GROUP[kick.node.block] == group}
            others = {kick.cycle for kick in kicks if GROUP[kick.node.block] in share} - own
            if not others:
                continue
            largest = max(abs(shifts[group][cycle]) for cycle in own)
            stray = max(abs(shifts[group][cycle]) for cycle in others)
            spice.log(f"{group}: largest shift {largest * 1e12:.4f} ps, {stray * 1e12:.4f} ps in the cycles that kick"
                      " only the rest of its share")
            if stray > CROSSTALK_LIMIT * largest:
                raise ValueError(f"{group}: readout moves by {stray * 1e12:.4f} ps without a kick of its own")


# Noise at the bias points

def noise_deck(folder, netlist, coarse, fine, points):
    """The noise deck: every block held at each bias point in turn, one analysis a point."""
    lines = []
    inbuf = dict(HELD["inbuf"])
    lines += budget.flatten(netlist, "dll_inbuf", "inb", {
        "ck_in": inbuf["ck_in"], "line_en": "vdd", "ck_ref": inbuf["ck_ref"], "lin_t": inbuf["lin_t"],
        "lin_c": inbuf["lin_c"], "vdd": "vdd", "vss": "0"})
    lines += budget.flatten(netlist, "dll_phase_buf", "pb", {"in": "pb_in", "out": "pb_out", "vdd": "vdd", "vss": "0"})
    for block in ("cell_a", "cell_b"):
        nets = " ".join(net for _, net in HELD[block])
        lines.append(f"x{block} {nets} c0 c1 c2 c3 c4 {CELL_WIRING[block]} vdd 0 dll_delay_cell")
    for block, held in HELD.items():
        for _, net in held:
            lines += [f"Vh_{net} {net} 0 dc 0", f"Hs_{net} s_{net} 0 Vh_{net} 1", f"Iref_{net} 0 {net} dc 0 ac 1"]
    codes = [f"Vc{bit} c{bit} 0 {{vdd*{(coarse >> bit) & 1}}}" for bit in range(5)]
    codes += [f"Vf{unit} f{unit} 0 {{vdd*{int(unit < fine)}}}" for unit in range(line_bench.FINE_UNITS)]

    commands = ["set wr_singlescale", "set wr_vecnames"]
    for number, (block, levels, net) in enumerate(points):
        commands += [f"alter vh_{held} dc = {levels[held]:.6f}" for held in levels]
        commands += [f"noise v(s_{net}) iref_{net} {NOISE_SWEEP}", "setplot previous",
                     "wrdata budget_noise.txt onoise_spectrum", "destroy all"]
        if number == 0:
            commands.append("set appendwrite")
    text = "\n".join([
        "DLL random-jitter budget, noise at the bias points of the switching cycle", "",
        f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
        "* KLU breaks .noise", ".options sparse", "", "Vdd vdd 0 {vdd}", "",
        "* Code lines at the lock code", *codes, "",
        "* Blocks with every driven net held, its noise current read through a 1 ohm transresistance", *lines, "",
        ".control", *commands, ".endc", "", ".end", ""])
    deck = Path(folder) / "budget_noise.sp"
    deck.write_text(text)
    (Path(folder) / "budget_noise.txt").unlink(missing_ok=True)
    return deck


def bias_points(run, kicks, phases, crossings_at):
    """Levels of the kicked node's block at each kick's phase in the last quiet cycle."""
    time = run["time"]
    points = []
    for kick, phase in zip(kicks, phases):
        moment = crossings_at[kick.node.net] + phase
        levels = {noise_net: float(np.interp(moment, time, run[f"v({net})"])) for net, noise_net in HELD[kick.node.block]}
        noise_net = dict(HELD[kick.node.block])[kick.node.net]
        points.append((kick.node.block, levels, noise_net))
    return points


# Budget

def block_terms(kicks, phases, sensitivity, white, flicker):
    """White variance and flicker coefficient of each block's edge, summed over its nodes."""
    terms = {}
    for node in NODES:
        chosen = [index for index, kick in enumerate(kicks) if kick.node == node and not kick.paired]
        order = sorted(chosen, key=lambda index: phases[index])
        at = phases[order]
        variance = budget.white_variance(at, sensitivity[order], white[order])
        weight = budget.flicker_weight(at, sensitivity[order], flicker[order])
        peak = np.max(np.abs(sensitivity[order]))
        ends = max(abs(sensitivity[order[0]]), abs(sensitivity[order[-1]])) / peak
        spice.log(f"  {node.net:12s} peak {peak * 1e-3:7.4f} ps/fC, ends {ends:5.1%} of peak,"
                  f" white {np.sqrt(variance) * 1e15:7.3f} fs rms an edge, flicker {np.sqrt(weight) * 1e15:.3f} fs")
        if ends > ENDS_LIMIT:
            raise ValueError(f"the kicks on {node.net} end at {ends:.0%} of the peak sensitivity")
        total = terms.setdefault(node.block, [0.0, 0.0])
        total[0] += variance
        total[1] += weight
    return terms


def densities(terms, frequency):
    return {block: budget.timing_density(frequency, variance, weight, CARRIER)
            for block, (variance, weight) in terms.items()}


def phase_budget(density, frequency, gain):
    """Rms of every phase and of each source at the worst one, and the worst phase's densities by source.

    The input buffer and the lead cell sit ahead of tap0, so they move tap0 and tap4 alike and the detector
    never sees them, and the phase buffers sit behind the taps. Their noise reaches the phases unfiltered.
    """
    line = [density["cell_a"], density["cell_b"]] * 4
    fixed = {"delay cells": density["cell_b"], "input buffer": density["inbuf"], "phase buffer": density["buffer"]}
    totals = []
    for tap in range(4):
        total = budget.tap_density(frequency, tap, line, fixed.values(), gain, UPDATE_RATE)
        totals.append(budget.integrated_rms(frequency, total, *BAND))
    worst = int(np.argmax(totals))
    cells = budget.tap_density(frequency, worst, line, [fixed["delay cells"]], gain, UPDATE_RATE)
    sources = {"delay cells": cells, "input buffer": fixed["input buffer"], "phase buffer": fixed["phase buffer"]}
    sources["total"] = sum(sources.values())
    return totals, worst, sources


def main():
    folder = spice.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    if corner not in LOCK_CODES:
        raise ValueError(f"no lock code for the corner {corner}")
    coarse, fine = LOCK_CODES[corner]
    gain = LOW_COUNTS_PER_UNIT[corner] * 2.0 ** -design.GAIN
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    spice.log(f"budget bench at {corner}, vdd {vdd} V, 4.0 GHz, lock code {coarse}/{fine}: random jitter is an"
              " estimate from .noise at bias points of the switching cycle, weighted by the impulse sensitivity from"
              " charge kicks, because ngspice has no periodic noise analysis")

    # Warm run for the transitions and the lock code check
    deck = write_deck(folder, "budget_warm", netlist, coarse, fine, [], WARM_CYCLES)
    simulate(deck)
    warm = waves.read_wrdata(folder / "budget_warm_waves.txt")
    last = WARM_CYCLES - 1
    taps = [steady_edges(warm, net, vdd / 2, True, last + 1, last)[last] for net in ("tap0_t", "tap2_t")]
    half = taps[1] - taps[0]
    spice.log(f"two segments take {half * 1e12:.2f} ps against half a period of {PERIOD / 2 * 1e12:.1f} ps")
    if abs(half - PERIOD / 2) > CODE_TOLERANCE:
        raise ValueError(f"the code {coarse}/{fine} is not a lock code: two segments take {half * 1e12:.2f} ps")

    # Kicked run
    kicks, cycles, quiet = schedule(warm, vdd)
    deck = write_deck(folder, "budget_kicks", netlist, coarse, fine, kicks, WARM_CYCLES + cycles)
    simulate(deck)
    run = waves.read_wrdata(folder / "budget_kicks_waves.txt")
    shifts = readout_shifts(run, vdd, quiet, cycles, last)
    sensitivity = np.array([budget.sensitivities(shifts[GROUP[kick.node.block]], [kick.cycle], [kick.charge])[0]
                            for kick in kicks])
    check_kicks(kicks, shifts, sensitivity)
    phases = kick_phases(run, vdd, kicks, quiet, cycles, last)

    # Noise at each kick's bias point in the last quiet cycle
    reference = WARM_CYCLES + quiet[-1]
    crossings_at = {}
    for node in NODES:
        expected = steady_edges(run, node.net, vdd / 2, node.rising, reference + 1, last)[reference:]
        crossings_at[node.net] = budget.cycle_edges(node_crossings(run, node.net, vdd / 2, node.rising),
                                                    expected, PERIOD)[0]
    used = [index for index, kick in enumerate(kicks) if not kick.paired]
    points = bias_points(run, [kicks[index] for index in used], phases[used], crossings_at)
    deck = noise_deck(folder, netlist, coarse, fine, points)
    # Count the analyses in the spectra file, because ngspice's gmin notes can split a row count in the log
    simulate(deck)
    frequency, density = budget.read_spectra(folder / "budget_noise.txt", len(points))
    split = np.array([budget.split_noise(frequency, row) for row in density])
    white = np.zeros(len(kicks))
    flicker = np.zeros(len(kicks))
    white[used], flicker[used] = split[:, 0], split[:, 1]

    # Combine
    spice.log("sensitivity and noise by node (flicker as the rms density at 1 Hz):")
    terms = block_terms(kicks, phases, sensitivity, white, flicker)
    grid = budget.offsets(*BAND)
    density = densities(terms, grid)
    totals, worst, sources = phase_budget(density, grid, gain)
    unlooped = phase_budget(density, grid, 0.0)[0]
    names = ("ph0", "ph90", "ph180", "ph270")
    spice.log(f"loop gain {gain:.4f} a update ({LOW_COUNTS_PER_UNIT[corner]} counts a unit at shift {design.GAIN}),"
              f" bandwidth {model.loop_bandwidth(gain, UPDATE_RATE) / 1e6:.2f} MHz: the model bench's fitted gain is"
              " not available to this bench, so the lowest plausible gain, the weakest high-pass, makes the figure an"
              " upper bound")
    spice.log("rms jitter 10 kHz to 2 GHz by phase (estimate): " + ", ".join(
        f"{name} {value * 1e12:.3f} ps" for name, value in zip(names, totals)) + "; without the loop's high-pass: "
        + ", ".join(f"{value * 1e12:.3f}" for value in unlooped) + " ps")
    rms = {name: budget.integrated_rms(grid, value, *BAND) for name, value in sources.items()}
    spice.log(f"worst phase {names[worst]}: " + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in rms.items()))

    # Phase-noise table of the worst phase
    table = {name.replace(" ", "_"): budget.phase_noise_dbc(value, CARRIER) for name, value in sources.items()}
    budget.write_table(folder / "phase_noise.txt", grid, table, [
        f"Phase noise of {names[worst]} at 4.0 GHz, {corner}, dBc/Hz, estimated by benches/budget.py",
        f"lock code {coarse}/{fine}, loop gain {gain:.4f} a update (lowest plausible)"])

    spice.figure("rj_rms_ps", totals[worst] * 1e12)
    spice.figure("rj_cells_ps", rms["delay cells"] * 1e12)
    spice.figure("rj_inbuf_ps", rms["input buffer"] * 1e12)
    spice.figure("rj_phase_buf_ps", rms["phase buffer"] * 1e12)
    spice.figure("rj_worst_phase", worst)
    spice.figure("budget_cpu_s", sum(CPU_SECONDS.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        spice.log(f"budget bench failed: {error}")
        sys.exit(1)
