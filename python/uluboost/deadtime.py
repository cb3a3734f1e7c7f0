# ============================================================================
# deadtime.py  pFET gate-on against the unassisted LX crossing
# ============================================================================

from dataclasses import dataclass

import numpy as np

from .thresholds import DEFAULT
from .waveform import MeasureError, at, first_crossing, last_crossing


@dataclass(frozen=True)
class DeadTime:
    mn_off:   float
    gate_on:  float
    conducts: float
    crossing: float
    method:   str

    @property
    def error(self):
        return self.gate_on - self.crossing


def _just_after(time):
    return float(np.nextafter(time, np.inf))


def gate_on(t, pg, vout, start, stop):
    return first_crossing(t, pg, 0.5 * vout, rising=False, start=start, stop=stop)


def dead_time(t, lx, vout, pg, mn_off, stop, thresholds=DEFAULT):
    """Dead time after one MN turn-off, or None when MP never gates on.

    LX is read only up to the point where MP starts to conduct, because MP
    pulls LX to vout within a fraction of a nanosecond and would hide a pFET
    that closes early.
    """
    on = gate_on(t, pg, vout, mn_off, stop)
    if on is None:
        return None

    conducts = first_crossing(t, pg, vout - thresholds.vthp, rising=False,
                              start=mn_off, stop=_just_after(on))
    if conducts is None:
        raise MeasureError(f"pg at {on:.9g} s gated on without falling "
                           f"through vout - {thresholds.vthp} V after MN "
                           f"turn-off at {mn_off:.9g} s")

    # Direct crossing before MP conducts
    direct = first_crossing(t, lx, vout, rising=True, start=mn_off,
                            stop=_just_after(conducts))
    if direct is not None:
        return DeadTime(mn_off, on, conducts, direct, "direct")

    crossing, method = _extrapolate(t, lx, vout, mn_off, conducts, thresholds)
    return DeadTime(mn_off, on, conducts, crossing, method)


def _extrapolate(t, lx, vout, mn_off, conducts, thresholds):
    window = _fit_window(t, lx, vout, mn_off, conducts, thresholds.fit_floor)
    if window.size == 2:
        return _fit_crossing(t, lx, vout, window, conducts, 1)
    if window.size >= 3:
        try:
            return _fit_crossing(t, lx, vout, window, conducts, 2)
        except MeasureError:
            if not _still_rising(t, lx, window, conducts):
                raise

        # The MP gate swing bends LX down through the gate-drain capacitance
        # just before MP conducts, so the parabola can miss vout while LX
        # still rises at full speed. A line over the window then stands in.
        crossing, _ = _fit_crossing(t, lx, vout, window, conducts, 1)
        return crossing, "linear after quadratic"

    # MP conducts before LX is well up. A line from the low floor reads the
    # crossing up to 0.05 ns late, so the dead time reads early.
    low = _fit_window(t, lx, vout, mn_off, conducts, thresholds.fit_floor_low)
    if low.size < 2:
        raise MeasureError(f"{max(window.size, low.size)} LX sample(s) above "
                           f"{thresholds.fit_floor_low} * vout before MP "
                           f"conduction at {conducts:.9g} s, too few to "
                           f"extrapolate")
    crossing, _ = _fit_crossing(t, lx, vout, low, conducts, 1)
    return crossing, "linear from low floor"


def _still_rising(t, lx, window, conducts):
    """LX at conduction still rises at half its mean slope over the window or more."""
    x = (t[window] - conducts) * 1e9
    mean_slope = np.polyfit(x, lx[window], 1)[0]
    end_slope = np.polyval(np.polyder(np.polyfit(x, lx[window], 2)), 0.0)
    return mean_slope > 0 and end_slope >= 0.5 * mean_slope


def _fit_window(t, lx, vout, mn_off, conducts, fraction):
    floor = last_crossing(t, lx, fraction * vout, rising=True,
                          start=mn_off, stop=_just_after(conducts))
    if floor is None:
        return np.flatnonzero(np.zeros_like(t, dtype=bool))
    return np.flatnonzero((t >= floor) & (t <= conducts))


def _fit_crossing(t, lx, vout, window, conducts, degree):
    method = "quadratic" if degree == 2 else "linear"

    # Fit in nanoseconds about the conduction start to keep it well scaled.
    x = (t[window] - conducts) * 1e9
    coefficients = np.polyfit(x, lx[window], degree)
    target = np.zeros(degree + 1)
    target[-1] = at(t, vout, conducts)
    slope = np.polyder(coefficients)

    ahead = []
    for root in np.roots(coefficients - target):
        if abs(root.imag) > 1e-9:
            continue
        if root.real > x[0] and np.polyval(slope, root.real) > 0:
            ahead.append(root.real)
    if not ahead:
        raise MeasureError(f"{method} fit of LX from {t[window[0]]:.9g} s "
                           f"does not reach vout ahead of MP conduction at "
                           f"{conducts:.9g} s")
    return conducts + min(ahead) * 1e-9, method
