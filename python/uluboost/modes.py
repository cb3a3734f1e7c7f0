# ============================================================================
# modes.py  gate-drive rule checks of the modes bench
# ============================================================================

from .thresholds import DEFAULT
from .waveform import intersect, intervals, vector


def violations(data, thresholds=DEFAULT):
    """List of (time, text) for every rule broken."""
    t = vector(data, "time")
    vout, vdd = vector(data, "vout"), vector(data, "vdd")
    mp_on = intervals(t, vector(data, "pg"), 0.5 * vout, above=False)
    mn_on = intervals(t, vector(data, "ng"), 0.5 * vdd, above=True)
    non = intervals(t, vector(data, "non"), 0.5 * vdd, above=True)
    run_low = intervals(t, vector(data, "run"), 0.5 * vdd, above=False)
    found = []

    # MP while stopped
    for begin, end in intersect(mp_on, run_low):
        found.append((begin, f"MP on while run is low for "
                             f"{(end - begin) * 1e9:.3f} ns"))

    # MP on too long
    for begin, end in mp_on:
        if end - begin > thresholds.mp_on_limit:
            found.append((begin, f"MP on for {(end - begin) * 1e9:.3f} ns"))

    # MN pulse against NON
    for begin, end in mn_on:
        partners = [pulse for pulse in non if pulse[1] > begin and pulse[0] < end]
        if not partners:
            found.append((begin, f"ng pulse of {(end - begin) * 1e9:.3f} ns "
                                 f"with no NON pulse"))
            continue
        partner = max(partners,
                      key=lambda pulse: min(end, pulse[1]) - max(begin, pulse[0]))
        width, reference = end - begin, partner[1] - partner[0]
        if width < thresholds.runt_fraction * reference:
            found.append((begin, f"runt ng pulse of {width * 1e9:.3f} ns "
                                 f"against NON of {reference * 1e9:.3f} ns"))

    # Shoot-through
    for begin, end in intersect(mn_on, mp_on):
        if end - begin > thresholds.overlap_limit:
            found.append((begin, f"MN and MP on together for "
                                 f"{(end - begin) * 1e9:.3f} ns"))

    return sorted(found)


def measure(data, log, thresholds=DEFAULT):
    found = violations(data, thresholds)
    log.extend(f"{time * 1e6:12.6f} us  {text}" for time, text in found)
    return [("violations", len(found))]
