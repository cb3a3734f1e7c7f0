# ============================================================================
# test_flow.py  figures of the controller flow
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)

ReportError = figures.ReportError


def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def drc_report(count):
    return "".join("  violation type: Short\n    srcs: net1 net2\n" for _ in range(count))


POWER = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           6.064236e-08 1.584766e-08 2.345215e-10 7.672453e-08  32.7%
------------------------------------------------------------------------
Total                1.384557e-07 9.542237e-08 7.183418e-10 2.345964e-07 100.0%
                            59.0%        40.7%         0.3%
"""

DERATES = """\
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

def test_route_takes_the_last_pass():
    assert figures.route_violations(route_log(66, 0), drc_report(0)) == 0
    assert figures.route_violations(route_log(0, 3), drc_report(3)) == 3


def test_route_count_must_match_the_report():
    with pytest.raises(ReportError):
        figures.route_violations(route_log(66, 2), drc_report(1))


def test_route_without_count_fails():
    with pytest.raises(ReportError):
        figures.route_violations("[INFO DRT-0199]   Number of violations = many.\n", "")

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slack_keeps_its_sign():
    assert figures.worst_slack("worst slack min -0.2346\n", "min") == pytest.approx(-0.2346)
    assert figures.worst_slack("worst slack max 996.1857\n", "max") == pytest.approx(996.1857)


@pytest.mark.parametrize("text", ["", "worst slack max INF\n", "worst slack min 0.5\n",
                                  "worst slack max 1.0\nworst slack max 2.0\n"])
def test_slack_unparsed_fails(text):
    with pytest.raises(ReportError):
        figures.worst_slack(text, "max")

# ----------------------------------------------------------------------------
# Power and area
# ----------------------------------------------------------------------------

def test_power_total_in_microwatts():
    assert figures.total_power_uw(POWER) == pytest.approx(0.2345964, rel=1e-6)


def test_power_garbled_fails():
    with pytest.raises(ReportError):
        figures.total_power_uw(POWER.replace("2.345964e-07", "2.34596e-0x"))
    with pytest.raises(ReportError):
        figures.total_power_uw(POWER.replace("2.345964e-07", "4.691928e-07"))
    with pytest.raises(ReportError):
        figures.total_power_uw(POWER.split("Total")[0])


def test_area():
    assert figures.area("cells 168\narea_um2 1594.0288\n") == (168, pytest.approx(1594.0288))
    with pytest.raises(ReportError):
        figures.area("cells 168\n")

# ----------------------------------------------------------------------------
# Derates and activity
# ----------------------------------------------------------------------------

def test_derates_combined_and_split():
    figures.check_derates(DERATES)
    figures.check_derates("set_timing_derate -cell_delay -early 0.9500\n"
                          "set_timing_derate -net_delay -early 0.9500\n"
                          "set_timing_derate -late 1.0500\n")


@pytest.mark.parametrize("sdc", [
    "",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n",
    "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early -rise 0.9500\nset_timing_derate -late 1.0500\n",
])
def test_derates_missing_or_swapped_fail(sdc):
    with pytest.raises(ReportError):
        figures.check_derates(sdc)


def test_activity_must_be_annotated():
    assert figures.annotated_pins("Annotated 22 pin activities.\n") == 22
    with pytest.raises(ReportError):
        figures.annotated_pins("Annotated 0 pin activities.\n")
    with pytest.raises(ReportError):
        figures.annotated_pins("")

# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def run_folder(path):
    sta = path / "sta"
    sta.mkdir()
    for corner in figures.CORNERS:
        (sta / f"constraints_{corner}.sdc").write_text(DERATES)
        (sta / f"check_setup_{corner}.rpt").write_text("")
        (sta / f"sta_{corner}.log").write_text("Annotated 22 pin activities.\n")
        (sta / f"power_{corner}.rpt").write_text(POWER)
    (sta / "worst_setup_slow.rpt").write_text("worst slack max 996.1857\n")
    (sta / "worst_setup_fast.rpt").write_text("worst slack max 998.752\n")
    (sta / "worst_hold_slow.rpt").write_text("worst slack min 0.8158\n")
    (sta / "worst_hold_fast.rpt").write_text("worst slack min -0.2346\n")
    (sta / "area_typical.rpt").write_text("cells 168\narea_um2 1594.0288\n")
    base = Path("sky130hd/ulb_ctrl/base")
    (path / "logs" / base).mkdir(parents=True)
    (path / "reports" / base).mkdir(parents=True)
    (path / "logs" / base / "5_2_route.log").write_text(route_log(82, 0))
    (path / "reports" / base / "5_route_drc.rpt").write_text("")
    (path / "results" / base).mkdir(parents=True)
    (path / "results" / base / "6_final.sdc").write_text(DERATES)
    return path


def test_main_prints_every_figure(tmp_path, capsys):
    assert figures.main(["figures.py", str(run_folder(tmp_path))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hold_fast_ns"]) == pytest.approx(-0.2346)
    assert float(printed["hold_slow_ns"]) == pytest.approx(0.8158)
    assert printed["route_violations"] == "0"
    assert len(printed) == 10


@pytest.mark.parametrize("missing", ["sta/power_fast.rpt", "sta/worst_hold_slow.rpt",
                                     "results/sky130hd/ulb_ctrl/base/6_final.sdc",
                                     "reports/sky130hd/ulb_ctrl/base/5_route_drc.rpt"])
def test_main_fails_on_a_missing_report(tmp_path, capsys, missing):
    (run_folder(tmp_path) / missing).unlink()
    assert figures.main(["figures.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_unclean_check_setup(tmp_path, capsys):
    (run_folder(tmp_path) / "sta" / "check_setup_fast.rpt").write_text("Warning: unconstrained endpoints\n")
    assert figures.main(["figures.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
