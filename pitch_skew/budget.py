"""Random-jitter budget"""

import math
import re
from pathlib import Path

import numpy as np

from pitch_skew import model

# Elements that a flattened block may hold, with their node count
NODE_COUNT = {"n": 4, "c": 2, "r": 2}
PARAMETER = re.compile(r"\{([^{}]*)\}")
WORD = re.compile(r"[A-Za-z_]\w*")

# Noise spectra are fitted as white plus flicker up to this frequency, and may miss the fit by this much
FIT_TOP_HZ = 1e9
FIT_TOLERANCE = 0.3


# Netlist flattening

def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the text")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt(text, cell):
    """Ports, default parameters and element lines of one subcircuit."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of {cell}, not 1")
    words = lines[starts[0]].split()[2:]
    ports = [word for word in words if "=" not in word]
    defaults = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            defaults[name.lower()] = value
    elements = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return ports, defaults, elements
        if line.startswith("."):
            raise ValueError(f"{cell}: '{line.split()[0]}' inside the subcircuit cannot be flattened")
        elements.append(line)
    raise ValueError(f"{cell} has no .ends")


def flatten(text, cell, prefix, connections, parameters=None):
    """Element lines of one instance of a subcircuit at the top level.

    Ports take the nets in connections, every inner node and element name takes the prefix, and the
    instance's parameters replace the subcircuit's own names inside braces.
    """
    ports, defaults, elements = subckt(text, cell)
    missing = [port for port in ports if port not in connections]
    if missing:
        raise ValueError(f"{cell}: no net for the ports {', '.join(missing)}")
    values = dict(defaults)
    for name, value in (parameters or {}).items():
        if name.lower() not in values:
            raise ValueError(f"{cell} has no parameter {name}")
        values[name.lower()] = str(value)

    def substitute(match):
        inner = WORD.sub(lambda word: f"({values[word.group(0).lower()]})"
                         if word.group(0).lower() in values else word.group(0), match.group(1))
        return "{" + inner + "}"

    lines = []
    for element in elements:
        words = element.split()
        kind = words[0][0].lower()
        if kind not in NODE_COUNT:
            raise ValueError(f"{cell}: element {words[0]} is of a kind that cannot be flattened")
        count = NODE_COUNT[kind]
        if len(words) < count + 2:
            raise ValueError(f"{cell}: element {words[0]} is short of nodes")
        nodes = [connections[node] if node in connections else node if node == "0" else f"{prefix}_{node}"
                 for node in words[1:count + 1]]
        rest = [PARAMETER.sub(substitute, word) for word in words[count + 1:]]
        lines.append(" ".join([f"{words[0][0]}{prefix}_{words[0][1:]}"] + nodes + rest))
    return lines


# Noise spectra

def read_spectra(path, count):
    """Frequencies and noise densities of count analyses that wrdata appended to one file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no noise spectra")
    blocks = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == "frequency":
            if len(words) != 2:
                raise ValueError(f"{path}:{number}: a header of {len(words)} columns, not 2")
            blocks.append([])
            continue
        if not blocks:
            raise ValueError(f"{path}:{number}: a row before the first header")
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: a row of {len(words)} columns, not 2")
        try:
            blocks[-1].append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed value in '{line.strip()}'") from None
    if len(blocks) != count:
        raise ValueError(f"{path}: {len(blocks)} noise analyses, not {count}")
    tables = [np.array(block) for block in blocks]
    if any(len(table) < 5 for table in tables):
        raise ValueError(f"{path}: an analysis holds fewer than 5 frequencies")
    frequency = tables[0][:, 0]
    for table in tables:
        if len(table) != len(frequency) or not np.allclose(table[:, 0], frequency, rtol=1e-9):
            raise ValueError(f"{path}: the analyses do not share one frequency list")
    density = np.array([table[:, 1] for table in tables])
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise ValueError(f"{path}: a noise density is not positive and finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path}: the frequencies do not rise from above zero")
    return frequency, density


def split_noise(frequency, density, top=FIT_TOP_HZ, tolerance=FIT_TOLERANCE):
    """White level (A^2/Hz) and flicker coefficient (A^2) of a current noise density in A/sqrt(Hz).

    The power density is fitted as white + flicker / f up to top, each point weighted by its own size.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    used = frequency <= top
    if used.sum() < 3:
        raise ValueError(f"fewer than 3 frequencies up to {top:g} Hz")
    power = density[used] ** 2
    basis = np.column_stack([np.ones(used.sum()), 1 / frequency[used]]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(used.sum()), rcond=None)
    if flicker < 0:
        flicker = 0.0
        white = float(np.mean(power))
    if not white > 0:
        raise ValueError("the noise has no white part")
    misfit = float(np.max(np.abs((white + flicker / frequency[used]) / power - 1)))
    if misfit > tolerance:
        raise ValueError(f"white plus flicker misses the spectrum by {misfit:.0%}")
    return float(white), float(flicker)


# Edges and sensitivity

def cycle_edges(crossings, expected, period):
    """The one crossing within half a period of each expected edge."""
    crossings = np.asarray(crossings, float)
    found = []
    for when in np.asarray(expected, float):
        near = crossings[np.abs(crossings - when) < period / 2]
        if len(near) != 1:
            raise ValueError(f"{len(near)} edges within half a period of {when * 1e9:.4f} ns, not 1")
        found.append(near[0])
    return np.array(found)


def edge_shifts(edges, period, quiet):
    """Shift of each cycle's edge from the steady edges, which the unkicked cycles in quiet give.

    The steady phase is interpolated between the quiet cycles, so that a slow drift of the line is no shift.
    """
    edges = np.asarray(edges, float)
    quiet = np.asarray(sorted(quiet), int)
    if len(quiet) < 2:
        raise ValueError("at least two unkicked cycles are needed as the reference")
    if quiet[0] < 0 or quiet[-1] >= len(edges):
        raise ValueError("an unkicked cycle lies outside the edges")
    if not np.all(np.isfinite(edges)):
        raise ValueError("an edge is missing")
    cycles = np.arange(len(edges))
    phase = edges - cycles * period
    return edges - cycles * period - np.interp(cycles, quiet, phase[quiet])


def sensitivities(shifts, cycles, charges):
    """Timing shift over charge (s/C) of each kick, from the shift of its cycle's edge."""
    shifts = np.asarray(shifts, float)
    charges = np.asarray(charges, float)
    if np.any(charges == 0):
        raise ValueError("a kick carries no charge")
    return shifts[np.asarray(cycles, int)] / charges


def linearity_error(plus, minus):
    """Relative difference of the sensitivities seen with a kick of each sign at one phase."""
    if plus == 0 and minus == 0:
        raise ValueError("neither kick moved the edge")
    return abs(plus - minus) / (abs(plus + minus) / 2)


def phase_weights(phases):
    """Trapezoid weights over rising phases, in seconds."""
    phases = np.asarray(phases, float)
    if len(phases) < 2 or np.any(np.diff(phases) <= 0):
        raise ValueError("the phases must rise, at least two of them")
    steps = np.diff(phases)
    return np.concatenate([[steps[0] / 2], (steps[:-1] + steps[1:]) / 2, [steps[-1] / 2]])


def white_variance(phases, sensitivity, white):
    """Timing variance (s^2) that a node's white noise adds to one edge: half the integral of h^2 S."""
    return 0.5 * float(np.sum(phase_weights(phases) * np.asarray(sensitivity) ** 2 * np.asarray(white)))


def flicker_weight(phases, sensitivity, flicker):
    """Coefficient (s^2) of the 1/f timing density that a node's flicker noise gives.

    The node's devices are taken as one source whose size follows the bias, so the sensitivity weights its
    amplitude through its mean over the cycle. Independent devices would add in power, so this is the larger.
    """
    amplitude = np.sqrt(np.asarray(flicker, float))
    return float(np.sum(phase_weights(phases) * np.asarray(sensitivity) * amplitude)) ** 2


def timing_density(frequency, variance, flicker, rate):
    """One-sided density (s^2/Hz) of the edge timing: white edges at rate over 0 to rate/2, plus flicker / f."""
    return 2 * variance / rate + flicker / np.asarray(frequency, float)


# Loop and phases

def tap_density(frequency, tap, line_cells, fixed, g, f_update, segments=4):
    """Timing density of one tap from the line cells' densities, in line order, and unfiltered ones.

    The detector reads tap4 against tap0, so the loop takes its correction out of the whole line, and each of
    the segments takes an equal share of it. Tap k therefore carries the cells ahead of it less k/4 of the
    correction and the cells behind it through k/4 of the correction. The loop corrects nothing above half its
    update rate, where its sampled transfer would only repeat.
    """
    if not 0 <= tap <= segments:
        raise ValueError(f"tap {tap} is outside 0 to {segments}")
    if len(line_cells) % segments:
        raise ValueError(f"{len(line_cells)} line cells do not fill {segments} segments")
    frequency = np.asarray(frequency, float)
    closed = np.where(frequency <= f_update / 2, model.closed_loop_transfer(g, frequency, f_update), 0)
    share = tap / segments
    ahead = len(line_cells) // segments * tap
    density = sum(np.asarray(value, float) for value in fixed)
    for index, cell in enumerate(line_cells):
        transfer = 1 - share * closed if index < ahead else share * closed
        density = density + np.abs(transfer) ** 2 * np.asarray(cell, float)
    return density


def integrated_rms(frequency, density, low, high):
    """Rms of a one-sided density over [low, high], on a grid fine in log frequency."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if low <= 0 or high <= low:
        raise ValueError("the band must be positive and rising")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError("the density does not cover the band")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("the density must be finite and not negative")
    inside = (frequency >= low) & (frequency <= high)
    grid, values = frequency[inside], density[inside]
    return math.sqrt(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))))


def phase_noise_dbc(density, carrier):
    """Single-sideband phase noise in dBc/Hz of a timing density at the carrier."""
    return 10 * np.log10(0.5 * (2 * np.pi * carrier) ** 2 * np.asarray(density, float))


def offsets(low, high, per_decade=200):
    return np.geomspace(low, high, int(round(math.log10(high / low) * per_decade)) + 1)


# Phase-noise table

def write_table(path, frequency, columns, header):
    names = list(columns)
    lines = [f"# {line}" for line in header] + ["offset_hz " + " ".join(names)]
    for index, value in enumerate(frequency):
        lines.append(f"{value:.6e} " + " ".join(f"{columns[name][index]:.3f}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Offsets and phase-noise columns by name, from a table that write_table wrote."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip() and line[0] != "#"]
    if len(rows) < 3:
        raise ValueError(f"{path}: too few lines for a phase-noise table")
    names = rows[0]
    if names[0] != "offset_hz" or any(len(row) != len(names) for row in rows[1:]):
        raise ValueError(f"{path}: the table's columns do not match its header")
    try:
        table = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed value ({error})") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return table[:, 0], {name: table[:, column] for column, name in enumerate(names) if column}
