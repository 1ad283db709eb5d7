#!/usr/bin/env python3
"""Model bench and closed loop on transistors"""

import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import arbiter as arbiter_bench  # noqa: E402
import line as line_bench  # noqa: E402
from pitch_skew import lock_code, loop, mismatch, model, spice, waves  # noqa: E402
from pitch_skew.design import GAIN, LOCK_HOLD, LOCK_WINDOW, SLEW, STEP  # noqa: E402

PERIOD = 250e-12
UPDATE = 8 * PERIOD
CLOCK_START = 200e-12

# The deck hands the controller its clock at 3.5 ns, and the first tracking update comes at most two updates
# later, at 7.5 ns (7.3 ns at tt in development run relD_loop_tt). The run is sized from this time, one update
# later, so that it ends at least half an update after the last update that it reads.
LATEST_FIRST_UPDATE = 8.6e-9
FINE_SPAN = 2

# Least jitter window, in updates, and the model response searched for the steady dither
LEAST_WINDOW = 6

# The transistors' line runs on the supply network and the model's on an ideal supply. On the first network the
# transistors reached their lock code at ff two updates after the model turned steady, so the window opens this
# many updates later. On the stiffer network they settled 5 to 13 updates before the model at tt, ss and with
# doubled wire loads, and within a dither of the model's update at ff (sign-off run of commit 28e6960 and
# development runs relD_loop_ss and relD_loop_ff), so the 8 updates held there measured nothing.
SETTLE_MARGIN = 2
MODEL_UPDATES = 160

# ZERO out of reset, in counts
RESET_ZERO = 8.0


def measure(folder, vdd, wire_scale, full):
    """Line and detector at this corner, written as the model's fit file.

    The model bench writes a full fit. The loop bench writes a local one, the lock code's fine curve and detector
    alone, because its model runs only the step response.
    """
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    line = line_figures(folder, vdd, full)
    coarse, fine = line["lock_coarse"], line["lock_fine"]
    unit = model.segment_unit_ps(line["fine_codes"], line["fine_ps"], fine)
    spice.log(f"lock code coarse {coarse} fine {fine}, {line['fine_ps'][0]:.2f} ps at fine 0, local unit"
              f" {unit:.3f} ps")

    # Line keys first, because the 3.2 GHz code comes from the table
    fit = model.Fit(corner=corner, kind="full" if full else "local", lock_coarse=coarse, lock_fine=fine,
                    fine_codes=tuple(line["fine_codes"]), fine_ps=tuple(round(value, 4) for value in line["fine_ps"]),
                    thresholds_ps=None, cal_count=None)
    if full:
        fit = replace(fit, coarse_ps=tuple(round(value, 4) for value in line["coarse_ps"]),
                      fine_range_ps=tuple(round(value, 4) for value in line["fine_range_ps"]),
                      relock_coarse=line["relock_coarse"], relock_fine=line["relock_fine"],
                      drift_temps_c=tuple(line["drift_temps_c"]),
                      drift_ps=tuple(round(value, 4) for value in line["drift_ps"]))

    # Thresholds and zero point at the 4.0 GHz lock code, with the calibration counts by rate in the same deck
    if full:
        codes = {2.5: (fit.relock_coarse, fit.relock_fine), 3.2: model.period_code(fit, 1000.0 / 3.2),
                 4.0: (coarse, fine)}
        thresholds, zero, counts = detector_fit(folder, vdd, wire_scale, codes, unit)
        fit = replace(fit, cal_rates_ghz=model.CAL_RATES_GHZ,
                      cal_counts=tuple(round(counts[rate], 4) for rate in model.CAL_RATES_GHZ))
        spice.log(f"zero counts {' '.join(f'{counts[rate]:.2f}' for rate in model.CAL_RATES_GHZ)} at"
                  f" {', '.join(f'{rate} GHz on {codes[rate]}' for rate in model.CAL_RATES_GHZ)}; drift"
                  f" {' '.join(f'{value:+.2f}' for value in fit.drift_ps)} ps at"
                  f" {' '.join(f'{value:g}' for value in fit.drift_temps_c)} C")
    else:
        thresholds, zero = detector_figures(folder, vdd, wire_scale, coarse, fine, unit)
    spice.log(f"thresholds {' '.join(f'{value:.2f}' for value in sorted(thresholds))} ps, zero count {zero:.3f}")
    fit = replace(fit, thresholds_ps=tuple(round(value, 4) for value in thresholds), cal_count=round(zero, 4))
    header = [f"Line and detector at {corner}, measured on transistors by benches/loop.py in {folder.name}"]
    model.write_fit(fit, folder / "fit.txt", header)
    return model.read_fit(folder / "fit.txt"), zero


def line_figures(folder, vdd, full):
    """The line bench's figures for the fit, in ps."""
    return line_bench.line_fit(folder, vdd / 2, vdd, full=full)


def detector_figures(folder, vdd, wire_scale, coarse, fine, unit):
    """Thresholds and zero count at the lock code, on a grid set by the local unit."""
    return arbiter_bench.thresholds_at(folder, vdd, wire_scale, coarse, fine, unit_ps=unit)


def detector_fit(folder, vdd, wire_scale, codes, unit):
    """Thresholds and zero count at the 4.0 GHz lock code, and the zero-point count at each rate's code."""
    return arbiter_bench.detector_fit_at(folder, vdd, wire_scale, codes, unit_ps=unit)


def model_figures(fit, folder):
    """The model's rows at this corner, from reset values."""
    started = os.times().children_user
    figures = model.figures(fit, folder / "model")
    spice.log(f"model: {os.times().children_user - started:.0f} s of Icarus CPU")
    for name in ("cold_lock_ns", "cold_lock_4g_ns", "relock_ns", "loop_bw_mhz", "rate_sweep_failures",
                 "counts_per_unit", "loop_gain", "kpd_counts_per_ps", "relock_drift_ps", "code_errors",
                 "range_failures_reported"):
        spice.figure(name, figures[name])
    if figures["code_errors"]:
        spice.log(f"the line and detector models saw {figures['code_errors']} bad codes")
    return figures


def write_preset(folder, preset):
    text = "".join(f"{key} {value:.4f}\n" if key == "zero" else f"{key} {value}\n" for key, value in preset.items())
    (folder / "ctrl_preset.txt").write_text(text)


def step_plan(fit, coarse, zero, folder):
    """Phase-step preset, its model response, the update that opens the window and the window's length.

    The step starts at the code nearest half way from the zero point to saturation, as the comparison with the
    model always has. The run holds the compared updates and then a window of whole dither periods, which
    starts SETTLE_MARGIN updates after the model turns steady or after the compared updates, whichever is later.
    """
    fine, lead, count = loop.phase_step_fine(fit, coarse, zero, PERIOD * 1e12, lock_code.FINE_UNITS)
    preset = {"coarse": coarse, "fine": fine, "gain": GAIN, "slew": SLEW, "window": LOCK_WINDOW,
              "hold": LOCK_HOLD, "step": STEP, "zero": zero, "zero_update": 0}
    response = model.step_response(fit, preset, MODEL_UPDATES, folder / "model")
    try:
        settle, period = loop.steady_state(response)
    except ValueError as error:
        raise spice.SimulationError(f"the model's response to the step from fine {fine}: {error}") from None
    if not all(record["locked"] for record in response[settle:]):
        raise spice.SimulationError(f"the model's steady dither after the step from fine {fine} does not hold lock")
    window = loop.dither_window(period, LEAST_WINDOW)
    opens = max(loop.COMPARE_UPDATES, settle) + SETTLE_MARGIN
    spice.log(f"step from fine {fine}, {lead - model.zero_lead(fit.thresholds_ps, zero):+.2f} ps from the zero"
              f" point at a count of {count}: model steady from update {settle}, dither of {period} updates")
    spice.figure("model_settle_updates", settle)
    spice.figure("dither_period_updates", period)
    return preset, response, opens, window


def run_deck(folder, updates, vdd, wire_scale, preset):
    """Run the whole transistor deck from a preset for a number of tracking updates, and return its records."""
    write_preset(folder, preset)
    stop = LATEST_FIRST_UPDATE + (updates - 0.5) * UPDATE
    deck = spice.place_deck("loop.sp", folder, {"@ARB_WIRE_SCALE@": wire_scale, "@PERIOD@": PERIOD,
                                                "@CLOCK_START@": CLOCK_START, "@VDD@": vdd,
                                                "@STOP@": f"{stop:.4e}", "@WAVES@": "loop_waves.txt"})
    started = os.times().children_user
    text = spice.run(deck, minutes=60)
    cpu = os.times().children_user - started
    spice.log(f"loop: {cpu:.0f} s of ngspice CPU for {stop * 1e9:.1f} ns")
    if "ctrl_cosim: error" in text:
        raise spice.SimulationError("the controller refused its preset; see loop.log")
    records = loop.read_cosim_updates(text)
    if len(records) <= updates:
        raise spice.SimulationError(f"the deck logged {len(records) - 1} tracking updates, not {updates}")
    spice.figure("loop_cpu_s", cpu)
    spice.figure("loop_cpu_per_ns_s", cpu / (stop * 1e9))
    return records[:updates + 1]


def transistor_loop(folder, fit, zero, vdd, wire_scale, counts_per_unit):
    # The run starts in tracking at the lock code and hands over only on a fault, so STEP keeps its reset value
    zero_code = int(zero * 16 + 0.5)
    low, high = model.linear_range(fit)
    spice.log(f"linear range {low:+.2f} to {high:+.2f} ps, calibrated ZERO of {zero_code / 16:.4f} met at"
              f" {model.zero_lead(fit.thresholds_ps, zero_code / 16):+.2f} ps, {counts_per_unit:.2f} counts a unit")

    # Choose the phase step and size the run on the model
    preset, response, opens, window = step_plan(fit, fit.lock_coarse, zero_code / 16, folder)
    updates = opens + window
    spice.log(f"one run from fine {preset['fine']}: updates 0 to {loop.COMPARE_UPDATES} compared with the model,"
              f" window of {window} updates from update {opens}")

    # Run the transistors once
    cosim = folder / "ctrl_cosim.vvp"
    cosim.unlink(missing_ok=True)
    cosim.symlink_to(ROOT / "build/ctrl/ctrl_cosim.vvp")
    records = run_deck(folder, updates, vdd, wire_scale, preset)
    run = waves.read_wrdata(folder / "loop_waves.txt")
    compare_step(run, vdd, response, records[:loop.COMPARE_UPDATES + 1])
    read_run(run, vdd, records, response, opens, window, fit.thresholds_ps, zero_code / 16)


def compare_step(run, vdd, response, records):
    """model_error_pct from the integrator states of the phase step, update by update."""
    if len(response) < len(records):
        raise spice.SimulationError(f"the model gave {len(response)} records, not {len(records)}")
    transistors = loop.integrator_states(records, STEP)
    predicted = loop.integrator_states(response[:len(records)], STEP)

    # Phase error of the line in each update interval, for the datasheet's plot
    time = run["time"]
    tap0 = waves.crossings(time, run["v(xdll.tap0_t)"], vdd / 2)
    tap4 = waves.crossings(time, run["v(xdll.tap4_t)"], vdd / 2)
    edges = np.array([record["time_ps"] for record in records]) * 1e-12
    measured = loop.update_means(edges, tap4, loop.tap_errors(tap0, tap4)) * 1e12

    spice.log("update  transistors  model  (phase error in ps, model fine code)")
    for index in range(len(records) - 1):
        spice.log(f"{index:6d}  {measured[index]:+11.3f}  {response[index]['phase_error_ps']:+6.3f}"
                  f"  {response[index]['fine']:3d}")
    spice.log("update  state  fine  acc  count  |  model state  fine  acc  count")
    for index, (record, expected) in enumerate(zip(records, response)):
        spice.log(f"{index:6d}  {transistors[index]:6.3f}  {record['fine']:3d}  {record['acc']:3d}  {record['count']:3d}"
                  f"  |  {predicted[index]:6.3f}  {expected['fine']:3d}  {expected['acc']:3d}  {expected['count']:3d}")
    spice.figure("model_error_pct", loop.state_error_pct(predicted, transistors))


def read_run(run, vdd, records, response, settle, window, thresholds, zero):
    """Lock, static error, jitter and power in the window after the model's settling."""
    time = run["time"]
    if len(waves.crossings(time, run["v(zcal)"], vdd / 2)):
        raise spice.SimulationError("the controller wrote a second ZERO during the run")
    if len(records) != settle + window + 1:
        raise spice.SimulationError(f"{len(records)} records for a window of {window} from update {settle}")

    # Lock flag and codes at every update of the window, from the co-simulation's log
    inside = records[settle:settle + window]
    start, end = records[settle]["time_ps"] * 1e-12, records[settle + window]["time_ps"] * 1e-12
    flags = [record["locked"] for record in inside]
    fines = [record["fine"] for record in inside]
    coarses = [record["coarse"] for record in inside]
    spice.log(f"window from {start * 1e9:.1f} ns: lock flag {''.join(str(flag) for flag in flags)},"
              f" coarse {min(coarses)} to {max(coarses)}, fine {' '.join(str(fine) for fine in fines)}"
              f" (model {' '.join(str(record['fine']) for record in response[settle:settle + window])})")
    settled = loop.settled(flags, fines, coarses, FINE_SPAN)

    # Tap error
    tap0 = waves.crossings(time, run["v(xdll.tap0_t)"], vdd / 2)
    tap4 = waves.crossings(time, run["v(xdll.tap4_t)"], vdd / 2)
    errors = loop.tap_errors(tap0, tap4)
    static = loop.mean_in_window(tap4, errors, start, end)
    spread = waves.peak_to_peak(loop.values_in_window(tap4, errors, start, end))

    # Jitter of every phase, and the supply at the block
    jitter = {name: loop.jitter_pp(waves.crossings(time, run[f"v({name})"], vdd / 2), PERIOD, start, end)
              for name in ("ph0", "ph90", "ph180", "ph270")}
    rail = loop.values_in_window(time, run["v(vdd_dll)"] - run["v(vss_dll)"], start, end)

    # Lock decision
    saturated = (coarses[-1] == 0 and min(fines) == 0) or (coarses[-1] == 31 and max(fines) == lock_code.FINE_UNITS)
    locked = loop.lock_decision(settled, static, saturated)
    power = waves.average_power(time, run["i(vdd)"], vdd, start, end)

    # A static error or a jitter counts only from a window that held lock with the code still
    spice.figure("locked", int(locked))
    spice.figure("settled", int(settled))
    spice.figure("window_updates", window)
    spice.figure("tap_error_pp_ps", spread * 1e12)
    spice.figure("tap_error_mean_ps", static * 1e12)
    spice.figure("supply_droop_mv", (vdd - rail.min()) * 1e3)
    spice.figure("supply_pp_mv", waves.peak_to_peak(rail) * 1e3)
    if settled:
        spice.figure("static_error_ps", abs(static) * 1e12)
        spice.figure("dj_pp_ps", max(jitter.values()) * 1e12)
        for name, value in jitter.items():
            spice.figure(f"dj_{name}_ps", value * 1e12)

        # Move the window's error by the lead between the two zero points on the measured thresholds
        uncalibrated = loop.uncalibrated_error(static * 1e12, thresholds, zero, RESET_ZERO)
        spice.log(f"on the measured thresholds the reset ZERO of {RESET_ZERO:g} lies"
                  f" {static * 1e12 - uncalibrated:+.3f} ps of"
                  f" lead from the calibrated ZERO, so the loop would hold a tap error of {uncalibrated:+.3f} ps")
        spice.figure("static_error_uncal_ps", abs(uncalibrated))
    else:
        spice.log("the window did not hold lock with the code still: no static error or jitter")
    spice.figure("analog_power_mw", power * 1e3)


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("model", "loop"):
        raise spice.SimulationError(f"run as 'loop.py model' or 'loop.py loop', not '{mode}'")
    folder = spice.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    wire_scale = os.environ.get("SIGNOFF_ARB_WIRE_SCALE", "1")

    # Fix the mismatch instance
    mismatch.place(folder)
    spice.log(f"{mode} bench, mismatch seed {mismatch.label()}")

    # Measure the blocks and run the model
    started = os.times().children_user
    fit, zero = measure(folder, vdd, wire_scale, full=mode == "model")
    spice.log(f"measurements: {os.times().children_user - started:.0f} s of ngspice CPU")
    spice.figure("zero_count", zero)
    spice.figure("lock_coarse", fit.lock_coarse)
    spice.figure("lock_fine", fit.lock_fine)
    spice.figure("fine_unit_ps", fit.fine_unit_ps)
    if mode == "model":
        model_figures(fit, folder)
        for rate, count in zip(fit.cal_rates_ghz, fit.cal_counts):
            spice.figure(f"zero_count_{str(rate).replace('.', 'g')}", count)
        spice.figure("drift_ps", max(fit.drift_ps, key=abs))
        return
    counts_per_unit = model.counts_per_unit(fit)
    spice.figure("counts_per_unit", counts_per_unit)

    # Close the loop on transistors
    transistor_loop(folder, fit, zero, vdd, wire_scale, counts_per_unit)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.ModelError, ValueError, OSError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
