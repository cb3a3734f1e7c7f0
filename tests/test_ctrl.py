# ============================================================================
# test_ctrl.py  controller power bench, cells and measurement
# ============================================================================

import os
import stat

import numpy as np
import pytest

from uluboost import ctrl, rawfile
from uluboost.ctrl import kit_cells, measure, port_stubs
from uluboost.waveform import MeasureError

KIT = """\
* kit excerpt
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB
+ VPWR Q
X0 VPWR a Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

NETLIST = """\
.SUBCKT ulb_ctrl_syn clk d q VPWR VGND VPB VNB
X0 d VGND VNB VPB VPWR 1 sky130_fd_sc_hd__inv_2
X1 clk 1 d VGND VNB VPB VPWR q sky130_fd_sc_hd__dfrtp_1
.ENDS ulb_ctrl_syn
"""

VDD = 1.8
I_IDLE = 3e-9
CHARGE = 1e-13


def legs(code):
    return code // 10 % 8


# ----------------------------------------------------------------------------
# Port stubs and kit cells
# ----------------------------------------------------------------------------

def test_stubs_keep_the_kit_pin_order():
    stubs = port_stubs(KIT)
    assert "module sky130_fd_sc_hd__dfrtp_1 (CLK, D, RESET_B, VGND, VNB, VPB, VPWR, Q);" in stubs
    assert "  input  CLK, D, RESET_B;" in stubs
    assert "  output Q;" in stubs
    assert "module sky130_fd_sc_hd__inv_2 (A, VGND, VNB, VPB, VPWR, Y);" in stubs
    assert "tapvpwrvgnd" not in stubs


def test_stubs_of_a_file_without_cells_fail():
    with pytest.raises(MeasureError):
        port_stubs("* nothing\n")


def test_kit_cells_copies_the_used_cells():
    cells = kit_cells(NETLIST, KIT)
    assert cells.count(".subckt") == 2
    assert ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n" in cells
    assert "tapvpwrvgnd" not in cells


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("VGND VNB VPB VPWR 1", "VPWR VPB VNB VGND 1"),
    NETLIST.replace("X1 clk 1 d", "X1 clk 1"),
    NETLIST.replace("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_9"),
    "X0 d VGND VNB VPB VPWR 1 sky130_fd_sc_hd__inv_2\n",
], ids=["supplies swapped", "pin missing", "unknown cell", "no subckt"])
def test_wrong_netlist_fails(netlist):
    with pytest.raises(MeasureError):
        kit_cells(netlist, KIT)


# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------

def edges():
    times = np.arange(ctrl.FIRST, ctrl.STOP, ctrl.PERIOD / 2)
    return times, np.arange(1, times.size + 1) * CHARGE


def synthetic(codes=ctrl.SEARCH, supply=VDD, stop=ctrl.STOP, sign=-1.0):
    """Idle current plus a triangle of known charge at each clock edge."""
    times, charges = edges()
    width = 2e-9
    corners = np.concatenate([times, times + width, times + 2 * width])
    t = np.unique(np.concatenate([np.linspace(0, stop, 3001), corners]))
    t = t[t <= stop]
    current = np.full(t.size, I_IDLE)
    for time, charge in zip(times, charges):
        current += np.interp(t, [time, time + width, time + 2 * width],
                             [0, charge / width, 0], left=0, right=0)

    cycle = np.clip(np.floor((t - ctrl.FIRST) / ctrl.PERIOD), -1, None).astype(int)
    code = np.array([codes[k] if 0 <= k < len(codes) else 0 for k in cycle])
    sw = (1 << np.array([legs(value) for value in code])) - 1
    data = {"time": t, "v(vdd)": np.full(t.size, supply),
            "i(vvdd)": sign * current,
            "v(clk)": np.zeros(t.size),
            "v(run)": supply * (t > ctrl.RUN_FROM),
            "v(bias_en)": np.full(t.size, supply),
            "v(lock)": np.zeros(t.size)}
    for bit in range(6):
        data[f"v(code{bit})"] = supply * ((code >> bit) & 1)
    for bit in range(7):
        data[f"v(sw{bit})"] = supply * ((sw >> bit) & 1)
    return data


def expected_power():
    times, charges = edges()
    inside = (times > ctrl.WINDOW[0]) & (times < ctrl.WINDOW[1])
    span = ctrl.WINDOW[1] - ctrl.WINDOW[0]
    return VDD * (I_IDLE + charges[inside].sum() / span)


def test_known_power_and_idle():
    power, idle = measure(synthetic(), VDD, legs)
    assert power == pytest.approx(expected_power(), rel=1e-6)
    assert idle == pytest.approx(VDD * I_IDLE, rel=1e-6)


def test_power_counts_only_the_search_window():
    # each edge carries a different charge, so a window one cycle off misses
    times, charges = edges()
    span = ctrl.WINDOW[1] - ctrl.WINDOW[0]
    later = (times > ctrl.WINDOW[0] + ctrl.PERIOD) & (times < ctrl.WINDOW[1] + ctrl.PERIOD)
    shifted = VDD * (I_IDLE + charges[later].sum() / span)
    power, _ = measure(synthetic(), VDD, legs)
    assert abs(power - shifted) > 0.05 * power


@pytest.mark.parametrize("change", [
    {"codes": ctrl.SEARCH[:5] + (21,) + ctrl.SEARCH[6:]},
    {"codes": ctrl.SEARCH[:3] + (24, 16) + ctrl.SEARCH[5:]},
    {"supply": 1.6},
    {"stop": 120e-6},
    {"sign": 1.0},
], ids=["code off by one", "decisions swapped", "wrong supply", "truncated",
        "current sign"])
def test_bad_run_fails(change):
    with pytest.raises(MeasureError):
        measure(synthetic(**change), VDD, legs)


def test_missing_vector_fails():
    data = synthetic()
    del data["v(sw3)"]
    with pytest.raises(MeasureError, match="sw3"):
        measure(data, VDD, legs)


# ----------------------------------------------------------------------------
# Bench with a stand-in for ngspice
# ----------------------------------------------------------------------------

FAKE = """#!/bin/sh
test -n "$FAKE_FAIL" && exit 1
test -n "$FAKE_NO_RAW" || cp "$FAKE_RAW" ctrl.raw
echo "Transient timepoints = 1234"
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    raw = tmp_path / "synthetic.raw"
    rawfile.write(raw, synthetic())
    monkeypatch.setenv("FAKE_RAW", str(raw))
    monkeypatch.delenv("FAKE_FAIL", raising=False)
    monkeypatch.delenv("FAKE_NO_RAW", raising=False)

    kit = tmp_path / "pdk" / ctrl.KIT
    kit.parent.mkdir(parents=True)
    kit.write_text(KIT)
    (tmp_path / "netlist.spice").write_text(NETLIST)
    (tmp_path / "body.inc").write_text(
        "xi a 0 0 vdd vdd b sky130_fd_sc_hd__inv_2\n")
    (tmp_path / "package.sv").write_text(
        "  localparam int         INDEX_LEAD = 2;\n"
        "      4'd0:    sw_decode = 7'b0000000;\n"
        "      default: sw_decode = 7'b0000001;\n")
    monkeypatch.setattr(ctrl, "NETLIST", tmp_path / "netlist.spice")
    monkeypatch.setattr(ctrl, "BODY", tmp_path / "body.inc")
    monkeypatch.setattr(ctrl, "PACKAGE", tmp_path / "package.sv")
    monkeypatch.setattr(ctrl, "decoder", lambda text: legs)

    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* header\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD),
            "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "PDK_ROOT": str(tmp_path / "pdk")}


def test_power_runs_the_deck(bench):
    log = []
    assert ctrl.power(bench, bench["SIGNOFF_DIR"], log) == pytest.approx(expected_power())
    deck = open(os.path.join(bench["SIGNOFF_DIR"], "ctrl.sp")).read()
    assert f".include {bench['SIGNOFF_HEADER']}" in deck
    assert "rusage tranpoints" in deck
    assert "1234 points" in log[-1]


def test_main_prints_the_figures(bench, monkeypatch, capsys):
    for name, value in bench.items():
        monkeypatch.setenv(name, value)
    assert ctrl.main([]) == 0
    out = capsys.readouterr().out.split("\n")
    assert out[0].startswith("power_uw = ")
    assert float(out[0].split(" = ")[1]) == pytest.approx(expected_power() * 1e6, rel=1e-5)
    assert out[2] == "points = 1234"


def test_failed_simulation_prints_no_figure(bench, monkeypatch, capsys):
    for name, value in bench.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("FAKE_FAIL", "1")
    assert ctrl.main([]) == 1
    assert capsys.readouterr().out == ""


def test_missing_supply_setting_fails(bench):
    del bench["SIGNOFF_VDD"]
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        ctrl.power(bench, bench["SIGNOFF_DIR"], [])


def test_raw_file_of_an_earlier_run_is_not_read(bench, monkeypatch):
    ctrl.power(bench, bench["SIGNOFF_DIR"], [])
    monkeypatch.setenv("FAKE_NO_RAW", "1")
    with pytest.raises(MeasureError):
        ctrl.power(bench, bench["SIGNOFF_DIR"], [])


def test_missing_netlist_fails(bench, monkeypatch, tmp_path):
    monkeypatch.setattr(ctrl, "NETLIST", tmp_path / "none.spice")
    with pytest.raises(MeasureError, match="none.spice"):
        ctrl.power(bench, bench["SIGNOFF_DIR"], [])
