#!/usr/bin/env python3
# ============================================================================
# block_area.py  device-area estimate of the schematic blocks
# ============================================================================
"""Usage: block_area.py CELL [CELL ...]

Sums, from build/netlist/CELL.spice, the footprint of every kit device and
the Liberty area of every standard cell. Wiring, spacing, wells and guard
rings are not counted, so the figure is a lower bound of the drawn area.
"""

import os
import re
import sys

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
DIFFUSION = 0.29     # um of source or drain beside each gate, as the symbols take it
RESISTOR_W = {"sky130_fd_pr__res_high_po_0p35": 0.35}


def cell_areas():
    text = open(os.path.join(os.environ["PDK_ROOT"], LIBERTY)).read()
    starts = [(match.start(), match.group(1)) for match in
              re.finditer(r'cell\s*\(\s*"(sky130_fd_sc_hd__\w+)"\s*\)', text)]
    areas = {}
    for (start, name), (stop, _) in zip(starts, starts[1:] + [(len(text), "")]):
        area = re.search(r"\barea\s*:\s*([\d.]+)", text[start:stop])
        if area:
            areas[name] = float(area.group(1))
    return areas


def parameter(line, name):
    match = re.search(rf"\b{name}=([\d.]+)\b", line)
    if match is None:
        raise ValueError(f"no {name} in: {line.strip()}")
    return float(match.group(1))


def block_area(path, cells):
    devices, standard = 0.0, 0.0
    for line in open(path):
        if not line.startswith("X"):
            continue
        model = re.search(r"\b(sky130_fd_\w+)", line)
        if model is None:
            raise ValueError(f"no kit model in: {line.strip()}")
        name = model.group(1)
        if name.startswith("sky130_fd_sc_hd__"):
            standard += cells[name]
        elif "fet" in name:
            width, length = parameter(line, "W"), parameter(line, "L")
            fingers = parameter(line, "nf")
            devices += width / fingers * (fingers * (length + DIFFUSION) + DIFFUSION)
        elif "cap_mim" in name:
            devices += parameter(line, "W") * parameter(line, "L")
        elif name in RESISTOR_W:
            devices += RESISTOR_W[name] * parameter(line, "L")
        elif "res_generic" in name:
            continue
        else:
            raise ValueError(f"no area rule for {name}")
    return devices, standard


def main(names):
    cells = cell_areas()
    total = 0.0
    print(f"{'block':<10} {'devices_um2':>12} {'cells_um2':>10} {'total_um2':>10}")
    for name in names:
        devices, standard = block_area(os.path.join("build/netlist", f"{name}.spice"), cells)
        total += devices + standard
        print(f"{name:<10} {devices:12.0f} {standard:10.0f} {devices + standard:10.0f}")
    print(f"{'sum':<10} {'':>12} {'':>10} {total:10.0f}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
