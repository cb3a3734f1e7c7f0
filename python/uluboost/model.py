# ============================================================================
# model.py  cycle model bench: block runs, parameters, Vin sweep
# ============================================================================

import os
import re
import sys

from .measure import command, icarus
from .waveform import MeasureError

SOURCES = ("rtl/ulb_pkg.sv", "model/ulb_model.sv", "model/ulb_sweep.sv")
HEADER  = "ulb_params.svh"

# block parameters, in the order of the include file, with their units
PARAMETERS = (
    ("vout",     "V",   "storage node and control supply"),
    ("cx",       "F",   "switch node, 0 V to Vout, pad included"),
    ("ron_n",    "ohm", "MN"),
    ("ron_p",    "ohm", "MP"),
    ("vdiode",   "V",   "MP body diode"),
    ("tn_off",   "s",   "MN gate to the end of its channel current"),
) + tuple((f"tdead_{legs}", "s", f"MN gate-off to MP gate-on, {legs} legs")
          for legs in range(8)) + (
    ("ton_0",    "s",   "MP on-time at code 0"),
    ("ton_63",   "s",   "MP on-time at code 63"),
    ("tcmp",     "s",   "MP gate-off to the comparator strobe"),
) + tuple((f"qvdd_{code}", "C", f"VDD charge a cycle, code {code}")
          for code in (2, 8, 24, 38)) + tuple(
    (f"qvout_{code}", "C", f"pFET driver charge a cycle from VOUT, code {code}")
    for code in (2, 8, 24, 38)) + (
    ("iq",       "A",   "VDD current between switching windows"),
    ("ileak_p",  "A",   "MP off, Vout to LX at 100 mV"),
    ("ileak_n",  "A",   "MN off, LX at 100 mV"),
    ("pctrl",    "W",   "controller, synthesised netlist"),
)

FIGURES = ("gain40_pt", "code40_low", "eff100_pct", "eff100_noctrl_pct",
           "code100_low", "deadloss20_err_pct", "deadloss40_err_pct",
           "deadloss100_err_pct", "deadtotal20_err_pct", "deadtotal40_err_pct",
           "deadtotal100_err_pct")

LINE = re.compile(r"^(sweep|fixed) vin_mv (\S+) code_low (\d+) code_high (\d+) "
                  r"eff_pct (\S+) pcontrol_uw (\S+) dterr_ns (\S+) izcs_ma (\S+)$")
FIGURE = re.compile(r"^figure (\w+) = (\S+)$")
DEADLOSS = re.compile(r"^deadloss vin_mv .*$")


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def header_text(values, corner):
    """The SystemVerilog include of one corner's parameters."""
    missing = [name for name, _, _ in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = ["// " + "=" * 76,
             f"// {HEADER}  block parameters of the cycle model, {corner}",
             "// " + "=" * 76,
             "",
             "// Written by python3 -m uluboost.model from block simulations",
             f"// at the corner {corner}.",
             ""]
    for name, unit, about in PARAMETERS:
        value = float(values[name])
        if value != value or value in (float("inf"), float("-inf")):
            raise MeasureError(f"{name} is {value}")
        lines.append(f"localparam real {name.upper():<9}= {value:.6e};"
                     f"  // {unit}, {about}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def parse(text):
    """Figures and sweep rows from the model's output; any other line fails."""
    figures, rows = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line or DEADLOSS.match(line) or "$finish called" in line:
            continue
        match = LINE.match(line)
        if match:
            kind, vin, low, high, eff, pcontrol, dterr, izcs = match.groups()
            rows.append({"kind": kind, "vin_mv": float(vin), "code_low": int(low),
                         "code_high": int(high), "eff_pct": float(eff),
                         "pcontrol_uw": float(pcontrol), "dterr_ns": float(dterr),
                         "izcs_ma": float(izcs)})
            continue
        match = FIGURE.match(line)
        if not match:
            raise MeasureError(f"unparsed model output: {line!r}")
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"figure {name} is {value!r}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"model printed no {', '.join(missing)}")
    for name, value in figures.items():
        if value != value or abs(value) == float("inf"):
            raise MeasureError(f"figure {name} is {value}")
    if not any(row["kind"] == "sweep" for row in rows):
        raise MeasureError("model printed no sweep")
    return figures, rows


def run(root, folder, log):
    """Compile and run the sweep against the include in folder."""
    text = icarus(root, folder, "ulb_sweep", SOURCES, includes=(folder,))
    figures, rows = parse(text)
    log.extend(line for line in text.splitlines()
               if line.startswith(("sweep", "fixed", "deadloss")))
    return figures, rows


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def parameters(environment, folder, log, controller=True):
    """Block simulations of the corner, and their time points."""
    from . import ctrl, params

    try:
        vout = float(environment["SIGNOFF_VDD"])
    except KeyError:
        raise MeasureError("SIGNOFF_VDD is not set") from None
    blocks = os.path.join(folder, "blocks")
    os.makedirs(blocks, exist_ok=True)
    values, points = params.run(environment, blocks, log)
    values = dict(values, vout=vout)
    if controller:
        logic = os.path.join(folder, "ctrl")
        os.makedirs(logic, exist_ok=True)
        values["pctrl"], _, more = ctrl.run(environment, logic, log)
        points += more
    else:
        # the converter runs take the controller as RTL, which draws nothing
        values["pctrl"] = 0.0
    return values, points


def bench(environment, root, log):
    try:
        folder = environment["SIGNOFF_DIR"]
        corner = environment["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set") from None
    values, points = parameters(environment, folder, log)
    with open(os.path.join(folder, HEADER), "w") as handle:
        handle.write(header_text(values, corner))
    log.extend(f"{name} = {values[name]:.6g} {unit}" for name, unit, _ in PARAMETERS)
    figures, _ = run(root, folder, log)
    return list(figures.items()) + [("points", points)]


def main():
    return command("model", bench)


if __name__ == "__main__":
    sys.exit(main())
