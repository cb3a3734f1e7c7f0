# ============================================================================
# test_dtedge.py  dead-time bench runs, codes and decoder
# ============================================================================

import json
import os
import stat
import sys
from pathlib import Path

import pytest

from uluboost import dtedge
from uluboost.dtedge import decoder, tracking_codes
from uluboost.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
TESTS = Path(__file__).resolve().parent

# Stand-in for ngspice: one MN turn-off whose dead-time error is looked up
# by the code in the deck, written as a raw file.
FAKE = """#!{python}
import json, os, re, sys
sys.path[:0] = [{tests!r}, {python_dir!r}]
from synthetic import NS, edge_run, sine_crossing, sine_rise
from uluboost import rawfile
text = open(sys.argv[-1]).read()
table = json.loads(os.environ["FAKE_ERRORS"])
crossing = sine_crossing(4.0, 12 * NS, 10 * NS)
for code, name in re.findall(r"alterparam code=(\\d+)\\n.*?write (\\S+)", text, re.S):
    if code not in table:
        sys.exit(1)
    data = edge_run(sine_rise(4.0, 12 * NS), crossing, table[code] * NS)
    rawfile.write(name, data)
    print("Transient timepoints = %d" % (400 + int(code)))
"""

PACKAGE = """
  localparam int         INDEX_LEAD = 2;
      4'd0:    sw_decode = 7'b0000000;
      4'd1:    sw_decode = 7'b0000000;
      4'd2:    sw_decode = 7'b0000001;
      4'd9:    sw_decode = 7'b0111111;
      default: sw_decode = 7'b1111111;
"""


@pytest.fixture
def environment(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable, tests=str(TESTS),
                                python_dir=str(ROOT / "python")))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "package.sv").write_text(PACKAGE)
    monkeypatch.setattr(dtedge, "PACKAGE", str(tmp_path / "package.sv"))
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}


def run(environment, monkeypatch, errors):
    monkeypatch.setenv("FAKE_ERRORS", json.dumps(errors))
    log = []
    values = {}
    for name, value in dtedge.bench(environment, str(ROOT), log):
        values.setdefault(name, []).append(value)
    return values, log


# ----------------------------------------------------------------------------
# Decoder and codes
# ----------------------------------------------------------------------------

def test_decoder_follows_the_table():
    legs = decoder(PACKAGE)
    assert [legs(code) for code in (0, 1, 5, 6, 9, 35, 37, 38, 63)] == \
        [0, 0, 0, 1, 1, 6, 6, 7, 7]


def test_decoder_of_the_controller_package():
    legs = decoder((ROOT / "rtl" / "ulb_pkg.sv").read_text())
    assert legs(0) == 0 and legs(63) == 7


def test_decoder_refuses_a_non_thermometer_row():
    with pytest.raises(MeasureError, match="thermometer"):
        decoder(PACKAGE.replace("7'b0000001", "7'b0000100"))


def test_decoder_refuses_a_missing_table():
    with pytest.raises(MeasureError, match="no decoder table"):
        decoder("package nothing; endpackage")


def test_codes_of_a_corner():
    text = "# corner 20 150\ntt 3 4 37 38\nss_cold 2 3 40 41  # slow\n"
    assert tracking_codes(text, "ss_cold") == {20: [2, 3], 150: [40, 41]}


@pytest.mark.parametrize("text, message", [
    ("tt 3 4 37 38\n", "no tracking codes for corner nokit"),
    ("nokit 3 4 37\n", "expected 4 codes"),
    ("nokit 3 4 37 64\n", "outside 0 to 63"),
])
def test_bad_codes_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        tracking_codes(text, "nokit")


# ----------------------------------------------------------------------------
# Whole bench with a stand-in simulator
# ----------------------------------------------------------------------------

def test_worst_of_each_pair_in_both_orders(environment, monkeypatch, tmp_path):
    (tmp_path / "codes").write_text("tt 5 6 37 38\n")
    monkeypatch.setattr(dtedge, "CODES", str(tmp_path / "codes"))
    values, log = run(environment, monkeypatch,
                      {"5": 1.2, "6": -0.4, "37": 0.1, "38": 0.6})
    assert values["dterr20_ns"] == pytest.approx([-0.4, 1.2], abs=0.05)
    assert values["dterr150_ns"] == pytest.approx([0.1, 0.6], abs=0.01)
    assert values["points_edge"] == [438]
    assert values["points"] == [405 + 406 + 437 + 438]
    assert len(log) == 4

    values, _ = run(environment, monkeypatch,
                    {"5": -0.4, "6": 1.2, "37": 0.6, "38": 0.1})
    assert values["dterr20_ns"] == pytest.approx([-0.4, 1.2], abs=0.05)
    assert values["dterr150_ns"] == pytest.approx([0.1, 0.6], abs=0.01)


def test_codes_with_the_same_legs_share_one_edge(environment, monkeypatch,
                                                  tmp_path):
    (tmp_path / "codes").write_text("tt 2 3 37 38\n")
    monkeypatch.setattr(dtedge, "CODES", str(tmp_path / "codes"))
    values, log = run(environment, monkeypatch, {"2": 0.7, "37": 0.1, "38": 0.6})
    assert values["dterr20_ns"] == pytest.approx([0.7, 0.7], abs=0.05)
    assert values["dterr150_ns"] == pytest.approx([0.1, 0.6], abs=0.01)
    assert len(log) == 3


def test_failed_simulation_fails_the_bench(environment, monkeypatch, tmp_path):
    (tmp_path / "codes").write_text("tt 1 2 37 38\n")
    monkeypatch.setattr(dtedge, "CODES", str(tmp_path / "codes"))
    with pytest.raises(MeasureError, match="ngspice failed"):
        run(environment, monkeypatch, {"1": 0.2, "2": 0.3, "37": 0.1})


def test_missing_environment_fails(environment, monkeypatch):
    del environment["SIGNOFF_HEADER"]
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER is not set"):
        run(environment, monkeypatch, {})
