# ============================================================================
# ctrl.py  controller power from its synthesised netlist
# ============================================================================

import os
import sys
from pathlib import Path

from .dtedge import decoder
from .measure import ngspice, report
from .waveform import MeasureError, at, mean, vector

ROOT     = Path(__file__).resolve().parents[2]
NETLIST  = ROOT / "build/ctrl/ulb_ctrl_syn.spice"
BODY     = ROOT / "benches/ctrl.inc"
PACKAGE  = ROOT / "rtl/ulb_pkg.sv"
KIT      = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PREFIX   = "sky130_fd_sc_hd__"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

PERIOD   = 20e-6
FIRST    = 10e-6
STOP     = 150e-6
MAX_STEP = 1e-6

# rising clock edges 4 to 7 carry the first four search decisions
WINDOW   = (FIRST + 3 * PERIOD - 1e-6, FIRST + 7 * PERIOD - 1e-6)
IDLE     = (FIRST + 4.5 * PERIOD + 2e-6, FIRST + 5 * PERIOD - 1e-6)

# Code at the end of each cycle from the first, with the decisions of the
# cmp_hi source (low, high, low, high) from the fourth rising edge
SEARCH   = (0, 32, 32, 16, 24, 20, 22)
RUN_FROM = FIRST + 1.5 * PERIOD

CODE     = [f"code{bit}" for bit in range(5, -1, -1)]
SW       = [f"sw{bit}" for bit in range(6, -1, -1)]
SAVED    = ["vdd", "i(vvdd)", "clk", "run", "bias_en", "lock"] + CODE + SW


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def joined_lines(text):
    """SPICE lines with continuations folded in, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every .subckt of a file as name -> (pins, text)."""
    found, name = {}, None
    for line in joined_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name, pins, body = fields[1], fields[2:], [line]
        elif name is not None:
            body.append(line)
            if keyword == ".ends":
                found[name] = (pins, "\n".join(body))
                name = None
    if name is not None:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return found


def instances(text):
    """(nodes, subcircuit) of every X line, parameters dropped."""
    used = []
    for line in joined_lines(text):
        if line[0] in "xX":
            fields = [field for field in line.split()[1:] if "=" not in field]
            if not fields:
                raise MeasureError(f"empty instance line {line!r}")
            used.append((fields[:-1], fields[-1]))
    return used


def port_stubs(kit):
    """Verilog stubs of the kit's cells with pins in .subckt order."""
    modules = []
    for name, (pins, _) in subcircuits(kit).items():
        if not name.startswith(PREFIX) or "VGND" not in pins:
            continue
        first = pins.index("VGND")
        if tuple(pins[first:first + 4]) != SUPPLIES:
            continue
        lines = [f"module {name} ({', '.join(pins)});"]
        if first:
            lines.append(f"  input  {', '.join(pins[:first])};")
        lines.append(f"  input  {', '.join(SUPPLIES)};")
        if pins[first + 4:]:
            lines.append(f"  output {', '.join(pins[first + 4:])};")
        modules.append("\n".join(lines + ["endmodule", ""]))
    if not modules:
        raise MeasureError("no standard cells with VGND VNB VPB VPWR in the kit file")
    return "\n".join(modules)


def kit_cells(netlist, kit, extra=()):
    """The kit subcircuits that the netlist uses, after a pin check.

    Each kit instance inside a subcircuit of the netlist must have the
    pin count of the kit's .subckt and tie every supply pin to the net
    of the same name, which catches a port order that is not the kit's.
    """
    library = subcircuits(kit)
    own = subcircuits(netlist)
    if not own:
        raise MeasureError("no .subckt in the controller netlist")
    names = set(extra)
    for subcircuit, (_, text) in own.items():
        for nodes, name in instances(text):
            if name in own:
                continue
            if name not in library:
                raise MeasureError(f"cell {name} of {subcircuit} is not in the kit")
            pins = library[name][0]
            if len(nodes) != len(pins):
                raise MeasureError(f"{name} in {subcircuit}: {len(nodes)} nodes "
                                   f"for {len(pins)} pins")
            for pin, node in zip(pins, nodes):
                if pin in SUPPLIES and node != pin:
                    raise MeasureError(f"{name} in {subcircuit}: pin {pin} "
                                       f"on net {node}")
            names.add(name)
    missing = sorted(name for name in names if name not in library)
    if missing:
        raise MeasureError(f"cells not in the kit: {', '.join(missing)}")
    return "\n\n".join(library[name][1] for name in sorted(names)) + "\n"


# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------

def deck(header, cells, netlist, body):
    return "\n".join([
        "* ctrl  synthesised controller over a search",
        f".include {header}",
        f".include {cells}",
        f".include {netlist}",
        body,
        ".control",
        "set num_threads=1",
        f"tran 20n {STOP:g} 0 {MAX_STEP:g}",
        "rusage tranpoints",
        f"write ctrl.raw {' '.join(SAVED)}",
        ".endc",
        ".end",
        ""])


def simulate(folder, text):
    """Run the deck in folder; the raw data and the time points."""
    return ngspice(folder, "ctrl", text)


def word(data, names, time, supply):
    t = vector(data, "time")
    bits = ["1" if at(t, vector(data, name), time) > 0.5 * supply else "0"
            for name in names]
    return int("".join(bits), 2)


def check_outputs(data, supply, legs):
    """Outputs at the end of every cycle against the search of the stimulus."""
    mismatches = []
    for index, code in enumerate(SEARCH):
        time = FIRST + (index + 1) * PERIOD - 1e-6
        expected = {"code": code, "sw": (1 << legs(code)) - 1,
                    "run": int(time > RUN_FROM), "bias_en": 1, "lock": 0}
        found = {"code": word(data, CODE, time, supply),
                 "sw": word(data, SW, time, supply),
                 "run": word(data, ["run"], time, supply),
                 "bias_en": word(data, ["bias_en"], time, supply),
                 "lock": word(data, ["lock"], time, supply)}
        for name, value in expected.items():
            if found[name] != value:
                mismatches.append(f"{name} {found[name]} for {value} at "
                                  f"{time * 1e6:g} us")
    if mismatches:
        raise MeasureError("the controller leaves the search: "
                           + ", ".join(mismatches))


def measure(data, supply, legs):
    """Mean power over the search window and over an idle stretch, watts."""
    t = vector(data, "time")
    vdd = vector(data, "vdd")
    drawn = -vdd * vector(data, "i(vvdd)")
    if t[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"the run ends at {t[-1]:.6g} s, before {STOP:g} s")

    level = mean(t, vdd, *WINDOW)
    if abs(level - supply) > 1e-3:
        raise MeasureError(f"VDD averages {level:.4f} V against {supply:g} V")
    check_outputs(data, supply, legs)

    power = mean(t, drawn, *WINDOW)
    idle = mean(t, drawn, *IDLE)
    if power <= 0 or idle <= 0:
        raise MeasureError(f"VDD delivers no power ({power:.4g} W, idle {idle:.4g} W)")
    return power, idle


def contents(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None


def run(environment, folder, log):
    """Power, idle power and time points of one simulation at the corner."""
    try:
        header = environment["SIGNOFF_HEADER"]
        supply = float(environment["SIGNOFF_VDD"])
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set") from None
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {environment['SIGNOFF_VDD']!r}") from None
    pdk = environment.get("PDK_ROOT") or os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")

    body = contents(BODY)
    cells = kit_cells(contents(NETLIST), contents(os.path.join(pdk, KIT)),
                      extra=[name for _, name in instances(body)
                             if name.startswith(PREFIX)])
    cells_path = os.path.join(folder, "ctrl_cells.spice")
    with open(cells_path, "w") as handle:
        handle.write(cells)

    legs = decoder(contents(PACKAGE))
    data, points = simulate(folder, deck(header, cells_path, NETLIST, body))
    power, idle = measure(data, supply, legs)
    log.append(f"VDD {supply:g} V  power {power * 1e6:.4f} uW  "
               f"idle {idle * 1e9:.3f} nW  {points} points")
    return power, idle, points


def power(environment, folder, log):
    """Controller power from VDD over a search, in watts."""
    return run(environment, folder, log)[0]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = []
    try:
        if argv[:1] == ["ports"]:
            if len(argv) != 3:
                raise MeasureError("usage: python3 -m uluboost.ctrl ports KIT_SPICE OUT")
            stubs = port_stubs(open(argv[1]).read())
            with open(argv[2], "w") as handle:
                handle.write(stubs)
            return 0
        if argv:
            raise MeasureError(f"unknown arguments {' '.join(argv)}")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        total, idle, points = run(os.environ, folder, log)
        figures = [("power_uw", total * 1e6), ("idle_nw", idle * 1e9),
                   ("points", points)]
    except (MeasureError, OSError) as error:
        log.append(f"error: {error}")
        figures = None
    return report("ctrl", log, figures)


if __name__ == "__main__":
    sys.exit(main())
