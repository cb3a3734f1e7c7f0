# ============================================================================
# converter.py  cycle-by-cycle measurement of the converter bench
# ============================================================================

from dataclasses import dataclass

import numpy as np

from .deadtime import DeadTime, dead_time, gate_on
from .thresholds import DEFAULT
from .waveform import (MeasureError, at, crossings, first_crossing, integral,
                       mean, vector)

CODE_BITS = 6
WAVES     = ("lx", "vout", "vdd", "pg", "ng", "il")


@dataclass
class Cycle:
    index:    int
    start:    float
    stop:     float
    code:     str
    lock:     int
    mn_off:   float | None = None
    gate_on:  float | None = None
    gate_off: float | None = None
    izcs:     float | None = None
    dead:     DeadTime | None = None
    problem:  str | None = None

    def within(self, limit):
        return self.izcs is not None and abs(self.izcs) <= limit

    def describe(self):
        izcs = "none" if self.izcs is None else f"{self.izcs * 1e3:+.4f} mA"
        if self.dead is not None:
            dterr = f"{self.dead.error * 1e9:+.4f} ns ({self.dead.method})"
        elif self.problem is not None:
            dterr = f"none ({self.problem})"
        else:
            dterr = "none"
        return (f"cycle {self.index:3d}  start {self.start * 1e6:10.4f} us  "
                f"code {self.code} ({int(self.code, 2):2d})  lock {self.lock}  "
                f"izcs {izcs}  dterr {dterr}")


# ----------------------------------------------------------------------------
# Cycles
# ----------------------------------------------------------------------------

def cycle_edges(t, clk, en, vdd):
    """Clock rising edges from the first enable onward."""
    enable = first_crossing(t, en, 0.5 * vdd, rising=True)
    if enable is None:
        raise MeasureError("en never rises through vdd/2")
    return crossings(t, clk, 0.5 * vdd, rising=True, start=enable)


def logic(t, signal, vdd, time):
    return int(at(t, signal, time) > 0.5 * at(t, vdd, time))


def window(t, start, stop):
    """Index slice holding every sample pair that can cross in [start, stop)."""
    first = max(int(np.searchsorted(t, start, side="left")) - 1, 0)
    last = int(np.searchsorted(t, stop, side="right")) + 1
    return slice(first, last)


def analyse_cycles(data, thresholds=DEFAULT):
    t = vector(data, "time")
    waves = {name: vector(data, name) for name in WAVES}
    lock = vector(data, "lock")
    bits = [vector(data, f"code{bit}") for bit in reversed(range(CODE_BITS))]
    vdd = waves["vdd"]

    edges = cycle_edges(t, vector(data, "clk"), vector(data, "en"), vdd)
    cycles = []
    for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:]), start=1):
        sample = stop - thresholds.code_lead
        code = "".join(str(logic(t, bit, vdd, sample)) for bit in bits)
        cycle = Cycle(index, float(start), float(stop), code,
                      logic(t, lock, vdd, sample))
        cycles.append(cycle)
        measure_cycle(cycle, t, waves, thresholds)
    return cycles


def measure_cycle(cycle, t, waves, thresholds):
    part = window(t, cycle.start, cycle.stop)
    t = t[part]
    lx, vout, vdd, pg, ng, il = (waves[name][part] for name in WAVES)
    start, stop = cycle.start, cycle.stop

    cycle.mn_off = first_crossing(t, ng, 0.5 * vdd, rising=False,
                                  start=start, stop=stop)
    if cycle.mn_off is None:
        return

    cycle.gate_on = gate_on(t, pg, vout, cycle.mn_off, stop)
    if cycle.gate_on is None:
        return
    cycle.gate_off = first_crossing(t, pg, 0.5 * vout, rising=True,
                                    start=cycle.gate_on, stop=stop)
    if cycle.gate_off is not None:
        cycle.izcs = at(t, il, cycle.gate_off)

    try:
        cycle.dead = dead_time(t, lx, vout, pg, cycle.mn_off, stop, thresholds)
    except MeasureError as error:
        cycle.problem = str(error)


# ----------------------------------------------------------------------------
# Lock and extremes
# ----------------------------------------------------------------------------

def lock_cycle(cycles, limit=DEFAULT.izcs_limit):
    """First cycle from which every cycle is within limit, else count + 1."""
    first = len(cycles)
    while first > 0 and cycles[first - 1].within(limit):
        first -= 1
    return first + 1


def lock_from_currents(currents, limit=DEFAULT.izcs_limit):
    cycles = [Cycle(index, 0.0, 0.0, "0" * CODE_BITS, 0, izcs=current)
              for index, current in enumerate(currents, start=1)]
    return lock_cycle(cycles, limit)


def lowest(values):
    values = list(values)
    if not values:
        raise MeasureError("no values to take the lowest of")
    return min(values)


def highest(values):
    values = list(values)
    if not values:
        raise MeasureError("no values to take the highest of")
    return max(values)


# ----------------------------------------------------------------------------
# Power, leakage and device voltages
# ----------------------------------------------------------------------------

def power(data, start, stop):
    t = vector(data, "time")
    vin, vout, vdd = (vector(data, name) for name in ("vin", "vout", "vdd"))
    il, iout, ivdd = (vector(data, name) for name in ("il", "iout", "ivdd"))

    pin = mean(t, vin * il, start, stop)
    pout = mean(t, vout * iout, start, stop)
    pctrl = mean(t, vdd * ivdd, start, stop)
    pnet = pout - pctrl
    if not pin > 0:
        raise MeasureError(f"input power {pin:.6g} W is not positive, "
                           f"so no efficiency can be given")
    return {"eff_pct":  100 * pnet / pin,
            "pnet_uw":  pnet * 1e6,
            "pctrl_uw": pctrl * 1e6,
            "pin_uw":   pin * 1e6,
            "vin_mv":   mean(t, vin, start, stop) * 1e3}


def leakage(data, cycles, thresholds=DEFAULT):
    t = vector(data, "time")
    figures = {}
    for figure, name in (("leak_mp_na", "imp"), ("leak_mn_na", "imn")):
        current = np.abs(vector(data, name))
        charge = duration = 0.0
        for cycle in cycles:
            start = cycle.start + thresholds.idle_start
            stop = cycle.start + thresholds.idle_stop
            if stop > cycle.stop:
                raise MeasureError(f"cycle {cycle.index} ends before its idle "
                                   f"window does ({stop:.6g} s)")
            charge += integral(t, current, start, stop)
            duration += stop - start
        figures[figure] = charge / duration * 1e9
    return figures


def device_voltages(data):
    lx = vector(data, "lx")
    pairs = (("vdg_mn_v",   vector(data, "ng")),
             ("vds_mn_v",   0.0),
             ("vdg_mp_v",   vector(data, "pg")),
             ("vds_mp_v",   vector(data, "vout")),
             ("vdg_damp_v", vector(data, "dampg")),
             ("vds_damp_v", vector(data, "vin")))
    return {name: float(np.max(np.abs(lx - other))) for name, other in pairs}


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def measure(data, log, thresholds=DEFAULT):
    """Figures as (name, value) pairs, with diagnostics appended to log."""
    cycles = analyse_cycles(data, thresholds)
    log.extend(cycle.describe() for cycle in cycles)

    count = len(cycles)
    if count < thresholds.minimum_cycles:
        raise MeasureError(f"{count} complete cycles, at least "
                           f"{thresholds.minimum_cycles} are needed")

    lock = lock_cycle(cycles, thresholds.izcs_limit)
    if lock > count:
        after = cycles[-thresholds.fallback_cycles:]
        log.append(f"no lock within {count} cycles")
        log.append(f"figures taken over the last {len(after)} complete cycles")
    else:
        after = cycles[lock - 1:]
        log.append(f"lock at cycle {lock} of {count}")

    currents = [cycle.izcs for cycle in after if cycle.izcs is not None]
    errors = [cycle.dead.error for cycle in after if cycle.dead is not None]
    for cycle in after:
        if cycle.problem is not None:
            raise MeasureError(f"cycle {cycle.index}: {cycle.problem}")
        if cycle.izcs is None:
            log.append(f"cycle {cycle.index} has no turn-off current")
        if cycle.dead is None:
            log.append(f"cycle {cycle.index} has no dead time")

    figures = [("lock_cycles", lock),
               ("izcs_ma",     lowest(currents) * 1e3),
               ("izcs_ma",     highest(currents) * 1e3),
               ("dterr_ns",    lowest(errors) * 1e9),
               ("dterr_ns",    highest(errors) * 1e9)]
    figures += power(data, after[0].start, cycles[-1].stop).items()
    figures += leakage(data, after, thresholds).items()
    figures += device_voltages(data).items()

    for name, value in figures:
        if not np.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return figures
