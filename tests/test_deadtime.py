# ============================================================================
# test_deadtime.py  dead-time error on single synthetic edges
# ============================================================================

import numpy as np
import pytest

import synthetic
from synthetic import NS, VOUT, edge_run, sine_crossing, sine_rise
from uluboost.deadtime import dead_time
from uluboost.dtedge import single_edge
from uluboost.waveform import MeasureError

MN_OFF    = 10 * NS
AMPLITUDE = 4.0
QUARTER   = 12 * NS


def quarter_sine_run(dterr):
    crossing = sine_crossing(AMPLITUDE, QUARTER, MN_OFF)
    return edge_run(sine_rise(AMPLITUDE, QUARTER), crossing, dterr), crossing


# ----------------------------------------------------------------------------
# Direct and extrapolated crossings
# ----------------------------------------------------------------------------

def test_late_pfet_uses_direct_crossing():
    data, crossing = quarter_sine_run(1.0 * NS)
    dead = single_edge(data)

    assert dead.method == "direct"
    assert dead.crossing == pytest.approx(crossing, abs=0.005 * NS)
    assert dead.error == pytest.approx(1.0 * NS, abs=0.01 * NS)


def test_early_pfet_is_not_hidden_by_forced_crossing():
    data, crossing = quarter_sine_run(-1.9 * NS)
    dead = single_edge(data)

    # MP forces LX through vout 0.2 ns after it conducts, which would read
    # as about -0.1 ns if that crossing were taken.
    forced = synthetic.ramp_conduction(dead.gate_on) + 0.2 * NS
    assert dead.gate_on - forced > -0.2 * NS
    assert dead.method == "quadratic"
    assert dead.error == pytest.approx(-1.9 * NS, abs=0.15 * NS)


def test_slightly_early_pfet():
    data, _ = quarter_sine_run(-0.5 * NS)
    assert single_edge(data).error == pytest.approx(-0.5 * NS, abs=0.05 * NS)


def test_linear_rise_extrapolates_exactly():
    slope = 0.8 / NS
    crossing = MN_OFF + VOUT / slope
    data = edge_run(lambda s: slope * np.asarray(s), crossing, -0.7 * NS)
    dead = single_edge(data)
    assert dead.error == pytest.approx(-0.7 * NS, abs=1e-3 * NS)


def test_conduction_threshold_is_vthp_below_vout():
    data, _ = quarter_sine_run(-1.0 * NS)
    dead = single_edge(data)
    expected = dead.gate_on - 0.2 * NS + 0.4 * NS * 0.35 / VOUT
    assert dead.conducts == pytest.approx(expected, abs=1e-3 * NS)


# ----------------------------------------------------------------------------
# Sparse samples and failures
# ----------------------------------------------------------------------------

def thin_rise(keep, thin_from=0.54 * NS, dterr=-0.8 * NS):
    """Linear LX rise with only the samples at the times in keep."""
    slope = 1.0 / NS
    crossing = MN_OFF + VOUT / slope
    data = edge_run(lambda s: slope * np.asarray(s), crossing, dterr)
    t = data["time"]
    conducts = synthetic.ramp_conduction(crossing + dterr)
    inside = (t > MN_OFF + thin_from) & (t <= conducts)
    chosen = np.isin(np.round(t / 1e-12), np.round(np.asarray(keep) / 1e-12))
    mask = ~inside | chosen
    return {name: values[mask] for name, values in data.items()}


def test_two_samples_use_a_line():
    data = thin_rise([MN_OFF + 0.7 * NS, MN_OFF + 0.8 * NS])
    dead = single_edge(data)
    assert dead.method == "linear"
    assert dead.error == pytest.approx(-0.8 * NS, abs=0.01 * NS)


def test_one_sample_above_floor_uses_low_floor():
    data = thin_rise([MN_OFF + 0.7 * NS])
    dead = single_edge(data)
    assert dead.method == "linear from low floor"
    assert dead.error == pytest.approx(-0.8 * NS, abs=0.01 * NS)


def test_conduction_below_floor_uses_low_floor():
    # MP conducts with LX at about 0.25 vout, below the usual floor.
    data = thin_rise([], thin_from=60 * NS, dterr=-1.2 * NS)
    dead = single_edge(data)
    assert at_conduction(data, dead) < 0.3 * VOUT
    assert dead.method == "linear from low floor"
    assert dead.error == pytest.approx(-1.2 * NS, abs=0.01 * NS)


def test_low_floor_line_reads_an_accelerating_rise_early():
    # LX speeds up as the junction capacitance falls, so a line from low
    # down reaches vout late and the dead time reads early.
    linear, square = 0.8 / NS, 0.3 / NS**2
    reach = (-0.8 + np.sqrt(0.8**2 + 4 * 0.3 * VOUT)) / (2 * 0.3) * NS
    natural = lambda s: linear * np.asarray(s) + square * np.asarray(s)**2
    data = edge_run(natural, MN_OFF + reach, -1.1 * NS)
    dead = single_edge(data)
    assert dead.method == "linear from low floor"
    assert -1.6 * NS < dead.error < -1.1 * NS


def test_gate_swing_bend_uses_a_line():
    # The MP gate swing bends LX down just before conduction, so the
    # parabola through the window stays below vout.
    slope, bend = 2.0 / NS, 2.0 / NS**2
    natural = lambda s: (slope * np.asarray(s)
                         - bend * np.maximum(np.asarray(s) - 0.4 * NS, 0.0)**2)
    data = edge_run(natural, MN_OFF + VOUT / slope, -0.2 * NS)
    dead = single_edge(data)
    assert dead.method == "linear after quadratic"
    assert -0.35 * NS < dead.error < -0.15 * NS


def test_one_sample_fails():
    data = thin_rise([MN_OFF + 0.7 * NS], thin_from=0.0)
    with pytest.raises(MeasureError, match="too few"):
        single_edge(data)


def at_conduction(data, dead):
    return float(np.interp(dead.conducts, data["time"], data["lx"]))


def test_rise_that_never_reaches_vout_fails():
    # LX tops out at 1.5 V, so no fit can cross vout ahead.
    data = edge_run(sine_rise(1.5, 5 * NS), MN_OFF + 5 * NS, -0.6 * NS)
    with pytest.raises(MeasureError, match="does not reach vout"):
        single_edge(data)


def test_no_gate_on_gives_none():
    data, _ = quarter_sine_run(1.0 * NS)
    data["pg"] = np.full_like(data["time"], VOUT)
    t = data["time"]
    assert dead_time(t, data["lx"], data["vout"], data["pg"], MN_OFF, t[-1]) is None
    with pytest.raises(MeasureError, match="never gates on"):
        single_edge(data)


def test_no_mn_turn_off_fails():
    data, _ = quarter_sine_run(1.0 * NS)
    data["ng"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="ng never falls"):
        single_edge(data)
