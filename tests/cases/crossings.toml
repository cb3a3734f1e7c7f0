# ============================================================================
# crossings.toml  resistor and capacitor corners against opposite transistors
# ============================================================================

include = "signoff/uluboost.toml"

[[corner]]
name    = "ss_lowrc"
process = "ss"
vdd     = 1.6
temp    = 0
res     = "low"
cap     = "low"

[[corner]]
name    = "ff_highrc"
process = "ff"
vdd     = 2.0
temp    = 70
res     = "high"
cap     = "high"
