#!/usr/bin/env python3
# ============================================================================
# refgrid.py  writes the 0.1 ns time-point grid of the reference runs
# ============================================================================
"""Write a dummy PWL source whose corners put a breakpoint every 0.1 ns over
the switching window of each 20 us cycle, repeated from time zero."""

import sys

PERIOD = 20e-6
START  = 1.998e-6
STOP   = 2.162e-6
STEP   = 0.1e-9


def main(path):
    count = int(round((STOP - START) / STEP))
    points = [(0.0, 0.0)]
    points += [(START + index * STEP, 1e-3 * (index % 2)) for index in range(count + 1)]
    points.append((PERIOD, 0.0))
    body = " ".join(f"{time * 1e9:.2f}n {value:g}" for time, value in points)
    with open(path, "w") as handle:
        handle.write("* refgrid.inc  written by tools/refgrid.py\n")
        handle.write(f"vrefgrid refgrid 0 pwl({body}) r=0\n")
        handle.write("rrefgrid refgrid 0 1meg\n")


if __name__ == "__main__":
    main(sys.argv[1])
