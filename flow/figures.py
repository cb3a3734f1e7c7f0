# ============================================================================
# figures.py  figures of the controller flow from its reports
# ============================================================================

import re
import sys
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
CORNERS = ("slow", "fast", "typical")
DERATES = {"early": "0.9500", "late": "1.0500"}


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one match, found {len(found)}")
    return found[0]


# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------

def route_violations(log, report):
    counts = re.findall(r"^\[INFO DRT-0199\] +Number of violations = (\d+)\.$", log, re.MULTILINE)
    if not counts:
        raise ReportError("no violation count in the detailed-route log")

    # The router logs a count after every pass, so only the last one is the
    # state of the final route. The report must list exactly that many.
    final = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type: ", report, re.MULTILINE))
    if listed != final:
        raise ReportError(f"the log counts {final} violations, the report lists {listed}")
    return final


# ----------------------------------------------------------------------------
# OpenSTA reports
# ----------------------------------------------------------------------------

def worst_slack(text, path_delay):
    if len(text.strip().splitlines()) != 1:
        raise ReportError(f"worst {path_delay} slack: expected one line")
    return float(single(rf"^worst slack {path_delay} ({NUMBER})$", text, f"worst {path_delay} slack"))


def total_power_uw(text):
    columns = single(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%$",
                     text, "total power")
    internal, switching, leakage, total = (float(value) for value in columns)
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total):
        raise ReportError("total power is not the sum of its parts")
    return total * 1e6


def area(text):
    cells = int(single(r"^cells (\d+)$", text, "cell count"))
    area_um2 = float(single(rf"^area_um2 ({NUMBER})$", text, "cell area"))
    if cells <= 0 or area_um2 <= 0:
        raise ReportError("empty netlist")
    return cells, area_um2


def check_derates(sdc):
    derates = {}
    for line in re.findall(r"^set_timing_derate .*$", sdc, re.MULTILINE):
        match = re.fullmatch(r"set_timing_derate(?: -(cell_delay|net_delay|cell_check))? "
                             r"-(early|late) (\S+)", line)
        if not match:
            raise ReportError(f"unparsed derate {line!r}")
        kind, edge, value = match.groups()
        derates[(kind or "", edge)] = value
    for edge, value in DERATES.items():
        for kind in ("cell_delay", "net_delay"):
            if derates.get((kind, edge), derates.get(("", edge))) != value:
                raise ReportError(f"no {edge} {kind} derate of {value} in the constraints")


def annotated_pins(log):
    pins = int(single(r"^Annotated (\d+) pin activities\.$", log, "VCD annotation"))
    if pins == 0:
        raise ReportError("no pin activity annotated from the VCD")
    return pins


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def collect(work):
    work = Path(work)
    sta = work / "sta"
    base = Path("sky130hd/ulb_ctrl/base")

    check_derates(read(work / "results" / base / "6_final.sdc"))
    for corner in CORNERS:
        check_derates(read(sta / f"constraints_{corner}.sdc"))
        if read(sta / f"check_setup_{corner}.rpt").strip():
            raise ReportError(f"check_setup is not clean at {corner}")
        annotated_pins(read(sta / f"sta_{corner}.log"))

    figures = {
        "route_violations": route_violations(read(work / "logs" / base / "5_2_route.log"),
                                             read(work / "reports" / base / "5_route_drc.rpt")),
        "setup_slow_ns": worst_slack(read(sta / "worst_setup_slow.rpt"), "max"),
        "setup_fast_ns": worst_slack(read(sta / "worst_setup_fast.rpt"), "max"),
        "hold_slow_ns": worst_slack(read(sta / "worst_hold_slow.rpt"), "min"),
        "hold_fast_ns": worst_slack(read(sta / "worst_hold_fast.rpt"), "min"),
    }
    figures["cells"], figures["area_um2"] = area(read(sta / "area_typical.rpt"))
    figures["power_tt_uw"] = total_power_uw(read(sta / "power_typical.rpt"))
    figures["power_ss_uw"] = total_power_uw(read(sta / "power_slow.rpt"))
    figures["power_ff_uw"] = total_power_uw(read(sta / "power_fast.rpt"))
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = collect(argv[1])
    except (ReportError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
