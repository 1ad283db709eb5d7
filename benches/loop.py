#!/usr/bin/env python3
"""Model bench and closed loop on transistors"""

import os
import sys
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

def measure(folder, vdd, wire_scale):
    """Line and detector figures at this corner, written as the model's fit file."""
    line = line_bench.line_fit(folder, vdd / 2, vdd)
    spice.log(f"lock code coarse {line['lock_coarse']} fine {line['lock_fine']},"
              f" {line['delay_lock_ps']:.2f} ps at fine 0, unit {line['fine_unit_ps']:.3f} ps,"
              f" drift {line['drift_ps']:+.2f} ps at {line['drift_temp_c']:g} C")
    thresholds, zero = arbiter_bench.thresholds_at(folder, vdd, wire_scale, line["lock_coarse"], line["lock_fine"])
    spice.log(f"thresholds {' '.join(f'{value:.2f}' for value in sorted(thresholds))} ps, zero count {zero:.3f}")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    path = folder / "fit.txt"
    lines = [f"# Line and detector at {corner}, measured on transistors by benches/loop.py in {folder.name}",
             "# delay_lock_ps is the fine-0 intercept of the line through the fine codes around one period",
             f"corner {corner}",
             f"lock_coarse {line['lock_coarse']}",
             f"lock_fine {line['lock_fine']}",
             f"delay_lock_ps {line['delay_lock_ps']:.4f}",
             "bit_ps " + " ".join(f"{value:.4f}" for value in line["bit_ps"]),
             f"fine_unit_ps {line['fine_unit_ps']:.5f}",
             f"delay_min_ps {line['delay_min_ps']:.4f}",
             f"delay_max_ps {line['delay_max_ps']:.4f}",
             f"drift_ps {line['drift_ps']:.4f}",
             f"drift_temp_c {line['drift_temp_c']:g}",
             "thresholds_ps " + " ".join(f"{value:.4f}" for value in thresholds),
             f"cal_count {zero:.4f}"]
    path.write_text("\n".join(lines) + "\n")
    return model.read_fit(path), line, zero


def model_figures(fit, folder):
    """The model's rows at this corner, from reset values."""
    started = os.times().children_user
    figures = model.figures(fit, folder / "model")
    spice.log(f"model: {os.times().children_user - started:.0f} s of Icarus CPU")
    for name in ("cold_lock_ns", "cold_lock_4g_ns", "relock_ns", "loop_bw_mhz", "rate_sweep_failures",
                 "counts_per_unit", "loop_gain", "kpd_counts_per_ps", "relock_drift_ps", "code_errors",
                 "model_delay_min_ps", "model_delay_max_ps"):
        spice.figure(name, figures[name])
    if figures["code_errors"]:
        spice.log(f"the line model saw {figures['code_errors']} bad codes")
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
    fit, line, zero = measure(folder, vdd, wire_scale)
    spice.log(f"measurements: {os.times().children_user - started:.0f} s of ngspice CPU")
    figures = model_figures(fit, folder)
    spice.figure("zero_count", zero)
    spice.figure("lock_coarse", line["lock_coarse"])
    spice.figure("lock_fine", line["lock_fine"])
    spice.figure("fine_unit_ps", line["fine_unit_ps"])
    spice.figure("drift_ps", line["drift_ps"])
    if mode == "model":
        return

    # Close the loop on transistors
    transistor_loop(folder, fit, line, zero, vdd, wire_scale, figures["counts_per_unit"])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
