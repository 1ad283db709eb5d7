#!/usr/bin/env python3
"""Model bench and closed loop on transistors"""

import inspect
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
from pitch_skew.design import GAIN, LOCK_HOLD, LOCK_WINDOW, SLEW  # noqa: E402

PERIOD = 250e-12
UPDATE = 8 * PERIOD
CLOCK_START = 200e-12

# The fill runs on the controller's preset clock, and the first tracking update is the first ck_div edge after this
TRACK_START = 4.06e-9
WINDOW = 8
FINE_SPAN = 2

# The phase step starts at least this many counts from the zero point, by the model's own count, and short of
# saturation
STEP_COUNTS = 4.0

# Updates after the model's window
# Five, because the transistors took their last fine step up to five updates after the model's settling at tt
# with mismatch on every transistor, and a window that straddles it is not a settled one.
SETTLE_MARGIN = 5

# ZERO out of reset, in counts
RESET_ZERO = 8.0

# Longest model response that the run is sized from
MODEL_UPDATES = 40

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

    # Thresholds and zero point at the 4.0 GHz lock code
    thresholds, zero = detector_figures(folder, vdd, wire_scale, coarse, fine, unit)
    spice.log(f"thresholds {' '.join(f'{value:.2f}' for value in sorted(thresholds))} ps, zero count {zero:.3f}")
    fit = model.Fit(corner=corner, kind="full" if full else "local", lock_coarse=coarse, lock_fine=fine,
                    fine_codes=tuple(line["fine_codes"]), fine_ps=tuple(round(value, 4) for value in line["fine_ps"]),
                    thresholds_ps=tuple(round(value, 4) for value in thresholds), cal_count=round(zero, 4))

    # Table, calibration counts by rate and drift
    if full:
        fit = replace(fit, coarse_ps=tuple(round(value, 4) for value in line["coarse_ps"]),
                      fine_range_ps=tuple(round(value, 4) for value in line["fine_range_ps"]),
                      relock_coarse=line["relock_coarse"], relock_fine=line["relock_fine"],
                      drift_temps_c=tuple(line["drift_temps_c"]),
                      drift_ps=tuple(round(value, 4) for value in line["drift_ps"]))
        codes = {2.5: (fit.relock_coarse, fit.relock_fine), 3.2: model.period_code(fit, 1000.0 / 3.2),
                 4.0: (coarse, fine)}
        counts = calibration_counts(folder, vdd, wire_scale, codes, zero)
        fit = replace(fit, cal_rates_ghz=model.CAL_RATES_GHZ, cal_counts=tuple(round(counts[rate], 4)
                                                                              for rate in model.CAL_RATES_GHZ))
        spice.log(f"zero counts {' '.join(f'{counts[rate]:.2f}' for rate in model.CAL_RATES_GHZ)} at"
                  f" {', '.join(f'{rate} GHz on {codes[rate]}' for rate in model.CAL_RATES_GHZ)}; drift"
                  f" {' '.join(f'{value:+.2f}' for value in fit.drift_ps)} ps at"
                  f" {' '.join(f'{value:g}' for value in fit.drift_temps_c)} C")
    header = [f"Line and detector at {corner}, measured on transistors by benches/loop.py in {folder.name}"]
    model.write_fit(fit, folder / "fit.txt", header)
    return model.read_fit(folder / "fit.txt"), line, zero


def line_figures(folder, vdd, full):
    """The line bench's figures for the fit, in ps."""
    if "full" in inspect.signature(line_bench.line_fit).parameters:
        return line_bench.line_fit(folder, vdd / 2, vdd, full=full)

    # Rebuild the table from the bit weights of a line bench that measures the lock code alone
    line = line_bench.line_fit(folder, vdd / 2, vdd)
    coarse, fine, unit = line["lock_coarse"], line["lock_fine"], line["fine_unit_ps"]
    codes = sorted({0, fine, fine + 1 if fine < lock_code.FINE_UNITS else fine - 1, lock_code.FINE_UNITS})
    line["fine_codes"] = codes
    line["fine_ps"] = [line["delay_lock_ps"] + code * unit for code in codes]
    line["coarse_ps"] = [line["delay_lock_ps"] + sum(((code >> bit & 1) - (coarse >> bit & 1)) * weight
                                                     for bit, weight in enumerate(line["bit_ps"]))
                         for code in range(model.COARSE_TOP + 1)]
    line["fine_range_ps"] = [unit * lock_code.FINE_UNITS] * (model.COARSE_TOP + 1)
    spice.log("the line bench measures no table: coarse codes from the bit weights, and the drift at 4.0 GHz"
              " scaled to 400 ps, mirrored where the other temperature was not held")
    table = model.Fit(corner="tt", kind="full", lock_coarse=coarse, lock_fine=fine, fine_codes=tuple(codes),
                      fine_ps=tuple(line["fine_ps"]), thresholds_ps=(0.0,) * model.ARBITERS, cal_count=8.0,
                      coarse_ps=tuple(line["coarse_ps"]), fine_range_ps=tuple(line["fine_range_ps"]))
    line["relock_coarse"], line["relock_fine"] = model.period_code(table, 1000.0 / model.RELOCK_RATE_GHZ)
    temperature = float(os.environ["SIGNOFF_TEMP"])
    drift = line["drift_ps"] * 1000.0 / model.RELOCK_RATE_GHZ / model.line_delay(table, coarse, fine)
    line["drift_temps_c"] = [value for value in (temperature - 40.0, temperature + 40.0) if -40.0 <= value <= 125.0]
    line["drift_ps"] = [drift if (value - temperature) * (line["drift_temp_c"] - temperature) > 0 else -drift
                        for value in line["drift_temps_c"]]
    return line


def detector_figures(folder, vdd, wire_scale, coarse, fine, unit):
    """Thresholds and zero count at the lock code, on a grid set by the local unit where the bench takes one."""
    if "unit_ps" in inspect.signature(arbiter_bench.thresholds_at).parameters:
        return arbiter_bench.thresholds_at(folder, vdd, wire_scale, coarse, fine, unit_ps=unit)
    return arbiter_bench.thresholds_at(folder, vdd, wire_scale, coarse, fine)


def calibration_counts(folder, vdd, wire_scale, codes, zero):
    """Zero-point counts at each rate's code of one period."""
    if hasattr(arbiter_bench, "cal_counts_at"):
        return arbiter_bench.cal_counts_at(folder, vdd, wire_scale, codes)
    spice.log("the arbiter bench measures no count by rate: the 4.0 GHz count serves every rate")
    return {rate: zero for rate in codes}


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


def transistor_loop(folder, fit, line, zero, vdd, wire_scale, counts_per_unit):
    coarse, fine = line["lock_coarse"], line["lock_fine"]
    step = round(loop.coarse_step_units(coarse, line["bit_ps"], line["fine_unit_ps"]))

    # Start one phase step off the code where the count meets the calibrated ZERO, line too long where fine has room
    # The detector's path offset puts that code a few units from the code of one period. The thresholds bunch on
    # the fit's 1 ps grid, so the model's count moves unevenly from code to code and picks the start.
    zero_code = int(zero * 16 + 0.5)
    lead = model.zero_lead(fit.thresholds_ps, zero_code / 16)
    settle_fine = int(np.clip(fine + round(-lead / fit.fine_unit_ps), 0, lock_code.FINE_UNITS))
    counts = {code: model.count_at(fit.thresholds_ps, PERIOD * 1e12 - model.line_delay(fit, coarse, code))
              for code in range(lock_code.FINE_UNITS + 1)}
    start_fine = loop.step_start(counts, zero_code / 16, settle_fine, STEP_COUNTS, top=lock_code.FINE_UNITS)
    spice.log(f"the calibrated ZERO of {zero_code / 16:.4f} is met {-lead:+.2f} ps from one period, near fine"
              f" {settle_fine}; phase step of {start_fine - settle_fine:+d} fine units to a count of"
              f" {counts[start_fine]} ({counts_per_unit:.2f} counts a unit on average)")
    preset = {"coarse": coarse, "fine": start_fine, "gain": GAIN, "slew": SLEW, "window": LOCK_WINDOW,
              "hold": LOCK_HOLD, "step": step, "zero": zero_code / 16, "zero_update": 0}
    write_preset(folder, preset)

    # Size the run from the model's settling
    response = model.step_response(fit, preset, MODEL_UPDATES, folder / "model")
    settle = loop.settle_update([record["locked"] for record in response], [record["fine"] for record in response],
                                FINE_SPAN)
    total = settle + WINDOW + SETTLE_MARGIN
    spice.log(f"model settles in {settle} updates; run of {total} tracking updates")

    # Run the whole transistor deck
    cosim = folder / "ctrl_cosim.vvp"
    cosim.unlink(missing_ok=True)
    cosim.symlink_to(ROOT / "build/ctrl/ctrl_cosim.vvp")
    stop = TRACK_START + (total + 0.5) * UPDATE
    deck = spice.place_deck("loop.sp", folder, {"@ARB_WIRE_SCALE@": wire_scale, "@PERIOD@": PERIOD,
                                                "@CLOCK_START@": CLOCK_START, "@VDD@": vdd, "@STOP@": f"{stop:.4e}"})
    started = os.times().children_user
    text = spice.run(deck, minutes=60)
    loop_cpu = os.times().children_user - started
    spice.log(f"loop: {loop_cpu:.0f} s of ngspice CPU for {stop * 1e9:.1f} ns")
    if "ctrl_cosim: error" in text:
        raise spice.SimulationError("the controller refused its preset; see loop.log")
    read_run(folder, vdd, response, total, zero_code == round(RESET_ZERO * 16), loop_cpu, stop)


def read_run(folder, vdd, response, total, reset_zero, loop_cpu, stop):
    run = waves.read_wrdata(folder / "loop_waves.txt")
    time = run["time"]
    updates = waves.crossings(time, run["v(ck_div)"], vdd / 2)
    if len(waves.crossings(time, run["v(zcal)"], vdd / 2)):
        raise spice.SimulationError("the controller wrote a second ZERO during the run")

    # Record 0 of the model is the preset before the first tracking update, which is the first ck_div edge
    # after TRACK_START, so the interval before that edge is the transistors' record 0
    first = int(np.searchsorted(updates, TRACK_START)) - 1
    start, end = loop.update_window(updates, WINDOW)

    # Lock flag and codes at every update of the window
    instants = loop.midpoints(updates, start, end)
    flags = [loop.level_at(time, run["v(locked)"], instant) > vdd / 2 for instant in instants]
    fines = [round(loop.level_at(time, run["fine"], instant)) for instant in instants]
    coarses = [round(loop.level_at(time, run["coarse"], instant)) for instant in instants]
    spice.log(f"updates from {start * 1e9:.1f} ns: lock flag {''.join(str(int(flag)) for flag in flags)},"
              f" coarse {min(coarses)} to {max(coarses)}, fine {min(fines)} to {max(fines)}")
    settled = loop.settled(flags, fines, coarses, FINE_SPAN)

    # Tap error
    tap0 = waves.crossings(time, run["v(xdll.tap0_t)"], vdd / 2)
    tap4 = waves.crossings(time, run["v(xdll.tap4_t)"], vdd / 2)
    tap4 = tap4[tap4 > TRACK_START - UPDATE]
    errors = loop.tap_errors(tap0, tap4)
    static = loop.mean_in_window(tap4, errors, start, end)
    spread = waves.peak_to_peak(loop.values_in_window(tap4, errors, start, end))

    # Phase-step response against the model's
    count = min(total, len(response), len(updates) - 1 - first)
    measured = loop.update_means(updates[first:first + count + 1], tap4, errors) * 1e12
    predicted = np.array([record["phase_error_ps"] for record in response[:count]])
    area_transistors = loop.response_area(measured, measured[-WINDOW:].mean())
    area_model = loop.response_area(predicted, predicted[-WINDOW:].mean())
    spice.log("update  transistors  model  (phase error in ps, model fine code)")
    for index in range(count):
        spice.log(f"{index:6d}  {measured[index]:+11.3f}  {predicted[index]:+6.3f}  {response[index]['fine']:3d}")
    spice.log(f"response area: transistors {area_transistors:.2f}, model {area_model:.2f} ps x updates")

    # Jitter of every phase
    jitter = {name: loop.jitter_pp(waves.crossings(time, run[f"v({name})"], vdd / 2), PERIOD, start, end)
              for name in ("ph0", "ph90", "ph180", "ph270")}

    # Lock decision
    saturated = (coarses[-1] == 0 and min(fines) == 0) or (coarses[-1] == 31 and max(fines) == lock_code.FINE_UNITS)
    locked = loop.lock_decision(settled, static, saturated)
    power = waves.average_power(time, run["i(vdd)"], vdd, start, end)

    # A static error or a jitter counts only from a window that held lock with the code still
    spice.figure("locked", int(locked))
    spice.figure("settled", int(settled))
    spice.figure("model_error_pct", loop.model_error_pct(area_model, area_transistors))
    spice.figure("response_area_ps_updates", area_transistors)
    spice.figure("model_response_area_ps_updates", area_model)
    spice.figure("tap_error_pp_ps", spread * 1e12)
    spice.figure("tap_error_mean_ps", static * 1e12)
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
    spice.figure("loop_cpu_s", loop_cpu)
    spice.figure("loop_cpu_per_ns_s", loop_cpu / (stop * 1e9))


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
