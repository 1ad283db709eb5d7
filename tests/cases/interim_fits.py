#!/usr/bin/env python3
"""Interim fit files from a sign-off run's line, arbiter and model benches"""

import argparse
import re
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pitch_skew import model  # noqa: E402

CASES = Path(__file__).resolve().parent
RELOCK_PERIOD_PS = 400.0

# The planted fit's coarse 15 to 16 step
BAD_CARRY_PS = -52.0

TABLE_ROW = re.compile(r"^\s+(\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)$")


def read_table(text):
    """Delays at fine 0 and full fine of every coarse code, and code 0 under the clock and as a single pulse."""
    rows = {}
    for line in text.splitlines():
        if found := TABLE_ROW.match(line):
            code, low, high = found.groups()
            rows[int(code)] = (float(low), float(high))
    if sorted(rows) != list(range(model.COARSE_TOP + 1)):
        raise ValueError(f"the line table holds codes {sorted(rows)}")
    found = re.search(r"code 0 under the 4.0 GHz clock (\d+\.\d+) ps, single pulse (\d+\.\d+) ps", text)
    if not found:
        raise ValueError("the line log holds no running-clock reading of code 0")
    return rows, float(found.group(1)), float(found.group(2))


def read_old_fit(text):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            values[fields[0]] = fields[1:] if len(fields) > 2 else fields[1]
    for key in ("corner", "lock_coarse", "lock_fine", "delay_lock_ps", "fine_unit_ps", "drift_ps", "thresholds_ps",
                "cal_count"):
        if key not in values:
            raise ValueError(f"the model bench's fit lacks {key}")
    return values


def read_figure(text, name):
    found = re.search(rf"^{name} = (-?\d+(?:\.\d+)?)$", text, re.MULTILINE)
    if not found:
        raise ValueError(f"no {name} in the log")
    return float(found.group(1))


def interim_fit(spec, corner):
    """A full fit of one corner from the bench folders of a sign-off run."""
    rows, clocked_zero, pulse_zero = read_table((spec / "line" / corner / "command.log").read_text())
    old = read_old_fit((spec / "model" / corner / "fit.txt").read_text())
    bench = (spec / "model" / corner / "command.log").read_text()
    arbiter = (spec / "arbiter" / corner / "command.log").read_text()
    if old["corner"] != corner:
        raise ValueError(f"the model bench's fit in {corner} is at {old['corner']}")
    lock_coarse, lock_fine = int(old["lock_coarse"]), int(old["lock_fine"])
    found = re.search(rf"^lock coarse {lock_coarse}: (\d+\.\d+) ps at fine 0", bench, re.MULTILINE)
    if not found:
        raise ValueError(f"the model bench's log holds no fine-0 reading of coarse {lock_coarse}")
    lock_zero = float(found.group(1))

    # Move the single-pulse table onto the running clock, through the two clocked readings and flat above the lock
    # code, so that the lock code is the model bench's own reading
    low_offset = lock_zero - rows[0][0] if lock_coarse == 0 else clocked_zero - pulse_zero
    lock_offset = lock_zero - rows[lock_coarse][0]
    coarse_ps, fine_range_ps = [], []
    for code in range(model.COARSE_TOP + 1):
        share = min(code / lock_coarse, 1.0) if lock_coarse else 1.0
        coarse_ps.append(round(rows[code][0] + low_offset + share * (lock_offset - low_offset), 4))
        fine_range_ps.append(round(rows[code][1] - rows[code][0], 4))

    # Fine curve through fine 0, the straight line around one period and full fine
    intercept, unit = float(old["delay_lock_ps"]), float(old["fine_unit_ps"])
    neighbour = lock_fine + 1 if lock_fine < model.FINE_UNITS else lock_fine - 1
    curve = {0: lock_zero, model.FINE_UNITS: lock_zero + fine_range_ps[lock_coarse]}
    for code in (lock_fine, neighbour):
        curve.setdefault(code, round(intercept + code * unit, 4))
    codes = sorted(curve)

    # Scale the drift at the 4.0 GHz lock code to the line delay at 2.5 GHz, and mirror it to the other side
    scale = RELOCK_PERIOD_PS / (intercept + lock_fine * unit)
    drift = float(old["drift_ps"]) * scale
    temps = model.drift_temperatures(corner)
    own = model.CORNER_TEMP_C[corner]
    drifts = tuple(round(drift if (temp - own) * (float(old["drift_temp_c"]) - own) > 0 else -drift, 4)
                   for temp in temps)

    fit = model.Fit(corner=corner, kind="full", lock_coarse=lock_coarse, lock_fine=lock_fine,
                    fine_codes=tuple(codes), fine_ps=tuple(curve[code] for code in codes),
                    thresholds_ps=tuple(float(value) for value in old["thresholds_ps"]),
                    cal_count=float(old["cal_count"]), coarse_ps=tuple(coarse_ps), fine_range_ps=tuple(fine_range_ps),
                    cal_rates_ghz=model.CAL_RATES_GHZ,
                    cal_counts=tuple(read_figure(arbiter, f"zero_count_{name}") for name in ("2g5", "3g2", "4g0")),
                    relock_coarse=0, relock_fine=0, drift_temps_c=temps, drift_ps=drifts)
    coarse, fine = model.period_code(fit, RELOCK_PERIOD_PS)
    return model.check_fit(replace(fit, relock_coarse=coarse, relock_fine=fine), corner)


def bad_carry_fit(fit):
    """The fit with every code from 16 up moved so that the 15 to 16 step shortens the line."""
    move = fit.coarse_ps[15] + BAD_CARRY_PS - fit.coarse_ps[16]
    coarse_ps = tuple(value + move if code >= 16 else value for code, value in enumerate(fit.coarse_ps))
    return replace(fit, coarse_ps=coarse_ps)


def main():
    parser = argparse.ArgumentParser(description="Write interim fit files from a sign-off run's bench folders.")
    parser.add_argument("spec", help="the run's spec folder, holding line, arbiter and model")
    parser.add_argument("--run", required=True, help="the run, as the header names it")
    options = parser.parse_args()
    spec = Path(options.spec)
    header = [f"Interim fit written by tests/cases/interim_fits.py from the line, arbiter and model benches of"
              f" {options.run}.",
              "The fine-0 table is the line bench's single-pulse sweep moved onto the running clock through the",
              "code 0 and lock code readings. The fine curve is fine 0, the model bench's straight line around one",
              "period and full fine. The drift is the model bench's drift at the 4.0 GHz lock code scaled to 400 ps,",
              "and at tt its sign is mirrored to the other side, because neither was measured at 2.5 GHz."]
    for corner in model.CORNERS:
        fit = interim_fit(spec, corner)
        path = CASES / f"fit_{corner}.txt"
        model.write_fit(fit, path, header)
        print(f"wrote {path}: lock ({fit.lock_coarse}, {fit.lock_fine}), relock ({fit.relock_coarse},"
              f" {fit.relock_fine}), drift {fit.drift_ps} ps", flush=True)
        if corner == "tt":
            bad = bad_carry_fit(fit)
            path = CASES / "fit_bad_carry.txt"
            model.write_fit(bad, path, ["Deliberate bad fit for the test that the model bench fails on it: the tt",
                                        f"interim fit with coarse 16 to 31 moved so that the 15 to 16 step is"
                                        f" {BAD_CARRY_PS:+.0f} ps."] + header)
            print(f"wrote {path}", flush=True)


if __name__ == "__main__":
    main()
