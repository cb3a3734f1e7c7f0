#!/usr/bin/env python3
# ============================================================================
# timepoints.py  time points of every run of a sign-off, and their sum
# ============================================================================

import pathlib
import re
import sys

POINTS = re.compile(r"^Transient timepoints = (\d+)", re.MULTILINE)


def main(folder):
    rows = []
    # command benches keep their decks' logs in folders of their own
    for run in sorted(pathlib.Path(folder).glob("spec/*/*")):
        if not run.is_dir():
            continue
        counts = [int(count) for log in sorted(run.rglob("*.log"))
                  for count in POINTS.findall(log.read_text(errors="replace"))]
        if counts:
            rows.append((sum(counts), run.parent.name, run.name))
    if not rows:
        print(f"timepoints: no run log with time points under {folder}")
        return 1
    for count, bench, run in rows:
        print(f"{count:10d}  {bench:10s} {run}")
    print(f"{sum(count for count, _, _ in rows):10d}  total over {len(rows)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
