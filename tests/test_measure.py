# ============================================================================
# test_measure.py  command line of the bench measurements
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from synthetic import converter_run
from test_converter import locked_sequence
from test_modes import mode_run
from uluboost import rawfile
from uluboost.measure import main

ROOT = Path(__file__).resolve().parents[1]


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        values.setdefault(name, []).append(float(number))
    return values


LOG = "Initial Transient Solution\nTransient timepoints = 20123\n"


@pytest.fixture(scope="module")
def converter_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("conv")
    rawfile.write(folder / "conv.raw", converter_run(locked_sequence())[0])
    (folder / "run.log").write_text(LOG)
    return folder


# ----------------------------------------------------------------------------
# Converter
# ----------------------------------------------------------------------------

def test_converter_as_module(converter_raw):
    environment = dict(os.environ, SIGNOFF_DIR=str(converter_raw))
    environment["PYTHONPATH"] = os.pathsep.join(
        [str(ROOT / "python"), environment.get("PYTHONPATH", "")])
    result = subprocess.run([sys.executable, "-m", "uluboost.measure", "converter"],
                            cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    assert values["lock_cycles"] == [4]
    assert values["izcs_ma"] == pytest.approx([-0.5, 0.6], abs=1e-5)
    assert values["dterr_ns"] == pytest.approx([-0.8, 1.2], abs=1e-3)
    assert values["points"] == [20123]
    assert set(values) == {"points", "lock_cycles", "izcs_ma", "dterr_ns", "eff_pct",
                           "pnet_uw", "pctrl_uw", "pvdd_uw", "pdrv_uw",
                           "pin_uw", "vin_mv", "lx_over_v", "idle_na",
                           "leak_mp_na", "leak_mn_na", "vdg_mn_v", "vds_mn_v",
                           "vdg_mp_v", "vds_mp_v", "vdg_damp_v", "vds_damp_v"}
    assert result.stderr.count("measure converter: cycle ") == 14


def test_converter_path_argument(converter_raw, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["converter", str(converter_raw / "conv.raw")]) == 0
    assert figures(capsys.readouterr().out)["lock_cycles"] == [4]


def test_missing_log_fails(converter_raw, tmp_path, capsys):
    (tmp_path / "conv.raw").write_bytes((converter_raw / "conv.raw").read_bytes())
    assert main(["converter", str(tmp_path / "conv.raw")]) == 1
    assert "run.log" in capsys.readouterr().err


def test_log_without_points_fails(converter_raw, tmp_path, capsys):
    (tmp_path / "conv.raw").write_bytes((converter_raw / "conv.raw").read_bytes())
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    assert main(["converter", str(tmp_path / "conv.raw")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no 'Transient timepoints' line" in captured.err


def test_truncated_converter_raw_fails(converter_raw, tmp_path, capsys):
    blob = (converter_raw / "conv.raw").read_bytes()
    (tmp_path / "conv.raw").write_bytes(blob[:-1000])
    assert main(["converter", str(tmp_path / "conv.raw")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "truncated" in captured.err


def test_missing_raw_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["converter"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "conv.raw" in captured.err


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["modes"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_missing_vector_fails(tmp_path, capsys):
    data, _ = converter_run(locked_sequence())
    del data["code3"]
    rawfile.write(tmp_path / "conv.raw", data)
    assert main(["converter", str(tmp_path / "conv.raw")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing vector code3" in captured.err


# ----------------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------------

def test_modes_file(tmp_path, capsys):
    rawfile.write(tmp_path / "modes.raw", mode_run(), binary=False)
    (tmp_path / "run.log").write_text("Transient timepoints = 31000\n")
    assert main(["modes", str(tmp_path / "modes.raw")]) == 0
    assert capsys.readouterr().out == "violations = 0\npoints = 31000\n"
