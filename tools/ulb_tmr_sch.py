#!/usr/bin/env python3
# ============================================================================
# ulb_tmr_sch.py  writes the ulb_tmr xschem schematic from a device list
# ============================================================================

import sys

P = dict(
    units_diode=5, unit_l=1.0, kick_l=1000, kick_w=12.0, ramp_units=28, ped_l=2.0,
    rth_l=475, rth_n=2,
    cr_w=2.7, cr_l=2.75,
    stand_l=900, boost_l=200, cth=8.5, mn2_w=0.42, mpl_w=1.0, mpl_l=1.0, pair="pfet_01v8",
    os_l=860, os_n=2, os_w=5, os_lc=4.3,
    pair_w=2, pair_l=0.5,
    hold_inv=0, o1_inv=0, ix_w=0.0, ix_l=1.0, inj_w=0.0, inj_l=0.15, inj_n=1, boost="res", bd_w=1.0, bc_w=100.0, b_l=0.5, b_ref=1, bsw_w=3.0,
)
for arg in sys.argv[2:]:
    key, value = arg.split("=")
    P[key] = value if isinstance(P[key], str) else (int(value) if value.isdigit() else float(value))

MOS_TAIL = """nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0"""

out = []
labels = [0]
slot = [0]
COLS = 8


def place():
    k = slot[0]
    slot[0] += 1
    return 360 * (k % COLS), 240 * (k // COLS)


def lab(x, y, net, left):
    labels[0] += 1
    flip = "0 0" if left else "0 1"
    out.append(f"C {{lab_pin.sym}} {x} {y} {flip} {{name=l{labels[0]} lab={net}}}")


def note(x, y, text):
    if text:
        out.append(f"T {{{text}}} {x + 70} {y + 40} 0 0 0.2 0.2 {{}}")


def mos(kind, name, d, g, s, b, w, l, text="", nf=1):
    x, y = place()
    out.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name}\nW={w}\nL={l}\n"
               f"{MOS_TAIL.replace('nf=1', f'nf={nf}')}\nmodel={kind}\nspiceprefix=X}}")
    top, bottom = (s, d) if kind.startswith("pfet") else (d, s)
    lab(x + 20, y - 30, top, False)
    lab(x - 20, y, g, True)
    lab(x + 20, y + 30, bottom, False)
    lab(x + 20, y, b, False)
    note(x, y, text)


def res(name, a, b, length, width="0p35", text=""):
    x, y = place()
    if width == "nd":
        out.append(f"C {{sky130_fd_pr/res_generic_nd.sym}} {x} {y} 0 0 {{name={name}\nW=0.42\nL={length}\n"
                   f"model=res_generic_nd\nspiceprefix=X\nmult=1}}")
    else:
        out.append(f"C {{sky130_fd_pr/res_high_po_{width}.sym}} {x} {y} 0 0 {{name={name}\nL={length}\n"
                   f"model=res_high_po_{width}\nspiceprefix=X\nmult=1}}")
    lab(x, y - 30, a, False)
    lab(x, y + 30, b, False)
    lab(x - 20, y, "VSS", True)
    note(x, y, text)


def mim(name, a, b, w, l, text=""):
    x, y = place()
    out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
               f"W={w} L={l} MF=1 spiceprefix=X}}")
    lab(x, y - 30, a, False)
    lab(x, y + 30, b, False)
    note(x, y, text)


def wire_cap(name, a, value, text):
    x, y = place()
    out.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}\nfootprint=1206\n"
               f"device=\"wire estimate\"}}")
    lab(x, y - 30, a, False)
    lab(x, y + 30, "VSS", False)
    note(x, y, text)


def gate(cell, name, inputs, output, text=""):
    x, y = place()
    out.append(f"C {{sky130_stdcells/{cell}.sym}} {x} {y} 0 0 {{name={name} VGND=VSS VNB=VSS VPB=VDD "
               f"VPWR=VDD prefix=sky130_fd_sc_hd__}}")
    if len(inputs) == 1:
        lab(x - 40, y, inputs[0], True)
        lab(x + 40, y, output, False)
    else:
        rows = {2: [-20, 20], 3: [-40, 0, 40]}[len(inputs)]
        for net, dy in zip(inputs, rows):
            lab(x - 60, y + dy, net, True)
        lab(x + 60, y, output, False)
    note(x, y, text)


def build():
    assert P["hold_inv"] % 2 == 0 and P["o1_inv"] % 2 == 0, "delay chains must keep the polarity"
    # logic
    gate("inv_1", "x1", ["en"], "enb")
    gate("inv_1", "x2", ["pon"], "ponb")
    for bit in range(6):
        gate("nand2_1", f"x{3 + bit}", [f"code{bit}", "enk"], f"selb{bit}")
    gate("nand2_1", "x9", ["pon", "en"], "ponenb")
    hold = "ponenb"
    for k in range(P["hold_inv"]):
        gate("inv_1", f"x{19 + k}", [hold], f"hold{k}",
             "ramp released after the boost, so the tail step at pon is held off the ramp" if k == 0 else "")
        hold = f"hold{k}"
    release = hold
    for k in range(P["o1_inv"]):
        gate("inv_1", f"x{30 + k}", [release], f"rel{k}",
             "o1 released after the tail has settled, so the pon step cannot lift it" if k == 0 else "")
        release = f"rel{k}"

    # bias input
    mos("pfet_01v8", "MPB", "vs0", "enb", "VDD", "VDD", 1, 0.5,
        "long switches where a path to VSS stays while off, for leakage at ff")
    mos("pfet_01v8", "MPI", "ib", "ib", "vs0", "VDD", 1, 1, "bias diode, 100 nA")
    mos("pfet_01v8", "MPX", "nx", "ib", "vs0", "VDD", 1, 1)
    mos("nfet_01v8", "MNX1", "nx", "nx", "VSS", "VSS", 1, 1)
    mos("nfet_01v8", "MNX2", "bp2", "nx", "VSS", "VSS", 1, 1, "twice the input into the unit diode")
    mos("nfet_01v8", "MNX3", "bp2", "nx", "VSS", "VSS", 1, 1)

    # rail ties while disabled
    mos("nfet_01v8", "MNIB", "ib", "enb", "VSS", "VSS", 0.42, 0.15,
        "ib to VSS when off, the bias sink then carries nothing")
    mos("nfet_01v8", "MNNX", "nx", "enb", "VSS", "VSS", 0.42, 0.15)
    mos("pfet_01v8", "MPBP", "bp2", "en", "VDD", "VDD", 0.42, 0.15)
    mos("nfet_01v8", "MNDA", "da", "enb", "VSS", "VSS", 0.42, 0.15)

    # start-up kick of the unit diode
    res("R10", "en", "kd", P["kick_l"], text="kick length")
    mim("C9", "kd", "VSS", 10, 10)
    mos("pfet_01v8", "MPKD", "kdb", "kd", "VDD", "VDD", 0.42, 4, "long, the slow kd edge draws no crowbar")
    mos("nfet_01v8", "MNKD", "kdb", "kd", "VSS", "VSS", 0.42, 4)
    gate("nand2_1", "x16", ["en", "kdb"], "kickb")
    gate("inv_1", "x17", ["kickb"], "kick")
    gate("nor2_1", "x18", ["enb", "kdb"], "enk", "DAC on once the kick is over")
    mos("nfet_01v8", "MNKS", "bp2", "kick", "kk", "VSS", 1, 0.15)
    mos("nfet_01v8", "MNK", "kk", "nx", "VSS", "VSS", P["kick_w"], 0.5,
        "unit diode at about ten times its current while kicked")

    # unit cells: a switch and a source, repeated for every weight
    def unit(name, drain, switch_gate, text=""):
        mos("pfet_01v8", f"MPS{name}", f"a{name}", switch_gate, "VDD", "VDD", 0.42, 0.15)
        mos("pfet_01v8", f"MPD{name}", drain, "bp2", f"a{name}", "VDD", 0.42, P["unit_l"], text)

    for k in range(P["units_diode"]):
        unit(f"U{k}", "bp2", "enb", "unit diode, ten cells of 20 nA" if k == 0 else "")
    for bit in range(6):
        for k in range(2 ** bit):
            unit(f"{bit}_{k}", "th", f"selb{bit}", f"bit {bit}, {2 ** bit} unit{'s' if bit else ''}" if k == 0 else "")
    for k in range(P["ramp_units"]):
        unit(f"R{k}", "rc", "enb", f"ramp source, {P['ramp_units']} units" if k == 0 else "")

    # pedestal
    mos("pfet_01v8", "MPPS", "ap", "enb", "VDD", "VDD", 0.42, 0.15)
    mos("pfet_01v8", "MPP", "th", "bp2", "ap", "VDD", 0.42, P["ped_l"], "pedestal, about one unit")

    # threshold and ramp
    nodes = ["th"] + [f"rt{k}" for k in range(1, P["rth_n"])] + ["VSS"]
    for k in range(P["rth_n"]):
        res(f"R{1 + k}", nodes[k], nodes[k + 1], P["rth_l"], width="nd",
            text="threshold R, n+ diffusion, which has almost no process spread" if k == 0 else "")
    mim("C3", "th", "VSS", P["cth"], P["cth"], "holds th against pair kickback")
    mos("nfet_01v8", "MNC", "ramp", "VDD", "ramp", "VSS", P["cr_w"], P["cr_l"],
        "ramp C on gate oxide, which has no R C corner")
    mos("pfet_01v8", "MPRC", "ramp", "VSS", "rc", "VDD", 1, 0.5,
        "cascode, keeps the ramp swing off bp2")
    mos("nfet_01v8", "MNRS", "ramp", hold, "VSS", "VSS", 0.42, 0.15, "ramp held at 0")
    for k in range(P["inj_n"] if P["inj_w"] else 0):
        mos("nfet_01v8", f"MNRJ{k}", "ramp", "ponenb", "ramp", "VSS", P["inj_w"], P["inj_l"],
            "channel charge pulls the ramp down by VDD less Vt, to slow the fast corners" if k == 0 else "")

    # boost mirror
    def boost_mirror():
        for k in range(P["b_ref"]):
            mos("nfet_01v8", f"MNBR{k}", "bb", "nx", "VSS", "VSS", 1, 1,
                "boost reference, a copy of the bias" if k == 0 else "")
        mos("pfet_01v8", "MPBU", "bb", "en", "VDD", "VDD", 0.42, 0.15)
        mos("pfet_01v8", "MPBD", "bb", "bb", "VDD", "VDD", P["bd_w"], P["b_l"])
        mos("nfet_01v8", "MNKB", "bb", "kick", "VSS", "VSS", 0.42, 0.15,
            "bb to VSS during the kick, the diode then relaxes it from below in time for pon")
        fingers = max(1, round(P["bc_w"] / 5))
        mos("pfet_01v8", "MPBC", "bd", "bb", "VDD", "VDD", P["bc_w"], P["b_l"],
            "boost, fixed by the bias rather than by VDD", nf=fingers)
        mos("pfet_01v8", "MPBS", "tail", "ponenb", "bd", "VDD", P["bsw_w"], 0.15,
            "switch in the drain, so bb sees no source step")

    # comparator
    mos("pfet_01v8", "MPTS", "at", "enb", "VDD", "VDD", 1, 0.5)
    res("R6", "tail", "at", P["stand_l"],
        text="standby tail, about 1 uA, from a resistor so that the tail swing stays off ib")
    if P["boost"] == "res":
        mos("pfet_01v8", "MPTB", "atb", "ponenb", "VDD", "VDD", 3, 0.5)
        res("R5", "tail", "atb", P["boost_l"], text="boost while pon")
    else:
        boost_mirror()
    mos(P["pair"], "MPA", "da", "ramp", "tail", "tail", P["pair_w"], P["pair_l"])
    mos(P["pair"], "MPBB", "o1", "th", "tail", "tail", P["pair_w"], P["pair_l"])
    mos("nfet_01v8_lvt", "MNA", "da", "da", "VSS", "VSS", 1, 0.5)
    mos("nfet_01v8_lvt", "MNB", "o1", "da", "VSS", "VSS", 1, 0.5)
    mos("nfet_01v8", "MNOR", "o1", release, "VSS", "VSS", 0.42, 0.15)
    if P["ix_w"]:
        mos("pfet_01v8", "MPIX", "o1", "ib", "al", "VDD", P["ix_w"], P["ix_l"],
            "offset current into o1, worth most where the pair gm is lowest")
    mos("nfet_01v8_lvt", "MN2", "o2", "o1", "s2", "VSS", P["mn2_w"], 0.15,
        "small, its Miller capacitance sits on o1")
    mos("nfet_01v8", "MN2S", "s2", "en", "VSS", "VSS", 1, 0.15,
        "cuts the lvt leakage while off")
    mos("pfet_01v8", "MPLS", "al", "enb", "VDD", "VDD", 0.42, 0.15)
    mos("pfet_01v8", "MPL", "o2", "ib", "al", "VDD", P["mpl_w"], P["mpl_l"], "weak load, so o2 falls early")
    mos("pfet_01v8", "MPO2", "o2", "en", "VDD", "VDD", 0.42, 0.15)
    gate("inv_1", "x10", ["o2"], "trip")

    # one-shot
    mos("pfet_01v8", "MPOS", "osa", "ponb", "VDD", "VDD", 0.42, 0.5)
    nodes = ["osa"] + [f"ro{k}" for k in range(1, P["os_n"])] + ["osc"]
    for k in range(P["os_n"]):
        res(f"R{20 + k}", nodes[k], nodes[k + 1], P["os_l"], text="one-shot, no bias" if k == 0 else "")
    mos("nfet_01v8", "MNOC", "osc", "VDD", "osc", "VSS", P["os_w"], P["os_lc"],
        "gate oxide, in inversion up to the trip")
    mos("nfet_01v8", "MNOS", "osc", "ponb", "VSS", "VSS", 0.42, 0.15)
    gate("inv_1", "x11", ["osc"], "osb")
    gate("inv_1", "x12", ["osb"], "os")

    # toff latch
    gate("nor3_1", "x13", ["trip", "os", "toff"], "qb")
    gate("clkdlybuf4s50_1", "x19", ["ponb"], "ponbd",
         "toff is held about 0.4 ns after pon falls, so the done latch of ulb_dly always takes it")
    gate("nor2_2", "x14", ["ponbd", "qb"], "toff")

    # wire estimates
    wire_cap("C8", "th", "3f", "est. wire on th")
    wire_cap("C4", "ramp", "2f", "est. wire on ramp")
    wire_cap("C5", "bp2", "5f", "est. wire on bp2")
    wire_cap("C6", "ib", "5f", "est. wire on ib")
    wire_cap("C7", "o1", "1f", "est. wire on o1")


def main():
    build()
    head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
            "T {ulb_tmr  on-time timer} -400 -400 0 0 0.5 0.5 {}",
            "T {Written by tools/ulb_tmr_sch.py (make timer-schematic), do not edit} -400 -340 0 0 0.3 0.3 {}"]
    pins = [("ipin", "pon"), ("ipin", "en")] + [("ipin", f"code{k}") for k in range(5, -1, -1)] + \
           [("iopin", "ib"), ("opin", "toff"), ("iopin", "VDD"), ("iopin", "VSS")]
    for k, (kind, net) in enumerate(pins):
        head.append(f"C {{{kind}.sym}} -400 {40 * k} 0 0 {{name=p{k + 1} lab={net}}}")
    with open(sys.argv[1], "w") as f:
        f.write("\n".join(head + out) + "\n")


main()
