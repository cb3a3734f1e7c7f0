# ============================================================================
# thresholds.py  measurement thresholds and their defaults
# ============================================================================

from dataclasses import dataclass


@dataclass(frozen=True)
class Thresholds:
    vthp:            float = 0.35      # V
    fit_floor:       float = 0.3       # fraction of vout
    fit_floor_low:   float = 0.1       # fraction of vout
    minimum_cycles:  int   = 13
    fallback_cycles: int   = 4
    idle_start:      float = 10e-6     # s after the cycle start
    idle_stop:       float = 19e-6     # s after the cycle start
    code_lead:       float = 10e-9     # s before the next clk edge
    mp_on_limit:     float = 300e-9    # s
    overlap_limit:   float = 0.1e-9    # s
    runt_fraction:   float = 0.95


DEFAULT = Thresholds()
