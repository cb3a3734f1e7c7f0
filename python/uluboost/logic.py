# ============================================================================
# logic.py  controller bench around the cycle model, under Icarus
# ============================================================================

import os
import re
import subprocess
import sys

from .measure import report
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


def simulate(root, folder):
    folder = os.path.abspath(folder)
    binary = os.path.join(folder, "logic_tb.vvp")
    command = ["iverilog", "-g2012", "-I", os.path.join(root, PARAMETERS),
               "-o", binary, "-s", "logic_tb"]
    compile_ = subprocess.run(command + [os.path.join(root, source)
                                         for source in SOURCES],
                              text=True, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT)
    if compile_.returncode != 0:
        raise MeasureError(f"iverilog failed: {compile_.stdout.strip()}")
    result = subprocess.run(["vvp", "-n", binary], cwd=folder, text=True, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "logic.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise MeasureError(f"vvp failed, see {folder}/logic.log")
    return result.stdout


def main():
    log = []
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        text = simulate(os.getcwd(), folder)
        log.extend(line for line in text.splitlines() if line.startswith("FAIL"))
        checks, failures = parse(text)
        figures = [("failures", failures), ("checks", checks)]
    except (MeasureError, OSError) as error:
        log.append(f"error: {error}")
        figures = None
    return report("logic", log, figures)


if __name__ == "__main__":
    sys.exit(main())
