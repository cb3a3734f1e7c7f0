# ============================================================================
# test_reset.py  reset test log parser and runner
# ============================================================================

import pytest

from uluboost import reset
from uluboost.reset import parse
from uluboost.waveform import MeasureError

CLEAN = """\
reset_tb check reset unknown=0 code=000000 sw=0000000 run=0 bias_en=1 lock=0
reset_tb check released unknown=0 code=000000 sw=0000000 run=0 bias_en=1 lock=0
reset_tb check edge_3 unknown=0 code=100000 sw=0111111 run=1 bias_en=1 lock=0
reset_tb summary checks=3 unknown=0
benches/reset_tb.sv:103: $finish called at 218000000 (1ps)
"""

UNKNOWN = """\
reset_tb check reset unknown=13 code=xxxxxx sw=xxxxxxx run=0 bias_en=1 lock=0
reset_tb check released unknown=6 code=xxxxxx sw=0000000 run=0 bias_en=1 lock=0
reset_tb check edge_3 unknown=0 code=100000 sw=0111111 run=1 bias_en=1 lock=0
reset_tb summary checks=3 unknown=19
"""


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def test_clean_log_counts_checks_and_no_unknowns():
    assert parse(CLEAN) == (3, 0)


def test_unknown_bits_are_summed_over_the_checks():
    assert parse(UNKNOWN) == (3, 19)


@pytest.mark.parametrize("text", [
    "",
    CLEAN.replace("reset_tb summary checks=3 unknown=0\n", ""),
    CLEAN + "reset_tb summary checks=3 unknown=0\n",
    CLEAN.replace("unknown=0 code=100000", "unknown=? code=100000"),
    CLEAN.replace("summary checks=3 unknown=0", "summary checks=3"),
    CLEAN.replace("summary checks=3", "summary checks=2"),
    UNKNOWN.replace("unknown=19", "unknown=0"),
    "reset_tb summary checks=0 unknown=0\n",
    CLEAN[:CLEAN.index("reset_tb summary")] + "reset_tb: time-out\n",
], ids=["empty", "no summary", "two summaries", "garbled count",
        "short summary", "check count", "unknown total", "no checks",
        "time-out"])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(MeasureError):
        parse(text)


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def test_compile_failure_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module reset_tb; initial begin x = ; end endmodule\n")
    with pytest.raises(MeasureError, match="iverilog"):
        reset.simulate(str(tmp_path), str(tmp_path), sources=("broken.sv",))


def test_main_without_folder_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert reset.main() == 1
    assert capsys.readouterr().out == ""
