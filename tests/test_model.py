# ============================================================================
# test_model.py  cycle model and its bench
# ============================================================================

import math
import os
import re
import subprocess

import pytest

from uluboost import model
from uluboost.waveform import MeasureError

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")

L, R_L, T_NON = 10e-6, 0.3, 1e-6


def case_parameters():
    text = open(os.path.join(CASES, "ulb_params.svh")).read()
    return {name.lower(): float(value) for name, value in
            re.findall(r"localparam real (\w+)\s*= (\S+);", text)}


def probe(tmp_path, vin, code, mode):
    binary = str(tmp_path / "probe.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", CASES, "-o", binary,
                    "-s", "cycle_probe", os.path.join(ROOT, "rtl/ulb_pkg.sv"),
                    os.path.join(ROOT, "model/ulb_model.sv"),
                    os.path.join(CASES, "cycle_probe.sv")], check=True)
    text = subprocess.run(["vvp", "-n", binary, f"+vin={vin}", f"+code={code}",
                           f"+mode={mode}"], check=True, text=True,
                          stdout=subprocess.PIPE).stdout
    line = next(line for line in text.splitlines() if line.startswith("i_pk"))
    fields = line.split()
    return {name: float(value) for name, value in zip(fields[::2], fields[1::2])}


# ----------------------------------------------------------------------------
# Known answers from a step-by-step integration of the same circuit
# ----------------------------------------------------------------------------

def integrate(p, vin, code, legs):
    """Inductor current and LX by small Euler steps, R_L kept in every phase."""
    step = 1e-12
    i, charge = 0.0, 0.0
    for _ in range(int(round((T_NON + p["tn_off"]) / step))):
        i += (vin - i * (R_L + p["ron_n"])) / L * step
        charge += i * step
    i_pk = i

    v, t, t_acc = 0.0, 0.0, None
    t_dead = p[f"tdead_{legs}"] - p["tn_off"]
    while t < t_dead:
        if t_acc is None:
            v += i / p["cx"] * step
            if v >= p["vout"]:
                t_acc = t
                v = p["vout"] + p["vdiode"]
        i += (vin - v - i * R_L) / L * step
        charge += i * step
        t += step

    t_on = p["ton_0"] + (p["ton_63"] - p["ton_0"]) / 63 * code
    for _ in range(int(round(t_on / step))):
        i += (vin - p["vout"] - i * (R_L + p["ron_p"])) / L * step
        charge += i * step
    return {"i_pk": i_pk, "t_acc": t_acc, "i_off": i}


@pytest.mark.parametrize("vin, code, legs", [(0.1, 24, 4), (0.04, 7, 0)])
def test_cycle_against_integration(tmp_path, vin, code, legs):
    p = case_parameters()
    mode = 1 if legs else 0
    modelled = probe(tmp_path, vin, code, mode)
    expected = integrate(p, vin, code, legs)
    assert modelled["i_pk"] == pytest.approx(expected["i_pk"], rel=2e-3)
    assert modelled["t_acc"] == pytest.approx(expected["t_acc"], rel=2e-2)
    assert modelled["i_off"] == pytest.approx(expected["i_off"], abs=0.05e-3)


def test_late_gate_costs_diode_loss(tmp_path):
    p = case_parameters()
    fixed = probe(tmp_path, 0.1, 24, 0)
    adaptive = probe(tmp_path, 0.1, 24, 1)
    accurate = probe(tmp_path, 0.1, 24, 2)
    assert fixed["e_dead"] > adaptive["e_dead"] >= accurate["e_dead"] == 0.0
    excess = fixed["t_dead"] - fixed["t_acc"]
    assert fixed["e_dead"] == pytest.approx(p["vdiode"] * fixed["i_acc"] * excess,
                                            rel=0.1)
    assert fixed["e_out"] < accurate["e_out"]


def test_decision_follows_turn_off_current(tmp_path):
    short = probe(tmp_path, 0.1, 10, 1)
    long = probe(tmp_path, 0.1, 40, 1)
    assert short["i_off"] > 0 and short["cmp_hi"] == 1
    assert long["i_off"] < 0 and long["cmp_hi"] == 0


def test_sweep_of_the_test_case(tmp_path):
    folder = str(tmp_path)
    with open(os.path.join(CASES, "ulb_params.svh")) as source, \
            open(os.path.join(folder, model.HEADER), "w") as target:
        target.write(source.read())
    figures, rows = model.run(ROOT, folder, [])
    assert figures["gain40_pt"] > 0
    assert figures["eff100_noctrl_pct"] > figures["eff100_pct"]
    sweep = [row for row in rows if row["kind"] == "sweep"][:27]
    assert [row["vin_mv"] for row in sweep] == [20.0 + 5 * step for step in range(27)]
    codes = [row["code_low"] for row in sweep]
    assert codes == sorted(codes) and codes[0] < codes[-1]


# ----------------------------------------------------------------------------
# Parameter file and output parsing
# ----------------------------------------------------------------------------

def test_header_holds_every_parameter():
    values = case_parameters()
    text = model.header_text(values, "tt")
    assert text.count("localparam real") == len(model.PARAMETERS)
    assert "CX       = 4.000000e-12;" in text


def test_header_refuses_missing_and_nan():
    values = case_parameters()
    del values["cx"]
    with pytest.raises(MeasureError, match="cx"):
        model.header_text(values, "tt")
    values = case_parameters()
    values["ron_p"] = math.nan
    with pytest.raises(MeasureError, match="ron_p"):
        model.header_text(values, "tt")


GOOD = "\n".join(
    ["sweep vin_mv 40.0 code_low 6 code_high 7 eff_pct 14.8 pcontrol_uw 2.7 "
     "dterr_ns 0.82 izcs_ma 0.69"]
    + [f"figure {name} = 1.5" for name in model.FIGURES])


def test_parse_reads_figures_and_rows():
    figures, rows = model.parse(GOOD)
    assert figures["gain40_pt"] == 1.5
    assert rows[0]["code_low"] == 6 and rows[0]["eff_pct"] == 14.8


@pytest.mark.parametrize("text, message", [
    (GOOD + "\nfigure gain40_pt = nan", "nan"),
    (GOOD + "\nwarning: something", "unparsed"),
    ("\n".join(GOOD.splitlines()[:-1]), "printed no"),
    (GOOD.replace("sweep vin_mv", "sweep vin"), "unparsed"),
    ("", "printed no"),
])
def test_parse_refuses_garbled_output(text, message):
    with pytest.raises(MeasureError, match=message):
        model.parse(text)
