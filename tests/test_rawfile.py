# ============================================================================
# test_rawfile.py  raw file reader against ngspice output
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from uluboost.rawfile import RawFileError, read, write

DECK = Path(__file__).parent / "cases" / "rc_step.sp"


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    shutil.copy(DECK, folder / DECK.name)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


# ----------------------------------------------------------------------------
# Files written by ngspice
# ----------------------------------------------------------------------------

def test_binary_matches_ngspice_table(ngspice_run):
    data = read(ngspice_run / "rc_binary.raw")
    table = np.loadtxt(ngspice_run / "rc_table.txt")

    assert list(data) == ["time", "v(out)", "v(in)"]
    assert len(data["time"]) == len(table) > 100
    np.testing.assert_allclose(data["time"], table[:, 0], rtol=1e-14, atol=0)
    np.testing.assert_allclose(data["v(out)"], table[:, 1], rtol=1e-14, atol=1e-300)
    np.testing.assert_allclose(data["v(in)"], table[:, 2], rtol=1e-14, atol=1e-300)


def test_ascii_matches_binary(ngspice_run):
    binary = read(ngspice_run / "rc_binary.raw")
    ascii = read(ngspice_run / "rc_ascii.raw")

    assert list(ascii) == list(binary)
    for name in binary:
        np.testing.assert_allclose(ascii[name], binary[name], rtol=1e-14, atol=1e-300)


def test_rc_charges_as_expected(ngspice_run):
    data = read(ngspice_run / "rc_binary.raw")
    t, out = data["time"], data["v(out)"]

    # 1 V step at 1 us into 1 k and 1 nF, read 3 tau later
    value = np.interp(1e-6 + 5e-9 + 3e-6, t, out)
    assert value == pytest.approx(1 - np.exp(-3), abs=0.01)


# ----------------------------------------------------------------------------
# Damaged files
# ----------------------------------------------------------------------------

def damaged(ngspice_run, tmp_path, name, change):
    blob = (ngspice_run / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(change(blob))
    return path


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_truncated_file_raises(ngspice_run, tmp_path, name):
    path = damaged(ngspice_run, tmp_path, name, lambda blob: blob[:-40])
    with pytest.raises(RawFileError, match="truncated|whole number"):
        read(path)


def test_truncated_by_whole_rows_raises(ngspice_run, tmp_path):
    path = damaged(ngspice_run, tmp_path, "rc_binary.raw", lambda blob: blob[:-3 * 8])
    with pytest.raises(RawFileError, match="truncated"):
        read(path)


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_garbled_header_raises(ngspice_run, tmp_path, name):
    path = damaged(ngspice_run, tmp_path, name,
                   lambda blob: blob.replace(b"Plotname:", b"Plotnme:", 1))
    with pytest.raises(RawFileError, match="unknown header"):
        read(path)


def test_missing_field_raises(ngspice_run, tmp_path):
    def drop_flags(blob):
        start = blob.index(b"Flags:")
        return blob[:start] + blob[blob.index(b"\n", start) + 1:]

    path = damaged(ngspice_run, tmp_path, "rc_binary.raw", drop_flags)
    with pytest.raises(RawFileError, match="missing header fields Flags"):
        read(path)


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_wrong_variable_count_raises(ngspice_run, tmp_path, name):
    path = damaged(ngspice_run, tmp_path, name,
                   lambda blob: blob.replace(b"No. Variables: 3", b"No. Variables: 4", 1))
    with pytest.raises(RawFileError, match="4 variables, lists 3"):
        read(path)


def test_nan_raises(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    out = np.zeros_like(t)
    out[7] = np.nan
    for binary in (True, False):
        path = tmp_path / f"nan_{binary}.raw"
        write(path, {"time": t, "out": out}, binary=binary)
        with pytest.raises(RawFileError, match="non-finite out at point 7"):
            read(path)


def test_time_going_back_raises(tmp_path):
    t = np.array([0.0, 1e-9, 1e-9, 2e-9, 1.5e-9, 3e-9])
    path = tmp_path / "back.raw"
    write(path, {"time": t, "out": np.zeros_like(t)})
    with pytest.raises(RawFileError, match="steps back at point 4"):
        read(path)


def test_equal_times_are_accepted(tmp_path):
    t = np.array([0.0, 1e-9, 1e-9, 2e-9])
    path = tmp_path / "breakpoint.raw"
    write(path, {"time": t, "out": np.arange(4.0)})
    assert np.array_equal(read(path)["time"], t)


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(RawFileError, match="No such file"):
        read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(tmp_path / "empty.raw")


def test_complex_data_is_refused(ngspice_run, tmp_path):
    path = damaged(ngspice_run, tmp_path, "rc_binary.raw",
                   lambda blob: blob.replace(b"Flags: real", b"Flags: complex", 1))
    with pytest.raises(RawFileError, match="unsupported flags"):
        read(path)


def test_writer_round_trip(tmp_path):
    t = np.linspace(0, 1e-6, 101)
    vectors = {"time": t, "lx": np.sin(t * 1e7), "v(vout)": np.cos(t * 1e7)}
    for binary in (True, False):
        path = tmp_path / f"round_{binary}.raw"
        write(path, vectors, binary=binary)
        back = read(path)
        for name in vectors:
            np.testing.assert_allclose(back[name], vectors[name], rtol=1e-14, atol=1e-300)
