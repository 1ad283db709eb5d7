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

# The deck releases the controller at 1 ns, and the first tracking update follows the next divider edge by two
# updates, so it comes at most this late. The phase-step run is sized from it, and the run from the steady dither
# from the first update of the phase-step run, because both start alike.
LATEST_FIRST_UPDATE = 7.1e-9
FINE_SPAN = 2

# Least jitter window, in updates, and the model response searched for the steady dither
LEAST_WINDOW = 6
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
    return model.read_fit(folder / "fit.txt"), line, zero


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


def steady_model(fit, preset, folder):
    """The model's response from a preset, the first update of its steady dither and the dither's period."""
    response = model.step_response(fit, preset, MODEL_UPDATES, folder / "model")
    settle, period = loop.steady_state(response)
    if not all(record["locked"] for record in response[settle:]):
        raise spice.SimulationError(f"the model's steady dither from fine {preset['fine']} does not hold lock")
    return response, settle, period


def lock_preset(fit, step_preset, cycle, folder):
    """Preset in the model's steady dither whose model response holds lock soonest, with its settling and window."""
    fines = sorted({record["fine"] for record in cycle})
    best = None
    for fine in range(max(fines[0] - 1, 0), min(fines[-1] + 1, lock_code.FINE_UNITS) + 1):
        preset = dict(step_preset, coarse=cycle[0]["coarse"], fine=fine)
        try:
            _, settle, period = steady_model(fit, preset, folder)
        except (ValueError, spice.SimulationError) as error:
            spice.log(f"lock preset fine {fine}: {error}")
            continue
        window = loop.dither_window(period, LEAST_WINDOW)
        spice.log(f"lock preset fine {fine}: model steady from update {settle}, dither of {period} updates")
        if best is None or settle + window < best[1] + best[2]:
            best = (preset, settle, window, period)
    if best is None:
        raise spice.SimulationError("no fine code of the model's steady dither gives a steady start")
    return best


def run_deck(folder, name, updates, vdd, wire_scale, preset, first_update):
    """Run the whole transistor deck from a preset for a number of tracking updates, and return its log."""
    write_preset(folder, preset)
    stop = first_update + (updates - 0.5) * UPDATE
    deck = spice.place_deck("loop.sp", folder, {"@ARB_WIRE_SCALE@": wire_scale, "@PERIOD@": PERIOD,
                                                "@CLOCK_START@": CLOCK_START, "@VDD@": vdd,
                                                "@STOP@": f"{stop:.4e}", "@WAVES@": f"{name}_waves.txt"})
    if name != "loop":
        deck = deck.rename(folder / f"{name}.sp")
    started = os.times().children_user
    text = spice.run(deck, minutes=60)
    cpu = os.times().children_user - started
    spice.log(f"{name}: {cpu:.0f} s of ngspice CPU for {stop * 1e9:.1f} ns")
    if "ctrl_cosim: error" in text:
        raise spice.SimulationError(f"the controller refused its preset; see {name}.log")
    records = loop.read_cosim_updates(text)
    if len(records) <= updates:
        raise spice.SimulationError(f"{name} logged {len(records) - 1} tracking updates, not {updates}")
    return text, records[:updates + 1], cpu, stop


def transistor_loop(folder, fit, line, zero, vdd, wire_scale, counts_per_unit):
    coarse = line["lock_coarse"]

    # The runs start in tracking at the lock code and hand over only on a fault, so STEP keeps its reset value
    step = STEP
    zero_code = int(zero * 16 + 0.5)

    # Take the phase step from the model's detector: about half way from the calibrated ZERO to saturation,
    # where the count stays off saturation
    low, high = model.linear_range(fit)
    zero_lead = model.zero_lead(fit.thresholds_ps, zero_code / 16)
    start_fine, lead, count = loop.phase_step_fine(fit, coarse, zero_code / 16, PERIOD * 1e12, lock_code.FINE_UNITS)
    spice.log(f"linear range {low:+.2f} to {high:+.2f} ps, calibrated ZERO of {zero_code / 16:.4f} met at"
              f" {zero_lead:+.2f} ps; phase step from fine {start_fine}, {lead - zero_lead:+.2f} ps from it at a"
              f" count of {count} ({counts_per_unit:.2f} counts a unit on average)")
    step_preset = {"coarse": coarse, "fine": start_fine, "gain": GAIN, "slew": SLEW, "window": LOCK_WINDOW,
                   "hold": LOCK_HOLD, "step": step, "zero": zero_code / 16, "zero_update": 0}

    # Find where the model stops moving after the step
    response = model.step_response(fit, step_preset, MODEL_UPDATES, folder / "model")
    try:
        settle, period = loop.steady_state(response)
        cycle = response[settle:settle + period]
        spice.log(f"model after the step: steady from update {settle}, dither of {period} updates over fine"
                  f" {min(r['fine'] for r in cycle)} to {max(r['fine'] for r in cycle)}")
        spice.figure("model_settle_updates", settle)
    except ValueError as error:
        spice.log(f"model after the step: {error}")

    # Run the phase step on transistors
    cosim = folder / "ctrl_cosim.vvp"
    cosim.unlink(missing_ok=True)
    cosim.symlink_to(ROOT / "build/ctrl/ctrl_cosim.vvp")
    _, step_records, step_cpu, step_stop = run_deck(folder, "loop", loop.COMPARE_UPDATES, vdd, wire_scale, step_preset,
                                                    LATEST_FIRST_UPDATE)
    measured = compare_step(folder, vdd, response, step_records, step)

    # Move the model's detector by the line offset that the step run shows, so that the model places the steady
    # dither where the transistors hold it. The fit's line is measured on an ideal supply and straight through
    # the codes around one period, and the loop's own line sits a fraction of a picosecond to a few away.
    codes = [(record["coarse"], record["fine"]) for record in step_records[:-1]]
    predicted = [model.line_delay(fit, *code) - PERIOD * 1e12 for code in codes]
    offset = loop.line_offset(codes, measured, predicted)
    local = replace(fit, thresholds_ps=tuple(value + offset for value in fit.thresholds_ps))
    spice.log(f"the transistors' line is {offset:+.2f} ps longer than the model's at the step's codes")
    spice.figure("line_offset_ps", offset)

    # Start the second run inside the steady dither of the moved model
    moved, moved_settle, moved_period = steady_model(local, step_preset, folder)
    cycle = moved[moved_settle:moved_settle + moved_period]
    spice.log(f"moved model after the step: steady from update {moved_settle}, dither of {moved_period} updates"
              f" over fine {min(r['fine'] for r in cycle)} to {max(r['fine'] for r in cycle)}")
    preset, lock_settle, window, lock_period = lock_preset(local, step_preset, cycle, folder)
    spice.log(f"lock run from fine {preset['fine']}: window of {window} updates from update {lock_settle}")
    spice.figure("dither_period_updates", lock_period)

    # Run the transistors from that dither, through the moved model's settling and the window
    lock_response = model.step_response(local, preset, lock_settle + window, folder / "model")
    first = step_records[1]["time_ps"] * 1e-12 + 0.2e-9
    _, lock_records, lock_cpu, lock_stop = run_deck(folder, "loop_lock", lock_settle + window, vdd, wire_scale,
                                                   preset, first)
    read_run(folder, vdd, lock_records, lock_response, lock_settle, window, zero_code == round(RESET_ZERO * 16))
    spice.figure("loop_cpu_s", step_cpu + lock_cpu)
    spice.figure("loop_cpu_per_ns_s", (step_cpu + lock_cpu) / ((step_stop + lock_stop) * 1e9))


def compare_step(folder, vdd, response, records, step):
    """model_error_pct from the integrator states of the phase step, update by update."""
    if len(response) < len(records):
        raise spice.SimulationError(f"the model gave {len(response)} records, not {len(records)}")
    transistors = loop.integrator_states(records, step)
    predicted = loop.integrator_states(response[:len(records)], step)

    # Phase error of the line in each update interval, for the datasheet's plot
    run = waves.read_wrdata(folder / "loop_waves.txt")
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
    return measured


def read_run(folder, vdd, records, response, settle, window, reset_zero):
    """Lock, static error, jitter and power in the window after the model's settling."""
    run = waves.read_wrdata(folder / "loop_lock_waves.txt")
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
        if reset_zero:
            spice.log("the calibrated ZERO equals the reset ZERO, so the window gives the uncalibrated error too")
            spice.figure("static_error_uncal_ps", abs(static) * 1e12)
        else:
            spice.log("the calibrated ZERO differs from the reset ZERO, and the run holds no window on the reset"
                      " ZERO: no uncalibrated static error")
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
    fit, line, zero = measure(folder, vdd, wire_scale, full=mode == "model")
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
    transistor_loop(folder, fit, line, zero, vdd, wire_scale, counts_per_unit)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
