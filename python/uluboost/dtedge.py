# ============================================================================
# dtedge.py  dead-time error of the delay-element bench
# ============================================================================

import os

from .deadtime import dead_time
from .rawfile import read
from .thresholds import DEFAULT
from .waveform import MeasureError, first_crossing, vector

FILES = {"dterr20_ns":  ("dtedge_20_a.raw", "dtedge_20_b.raw"),
         "dterr150_ns": ("dtedge_150_a.raw", "dtedge_150_b.raw")}


def single_edge(data, thresholds=DEFAULT):
    t = vector(data, "time")
    lx, vout, vdd = (vector(data, name) for name in ("lx", "vout", "vdd"))
    pg, ng = vector(data, "pg"), vector(data, "ng")

    mn_off = first_crossing(t, ng, 0.5 * vdd, rising=False)
    if mn_off is None:
        raise MeasureError("ng never falls through vdd/2")
    dead = dead_time(t, lx, vout, pg, mn_off, t[-1], thresholds)
    if dead is None:
        raise MeasureError(f"MP never gates on after MN turn-off at "
                           f"{mn_off:.9g} s")
    return dead


def measure(folder, log, thresholds=DEFAULT):
    figures = []
    for figure, names in FILES.items():
        errors = []
        for name in names:
            path = os.path.join(folder, name)
            try:
                dead = single_edge(read(path), thresholds)
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
            errors.append(dead.error * 1e9)
            log.append(f"{name}  MN off {dead.mn_off * 1e9:.4f} ns  "
                       f"gate-on {dead.gate_on * 1e9:.4f} ns  "
                       f"dterr {dead.error * 1e9:+.4f} ns ({dead.method})")
        figures += [(figure, min(errors)), (figure, max(errors))]
    return figures
