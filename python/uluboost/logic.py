# ============================================================================
# logic.py  controller bench around the cycle model, under Icarus
# ============================================================================

import re
import sys

from .measure import command, icarus, run_folder
from .waveform import MeasureError

SOURCES    = ("rtl/ulb_pkg.sv", "rtl/ulb_ctrl.sv", "model/ulb_model.sv",
              "benches/logic_tb.sv")
PARAMETERS = "model/tt"
SUMMARY    = re.compile(r"^logic_tb summary checks=(\d+) failures=(\d+)$",
                        re.MULTILINE)
FAIL       = re.compile(r"^FAIL at ", re.MULTILINE)


def parse(text):
    """Checks and failures from the bench log; a log without its summary fails."""
    if "logic_tb: time-out" in text:
        raise MeasureError("the logic bench timed out")
    summaries = SUMMARY.findall(text)
    if len(summaries) != 1:
        raise MeasureError(f"{len(summaries)} summary lines in the logic bench log")
    checks, failures = (int(value) for value in summaries[0])
    if checks == 0:
        raise MeasureError("the logic bench made no check")
    if len(FAIL.findall(text)) != failures:
        raise MeasureError(f"summary gives {failures} failures, the log lists "
                           f"{len(FAIL.findall(text))}")
    return checks, failures


def bench(environment, root, log):
    text = icarus(root, run_folder(environment), "logic_tb", SOURCES,
                  includes=(PARAMETERS,))
    log.extend(line for line in text.splitlines() if line.startswith("FAIL"))
    checks, failures = parse(text)
    return [("failures", failures), ("checks", checks)]


def main():
    return command("logic", bench)


if __name__ == "__main__":
    sys.exit(main())
