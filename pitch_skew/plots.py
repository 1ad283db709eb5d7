"""Datasheet plots from sign-off runs"""

import argparse
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

from pitch_skew import budget, loop, spacing, waves

ROW = re.compile(r"^\s+(\d+)\s+([-0-9.]+)\s+([-0-9.]+)\s*$")
RESPONSE = re.compile(r"^\s*(\d+)\s+([-+0-9.]+)\s+([-+0-9.]+)\s+(\d+)\s*$")

# Limit of the specification's coarse_overlap row, in coarse steps
OVERLAP_LIMIT = 0.25

# Folder of the doubled-load line run at tt in a sign-off run
DOUBLED_LOADS = "tt_arb_wire_scale_2.0"


def line_table(log):
    """Coarse code and delays at fine 0 and full fine, from the line bench's log."""
    rows = [ROW.match(line) for line in Path(log).read_text().splitlines()]
    table = np.array([[float(value) for value in row.groups()] for row in rows if row])
    if len(table) != 32:
        raise ValueError(f"{log}: {len(table)} coarse codes in the delay table, not 32")
    return table


def line_bench():
    """The line bench as a module, since benches/ is not a package."""
    path = Path(__file__).resolve().parent.parent / "benches" / "line.py"
    spec = importlib.util.spec_from_file_location("line_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def overlap_table(log):
    """Lower coarse code of each adjacent pair and their overlap in coarse steps, as the line bench takes it."""
    table = line_table(log)
    overlaps = line_bench().overlap_steps(table[:, 1], table[:, 2])
    return np.column_stack([table[:-1, 0], overlaps])


def response_table(log):
    """Update, transistor and model phase error of the phase-step response, from the loop bench's log."""
    lines = Path(log).read_text().splitlines()
    heads = [index for index, line in enumerate(lines) if line.startswith("update  transistors  model")]
    if len(heads) != 1:
        raise ValueError(f"{log}: {len(heads)} phase-step tables, not 1")
    rows = []
    for line in lines[heads[0] + 1:]:
        found = RESPONSE.match(line)
        if not found:
            break
        rows.append([float(value) for value in found.groups()[:3]])
    if len(rows) < 4 or [row[0] for row in rows] != list(range(len(rows))):
        raise ValueError(f"{log}: the phase-step table is short or out of order")
    return np.array(rows)


def step_response(log, corner, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = response_table(log)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.step(table[:, 0], table[:, 1], where="post", label="transistors (loop bench)")
    axes.step(table[:, 0], table[:, 2], where="post", linestyle="--", label="model (fitted at the same corner)")
    axes.set_xlabel("tracking update")
    axes.set_ylabel("tap4 phase error (ps)")
    axes.set_title(f"Phase-step response at 4.0 GHz, {corner}", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def tuning_curves(logs, out, overlaps=None):
    """Delay against coarse code at every corner, and beside it the overlap of each log in overlaps."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if overlaps:
        figure, (axes, right) = plt.subplots(1, 2, figsize=(9, 4), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    else:
        figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, log in logs.items():
        table = line_table(log)
        axes.plot(table[:, 0], table[:, 1], "o-", markersize=3, label=f"{corner}, fine 0")
        axes.plot(table[:, 0], table[:, 2], "s--", markersize=3, label=f"{corner}, fine 32")

    # Mark the rate range
    for period, text in ((250, "4.0 GHz"), (400, "2.5 GHz")):
        axes.axhline(period, color="grey", linewidth=0.8)
        axes.text(0.5, period + 8, text, color="grey", fontsize=8)
    axes.set_xlabel("coarse code")
    axes.set_ylabel("line delay, tap0 to tap4 (ps)")
    axes.set_title("Line tuning (schematic, line bench)", fontsize=10)
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3)

    # Draw the overlap of adjacent codes at each load
    if overlaps:
        for (label, log), marker in zip(overlaps.items(), ("o-", "s--", "^:")):
            table = overlap_table(log)
            right.plot(table[:, 0], table[:, 1], marker, markersize=3, label=label)
        right.axhline(OVERLAP_LIMIT, color="red", linewidth=0.8)
        right.text(0.5, OVERLAP_LIMIT + 0.01, "specification", color="red", fontsize=8)
        right.set_xlabel("lower coarse code of the pair")
        right.set_ylabel("overlap (coarse steps)")
        right.set_title("Coarse overlap, tt (schematic, line bench)", fontsize=10)
        right.legend(fontsize=7)
        right.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def lock_transient(folder, vdd, out, period=250e-12):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = waves.read_wrdata(Path(folder) / "loop_waves.txt")
    time = run["time"]
    tap0 = waves.crossings(time, run["v(xdll.tap0_t)"], vdd / 2)
    tap4 = waves.crossings(time, run["v(xdll.tap4_t)"], vdd / 2)
    errors = loop.tap_errors(tap0, tap4)
    updates = waves.crossings(time, run["v(ck_div)"], vdd / 2)
    fine = [loop.level_at(time, run["fine"], instant) for instant in updates]
    switch = waves.crossings(time, run["v(zcal)"], vdd / 2)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    # Leave out the edges of the line's first fill
    settled = tap4 > updates[2] if len(updates) > 2 else tap4 > 0
    top.plot(tap4[settled] * 1e9, errors[settled] * 1e12, ".", markersize=2)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("tap4 error (ps)")
    top.set_title("Closed loop at 4.0 GHz, tt (schematic, loop bench)", fontsize=10)
    bottom.step(updates * 1e9, fine, where="post")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (ns)")
    for axes in (top, bottom):
        for instant in switch:
            axes.axvline(instant * 1e9, color="red", linewidth=0.8, linestyle=":")
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def spacing_spread(folder, corner, out):
    """Spacing errors of every seed in a spacing bench run folder, one column of points a pair."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names, table = spacing.read_table(Path(folder) / "spacing_seeds.txt")
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    for pair in range(4):
        column = table[:, pair]
        offsets = np.linspace(-0.15, 0.15, len(column))
        axes.plot(pair + offsets, column, ".", markersize=4, color="tab:blue")
        mean, sigma = column.mean(), column.std(ddof=1)
        axes.errorbar(pair + 0.3, mean, yerr=3 * sigma, fmt="s", color="tab:red", markersize=4, capsize=3)
    for limit in (-5, 5):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xticks(range(4), [name.replace(" to ", "\nto ") for name in spacing.PAIRS], fontsize=8)
    axes.set_ylabel("error from T/4 (ps)")
    axes.set_title(f"Phase spacing at 4.0 GHz, {corner}, {len(names)} seeds (schematic, spacing bench)", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def phase_noise(folder, corner, out):
    """Phase noise by source from the table that the budget bench writes in its run folder."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(folder) / "phase_noise.txt"
    frequency, columns = budget.read_table(path)
    title = [line[2:] for line in path.read_text().splitlines() if line.startswith("# Phase noise of ")]
    phase = title[0].split()[3] if title else "worst phase"
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for name, style in (("delay_cells", "-"), ("input_buffer", "--"), ("phase_buffer", ":"), ("total", "-")):
        if name not in columns:
            raise ValueError(f"{path}: no column {name}")
        axes.semilogx(frequency, columns[name], style, linewidth=2 if name == "total" else 1.2,
                      color="black" if name == "total" else None, label=name.replace("_", " "))
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Estimated phase noise of {phase}, {corner} (schematic, budget bench)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pitch_skew.plots",
                                     description="Draw the datasheet plots from a sign-off run folder.")
    parser.add_argument("run", help="the sign-off output folder, such as build/signoff/dll")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--spacing", action="store_true",
                        help="draw only the spacing plot, from a spacing bench folder given as the run")
    parser.add_argument("--budget", action="store_true",
                        help="draw only the phase-noise plot, from a budget bench folder at tt given as the run")
    options = parser.parse_args(argv)
    if options.spacing:
        print("plots: spacing spread", file=sys.stderr)
        spacing_spread(options.run, "tt", Path(options.out) / "spacing_tt.png")
        return 0
    if options.budget:
        print("plots: phase noise", file=sys.stderr)
        phase_noise(options.run, "tt", Path(options.out) / "phase_noise_tt.png")
        return 0
    spec = Path(options.run) / "spec"
    out = Path(options.out)
    logs = {corner: spec / "line" / corner / "command.log" for corner in ("ss", "tt", "ff")}
    overlaps = {"bank wire loads as estimated": logs["tt"],
                "bank wire loads doubled": spec / "line" / DOUBLED_LOADS / "command.log"}
    print("plots: tuning curves and coarse overlap", file=sys.stderr)
    tuning_curves(logs, out / "tuning_curves.png", overlaps)
    print("plots: lock transient", file=sys.stderr)
    lock_transient(spec / "loop" / "tt", 0.7, out / "lock_transient_tt.png")
    print("plots: phase-step response", file=sys.stderr)
    step_response(spec / "loop" / "ss" / "command.log", "ss", out / "step_response_ss.png")
    print("plots: spacing spread", file=sys.stderr)
    spacing_spread(spec / "spacing" / "tt", "tt", out / "spacing_tt.png")
    print("plots: phase noise", file=sys.stderr)
    phase_noise(spec / "budget" / "tt", "tt", out / "phase_noise_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
