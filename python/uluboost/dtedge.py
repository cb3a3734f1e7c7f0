# ============================================================================
# dtedge.py  dead-time error of the delay-element bench
# ============================================================================

import os
import re
import subprocess
import sys

from .deadtime import dead_time
from .measure import POINTS, command
from .rawfile import RawFileError, read
from .thresholds import DEFAULT
from .waveform import MeasureError, first_crossing, vector

FIGURES  = {20: "dterr20_ns", 150: "dterr150_ns"}
CODES    = "benches/dtedge.codes"
PACKAGE  = "rtl/ulb_pkg.sv"
BODY     = "benches/dtedge.inc"


def single_edge(data, thresholds=DEFAULT):
    t = vector(data, "time")
    lx, vout, vdd = (vector(data, name) for name in ("lx", "vout", "vdd"))
    pg, ng = vector(data, "pg"), vector(data, "ng")

    mn_off = first_crossing(t, ng, 0.5 * vdd, rising=False)
    if mn_off is None:
        raise MeasureError("ng never falls through vdd/2")
    dead = dead_time(t, lx, vout, pg, mn_off, t[-1], thresholds)
    if dead is None:
        raise MeasureError(f"MP never gates on after MN turn-off at "
                           f"{mn_off:.9g} s")
    return dead


# ----------------------------------------------------------------------------
# Tracking codes and decoder
# ----------------------------------------------------------------------------

def decoder(text):
    """Code to number of legs, from the table of the controller package."""
    lead = re.search(r"INDEX_LEAD\s*=\s*(\d+)", text)
    rows = re.findall(r"4'd(\d+):\s*sw_decode\s*=\s*7'b([01]{7})", text)
    default = re.search(r"default:\s*sw_decode\s*=\s*7'b([01]{7})", text)
    if lead is None or not rows or default is None:
        raise MeasureError("no decoder table in the controller package")
    table = {int(index): bits for index, bits in rows}
    for bits in list(table.values()) + [default.group(1)]:
        if not re.fullmatch(r"0*1*", bits):
            raise MeasureError(f"decoder row {bits} is not a thermometer code")

    def legs(code):
        index = min(code + int(lead.group(1)), 63) >> 2
        return table.get(index, default.group(1)).count("1")
    return legs


def tracking_codes(text, corner):
    """The two codes that the corner's converter tracks between, per Vin."""
    for line in text.splitlines():
        fields = line.split("#")[0].split()
        if not fields or fields[0] != corner:
            continue
        if len(fields) != 5:
            raise MeasureError(f"codes of {corner}: expected 4 codes, "
                               f"found {len(fields) - 1}")
        codes = [int(field) for field in fields[1:]]
        if not all(0 <= code <= 63 for code in codes):
            raise MeasureError(f"codes of {corner} outside 0 to 63")
        return {20: codes[0:2], 150: codes[2:4]}
    raise MeasureError(f"no tracking codes for corner {corner}")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck(root, header, netlist, edges):
    """One deck that runs every edge in turn, (name, vin_mv, code, legs)."""
    body = open(os.path.join(root, BODY)).read().replace("$ROOT", root)
    body = re.sub(r"^\.include (\S+)$",
                  lambda match: open(match.group(1)).read(), body,
                  flags=re.MULTILINE)
    _, vin_mv, code, legs = edges[0]
    lines = ["* dtedge  one MN turn-off for each tracking code",
             f".include {header}",
             f".include {netlist}",
             f".param vin={vin_mv / 1000:g} code={code} legs={legs}",
             body,
             ".control",
             "set num_threads=1"]
    for name, vin_mv, code, legs in edges:
        lines += [f"alterparam vin={vin_mv / 1000:g}",
                  f"alterparam code={code}",
                  f"alterparam legs={legs}",
                  "reset",
                  "run",
                  "rusage tranpoints",
                  f"write {name}.raw lx vout vdd pg ng"]
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(folder, text, names):
    """Run the deck; the raw data and time points of each edge."""
    path = os.path.join(folder, "dtedge.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "dtedge.log"), "w") as handle:
        handle.write(result.stdout)
    points = [int(count) for count in POINTS.findall(result.stdout)]
    if (result.returncode != 0 or "aborted" in result.stdout
            or len(points) != len(names)):
        raise MeasureError(f"{path}: ngspice failed, see {folder}/dtedge.log")
    runs = []
    for name, count in zip(names, points):
        try:
            runs.append((read(os.path.join(folder, f"{name}.raw")), count))
        except RawFileError as error:
            raise MeasureError(str(error)) from None
    return runs


def bench(environment, root, log, thresholds=DEFAULT):
    """Figures of one corner and sample: both Vin, every leg setting of the pairs."""
    try:
        corner = environment["SIGNOFF_CORNER"]
        folder = environment["SIGNOFF_DIR"]
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set") from None
    legs = decoder(open(os.path.join(root, PACKAGE)).read())
    pairs = tracking_codes(open(os.path.join(root, CODES)).read(), corner)

    # Codes of a pair that decode to the same legs give the same edge, since
    # the code reaches the delay element only through the legs.
    edges, seen = [], set()
    for vin_mv, codes in pairs.items():
        for code in codes:
            if (vin_mv, legs(code)) not in seen:
                seen.add((vin_mv, legs(code)))
                edges.append((f"vin{vin_mv}_code{code}", vin_mv, code, legs(code)))
    runs = simulate(folder, deck(root, header, netlist, edges),
                    [edge[0] for edge in edges])

    errors = {vin_mv: [] for vin_mv in pairs}
    for (name, vin_mv, code, count), (data, points) in zip(edges, runs):
        try:
            dead = single_edge(data, thresholds)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        errors[vin_mv].append(dead.error * 1e9)
        log.append(f"{name}  {count} legs  MN off {dead.mn_off * 1e9:.4f} ns  "
                   f"gate-on {dead.gate_on * 1e9:.4f} ns  dterr "
                   f"{dead.error * 1e9:+.4f} ns ({dead.method})  "
                   f"{points} points")

    figures = []
    for vin_mv, values in errors.items():
        figures += [(FIGURES[vin_mv], min(values)), (FIGURES[vin_mv], max(values))]
    points = [count for _, count in runs]
    return figures + [("points_edge", max(points)), ("points", sum(points))]


def main():
    return command("dtedge", bench)


if __name__ == "__main__":
    sys.exit(main())
