# ============================================================================
# test_params.py  model parameters from synthetic block runs
# ============================================================================

import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import grid, pulses, sample
from uluboost import params, rawfile
from uluboost.dtedge import decoder
from uluboost.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
PC = 1e-12
VOUT = 1.8
VIN = 0.1
IDLE = 220e-9
RISE = 0.08 * NS
LEGS = decoder((ROOT / "rtl" / "ulb_pkg.sv").read_text())
CYCLES = params.schedule(LEGS)


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def dead(legs):
    return (0.2 + 0.4 * (7 - legs)) * NS


def ontime(code):
    return (4.6 + 2.1 * code) * NS


def strobe(index):
    return (1.5 + 0.1 * index) * NS


def qvdd(code):
    return (20.0 + 0.1 * code) * PC


def qvout(code):
    return (3.0 + 0.01 * code) * PC


def add(wave, times, values):
    wave[0].extend(times)
    wave[1].extend(values)


def cycle_run(cycles=CYCLES, pulses_missing=0, pg_falls=True):
    """Raw data of the cycle deck with known edges and charges per cycle."""
    starts = [params.TSTART + k * params.PERIOD + 0.6 * NS
              for k in range(len(cycles) - pulses_missing)]
    stop = params.TSTART + (len(cycles) - 1) * params.PERIOD + 19.5e-6
    non = pulses([(start, start + 1e-6) for start in starts], 0.0, VOUT)
    ng, pg, lx, supply, drivers = ([], []), ([], []), ([], []), ([], []), ([], [])
    marks = ([], [])
    for index, ((code, legs, _), start) in enumerate(zip(cycles, starts)):
        mn_off = start + 1e-6
        gate_on = mn_off + dead(legs)
        gate_off = gate_on + ontime(code)
        add(ng, *pulses([(start + 50 * NS, mn_off)], 0.0, VOUT, edge=0.2 * NS))
        if pg_falls:
            add(pg, *pulses([(gate_on, gate_off)], VOUT, 0.0, edge=0.2 * NS))
        add(marks, *pulses([(gate_off + strobe(index), gate_off + strobe(index) + 3 * NS)],
                           0.0, VOUT, edge=0.2 * NS))
        rise = mn_off + RISE
        add(lx, [start + 50 * NS, start + 51 * NS, rise, rise + 0.6 * NS,
                 gate_off + 1 * NS, gate_off + 2 * NS], [VIN, 0.0, 0.0, VOUT, VOUT, VIN])
        add(supply, *pulses([(start + 100 * NS, start + 300 * NS)], IDLE,
                            IDLE + qvdd(code) / (200 * NS)))
        add(drivers, *pulses([(gate_off, gate_off + 10 * NS)], 1e-9,
                             1e-9 + qvout(code) / (10 * NS)))

    breakpoints = np.concatenate([non[0], ng[0], pg[0], marks[0], lx[0],
                                  supply[0], drivers[0]])
    t = grid(stop, breakpoints, coarse=200 * NS)
    flat = np.full_like(t, VOUT)
    data = {"time": t, "v(vdd)": flat, "v(vout)": flat,
            "v(non)": sample(t, *non, 0.0), "v(ng)": sample(t, *ng, VOUT),
            "v(pg)": sample(t, *pg, VOUT), "v(strobe)": sample(t, *marks, 0.0),
            "v(lx)": sample(t, *lx, VIN), "i(vil)": np.full_like(t, 9.7e-3),
            "i(vivdd)": sample(t, *supply, IDLE),
            "i(vipsw)": sample(t, *drivers, 1e-9)}
    for block in params.BLOCKS:
        data[f"i(vi{block})"] = np.full_like(t, IDLE / len(params.BLOCKS))
    return data


SWITCH = {"nga": VOUT, "ngb": 0.0, "pgc": 0.0, "pgd": VOUT, "pge": VOUT,
          "ngf": 0.0, "pgf": VOUT, "lxa": 1.87e-3, "lxb": VIN,
          "lxc": VOUT + 14.4e-3, "lxd": VOUT + 0.716, "lxe": VIN,
          "vima": 5e-3, "vimb": 0.17e-9, "vimc": 5e-3, "vimd": 3e-3,
          "vime": -0.14e-9}


def switch_run(cx=2.8 * PC, **changes):
    t = grid(80 * NS, [0.0, 20 * NS, 40 * NS], coarse=1 * NS)
    data = {"time": t, "v(vout)": np.full_like(t, VOUT),
            "v(vdd)": np.full_like(t, VOUT)}
    for name, value in {**SWITCH, **changes}.items():
        kind = "i" if name.startswith("vim") else "v"
        data[f"{kind}({name})"] = np.full_like(t, value)
    data["v(lxcf)"] = sample(t, [20 * NS, 40 * NS], [0.0, VOUT], 0.0)
    ramp = pulses([(20 * NS, 40 * NS)], 0.0, cx * VOUT / (20 * NS), edge=0.1 * NS)
    data["i(vimf)"] = sample(t, *ramp, 0.0)
    return data


# ----------------------------------------------------------------------------
# Schedule and sources
# ----------------------------------------------------------------------------

def test_schedule_runs_every_leg_count_once():
    assert sorted(legs for _, legs, _ in CYCLES) == list(range(8))
    charged = {code: legs for code, legs, charge in CYCLES if charge}
    assert charged == {code: LEGS(code) for code in params.CHARGE_CODES}
    assert {code for code, _, _ in CYCLES} >= set(params.ONTIME_CODES)


def test_schedule_with_a_flat_decoder():
    cycles = params.schedule(lambda code: 7)
    assert sorted(legs for _, legs, _ in cycles) == list(range(8)) + [7] * 3
    assert [legs for _, legs, charge in cycles if charge] == [7] * 4


def test_stimulus_is_inverted_and_steps_before_non():
    lines = params.stimulus("sw0", [1, 0, 0, 1])
    first = params.TSTART + params.PERIOD - params.CODE_LEAD
    third = params.TSTART + 3 * params.PERIOD - params.CODE_LEAD
    assert lines[0] == (f"vsw0 sw0s 0 pwl(0 0 {first:.9g} 0 {first + 1e-9:.9g} "
                        f"{{vdd}} {third:.9g} {{vdd}} {third + 1e-9:.9g} 0)")
    assert lines[2].endswith("sw0 sky130_fd_sc_hd__inv_2")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def test_excess_charge_above_idle():
    start = 30e-6
    times, values = pulses([(start + 1e-6, start + 2e-6)], 100e-9, 100e-9 + 5e-6)
    t = grid(start + 20e-6, times, coarse=100 * NS)
    charge, idle = params.excess_charge(t, sample(t, times, values, 100e-9), start)
    assert charge == pytest.approx(5 * PC, rel=1e-6)
    assert idle == pytest.approx(100e-9, rel=1e-6)


def test_rise_start_of_a_straight_edge():
    t = grid(20 * NS, [10 * NS, 10.3 * NS, 10.9 * NS], coarse=0.05 * NS)
    lx = sample(t, [10.3 * NS, 10.9 * NS], [0.0, VOUT], 0.0)
    start = params.rise_start(t, lx, np.full_like(t, VOUT), 10 * NS, 15 * NS)
    assert start == pytest.approx(10.3 * NS, abs=1e-15)


def test_cycle_values_known_answer():
    log = []
    values = params.cycle_values(cycle_run(), CYCLES, log)
    for legs in range(8):
        assert values[f"tdead_{legs}"] == pytest.approx(dead(legs), abs=1e-14)
    for code in params.ONTIME_CODES:
        assert values[f"ton_{code}"] == pytest.approx(ontime(code), abs=1e-14)
    for code in params.CHARGE_CODES:
        assert values[f"qvdd_{code}"] == pytest.approx(qvdd(code), rel=1e-6)
        assert values[f"qvout_{code}"] == pytest.approx(qvout(code), rel=1e-6)
    reference = [index for index, (code, _, charge) in enumerate(CYCLES)
                 if charge and code == params.REFERENCE]
    assert values["tcmp"] == pytest.approx(strobe(reference[0]), abs=1e-14)
    assert values["tn_off"] == pytest.approx(RISE, abs=1e-14)
    assert values["iq"] == pytest.approx(IDLE, rel=1e-6)
    assert len(log) == len(CYCLES) + len(params.CHARGE_CODES)


def test_missing_pulse_fails():
    with pytest.raises(MeasureError, match="7 NON pulses, 8 expected"):
        params.cycle_values(cycle_run(pulses_missing=1), CYCLES, [])


def test_mp_that_never_gates_on_fails():
    with pytest.raises(MeasureError, match="pg falling not found"):
        params.cycle_values(cycle_run(pg_falls=False), CYCLES, [])


def test_missing_vector_fails():
    data = cycle_run()
    del data["i(vipsw)"]
    with pytest.raises(MeasureError, match="missing vector vipsw"):
        params.cycle_values(data, CYCLES, [])


def test_switch_values_known_answer():
    values = params.switch_values(switch_run(), [])
    assert values["cx"] == pytest.approx(2.8 * PC, rel=1e-6)
    assert values["ron_n"] == pytest.approx(0.374, rel=1e-6)
    assert values["ron_p"] == pytest.approx(2.88, rel=1e-6)
    assert values["vdiode"] == pytest.approx(0.716, rel=1e-6)
    assert values["ileak_p"] == pytest.approx(0.14e-9, rel=1e-6)
    assert values["ileak_n"] == pytest.approx(0.17e-9, rel=1e-6)


@pytest.mark.parametrize("name, level, message", [
    ("nga", 0.0, "MN gate of the on-resistance copy"),
    ("pgd", 0.0, "MP gate of the diode copy"),
    ("pgc", VOUT, "MP gate of the on-resistance copy"),
])
def test_switch_in_the_wrong_state_fails(name, level, message):
    with pytest.raises(MeasureError, match=message):
        params.switch_values(switch_run(**{name: level}), [])


# ----------------------------------------------------------------------------
# Whole bench with a stand-in simulator
# ----------------------------------------------------------------------------

# Stand-in for ngspice: copies the prepared raw file of the deck's name and
# reports its time points, or fails as FAKE_MODE asks.
FAKE = """#!{python}
import os, shutil, sys
deck = sys.argv[-1]
name = os.path.basename(deck)[:-3]
mode = os.environ.get("FAKE_MODE", "")
if mode == "exit":
    sys.exit(1)
target = os.path.join(os.path.dirname(deck), name + ".raw")
if mode == "garbled":
    open(target, "w").write("Title: garbled\\nValues:\\n0 1\\n")
else:
    shutil.copy(os.path.join(os.environ["FAKE_RAWS"], name + ".raw"), target)
print("Transient timepoints = %d" % (9000 if name == "cycle" else 70))
"""


@pytest.fixture
def environment(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    raws = tmp_path / "raws"
    raws.mkdir()
    rawfile.write(raws / "cycle.raw", cycle_run())
    rawfile.write(raws / "switch.raw", switch_run())
    monkeypatch.setenv("FAKE_RAWS", str(raws))

    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.chdir(ROOT)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": str(folder),
            "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}


def test_extract_gives_exactly_the_keys(environment):
    log = []
    values = params.extract(environment, environment["SIGNOFF_DIR"], log)
    assert list(values) == params.KEYS
    assert values["cx"] == pytest.approx(2.8 * PC, rel=1e-6)
    assert values["tdead_0"] == pytest.approx(dead(0), abs=1e-14)
    deck = Path(environment["SIGNOFF_DIR"], "cycle.sp").read_text()
    assert f".include {environment['SIGNOFF_HEADER']}" in deck
    assert "$ROOT" not in deck and "set num_threads=1" in deck


def test_main_prints_every_value(environment, monkeypatch, capsys):
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert params.main() == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines)
    assert list(printed) == [name for _, name, _ in params.FIGURES] + ["points"]
    assert float(printed["cx_pf"]) == pytest.approx(2.8, rel=1e-5)
    assert float(printed["qvdd_24_pc"]) == pytest.approx(22.4, rel=1e-5)
    assert printed["points"] == "9070"


@pytest.mark.parametrize("mode, message", [
    ("exit", "ngspice failed"),
    ("garbled", "cycle.raw"),
])
def test_failed_or_garbled_simulation_fails(environment, monkeypatch, mode, message):
    monkeypatch.setenv("FAKE_MODE", mode)
    with pytest.raises(MeasureError, match=message):
        params.extract(environment, environment["SIGNOFF_DIR"], [])


def test_truncated_raw_file_fails(environment):
    raws = Path(os.environ["FAKE_RAWS"])
    blob = (raws / "switch.raw").read_bytes()
    (raws / "switch.raw").write_bytes(blob[: len(blob) // 2])
    with pytest.raises(MeasureError, match="switch.raw"):
        params.extract(environment, environment["SIGNOFF_DIR"], [])


def test_supply_off_the_corner_fails(environment):
    environment["SIGNOFF_VDD"] = "2.0"
    with pytest.raises(MeasureError, match="the corner's 2.0000 V"):
        params.extract(environment, environment["SIGNOFF_DIR"], [])


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_VDD"])
def test_missing_environment_fails(environment, name):
    del environment[name]
    with pytest.raises(MeasureError, match=f"{name} is not set"):
        params.extract(environment, environment["SIGNOFF_DIR"], [])
