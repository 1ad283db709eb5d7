#!/usr/bin/env python3
"""Closed loop on transistors"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import arbiter as arbiter_bench  # noqa: E402
import line as line_bench  # noqa: E402
from pitch_skew import lock_code, loop, mismatch, spice, waves  # noqa: E402
from pitch_skew.design import GAIN, LOCK_HOLD, LOCK_WINDOW, SLEW  # noqa: E402

PERIOD = 250e-12
UPDATE = 8 * PERIOD
CLOCK_START = 200e-12

# The fill runs on the controller's preset clock, and tracking starts on the fourth ck_div edge
TRACK_START = 4.06e-9
# The fitted model locks 8 to 9 tracking updates after a start 5 fine units long, and the transistor
# loop 10 to 14 at tt, ss and ff. Each phase must hold lock for a whole window before it ends, and a
# new ZERO takes 4 updates to requalify lock, so both phases keep 2 updates of margin.
UNCAL_UPDATES = 23
CAL_UPDATES = 14
WINDOW = 8
FINE_SPAN = 2

# Start error in fine units, line too long
START_OFFSET = 5


def find_lock_code(folder, level):
    """Code of one period and the coarse step there in fine units, from the end codes and the codes around the guess."""
    Point = line_bench.Point
    low, high, input_delay = line_bench.PROBE_GUESS.get(os.environ.get("SIGNOFF_CORNER", ""), line_bench.PROBE_UNKNOWN)
    probe = [Point(0, 0), Point(31, lock_code.FINE_UNITS)]
    line_bench.build_schedule(probe, line_bench.linear_estimate(low, high), input_delay, line_bench.PROBE_LEAD,
                              line_bench.PROBE_SPREAD)
    vectors = line_bench.simulate(folder, "lock_probe", probe, probe[-1].end + 20e-12)
    edges = [line_bench.edge_times(vectors, point, level) for point in probe]
    low, high = (times[-1] - times[1] for times in edges)
    input_delay = float(np.mean([times[0] - point.rise for times, point in zip(edges, probe)]))
    lead_share = max((times[1] - times[0]) / (times[-1] - times[1]) for times in edges) * 1.1
    guess = lock_code.coarse_guess(low, high, PERIOD)
    spice.log(f"line {low * 1e12:.1f} to {high * 1e12:.1f} ps, coarse guess {guess}")

    # Measure both fine ends of the codes around the guess
    codes = [code for code in (guess - 1, guess, guess + 1) if 0 <= code <= 31]
    points = line_bench.warm_up(codes[0], 0)
    for code in codes:
        points += [Point(code, 0), Point(code, lock_code.FINE_UNITS)]
    line_bench.build_schedule(points, line_bench.linear_estimate(low, high), input_delay, lead_share)
    vectors = line_bench.simulate(folder, "lock_codes", points, points[-1].end + 20e-12)
    delays = {}
    for point in points:
        if point.measured:
            times = line_bench.edge_times(vectors, point, level)
            delays[point.coarse, point.fine] = times[-1] - times[1]
    coarse, fine = lock_code.choose(delays, PERIOD)
    return coarse, fine, lock_code.coarse_step_units(delays, coarse)


def zero_at(folder, vdd, wire_scale, coarse, fine):
    """Zero-point count of the fixed arbiter instance at the lock code, as the arbiter bench takes it."""
    groups = [arbiter_bench.Group("start", PERIOD, 1, 0.0, coarse, measured=False),
              arbiter_bench.Group("cal", PERIOD, 1, 0.0, coarse)]
    text, starts, owners = arbiter_bench.stimulus(groups, fine)
    (folder / "arbiter_stimulus.spice").write_text(text)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    deck = spice.place_deck("arbiter.sp", folder, replace={
        ".include cells.spice": f".include {netlist}",
        ".param arb_wire_scale=1": f".param arb_wire_scale={wire_scale}"})
    spice.run(deck, minutes=30)
    vectors = waves.read_wrdata(folder / "arbiter_waves.txt")
    time = vectors["time"]
    bits = [vectors[f"v(pd{index})"] for index in range(arbiter_bench.ARBITERS)]
    counts = []
    for instant in arbiter_bench.sample_instants(time, vectors["v(xdet.ck_smp)"], vdd, after=starts[0]):
        cycle = arbiter_bench.cycle_of(instant, starts)
        if groups[owners[cycle]].measured and instant + PERIOD < time[-1]:
            counts.append(arbiter_bench.count_at(time, bits, instant + PERIOD, vdd))
    if not counts:
        raise spice.SimulationError("no calibration sample at the lock code")
    return float(np.mean(counts))


def preset(folder, coarse, fine, step, zero):
    lines = {"coarse": coarse, "fine": fine, "gain": GAIN, "slew": SLEW, "window": LOCK_WINDOW, "hold": LOCK_HOLD,
             "step": step, "zero": f"{zero:.4f}", "zero_update": UNCAL_UPDATES}
    (folder / "ctrl_preset.txt").write_text("".join(f"{key} {value}\n" for key, value in lines.items()))


def main():
    folder = spice.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    wire_scale = os.environ.get("SIGNOFF_ARB_WIRE_SCALE", "1")

    # Fix the arbiter instance
    mismatch.write(mismatch.FIXED_SEED, folder / "arbiter_mismatch.spice")

    # Find the lock code and the zero point at this corner
    coarse, fine, step_units = find_lock_code(folder, vdd / 2)
    step = round(step_units)
    spice.log(f"lock code coarse {coarse} fine {fine}, coarse step {step_units:.1f} fine units")
    zero = zero_at(folder, vdd, wire_scale, coarse, fine)
    spice.log(f"zero count {zero:.3f}")

    # Start the loop off lock
    start_fine = min(32, fine + START_OFFSET)
    preset(folder, coarse, start_fine, step, zero)
    cosim = folder / "ctrl_cosim.vvp"
    cosim.unlink(missing_ok=True)
    cosim.symlink_to(ROOT / "build/ctrl/ctrl_cosim.vvp")
    stop = TRACK_START + (UNCAL_UPDATES + CAL_UPDATES + 0.5) * UPDATE
    deck = spice.place_deck("loop.sp", folder, {"@ARB_WIRE_SCALE@": wire_scale, "@PERIOD@": PERIOD,
                                                "@CLOCK_START@": CLOCK_START, "@VDD@": vdd, "@STOP@": f"{stop:.4e}"})
    started = os.times().children_user
    text = spice.run(deck, minutes=120)
    loop_cpu = os.times().children_user - started
    spice.log(f"loop: {loop_cpu:.0f} s of ngspice CPU for {stop * 1e9:.1f} ns")
    if "ctrl_cosim: error" in text:
        raise spice.SimulationError("the controller refused its preset; see loop.log")

    # Read the run
    run = waves.read_wrdata(folder / "loop_waves.txt")
    time = run["time"]
    updates = waves.crossings(time, run["v(ck_div)"], vdd / 2)
    switch = waves.crossings(time, run["v(zcal)"], vdd / 2)
    if len(switch) != 1:
        raise spice.SimulationError(f"the calibrated zero was written {len(switch)} times")
    # The update that writes the new ZERO clears the lock flag, so the uncalibrated window ends on its edge
    uncal_end = int(np.searchsorted(updates, switch[0])) - 1
    start, end = loop.update_window(updates, WINDOW)
    uncal_start, uncal_stop = loop.update_window(updates, WINDOW, end=uncal_end)

    # Lock flag and codes at every update of both windows
    def window_state(first, last):
        instants = loop.midpoints(updates, first, last)
        flags = [loop.level_at(time, run["v(locked)"], instant) > vdd / 2 for instant in instants]
        fines = [round(loop.level_at(time, run["fine"], instant)) for instant in instants]
        coarses = [round(loop.level_at(time, run["coarse"], instant)) for instant in instants]
        spice.log(f"updates from {first * 1e9:.1f} ns: lock flag {''.join(str(int(flag)) for flag in flags)},"
                  f" coarse {min(coarses)} to {max(coarses)}, fine {min(fines)} to {max(fines)}")
        return loop.settled(flags, fines, coarses, FINE_SPAN), coarses, fines

    settled_uncal, _, _ = window_state(uncal_start, uncal_stop)
    settled, coarses, fines = window_state(start, end)

    # Tap error
    tap0 = waves.crossings(time, run["v(xdll.tap0_t)"], vdd / 2)
    tap4 = waves.crossings(time, run["v(xdll.tap4_t)"], vdd / 2)
    errors = loop.tap_errors(tap0, tap4)
    static = loop.mean_in_window(tap4, errors, start, end)
    static_uncal = loop.mean_in_window(tap4, errors, uncal_start, uncal_stop)
    spread = waves.peak_to_peak(loop.values_in_window(tap4, errors, start, end))
    spread_uncal = waves.peak_to_peak(loop.values_in_window(tap4, errors, uncal_start, uncal_stop))

    # Jitter of every phase
    jitter = {name: loop.jitter_pp(waves.crossings(time, run[f"v({name})"], vdd / 2), PERIOD, start, end)
              for name in ("ph0", "ph90", "ph180", "ph270")}

    # Lock decision
    saturated = (coarses[-1] == 0 and min(fines) == 0) or (coarses[-1] == 31 and max(fines) == lock_code.FINE_UNITS)
    locked = loop.lock_decision(settled, static, saturated)

    # Power of the analog blocks
    power = waves.average_power(time, run["i(vdd)"], vdd, start, end)

    # A static error or a jitter counts only from a window that held lock with the code still
    spice.figure("locked", int(locked))
    spice.figure("settled", int(settled))
    spice.figure("settled_uncal", int(settled_uncal))
    spice.figure("tap_error_pp_ps", spread * 1e12)
    spice.figure("tap_error_uncal_pp_ps", spread_uncal * 1e12)
    spice.figure("tap_error_mean_ps", static * 1e12)
    if settled:
        spice.figure("static_error_ps", abs(static) * 1e12)
        spice.figure("dj_pp_ps", max(jitter.values()) * 1e12)
        for name, value in jitter.items():
            spice.figure(f"dj_{name}_ps", value * 1e12)
    else:
        spice.log("the calibrated window did not hold lock with the code still: no static error or jitter")
    if settled_uncal:
        spice.figure("static_error_uncal_ps", abs(static_uncal) * 1e12)
    else:
        spice.log("the uncalibrated window did not hold lock with the code still: no uncalibrated static error")
    spice.figure("analog_power_mw", power * 1e3)
    spice.figure("loop_cpu_s", loop_cpu)
    spice.figure("loop_cpu_per_ns_s", loop_cpu / (stop * 1e9))
    spice.figure("zero_count", zero)
    spice.figure("lock_coarse", coarse)
    spice.figure("lock_fine", fine)
    spice.figure("coarse_step_units", step_units)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
