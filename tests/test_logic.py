# ============================================================================
# test_logic.py  logic bench log and its summary
# ============================================================================

import os

import pytest

from uluboost import agree, logic
from uluboost.waveform import MeasureError

FAIL = "FAIL at 1.000 us, Vin 20 mV: cold wake: search starts at 32 (code 0, run 1, lock 0)"


def test_parse_clean_summary():
    assert logic.parse("logic_tb summary checks=252 failures=0\n") == (252, 0)


def test_parse_counts_failures():
    text = f"{FAIL}\n{FAIL}\nlogic_tb summary checks=252 failures=2\n"
    assert logic.parse(text) == (252, 2)


@pytest.mark.parametrize("text, message", [
    ("", "0 summary lines"),
    ("logic_tb summary checks=252 failures=0\n" * 2, "2 summary lines"),
    ("logic_tb summary checks=25x failures=0\n", "0 summary lines"),
    ("logic_tb summary checks=0 failures=0\n", "no check"),
    (f"{FAIL}\nlogic_tb summary checks=9 failures=0\n", "lists 1"),
    ("logic_tb: time-out\nlogic_tb summary checks=9 failures=0\n", "timed out"),
])
def test_parse_refuses_garbled_logs(text, message):
    with pytest.raises(MeasureError, match=message):
        logic.parse(text)


# ----------------------------------------------------------------------------
# Agreement bench helpers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("codes, low, expected", [
    ([7, 8], 7, 0),
    ([8, 7], 7, 0),
    ([6, 7], 7, 1),
    ([9, 10], 7, 2),
    ([10, 9], 7, 2),
    ([5], 7, 2),
])
def test_code_difference(codes, low, expected):
    assert agree.code_difference(codes, low) == expected


def test_inline_reads_nested_includes(tmp_path):
    root = str(tmp_path)
    os.makedirs(os.path.join(root, "benches"))
    with open(os.path.join(root, "benches", "inner.inc"), "w") as handle:
        handle.write("r1 a b 1k\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n")
    with open(os.path.join(root, "benches", "outer.inc"), "w") as handle:
        handle.write("* outer\n.include $ROOT/benches/inner.inc\n.include /elsewhere/models.spice\n")
    text = agree.inline(open(os.path.join(root, "benches", "outer.inc")).read(), root)
    assert "r1 a b 1k" in text
    assert f"{root}/x.vvp" in text and "$ROOT" not in text
    assert ".include /elsewhere/models.spice" in text
