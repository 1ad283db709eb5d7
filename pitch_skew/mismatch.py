"""Transistor mismatch parameters"""

import argparse
import re
import sys
from collections import namedtuple
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
TOP = "dll_top"

SIGMA_ONE_FIN = 0.020

# The first name is the fixed instance that the benches and the closed loop carry
NAMED_SEEDS = {"anchor": 4217, "birch": 1103, "cobalt": 2291, "dune": 3307,
               "ember": 5519, "flint": 6421, "garnet": 7717, "harbor": 8803}
FIXED_NAME = "anchor"
FIXED_SEED = NAMED_SEEDS[FIXED_NAME]

FILE_NAME = "mismatch.spice"
PER_LINE = 10

# The detector's instances take global names without a prefix, and draw first from one stream in this order,
# so that the arbiters of a seed keep the values they had before the other blocks carried mismatch
DETECTOR = "dll_detector"
ARBITERS = 16


def detector_order(arbiters=ARBITERS):
    order = [f"arb{index}" for index in range(arbiters)]
    order += ["mux_a", "mux_b", "arb_dummy"]
    order += [f"flop{index}" for index in range(arbiters)]
    order.append("smp")
    return order


class NetlistError(ValueError):
    """A circuit that breaks the mismatch convention or cannot be read."""


@dataclass
class Cell:
    name: str
    path: Path
    parameters: dict = field(default_factory=dict)
    fins: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)


# Netlist reading

def logical_lines(text):
    """Lines with comments removed and continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"a continuation with nothing before it: {raw!r}")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def assignments(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def read_transistor(cell, words):
    index = len(cell.fins) + 1
    values = assignments(words)
    if "nfin" not in values:
        raise NetlistError(f"{cell.name}: transistor {words[0]} has no nfin")
    try:
        fins = int(values["nfin"])
    except ValueError:
        raise NetlistError(f"{cell.name}: transistor {words[0]} has nfin={values['nfin']}") from None
    if fins < 1:
        raise NetlistError(f"{cell.name}: transistor {words[0]} has nfin={fins}")
    if values.get("delvtrand") != f"{{dv{index}}}":
        raise NetlistError(f"{cell.name}: transistor {index} ({words[0]}) must carry delvtrand={{dv{index}}},"
                           f" not {values.get('delvtrand')}")
    cell.fins.append(fins)
    cell.devices.append(words[0])


def read_instance(cell, words):
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise NetlistError(f"{cell.name}: instance {words[0]} names no subcircuit")
    cell.instances.append((words[0].lower(), names[-1].lower(), assignments(words[1:])))


def read_file(path, cells):
    cell = None
    for line in logical_lines(Path(path).read_text()):
        words = line.replace(" =", "=").replace("= ", "=").split()
        card = words[0].lower()
        if card == ".subckt":
            if cell is not None or len(words) < 2:
                raise NetlistError(f"{path}: .subckt {words[1:2]} opens inside another or has no name")
            cell = Cell(words[1].lower(), Path(path), assignments(words[2:]))
        elif card == ".ends":
            if cell is None:
                raise NetlistError(f"{path}: .ends with no .subckt")
            check_defaults(cell)
            if cell.name in cells:
                raise NetlistError(f"{path}: {cell.name} is defined twice")
            cells[cell.name] = cell
            cell = None
        elif cell is None:
            continue
        elif card[0] in "nm":
            read_transistor(cell, words)
        elif card[0] == "x":
            read_instance(cell, words)
    if cell is not None:
        raise NetlistError(f"{path}: {cell.name} has no .ends")


def check_defaults(cell):
    """A leaf cell declares dv1=0 to dvM=0, one a transistor, and nothing more."""
    declared = {key for key in cell.parameters if re.fullmatch(r"dv\d+", key)}
    expected = {f"dv{index}" for index in range(1, len(cell.fins) + 1)}
    if declared != expected:
        missing = sorted(expected - declared, key=lambda key: int(key[2:]))
        extra = sorted(declared - expected, key=lambda key: int(key[2:]))
        raise NetlistError(f"{cell.name}: {len(cell.fins)} transistors but the .subckt line lacks {missing}"
                           f" and declares {extra}")
    for key in expected:
        if cell.parameters[key] != "0":
            raise NetlistError(f"{cell.name}: the default of {key} is {cell.parameters[key]}, not 0")


def read_cells(folder=None):
    folder = CIRCUITS if folder is None else folder
    cells = {}
    for path in sorted(Path(folder).glob("*.sp")):
        read_file(path, cells)
    if not cells:
        raise NetlistError(f"no .subckt in {folder}")
    return cells


# Instances under the top

def walk(cells, top=TOP, prefix="", chain=None):
    """Path, cell and instance chain of every transistor-carrying leaf under top, in netlist order.

    A path is the instance names without their leading x, joined by underscores, except that the detector's
    instances take no prefix of their own. The chain holds each level's cell and the parameters that its
    instance line passed, from the top down.
    """
    if top not in cells:
        raise NetlistError(f"{top} is not defined in the circuits")
    chain = [(cells[top], {})] if chain is None else chain
    for instance, child, passed in cells[top].instances:
        if child not in cells:
            raise NetlistError(f"{top}: instance {instance} of undefined {child}")
        name = instance[1:]
        below = chain + [(cells[child], passed)]
        if cells[child].instances:
            if cells[child].fins:
                raise NetlistError(f"{child} holds both transistors and instances")
            yield from walk(cells, child, prefix if child == DETECTOR else f"{prefix}{name}_", below)
        elif cells[child].fins:
            yield f"{prefix}{name}", child, below


def leaves(cells, top=TOP):
    """Path and cell of every transistor-carrying leaf under top, in netlist order."""
    return [(path, child) for path, child, _ in walk(cells, top)]


def global_names(cells=None):
    """The global parameter that reaches each leaf device through every level, keyed by path and device.

    A device whose value stops at a default somewhere on the way maps to None.
    """
    cells = read_cells() if cells is None else cells
    return {(path, device): resolve(f"dv{device}", chain)
            for path, child, chain in walk(cells)
            for device in range(1, len(cells[child].fins) + 1)}


def resolve(name, chain):
    """Follow a parameter name up through the instance lines that passed it, to a global name."""
    for cell, passed in reversed(chain):
        if name not in cell.parameters:
            return name
        if name not in passed:
            return None
        match = re.fullmatch(r"\{(\w+)\}", passed[name])
        if not match:
            return passed[name]
        name = match.group(1).lower()
    return name


def instances(cells=None):
    """Path and fins of every leaf instance under the top, the detector's first in their fixed order."""
    cells = read_cells() if cells is None else cells
    found = leaves(cells)
    by_path = {}
    for path, cell in found:
        if path in by_path:
            raise NetlistError(f"two instances share the parameter prefix {path}")
        by_path[path] = cell
    order = detector_order()
    detector = [path for path, cell in found if path in order]
    if sorted(detector) != sorted(order):
        raise NetlistError(f"the detector holds {sorted(detector)}, not {sorted(order)}")
    rest = [path for path, _ in found if path not in order]
    return [(path, tuple(cells[by_path[path]].fins)) for path in order + rest]


# Drawing

Spread = namedtuple("Spread", "figure mean sigma worst_name worst_value")


def seed_spread(values):
    """|mean| plus 3 sigma of one figure over named seeds, with the seed farthest from zero.

    values maps seed names to the figure. Sigma is the sample deviation (n - 1), because a handful of
    seeds stands for the whole population.
    """
    if not isinstance(values, dict) or len(values) < 2:
        raise ValueError("a spread needs a figure from at least two named seeds")
    names = list(values)
    try:
        numbers = np.array([float(values[name]) for name in names])
    except (TypeError, ValueError):
        raise ValueError("a seed's figure is not a number") from None
    if not np.all(np.isfinite(numbers)):
        raise ValueError("a seed's figure is not finite")
    mean = float(np.mean(numbers))
    sigma = float(np.std(numbers, ddof=1))
    worst = int(np.argmax(np.abs(numbers)))
    return Spread(abs(mean) + 3 * sigma, mean, sigma, names[worst], float(numbers[worst]))


def scaled(generator, rows, fins):
    """Offsets in volts from a generator, one row an instance and one column a device of the given fins."""
    if rows < 1 or not fins or any(fin < 1 for fin in fins):
        raise ValueError("at least one instance and one device of at least one fin are needed")
    return generator.standard_normal((rows, len(fins))) * SIGMA_ONE_FIN / np.sqrt(np.asarray(fins, float))


def own_stream(seed, path):
    """A generator of its own for one instance, keyed by the seed and the instance path."""
    return np.random.default_rng(np.random.SeedSequence(seed, spawn_key=tuple(path.encode())))


def draw_all(seed, cells=None):
    """Offsets in volts of every leaf instance under the top, keyed by parameter prefix.

    The detector's instances draw in turn from default_rng(seed). Every other instance draws from its own
    stream, so that a device added to one of those cells moves no value outside that cell's instances.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ValueError(f"a seed must be a non-negative integer, not {seed!r}")
    shared = np.random.default_rng(seed)
    order = set(detector_order())
    drawn = {}
    for path, fins in instances(cells):
        generator = shared if path in order else own_stream(seed, path)
        drawn[path] = scaled(generator, 1, fins)[0]
    return drawn


def seed_of(name):
    if name not in NAMED_SEEDS:
        raise KeyError(f"no named seed '{name}', only {', '.join(NAMED_SEEDS)}")
    return NAMED_SEEDS[name]


# Output

def param_lines(name, cells=None):
    seed = seed_of(name)
    return seed_lines(seed, f"seed {name} ({seed})", cells)


def seed_lines(seed, title, cells=None):
    """The .param lines of any seed, titled as given."""
    drawn = draw_all(seed, cells)
    count = sum(len(row) for row in drawn.values())
    return [f"* Generated by pitch_skew.mismatch for {title}, sigma {SIGMA_ONE_FIN * 1e3:g} mV / sqrt(nfin),"
            f" {count} devices"] + value_lines(drawn)


def zero_lines(cells=None):
    """The .param lines of an instance without mismatch, every offset 0."""
    drawn = {path: np.zeros(len(fins)) for path, fins in instances(cells)}
    count = sum(len(row) for row in drawn.values())
    return [f"* Generated by pitch_skew.mismatch without mismatch, {count} devices at 0"] + value_lines(drawn)


def value_lines(drawn):
    lines = []
    for prefix, row in drawn.items():
        values = [f"{prefix}_dv{device}={value:.6e}" for device, value in enumerate(row, start=1)]
        lines += [".param " + " ".join(values[start:start + PER_LINE]) for start in range(0, len(values), PER_LINE)]
    return lines


def write(name, path, cells=None):
    text = "\n".join(param_lines(name, cells)) + "\n"
    Path(path).write_text(text)
    return text


def place(folder):
    """Write the fixed instance into a run folder, under the name that the decks include."""
    path = Path(folder) / FILE_NAME
    write(FIXED_NAME, path)
    return path


def label(name=FIXED_NAME):
    return f"{name} ({seed_of(name)})"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pitch_skew.mismatch",
                                     description="Write the mismatch .param lines of one named seed.")
    parser.add_argument("seed", choices=list(NAMED_SEEDS), help="seed name")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        write(options.seed, options.out)
    except NetlistError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print(f"wrote seed {options.seed} ({NAMED_SEEDS[options.seed]}) to {options.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
