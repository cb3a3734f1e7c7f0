# ============================================================================
# test_modes.py  gate-drive rule checks on planted faults
# ============================================================================

import numpy as np
import pytest

from synthetic import NS, VOUT, grid, pulses, sample
from uluboost import modes

US     = 1e-6
STARTS = [1.5 * US + k * 2 * US for k in range(5)]
STOP   = 14 * US


def mode_run(non=None, ng=None, pg=None, run=((1 * US, 11.5 * US),)):
    """Five clean cycles unless a span list is replaced."""
    non = [(start, start + 1 * US) for start in STARTS] if non is None else non
    ng = [(start + 1 * NS, start + 1 * US + 1 * NS) for start in STARTS] if ng is None else ng
    pg = [(start + 1 * US + 5 * NS, start + 1 * US + 105 * NS)
          for start in STARTS] if pg is None else pg

    waves = {"non": pulses(non, 0.0, VOUT, edge=0.1 * NS),
             "ng":  pulses(ng, 0.0, VOUT, edge=0.1 * NS),
             "pg":  pulses(pg, VOUT, 0.0, edge=0.1 * NS),
             "run": pulses(run, 0.0, VOUT, edge=1 * NS)}
    breakpoints = np.concatenate([times for times, _ in waves.values()])
    fine = [(point - 1 * NS, point + 1 * NS) for point in breakpoints]
    t = grid(STOP, breakpoints, fine, coarse=5 * NS, step=10e-12)

    data = {"time": t, "vout": np.full_like(t, VOUT), "vdd": np.full_like(t, VOUT)}
    for name, (times, values) in waves.items():
        data[name] = sample(t, times, values, VOUT if name == "pg" else 0.0)
    return data


def found(data):
    log = []
    figures = modes.measure(data, log)
    assert figures[0][0] == "violations"
    assert figures[0][1] == len(log)
    return log


def replace_pg(index, span):
    spans = [(start + 1 * US + 5 * NS, start + 1 * US + 105 * NS) for start in STARTS]
    spans[index] = span
    return sorted(spans)


def replace_ng(index, span):
    spans = [(start + 1 * NS, start + 1 * US + 1 * NS) for start in STARTS]
    spans[index] = span
    return sorted(spans)


# ----------------------------------------------------------------------------
# Clean and near-miss runs
# ----------------------------------------------------------------------------

def test_clean_run_has_no_violations():
    assert found(mode_run()) == []


@pytest.mark.parametrize("data", [
    mode_run(pg=replace_pg(2, (STARTS[2] + 1 * US + 5 * NS, STARTS[2] + 1 * US + 295 * NS))),
    mode_run(ng=replace_ng(1, (STARTS[1] + 1 * NS, STARTS[1] + 0.96 * US))),
    mode_run(pg=replace_pg(3, (STARTS[3] + 1 * US + 1 * NS - 0.05 * NS,
                               STARTS[3] + 1 * US + 100 * NS))),
], ids=["mp_295ns", "ng_96_percent", "overlap_50ps"])
def test_near_misses_are_clean(data):
    assert found(data) == []


# ----------------------------------------------------------------------------
# Each rule planted once
# ----------------------------------------------------------------------------

def test_mp_on_while_stopped():
    spans = replace_pg(0, (STARTS[0] + 1 * US + 5 * NS, STARTS[0] + 1 * US + 105 * NS))
    log = found(mode_run(pg=spans + [(12 * US, 12.05 * US)]))
    assert len(log) == 1
    assert "MP on while run is low for 50.000 ns" in log[0]
    assert log[0].startswith("   12.000000 us")


def test_mp_on_too_long():
    log = found(mode_run(pg=replace_pg(2, (STARTS[2] + 1 * US + 5 * NS,
                                           STARTS[2] + 1 * US + 310 * NS))))
    assert len(log) == 1
    assert "MP on for 305.000 ns" in log[0]


def test_runt_mn_pulse():
    log = found(mode_run(ng=replace_ng(1, (STARTS[1] + 1 * NS, STARTS[1] + 0.9 * US))))
    assert len(log) == 1
    assert "runt ng pulse of 899.000 ns against NON of 1000.000 ns" in log[0]


def test_mn_pulse_without_non():
    ng = replace_ng(0, (STARTS[0] + 1 * NS, STARTS[0] + 1 * US + 1 * NS))
    log = found(mode_run(ng=sorted(ng + [(10.8 * US, 10.9 * US)])))
    assert len(log) == 1
    assert "with no NON pulse" in log[0]
    assert log[0].startswith("   10.800000 us")


def test_shoot_through():
    log = found(mode_run(pg=replace_pg(3, (STARTS[3] + 1 * US + 1 * NS - 0.3 * NS,
                                           STARTS[3] + 1 * US + 100 * NS))))
    assert len(log) == 1
    assert "MN and MP on together for 0.300 ns" in log[0]


def test_mp_held_on_after_stop_counts_twice():
    # One pulse that outlives run and lasts 1 us breaks two rules.
    pg = replace_pg(4, (11 * US, 12 * US))
    log = found(mode_run(pg=pg))
    assert len(log) == 2
