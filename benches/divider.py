"""Divider bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pitch_skew import divider, mismatch, spice, waves  # noqa: E402

# 4.4 GHz on a whole-picosecond period, a little above the rate
PERIOD = 227e-12
EDGE = 20e-12
FIRST_EDGE = 300e-12

# The sampling clock's input, a quarter period after the reference
FAN_DELAY = 57e-12

# Input periods before the count, for the supply ramp and the self-start, then the counted window
START_CYCLES = 16
COUNTED_CYCLES = 48

# A largest step of 2.5 ps, 90 steps an input period, moved no output edge by 0.1 ps against 1.25 ps at ss
# and -40 C, and took 40% less CPU
MAX_STEP = 2.5e-12

# Instances of the deck, as cell and parameter prefix in the top level
BLOCKS = (("INBUF_PARAMETERS", "dll_inbuf", "inbuf"), ("DIV_PARAMETERS", "dll_div8", "div"),
          ("SMP_PARAMETERS", "dll_smp_clk", "smp"))
OUTPUTS = ("ck_div", "smp_en")


def parameter_lines(count, prefix, per_line=8):
    """Continuation lines that pass dv1 to dv<count> of an instance from the top level's global names."""
    words = [f"dv{device}={{{prefix}_dv{device}}}" for device in range(1, count + 1)]
    return "\n".join("+ " + " ".join(words[start:start + per_line]) for start in range(0, count, per_line))


def write_deck(folder, seed_name):
    """The bench deck of one named seed, with its mismatch file beside it."""
    cells = mismatch.read_cells()
    mismatch_file = f"mismatch_{seed_name}.spice"
    mismatch.write(seed_name, folder / mismatch_file)
    stop = FIRST_EDGE + (START_CYCLES + COUNTED_CYCLES + 1) * PERIOD
    words = {"HEADER_FILE": os.environ["SIGNOFF_HEADER"], "NETLIST_FILE": os.environ["SIGNOFF_NETLIST"],
             "MISMATCH_FILE": mismatch_file, "FIRST_EDGE": picoseconds(FIRST_EDGE),
             "FAN_EDGE": picoseconds(FIRST_EDGE + FAN_DELAY),
             "HIGH_TIME": picoseconds(PERIOD / 2 - EDGE, whole=False), "PERIOD": picoseconds(PERIOD),
             "MAX_STEP": picoseconds(MAX_STEP, whole=False), "STOP_TIME": picoseconds(stop, whole=False),
             "WAVE_FILE": f"divider_{seed_name}_waves.txt"}
    for word, cell, prefix in BLOCKS:
        words[word] = parameter_lines(len(cells[cell].fins), prefix)
    return spice.place_deck("divider.sp", folder, words, target=f"divider_{seed_name}.sp")


def picoseconds(moment, whole=True):
    if whole and abs(moment * 1e12 - round(moment * 1e12)) > 1e-6:
        raise ValueError(f"{moment * 1e12:g} ps is off a whole picosecond")
    return f"{moment * 1e12:.4f}p"


def count_seed(folder, seed_name, vdd):
    """Wrong output periods of each output for one seed."""
    deck = write_deck(folder, seed_name)
    started = os.times().children_user
    spice.run(deck, analyses=1, minutes=20)
    used = os.times().children_user - started
    vectors = waves.read_wrdata(folder / f"divider_{seed_name}_waves.txt")
    missing = [f"v({name})" for name in ("ck_ref",) + OUTPUTS if f"v({name})" not in vectors]
    if missing:
        raise spice.SimulationError(f"waveforms lack {', '.join(missing)}")
    time = vectors["time"]

    # Open the window on a rise of ck_ref, so that it holds whole input periods
    references = waves.crossings(time, vectors["v(ck_ref)"], vdd / 2)
    references = references[references > FIRST_EDGE + (START_CYCLES - 0.5) * PERIOD]
    if len(references) == 0:
        raise spice.SimulationError("ck_ref never rises after the start-up cycles")
    start = references[0] - PERIOD / 2
    found = {}
    for name in OUTPUTS:
        edges = waves.crossings(time, vectors[f"v({name})"], vdd / 2)
        found[name] = divider.wrong_periods(edges, PERIOD, start, COUNTED_CYCLES)
    spice.log(f"seed {seed_name:8s} {mismatch.seed_of(seed_name):5d}: wrong periods "
              + "  ".join(f"{name} {count}" for name, count in found.items()) + f"  ({used:.0f} s of ngspice CPU)")
    return found, used


def main():
    folder = spice.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    spice.log(f"divider bench at {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C,"
              f" vdd {vdd} V, {1e-9 / PERIOD:.3f} GHz, {START_CYCLES} start-up and {COUNTED_CYCLES} counted periods"
              f" over {len(mismatch.NAMED_SEEDS)} named seeds, sigma {mismatch.SIGMA_ONE_FIN * 1e3:g} mV / sqrt(nfin)")
    totals = {name: 0 for name in OUTPUTS}
    cpu = 0.0
    for seed_name in mismatch.NAMED_SEEDS:
        found, used = count_seed(folder, seed_name, vdd)
        for name in OUTPUTS:
            totals[name] += found[name]
        cpu += used
    spice.figure("wrong_periods", sum(totals.values()))
    for name in OUTPUTS:
        spice.figure(f"wrong_periods_{name}", totals[name])
    spice.figure("divider_cpu_s", cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        spice.log(f"divider bench failed: {error}")
        sys.exit(1)
