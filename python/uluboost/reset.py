# ============================================================================
# reset.py  Icarus reset test of the controller
# ============================================================================

import re
import sys

from .measure import command, icarus, run_folder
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
    return icarus(root, folder, "reset_tb", sources)


def bench(environment, root, log):
    text = simulate(root, run_folder(environment))
    log.extend(line for line in text.splitlines()
               if CHECK.match(line) and CHECK.match(line).group(2) != "0")
    checks, unknown = parse(text)
    return [("unknown_outputs", unknown), ("checks", checks)]


def main():
    return command("reset", bench)


if __name__ == "__main__":
    sys.exit(main())
