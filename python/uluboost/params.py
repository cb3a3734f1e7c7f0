# ============================================================================
# params.py  block simulations that parameterise the cycle model
# ============================================================================

import os
import sys

from .dtedge import PACKAGE, decoder
from .measure import command, ngspice, run_folder
from .waveform import MeasureError, at, first_crossing, integral, vector

CYCLE_BODY   = "benches/params_cycle.inc"
SWITCH_BODY  = "benches/params_switch.inc"

VIN          = 0.1        # V
TSTART       = 21e-6      # s, first NON rising edge
PERIOD       = 20e-6      # s
CODE_LEAD    = 0.8e-6     # s, code and legs step before NON
CHARGE_LEAD  = 0.3e-6     # s, charge counted from before NON
IDLE_START   = 10e-6      # s after NON
IDLE_STOP    = 19e-6      # s after NON
SUPPLY_SLACK = 0.01       # fraction of SIGNOFF_VDD
RISE_LOW     = 0.1        # fraction of VOUT
RISE_HIGH    = 0.5        # fraction of VOUT

CHARGE_CODES = (2, 8, 24, 38)
ONTIME_CODES = (0, 63)
REFERENCE    = 24
LEGS         = 7
CODE_BITS    = 6

BLOCKS = ("bias", "seq", "nsw", "dly", "tmr", "cmp", "damp")

# key, printed name, scale to the printed unit
FIGURES = [("cx",      "cx_pf",       1e12),
           ("ron_n",   "ron_n_ohm",   1.0),
           ("ron_p",   "ron_p_ohm",   1.0),
           ("vdiode",  "vdiode_v",    1.0),
           ("tn_off",  "tn_off_ns",   1e9)]
FIGURES += [(f"tdead_{legs}", f"tdead_{legs}_ns", 1e9) for legs in range(LEGS + 1)]
FIGURES += [(f"ton_{code}", f"ton_{code}_ns", 1e9) for code in ONTIME_CODES]
FIGURES += [("tcmp", "tcmp_ns", 1e9)]
FIGURES += [(f"qvdd_{code}", f"qvdd_{code}_pc", 1e12) for code in CHARGE_CODES]
FIGURES += [(f"qvout_{code}", f"qvout_{code}_pc", 1e12) for code in CHARGE_CODES]
FIGURES += [("iq",      "iq_na",       1e9),
            ("ileak_p", "ileak_p_na",  1e9),
            ("ileak_n", "ileak_n_na",  1e9)]
KEYS = [key for key, _, _ in FIGURES]


# ----------------------------------------------------------------------------
# Cycle schedule
# ----------------------------------------------------------------------------

def schedule(legs):
    """(code, legs, charge) of each cycle, in the order they run.

    The charge codes run with their decoder legs. The on-time codes, and
    code REFERENCE as often as needed, take the leg counts still missing,
    so that every count from 0 to LEGS runs once.
    """
    cycles = [(code, legs(code), True) for code in CHARGE_CODES]
    missing = sorted(set(range(LEGS + 1)) - {count for _, count, _ in cycles})
    for code in ONTIME_CODES:
        count = legs(code)
        if count in missing or not missing:
            missing = [other for other in missing if other != count]
        else:
            count = missing.pop(0)
        cycles.append((code, count, False))
    cycles += [(REFERENCE, count, False) for count in missing]
    return sorted(cycles)


def stimulus(name, levels):
    """PWL source, 1 kohm and kit inverter for one logic input, level per cycle."""
    points = [f"0 {'0' if levels[0] else '{vdd}'}"]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        time = TSTART + index * PERIOD - CODE_LEAD
        before, after = ("{vdd}", "0") if levels[index] else ("0", "{vdd}")
        points += [f"{time:.9g} {before}", f"{time + 1e-9:.9g} {after}"]
    return [f"v{name} {name}s 0 pwl({' '.join(points)})",
            f"r{name} {name}s {name}i 1k",
            f"xi{name} {name}i 0 0 vdrv vdrv {name} sky130_fd_sc_hd__inv_2"]


def code_sources(cycles):
    lines = []
    for bit in reversed(range(CODE_BITS)):
        lines += stimulus(f"code{bit}", [code >> bit & 1 for code, _, _ in cycles])
    for leg in reversed(range(LEGS)):
        lines += stimulus(f"sw{leg}", [int(legs > leg) for _, legs, _ in cycles])
    return lines


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck(root, header, netlist, title, body, extra, name):
    text = open(os.path.join(root, body)).read().replace("$ROOT", root)
    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}",
             *extra,
             text,
             ".control",
             "set num_threads=1",
             "run",
             "rusage tranpoints",
             f"write {name}.raw",
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


def simulate(folder, name, text):
    """Run one deck in folder; its raw data and time points."""
    return ngspice(folder, name, text)


def edge(t, y, level, rising, start, stop, what):
    time = first_crossing(t, y, level, rising, start, stop)
    if time is None:
        raise MeasureError(f"{what} not found from {start:.9g} s to {stop:.9g} s")
    return time


def cycle_timing(t, waves, start, stop):
    """MN off, MP gate-on and gate-off, and the strobe of the cycle whose
    NON rises at start."""
    half = 0.5 * waves["vdd"]
    mn_off = edge(t, waves["ng"], half, False, start, stop, "ng falling")
    gate_on = edge(t, waves["pg"], half, False, mn_off, stop, "pg falling")
    gate_off = edge(t, waves["pg"], half, True, gate_on, stop, "pg rising")
    strobe = edge(t, waves["strobe"], half, True, gate_off, stop, "strobe rising")
    return {"mn_off": mn_off, "gate_on": gate_on, "gate_off": gate_off,
            "strobe": strobe}


def rise_start(t, lx, vout, mn_off, stop):
    """Start of the LX rise after MN turn-off.

    A line through the LX crossings of RISE_LOW and RISE_HIGH of VOUT is
    taken back to the LX level at MN turn-off.
    """
    level = at(t, vout, mn_off)
    low = edge(t, lx, RISE_LOW * vout, True, mn_off, stop,
               f"LX rising through {RISE_LOW:g} VOUT")
    high = edge(t, lx, RISE_HIGH * vout, True, low, stop,
                f"LX rising through {RISE_HIGH:g} VOUT")
    slope = (RISE_HIGH - RISE_LOW) * level / (high - low)
    return low - (RISE_LOW * level - at(t, lx, mn_off)) / slope


def excess_charge(t, current, start):
    """Charge of one cycle above its own idle current, and that current.

    The cycle is counted from CHARGE_LEAD before NON to the start of its idle
    part, and the idle current is the mean over the idle part.
    """
    idle = integral(t, current, start + IDLE_START, start + IDLE_STOP)
    idle /= IDLE_STOP - IDLE_START
    begin, end = start - CHARGE_LEAD, start + IDLE_START
    return integral(t, current, begin, end) - idle * (end - begin), idle


def cycle_starts(t, non, vdd, count):
    starts = []
    half = 0.5 * vdd
    time = first_crossing(t, non, half, True)
    while time is not None:
        starts.append(time)
        time = first_crossing(t, non, half, True, start=time + 0.5 * PERIOD)
    if len(starts) != count:
        raise MeasureError(f"{len(starts)} NON pulses, {count} expected")
    if starts[-1] + IDLE_STOP > t[-1]:
        raise MeasureError("the run ends before the idle part of its last cycle")
    return starts


def cycle_values(data, cycles, log):
    t = vector(data, "time")
    waves = {name: vector(data, name) for name in ("vdd", "vout", "lx", "ng",
                                                    "pg", "strobe")}
    inductor = vector(data, "vil")
    supply = vector(data, "vivdd")
    drivers = vector(data, "vipsw")
    blocks = {block: vector(data, f"vi{block}") for block in BLOCKS}
    starts = cycle_starts(t, vector(data, "non"), waves["vdd"], len(cycles))

    values, idle = {}, []
    for (code, legs, charge), start in zip(cycles, starts):
        label = f"code {code:2d} legs {legs}"
        try:
            edges = cycle_timing(t, waves, start, start + IDLE_START)
            # tn_off is read from the LX rise, not from MN's drain current.
            # The channel current collapses with LX before ng reaches VDD/2,
            # and the drain terminal current levels off near half of the
            # inductor current because MN holds about half of Cx. Only with
            # no legs does MP stay off until LX has passed VOUT.
            if legs == 0:
                values["tn_off"] = rise_start(t, waves["lx"], waves["vout"],
                                              edges["mn_off"], edges["gate_on"])
                values["tn_off"] -= edges["mn_off"]
        except MeasureError as error:
            raise MeasureError(f"{label}: {error}") from None
        dead = edges["gate_on"] - edges["mn_off"]
        ontime = edges["gate_off"] - edges["gate_on"]
        strobe = edges["strobe"] - edges["gate_off"]
        qvdd, iq = excess_charge(t, supply, start)
        qvout, _ = excess_charge(t, drivers, start)
        idle.append(iq)
        log.append(f"{label}  NON {start * 1e6:.4f} us  IL "
                   f"{at(t, inductor, edges['mn_off']) * 1e3:.3f} mA  dead "
                   f"{dead * 1e9:.4f} ns  on {ontime * 1e9:.4f} ns  strobe "
                   f"{strobe * 1e9:.4f} ns  qvdd {qvdd * 1e12:.4f} pC  qvout "
                   f"{qvout * 1e12:.4f} pC  idle {iq * 1e9:.2f} nA")

        values.setdefault(f"tdead_{legs}", dead)
        if code in ONTIME_CODES:
            values[f"ton_{code}"] = ontime
        if not charge:
            continue
        values[f"qvdd_{code}"] = qvdd
        values[f"qvout_{code}"] = qvout
        split = "  ".join(f"{block} {excess_charge(t, current, start)[0] * 1e12:.3f}"
                          for block, current in blocks.items())
        log.append(f"{label}  charge by block (pC)  {split}")
        if code == REFERENCE:
            values["tcmp"] = strobe
    values["iq"] = sum(idle) / len(idle)
    return values


def final(data, name):
    return float(vector(data, name)[-1])


def switch_values(data, log):
    vout = final(data, "vout")
    states = (("nga", True, "MN gate of the on-resistance copy"),
              ("ngb", False, "MN gate of the leakage copy"),
              ("pgc", False, "MP gate of the on-resistance copy"),
              ("pgd", True, "MP gate of the diode copy"),
              ("pge", True, "MP gate of the leakage copy"),
              ("ngf", False, "MN gate of the Cx copy"),
              ("pgf", True, "MP gate of the Cx copy"))
    for name, high, what in states:
        level = final(data, name) / vout
        if (level < 0.95) if high else (level > 0.05):
            raise MeasureError(f"{what} sits at {level:.3f} of VOUT")

    t = vector(data, "time")
    lx = vector(data, "lxcf")
    swing = float(lx[-1] - lx[0])
    if abs(swing - vout) > SUPPLY_SLACK * vout:
        raise MeasureError(f"LX ramp of the Cx copy reached {swing:.4f} V, "
                           f"not VOUT {vout:.4f} V")

    currents = {name: final(data, f"vim{name}") for name in "abcd"}
    log.append("switch currents (mA)  " + "  ".join(
        f"{name} {value * 1e3:.4f}" for name, value in currents.items()))
    return {"cx":      integral(t, vector(data, "vimf"), t[0], t[-1]) / swing,
            "ron_n":   final(data, "lxa") / currents["a"],
            "ron_p":   (final(data, "lxc") - vout) / currents["c"],
            "vdiode":  final(data, "lxd") - vout,
            "ileak_p": -final(data, "vime"),
            "ileak_n": final(data, "vimb")}


def check_supply(data, corner_vdd):
    level = float(vector(data, "vdd")[-1])
    if abs(level - corner_vdd) > SUPPLY_SLACK * corner_vdd:
        raise MeasureError(f"VDD of the run is {level:.4f} V, the corner's "
                           f"{corner_vdd:.4f} V")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run(environment, folder, log, root=None):
    """Parameters in SI units and the time points of both decks."""
    try:
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        corner_vdd = float(environment["SIGNOFF_VDD"])
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set") from None
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']!r} "
                           f"is not a number") from None
    root = root or os.getcwd()
    cycles = schedule(decoder(open(os.path.join(root, PACKAGE)).read()))

    extra = [f".param vin={VIN:g} tstart={TSTART:g} period={PERIOD:g} "
             f"cycles={len(cycles)}", *code_sources(cycles)]
    text = deck(root, header, netlist, "params_cycle  locked cycles for the "
                "model parameters", CYCLE_BODY, extra, "cycle")
    data, cycle_points = simulate(folder, "cycle", text)
    check_supply(data, corner_vdd)
    values = cycle_values(data, cycles, log)

    text = deck(root, header, netlist, "params_switch  switch resistances, "
                "diode, leakage and Cx", SWITCH_BODY, [f".param vin={VIN:g}"],
                "switch")
    data, switch_points = simulate(folder, "switch", text)
    check_supply(data, corner_vdd)
    values.update(switch_values(data, log))

    log.append(f"time points  cycle {cycle_points}  switch {switch_points}")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return {key: values[key] for key in KEYS}, cycle_points + switch_points


def extract(environment, folder, log):
    return run(environment, folder, log)[0]


def bench(environment, root, log):
    values, points = run(environment, run_folder(environment), log, root)
    return ([(name, values[key] * scale) for key, name, scale in FIGURES]
            + [("points", points)])


def main():
    return command("params", bench)


if __name__ == "__main__":
    sys.exit(main())
