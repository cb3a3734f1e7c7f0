# ============================================================================
# test_converter.py  cycles, lock, extremes and power of the converter bench
# ============================================================================

import numpy as np
import pytest

from synthetic import NS, VIN, VOUT, converter_run
from uluboost import converter
from uluboost.converter import highest, lock_from_flags, lowest
from uluboost.waveform import MeasureError

MA = 1e-3


def cycle(izcs_ma, dterr_ns=0.3, code=20, lock=1):
    return {"izcs": None if izcs_ma is None else izcs_ma * MA,
            "dterr": dterr_ns * NS, "code": code, "lock": lock}


def figures(data):
    log = []
    values = {}
    for name, value in converter.measure(data, log):
        values.setdefault(name, []).append(value)
    return values, log


# ----------------------------------------------------------------------------
# Extremes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, low, high", [
    ([-0.3, 0.9], -0.3, 0.9),
    ([0.9, -0.3], -0.3, 0.9),
    ([-1.2, 0.4], -1.2, 0.4),
    ([0.4, -1.2], -1.2, 0.4),
    ([0.2, -0.5, 0.7, 0.1], -0.5, 0.7),
])
def test_extremes_in_both_orders(values, low, high):
    assert lowest(values) == low
    assert highest(values) == high


def test_extremes_of_nothing_fail():
    with pytest.raises(MeasureError):
        lowest([])


# ----------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("flags, expected", [
    ([1] * 14, 1),
    ([0] * 5 + [1] * 9, 6),
    ([0] * 11 + [1] * 3, 12),
    ([0] * 13 + [1], 14),
    ([0] * 14, 15),
])
def test_lock_cycle(flags, expected):
    assert lock_from_flags(flags) == expected


@pytest.mark.parametrize("flags", [
    [0] * 3 + [1] * 5 + [0] + [1] * 5,
    [0] * 3 + [1] * 10 + [0],
    [1, 0] + [1] * 12,
])
def test_lock_that_falls_again_fails(flags):
    with pytest.raises(MeasureError, match="LOCK fell"):
        lock_from_flags(flags)


# ----------------------------------------------------------------------------
# Whole runs
# ----------------------------------------------------------------------------

def locked_sequence():
    """Binary search misses for three cycles, then tracks with a spread."""
    spread = [(0.5, 1.2), (-0.3, 0.4), (0.1, -0.6), (0.6, 0.9), (-0.2, 0.2),
              (0.4, -0.8), (0.0, 0.5), (0.3, 0.1), (-0.5, 0.7), (0.2, -0.1),
              (0.1, 0.3)]
    cycles = [cycle(None, lock=0, code=32), cycle(3.0, 1.5, 16, 0),
              cycle(-1.2, -0.9, 24, 0)]
    cycles += [cycle(izcs, dterr, 20 + index % 2) for index, (izcs, dterr)
               in enumerate(spread)]
    return cycles


def test_locked_run_figures():
    cycles = locked_sequence()
    data, starts = converter_run(cycles)
    values, log = figures(data)

    assert values["lock_cycles"] == [4]
    assert values["izcs_ma"] == pytest.approx([-0.5, 0.6], abs=1e-6)
    assert values["dterr_ns"] == pytest.approx([-0.8, 1.2], abs=1e-3)
    assert values["leak_mp_na"] == pytest.approx([2.0], rel=1e-9)
    assert values["leak_mn_na"] == pytest.approx([5.0], rel=1e-9)
    assert values["vin_mv"] == pytest.approx([VIN * 1e3], rel=1e-12)
    assert values["pvdd_uw"] == pytest.approx([VOUT * 1.0], rel=1e-12)
    assert values["pctrl_uw"] == pytest.approx(
        [values["pvdd_uw"][0] + values["pdrv_uw"][0]], rel=1e-12)
    assert values["idle_na"] == pytest.approx([1000.0], rel=1e-9)
    assert values["pnet_uw"] == pytest.approx([VOUT * 500.0 - VOUT * 1.0], rel=1e-12)

    # Input power from the breakpoints of the inductor current
    charge = 0.0
    for item, start in zip(cycles[3:], starts[3:]):
        mn_off = start + 1e-6
        peak = VIN * (mn_off - start) / 10e-6
        gate_off = mn_off + VOUT * NS + item["dterr"] + 100 * NS
        charge += 0.5 * peak * (mn_off - start - 2 * NS)
        charge += 0.5 * (peak + item["izcs"]) * (gate_off - mn_off)
        charge += 0.5 * item["izcs"] * 5 * NS
    pin = VIN * charge / (starts[-1] - starts[3])
    assert values["pin_uw"] == pytest.approx([pin * 1e6], rel=1e-6)
    assert values["eff_pct"] == pytest.approx(
        [100 * (VOUT * 499e-6) / pin], rel=1e-6)

    assert len([line for line in log if line.startswith("cycle ")]) == 14
    assert "lock at cycle 4 of 14, from the LOCK pin" in log


def test_cycle_log_reads_code_and_lock():
    data, _ = converter_run(locked_sequence())
    cycles = converter.analyse_cycles(data)

    assert [item.code for item in cycles[:5]] == ["100000", "010000", "011000",
                                                  "010100", "010101"]
    assert [item.lock for item in cycles[:5]] == [0, 0, 0, 1, 1]
    assert cycles[0].izcs is None and cycles[0].dead is None
    assert "izcs none  dterr none" in cycles[0].describe()
    assert cycles[1].izcs == pytest.approx(3.0 * MA, abs=1e-9)


def test_turn_off_current_follows_a_ramp():
    cycles = locked_sequence()
    data, starts = converter_run(cycles)
    data["il"] = 50.0 * (data["time"] - 10e-6)
    measured = converter.analyse_cycles(data)

    for item, result, start in zip(cycles[1:], measured[1:], starts[1:]):
        gate_off = start + 1e-6 + VOUT * NS + item["dterr"] + 100 * NS
        assert result.gate_off == pytest.approx(gate_off, abs=1e-15)
        assert result.izcs == pytest.approx(50.0 * (gate_off - 10e-6), rel=1e-9)


def test_late_miss_with_lock_high_is_reported():
    cycles = locked_sequence()
    cycles[10] = cycle(-0.95)
    values, _ = figures(converter_run(cycles)[0])
    assert values["lock_cycles"] == [4]
    assert values["izcs_ma"] == pytest.approx([-0.95, 0.6], abs=1e-6)
    assert values["izcs_ma"][0] < -0.8


def test_late_miss_in_the_other_direction():
    cycles = locked_sequence()
    cycles[12] = cycle(0.95, dterr_ns=-0.7)
    values, _ = figures(converter_run(cycles)[0])
    assert values["izcs_ma"] == pytest.approx([-0.5, 0.95], abs=1e-6)
    assert values["dterr_ns"] == pytest.approx([-0.8, 1.2], abs=1e-3)


def test_current_is_judged_from_the_lock_pin_on():
    cycles = locked_sequence()
    cycles[2] = cycle(-1.2, -0.9, 24, lock=1)
    values, _ = figures(converter_run(cycles)[0])
    assert values["lock_cycles"] == [3]
    assert values["izcs_ma"] == pytest.approx([-1.2, 0.6], abs=1e-6)
    assert values["dterr_ns"] == pytest.approx([-0.9, 1.2], abs=1e-3)


def test_lock_dropping_after_lock_fails_the_run():
    cycles = locked_sequence()
    cycles[9] = cycle(0.1, lock=0)
    with pytest.raises(MeasureError, match="LOCK fell in cycle 10"):
        figures(converter_run(cycles)[0])


def test_missing_mn_pulse_after_lock_fails_the_run():
    cycles = locked_sequence()
    cycles[6] = dict(cycle(0.1), mn=False)
    with pytest.raises(MeasureError, match="cycle 7 after lock"):
        figures(converter_run(cycles)[0])


def test_missing_mp_pulse_after_lock_fails_the_run():
    cycles = locked_sequence()
    cycles[8] = cycle(None)
    with pytest.raises(MeasureError, match="cycle 9 after lock"):
        figures(converter_run(cycles)[0])


def test_run_that_never_locks():
    cycles = [dict(item, lock=0) for item in locked_sequence()]
    cycles[-1] = cycle(-1.1, 0.4, lock=0)
    values, log = figures(converter_run(cycles)[0])

    assert values["lock_cycles"] == [15]
    assert "LOCK never high within 14 cycles" in log
    assert values["izcs_ma"] == pytest.approx([-1.1, 0.3], abs=1e-6)
    assert values["dterr_ns"] == pytest.approx([-0.1, 0.7], abs=1e-3)


def test_too_few_cycles_are_refused():
    with pytest.raises(MeasureError, match="12 complete cycles"):
        figures(converter_run([cycle(0.1)] * 12)[0])


def test_missing_vector_is_refused():
    data, _ = converter_run(locked_sequence())
    del data["ivdd"]
    with pytest.raises(MeasureError, match="missing vector ivdd"):
        figures(data)


def test_nan_in_a_figure_is_refused():
    data, starts = converter_run(locked_sequence())
    idle = np.flatnonzero(data["time"] > starts[8] + 12e-6)[0]
    data["imn"][idle] = np.inf
    with pytest.raises(MeasureError, match="leak_mn_na"):
        figures(data)


# ----------------------------------------------------------------------------
# Power and device voltages
# ----------------------------------------------------------------------------

def test_power_on_constant_waveforms():
    t = np.linspace(0, 100e-6, 1001)
    data = {"time": t,
            "vin":  np.full_like(t, 0.1),
            "il":   np.full_like(t, 10e-3),
            "vout": np.full_like(t, 1.8),
            "iout": np.full_like(t, 0.4e-3),
            "imp":  np.full_like(t, 0.403e-3),
            "vdd":  np.full_like(t, 1.8),
            "ivdd": np.full_like(t, 2e-6)}
    result = converter.power(data, 20e-6, 80e-6)

    assert result["pin_uw"] == pytest.approx(1000.0)
    assert result["pvdd_uw"] == pytest.approx(3.6)
    assert result["pdrv_uw"] == pytest.approx(5.4)
    assert result["pctrl_uw"] == pytest.approx(9.0)
    assert result["pnet_uw"] == pytest.approx(720.0 - 3.6)
    assert result["eff_pct"] == pytest.approx(71.64)
    assert result["vin_mv"] == pytest.approx(100.0)


def test_power_uses_only_the_window():
    t = np.linspace(0, 100e-6, 1001)
    vin = np.where(t < 50e-6, 0.1, 0.2)
    data = {"time": t, "vin": vin, "il": np.full_like(t, 1e-3),
            "vout": np.full_like(t, 1.8), "iout": np.zeros_like(t),
            "imp": np.zeros_like(t),
            "vdd":  np.full_like(t, 1.8), "ivdd": np.zeros_like(t)}
    assert converter.power(data, 60e-6, 100e-6)["vin_mv"] == pytest.approx(200.0)
    assert converter.power(data, 0.0, 40e-6)["pin_uw"] == pytest.approx(100.0)


def test_power_refuses_no_input():
    t = np.linspace(0, 1e-6, 11)
    zero = np.zeros_like(t)
    data = {"time": t, "vin": zero, "il": zero, "vout": zero + 1.8,
            "iout": zero, "imp": zero, "vdd": zero + 1.8, "ivdd": zero}
    with pytest.raises(MeasureError, match="not positive"):
        converter.power(data, 0.0, 1e-6)


def test_overshoot_over_the_locked_cycles():
    t = np.linspace(0, 10e-9, 11)
    lx = np.array([0.0, 1.0, 2.3, 1.8, 1.8, 1.8, 2.6, 1.8, 0.1, 0.1, 0.1])
    data = {"time": t, "lx": lx, "vout": np.full(11, 1.8)}
    assert converter.overshoot(data, 0.0, 10e-9) == pytest.approx(0.8)
    assert converter.overshoot(data, 0.0, 4.5e-9) == pytest.approx(0.5)


def test_device_voltages():
    t = np.linspace(0, 4e-9, 5)
    data = {"time":  t,
            "lx":    np.array([0.0, 2.3, 1.8, -0.4, 0.1]),
            "ng":    np.array([1.8, 0.0, 0.0, 0.0, 0.0]),
            "pg":    np.array([1.8, 1.8, 0.0, 1.8, 1.8]),
            "vout":  np.full(5, 1.8),
            "dampg": np.array([0.0, 0.0, 0.0, 0.0, 1.2]),
            "vin":   np.full(5, 0.1)}
    result = converter.device_voltages(data)

    assert result == pytest.approx({"vdg_mn_v": 2.3, "vds_mn_v": 2.3,
                                    "vdg_mp_v": 2.2, "vds_mp_v": 2.2,
                                    "vdg_damp_v": 2.3, "vds_damp_v": 2.2})


def test_ngspice_spellings_are_found():
    data, _ = converter_run(locked_sequence())
    plain = figures(data)
    data["v(lx)"] = data.pop("lx")
    data["i(il)"] = data.pop("il")
    assert figures(data) == plain


def test_spelled_vector_must_match_its_name():
    from uluboost.waveform import vector
    with pytest.raises(MeasureError, match="missing vector il"):
        vector({"i(iout)": np.zeros(3)}, "il")
