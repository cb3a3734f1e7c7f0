# ============================================================================
# synthetic.py  piecewise-linear waveforms with known edges
# ============================================================================

import numpy as np

VOUT   = 1.8
VIN    = 0.1
PERIOD = 20e-6
EDGE   = 0.4e-9
NS     = 1e-9


# ----------------------------------------------------------------------------
# Building blocks
# ----------------------------------------------------------------------------

def pulses(spans, low, high, edge=EDGE):
    """Breakpoints of trapezoid pulses whose mid-level crossings are the spans."""
    times, values = [], []
    for begin, end in spans:
        times += [begin - edge / 2, begin + edge / 2, end - edge / 2, end + edge / 2]
        values += [low, high, high, low]
    return times, values


def grid(stop, breakpoints, fine=(), coarse=50e-9, step=20e-12):
    """Coarse grid, every breakpoint, and fine steps over each fine window."""
    parts = [np.arange(0.0, stop, coarse), [stop], breakpoints]
    parts += [np.arange(begin, end, step) for begin, end in fine]
    t = np.unique(np.concatenate(parts))
    return t[(t >= 0) & (t <= stop)]


def sample(t, times, values, before):
    """Piecewise-linear waveform, value before the first breakpoint given."""
    if not len(times):
        return np.full_like(t, before)
    return np.interp(t, [0.0] + list(times), [before] + list(values))


# ----------------------------------------------------------------------------
# One MN turn-off and MP gate-on
# ----------------------------------------------------------------------------

def ramp_conduction(gate_on, vout=VOUT, vthp=0.35, edge=EDGE):
    """Time at which a linear pg fall passes vout - vthp."""
    return gate_on - edge / 2 + edge * vthp / vout


def lx_edge(natural, mn_off, gate_on, vout=VOUT, forced=0.2 * NS, clamp=0.4):
    """LX breakpoints and the natural crossing of vout.

    natural(s) gives LX s seconds after MN turn-off until MP conducts, after
    which MP pulls LX to vout within forced seconds. Before MP conducts LX
    is held at vout + clamp by the body diode.
    """
    conducts = ramp_conduction(gate_on, vout)
    steps = np.arange(0.0, conducts - mn_off, 5e-12)
    rise = np.minimum(natural(steps), vout + clamp)
    times = list(mn_off + steps) + [conducts, conducts + forced]
    values = list(rise) + [min(natural(conducts - mn_off), vout + clamp), vout]
    return times, values


def edge_run(natural, crossing, dterr, vout=VOUT, mn_off=10 * NS,
             stop=60 * NS, step=10e-12):
    """Single-edge raw data with MP gating on dterr after crossing."""
    gate_on = crossing + dterr
    t = np.unique(np.concatenate((np.arange(0.0, stop, step), [stop])))

    ng_times, ng_values = pulses([(0.0, mn_off)], 0.0, vout, edge=0.2 * NS)
    pg_times, pg_values = pulses([(gate_on, gate_on + 40 * NS)], vout, 0.0)
    lx_times, lx_values = lx_edge(natural, mn_off, gate_on, vout)
    return {"time": t,
            "lx":   sample(t, lx_times, lx_values, 0.0),
            "vout": np.full_like(t, vout),
            "vdd":  np.full_like(t, vout),
            "pg":   sample(t, pg_times, pg_values, vout),
            "ng":   sample(t, ng_times[2:], ng_values[2:], vout)}


def sine_rise(amplitude, quarter):
    return lambda s: amplitude * np.sin(0.5 * np.pi * np.asarray(s) / quarter)


def sine_crossing(amplitude, quarter, mn_off, vout=VOUT):
    return mn_off + np.arcsin(vout / amplitude) / (0.5 * np.pi) * quarter


# ----------------------------------------------------------------------------
# Whole converter run
# ----------------------------------------------------------------------------

def converter_run(cycles, vout=VOUT, vin=VIN, slope=1.0 / NS, iout=0.5e-3,
                  ivdd=1.0e-6, leak_mp=2e-9, leak_mn=5e-9):
    """Converter raw data and clock edges from one dict per cycle.

    Each cycle holds izcs (A), dterr (s), code and lock. An izcs of None
    leaves MP off and mn=False leaves MN off as well.
    """
    enable = 5e-6
    starts = [10e-6 + k * PERIOD for k in range(len(cycles) + 1)]
    stop = starts[-1] + 1e-6

    clk = pulses([(start, start + PERIOD / 2) for start in starts], 0.0, vout,
                 edge=1 * NS)
    en = ([enable - 1 * NS, enable + 1 * NS], [0.0, vout])
    ng, pg, lx, il, imp, imn = ([], []), ([], []), ([], []), ([], []), ([], []), ([], [])
    bits = [([], []) for _ in range(7)]
    fine = []

    for cycle, start in zip(cycles, starts):
        mn_off = start + 1e-6
        crossing = mn_off + vout / slope
        fine += [(start - 2 * NS, start + 5 * NS), (mn_off - 2 * NS, mn_off + 8 * NS)]

        # Controller outputs change 3 ns after the clock edge
        word = [(cycle["code"] >> bit) & 1 for bit in range(6)] + [cycle["lock"]]
        for bit, level in enumerate(word):
            bits[bit][0].extend([start + 2.5 * NS, start + 3.5 * NS])
            bits[bit][1].extend([bits[bit][1][-1] if bits[bit][1] else 0.0,
                                 level * vout])

        if not cycle.get("mn", True):
            continue
        add(ng, *pulses([(start + 2 * NS, mn_off)], 0.0, vout, edge=0.2 * NS))
        peak = vin * (mn_off - start) / 10e-6
        add(imn, [start + 1.8 * NS, start + 2 * NS, mn_off, mn_off + 0.2 * NS],
            [leak_mn, peak, peak, leak_mn])
        add(lx, [start + 2 * NS, start + 2.4 * NS], [vin, 0.0])

        if cycle["izcs"] is None:
            add(il, [start + 2 * NS, mn_off, mn_off + 200 * NS], [0.0, peak, 0.0])
            add(lx, [mn_off, mn_off + 5 * NS, mn_off + 200 * NS], [0.0, vin, vin])
            continue

        gate_on = crossing + cycle["dterr"]
        gate_off = gate_on + 100 * NS
        conducts = ramp_conduction(gate_on, vout)
        fine += [(gate_on - 2 * NS, gate_on + 2 * NS), (gate_off - 2 * NS, gate_off + 8 * NS)]
        add(pg, *pulses([(gate_on, gate_off)], vout, 0.0))
        add(il, [start + 2 * NS, mn_off, gate_off, gate_off + 5 * NS],
            [0.0, peak, cycle["izcs"], 0.0])
        add(imp, [gate_on, gate_on + 1 * NS, gate_off, gate_off + 1 * NS],
            [-leak_mp, peak, peak, -leak_mp])

        if cycle["dterr"] < 0:
            lx_top = slope * (conducts - mn_off)
            add(lx, [mn_off, conducts, conducts + 0.2 * NS], [0.0, lx_top, vout])
        else:
            clamp = vout + 0.4
            add(lx, [mn_off, mn_off + clamp / slope, conducts, conducts + 0.2 * NS],
                [0.0, clamp, clamp, vout])
        add(lx, [gate_off, gate_off + 5 * NS], [vout, vin])

    breakpoints = np.concatenate([np.asarray(pair[0]) for pair in
                                  (clk, en, ng, pg, lx, il, imp, imn, *bits)])
    t = grid(stop, breakpoints, fine)
    data = {"time":  t,
            "lx":    sample(t, *lx, vin),
            "vout":  np.full_like(t, vout),
            "vin":   np.full_like(t, vin),
            "vdd":   np.full_like(t, vout),
            "pg":    sample(t, *pg, vout),
            "ng":    sample(t, *ng, 0.0),
            "il":    sample(t, *il, 0.0),
            "iout":  np.full_like(t, iout),
            "ivdd":  np.full_like(t, ivdd),
            "clk":   sample(t, *clk, 0.0),
            "en":    sample(t, *en, 0.0),
            "lock":  sample(t, *bits[6], 0.0),
            "dampg": np.full_like(t, vin),
            "imp":   sample(t, *imp, -leak_mp),
            "imn":   sample(t, *imn, leak_mn)}
    for bit in range(6):
        data[f"code{bit}"] = sample(t, *bits[bit], 0.0)
    return data, starts


def add(pair, times, values):
    pair[0].extend(times)
    pair[1].extend(values)

