#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py  efficiency and dead-time curves of the datasheet
# ============================================================================
"""Usage: plot_datasheet.py RUN_FOLDER DOC_FOLDER

RUN_FOLDER is build/signoff/uluboost of a whole sign-off run. The model's
sweeps come from spec/model/CORNER/ulb_sweep.log, the transistor points from the
logs of conv20, eff100 and conv150 at tt and of the agree bench's 40 mV run.
"""

import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from uluboost import model

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
           "ff_hot": "tab:red"}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def sweep(run, corner):
    text = open(os.path.join(run, "spec", "model", corner, "ulb_sweep.log")).read()
    _, rows = model.parse(text)
    adaptive = [row for row in rows if row["kind"] == "sweep"][:27]
    fixed = [row for row in rows if row["kind"] == "fixed"][:27]
    return adaptive, fixed


def bench_figures(run, bench, corner="tt"):
    """Every 'name = number' line that a bench's run printed, lists kept."""
    folder = os.path.join(run, "spec", bench, corner)
    figures = {}
    for name in ("run.log", "command.log", "post.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            for key, value in FIGURE.findall(open(path, errors="replace").read()):
                try:
                    figures.setdefault(key, []).append(float(value))
                except ValueError:
                    pass
    if not figures:
        raise SystemExit(f"no figures in {folder}")
    return figures


def transistor_points(run):
    """Efficiency, dead-time error and turn-off current at tt against Vin."""
    points = []
    for bench, vin in (("conv20", 20), ("eff100", 100), ("conv150", 150)):
        figures = bench_figures(run, bench)
        points.append((vin, figures["eff_pct"][-1], figures["dterr_ns"],
                       figures["izcs_ma"]))
    agree = open(os.path.join(run, "spec", "agree", "tt", "command.log")).read()
    match = re.search(r"transistors at 40 mV: efficiency (\S+) %", agree)
    if match is None:
        raise SystemExit("no 40 mV transistor efficiency in the agree log")
    points.append((40, float(match.group(1)), None, None))
    return sorted(points)


def efficiency_plot(run, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for corner in CORNERS:
        adaptive, fixed = sweep(run, corner)
        axis.plot([row["vin_mv"] for row in adaptive],
                  [row["eff_pct"] for row in adaptive],
                  color=COLOURS[corner], label=f"{corner}, adaptive")
        axis.plot([row["vin_mv"] for row in fixed],
                  [row["eff_pct"] for row in fixed], color=COLOURS[corner],
                  linestyle="--", linewidth=0.8, label=f"{corner}, fixed maximum")
    # points below the axis are drawn at its foot with their value
    floor = -20
    points = transistor_points(run)
    axis.plot([point[0] for point in points],
              [max(point[1], floor + 2) for point in points],
              "o", color="tab:green",
              label="transistors, tt, no controller power")
    for vin, efficiency, _, _ in points:
        if efficiency < floor + 2:
            axis.annotate(f"{efficiency:.0f} %", (vin, floor + 2),
                          textcoords="offset points", xytext=(6, 4), fontsize=7)
    axis.set_xlabel("Vin (mV)")
    axis.set_ylabel("efficiency (%)")
    axis.set_ylim(floor, 100)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2, loc="lower right")
    axis.set_title("Model efficiency with the controller's power", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def dead_time_plot(run, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100,
                                          sharex=True)
    for corner in CORNERS:
        adaptive, _ = sweep(run, corner)
        vin = [row["vin_mv"] for row in adaptive]
        upper.plot(vin, [row["dterr_ns"] for row in adaptive],
                   color=COLOURS[corner], label=f"{corner}, model")
        lower.plot(vin, [row["izcs_ma"] for row in adaptive],
                   color=COLOURS[corner], label=f"{corner}, model")
        for bench, mv in (("conv20", 20), ("conv150", 150)):
            figures = bench_figures(run, bench, corner)
            upper.plot([mv] * len(figures["dterr_ns"]), figures["dterr_ns"],
                       "o", color=COLOURS[corner], markersize=4)
            lower.plot([mv] * len(figures["izcs_ma"]), figures["izcs_ma"],
                       "o", color=COLOURS[corner], markersize=4)
    for axis, limits in ((upper, [(20, -1.0, 2.0), (150, -0.5, 1.0)]),
                         (lower, [(20, -0.8, 0.8), (150, -0.8, 0.8)])):
        for mv, low, high in limits:
            axis.plot([mv, mv], [low, high], color="tab:orange", linewidth=6,
                      alpha=0.25)
        axis.grid(alpha=0.3)
    upper.set_ylabel("dead-time error (ns)")
    lower.set_ylabel("turn-off current (mA)")
    lower.set_xlabel("Vin (mV)")
    upper.legend(fontsize=6, ncol=2)
    upper.set_title("Model lines, transistor worst cycles as dots, "
                    "windows shaded", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(run, doc):
    efficiency_plot(run, os.path.join(doc, "efficiency_vs_vin.png"))
    dead_time_plot(run, os.path.join(doc, "deadtime_vs_vin.png"))


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
