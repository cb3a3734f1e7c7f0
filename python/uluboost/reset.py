# ============================================================================
# reset.py  Icarus reset test of the controller
# ============================================================================

import os
import re
import subprocess
import sys

from .measure import report
from .waveform import MeasureError

SOURCES = ("rtl/ulb_pkg.sv", "rtl/ulb_ctrl.sv", "benches/reset_tb.sv")
CHECK   = re.compile(r"^reset_tb check (\w+) unknown=(\d+) ")
SUMMARY = re.compile(r"^reset_tb summary checks=(\d+) unknown=(\d+)$")


def parse(text):
    """Checks and unknown output bits from the bench log."""
    counts, summaries = [], []
    for line in text.splitlines():
        if not line.startswith("reset_tb"):
            continue
        check, summary = CHECK.match(line), SUMMARY.match(line)
        if check:
            counts.append(int(check.group(2)))
        elif summary:
            summaries.append((int(summary.group(1)), int(summary.group(2))))
        else:
            raise MeasureError(f"unparsed bench line {line!r}")
    if len(summaries) != 1:
        raise MeasureError(f"{len(summaries)} summary lines in the reset test log")
    checks, unknown = summaries[0]
    if checks == 0:
        raise MeasureError("the reset test made no check")
    if checks != len(counts) or unknown != sum(counts):
        raise MeasureError(f"summary gives {checks} checks and {unknown} unknown "
                           f"bits, the log lists {len(counts)} and {sum(counts)}")
    return checks, unknown


def simulate(root, folder, sources=SOURCES):
    binary = os.path.abspath(os.path.join(folder, "reset_tb.vvp"))
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "reset_tb"]
                              + [os.path.join(root, source) for source in sources],
                              text=True, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT)
    if compile_.returncode != 0:
        raise MeasureError(f"iverilog failed: {compile_.stdout.strip()}")
    result = subprocess.run(["vvp", "-n", binary], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "reset.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise MeasureError(f"vvp failed, see {folder}/reset.log")
    return result.stdout


def main():
    log = []
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        text = simulate(os.getcwd(), folder)
        log.extend(line for line in text.splitlines()
                   if CHECK.match(line) and CHECK.match(line).group(2) != "0")
        checks, unknown = parse(text)
        figures = [("unknown_outputs", unknown), ("checks", checks)]
    except (MeasureError, OSError) as error:
        log.append(f"error: {error}")
        figures = None
    return report("reset", log, figures)


if __name__ == "__main__":
    sys.exit(main())
