#!/usr/bin/env python3
# ============================================================================
# plot_cycle.py  plots one switching cycle from a converter raw file
# ============================================================================
"""Usage: plot_cycle.py RAW CYCLE PNG

CYCLE counts clock edges after EN rises, as in the converter log.
"""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from uluboost import rawfile
from uluboost.waveform import crossings, vector


def main(raw_path, cycle, png_path):
    data = rawfile.read(raw_path)
    time = vector(data, "time")
    vdd = vector(data, "vdd")
    en_rise = crossings(time, vector(data, "en"), vdd / 2, True)[0]
    edges = crossings(time, vector(data, "clk"), vdd / 2, True, start=en_rise)
    start = edges[cycle - 1] + 0.99e-6
    stop = start + 0.12e-6
    window = (time >= start) & (time <= stop)
    t_ns = (time[window] - start) * 1e9

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(t_ns, vector(data, "lx")[window], label="LX")
    top.plot(t_ns, vector(data, "ng")[window], label="MN gate")
    top.plot(t_ns, vector(data, "pg")[window], label="MP gate")
    top.set_ylabel("V")
    top.legend(loc="upper right")
    top.grid(True, alpha=0.3)
    bottom.plot(t_ns, 1e3 * vector(data, "il")[window], color="black")
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("inductor current (mA)")
    bottom.set_xlabel("time from 10 ns before NON falls (ns)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(sys.argv[1], int(sys.argv[2]), sys.argv[3])
