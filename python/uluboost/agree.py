# ============================================================================
# agree.py  cycle model against the transistor converter
# ============================================================================

import os
import re
import sys

from . import converter, model
from .measure import command, ngspice
from .waveform import MeasureError

BODY = ("benches/harvester.inc", "benches/converter.inc",
        "benches/converter.tran", "benches/converter.ctl")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE)

# the 40 mV code pair is compared at the typical corner
CODE_CORNER = "tt"


# ----------------------------------------------------------------------------
# Transistor converter
# ----------------------------------------------------------------------------

def inline(text, root):
    """Text with $ROOT replaced and every project include read in place."""
    text = text.replace("$ROOT", root)

    def read_include(match):
        path = match.group(1)
        if not path.startswith(root):
            return match.group(0)
        return inline(open(path).read(), root)
    return INCLUDE.sub(read_include, text)


def converter_deck(root, header, netlist, vin_mv):
    body = "\n".join(inline(open(os.path.join(root, part)).read(), root)
                     for part in BODY)
    body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    return "\n".join([f"* agree  converter at Vin {vin_mv} mV, 16 cycles from EN",
                      f".include {header}",
                      f".include {netlist}",
                      f".param vin={vin_mv / 1000:g} ten=11.05u",
                      body,
                      ".end", ""])


def transistor_run(root, environment, folder, vin_mv, log):
    """Figures, locked codes and time points of one converter run."""
    os.makedirs(folder, exist_ok=True)
    data, points = ngspice(folder, "converter",
                           converter_deck(root, environment["SIGNOFF_HEADER"],
                                          environment["SIGNOFF_NETLIST"], vin_mv),
                           raw="conv.raw")

    cycles_log = []
    figures = dict(converter.measure(data, cycles_log))
    cycles = converter.analyse_cycles(data)
    lock = converter.lock_cycle(cycles)
    codes = sorted({int(cycle.code, 2) for cycle in cycles[lock - 1:]})
    if not codes:
        raise MeasureError(f"the {vin_mv} mV converter never locked")
    log.append(f"transistors at {vin_mv} mV: efficiency "
               f"{figures['eff_pct']:.4f} %, lock at cycle {lock}, codes "
               f"{codes}, {points} points")
    return figures, codes, points


def code_difference(transistor_codes, model_low):
    """Largest distance between the transistor codes and the model's pair."""
    pair = (model_low, model_low + 1)
    return max(min(abs(code - other) for other in pair)
               for code in transistor_codes)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench(environment, root, log):
    try:
        folder = environment["SIGNOFF_DIR"]
        corner = environment["SIGNOFF_CORNER"]
        environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set") from None

    # the converter runs take the controller as RTL, so the model leaves it out
    values, block_points = model.parameters(environment, folder, log,
                                            controller=False)
    with open(os.path.join(folder, model.HEADER), "w") as handle:
        handle.write(model.header_text(values, corner))
    modelled, _ = model.run(root, folder, log)

    measured, _, points = transistor_run(root, environment,
                                         os.path.join(folder, "vin100"), 100, log)
    figures = [("delta_pt", modelled["eff100_noctrl_pct"] - measured["eff_pct"]),
               ("model_pct", modelled["eff100_noctrl_pct"]),
               ("transistor_pct", measured["eff_pct"])]

    if corner == CODE_CORNER:
        _, codes, more = transistor_run(root, environment,
                                        os.path.join(folder, "vin40"), 40, log)
        points += more
        low = int(modelled["code40_low"])
        log.append(f"model's 40 mV pair {low} and {low + 1}")
        figures.append(("code40_diff", code_difference(codes, low)))
    return figures + [("points_converter", points),
                      ("points", points + block_points)]


def main():
    return command("agree", bench)


if __name__ == "__main__":
    sys.exit(main())
