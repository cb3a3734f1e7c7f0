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

def lock_cycle(cycles):
    """First cycle that runs with LOCK high, else count + 1.

    LOCK falling again after that cycle is a failure of the run.
    """
    flags = [cycle.lock for cycle in cycles]
    if 1 not in flags:
        return len(cycles) + 1
    first = flags.index(1)
    for cycle in cycles[first:]:
        if not cycle.lock:
            raise MeasureError(f"LOCK fell in cycle {cycle.index} after lock "
                               f"in cycle {first + 1}")
    return first + 1


def lock_from_flags(flags):
    cycles = [Cycle(index, 0.0, 0.0, "0" * CODE_BITS, flag)
              for index, flag in enumerate(flags, start=1)]
    return lock_cycle(cycles)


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
    """Input, net and control power over whole cycles.

    The control power is everything drawn from VDD plus everything drawn
    from VOUT other than MP's own current, which is the current MP passes
    from LX (its drain current, positive towards VOUT) less the current
    that leaves the VOUT pin. The MP gate charge and the last pFET driver
    stages are fed from VOUT, so they appear only in that difference.
    """
    t = vector(data, "time")
    vin, vout, vdd = (vector(data, name) for name in ("vin", "vout", "vdd"))
    il, iout, ivdd = (vector(data, name) for name in ("il", "iout", "ivdd"))
    imp = vector(data, "imp")

    pin = mean(t, vin * il, start, stop)
    pout = mean(t, vout * iout, start, stop)
    pvdd = mean(t, vdd * ivdd, start, stop)
    pdrv = mean(t, vout * (imp - iout), start, stop)
    pnet = pout - pvdd
    if not pin > 0:
        raise MeasureError(f"input power {pin:.6g} W is not positive, "
                           f"so no efficiency can be given")
    return {"eff_pct":  100 * pnet / pin,
            "pnet_uw":  pnet * 1e6,
            "pctrl_uw": (pvdd + pdrv) * 1e6,
            "pvdd_uw":  pvdd * 1e6,
            "pdrv_uw":  pdrv * 1e6,
            "pin_uw":   pin * 1e6,
            "vin_mv":   mean(t, vin, start, stop) * 1e3}


def idle_windows(cycles, thresholds=DEFAULT):
    """The idle part of each cycle, after the damper has settled LX."""
    windows = []
    for cycle in cycles:
        start = cycle.start + thresholds.idle_start
        stop = cycle.start + thresholds.idle_stop
        if stop > cycle.stop:
            raise MeasureError(f"cycle {cycle.index} ends before its idle "
                               f"window does ({stop:.6g} s)")
        windows.append((start, stop))
    return windows


def idle_mean(t, signal, windows):
    charge = sum(integral(t, signal, start, stop) for start, stop in windows)
    return charge / sum(stop - start for start, stop in windows)


def leakage(data, cycles, thresholds=DEFAULT):
    """Switch leakage and VDD current over the idle part of the cycles."""
    t = vector(data, "time")
    windows = idle_windows(cycles, thresholds)
    return {"leak_mp_na": idle_mean(t, np.abs(vector(data, "imp")), windows) * 1e9,
            "leak_mn_na": idle_mean(t, np.abs(vector(data, "imn")), windows) * 1e9,
            "idle_na":    idle_mean(t, vector(data, "ivdd"), windows) * 1e9}


def device_voltages(data):
    lx = vector(data, "lx")
    pairs = (("vdg_mn_v",   vector(data, "ng")),
             ("vds_mn_v",   0.0),
             ("vdg_mp_v",   vector(data, "pg")),
             ("vds_mp_v",   vector(data, "vout")),
             ("vdg_damp_v", vector(data, "dampg")),
             ("vds_damp_v", vector(data, "vin")))
    return {name: float(np.max(np.abs(lx - other))) for name, other in pairs}


def overshoot(data, start, stop):
    """Highest excursion of LX above VOUT in [start, stop]."""
    t = vector(data, "time")
    part = window(t, start, stop)
    lx, vout = vector(data, "lx")[part], vector(data, "vout")[part]
    if not lx.size:
        raise MeasureError(f"no samples from {start:.6g} s to {stop:.6g} s")
    return float(np.max(lx - vout))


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

    lock = lock_cycle(cycles)
    if lock > count:
        after = cycles[-thresholds.fallback_cycles:]
        log.append(f"LOCK never high within {count} cycles")
        log.append(f"figures taken over the last {len(after)} complete cycles")
    else:
        after = cycles[lock - 1:]
        log.append(f"lock at cycle {lock} of {count}, from the LOCK pin")

    for cycle in after:
        if cycle.problem is not None:
            raise MeasureError(f"cycle {cycle.index}: {cycle.problem}")
        if cycle.izcs is None or cycle.dead is None:
            raise MeasureError(f"cycle {cycle.index} after lock has no "
                               f"complete MN and MP pulse")
    currents = [cycle.izcs for cycle in after]
    errors = [cycle.dead.error for cycle in after]

    figures = [("lock_cycles", lock),
               ("izcs_ma",     lowest(currents) * 1e3),
               ("izcs_ma",     highest(currents) * 1e3),
               ("dterr_ns",    lowest(errors) * 1e9),
               ("dterr_ns",    highest(errors) * 1e9),
               ("lx_over_v",   overshoot(data, after[0].start, cycles[-1].stop))]
    figures += power(data, after[0].start, cycles[-1].stop).items()
    figures += leakage(data, after, thresholds).items()
    figures += device_voltages(data).items()

    for name, value in figures:
        if not np.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return figures
