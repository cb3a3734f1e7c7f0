# ============================================================================
# reference.toml  converter runs on a 0.1 ns grid, for the step comparison
# ============================================================================

include = "signoff/uluboost.toml"

[[bench]]
name    = "reference20"
deck    = "tests/cases/reference20.sp"
post    = "python3 -m uluboost.measure converter"
minutes = 120

[[bench]]
name    = "reference150"
deck    = "tests/cases/reference150.sp"
post    = "python3 -m uluboost.measure converter"
minutes = 120
