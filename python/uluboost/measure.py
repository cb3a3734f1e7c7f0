# ============================================================================
# measure.py  command line of the bench measurements
# ============================================================================

import argparse
import os
import re
import subprocess
import sys

from . import converter, modes
from .rawfile import RawFileError, read
from .waveform import MeasureError

DEFAULT_FILES = {"converter": "conv.raw", "modes": "modes.raw"}
POINTS = re.compile(r"^Transient timepoints = (\d+)", re.MULTILINE)


def default_path(bench):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no path given and SIGNOFF_DIR is not set")
    return os.path.join(folder, DEFAULT_FILES[bench])


def time_points(path):
    """Time points of the transient, from the simulator log beside the raw file."""
    log = os.path.join(os.path.dirname(path), "run.log")
    try:
        counts = POINTS.findall(open(log, errors="replace").read())
    except OSError as error:
        raise MeasureError(f"{log}: {error.strerror}") from None
    if not counts:
        raise MeasureError(f"{log}: no 'Transient timepoints' line")
    return int(counts[-1])


def run(bench, path, log):
    data = read(path)
    try:
        if bench == "converter":
            figures = converter.measure(data, log)
        else:
            figures = modes.measure(data, log)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return figures + [("points", time_points(path))]


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m uluboost.measure")
    parser.add_argument("bench", choices=sorted(DEFAULT_FILES))
    parser.add_argument("path", nargs="?",
                        help="raw file, default in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    log = []
    try:
        path = arguments.path or default_path(arguments.bench)
        figures = run(arguments.bench, path, log)
    except (MeasureError, RawFileError) as error:
        log.append(f"error: {error}")
        figures = None

    return report(f"measure {arguments.bench}", log, figures)


def report(prefix, log, figures):
    """Log lines to stderr, figures as name = number; 1 when there are none."""
    for line in log:
        print(f"{prefix}: {line}", file=sys.stderr)
    if figures is None:
        return 1
    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    return 0


def command(prefix, bench):
    """A command bench: bench(environment, root, log) gives the figures."""
    log = []
    try:
        figures = bench(os.environ, os.getcwd(), log)
    except (MeasureError, OSError) as error:
        log.append(f"error: {error}")
        figures = None
    return report(prefix, log, figures)


def run_folder(environment):
    folder = environment.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def ngspice(folder, name, text, raw=None):
    """Run deck text as folder/name.sp in batch; its raw data and time points.

    A raw file left by an earlier run is removed first, so that a run that
    writes none cannot be read from it.
    """
    path = os.path.join(folder, f"{name}.sp")
    raw = os.path.join(folder, raw or f"{name}.raw")
    with open(path, "w") as handle:
        handle.write(text)
    if os.path.exists(raw):
        os.remove(raw)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        handle.write(result.stdout)
    points = POINTS.findall(result.stdout)
    if result.returncode != 0 or "aborted" in result.stdout or len(points) != 1:
        raise MeasureError(f"{path}: ngspice failed, see {log}")
    try:
        return read(raw), int(points[0])
    except RawFileError as error:
        raise MeasureError(str(error)) from None


def icarus(root, folder, top, sources, includes=()):
    """Compile sources under Icarus into folder, run top there; its output."""
    folder = os.path.abspath(folder)
    binary = os.path.join(folder, f"{top}.vvp")
    compile_ = subprocess.run(
        ["iverilog", "-g2012", "-o", binary, "-s", top]
        + [f"-I{os.path.join(root, include)}" for include in includes]
        + [os.path.join(root, source) for source in sources],
        text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if compile_.returncode != 0:
        raise MeasureError(f"iverilog failed: {compile_.stdout.strip()}")
    result = subprocess.run(["vvp", "-n", binary], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log = os.path.join(folder, f"{top}.log")
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise MeasureError(f"vvp failed, see {log}")
    return result.stdout


if __name__ == "__main__":
    sys.exit(main())
