"""Supply-induced jitter bench"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import line as line_bench  # noqa: E402
import spacing as spacing_bench  # noqa: E402
from pitch_skew import mismatch, spice, supply, waves  # noqa: E402

PERIOD = 250e-12
CLOCK_START = 200e-12
RAMP = 2e-9

# Ripple of 10 mV amplitude (20 mV peak-to-peak) on the source ahead of the package
RIPPLE = 10e-3
RIPPLE_FREQUENCY = 50e6
RIPPLE_PERIOD = 1 / RIPPLE_FREQUENCY

# The ripple starts once the package ring and the released plates have settled, and the window holds one whole
# ripple period of source edges from its start. The quiet stretch before it must hold every phase within
# SETTLE_LIMIT. With the ripple from 6 ns ph270 still moved by 0.76 ps before it at tt, against 0.12 ps from
# 8 ns (development runs sup1_tt and sup2_tt).
RIPPLE_START = 8e-9
QUIET = 1.5e-9
SETTLE_LIMIT = 0.3e-12
TAIL = 0.6e-9

# The spacing bench's seed step, on which every clock breakpoint falls
# It read the peak of every phase 0.06 to 0.08 ps under a 1 ps step at tt for 57% of the CPU (development run
# dev1ps of this deck).
STEP = spacing_bench.SEED_STEP

# Resampling step of the rail for its ripple
RAIL_STEP = 0.5e-12

CPU_SECONDS = {}


def code_lines(coarse, fine, ramp=RAMP):
    """Sources that hold the code drivers' inputs at one code, each high input ramped with the supply."""
    lines = []
    for bit in range(5):
        lines.append(code_source(f"Vc{bit}", f"c{bit}", (coarse >> bit) & 1, ramp))
    for unit in range(line_bench.FINE_UNITS):
        lines.append(code_source(f"Vf{unit}", f"f{unit}", unit < fine, ramp))
    return lines


def code_source(name, node, high, ramp):
    return f"{name} {node} 0 pwl(0 0 {round(ramp * 1e12)}p {{vdd}})" if high else f"{name} {node} 0 0"


def write_deck(folder, coarse, fine, stop):
    codes = folder / "supply_codes.spice"
    codes.write_text(f"* Code sources at {coarse}/{fine}, written by benches/supply.py\n"
                     + "\n".join(code_lines(coarse, fine)) + "\n")
    words = {"@HEADER@": os.environ["SIGNOFF_HEADER"], "@NETLIST@": os.environ["SIGNOFF_NETLIST"],
             "@ARB_WIRE_SCALE@": os.environ.get("SIGNOFF_ARB_WIRE_SCALE", "1"),
             "@MISMATCH@": mismatch.place(folder).name, "@CODES@": codes.name,
             "@RAMP@": f"{round(RAMP * 1e12)}p", "@RIPPLE@": f"{RIPPLE * 1e3:g}m",
             "@RIPPLE_FREQ@": f"{RIPPLE_FREQUENCY / 1e6:g}meg", "@RIPPLE_START@": f"{round(RIPPLE_START * 1e12)}p",
             "@CLOCK_START@": f"{round(CLOCK_START * 1e12)}p", "@PERIOD@": f"{round(PERIOD * 1e12)}p",
             "@STEP@": f"{STEP * 1e12:g}p", "@STOP@": f"{round(stop * 1e12)}p", "@WAVES@": "supply_waves.txt"}
    return spice.place_deck("supply.sp", folder, words)


def lock(folder, level, corner):
    """The 4.0 GHz lock code of the line without mismatch, found as the spacing bench finds it."""
    (folder / spacing_bench.NOMINAL_FILE).write_text("\n".join(mismatch.zero_lines()) + "\n")
    coarse, fine, _, _ = spacing_bench.nominal_lock(folder, level, corner)
    CPU_SECONDS["lock"] = sum(spacing_bench.CPU_SECONDS.values())
    spice.log(f"lock code {coarse}/{fine}: {CPU_SECONDS['lock']:.0f} s of ngspice CPU")
    return coarse, fine


def ripple_run(folder, coarse, fine):
    stop = RIPPLE_START + RIPPLE_PERIOD + TAIL
    deck = write_deck(folder, coarse, fine, stop)
    started = os.times().children_user
    spice.run(deck, minutes=30)
    CPU_SECONDS["ripple"] = os.times().children_user - started
    spice.log(f"ripple run: {CPU_SECONDS['ripple']:.0f} s of ngspice CPU for {stop * 1e9:.1f} ns")
    vectors = waves.read_wrdata(folder / "supply_waves.txt")
    if "rail" not in vectors:
        raise spice.SimulationError("the waveform lacks the rail")
    return vectors


def main():
    folder = spice.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    spice.log(f"supply bench at {corner}, vdd {vdd} V, {1e-9 / PERIOD:g} GHz clock,"
              f" {RIPPLE * 1e3:g} mV amplitude at {RIPPLE_FREQUENCY / 1e6:g} MHz from {RIPPLE_START * 1e9:g} ns,"
              f" mismatch seed {mismatch.label()}")

    # Find the lock code without mismatch
    coarse, fine = lock(folder, level, corner)

    # Run the line at the lock code on the supply network
    vectors = ripple_run(folder, coarse, fine)
    time = vectors["time"]

    # Check the line settled before the ripple
    _, quiet = supply.launch_delays(vectors, level, PERIOD, RIPPLE_START - QUIET, RIPPLE_START)
    drift = np.ptp(quiet, axis=0)
    spice.log("quiet delays (ps) " + " ".join(f"{name} {value * 1e12:.2f}" for name, value
                                               in zip(supply.PHASE_NAMES, quiet.mean(axis=0)))
              + ", spread " + " ".join(f"{value * 1e12:.3f}" for value in drift))
    if np.any(drift > SETTLE_LIMIT):
        raise spice.SimulationError(f"the delays still move by {drift.max() * 1e12:.3f} ps before the ripple,"
                                    f" over {SETTLE_LIMIT * 1e12:g} ps")

    # Measure the phases over one whole ripple period
    start, stop = RIPPLE_START, RIPPLE_START + RIPPLE_PERIOD
    rises, delays = supply.launch_delays(vectors, level, PERIOD, start, stop)
    peaks = supply.phase_peaks(delays)
    worst, peak = supply.worst_phase(peaks)
    deviation = supply.deviations(delays)
    grid, rail = supply.uniform(time, vectors["rail"], start, stop, RAIL_STEP)
    ripple = supply.tone_amplitude(grid, rail, RIPPLE_FREQUENCY)
    spice.log(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns, {len(rises)} edges, rail ripple"
              f" {ripple * 1e3:.2f} mV at {RIPPLE_FREQUENCY / 1e6:g} MHz, {np.ptp(rail) * 1e3:.2f} mV peak-to-peak")
    for index, name in enumerate(supply.PHASE_NAMES):
        tone = supply.tone_amplitude(rises, deviation[:, index], RIPPLE_FREQUENCY)
        spice.log(f"  {name:5s} mean delay {delays[:, index].mean() * 1e12:7.2f} ps, peak {peaks[index] * 1e12:.3f} ps,"
                  f" {tone * 1e12:.3f} ps at {RIPPLE_FREQUENCY / 1e6:g} MHz, {tone / ripple * 1e9:.3f} ps/mV")
    spice.log(f"worst phase {worst}")

    spice.figure("sij_peak_ps", peak * 1e12)
    for name, value in zip(supply.PHASE_NAMES, peaks):
        spice.figure(f"sij_{name}_ps", value * 1e12)
    spice.figure("rail_ripple_mv", ripple * 1e3)
    spice.figure("rail_pp_mv", np.ptp(rail) * 1e3)
    spice.figure("settle_spread_ps", drift.max() * 1e12)
    spice.figure("lock_coarse", coarse)
    spice.figure("lock_fine", fine)
    spice.figure("lock_cpu_s", CPU_SECONDS["lock"])
    spice.figure("ripple_cpu_s", CPU_SECONDS["ripple"])
    spice.figure("supply_cpu_s", sum(CPU_SECONDS.values()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        spice.log(f"supply bench failed: {error}")
        sys.exit(1)
